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

Every figure below comes from ngspice on the schematics, with the sequencer's RTL in the loop where the whole
macro runs. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.
Each figure names the bench that made it, run by `signoff sim signoff/guasar.toml BENCH --corner CORNER` (with
`--samples 30` for the mismatch rows).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| code_error_tt, code_error | at most 2 LSB | 0 | 0 | 0 | adc |
| wake_time | at most 2 us | 1.625 | 1.625 | 1.625 | adc |
| wake_time_stretch (stretch, unmet) | at most 1.5 us | 1.625 | 1.625 | 1.625 | adc |
| cm_shift (schematic DAC, not yet the extracted one) | at most 5 mV | 1.38 | 1.59 | 2.04 | adc |
| average_current (analog part only, unmet until the sequencer's power report exists) | at most 200 uA | 97.3 | | | adc |
| powerdown_current | at most 2 uA | | | 0.021 | powerdown |
| vcm_phase_margin | at least 60 deg | 79.8 | 87.8 | 70.9 | vcm_loop |
| vcm_error_mismatch (the project's own row), 3 sigma of 30 samples | within 6 mV | 3.99 | 4.00 | 3.97 | vcm_loop |
| comparator_offset, mean and 3 sigma of 30 samples | within 2.34 mV | 0.79 | 0.40 | 1.60 | comparator |
| sndr, sndr_stretch, model_agreement | | not built | | | model |
| logic_bench, flow_slack, flow_violations, sequencer_leakage | | not built | | | logic, flow |

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| average current from avdd / vref (uA) | 79.5 / 17.9 | 76.8 / 19.3 | 81.8 / 16.7 | adc |
| top-plate difference moving during an evaluation (LSB) | 0.181 | 0.169 | 0.120 | adc |
| comparator decision time for 0.5 LSB (ns) | 0.84 | 1.13 | 0.72 | comparator |
| comparator input capacitance (fF) | 19.7 | 18.5 | 20.8 | comparator |

![one conversion](doc/conversion.png)

The plot shows the third conversion of the adc bench at tt on the schematics (input -0.2 of full scale, code 410):
the top plates, the sampling and comparator clocks, and the bottom plates of the 64-unit capacitors in the high
and low halves of each side. It was made by scripts/plot_conversion.py from the record that the bench writes.

The adc bench takes about 6.3 minutes at tt and 8.4 at ss_cold on one thread, wall time of a single run. The whole of .ci/run, from a clean clone on 8 cores, took 10 minutes 35 seconds of
wall time (43 CPU minutes), of which `signoff run` spent 514 s on the benches and 64 s on the planted fault. The list of open items, with the
best figure of every unmet row, is signoff/pending.

## Use

Build the tables, the netlists and the sequencer's co-simulation library, then run the whole converter at the
typical corner. It prints the six codes against their ideal values:

    make all
    make adc-tt

The tests (measurement code, sequencer bench in Icarus, the d_cosim path in ngspice):

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/guasar.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch samples where
matching matters, and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. Items not yet built
are listed there too.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the generated top level and capacitor array |
| rtl/ | the sequencer in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks that `signoff` runs |
| guasar/ | measurement code of the adc bench |
| sizing/ | gm/ID, on-resistance and delay tables from kit sweeps |
| scripts/ | generators of the regular netlists |
| tests/ | pytest tests, the sequencer bench and planted faults |
| doc/ | design review, design notes and plots |

## Tools

ngspice 45, Verilator, Icarus Verilog, Yosys, Python 3 with numpy, scipy and pytest, and `signoff`. The kit is
read from `$PDK_ROOT/sky130A`.
