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

The figures below come from `signoff run signoff/guasar.toml` of commit e16b1b8, in which every row was met, and
from `signoff run signoff/dac_array.toml` for the drawn array. The CI run of commit e3a3a4d described below gave
the same figures and ended in SIGNOFF PASS for both configurations.

The whole macro runs in ngspice with the sequencer's RTL co-simulated (d_cosim, Verilator), the drawn
capacitor array extracted (capacitance only) and the other blocks as schematics with estimated wire loads; those
rows are marked "extracted DAC". The rows marked "model" come from the real-number model (doc/model.rst), whose
parameters the model bench takes from block runs at the same corner and mismatch sample. The sequencer's rows come
from its routed layout and the logic bench from RTL. The unmarked rows (comparator, vcm_loop, dac_driver) come from
a block's schematic alone, and the drawn array's rows from its extracted layout. The datasheet (doc/datasheet.rst) gives the electrical characteristics over the corners.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| code_error_tt, code_error (extracted DAC) | at most 2 LSB | 1 | 0 | 1 | adc |
| wake_time (extracted DAC) | at most 2 us | 1.4377 | 1.4379 | 1.4376 | adc |
| wake_time_stretch (stretch, extracted DAC) | at most 1.5 us | 1.4377 | 1.4379 | 1.4376 | adc |
| average_current (extracted DAC plus the routed sequencer's 34.5 uA) | at most 200 uA | 136.3 | | | adc |
| cm_shift (extracted DAC) | at most 5 mV | 1.42 | 2.19 | 1.55 | adc |
| switch_stress (the project's own row, extracted DAC) | at most 1.95 V | 1.826 | 1.820 | 1.913 | adc |
| powerdown_current (extracted DAC) | at most 2 uA | 0.0054 | 0.0026 | 0.021 | powerdown |
| comparator_offset, mean and 3 sigma of 30 samples | within 2.34 mV | 0.86 | 0.58 | 1.71 | comparator |
| comparator_recovery (the project's own row), wrong decisions | 0 | 0 | 0 | 0 | comparator |
| vcm_phase_margin | at least 60 deg | 79.8 | 87.8 | 70.9 | vcm_loop |
| vcm_error_mismatch (the project's own row), 3 sigma of 30 samples | within 6 mV | 3.99 | 4.00 | 3.97 | vcm_loop |
| driver_settling (the project's own row) | at most 0.15 LSB | 0.0001 | 0.0073 | 0.0001 | dac_driver |
| sndr (model), worst of the nominal run and 3 mismatch samples | at least 56 dB | 61.05 | 61.33 | 60.59 | model |
| sndr_stretch (stretch, model) | at least 59 dB | 61.05 | 61.35 | 60.59 | model |
| model_agreement, six DC codes, model against extracted DAC | at most 1 LSB | 1 | 1 | 1 | agreement |
| logic_bench, failures of 156 conversions and the reset test | 0 | 0 | | | logic_bench |
| flow_slack (routed, worst of setup and hold at ss_n40C_1v60 and ff_n40C_1v95, 5% derate) | at least 0 ns | 0.156 | | | flow |
| flow_violations (routed: router DRC, antennas, slew, capacitance, fanout, unconstrained paths) | 0 | 0 | | | flow |
| sequencer_leakage (stretch, routed, pd asserted, ff_100C_1v95 Liberty) | | 3445 nW | | | flow |
| top_parasitic (drawn array, extracted) | at most 30 fF | 23.9 | 23.9 | 23.9 | dac_parasitic |
| dac_dnl (drawn array, extracted), 3 sigma of 30 samples | at most 0.5 LSB | 0.108 | | | dac_mismatch |

The drawn array passes Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/dac_array.toml`. The
planted faults are a power-down buffer made an inverter (caught by powerdown_current), the drivers' vref switch at a
tenth of its width (caught by sndr, 12.9 dB at tt and ss_cold and 50.9 to 52.1 dB at ff_hot), dvalid raised only
for a new code (caught by logic_bench), and a unit of the drawn array on the wrong group (caught by LVS in the
dac_array configuration).

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| SFDR (dB), model, worst of the nominal run and 3 samples | 82.30 | 82.86 | 79.87 | model |
| ENOB (bits), model, same runs | 9.85 | 9.90 | 9.77 | model |
| worst DNL / INL (LSB), model, 16384-conversion ramp without noise | 0.09 / 0.13 | 0.09 / 0.12 | 0.15 / 0.16 | model |
| comparator noise with the auto-zero sample (uV rms), an estimate from .noise | 267 | 205 | 351 | model |
| average current from avdd / vref (uA), extracted DAC | 80.6 / 21.2 | 76.1 / 22.6 | 84.5 / 20.0 | adc |
| top-plate difference moving during an evaluation (LSB), extracted DAC | 0.030 | 0.020 | 0.035 | adc |
| comparator decision time for 0.5 LSB (ns) | 3.28 | 9.88 | 2.06 | comparator |
| comparator input capacitance (fF) | 19.7 | 19.2 | 20.7 | comparator |
| comparator current (uA) | 19.2 | 18.5 | 19.8 | comparator |
| sampling switch on-resistance over the input range (ohm) | 34.6 to 42.6 | 32.9 to 43.2 | 37.8 to 45.2 | model |
| array capacitance, one side (pF), extracted | 36.0 | 40.8 | 31.5 | dac_parasitic |

The sequencer's current, 34.5 uA at 1.8 V, is its routed power with the tt Liberty and the activity of a gate-level
burst of 64 conversions at 1 MS/s (`make flow`, build/flow/sequencer_power.txt). The flow takes about 2 minutes on
2 threads.

![drawn capacitor array](doc/dac_layout.png)

The drawn array of one side: 256 units of 8 x 8 um in a common-centroid placement inside a ring of 68 dummies,
179.6 x 197.1 um, drawn by `scripts/dac_layout.py --png`.

![one conversion](doc/conversion.png)

The plot shows the third conversion of the adc bench at tt in the run above (input -0.2 of full scale, code 410),
on the schematics with the extracted array: the top plates, the sampling and comparator clocks, and the bottom
plates of the 64-unit capacitors in the high and low halves of each side. The bottom plates that do not switch are
kicked by the top plates' step for a few ns while their drivers restore them. It was made by
scripts/plot_conversion.py from the record that the bench writes.

The whole of .ci/run, from a clean clone of commit e3a3a4d with an empty HOME on 8 cores and nothing else running,
took 28 minutes 23 seconds of wall time and exited 0. `signoff run signoff/guasar.toml` spent 1088 s on the
benches and 500 s on the three planted faults, and `signoff run signoff/dac_array.toml` about 15 s. The run before
it, of commit 48232e7, took 24 minutes 56 seconds (938 s and 452 s) with the same figures. In both, signoff started
the agreement bench's three whole-macro transients about 9.5 minutes in, after the comparator's mismatch samples,
and they set the end of the bench stage. Each whole-macro transient takes about 7 minutes of one core with KLU. By
the CPU time of its runs, .ci/run would take about an hour on a machine of 2 cores.

signoff/pending lists what is open, with the best figure of every unmet row. It is empty in this release. Runs at the crossings of the supply,
temperature and passive ranges are recorded in doc/crossings.rst, the design review in doc/design_review.rst and
each failure met in doc/design_notes.rst.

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

The sequencer's self-checking bench around the model, in Icarus, with the reset test:

    python3 -m guasar.logic_bench

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/guasar.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch samples where
matching matters, and holds each figure to the specification. `signoff run signoff/dac_array.toml` checks the
drawn array: DRC, LVS, its extraction and its own rows. Only the last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. Items not yet built
are listed there too. CI (`.ci/run`) builds everything (`make all`, the sequencer's flow included), runs the tests
(`make test`) and runs both configurations.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the generated top level and capacitor array |
| rtl/ | the sequencer in SystemVerilog, its co-simulation wrapper and the real-number model (rtl/model/) |
| flow/ | the sequencer's flow configuration, constraints, timing and power scripts |
| benches/ | ngspice decks that `signoff` runs, the model bench's block decks (benches/model/) and the logic bench |
| guasar/ | measurement code of the benches, the model's runner, spectrum, linearity and record code |
| sizing/ | gm/ID, on-resistance and delay tables from kit sweeps |
| scripts/ | generators of the regular netlists and of the capacitor array's layout |
| tests/ | pytest tests, the sequencer bench and planted faults |
| doc/ | datasheet, design review, design notes, model, crossings and plots |
| crossings/ | configurations that add the range crossings to the sign-off corners |

## Tools

ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, netgen,
KLayout, Python 3 with numpy, scipy, matplotlib, gdstk and pytest, and `signoff`. The kit is read from
`$PDK_ROOT/sky130A`. The logic bench runs in Icarus only; Verilator builds the sequencer for the co-simulation.
