Design notes
============

Each failure met while designing the converter is kept here with its cause and its fix. Figures come from ngspice
runs and name the bench and corner that gave them. Until the section on the drawn capacitor array, they come from
the schematics with estimated wire loads. From there on, whole-macro figures come from the schematics with the
extracted capacitor array.

Power-down leakage of the drivers and bootstrap switches
--------------------------------------------------------

The first powerdown run at ff_hot gave 8.59 uA against the 2 uA limit. The drivers drew 8.06 uA and the bootstrap
switches 0.25 uA. The logic PMOS devices of the drivers were minimum-length pfet_01v8, which leak about 40 nA per um
of width at ff and 85 C, and the bootstrap switch's gate PMOS leaked the same way across its gate node. The logic
PMOS devices of both blocks are now pfet_01v8_hvt, as in the kit's standard cells. The weight-64 driver's leakage fell
from 387 nA to 0.2 nA. With the third comparator (below) the powerdown bench gives 0.021 uA at ff_hot.

The driver's delay inverters keep pfet_01v8 at L = 0.5 um. At W = 0.42 um and L = 0.5 um the hvt model falls in a
BSIM bin whose Dsub and Pclm turn negative at ss and -40 C, and ngspice stops with a fatal error.

Second subcircuit in the driver's file
--------------------------------------

The driver's file first defined a second subcircuit, the break-before-make enable, beside the driver. In the
whole-macro runs ngspice warned that this subcircuit was defined twice. The three enable groups are now written out
in the driver, so that its file defines one subcircuit, as every other block's does.

vcm buffer offset over mismatch
-------------------------------

The second review showed that a 10 um2 input pair leaves no room in the common-mode budget for the buffer's random
offset. A first buffer with an lvt pair of W = 10 um and L = 0.5 um gave a sigma of 6.46 mV over 30 samples at tt,
because the kit's pfet_01v8_lvt matches at about 10.7 mV um, nearly twice the 5.9 mV um that the plan assumed.
The pair is now W = 120 um and L = 2 um (240 um2 a device), the NMOS loads have L = 4 um, and the divider uses
res_high_po_1p41 units. Over 30 samples at tt the vcm_loop bench now gives a mean of 0.55 mV and a sigma of
1.15 mV, 3.99 mV at 3 sigma against the 6 mV limit (vcm_error_mismatch row).

The pair's n-well first sat on the tail node. The tail's step at wake-up kicked the well, and near the loop's
crossover the well's coupling spoilt the common-mode rejection, which made a closed-loop phase estimate read 15 to
19 degrees high. The well is now tied to avdd and the loop is broken at the feedback gate for the phase margin.

With Rz = 10 kohm the phase margin was 61 degrees at ff_hot with the heaviest load (decoupling plus about 17 pF of
array). Rz = 15 kohm with Cc = 4 pF gives 70.9 degrees at ff_hot and 79.8 degrees at tt (vcm_loop bench).

The divider's power-down cut switch had 450 ohm, which with the divider current moved vcm by about a millivolt. It
is now W = 100 um, about 0.2 mV by hand calculation.

Without help the bias gate vbp took 137 ns to settle at ss_cold after release, a large share of the wake budget.
A start-up boost that conducts only while vbp is far from its final level brings it to 41 ns.

The DC sweep of the buffer from 0.4 to 0.8 V at ss_cold and 1.7 V (benches/vcm_sweep.sp, run by hand, outside CI)
gave a worst error of -0.82 mV at 0.4 V, a buffer offset of at most 0.47 mV and 0.19 V of tail headroom.

Comparator
----------

The comparator is a PMOS-input dynamic latch behind two auto-zeroed stages. The top plates reach the first stage
through nmos isolation switches, and during auto-zero its gates are shorted to vcm instead. The first stage is an
lvt-PMOS pair (W = 20 um, L = 0.5 um) with a 10 uA tail and 124 kohm loads to avss, and its output offset is stored
on 150 fF capacitors. The second stage is an lvt-PMOS pair with a 7 uA tail and 138 kohm loads to avss. During
auto-zero nmos switches tie each of its gates to its own drain, so its offset is stored as well and its outputs rest
at 0.47 V at tt (0.43 V at ff_hot, 0.49 V at ss_cold). A PMOS StrongARM latch, clocked by the inverse of clkc,
resolves the second stage outputs. Its input pair is a regular pfet_01v8 (W = 4 um, L = 0.5 um). The latch outputs
reset low and drive a NAND SR latch through inverters, and the SR latch holds the decision while the latch resets.

Until the block is drawn, its netlist carries estimated wire loads to avss, equal on the two halves: 3 fF on each
stage node (pre, hold and amp), 1 fF on each latch, latch drain and SR latch node, and 2 fF on clkb and on each
output.

The DAC switches on each falling edge of clkc. From that edge the block shorts the outputs of both stages for 9.7 ns
at ss_cold, 7.6 ns at tt and 6.3 ns at ff_hot (hand runs of the bench with eq probed), so that a saturating residue
does not linger into the next decision. The pulse (eq) is made inside the block from clkc through a 370 kohm and
20 fF delay and a NOR gate. The storage nodes float during equalisation and keep their charge, so the stored offsets
are not disturbed. In power-down all controls are low and vbp sits at avdd, so the block draws no current. The
powerdown bench at ff_hot gives 0.021 uA for the whole macro with this comparator.

The stage gains below were taken by hand from the alternating frame of the comparator bench without mismatch, with
the earlier lvt latch and the second stage at 8 uA. At 7 uA the gm/ID table gives the second stage about a tenth
less gain, which was not measured again. Most of the remaining offset is the latch's own, 8 to 10 mV sigma at the
second stage outputs, divided by this gain.

=============  ===========  ============  =====
Corner         First stage  Second stage  Total
=============  ===========  ============  =====
tt             6.0          4.8           29
ss_cold        7.3          6.1           44
ff_hot         4.9          3.5           17
=============  ===========  ============  =====

Testbench
~~~~~~~~~

The comparator bench runs four transients with the clock high for 45% of the cycle, the duty limit that leaves a
decision the least time. Three ramps find the trip point through the auto-zero cycle. A frame of ten decisions,
alternating 0.5 LSB either side of the trip point, then gives the decision time, the top-plate kick and move, the
input capacitance and the current. Every run, each mismatch sample included, runs all four transients.

The clock reaches the comparator as it does at the top level. clk passes a clkbuf_1 on dvdd to clkd, which is the
sequencer's clk pin, and the and2 with cmpen makes clkc from clkd. outp drives the sequencer's cmp pin through a
buf_1, and outn drives an equal buf_1. The sequencer's side is represented by a buf_2 on cmp, its input buffer in
the routed netlist, and by 8 fF on clkd for its clock root, a clkbuf_16 whose rising input capacitance is 7.3 to
8.2 fF in the kit's Liberty. The bench adds estimated wire loads of 30 fF on clkd and on cmp (about 300 um of
metal2 each) and 3 fF on clkc.

decision_ns is the longest delay in the frame from clkd rising through half the supply to cmp crossing it. It is
printed only when every decision has crossed the right way before clkd falls, has not crossed back, and lies within
a tenth of the supply of its rail when clkd falls. The SR latch starts with cmp low, so that the first decision,
which is high, toggles cmp as the others do. The bound of the decision_time row, 20 ns, is the input delay that the
sequencer's timing constraint gives cmp.

