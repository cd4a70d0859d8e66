# guasar

guasar is a 10-bit, 1 MS/s differential SAR ADC hard macro in SKY130 (sky130A) for the diagnostics monitor of an
optical-transceiver chip. It converts laser bias, received optical power, temperature and supply readings in short
bursts and is powered down between them. The converter uses one-LSB common-mode-shift switching: each side's
capacitor DAC is split into two equal halves, the high half sampled on vref and the low half on ground, and both
step through vcm, so the comparator's input common mode holds until the last decision.

```
 vinp ──[bootstrap switch]──┬── topp ──┐
                            │          │   ┌──────────────────────────┐
             DAC P (2 x 128 Cu) ◄── 16 drivers ◄─┐   │ isolation + auto-zero     │
                                                 │   │ lvt-PMOS preamplifier     ├── cmp ──┐
 vinn ──[bootstrap switch]──┬── topn ──┐         │   │ PMOS dynamic latch, SR    │         │
                            │          └─────────┼──►└──────────────────────────┘         │
             DAC N (2 x 128 Cu) ◄── 16 drivers ◄─┤                                         │
                                                 │   ┌────────────┐                        │
 vref ── divider ── vcm buffer ── vcm ───────────┘   │ sequencer  │◄── clk, pd ◄───────────┘
 ibias ── bias ── vbp                                │ (RTL)      │──► dout[9:0], dvalid
                                                     └────────────┘
```

## Results

