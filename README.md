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

The figures below come from the CI run of commit d4f61c1 on a clean clone (`signoff run signoff/guasar.toml` and
`signoff run signoff/dac_array.toml`), which ended in SIGNOFF PASS for both configurations.

The whole macro runs in ngspice with the sequencer's RTL co-simulated (d_cosim, Verilator), the drawn
capacitor array extracted (capacitance only) and the other blocks as schematics with estimated wire loads; those
rows are marked "extracted DAC". Every sequencer output switches 3.815 ns after the sequencer's clk pin, the
slowest clock-to-output delay of the routed sequencer at ss_n40C_1v60, at every corner. The adc and agreement decks
run the clock 55% high, the duty limit that leaves the DAC the least time, and every whole-macro deck runs at
reltol 1e-4 (doc/design_notes.rst, tolerance of the whole-macro decks). The rows marked "model" come from the
real-number model (doc/model.rst), whose parameters the model bench takes from block runs at the same corner and
mismatch sample: the comparator as a preamplifier of one pole with reset, clip and slew ahead of the latch, the
drivers' moves from half of an array moved by its own drivers, and the sampling switch's held error and aperture,
with every sequencer output at the routed delay. The dynamic agreement row holds the model to the whole macro on a
near-Nyquist tone. The sequencer's rows come from its routed layout and the logic bench from RTL. The recovery rows
come from the comparator, four real drivers and the extracted arrays, and the other unmarked rows (comparator,
vcm_loop, dac_driver) from a block's schematic alone, and the drawn array's rows from its extracted layout. The
datasheet (doc/datasheet.rst) gives the electrical characteristics over the corners.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| code_error_tt, code_error (extracted DAC) | at most 2 LSB | 1 | 1 | 1 | adc |
| wake_time (extracted DAC) | at most 2 us | 1.4414 | 1.3792 | 1.4412 | adc |
| wake_time_stretch (stretch, extracted DAC) | at most 1.5 us | 1.4414 | 1.3792 | 1.4412 | adc |
| average_current (extracted DAC plus the routed sequencer's 34.5 uA) | at most 200 uA | 136.0 | | | adc |
| cm_shift (extracted DAC) | at most 5 mV | 2.47 | 3.73 | 2.10 | adc |
| switch_stress (the project's own row, extracted DAC) | at most 1.95 V | 1.821 | 1.834 | 1.913 | adc |
| powerdown_current (extracted DAC) | at most 2 uA | 0.0051 | 0.0020 | 0.021 | powerdown |
| comparator_offset, mean and 3 sigma of 30 samples | within 2.34 mV | -0.99 to 0.81 | -0.65 to 0.54 | -1.85 to 1.51 | comparator |
| decision_time (the project's own row), slowest of 30 samples, clk pin to cmp pin | at most 20 ns | | 12.24 | | comparator |
| recovery (the project's own row), wrong decisions after -255.5 and -127.5 LSB (extracted DAC) | 0 | 0 | 0 | 0 | recovery |
| recovery_mismatch (the project's own row), wrong decisions over 10 samples (extracted DAC) | 0 | | 0 | | recovery |
| vcm_phase_margin | at least 60 deg | 79.8 | 87.8 | 70.9 | vcm_loop |
| vcm_error_mismatch (the project's own row), mean and 3 sigma of 30 samples | within 6 mV | 3.99 | 4.00 | 3.97 | vcm_loop |
| driver_settling (the project's own row), 23.875 ns after the port | at most 0.15 LSB | 0.0001 | 0.0036 | 0.0001 | dac_driver |
| sndr (model), worst of 3 mismatch samples | at least 56 dB | 61.14 | 61.38 | 60.76 | model |
| sndr_stretch (stretch, model), nominal run | at least 59 dB | 61.15 | 61.45 | 60.76 | model |
| model_agreement, six DC codes, model against extracted DAC | at most 1 LSB | 1 | 1 | 1 | agreement |
| dynamic_agreement (the project's own row), six conversions of a 468.75 kHz tone in two runs of three, model against extracted DAC | at most 1 LSB | 0 | 0 | 0 | dynamic |
| logic_bench, failures of 156 conversions and the reset test | 0 | 0 | | | logic_bench |
| flow_slack (routed, worst of setup and hold at ss_n40C_1v60 and ff_n40C_1v95, 5% derate) | at least 0 ns | 0.156 | | | flow |
| flow_violations (routed: router DRC, antennas, slew, capacitance, fanout, unconstrained paths) | 0 | 0 | | | flow |
| sequencer_leakage (stretch, routed, pd asserted, ff_100C_1v95 Liberty) | | 3445 nW | | | flow |
| top_parasitic (drawn array, extracted) | at most 30 fF | 23.9 | 23.9 | 23.9 | dac_parasitic |
| dac_dnl (drawn array, extracted), 3 sigma of 30 samples | at most 0.5 LSB | 0.108 | | | dac_mismatch |

The six codes are 24, 205, 410, 563, 767 and 999 at every corner, in the adc bench and in the agreement bench's
transistor deck alike, against ideal codes of 25, 205, 410, 563, 767 and 998. The inputs at -0.95 and +0.95 of full
scale lie within a tenth of an LSB of a code edge, because the top-plate parasitic raises the gain by about 0.13%.
At ss_cold the first code comes one cycle earlier than at the other corners: the bench releases pd 0.5 ns after
the clock source's edge, which at ss_cold is before that edge has passed the clock buffer and its wire load to the
sequencer's clk pin, so the synchroniser takes the release one cycle sooner.

The drawn array passes Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/dac_array.toml`. The
planted faults are a power-down buffer made an inverter (caught by powerdown_current, 74.8 to 82.5 uA), the drivers'
vref switch at a tenth of its width (caught by driver_settling, 3.90 LSB at ff_hot to 12.40 LSB at ss_cold), dvalid raised only for a new code
(caught by logic_bench, 135 failures), and a unit of the drawn array on the wrong group (caught by LVS in the
dac_array configuration).

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| SFDR (dB), model, worst of the nominal run and 3 samples | 82.79 | 82.32 | 81.08 | model |
| ENOB (bits), model, same runs | 9.86 | 9.90 | 9.80 | model |
| worst DNL / INL (LSB), model, 16384-conversion ramp without noise, nominal run | 0.15 / 0.15 | 0.21 / 0.15 | 0.21 / -0.14 | model |
| sampling switch aperture (ns), model's switch run: the held value's instant after smp falls at the sequencer's port, plus the tracking lag of source, switches and array | -1.24 | -1.25 | -1.13 | model |
| comparator noise with the auto-zero sample (uV rms), an estimate from .noise | 242 | 186 | 319 | model |
| average current from avdd / vref (uA), extracted DAC | 80.2 / 21.3 | 75.7 / 22.7 | 84.1 / 20.2 | adc |
| top-plate difference moving during an evaluation (LSB), extracted DAC | 0.058 | 0.039 | 0.059 | adc |
| comparator decision time for 0.5 LSB, clk pin to cmp pin, over 30 samples (ns) | 3.76 to 4.44 | 7.94 to 12.24 | 2.56 to 2.87 | comparator |
| comparator input capacitance over 30 samples (fF) | 18.3 to 20.0 | 17.5 to 18.4 | 20.0 to 21.6 | comparator |
| comparator current over 30 samples (uA) | 17.2 to 19.3 | 16.4 to 18.9 | 18.0 to 20.0 | comparator |
| recovery bench trip point (mV) | 0.046 | 0.047 | -0.048 | recovery |
| sampling switch on-resistance, highest over the input range (ohm) | 42.6 | 43.2 | 45.2 | model |
| array capacitance, one side (pF), extracted | 36.0 | 40.8 | 31.5 | dac_parasitic |

The sequencer's current, 34.5 uA at 1.8 V, is its routed power with the tt Liberty and the activity of a gate-level
burst of 64 conversions at 1 MS/s (`make flow`, build/flow/sequencer_power.txt). Its timing is checked with the
clock 55% high, with the 45% case on the paths from a rising to a falling edge, so cmp has 20 ns from the clk pin,
the bound of the decision_time row, and the drivers' controls have 4.25 ns from the falling edge. The slowest
output switches 3.815 ns after the clk pin at ss_n40C_1v60 and 1.169 ns at ff_n40C_1v95, and `make flow` writes the
slow figure into build/flow/sequencer_delay.spice for the whole-macro decks. The flow takes about 2 minutes on
2 threads.

![drawn capacitor array](doc/dac_layout.png)

The drawn array of one side: 256 units of 8 x 8 um in a common-centroid placement inside a ring of 68 dummies,
179.6 x 197.1 um, drawn by `scripts/dac_layout.py --png`.

![one conversion](doc/conversion.png)

The plot shows the third conversion of the adc bench at tt in the signoff run of commit e16b1b8, before the
routed delay and the 55% clock (input -0.2 of full scale, code 410), on the schematics with the extracted array: the top plates, the sampling and comparator clocks, and the bottom
plates of the 64-unit capacitors in the high and low halves of each side. The bottom plates that do not switch are
kicked by the top plates' step for a few ns while their drivers restore them. It was made by
scripts/plot_conversion.py from the record that the bench writes.

The whole of .ci/run, from a clean clone of commit d4f61c1 with an empty HOME on 8 cores and nothing else running,
took 35 minutes 12 seconds of wall time and exited 0. The build and the tests took about 2 minutes 16 seconds and
`signoff run signoff/dac_array.toml` 8 s. `signoff run signoff/guasar.toml` spent 1823 s on the benches and
149 s on the three planted faults, which ran side by side: the power-down buffer in 148 s (the powerdown bench at
three corners), dvalid in 9 s and the drivers' vref switch in 2 s. signoff starts the benches in the order of the
rows that need them, the specification's rows first and then the project's own, so the bench stage went as
follows (seconds from its start, and the sum of the runs' wall times on the loaded machine):

| Bench | Runs | From | To | Sum of the runs (s) |
|---|---|---|---|---|
| adc | 3 | 0 | 922 | 2656 |
| powerdown | 3 | 0 | 101 | 284 |
| flow | 3 | 0 | 188 | 311 |
| comparator | 90 mismatch samples | 93 | 487 | 1793 |
| vcm_loop | 3 and 90 mismatch samples | 473 | 1440 | 64 |
| model | 12 | 475 | 808 | 1236 |
| agreement | 3 | 644 | 1619 | 2742 |
| logic_bench | 1 | 803 | 805 | 2 |
| dynamic | 6, two segments a corner | 805 | 1822 | 3278 |
| dac_driver | 3 | 1439 | 1442 | 5 |
| recovery | 13 | 1442 | 1622 | 652 |

The runs of the adc, agreement and dynamic benches, whole-macro transients at reltol 1e-4, take about 15 minutes
of one core each for six conversions and 9 minutes for the dynamic bench's three, and make up two thirds of the
bench stage's run time; the dynamic bench's last runs set its end. By the sum of its runs' times, .ci/run would
take about 110 minutes on a machine of 2 cores. The CI run of commit bb685de, with one dynamic run of six
conversions a corner scheduled after every other row and the drivers' fault aimed at sndr, spent 2560 s on the
benches alone; the machine was stopped during its fault stage. A second clean-clone run, of commit e3f98e3 (which
changes only a bench comment and a row's description) with a copy of the shared documents beside it so that
signoff's lock check ran too, exited 0 in 31 minutes 35 seconds with SIGNOFF PASS for both configurations, the
same figures, 1621 s of benches and 144 s of faults.

signoff/pending lists what is open, with the best figure of every unmet row. Every row is met, and the list holds
one item, a fault of the plan's timing table, which the project follows the sequencer in. Runs at the crossings of the supply,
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
