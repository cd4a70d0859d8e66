PYTHON ?= python3
CONFIG := signoff/guasar.toml

.PHONY: all tables netlists layout test adc-tt signoff clean

all: tables netlists cosim layout

include mk/sequencer.mk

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

clean:
	rm -rf build