Every figure below comes from ngspice, with the sequencer's RTL in the loop where the whole macro runs. One side's
capacitor array is drawn (scripts/dac_layout.py) and every whole-macro bench simulates its extraction (capacitance
only); the other blocks are schematics with estimated wire loads. Figures marked "extracted DAC" come from those
whole-macro runs, the others from a block's schematic alone. The real-number model (doc/model.rst) exists, but its bench is not yet
in sign-off, so no row below comes from it. Each figure names the
bench that made it, run by `signoff sim signoff/guasar.toml BENCH --corner tt,ss_cold,ff_hot` (with `--samples 30`
for the mismatch rows), or by `signoff run signoff/dac_array.toml` for the drawn array.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| code_error_tt, code_error (extracted DAC) | at most 2 LSB | 1 | 0 | 1 | adc |
| wake_time (extracted DAC) | at most 2 us | 1.4377 | 1.4378 | 1.4376 | adc |
| wake_time_stretch (stretch, extracted DAC) | at most 1.5 us | 1.4377 | 1.4378 | 1.4376 | adc |
| cm_shift (extracted DAC) | at most 5 mV | 1.42 | 2.20 | 1.55 | adc |
| switch_stress (the project's own row, extracted DAC) | at most 1.95 V | 1.826 | 1.820 | 1.913 | adc |
| average_current (analog part only, unmet until the sequencer's power report exists) | at most 200 uA | 101.8 | | | adc |
| powerdown_current (extracted DAC) | at most 2 uA | 0.0054 | 0.0026 | 0.021 | powerdown |
| vcm_phase_margin | at least 60 deg | 79.8 | 87.8 | 70.9 | vcm_loop |
| vcm_error_mismatch (the project's own row), 3 sigma of 30 samples | within 6 mV | 3.99 | 4.00 | 3.97 | vcm_loop |
| comparator_offset, mean and 3 sigma of 30 samples | within 2.34 mV | 0.86 | 0.58 | 1.71 | comparator |
| comparator_recovery (the project's own row), wrong decisions | 0 | 0 | 0 | 0 | comparator |
| driver_settling (the project's own row) | at most 0.15 LSB | 0.0001 | 0.0047 | 0.0001 | dac_driver |
| top_parasitic (drawn array, extracted) | at most 30 fF | 23.9 | 23.9 | 23.9 | dac_parasitic |
| dac_dnl (drawn array, extracted), 3 sigma of 30 samples | at most 0.5 LSB | 0.108 | | | dac_mismatch |
| sndr, sndr_stretch, model_agreement | | not built | | | model |
| logic_bench | | not built | | | logic |
| flow_slack (routed, worst of setup and hold at the slow and fast Liberty, 5% derate) | at least 0 ns | -0.80 | | | flow |
| flow_violations (routed: router DRC, antennas, slew, capacitance, fanout, unconstrained paths) | 0 | 0 | | | flow |
| sequencer_leakage (stretch, routed, pd asserted, ff_100C_1v95 Liberty) | | 3607 nW | | | flow |

The flow figures come from `scripts/flow.sh`, the kit's stock OpenROAD flow on the sequencer (`make flow`), which
also writes build/flow/sequencer_power.txt: 34.7 uA at 1.8 V from the tt Liberty, with the activity of a
gate-level burst of 64 conversions at 1 MS/s on the routed netlist. The flow takes 2 minutes on 2 threads.

The drawn array passes Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/dac_array.toml`.

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| average current from avdd / vref (uA), extracted DAC | 80.6 / 21.2 | 76.1 / 22.6 | 84.6 / 20.0 | adc |
| top-plate difference moving during an evaluation (LSB), extracted DAC | 0.030 | 0.020 | 0.035 | adc |
| comparator decision time for 0.5 LSB (ns) | 3.28 | 9.88 | 2.06 | comparator |
| comparator input capacitance (fF) | 19.7 | 19.2 | 20.7 | comparator |
| comparator current (uA) | 19.2 | 18.5 | 19.8 | comparator |
| sampling switch on-resistance (ohm) | 41.5 | 41.4 | 44.2 | bootstrap |
| array capacitance, one side (pF), extracted | 36.0 | 40.8 | 31.5 | dac_parasitic |

The comparator's input-referred noise is 275 uV rms at tt with the auto-zero sample, an estimate from .noise
(benches/comparator_noise.sp, run by hand).

![drawn capacitor array](doc/dac_layout.png)

The drawn array of one side: 256 units of 8 x 8 um in a common-centroid placement inside a ring of 68 dummies,
179.6 x 197.1 um, drawn by `scripts/dac_layout.py --png`.

![one conversion](doc/conversion.png)

The plot shows the third conversion of the adc bench at tt (input -0.2 of full scale, code 410), on the schematics
with the extracted array: the top plates, the sampling and comparator clocks, and the bottom plates of the 64-unit
capacitors in the high and low halves of each side. The bottom plates that do not switch are kicked by the top
plates' step for a few ns while their drivers restore them. It was made by scripts/plot_conversion.py from the
record that the bench writes.

The whole of .ci/run, from a clean clone of commit 5853ea9 with an empty HOME on 8 cores and nothing else running,
took 20 minutes 21 seconds of wall time. `signoff run signoff/guasar.toml` spent 992 s on the benches and 115 s on
the planted fault, and `signoff run signoff/dac_array.toml` about 15 s. The adc bench with the extracted array sets
that time: in the same run it took 16.4 minutes on one thread at tt, 15.0 at ss_cold and 16.5 at ff_hot, side by
side with the other benches. An earlier run of commit 2ed66e5, with other simulations on the machine, took
27 minutes 13 seconds. On a machine of 2 cores the run would take over an hour.

The list of open items, with the best figure of every unmet row, is signoff/pending. Runs at the crossings of the
supply, temperature and passive ranges are recorded in doc/crossings.rst, the design review in
doc/design_review.rst and each failure met in doc/design_notes.rst.

## Use

Build the tables, the netlists and the sequencer's co-simulation library, then run the whole converter at the
typical corner. It prints the six codes against their ideal values:

    make all
    make adc-tt

The tests (measurement code, sequencer bench in Icarus, the d_cosim path in ngspice):

    make test

Route the sequencer with the kit's stock OpenROAD flow, time it at the slow and fast corners and report its power
(results under build/flow/):

    make flow

Draw the capacitor array into build/layout/dac_array.gds (part of `make all`), and run each block's shortest bench
at the crossings of the specification's ranges:

    make layout
    make crossings

Run the real-number model on a parameter file (SNDR near Nyquist, DNL and INL), and its long records, which write
doc/model_spectrum.rst and doc/model_histogram.rst:

    python3 -m guasar.model --parameters tests/cases/model_parameters_nominal.txt --folder build/model/nominal
    make model-spectrum
    make model-histogram

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/guasar.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch samples where
matching matters, and holds each figure to the specification. `signoff run signoff/dac_array.toml` checks the
drawn array: DRC, LVS, its extraction and its own rows. Only the last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. Items not yet built
are listed there too. CI (`.ci/run`) builds everything, runs the tests and runs both configurations.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the generated top level and capacitor array |
| rtl/ | the sequencer in SystemVerilog, its co-simulation wrapper and the real-number model (rtl/model/) |
| flow/ | the sequencer's flow configuration, constraints, timing and power scripts |
| benches/ | ngspice decks that `signoff` runs |
| guasar/ | measurement code of the benches, the model's runner, spectrum, linearity and record code |
| sizing/ | gm/ID, on-resistance and delay tables from kit sweeps |
| scripts/ | generators of the regular netlists and of the capacitor array's layout |
| tests/ | pytest tests, the sequencer bench and planted faults |
| doc/ | design review, design notes, crossings and plots |
| crossings/ | configurations that add the range crossings to the sign-off corners |

## Tools

ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, Magic, netgen, KLayout, Python 3 with numpy, scipy, gdstk and pytest,
and `signoff`. The kit is read from `$PDK_ROOT/sky130A`.