The bench runs at reltol = 1e-4, shown converged below. One run without mismatch takes 29 to 32 s of CPU and one
mismatch sample about 31 s. With the recovery frame, and with the samples stopping after the offset search, they
took 35 to 43 s and 27 to 28 s. A generated deck that is rerun by hand must be run with the .spiceinit of its run
folder (ngspice's hsa compatibility mode), because without it the same deck gave decisions up to 0.1 ns faster at
ss_cold and an offset 0.1 mV apart at ff_hot.

Recovery from a saturating residue is left to a bench with real drivers on the extracted array.

Results
~~~~~~~

All figures come from the comparator bench on the schematic with its estimated wire loads, run as
``signoff sim signoff/guasar.toml comparator --corner CORNER``, with ``--samples 30 -j 2`` for the mismatch
figures. The offset rows and the slowest decision come from 30 fixed-seed mismatch samples at each corner, and
every other figure from the run without mismatch at the same corner.

================================================  ========  ========  ========
Figure                                            tt        ss_cold   ff_hot
================================================  ========  ========  ========
offset, mean (mV)                                 -0.090    -0.060    -0.173
offset, 3 sigma about the mean (mV)               0.896     0.598     1.678
decision time from clk to cmp, 0.5 LSB (ns)       3.98      9.10      2.68
decision time, slowest of the 30 samples (ns)     4.44      12.24     2.87
input capacitance (fF)                            19.7      17.6      21.0
top-plate common-mode kick (mV)                   0.027     0.018     0.039
top-plate difference move in evaluation (mV)      0.000003  0.000001  0.000008
average current (uA)                              18.4      17.8      19.1
================================================  ========  ========  ========

The decision_time row reads 12.24 ns at ss_cold in sample 9, which is also the slowest sample at tt and ff_hot.
Over the samples the input capacitance reached 21.6 fF and the current 19.96 uA at ff_hot.

The runs below at reltol = 3.3e-5 leave the figures as they are. Without mismatch the two halves are identical and
the trip point lies exactly on a step of the fine ramp, so that decision falls either way and the offset reads
-0.025 or +0.025 mV. The input capacitance moves by up to 0.6 fF between the two tolerances.

=============================  =======================  =======================
Run                            reltol 1e-4              reltol 3.3e-5
=============================  =======================  =======================
ss_cold, no mismatch           9.096 ns, -0.025 mV      9.091 ns, -0.025 mV
ss_cold, sample 9              12.240 ns, 0.3240 mV     12.234 ns, 0.3240 mV
tt, no mismatch                3.976 ns, -0.025 mV      3.977 ns, -0.025 mV
tt, sample 16                  4.372 ns, -0.7235 mV     4.374 ns, -0.7235 mV
ff_hot, no mismatch            2.682 ns, -0.025 mV      2.678 ns, +0.025 mV
ff_hot, sample 16              2.868 ns, -1.4221 mV     2.866 ns, -1.4220 mV
=============================  =======================  =======================

The top-plate move is taken with ideal bottom plates from the start of each evaluation to 1 ns before its end. It
shows that the comparator's kick does not move the top-plate difference by any measurable amount, so the move that
the adc bench reports as settling_lsb does not come from that kick.

The noise estimate and the adc runs below were made before the estimated wire loads and the 7 uA second stage,
and were not repeated. The hand-run noise deck estimates 194 uV rms at the input at tt, and 275 uV (0.12 LSB) with
the noise that auto-zero samples. This is an estimate from .noise.

With this comparator the adc bench gave exact codes at ss_cold and at ff_hot, one run at each corner on the
schematic with the schematic DAC.

=======  ====  =====  =====  =====  =====  =====  ============  =============
Corner   -95%  -60%   -20%   +10%   +50%   +95%   cm_shift_mv   settling_lsb
=======  ====  =====  =====  =====  =====  =====  ============  =============
ideal    25    205    410    563    767    998
ss_cold  25    205    410    563    767    998    1.49          0.019
ff_hot   25    205    410    563    767    998    2.15          0.033
=======  ====  =====  =====  =====  =====  =====  ============  =============

The fifth input is the +255.5 LSB case, and its code (767) needs the comparator to recover from the saturating
residue of the first decision. These runs still read settling_lsb at the clock edge. It fell from 0.169 LSB at
ss_cold and 0.120 LSB at ff_hot with the second comparator, whose latch kicked the stage outputs back onto the top
plates at the edge (next section). Why the present latch gives a smaller spike there was not traced by a run.

Failures met
~~~~~~~~~~~~

The first comparator (lvt-PMOS preamplifier with 130 kohm loads, 200 fF output storage, lvt-PMOS latch) missed the
offset row. Over 30 samples at tt, 27 tripped outside the bench's ramp of -4.75 to +5.25 mV. With the ramp widened
to +-28.5 mV the sigma was about 15 mV. Runs with mismatch on one group of devices at a time gave 0.2 mV for the
preamplifier alone, 0.26 mV for the switches and 13 to 18 mV for the latch. The stored charge moved by only about
0.1 mV, but the 18 fF capacitors from clkb, added against the latch's reset kick, pulled the latch side's common
mode from 0.6 V to about 0 V, where the lvt latch pair has almost no gain. Its offset of about 80 mV then stood
behind a preamplifier gain of only 6.

The second comparator kept the first stage and followed it with an auto-zeroed NMOS pair with 170 kohm loads to
avdd and an NMOS StrongARM latch, which departed from the PMOS-input latch of the specification. It met the offset
row (3 sigma 0.77 mV at tt, 0.40 mV at ss_cold and 1.56 mV at ff_hot). These failures were met on the way:

- A minimum-length latch tail decided in 0.2 ns, and ngspice at its default tolerance returned wrong decisions
  (a false 35 mV offset, and random decisions for 20 mV at the latch input at ff_hot). The tail was lengthened to
  L = 1 um, and the comparator bench runs with reltol = 1e-4, as it still does.
- The latch reset lifted a starved second-stage output to 2.5 V, and a regular PMOS auto-zero switch then
  conducted and moved the stored level by up to 20 mV within a frame. The switches' PMOS devices became hvt.
- With W = 0.42 um auto-zero switches the stored level at ss_cold still carried 2 mV of the previous frame after
  the 280 ns auto-zero, and one sample failed. The switches are W = 2 um, which leaves 0.02 mV.
- A NAND latch driven straight from the latch outputs loaded them unequally, depending on its state. Inverters
  drive the SR latch, so both outputs see the same load.
- The first comparator's logic PMOS devices leaked 236 nA at ff_hot in power-down. With hvt devices the block
  leaked 0.67 nA (hand run of the block alone).

The second comparator failed the recovery frame. In a hand run of the frame at ss_cold without mismatch, with the
trip point taken as 0.025 mV, every decision at +0.5 LSB came out wrong. 28 ns after a -256 LSB decision its first
stage output was still 2.2 mV of the wrong sign (8.7 mV when settled), and its second stage output was -54 mV after
a swing of 1.5 V. Both stages had saturated and came back only behind the DAC's own settling. The present second
stage swings about 1.1 V. In the same hand run without equalisation its output reached +30 mV of a settled 53 mV
at the next decision, and equalisation of 7.3 to 11 ns raised this to 40 to 42 mV. Equalisation was kept for that
margin.

Kick-cancelling capacitors of 2.6 fF from the inverted clock onto each second stage output took a saturated output
to -0.42 V at ss_cold and -0.31 V at ff_hot as the latch began to evaluate, because the tail node also pulls the
latch gates down at that instant. An output that far below avss turns its nmos auto-zero switch on, which leaks
the stored charge. Without the capacitors the outputs stay above -4 mV, and the top-plate kick at ff_hot fell from
0.048 to 0.041 mV, so they were left out.

The equalisation delay first used 75 fF and an inverter of minimum length. Charging the capacitor every cycle and
the inverter's crowbar current on the slow edge raised the comparator's current to 21.7 uA at ff_hot. A 20 fF
capacitor with 370 kohm and an inverter of L = 1 um bring it under 20 uA.

The input capacitance first read 0.09 fF at ff_hot, because the bench's 20 mV step fell where equalisation
released the stage outputs and their swing fed back through the first stage's gate to drain capacitance. The step
now comes 17 ns after the last falling edge (14 ns at a 50% clock), after equalisation has ended at every corner.

With an lvt latch input pair (W = 2 um, L = 0.5 um) the offset row failed at ff_hot, with 3 sigma of 3.02 mV about
a mean of 0.16 mV over 30 samples (tt 1.58 mV, ss_cold 1.06 mV). The latch offset of about 16 mV at the second stage
outputs stood behind a gain of only 17 at ff_hot. An lvt pair of W = 8 um did not help, because the stored
difference on the second stage gates then drifted by about 2.4 mV at every decision and the first decision of each
frame disagreed with the later ones. That drift was not traced to a single device. A regular pfet_01v8 pair of
W = 4 um matches about twice as well for its area, and on the same ten seeds at ff_hot the offset sigma fell from
0.80 to 0.43 mV, with no drift. The price is speed at ss_cold, where its gates at 0.56 V leave about 1.14 V of
gate drive. A 0.5 LSB decision there took 9.9 ns without mismatch and up to 14.3 ns over the 30 samples, from
clkc to the outputs on nodes without wire loads, against 1.9 ns with the lvt pair.

With the estimated wire loads, and measured from the sequencer's clk pin to its cmp pin, the same decision at
ss_cold took 13.0 ns without mismatch. In a hand run of the frame the latch's drain nodes took 5 ns to reach 0.8 V,
because with 1.14 V of gate drive the input pair carries only about 0.4 uA/um. A latch tail of W = 4 um and
L = 0.5 um in place of W = 1 um and L = 1 um brought the decision to 9.5 ns, but over 30 samples at ss_cold it still
reached 16.8 ns. The slow samples were slow in both directions. Their second stage outputs sat up to 53 mV higher at
the decision (a common mode of 0.61 V in the slowest against 0.56 V without mismatch), which takes as much gate
drive from the latch pair. vbp moved with them, so the level follows the mismatch of the bias mirrors through the
138 kohm loads. A wider latch pair (W = 8 um) was slower, 14.1 ns against 12.8 ns in a hand run of the frame,
because its drain capacitance grew faster than its current.

The wider tail also broke the bench's tolerance. At reltol = 1e-4 the bench gave an offset of -0.42 mV at ff_hot
without mismatch, because the medium and fine ramps took decisions high up to 0.4 mV below the trip point, where
runs at 3.3e-5 and 1e-5 gave 0.025 mV either way, one step of the fine ramp. With the second stage at 7 uA as well,
the sample furthest from the mean at ff_hot read -2.07 mV at 1e-4 and -1.67 mV at 3e-5 and 1e-5, and the lower
3 sigma bound of the offset came to -2.09 mV against the row's -2.34 mV. The same sample reads -1.42 mV with the
narrow tail.

The second stage now runs at 7 uA instead of 8 uA (xtail2 of W = 14 um), so its outputs rest about 0.06 V lower, and
the latch keeps its tail of W = 1 um and L = 1 um, with which the bench at 1e-4 is converged. The slowest decision
at ss_cold then leaves room within the row's 20 ns for the drawn block's extraction, and the offset row holds at
every corner (see Results). By the gm/ID table the second stage loses about a tenth of its gain. The block draws
0.7 uA less than before.

Top plates during an evaluation
-------------------------------

The adc bench's settling_lsb, then read from the clock edge that starts an evaluation to 1 ns before its end,
rose from 0.051 LSB at tt with the first comparator to 0.181 LSB with the second (0.169 at ss_cold, 0.120 at
ff_hot), above the plan's 0.15 LSB line for settling. The design notes of that landing blamed the latch's kick
reaching the top plates through both stages. A hand estimate of that path gives about 1 uV of lasting charge,
so the cause was looked for with a run.

The adc deck was run at tt with reltol = 1e-4 and the stage outputs, vcm, vref, both plates and all 32 bottom
plates saved (the comparator of that landing, a debugging copy of the deck outside the project). The tighter
tolerance gave the same 0.195 LSB, so it is no artefact of the default tolerance. The worst evaluations were the
first and second decisions of the full-scale conversions. In each, the top plate on the side near ground (where
its isolation switch conducts well) jumped by about 0.5 mV within 0.1 ns of the clock edge, and all 16 bottom
plates of that side jumped with it. Both came back within about 0.3 ns, which is the drivers' on-resistance
against the bottom plates' own parasitic capacitance. The latch's edge moves the stage outputs by 0.1 to 0.3 V,
which couples back through the second and first stages onto the preamplifier's gates (7 to 20 mV) and through
the isolation switch onto the top plate. For a fraction of a nanosecond the plate sees only the small capacitance
of its bottom plates, because the drivers have not yet restored them, so a charge of a fraction of a
femtocoulomb moves it by half a millivolt. The charge that stays, spread over 34 pF, is a few microvolts, as the
hand estimate said. The reading instant sat exactly on that spike. Read 1 ns before the edge, the same record
gives 0.036 LSB, the slow drift of the first decision while the preamplifier's input charge settles after the
isolation switches close. The DAC, vref and vcm had settled (vref and vcm moved by less than 0.1 mV during any
evaluation).

settling_lsb is now read from 1 ns before the evaluation edge, the residue that the latch resolves, to 1 ns
before the evaluation ends. The kick itself is measured on the comparator alone (top_move_mv in the comparator
bench).

Wake-up wait
------------

The sequencer first waited 8 cycles after the synchroniser, so the first code came 26 cycles (1.625 us) after
release at every corner, over the 1.5 us stretch target. A debugging copy of the adc deck was run at ss_cold
with vbp, vcm, the comparator's stage outputs and the top plates saved from release (schematic array, the second
comparator). vbp was within 2 mV of its final level 47 ns after release. vcm overshot to 0.73 V at 400 ns and was
within 2.5 mV at 800 ns. The comparator's stored levels were equal on both sides at the end of the first auto-zero,
so its stages need nothing beyond the auto-zero phase itself. vcm sets the wait, because a vcm error e moves the
common mode by e/2 at step 2. With a wait of 5 cycles the first step 2 comes 12.5 to 13.5 cycles (0.78 to
0.84 us) after release, depending on where release falls in the clock cycle. In that run vcm was 2.2 mV high at
the first step 2 and the common mode moved by 2.74 mV at the second evaluation, against 2.06 mV in the next
conversion. The wait is now 5 cycles and the first code comes 23 cycles (1.4375 us) after release.

