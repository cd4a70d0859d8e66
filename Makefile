PYTHON ?= python3
CONFIG := signoff/guasar.toml

.PHONY: all tables netlists layout test adc-tt signoff crossings clean

all: tables netlists cosim layout flow

include mk/sequencer.mk
include mk/model.mk

tables:
	$(PYTHON) sizing/tables.py --out build/sizing

netlists:
	$(PYTHON) scripts/dac_array.py --out circuits/dac_array.spice
	$(PYTHON) scripts/guasar_top.py --out circuits/guasar.spice
	git diff --exit-code -- circuits/dac_array.spice circuits/guasar.spice

layout:
	$(PYTHON) scripts/dac_layout.py --out build/layout/dac_array.gds

test: cosim
	$(PYTHON) -m pytest -q tests

adc-tt: cosim
	signoff sim $(CONFIG) adc --corner tt

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench at the range crossings, outside CI
CROSSINGS := ff_hot_low,ss_cold_high,ss_hot,ss_passives_low,ff_passives_high
JOBS ?= 4

crossings: all
	signoff sim crossings/guasar.toml comparator dac_driver vcm_loop powerdown bootstrap \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/guasar
	signoff sim crossings/dac_array.toml dac_parasitic \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/dac_array

clean:
	rm -rf build
