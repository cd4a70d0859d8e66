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
from 387 nA to 0.2 nA, and the powerdown bench now gives 0.254 uA at ff_hot, most of it in the comparator's logic.

The driver's delay inverters keep pfet_01v8 at L = 0.5 um. At W = 0.42 um and L = 0.5 um the hvt model falls in a
BSIM bin whose Dsub and Pclm turn negative at ss and -40 C, and ngspice stops with a fatal error.

Nested driver subcircuit
------------------------

The driver first held its break-before-make enable as a subcircuit defined inside its own, and ngspice warned of a
redefinition of the subcircuit once per driver instance. The three enable groups are now written out flat in the
driver.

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

Comparator, first attempt
-------------------------

The first comparator misses the offset row. Its findings, in the order they were met:

- After auto-zero the latch side of the storage capacitors floats. Each latch reset kicked those nodes down by
  about a volt, to -0.41 V at ff_hot, where the reset NMOS devices conduct and the stored offset leaks away.
  18 fF capacitors from clkb, which moves against the latch tail, now cancel part of the kick.
- The lvt latch devices' kick mismatch on the floating nodes gave tens of millivolts of offset at the latch input
  in a variant without the cancelling capacitors.
- The preamplifier gain is 6.2, not the planned 10, so the latch offset is divided by less than planned.
- The preamplifier's output time constant, 130 kohm against 100 to 250 fF, is 15 to 30 ns, as long as a DAC step.
  The overdrive of a large step lingers into the next decision.
- The comparator bench first gated its clock with a kit and2 whose enable rose while the clock fell, and the gate
  glitched. The bench's enable now rises in the clock's low phase.

Over 30 samples at tt, 27 tripped outside the bench's ramp of -4.75 to +5.25 mV, so the offset row is far from met.
Without mismatch the bench gives -0.275 mV at tt, a decision time of 3.11 ns at tt and 12.05 ns at ss_cold, 35.7 fF
of input capacitance and 12.8 uA. With this comparator the whole converter at tt gives a code error of 0 LSB.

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
never part of the project. With the project's comparator the adc bench takes 6.9 minutes of CPU at tt.