A second debugging run at ss_cold released pd 0.5 ns before a clock edge, the earliest case, with the circuits of
this release and the extracted array. The first step 2 came 782 ns after release, the codes were exact, the first
code came 1.376 us after release, and the first conversion's common mode moved by 2.59 mV (2.20 mV with the
bench's release just after an edge, 1.73 mV in later conversions), against the 5 mV row. vcm is therefore not
within the plan's 2 mV at the first step 2, and the common-mode row carries that error.

Co-simulation library
---------------------

ngspice's vlnggen names the library after the first source that ends in .v, reorders the ports, and exits 0 even
when Verilator fails. The wrapper is copied in as sequencer.v, the co-simulated top has exactly one input vector
and one output vector, and the Makefile checks afterwards that the library exists and that its output words are in
order.

adc bench run time
------------------

With a 0.5 ns print step the adc bench took 12.5 minutes of CPU at tt. At 2 ns it took 8.3 minutes with the
same codes within 1 LSB, and the step stays at 2 ns. These two runs used a temporary stand-in comparator that was
never part of the project. With the first comparator the adc bench took 6.9 minutes of CPU at tt, and 6.0 with the second.

With the extracted array, the second comparator and the second switch, one run at tt took 10.0 minutes. With the
third comparator and the third switch the three corners took 18.8 (tt), 18.0 (ss_cold) and 22.3 minutes (ff_hot),
run side by side with up to four other simulations on the machine. A debugging copy of the deck cut at 2.4 us ran
344 s with the second comparator and 375 s with the third at ff_hot, side by side: the third comparator takes 14%
more time points (5144 against 4512, of which 1089 against 871 rejected), and the rest of the rise is the load on
the machine, which was not isolated.

Bootstrap switch terminal voltages
----------------------------------

The switch's devices are held to the kit's model domain for its 1.8 V devices (SkyWater PDK documentation,
Device Details, 1.8V NMOS FET, operating voltages where SPICE models are valid): 1.95 V drain to source, gate
to source and body to source. The measurement takes every MOS device of the bootstrap_switch subcircuit as
parsed from its netlist, and at each instant the drain to source voltage, the gate to each channel terminal,
and the body to the source, where the source is the lower channel terminal of an NMOS and the higher of a
PMOS. The largest magnitude over the record is printed as switch_stress_v by the adc bench (both switches)
and as stress_v by the bootstrap bench (one switch), and the switch_stress row holds the first to 1.95 V.
Gate to body and drain to body are not counted. The boosted gate stands up to 2.99 V above the grounded
p-well of xms, xmin and xmxg while tracking, and the drain of xmo1 the same, as in any bootstrapped switch on
a grounded body.

At ff_hot the original switch failed at the release. The boosted gate sat at 2.90 V when smp fell, xmo2 pulled
the cascode node off to 0.79 V before the gate had come down, and xmo1 saw 2.23 V drain to source for about
30 ps in the adc bench. The cause was a cascode of the same width as the device below it. xmo1 could not
supply what xmo2 sank without its source falling far below its resting level of avdd less one threshold.
xmo1 is now 16 um and xmo2 2 um at L = 0.5 um, so off stays high until the gate has followed it down.

The block bench showed two further faults of the same switch. At the release, xmc1 pulled cbot down while
the gate still held xmin on, so the input source fed it through 200 ohm and the input node dipped by up to
0.12 V while xms was still conducting. The held error then varied by 0.45 LSB over the input range at ff_hot.
At the start of tracking, xmc1 let go of cbot before xmin had taken it, and the charge that ctop shared with
the gate pushed cbot and ctrl 0.22 V below avss. xmc1 is now driven by a delayed copy of smpb (slow and late).
A plain weak inverter in that path was itself kicked 0.3 to 0.5 V beyond the rails by the edges of smpb, so
the delay comes from current-limiting devices at the rails with minimum-size input devices at the output.

With these changes the bootstrap bench gave 1.862 V at tt, 1.918 V at ss_cold and 1.963 V at ff_hot, the
last from xmc1 gate to drain at the start of tracking after a full-scale step, where cbot still dipped below
avss. With a longer delay (current limiters of W = 0.42 um, L = 1 um) the spread fell to 0.22 LSB, but the
limiters' inner nodes left the rails and the stress was 1.989 V. The adc bench at ff_hot gave every code exact
and 1.9635 V, from xmxs drain to source (ctrl against cbot) in the p-side switch at 6.94 us. An earlier form
of the same change (xmo1 at 10 um and a shorter delay chain) gave 2.034 V at ff_hot, from the delay chain,
and 1.929 V at ss_cold, from xmo1.

The second switch aimed at xms, which saw 1.95 V gate to source at the start of tracking. While the plate
charged from a full-scale step, xms carried a few mA, and its drop added to a boost of nearly the whole avdd.
The boost capacitor became 16 x 16 um (0.55 pF, a boost of about 0.85 avdd), xms grew to 24 um to keep its
on-resistance, xmc1 to 8 um and xlatep to 8 um. The adc bench at ff_hot still gave 1.9641 V, from xmxs drain
to source in the n-side switch at a track start (1.751 us), and the bootstrap bench gave 1.936 V at ff_hot.
Every node that rests on a rail was kicked past it by the fast edges of smp and smpb (about 16 V/ns from the
kit buffer). In the bootstrap bench at ff_hot:

- ctrl rose 36 mV over avdd at the start of tracking (65 mV in the adc bench) through the channel of xmx1 and
  the overlap of xmxs, while cbot sat at avss, so xmxs and xmxg saw ctrl against cbot.
- lowp rose 36 mV over avdd at the release, coupled from smpb through xslowp1 and held only by the 1 um
  limiter.
- cbot fell 21 mV below avss at the start of tracking, while xmp drew the gate's charge from ctop and xmc1
  still held the bottom plate.
- smpb rose 27 mV over avdd through the inverter's own Miller capacitance.

The bootstrap bench integrates with gear. With ngspice's default trapezoidal rule the inverter nodes rang by
about 0.15 V for a few picoseconds after each fast edge of the kit buffer, which read as false stress. At the
default reltol, gear also stepped over the short kicks at the edges. With the second switch the bench gave
1.936 V at ff_hot at the default reltol, 1.959 V with gear at reltol = 1e-4 and 1.957 V with the trapezoidal
rule at reltol = 1e-4, so the earlier bootstrap bench figures read up to 23 mV low. The bench now runs gear at
reltol = 1e-4.

The third switch slows the edges instead of stiffening the nodes. The smp port carries 50 fF (a 5 x 5 um
MIM capacitor), which takes the kicks on ctrl and smpb down to 22 and 17 mV in the bootstrap bench at
ff_hot, and to about 10 mV in the adc bench, where one kit buffer drives both switches. xmp is 1 um, so the
gate charges in about 1 ns and cbot dips only 10 mV below avss at the start of tracking. The limiters of the
delay chain are 3 um wide, which holds lown and lowp near the rails, and a 4 x 4 um capacitor on slow restores
the delay. late falls 0.94 ns after smp at ff_hot and 2.5 ns at ss_cold, after the
gate has turned xmin on, and rises 0.32 ns after the release at ff_hot and 0.75 ns at ss_cold, after the gate
has fallen. The release is about 60 ps later at ss_cold and unchanged at ff_hot.

Results on the schematic, bootstrap bench (gear, reltol = 1e-4):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - stress_v (V)
     - 1.822
     - 1.863
     - 1.922
   * - ron_ohm, 15 ns into tracking (ohm)
     - 41.5
     - 41.4
     - 44.2
   * - release_ns, smp at half supply to gate 0.3 V above vout
     - 0.38
     - 0.41
     - 0.38
   * - sampled_error_lsb / error_spread_lsb
     - 0.40 / 0.10
     - 0.32 / 0.05
     - 0.50 / 0.18

