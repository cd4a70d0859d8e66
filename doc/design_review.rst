Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand. Each fault below
was found in the plan, fixed there, and is covered by the test or run named beside it. Entries marked open wait for
the part that brings their test. A second set of cases, read from the plan and the specification without
simulation, follows the first.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The DAC switched on the edge that starts the next evaluation, so at +100 LSB decision 2 fired before step 2
       settled. Tracking ended on the edge of decision 1.
     - high
     - The latch evaluates while clk is high, an SR latch holds the result, and the sequencer switches the drivers
       on the falling edge. Auto-zero opens at cycle 3 falling, sampling ends at cycle 4 rising and the isolation
       switches close at cycle 4 falling, each on an edge of its own.
     - Sequencer bench (tests/sequencer): no driver control changes and no sampling release on an evaluation edge.
       adc bench: code_error at +-0.95 of full scale, and settling_lsb, the largest move of the top-plate
       difference during an evaluation (0.181 LSB at tt, 0.169 at ss_cold, 0.120 at ff_hot on the schematic,
       against the plan's 0.15 LSB settling line, which it exceeds; the six codes are still exact at every corner).
   * - 2
     - A plain PMOS dynamic latch cannot meet the offset row, the top-plate capacitance budget and the slow corner
       together.
     - high
     - Isolation and auto-zero switches, an lvt-PMOS preamplifier with output offset storage, then the PMOS latch.
     - comparator bench: offset_mv over 30 mismatch samples (comparator_offset row, 0.77 mV at 3 sigma at tt on
       the schematic), decision_ns (1.13 ns at ss_cold), cin_ff (18.5 to 20.8 fF).
   * - 3
     - Standard-Vt PMOS devices have no headroom at ss, -40 C and 1.7 V.
     - high
     - lvt input pair in the vcm buffer, vref switch with its n-well on vref, vcm switch a transmission gate, every
       switch sized at ss_cold from the on-resistance table.
     - vcm buffer DC sweep from 0.4 to 0.8 V at ss_cold and 1.7 V (recorded in the design notes); vcm_phase_margin
       at every corner.
   * - 4
     - Power-down left the bias current and the divider flowing.
     - high
     - The ibias path opens in series and every mirror gate is clamped. The divider is cut at its vref end.
     - powerdown bench at every corner (powerdown_current row, 0.021 uA at ff_hot on the schematic); the adc bench
       wakes from power-down with the ibias pin at its source's compliance.
   * - 5
     - dvalid marked a change of dout, so equal codes in a burst gave one pulse.
     - medium
     - dvalid is high for one cycle at every dout load. dout is 0 after reset.
     - Sequencer bench: two equal codes in a row give two one-cycle pulses.
   * - 6
     - pd was released with no synchroniser.
     - medium
     - pd is asserted asynchronously and released through two flip-flops. The first dvalid comes at most 27 cycles
       after release.
     - Sequencer bench: pd released at 16 phases within a cycle, first dvalid within 27 cycles, no unknown output.
       adc bench: wake_time row.
   * - 7
     - The current budget missed the return of the bottom plates and priced the sequencer too low.
     - medium
     - Driver states are decoded combinationally from the SAR register. The table was rebalanced.
     - adc bench prints iavdd_ua and ivref_ua. The sequencer's routed power report is open until the flow lands.
   * - 8
     - The accuracy table spent all 2 LSB on systematic terms.
     - high
     - The ideal code is the floor transfer, the inputs sit mid-code, and the random terms are counted at 3 sigma.
     - code_error_tt and code_error rows; comparator_offset row.
   * - 9
     - The common-mode budget was full before the comparator's kickback.
     - medium
     - The preamplifier keeps the latch's kickback off the top plates. vcm is held within 6 mV of vref/2.
     - cm_shift row, read at each of the first nine evaluations. comparator bench prints kick_mv on 34 pF.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The vcm buffer's random offset has no room in the common-mode budget. A 10 um2 input pair gives 7.9 mV at
       3 sigma, so a part from the spread moves the common mode by 4 mV at step 2 while the cm_shift row, run at
       corners only, passes.
     - medium
     - The 6 mV limit on vcm minus vref/2 holds at 3 sigma at every corner. The input pair is 240 um2 a device,
       the loads are long and the divider uses wide poly units.
     - vcm_loop bench over 30 fixed-seed mismatch samples at tt, ss_cold and ff_hot (vcm_error_mismatch row of
       the project). At tt the schematic gives 3.99 mV at 3 sigma, mean included.

Changes after the plan
----------------------

The comparator's latch differs from the plan. The plan's PMOS-input latch behind one preamplifier stage missed the
offset row by a wide margin (see the design notes), so a second stage with its own offset storage now stands between
the first stage and an NMOS StrongARM latch. The comparator still presents the lvt-PMOS first stage to the top
plates. This change has not had the independent review that the plan had, and it is listed as open until it does.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Test or run
   * - The plan's latch offset, about 80 mV at its starved common mode, stood behind a gain of 6.
     - high
     - Second stage with stored offset, total gain 33 to 92 over the corners, NMOS StrongARM latch.
     - comparator_offset row; adc bench code_error at every corner.

