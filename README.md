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

RESULTS_TABLE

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