Results on the schematic, adc bench (every code equals its ideal code: 25, 205, 410, 563, 767 and 998):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - code_error_lsb
     - 0
     - 0
     - 0
   * - wake_us
     - 1.4377
     - 1.4378
     - 1.4376
   * - cm_shift_mv
     - 1.2057
     - 2.1482
     - 1.8866
   * - settling_lsb
     - 0.0360
     - 0.0259
     - 0.0400
   * - switch_stress_v (V)
     - 1.8209
     - 1.8190
     - 1.9157
   * - iavg_analog_ua
     - 97.970
     - 96.775
     - 99.248

The worst pair at ff_hot is the gate of the p-side switch against avdd and ctop (xmc2 gate to source, the
same on xmo1 and xmp) at 6.158 us, during a conversion, where a DAC step couples through xms into the held
gate and takes it 16 mV below avss. At ss_cold it is xmo1 drain to source in the n-side switch at a release
(1.064 us), and at tt xlatep drain to source in the p-side switch at a release (7.064 us).

The adc bench keeps ngspice's default trapezoidal rule. Run with gear at reltol = 1e-4 at ff_hot, it gave the
same 1.9157 V from the same pair (xmc2 gate to source, in the n-side switch at 1.158 us), and every excursion
of a switch node beyond the rails within 1 mV of the trapezoidal run. Steps of alternating sign, the mark of
trapezoidal ringing, appear only at the release and stay under 20 mV on nodes that fall by 0.3 V there. The
gear run took 24.5 minutes of CPU against 10.0 minutes for the trapezoidal one.

Drawn capacitor array
---------------------

One side's array, dac_array, is drawn by scripts/dac_layout.py with gdstk. It takes its placement from
scripts/dac_array.py, which types out circuits/dac_array.spice from the same table, so the drawing and the
schematic always agree on which unit belongs to which group. ``make layout`` writes build/layout/dac_array.gds.
The cell measures 179.6 x 197.1 um.

The 256 units of cap_mim_m3_1 (8 x 8 um) sit on a 10 um pitch in a 16 x 16 core, inside a ring of 68 dummies whose
plates are both on avss. The capm plate of each unit is its top plate. The metal3 bottom plate reaches 0.6 um past
the capm on the right, where two via2 join it to a metal2 sheet on the unit's own net. Each sheet also covers the
gaps to the right of and above its unit, and the 0.3 um slits between sheets lie under bottom plates. One via1 joins
the sheet to its group's metal1 track. Every column has a track for each group that has a unit in it, running from
the group's metal2 bus below the ring up to the group's last unit in the column. One metal4 plate over the core
joins the top plates through four via3 on each capm, and a metal4 strap runs down the gap left of the first column
to the top pin. The dummies' bottom plates are joined in metal3 around the ring, and a substrate tap under the avss
pin ties the substrate to avss.

.. figure:: dac_layout.png

   Units coloured by group, dummies dark, the metal4 plate outlined (drawn by ``python3 scripts/dac_layout.py
   --png doc/dac_layout.png``).

Every port is labelled on metal at the bottom edge, in the schematic's order from left to right:

======== ======== ==========================
Port     Layer    x at the bottom edge (um)
======== ======== ==========================
top      metal4   10.6
h1 to l8 metal3   21 to 171, 10 um apart
avss     metal3   175
======== ======== ==========================

Results
~~~~~~~

All figures are from the extracted layout. Magic's capacitances do not change with the corner, so
``top_parasitic`` is the same at tt, ss_cold and ff_hot. The mismatch is the kit's, 0.47% over the square root of
the area, so 0.059% for one unit.

======================================================= ======================= ==========================================================
Figure                                                  Value                   Run
======================================================= ======================= ==========================================================
Magic DRC (full rules) and the kit's KLayout deck       no violation            ``signoff run signoff/dac_array.toml -j 2 --out build/signoff/lay-run``
LVS against circuits/dac_array.spice                    324 devices, 18 ports   same run
top plate to avss (``top_parasitic``, limit 30 fF)      23.9 fF                 same run, dac_parasitic bench, each corner
top plate to all bottom plates                          35.96 pF (tt)           same run, dac_parasitic bench (40.76 pF ss_cold, 31.52 pF ff_hot)
wiring capacitance in the extraction                    5.38 pF                 same run (top to bottom plates 1.95 pF, between bottom plates 2.35 pF, bottom plates to avss 1.05 pF)
worst DNL of the converter (``dac_dnl``, limit 0.5 LSB) 0.108 LSB at 3 sigma    same run, dac_mismatch bench, 30 samples at tt (mean 0.085, sigma 0.0077)
worst INL of the converter                              0.117 LSB               same run, largest of the 30 samples (mean 0.105)
largest group error                                     0.031 LSB (h1)          same run, largest of the 30 samples (h1 mean 0.024, sigma 0.0038)
======================================================= ======================= ==========================================================

The dac_mismatch bench holds both sides' arrays, each unit with its own mismatch draw, and reads each group's
capacitance as the ac current into its held top plate. guasar/dac_linearity.py runs the conversion sequence on
these capacitances over a sweep of 256 points an LSB and reads DNL and INL from the code edges, against the line
through the end edges. Magic counts the metal4 plate over each capm as overlap with the metal3 below it, about
7.6 fF a unit, so the extracted array is 5.6% larger than 256 units. The extra is nearly the same on every unit,
and so it sets no ratio error, but every whole-macro bench now carries it on the drivers and on vref.

Whole macro with the extracted arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/guasar.toml gives dac_array its layout, so every whole-macro bench simulates Magic's extraction
(capacitance only) in place of the schematic array. Each top plate keeps 4 fF of estimated wire load for the route
from the array's pin to the sampling switch and comparator. The adc bench on the extracted arrays
(``signoff sim signoff/guasar.toml adc --corner CORNER -j 1``, one run a corner), still with the second comparator,
the first switch, the 8-cycle wake-up wait and settling_lsb read at the clock edge, gave:

========== ========== =========== ============= ======= ========== ==========
Corner     code error cm_shift    settling_lsb  wake_us avdd       vref
========== ========== =========== ============= ======= ========== ==========
tt         0 LSB      1.49 mV     0.080         1.625   79.6 uA    21.2 uA
ss_cold    0 LSB      1.62 mV     0.110         1.625   77.0 uA    22.6 uA
ff_hot     0 LSB      2.12 mV     0.063         1.625   81.9 uA    20.0 uA
========== ========== =========== ============= ======= ========== ==========

On the schematic array the vref current was 17.9 uA at tt. The rest comes from the extracted coupling between
bottom plates and from the metal4 overlap above. The powerdown bench at tt
(``signoff sim signoff/guasar.toml powerdown --corner tt -j 1``) gives 0.0054 uA.

Failures met
~~~~~~~~~~~~

- The first drawing joined the top plates with a mesh of 1.2 um metal4 lines, and its extraction held 151 fF from
  the top plate to avss. Magic gives every metal4 edge about 15 aF/um of fringe to the substrate even where metal3
  lies below, and the mesh had about 10 mm of edge. One metal4 plate over the whole core has only its outline as
  edge, and the dac_parasitic bench then gave 23.2 fF at tt.
- The strap to the top pin joins the plate, so Magic treats it as wide metal4, and it stood 0.4 um from a dummy's
  metal4 pad (Magic met4.5b, KLayout m4.5ab). Moving it right left a 0.1 um notch between strap and plate (met4.2).
  The strap now lies against the plate's edge.
- With a metal1 track for every group along the full height of every column, the extraction held 7.5 pF between
  bottom plates and 10.6 pF of wiring in all. Each track now ends at the last unit of its group in the column, and
  columns without a unit of the group have no track. The coupling between bottom plates fell to 2.35 pF and the
  wiring to 5.38 pF.

Whole macro in this release
---------------------------

With the third comparator, the third switch, the 5-cycle wake-up wait and the extracted arrays, the adc bench in
the CI run of commit 2ed66e5 gave:

========== ========== =========== ============= ======= ============= ========== ==========
Corner     code error cm_shift    settling_lsb  wake_us switch_stress avdd       vref
========== ========== =========== ============= ======= ============= ========== ==========
tt         1 LSB      1.42 mV     0.030         1.4377  1.826 V       80.6 uA    21.2 uA
ss_cold    0 LSB      2.20 mV     0.020         1.4378  1.820 V       76.1 uA    22.6 uA
ff_hot     1 LSB      1.55 mV     0.035         1.4376  1.913 V       84.6 uA    20.0 uA
========== ========== =========== ============= ======= ============= ========== ==========

At tt and ff_hot the inputs at -0.95 and +0.95 of full scale read 24 and 999 against 25 and 998. The top plate's
parasitic, about 48 fF with the extracted array and the 24 um switch, gives a gain error of 0.6 to 0.7 LSB there,
and the inputs sit half an LSB from a code edge. The design review records this against the plan's 30 fF line.

Real-number model
-----------------

The model is described in doc/model.rst. With the nominal parameters of tests/cases/model_parameters_nominal.txt
the six DC inputs of the adc bench convert to their ideal codes (25, 205, 410, 563, 767 and 998, test_model.py),
and a 4096-sample tone at -0.2 dBFS in bin 2047 gives an SNDR of 61.20 dB
(``python3 -m guasar.model --parameters tests/cases/model_parameters_nominal.txt --folder build/model/nominal``,
seed 1). The ideal 10-bit figure at that level is 61.76 dB, and the 275 uV noise estimate (0.117 LSB rms) alone
takes 0.66 dB from it.

Failures met
~~~~~~~~~~~~

