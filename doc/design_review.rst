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
     - adc bench prints iavdd_ua and ivref_ua, and iavg_ua with the routed sequencer's power report (flow,
       34.5 uA at tt): average_current row, 136.3 uA at tt.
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

Review of the comparator change
-------------------------------

After the first whole-converter landing, the comparator's second stage and NMOS StrongARM latch were reviewed by a
reviewer who had no part in them, working cases by hand. The review of the landing itself added findings 4 to 6.
Each fix below is in the design, and each is covered by the run named beside it. Figures come from the schematics
with the extracted capacitor array, unless the run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Slow recovery after a saturating residue. At ss_cold, vd = -255.5 LSB saturates both stages at decision 1,
       and decision 2 must resolve +0.5 LSB 27 ns later through three poles, so 256 could read 255.
     - medium
     - Both stages' outputs are shorted for 6 to 10 ns after each falling edge of clkc by a pulse made inside the
       comparator. A hand run of the frame showed the second comparator wrong on every +0.5 LSB decision.
     - comparator bench recovery frame (odd decisions at -256 LSB, even ones at +0.5 LSB, DAC settling of 2.5 ns,
       clock high 34.4 ns): comparator_recovery row, 0 wrong decisions at tt, ss_cold and ff_hot and in every
       mismatch sample. adc bench fifth input at +255.5 LSB: code 767 at every corner. The frame and its row
       have since given way to the recovery bench with real drivers (review of the converter's timing, finding 1).
   * - 2
     - The latch was no longer PMOS-input, as the specification's block is.
     - medium
     - PMOS StrongARM latch behind a second lvt-PMOS stage with loads to avss and NMOS auto-zero switches, outputs
       near 0.53 V. The input pair of the latch is a regular pfet_01v8, because an lvt pair left 3.02 mV at
       3 sigma at ff_hot.
     - comparator_offset row over 30 samples, mean and 3 sigma: -0.86 to 0.85 mV at tt, -0.58 to 0.57 mV at
       ss_cold, -1.71 to 1.67 mV at ff_hot.
       decision_ns 9.9 ns at ss_cold (14.3 ns worst over the samples), against 20 ns.
   * - 3
     - The stated cause of the 0.18 LSB top-plate move during an evaluation was ruled out by hand.
     - low
     - Found with a run at tt, reltol = 1e-4, stage outputs, vcm, vref and all plates saved: a spike of 0.5 mV on
       one top plate and its bottom plates for about 0.3 ns at the clock edge, from the latch's kick through both
       stages while the drivers restore the bottom plates, and the measurement read the plates on that spike.
       settling_lsb now reads the plates 1 ns before the edge. The design notes were corrected.
     - Debugging run of the adc deck (0.195 LSB at the edge, 0.036 LSB read before it, second comparator).
       adc bench settling_lsb: 0.030 LSB at tt, 0.020 at ss_cold, 0.035 at ff_hot. comparator bench top_move_mv at most 0.00015 mV.
   * - 4
     - The offset row was judged at typical only.
     - medium
     - The locked comparator_offset row names tt, ss_cold and ff_hot.
     - comparator_offset at every corner in CI, figures under finding 2.
   * - 5
     - Clock and power-down reached the macro from ideal sources.
     - low
     - clk and pd are driven through 50 ohm with 1 ns edges, as the inputs are.
     - adc and powerdown benches.
   * - 6
     - At ff_hot the bootstrap switch's gate pull-down cascode xmo1 saw 2.23 V drain to source for about 30 ps at the
       end of tracking, over the 1.95 V of the kit's model domain for 1.8 V devices.
     - low
     - xmo1 16 um and a slow xmo2 (L = 0.5 um), so the gate falls through xmo1 before its drain is pulled down.
       Two further attempts removed what was left: a 0.55 pF boost capacitor with a 24 um switch, because the
       plate's charging current adds to gate to drain at track start, a delayed drive for the capacitor reset, and
       slower smp edges inside the switch.
     - switch_stress row, worst drain-source, gate-terminal or body-source voltage of any device in either switch
       over the adc bench: 1.826 V at tt, 1.820 V at ss_cold, 1.913 V at ff_hot. bootstrap bench stress_v 1.82 V at tt, 1.86 V at ss_cold, 1.92 V at
       ff_hot (schematic DAC).

Review of the restored comparator, the switch and the wake-up wait
------------------------------------------------------------------

Three changes stretched the plan: the comparator's PMOS-input latch behind a second lvt-PMOS stage, with its
equalisation pulse made inside the block; the bootstrap switch's new devices and sizes; and the wake-up wait of 5
cycles. A reviewer who had no part in them read the specification, the plan and the changes, worked cases by hand
and backed some with block bench runs (comparator, bootstrap and powerdown benches at ss_cold and ff_hot). No fault
was shown in the comparator. The four findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - The top plate's parasitic exceeds the plan's 30 fF line. The extracted array gives 23.9 fF, the route about
       4 fF and the 24 um switch about 19 fF (junction and overlap, by hand), about 48 fF in all. With Ctot of 36,
       41 and 32 pF this is a gain error of 0.64, 0.57 and 0.73 LSB at 95% of full scale against the 0.5 LSB line,
       so the inputs at +-0.95 of full scale, placed mid-code, can read one code off.
     - low
     - None in this release. The code_error rows hold with 1 LSB to spare. The array alone nearly fills the
       line, so a smaller total needs a switch drawn with a shared drain and less metal4 edge over the
       substrate in the array, which belong with the switch's layout.
     - adc bench: code_error_lsb 1 at tt and ff_hot (24 and 999 against 25 and 998), 0 at ss_cold.
   * - 2
     - At ff_hot the held error of one switch varies with its input by 0.177 LSB (-0.32 LSB at 0 V, -0.50 LSB at
       1.17 V), so the differential error at +-0.95 of full scale is 0.173 LSB, over the plan's 0.15 LSB line for
       sampling settling and injection. At ss_cold it is 0.05 LSB.
     - low
     - None in this release, for the same reason as finding 1: it moves the end codes by a fraction of an LSB and
       the code_error rows hold.
     - bootstrap bench error_spread_lsb: 0.098 at tt, 0.051 at ss_cold, 0.177 at ff_hot (schematic).
   * - 3
     - With release just before a clock edge, the first step 2 comes 12.5 cycles (0.78 us) after release, where
       vcm is more than the plan's 2 mV from its final level, and the adc bench only released just after an edge.
     - low
     - The cm_shift row, 5 mV, is what vcm's error feeds (e/2 at step 2). A run with the early release was made.
       The plan's 2 mV line for vcm at the first step 2 no longer holds with a wait of 5 cycles.
     - Debugging copy of the adc deck at ss_cold with pd released 0.5 ns before a clock edge, so that the first
       step 2 came 782 ns after release: codes exact, wake_us 1.376, the first conversion's common mode moved by
       2.59 mV, against 2.20 mV with the bench's release just after an edge and 1.73 mV in later conversions.
   * - 4
     - The pending list still gave the wake stretch row as unmet, with the 8-cycle wait.
     - low
     - The row was removed from the pending list once wake_us was met at every corner.
     - adc bench wake_us: 1.4377, 1.4378 and 1.4376 us at tt, ss_cold and ff_hot.


Review of the converter's timing
--------------------------------

After the specification was signed off, a reviewer who had no part in the design read the model and its runner,
the model bench and its block decks, the agreement bench, the comparator, switch, driver, top-level and array
netlists, the layout script and the extracted array, and worked cases by hand; it also ran one leakage run and a
near-Nyquist sine through the whole macro outside the project. A second review read the plans of the next steps
with the comparator, driver, top-level and sequencer netlists, the adc and comparator benches, the model, the
constraint and the flow script. The findings below concern the converter's timing on transistors and are fixed in
the design. The findings on the model, the datasheet and the CI time follow in the next section; those on the
drawn comparator are not covered yet. Figures come from the schematics with the extracted capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Recovery at ss_cold was shown only with ideal plates and the co-simulation's 0.3 ns delay. With the routed
       sequencer's delay the 64-unit group's move to vref reaches 99.9% only just before the next evaluation,
       and the equalisation pulse ends while most of the old residue is still on the plates.
     - medium
     - A recovery bench with the comparator, the real drivers of the 64-unit and 1-unit groups on each side and
       the extracted arrays, the selects at the routed slow-corner delay and the clock 55% high. Its first run
       at ss_cold was wrong on every +0.5 LSB decision after -255.5 LSB: the regular vref switch slewed the
       64-unit group from ground to vref and was 26 mV short 28 ns after the edge. The vref switch is now a
       pfet_01v8_lvt of 0.8 um a unit at L = 0.35 um (51 um on the 64-unit group).
     - recovery row, 0 wrong decisions at tt, ss_cold and ff_hot in frames of -255.5 and -127.5 LSB against
       +0.5 LSB, read at the cmp pin 20 ns after the clk pin; recovery_mismatch row, 0 over 10 samples at ss_cold
       (recovery bench, schematics with the extracted arrays). The planted narrow vref switch fault was redone
       on the new width.
   * - 5
     - The latch's decision time at ss_cold had no row. The worst mismatch sample took 14.3 ns against the
       sequencer's 15 ns cmp budget, from clkc on nodes without wire loads.
     - low
     - Keep the regular-PMOS latch pair, which the offset row at ff_hot needs, and bound its decision time by a
       row. The second stage runs at 7 uA instead of 8 uA, so that its outputs rest about 0.06 V lower and give the
       latch more gate drive; a wider latch tail alone left the slowest sample at 16.8 ns.
     - decision_time row over 30 samples at ss_cold: 12.24 ns in the slowest sample against 20 ns (9.10 ns
       without mismatch, 3.98 ns at tt, 2.68 ns at ff_hot), comparator bench on the schematic. comparator_offset
       still holds at every corner (ff_hot: -1.85 to +1.51 mV, mean and 3 sigma).
   * - 7
     - The whole-macro decks ran at ngspice's default reltol of 1e-3, which lets a decision with less than about
       0.3 LSB of margin go either way. A near-Nyquist sine at ff_hot lost 2.6 dB of SINAD to it, the adc bench's
       first code at tt read 25 against 24 at 1e-4, and the agreement deck read 204 where the adc bench read 205.
     - medium
     - The adc deck, the agreement bench's transistor deck and the powerdown deck run at reltol 1e-4, the recovery
       bench at 3e-5. Each was run at a tolerance three times tighter at tt, ss_cold and ff_hot with the same
       figures (design notes, tolerance of the whole-macro decks, and recovery with real drivers).
     - Convergence runs of the adc, agreement and powerdown benches at 1e-4 and 3.3e-5, and of the recovery bench
       at 3e-5 and 1e-5, at the three corners, before and after the final circuit changes: the same six codes
       (24, 205, 410, 563, 767, 999) at both tolerances, and the agreement deck reads the adc bench's codes at
       every corner.
   * - 8
     - Every timing budget assumed a 50% clock where the plan allows 45 to 55%. At 55% high the DAC has 28.1 ns
       from the falling edge, and the ss_cold move to vref that was 0.086% short at 31.25 ns is about 0.25% short.
     - high
     - Each budget is set at the duty limit hardest for it. The constraint's clock is 55% high with a 23.875 ns
       output delay, so the 4.25 ns output budget leaves the DAC 23.875 ns, and paths from a rising to a falling
       edge (cmp) get the 45% case as 6.25 ns of extra setup uncertainty. The adc, agreement and recovery benches
       run with the clock 55% high, and the driver settling bench reads the top plate 23.875 ns after the port.
     - flow: +0.235 ns of setup slack at ss_n40C_1v60 and +0.156 ns of hold slack at ff_n40C_1v95, cmp 7.1 ns.
       driver_settling row at 23.875 ns. recovery and recovery_mismatch rows at 55% high.
   * - 10
     - The decision-time bound was set before the wire loads that must meet it. The constraint took cmp 15 ns
       after clk through the and2 and the output buffer, while 14.3 ns was taken from clkc on bare nodes.
     - medium
     - decision_ns is measured from the sequencer's clk pin (after the top level's clkbuf_1) to its cmp pin
       (after the comparator's buf_1, loaded by the routed sequencer's input buffer and 30 fF of wire), through the
       and2 that makes clkc, with the clock 45% high and estimated wire loads on the latch, stage and storage nodes.
       The row's bound and the constraint's cmp input delay are one figure, 20 ns, which leaves 7.8 ns for the
       drawn comparator's extraction.
     - decision_time row; flow: cmp has 7.1 ns of setup slack at ss_n40C_1v60 with its capture at the falling
       edge of a 45%-high clock.

