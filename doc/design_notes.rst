Design notes
============

Each failure met while designing the first cut is kept here with its cause and its fix. Figures come from ngspice
runs of the schematics (never from a layout, which does not exist yet) and name the bench and corner that gave them.

Power-down leakage of the drivers and bootstrap switches
--------------------------------------------------------

The first powerdown run at ff_hot gave 8.59 uA against the 2 uA limit. The drivers drew 8.06 uA and the bootstrap
switches 0.25 uA. The logic PMOS devices of the drivers were minimum-length pfet_01v8, which leak about 40 nA per um
of width at ff and 85 C, and the bootstrap switch's gate PMOS leaked the same way across its gate node. The logic
PMOS devices of both blocks are now pfet_01v8_hvt, as in the kit's standard cells. The weight-64 driver's leakage fell
from 387 nA to 0.2 nA. With the second comparator (below) the powerdown bench gives 0.021 uA at ff_hot.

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
on 150 fF capacitors. The second stage is an lvt-PMOS pair with an 8 uA tail and 138 kohm loads to avss. During
auto-zero nmos switches tie each of its gates to its own drain, so its offset is stored as well and its outputs rest
at 0.53 V at tt (0.49 V at ff_hot, 0.56 V at ss_cold). A PMOS StrongARM latch, clocked by the inverse of clkc,
resolves the second stage outputs. Its input pair is a regular pfet_01v8 (W = 4 um, L = 0.5 um). The latch outputs
reset low and drive a NAND SR latch through inverters, and the SR latch holds the decision while the latch resets.

The DAC switches on each falling edge of clkc. From that edge the block shorts the outputs of both stages for 9.7 ns
at ss_cold, 7.6 ns at tt and 6.3 ns at ff_hot (hand runs of the bench with eq probed), so that a saturating residue
does not linger into the next decision. The pulse (eq) is made inside the block from clkc through a 370 kohm and
20 fF delay and a NOR gate. The storage nodes float during equalisation and keep their charge, so the stored offsets
are not disturbed. In power-down all controls are low and vbp sits at avdd, so the block draws no current. The
powerdown bench at ff_hot gives 0.021 uA for the whole macro with this comparator.

The stage gains below were taken by hand from the alternating frame of the comparator bench without mismatch, with
the earlier lvt latch, whose stages are the same. Most of the remaining offset is the latch's own, 8 to 10 mV sigma
at the second stage outputs, divided by this gain.

=============  ===========  ============  =====
Corner         First stage  Second stage  Total
=============  ===========  ============  =====
tt             6.0          4.8           29
ss_cold        7.3          6.1           44
ff_hot         4.9          3.5           17
=============  ===========  ============  =====

Testbench
~~~~~~~~~

The comparator bench runs four transients. Three ramps find the trip point through the auto-zero cycle. A frame of
decisions 0.5 LSB either side of the trip point gives the decision time, the top-plate kick and move, and the input
capacitance. A recovery frame then alternates decisions at -256 LSB and +0.5 LSB about the trip point, with the
clock high for 34.4 ns (55% duty), and counts the wrong decisions. In that frame the DAC settles in 2.5 ns. Because
the top plates float, a resistor in series with the bottom plates would settle in picoseconds, so the bench filters
the drive through 74 ohm on 34 pF instead. One run takes about 37 s of CPU at ss_cold.

Results
~~~~~~~

All figures come from the comparator bench on the schematic. The offset rows use 30 fixed-seed mismatch samples at
each corner, and every other figure comes from the run without mismatch at the same corner.

=============================================  ========  ========  ========
Figure                                         tt        ss_cold   ff_hot
=============================================  ========  ========  ========
offset, mean (mV)                              -0.005    -0.004    -0.019
offset, 3 sigma about the mean (mV)            0.856     0.574     1.688
decision time for 0.5 LSB (ns)                 3.28      9.88      2.06
wrong decisions in the recovery frame          0         0         0
input capacitance (fF)                         19.7      19.2      20.7
top-plate common-mode kick (mV)                0.029     0.020     0.042
top-plate difference move in evaluation (mV)   0.000004  0.000002  0.000013
average current (uA)                           19.2      18.5      19.8
=============================================  ========  ========  ========

The recovery frame gave no wrong decision in any of the 30 mismatch samples at any of the three corners either.
Over those samples the decision time reached 14.3 ns at ss_cold, the input capacitance 22.1 fF and the current
20.7 uA at ff_hot.

The top-plate move is taken with ideal bottom plates from the start of each evaluation to 1 ns before its end. It
shows that the comparator's kick does not move the top-plate difference by any measurable amount, so the move that
the adc bench reports as settling_lsb does not come from that kick.

The hand-run noise deck estimates 194 uV rms at the input at tt, and 275 uV (0.12 LSB) with the noise that
auto-zero samples. This is an estimate from .noise.

With this comparator the adc bench gave exact codes at ss_cold and at ff_hot, one run at each corner on the
schematic with the schematic DAC.

=======  ====  =====  =====  =====  =====  =====  ============  =============
Corner   -95%  -60%   -20%   +10%   +50%   +95%   cm_shift_mv   settling_lsb
=======  ====  =====  =====  =====  =====  =====  ============  =============
ideal    25    205    410    563    767    998
ss_cold  25    205    410    563    767    998    1.49          0.019
ff_hot   25    205    410    563    767    998    2.15          0.033
=======  ====  =====  =====  =====  =====  =====  ============  =============

The fifth input is the +255.5 LSB case, and its code (767) needs the recovery that the comparator bench's frame
checks. The settling figure fell from 0.169 LSB at ss_cold and 0.120 LSB at ff_hot with the second comparator,
which has not been explained by a run.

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
now comes 14 ns after the last falling edge, after equalisation has ended at every corner.

With an lvt latch input pair (W = 2 um, L = 0.5 um) the offset row failed at ff_hot, with 3 sigma of 3.02 mV about
a mean of 0.16 mV over 30 samples (tt 1.58 mV, ss_cold 1.06 mV). The latch offset of about 16 mV at the second stage
outputs stood behind a gain of only 17 at ff_hot. An lvt pair of W = 8 um did not help, because the stored
difference on the second stage gates then drifted by about 2.4 mV at every decision and the first decision of each
frame disagreed with the later ones. That drift was not traced to a single device. A regular pfet_01v8 pair of
W = 4 um matches about twice as well for its area, and on the same ten seeds at ff_hot the offset sigma fell from
0.80 to 0.43 mV, with no drift. The price is speed at ss_cold, where its gates at 0.56 V leave about 1.14 V of
gate drive. A 0.5 LSB decision there takes 9.9 ns without mismatch and up to 14.3 ns over the 30 samples,
against 1.9 ns with the lvt pair and the 20 ns that a decision may take.

Top plates during an evaluation
-------------------------------

The adc bench's settling_lsb, the largest move of the top-plate difference from the start to the end of an
evaluation, rose from 0.051 LSB at tt with the first comparator to 0.181 LSB with the second (0.169 at ss_cold,
0.120 at ff_hot), above the plan's 0.15 LSB line for settling. The DAC has settled by then with either comparator,
so the move is most likely the latch's kick reaching the top plates back through both stages' gate-drain
capacitance after the decision. This cause has not been isolated by a run. The six codes are exact at every corner.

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