- The first model took 70 ms of CPU a conversion in Icarus, so a 4096-sample tone needed almost 5 minutes. Its
  functions were automatic, and every 0.5 ns tracking step evaluated all 32 bottom plates. The functions are now
  static, each side's bottom-plate charge is a constant plus one exponential for each set of groups that moved
  together, the tracking time constant is tabulated against the switch input on a 0.6 mV grid, and the tracking
  is integrated only when the sample is held. A conversion now takes about 7 ms.
- Icarus 13 rejects an assignment to a package variable from a module (``model_source::kind = ...``) with a
  syntax error, and comparing a ``string`` variable crashed vvp at run time. The stimulus package is set up
  through its own functions, and the bench keeps the record kind in a packed vector.
- With 40 fF on each top plate the nominal set read 24 and 999 at -486.5 and +486.5 LSB. The parasitic lowers
  the DAC's steps against the held charge by C_top / C_side (0.12%), which moves a full-scale input by 0.57 LSB,
  and these inputs sit half an LSB from a code edge. The nominal set now carries 20 fF. The adc bench shows the
  same error on transistors with the extracted array (24 and 999 at tt and ff_hot).

In a 16384-sample spectrum of the model the floor is about 8 dB higher above 308 kHz. A tone this close to
Nyquist is a slow sine of alternating sign, which crosses at most 0.19 codes a sample, so its quantisation error
lies below about 190 kHz before the alternation mirrors it about 500 kHz. The step is that error, not an effect of
the model's analog part.

With the nominal set, whose capacitors are exactly binary, a 32768-conversion histogram (31 hits a code, hand run
of ``make model-histogram HISTOGRAM_SAMPLES=32768``) showed only the statistical error of the code-density test:
DNL of 0.067 LSB rms and at most 0.21 LSB, INL at most 0.14 LSB. This matches sqrt(2 sigma / (sqrt(pi) H)) =
0.065 LSB for the 0.117 LSB noise estimate. A figure well below 0.1 LSB at the worst code needs about 130000 conversions (``make model-histogram``),
roughly 16 minutes in Icarus. The model command therefore runs its 16384-conversion ramp without the model's
noise. Each width is then read to 1/16 LSB, and with the nominal parameters the worst DNL is -0.043 LSB and the
worst INL 0.035 LSB. A tracking step of 4 ns on that ramp gave the same record as 0.5 ns and 16 ns
(2048 conversions, hand runs) and cut the ramp from 14 s to 5 s. On the sine, with the block runs' parameters
of ss_cold, steps of 0.5, 1 and 2 ns gave SNDRs of 61.352, 61.352 and 61.348 dB and SFDRs of 83.76, 83.77 and
83.66 dB in 40, 26 and 18 s, and the model now tracks in steps of 1 ns.

Block runs of the model
-----------------------

The model and agreement benches are commands (guasar/model_bench.py, guasar/agreement.py). At each corner and
mismatch sample they write the decks of benches/model into the run's folder, each including the corner's header and
signoff's netlist of the blocks (the extracted dac_array and the schematics of the others), and run them one at a
time in ngspice. The results go into the model's parameter file, parameters.txt in the same folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Taken as
   * - cap_p_*, cap_n_*
     - dac_groups
     - ac current from each side's driven top plate into each held group, two array instances so that each
       side draws its own mismatch
   * - cap_p_top, cap_n_top
     - dac_groups, switch, comparator_offset
     - the array's top plate to avss, plus the switch's output side in hold, the comparator's input on that
       side and the 4 fF estimated wire load of the top level
   * - switch_vin_*, switch_ron_*
     - switch
     - 10 mV held across the switch from 40 to 60 ns into each of nine 100 ns tracking phases, input 0 to vref
       in eighths
   * - comparator_offset_v
     - comparator_offset
     - trip point through the auto-zero cycle: a ramp of 0.3 mV steps over two frames (3 mV steps first where
       it finds no trip), then one frame of 0.04 mV steps
   * - comparator_noise_v
     - comparator_noise
     - .noise of both stages, referred to the input and taken twice for the auto-zero sample, an estimate
   * - driver_tau_*, driver_delay_*, driver_tail_*
     - driver
     - one extracted array with its sixteen drivers, vref through 10 ohm and vcm held stiff: half of the array
       moved at once to each level and back, and the top plate of each move fitted by least squares as a
       delayed step and a decaying tail (this release; before it, one 64-unit driver through the 90% and 99.9%
       points of its own plate, and the longest delay of the four moves)
   * - vcm_v
     - vcm
     - vcm buffer and bias released, one unit kicked from ground to vcm with half the array on vcm: the mean
       before the kick; the recovery time constant and overshoot are printed but not used
   * - switch_held_error_*, switch_aperture_s
     - switch_hold
     - one bootstrap switch through 200 ohm on an extracted array whose bottom plates sit on their sampling
       levels through each driver's on switch, 5 cycles of tracking: the held plate less the input at nine DC
       levels, and the aperture from two ramps of opposite slope through vref/2, t_eff plus the tracking lag
   * - preamp_*, comparator_eq_end_s, comparator_decision_s
     - comparator_dynamics
     - one frame at a 55% clock on ideal plates of 34 pF: gain from settled decisions at plus and minus 2 LSB,
       time constant from a 4 LSB step, clip and slew rate from a saturation of 256 LSB, pulse end and
       decision time from the clk pin

The block runs of one corner and sample take 22 to 25 s of CPU, of which the comparator's ramps take 13 to 16 s.
The agreement bench's whole-macro transient starts with a single cycle of power-down and stops after the sixth
code, 6.6 us in all. Run alone, one run a corner, it gave:

======= ================================ ==========
Corner  Codes                            CPU
======= ================================ ==========
tt      24, 205, 410, 563, 767, 998      474-582 s
ss_cold 25, 205, 410, 563, 767, 998      468 s
ff_hot  24, 205, 410, 563, 767, 998      597 s
======= ================================ ==========

These are the codes of the adc bench in this release.

Results
~~~~~~~

Block runs of the model bench (``--parameters-only``), one run a corner without mismatch, schematics with the
extracted array:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - comparator offset (mV)
     - 0.010
     - 0.010
     - 0.050
   * - comparator noise with auto-zero (uV rms), estimate from .noise
     - 267
     - 205
     - 351
   * - comparator input capacitance, p / n (fF)
     - 18.2 / 18.5
     - 18.1 / 17.0
     - 19.7 / 20.3
   * - top plate to avss in the array (fF)
     - 23.9
     - 23.9
     - 23.9
   * - switch output side in hold (fF)
     - 17.8
     - 19.1
     - 16.3
   * - switch on-resistance at vref (ohm)
     - 42.6
     - 43.2
     - 45.2
   * - driver tau to vref / ground / vcm (ns)
     - 1.65 / 2.08 / 1.59
     - 2.88 / 2.18 / 2.25
     - 1.16 / 1.88 / 1.33
   * - driver delay (ns)
     - 2.21
     - 6.37
     - 1.28
   * - vcm error against vref/2 (mV)
     - 0.26
     - 0.26
     - 0.27
   * - vcm recovery tau (ns) and overshoot (%)
     - 62, 17
     - 69, 15
     - 60, 19

With two mismatch samples at each corner the offset lay between -0.21 and 0.45 mV and the largest group error
between 0.021 and 0.033 LSB.

Failures met
~~~~~~~~~~~~

- The hand-run noise deck holds the second stage's gates with 1 Tohm to their drains. At ff_hot their junction
  leakage dropped 0.37 V across it, so the stages' gain at 1 kHz read 1.1 instead of about 17 and the noise
  read 960 uV. The model's noise deck holds the gates with 1e12 H inductors, which are exact at dc and
  noiseless. The gain is then 28.9 at tt (23.4 with the resistor), 44.0 at ss_cold and 17.7 at ff_hot.
- A 64-unit group moved alone from ground to vcm drew vcm down by 0.24 V, and the buffer's recovery was then its
  output current slewing 10 pF. The vcm deck kicks one unit instead, a few mV, where the recovery is the loop's.
- At ss_cold the move from ground to vcm starts faster than its tail, and the fitted delay came out at -0.03 ns.
  The model takes one delay for every move, the longest, so a negative one no longer fails the run.
- An ngspice ``if $side eq p`` inside a ``foreach`` took the else branch on both passes, so the p side's input
  capacitance was read on the n side. Both steps are now measured in straight lines.

Logic bench
-----------

The logic bench (benches/logic_bench.sv, run by ``python3 -m guasar.logic_bench``) drives the real-number model
with the ideal parameter set of tests/cases/model_parameters_ideal.txt and the model's noise off, so that every
code is known from its input. It checks 156 conversions: zero, both full-scale ends and inputs beyond them, the
six DC inputs with one of them twice in a row, both sides of every transition at a multiple of 16 codes, and 16
power-down assertions in mid-conversion released at 16 phases of the clock. pd rises from an unknown level at
1 ns, and from then on every output of the sequencer is checked for unknown bits 10 ps after each change.

Under the planted fault that raises dvalid only for a new code, the bench first ran into its time limit of 2 ms
and printed only its failure count, and the runner rejected the missing summary, so the fault ended in a crash
and not in a failing row. The time-limit branch now prints the whole summary.

Sequencer flow
--------------

``make flow`` runs the kit's stock OpenROAD flow on the sequencer for sky130hd (scripts/flow.sh, flow/). The flow
repairs against sky130_fd_sc_hd__ss_n40C_1v60 and ff_n40C_1v95, which are then timed again on the routed layout, one
Liberty a session, with the SPEF of the flow's own extraction and the 5% derate of flow/constraint.sdc. The kit's
slow views nearest the 1.7 V end of the supply range are at 1.60 V and 1.76 V, and only the 1.60 V view bounds it,
so the flow signs off against that one. ss_100C_1v60 gave -0.42 ns against -0.80 ns on the first routed layout.

