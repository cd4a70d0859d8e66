SEQUENCER_RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: cosim sequencer-test flow

cosim: build/cosim/sequencer.so

# vlnggen names its library after the first source ending in .v and exits 0
# even when the build fails, so the wrapper is copied as sequencer.v and the
# library is checked for afterwards.
build/cosim/sequencer.so: $(SEQUENCER_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/sequencer_cosim.sv build/cosim/sequencer.v
	cd build/cosim && ngspice vlnggen -- --build-jobs 2 --top-module sequencer_cosim \
		sequencer.v $(CURDIR)/rtl/sequencer.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }
	@test "$$(grep -o 'word[0-9]' build/cosim/sequencer_obj_dir/outputs.h | tr -d '\n')" = word0word1word2word3word4 \
		|| { rm -f $@; echo "d_cosim output words out of order"; exit 1; }

sequencer-test:
	mkdir -p build/sequencer
	iverilog -g2012 -I benches -o build/sequencer/sequencer_tb.vvp tests/sequencer/sequencer_tb.sv rtl/sequencer.sv
	vvp -n build/sequencer/sequencer_tb.vvp

# stock OpenROAD flow, timing at slow and fast, power of a conversion burst
flow: build/flow/sequencer_power.txt

build/flow/sequencer_power.txt: rtl/sequencer.sv scripts/flow.sh guasar/flow_report.py \
		$(wildcard flow/*)
	scripts/flow.sh build/flow