Review of the model and the CI time
-----------------------------------

The same reviews found that the model could not fail on the converter's dynamics and that its tests could not
show it, and three smaller faults. Model figures come from the model bench's block runs at the corner, whole-macro
figures from the schematics with the extracted capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 2
     - The model's SNDR was the ideal quantiser plus the .noise estimate by construction: a memoryless comparator
       with a fixed 2 ns decision, no sequencer delay, and no held error of the sampling switch.
     - medium
     - The comparator is a preamplifier of one pole, held at zero by auto-zero and the equalisation pulse,
       clipped at its swing and limited in slew, ahead of the latch, with its gain, time constant, clip, slew
       rate, pulse end and decision time from a comparator run at the corner and sample. The sampling switch's
       held error over the input range and its aperture come from a switch run, and the drivers' moves from a
       run that moves half of an array with its own drivers. vcm's recovery is left out, with its reason in
       the model's documentation.
     - Model tests (tests/test_model_dynamics.py): a fast preamplifier against the memoryless comparator, a slow
       one with the move after the pulse against the binary search with memory that its pole predicts, code by
       code, the move inside the pulse (the same codes as the memoryless
       comparator), a cubic held error (its third harmonic within 1 dB). sndr and sndr_stretch at every corner
       and sample; dynamic_agreement at every corner.
   * - 3
     - The datasheet gave each input a swing of 0.3 to 0.9 V.
     - medium
     - Each input swings from 0 V to vref. The datasheet's other figures were read against the run that each
       names and taken from the CI run of this release.
     - The datasheet's pin, range and characteristics tables read against the adc bench and the CI report.
   * - 4
     - The sndr path did not reject a clipped record.
     - low
     - The model command checks the sine record for codes 0 and 1023 before the spectrum.
     - test_sndr_path_rejects_a_clipped_record (tests/test_model.py).
   * - 6
     - CI had no room left for the converged tolerances, the recovery bench and a transistor sine.
     - medium
     - The comparator bench's offset search starts with steps of 0.3 mV and falls back to 3 mV steps only when
       it finds no trip point, which gives the same offsets and decision times (tt, ss_cold and ff_hot checked)
       with one transient fewer in every sample. The model bench runs the ramp for DNL and INL at the nominal
       sample only, since the dac_array configuration holds the capacitors' mismatch to its own row. The
       transistor sine runs once a corner. The comparator bench's fine ramp runs one frame, and a second only
       when the first has no trip point (the same figures on three samples at each corner, 17% less time).
       signoff starts the benches in the order of the rows that need them, and the project's own rows follow
       the specification's, so the dynamic bench's row comes first among them, and its six conversions a
       corner run as two segments of three side by side (57 cycles a run in place of 105), so its whole-macro
       transients no longer start after the recovery and mismatch runs nor hold one core for 15 minutes. The planted fault on the drivers'
       vref switch is caught by driver_settling, whose bench moves the 64-unit group to vref through the
       faulted switch (3.90 LSB at ff_hot, where the switch is fastest), in place of twelve model runs.
     - The README's breakdown of the clean-clone CI run, bench by bench and fault by fault: 35 minutes 12 seconds
       for commit d4f61c1, 1823 s of benches and 149 s of faults.
   * - 9
     - The model would have sampled about 4 ns before the transistors, about 6 LSB at a near-Nyquist zero
       crossing.
     - medium to high
     - Every sequencer output reaches the model's analog part at the routed delay, and the hold comes one
       aperture after smp falls at the sequencer's port, the aperture taken from the port through the kit buffer
       and the switch, with the drivers' on switches in the tracking path.
     - dynamic_agreement row: six conversions of a -0.5 dBFS tone at 468.75 kHz a corner in two runs of three, from the zero crossings
       (1.42 LSB/ns) towards the crests, the model's hold instants checked against the transistors' smp edges.
   * - 11
     - The model tests' expected results did not follow from the model, and a 0.1 dB tolerance sat at a 4096-sample
       record's own scatter.
     - medium
     - Paired tests on the same parameters and seed: noise on for the fast preamplifier against the memoryless
       comparator, noise off where a code-by-code result is expected, and a loss worked out from the pole's
       equation rather than a tolerance on the SNDR alone.
     - tests/test_model_dynamics.py.