A control that changes on the falling edge first had 3.25 ns from the clk pin to its port, which left the DAC the
27 ns after its control ramp that the driver settling bench then allowed. The plan gives the DAC step the low half
cycle less the logic, bridge and dead-time delays, about 27 ns. The output delay is now 27 ns, so the logic has
4.25 ns, and the driver settling bench reads the top plate 26 ns after the control ramp, 27 ns after the port
changes. The driver_settling row is then 0.0073 LSB at ss_cold against 0.0047 LSB before (dac_driver bench).

The first routed layout missed that budget by 1.26 ns at the slow corner. The decode of ``decided != 0`` was an
or4_1, 1.5 ns at ss, -40 C and 1.6 V, and the ports had clkdlybuf4s15 delay cells as buffers, which the flow cannot
resize because the platform keeps each cell's footprint. The four-high OR and NOR cells are now excluded, the ports
get buf_2, and abc maps against 2 ns instead of the period. The slack is -0.80 ns. What remains is the clock tree
(0.85 ns), the falling-edge register (about 1.1 ns with its fanout) and the decode of 64 controls from ``decided``
and ``decision``, with its fanout buffers.

With the 4.25 ns output budget the routed sequencer has +0.235 ns of setup slack at ss_n40C_1v60 and +0.156 ns
of hold slack at ff_n40C_1v95, with no routing, antenna or limit violation (``make flow``, 1.5 minutes). The
whole-macro benches then co-simulated the RTL with about 0.3 ns from the clock to the bridges' outputs, so at
ss_cold they gave the DAC up to about 4 ns more than the routed sequencer does. They now carry the routed delay
(section on the routed delay and the duty limits below).

In the first CI run ``make -j 4 all`` passed its jobserver to the stock flow's make, which then stopped with "No
rule to make target 2_1_floorplan.sdc". scripts/flow.sh now runs the stock flow without the parent's make flags,
and ``make -j 4 flow`` gives the same figures as ``make flow``.

Two changes of the RTL were tried on copies, outside the product. Both pass the sequencer bench in Icarus. A
registered thermometer of ``decided`` with a registered ``decided != 0`` gave -0.22 ns at 37.4 uA. The 64 driver
controls decoded from the next state and registered on the falling edge, with ``smp`` selecting the sampling levels
after them, gave +0.31 ns (setup at slow) at 63.7 uA, against 34.7 uA for the present RTL. Routing DRC, antennas and
the slew, capacitance and fanout limits were clean in every run.

The power-down leakage is taken from sky130_fd_sc_hd__ff_100C_1v95, the kit's fast, hot view at its highest supply,
with every net's state from a gate-level simulation with pd asserted. It is 3.6 uW (1.85 uA at 1.95 V), about 2,800
times the typical view's figure, because the kit's typical view gives near-zero leakage for every cell.

Solver of the whole-macro benches
---------------------------------

A copy of the adc deck cut at 2.2 us ran 146 s at tt with ngspice's default solver and 108 s with KLU
(``.options klu``), with 3527 and 3541 time points. The two runs agree to 20 nV in the median on the top plates
and differ by up to 66 mV only within a fraction of a nanosecond of a switching edge. The first code (input
-486.5 LSB) read 24 with the default solver and 25 with KLU. That input lies within a tenth of an LSB of a code
edge, because the top-plate parasitic moves a full-scale input by about 0.57 LSB, so either reading is inside the
simulation's accuracy. The adc deck and the agreement bench's transient use KLU. Noise runs keep the default
solver, since KLU breaks .noise.

Routed delay and duty limits
----------------------------

The whole-macro decks first co-simulated the sequencer with about 0.3 ns from its clk pin to its outputs and ran
the clock at 50%. The routed sequencer takes up to 4.25 ns (its output budget), and the plan allows the clock a duty
cycle of 45 to 55%. At 55% high the DAC has 28.1 ns from the falling edge to the next evaluation instead of
31.25 ns, so the benches gave the DAC about 7 ns more than the macro has.

The flow's timing script now reports each output's delay from the clk pin's edge that launches it, with the 5%
derate, and ``make flow`` writes the slowest one at the slow corner into build/flow/sequencer_delay.spice. The
routed sequencer gives 3.815 ns at ss_n40C_1v60 (g_p_l[8]) and 1.169 ns at ff_n40C_1v95. The decks are told the
supply and temperature of a corner but not its process, so they cannot tell the corners apart, and every
whole-macro deck takes the slow corner's figure at every corner. That is the harder case, because it moves the DAC
later. The co-simulation's output bridges then cross half supply exactly that delay after the clk pin (the
sequencer's co-simulation test checks it to 30 ps), for every output, smp, az, iso and cmpen included. The adc,
agreement and powerdown benches print the delay that they used.

Each timing budget is now set at the duty limit that is hardest for it. The constraint's clock is 55% high, whose
late falling edge leaves the drivers' controls the least time, and the output delay is 23.875 ns, which keeps the
4.25 ns output budget. Paths from a rising edge to the falling one, such as cmp into the decision registers, get
6.25 ns more setup uncertainty, which puts their capture at the falling edge of a 45%-high clock. cmp's input delay
is 20 ns, the bound of the decision-time row. The routed sequencer has +0.235 ns of setup slack at ss_n40C_1v60 and
+0.156 ns of hold slack at ff_n40C_1v95 with this constraint (``make flow``), the same as before because the
output budget did not change, and cmp has 7.1 ns of setup slack at the slow corner.

The driver settling bench now reads the top plate 23.875 ns after the 64-unit driver's select changes at the
sequencer's port, at the next rising edge with the clock 55% high and the output budget spent. The driver_settling
row gives 0.029 LSB at ss_cold there, against 0.0073 LSB at 27 ns (dac_driver bench, schematic). The adc and
agreement decks run with the clock 55% high. With the lvt vref switch the row reads 0.000085, 0.0036 and 0.00013 LSB
at tt, ss_cold and ff_hot at the bench's reltol of 1e-4, and 0.000085, 0.0035 and 0.00013 LSB at 3.3e-5.

Tolerance of the whole-macro decks
----------------------------------

At ngspice's default reltol of 1e-3 a top plate near 0.6 V may err by about 0.6 mV (0.26 LSB) at each solution, so
a decision with less margin than that can go either way. The adc deck, the agreement bench's transistor deck and
the powerdown deck now run at reltol 1e-4. Each was run at 1e-4 and at 3.3e-5, three times tighter, at tt, ss_cold
and ff_hot, with the routed delay and the clock 55% high, on the schematics with the extracted array and the
comparator before its estimated wire loads (``signoff sim`` of each bench at the three corners, one thread a run,
with other runs on the machine, so the times are close to CPU times).

adc bench:

=====================  ===============  ===============  ===============
Figure, 1e-4 / 3.3e-5  tt               ss_cold          ff_hot
=====================  ===============  ===============  ===============
six codes              same             same             same
code_error_lsb         1 / 1            1 / 1            1 / 1
wake_us                1.4411 / 1.4411  1.4412 / 1.4412  1.4410 / 1.4410
cm_shift_mv            1.739 / 1.743    2.518 / 2.518    1.569 / 1.568
settling_lsb           0.0512 / 0.0512  0.0434 / 0.0436  0.0553 / 0.0552
switch_stress_v        1.821 / 1.821    1.834 / 1.836    1.913 / 1.914
iavg_ua                136.23 / 136.23  133.18 / 133.18  138.98 / 138.97
run time (s)           794 / 1104       870 / 1130       811 / 1154
=====================  ===============  ===============  ===============

The six codes are 24, 205, 410, 563, 767 and 999 at every corner and at both tolerances, against ideal codes of
25, 205, 410, 563, 767 and 998. At the default tolerance the same deck had taken about 7 minutes a corner.

agreement bench, transistor deck: the same six codes at both tolerances at every corner, and the same codes as the
adc bench at each corner, so the two decks now agree on every input. The deck took 857 / 1087 s at tt, 889 / 1142 s
at ss_cold and 801 / 1037 s at ff_hot of CPU. The model read 204 for the second input at tt and ff_hot and 768 for
the fifth at every corner, so model_agreement stays at 1 LSB.

powerdown bench: idd_ua is 0.00508 / 0.00512 at tt, 0.00205 / 0.00198 at ss_cold and 0.02139 / 0.02135 at ff_hot.
The largest change is 0.07 nA, against the 2 uA limit, and each run takes about a minute.

The adc and agreement decks were run again at 3.3e-5 on the final circuit, with the lvt vref switch, the
comparator's wire loads and 7 uA second stage and the top level's wire loads (commit eb0591b), and compared with the
CI run of the same commit at 1e-4. The six codes are again 24, 205, 410, 563, 767 and 999 at every corner in both
decks and at both tolerances. cm_shift_mv is 2.468 / 2.471 at tt, 3.735 / 3.736 at ss_cold and 2.105 / 2.104 at
ff_hot, wake_us is the same to 0.1 ns, and switch_stress_v moves by 1.2 mV at most. At 3.3e-5 the adc deck took
1066, 1078 and 993 s and the agreement deck 1013, 1080 and 966 s of CPU at tt, ss_cold and ff_hot. The recovery
bench, run at 1e-5 on the same circuit, gave no wrong decision at any corner and the same residues as at 3e-5 to
0.001 LSB, with the trip point at ff_hot one search step (0.04 LSB) away.

Recovery with real drivers
--------------------------

The recovery bench (benches/recovery.sp) shows that a decision half an LSB past the trip point comes out right
after a large residue, with the DAC moved by its own drivers. It holds the comparator, the drivers of group h1
(64 units) and group h7 (1 unit) on the p side and of groups l1 and h7 on the n side, each select through its own
kit buf_1 on avdd, and two instances of the extracted array. The groups that no driver moves are held at their
sampling levels. vref comes through 10 ohm, vcm through 50 ohm with 10 pF of decoupling, and the bias from a PMOS
mirror. The clock is high for 55% of the cycle and reaches the comparator through clkbuf_1 and the and2 gate with
cmpen, as at the top level, and both comparator outputs drive a buf_1. The top plates are sampled at vcm through a
kit switch.

The sequencer is replaced by sources that follow its conversion timing. Each output crosses half supply
sequencer_delay after the edge of clkd (the sequencer's clk pin) that launches it, with the 0.3 ns ramp of the
co-simulation's bridges. The delay is the routed slow-corner figure that ``make flow`` writes (3.815 ns), and the
clkbuf_1 delay is measured in the first run of each corner and sample. A decision is read at the cmp pin 20 ns
after clkd rises, the decision budget of the sequencer's constraint, so a decision that recovers late counts as
wrong.

The trip point is found first, in the same run and sample, on group h2 of both sides. A frame of ten decisions
leads with one 2 LSB below a ramp of nine. The first ramp has steps of 0.24 LSB and the second splits the step
that tripped into sixths, so the trip point is known to 0.02 LSB. A ramp that does not trip moves by its span,
at most six runs in all. The two recovery frames then hold h2 at the trip point plus 0.5 LSB and move the driven
groups before every odd decision and back to their sampling levels before every even one:

======  ==============================================================  ==========  ========
Frame   Groups moved before the odd decisions                           Odd         Even
======  ==============================================================  ==========  ========
first   h1 of p to ground, l1 of n to vref, h7 of both sides to ground  -255.5 LSB  +0.5 LSB
second  h1 of p, l1 of n and h7 of both sides to vcm                    -127.5 LSB  +0.5 LSB
======  ==============================================================  ==========  ========

The residues are those of ideal capacitor ratios. The move back to the even decisions takes group h1 of the p side
from ground (or vcm) to vref through its vref switch, the slowest move of the DAC. In a conversion the 64-unit
groups move only between vcm and vref or ground, a step of 128 LSB, and the step from about -256 LSB to +0.5 LSB is
step 2, where whole sub-arrays move to vcm. The first frame therefore asks more of the vref switch than a
conversion does.

The bench prints the trip point, the worst odd and even residue of each frame on the top plates at the clock edge
that starts the evaluation, and recovery_errors, the wrong decisions of both frames.

Results
~~~~~~~

Schematics with the extracted arrays, ``signoff sim signoff/guasar.toml recovery --corner CORNER --samples 0``,
one run a corner at reltol = 3e-5. CPU is user time of the run.

=================================== ========= ========= =========
Figure                              tt        ss_cold   ff_hot
=================================== ========= ========= =========
trip point (mV)                     -0.047    -0.047    -0.048
first frame, odd residue (LSB)      -254.93   -255.04   -254.82
first frame, even residue (LSB)     0.490     0.468     0.498
second frame, odd residue (LSB)     -127.25   -127.32   -127.20
second frame, even residue (LSB)    0.498     0.496     0.500
recovery_errors                     0         0         0
CPU (s)                             56        61        54
=================================== ========= ========= =========

The same runs at reltol = 1e-5 gave the same figures to the last digit shown, with CPU times of 68 s (tt),
67 s (ss_cold) and 63 s (ff_hot).

Ten fixed-seed mismatch samples at ss_cold (``signoff sim signoff/guasar.toml recovery --corner ss_cold --samples 10
-j 2``, the recovery_mismatch row) gave no wrong decision. Their trip points lay between -0.33 and +0.14 mV, the
even residues of the first frame between 0.464 and 0.471 LSB and those of the second between 0.495 and 0.496 LSB.
The eleven runs took 603 s of CPU, 55 s a run. Ten samples at ff_hot (the same command with -j 1) gave no wrong
decision either, with trip points between -1.17 and +0.61 mV.

Failures met
~~~~~~~~~~~~

The first run at ss_cold gave five wrong decisions, every even decision of the first frame. Those decisions saw
-1.40 LSB in place of +0.5 LSB. The regular 35 um vref switch of the 64-unit driver, whose gate drive is vref
alone, carried about 25 uA a micron at ss and -40 C and slewed the group from ground to vref at about 0.08 V/ns,
so its bottom plate was still 26 mV short 28 ns after the clock edge. The switch is now a pfet_01v8_lvt at its
minimum length of 0.35 um with 0.8 um a unit, 51 um on the 64-unit group. Hand runs of one 64-unit driver on
group h1 of an extracted array at ss_cold, its other groups at vcm and its top plate free, gave the time from the
select to the move's last 0.1 and 0.02 LSB (single-ended top plate):

================================== ==================== ====================
vref switch, width a unit          ground to vref (ns)  vcm to vref (ns)
================================== ==================== ====================
pfet_01v8, 0.55 um (before)        33.3 / 37.8          25.2 / 29.7
pfet_01v8, 1.1 um                  18.0 / 20.3          13.8 / 16.1
pfet_01v8_lvt, 0.55 um             17.3 / 20.2          14.1 / 17.0
pfet_01v8_lvt, 0.8 um (now)        12.6 / 14.6          10.3 / 12.3
pfet_01v8_lvt, 1.1 um              9.8 / 11.3           8.1 / 9.6
================================== ==================== ====================

The select reaches the driver about 4 ns after the falling edge, so the window is about 24 ns. The off switch
has its gate at avdd, 0.5 to 0.7 V above its source, so the lvt device adds no measurable leakage. The powerdown
bench at ff_hot gives 0.0213 uA, as before, and driver_settling falls from 0.029 LSB with the regular
switch to 0.0036 LSB at ss_cold, both read 23.875 ns after the port (dac_driver bench).

The lvt switch costs common mode. The adc bench with the routed delay and the 55% clock (``signoff sim
signoff/guasar.toml adc --corner CORNER --samples 0``), still at ngspice's default reltol of 1e-3, gave with the
earlier and the present driver:

=======  ============================  ============================  ==================
Corner   Codes, earlier driver         Codes, present driver         cm_shift (mV)
=======  ============================  ============================  ==================
tt       24, 205, 410, 563, 767, 999   24, 205, 410, 563, 767, 999   1.67, then 2.43
ss_cold  25, 205, 410, 563, 767, 998   24, 205, 410, 563, 767, 999   2.51, then 3.42
ff_hot   24, 205, 410, 563, 768, 999   24, 205, 410, 563, 767, 998   1.61, then 2.08
=======  ============================  ============================  ==================

The worst common mode comes at the second evaluation of every conversion, after step 2 has turned off the vref
switches of one side's high sub-array and joined their bottom plates to vcm. At ss_cold it stands 3.0 to 3.4 mV
above its value at the end of sampling, against 2.1 to 2.5 mV with the earlier driver, and it is back within
0.8 mV by the third evaluation. The larger gate of the lvt switch is the likely cause, which was not traced
further. The inputs at -0.95 and +0.95 of full scale lie within a tenth of an LSB of a code edge, so their codes
move with such changes, and at this tolerance also with the tolerance itself: at 1e-4 the earlier driver read 24,
205, 410, 563, 767 and 999 at every corner (tolerance of the whole-macro decks, above).

At reltol = 1e-4 the search at ff_hot found no trip point. The decisions of the fine ramp alternated up to
0.13 LSB either side of the trip point, and the run printed no figure. At 3e-5 they come in order, and the
bench now runs at 3e-5.

A run of ten mismatch samples at ff_hot found no trip point in one sample. The fine ramp's first decision, at the
level where the first ramp had decided low, came out high. Hand runs of that sample with the ramp rising and
falling gave the same stage outputs at every decision, and yet opposite decisions at one input, within 0.09 LSB of
the rising ramp's trip point. The latch repeated its previous decision there, and the cause inside it was not
traced. Every ramp step now follows a low decision, as in the frames, where each even decision follows a low odd
one, and the fine ramp reaches one step beyond the coarse step at each end.

In a hand run at ss_cold without mismatch, with the present driver, the second stage output at the even decisions
of the first frame was 4 to 6 mV, against 44 mV in the second frame. Equalisation ends 9.7 ns after the falling
edge, before the top plates have crossed the trip point, so the stages saturate again and recover late. The
decisions still came 10.8 ns after the clk pin rose (10.2 ns in the second frame).

Two findings of the recovery work are open. The driver settling bench loads the 64-unit driver with one 8.4 pF
capacitor, lighter than the extracted group with its bottom-plate parasitics, and a hand run of the regular switch
on the extracted group left 0.156 LSB after a 24 ns move from vcm to vref against the 0.0073 LSB that the bench
gave then. That hand run lacked the kit's spinit, so its figure is approximate, and the move has not been rerun
with the lvt switch there; the recovery bench covers it on the extracted array. The latch repeated its previous
decision once within 0.09 LSB of the trip point (above), and the cause was not traced.

Dynamics in the model
---------------------

The model's comparator became a preamplifier of one pole with reset, clip and slew ahead of the latch, every
sequencer output arrives at the routed delay, and the sampling switch passes its held error and aperture (doc/model.rst).
The parameters come from block runs in the model bench at the corner and sample. Each step below was checked
against the whole macro on transistors, and where the two disagreed the block run, not the model's equations, was
mended at the cause.

Results
~~~~~~~

Block runs of the model bench without mismatch, schematics with the extracted array (``signoff sim
signoff/guasar.toml model --corner CORNER --samples 0`` on the commit that fitted the drivers' moves on the top
plate, before the switch run took the drivers' on switches, which changed only the held error and the aperture):

================================================  ============  ============  ============
Figure                                            tt            ss_cold       ff_hot
================================================  ============  ============  ============
preamplifier gain                                 26.2          39.8          15.7
preamplifier time constant, 4 LSB step (ns)       3.60          3.80          3.16
recovery from a held clip, reference (ns)         4.71          6.74          2.35
clip, differential (mV)                           934           987           828
slew rate, 20% to 80% of the clip (V/ns)          0.146         0.284         0.076
equalisation end after the clk pin falls (ns)     7.86          10.07         6.50
decision time, 2 LSB (ns)                         3.39          6.25          2.47
move to vcm from vref: delay (ns)                 0.95          1.42          0.78
move to vcm from vref: tail                       1.02          0.69          -0.20
move to vcm from vref: time constant (ns)         0.12          1.55          3.05
move to vref: delay (ns)                          0.85          1.17          0.68
move to vref: tail                                -0.19         -0.17         -0.17
move to vref: time constant (ns)                  3.71          4.15          3.45
sine, 4096 samples, SNDR (dB, model)              61.14         61.45         60.73
ramp, worst DNL / INL (LSB, model)                0.15 / 0.15   0.21 / 0.15   0.21 / -0.15
================================================  ============  ============  ============

The switch run with the drivers' on switches gave at tt a held error of -0.86 mV at most and an odd part of
-0.11 mV at full scale, and an aperture of -1.24 ns (t_eff -9.83 ns, lag 8.59 ns), -1.25 ns at ss_cold and -1.13 ns
at ff_hot. Both new block decks were run by hand at reltol 3.3e-5 at ss_cold and ff_hot from the dynamic bench's
run folders: the drivers' delays were unchanged, their time constants moved by at most 0.5% and their tails by
0.02, the aperture by 5 ps and the held error by 2 uV. The comparator run's deck gave every figure it then read
within 0.1% at 3.3e-5 at all three corners when it was written, on the held-clip frame that it has again; the slew
rate, which is read from the same frame since, was not rerun at the tighter tolerance.

The model against the transistors on the edges of steps 2 and 3 (agreement bench run by hand with these
inputs in place of the six, ``signoff sim ... agreement --corner CORNER --samples 0``; the model's codes with its
noise off from the final block runs of the dynamic bench):

==========  ==================================  ==================================
Input       Transistors, tt / ss_cold / ff_hot  Model, tt / ss_cold / ff_hot
==========  ==================================  ==================================
+255.5 LSB  767 / 767 / 767                     767 / 767 / 767
-255.5 LSB  256 / 256 / 256                     256 / 256 / 256
+255.75     768 / 768 / 768                     768 / 768 / 768
-255.75     255 / 255 / 255                     255 / 255 / 255
+127.5      639 / 639 / 639                     639 / 639 / 639
-127.5      384 / 384 / 384                     384 / 384 / 384
==========  ==================================  ==================================

The dynamic bench (``signoff sim signoff/guasar.toml dynamic --corner tt,ss_cold,ff_hot --samples 0``) converted
six samples of the tone at each corner. Every code agreed but one at ss_cold (930 on transistors, 931 in the
model, at 425.4 LSB and 0.68 LSB/ns); at the steepest samples (1.36 to 1.42 LSB/ns) the codes were equal at every
corner. The whole-macro deck took 1067 to 1152 s of CPU a corner on a machine busy with other runs, and at
ss_cold the same deck at reltol 3.3e-5 gave the same six transistor codes (1470 s). At tt and ff_hot, four
conversions at the zero crossings of an earlier form of the bench gave the same codes at 3.3e-5 as at 1e-4,
with the hold times within 0.06 ns (943 and 1013 s). The same run
with the same tone in two runs of four conversions gave at most 1 LSB at every corner, and before the switch run
took the drivers into account, 2 to 4 LSB.

The bench now runs the six conversions as two segments of three side by side (the row's ``at = {segment = [1,
2]}``), the second segment with the tone advanced by three conversions, so that the two runs convert the samples
of the run of six; a run of three took 437 to 557 s of CPU against 830 to 870 s for six, on a machine with six
runs at once. Run by hand at reltol 3.3e-5 and 1e-5 (copies of the six decks of ``signoff sim
signoff/guasar.toml dynamic --samples 0``), the segments read the same 18 codes as at 1e-4 but one: ff_hot's
fifth conversion read 640 at 1e-4 and at 1e-5 and 639 at 3.3e-5, so the figure at ff_hot was 0, 1 and 0. The model,
run with the tone shifted in steps of 0.05 ns, put that sample 0.05 ns (0.07 LSB) from its code edge. A sample
so close to an edge reads either code within the decks' timing accuracy: the hold instants moved by up to 0.1 ns
between the tolerances. As the agreement bench's DC inputs sit at mid-code, each run now reads the deck's release
and clock from a run of 250 ns (30 s of CPU), runs the model with the tone shifted over plus and minus 1.5 ns on a
0.05 ns grid, and takes the shift within plus and minus 1 ns (0.17 degrees of the tone) that leaves every sample
farthest from a code edge of the model; it fails if that margin is under 0.14 LSB, 0.1 ns at the steepest
sample, or if the full run's clock differs from the short run's by more than 10 ps. Its figures
(``signoff sim signoff/guasar.toml dynamic --samples 0``, the two ss_cold and ff_hot runs of segment 2 again
with ``--at segment=2`` after the first try failed the clock check on a 1 ps rounding), and the same decks
by hand at reltol 3.3e-5:

=========  ==================  ======================  ======================  ===============================
Corner     Segment             Shift (ns)              Least margin (LSB)      Codes, transistors and model
=========  ==================  ======================  ======================  ===============================
tt         1 / 2               -0.25 / -0.65           0.359 / 0.177           931 147 807 / 297 637 479
ss_cold    1 / 2               +0.70 / -0.75           0.414 / 0.220           931 147 807 / 298 636 481
ff_hot     1 / 2               -0.20 / +0.55           0.355 / 0.248           932 146 808 / 294 640 476
=========  ==================  ======================  ======================  ===============================

Every transistor code equals the model's at 1e-4, so the figure is 0 at every corner; the first segment's
conversion at 425 LSB, which read 930 against the model's 931 at ss_cold before the shift, sat close to an edge as
well. At 3.3e-5 the transistors read the same 18 codes, their hold instants within 0.08 ns of those at 1e-4.

Failures met
~~~~~~~~~~~~

- The first comparator run fitted the preamplifier's time constant to the recovery from a clip held for 30 ns
  (6.76 ns at ss_cold against 3.80 ns for a small step). With it the model's ramp at ss_cold gave a DNL of
  3.98 LSB, code 767 missing, because every input just below 256 LSB read 768. The transistors read the adc
  bench's +255.5 LSB input as 767 at every corner, so the model's memory was far larger than the circuit's.
- A time constant fitted on a conversion-like move in the comparator run (half the residue as the driver run's
  move to vcm from vref, half from ground) still left the model reading 768 for +255.5 LSB at tt and ss_cold. The
  driver run was the cause. It moved one 64-unit group alone, its other groups on ideal sources, and took one
  delay, the longest of its four moves (6.04 ns at ss_cold for the vcm gate's move from vref), for every move.
  In the whole macro, step 2 moves both 128-unit sub-arrays at once, and the top plates step most of the way
  within about 1 ns: the adc bench at ss_cold went from +255.3 LSB to +6 LSB within 2 ns of the selects and to
  -0.8 LSB by the end of the equalisation pulse, with an overshoot of the same sign as the new residue. The
  driver run now moves half of one array with its sixteen drivers, and fits the top plate as a delayed step
  and a decaying tail for each kind of move. With it the model reads the transistors' codes on the step-2 and
  step-3 edges at every corner (table below), and its ramp gives a DNL of 0.15 to 0.21 LSB.
- The comparator run's conversion-like move then ended inside the pulse at every corner, so nothing was left to
  fit on it. The model's time constant is now the small step's, with the clip and the slew rate from the
  saturation, and the recovery from a held clip is printed for reference.
- ngspice 45 evaluated ``{large + small}`` to a wrong value inside a B source that held other braced parameters,
  and the residue jumped at once instead of following its exponential. The sum is now a parameter of its own.
- The transistor sine and the model first differed by 2 to 4 LSB, each differing code on the side of about 1.5
  to 2 ns more tracking lag in the transistors. The switch run held its array's bottom plates on ideal levels,
  but in the macro the drivers' on switches sit in series with the array while it tracks and add their own time
  constant. The run now puts each driver's on switch, at the driver's width and gate level, between its group
  and its level, and the aperture at tt moved from +0.63 to -1.24 ns (t_eff -9.83 ns against -7.96 ns). The
  model takes a negative aperture as a delay of the input. The whole drivers gave the same aperture to 0.1 ps
  but took 279 s of CPU against 11.5 s.
- The logic bench applied each new input on the sequencer's falling smp, in the same time step in which the
  model, now one routed delay late, took its hold, and every code came out one conversion late. The bench now
  applies the input half a cycle later.
- With the preamplifier integrated in 1 ns steps the 4096-sample sine took twice as long. It now steps by 2 ns,
  and in one step once every bottom-plate move in flight has decayed by exp(-12).
- The dynamic figure at ff_hot was 0 at reltol 1e-4 and 1e-5 and 1 at 3.3e-5: its fifth sample lay 0.07 LSB
  from a code edge. Each run now shifts the tone by at most 1 ns to put its samples at least 0.14 LSB from the
  model's edges, as the DC inputs sit at mid-code, and the figure is then the same at both tolerances.
- CI missed its 40 minutes. The clean-clone run of bb685de spent 2560 s on the benches alone, before its
  faults (the machine was stopped during them). signoff starts the benches in the order of the rows that need
  them, the specification's first, so the dynamic bench's three runs of about 15 minutes each started after the
  recovery and mismatch runs of the project's own rows; the fault on the drivers ran the model bench twelve times.
  The dynamic row now comes first among the project's rows and runs two segments of three conversions a corner
  side by side, the drivers' fault is caught by driver_settling, and the comparator bench's fine ramp runs one
  frame. The clean-clone run of d4f61c1 took 35 minutes 12 seconds: 1823 s of benches and 149 s of faults.
