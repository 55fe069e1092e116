Design review
=============

The plan was reviewed before design work by reading alone, against the specification. A second review added five cases later. Nothing was simulated in either review, so their numbers are hand estimates. This table keeps each finding, the change made, the test or run that covers it and its status. A status of *open* means the covering run exists and the finding is not yet shown fixed. Figures quoted in a status come from the sign-off run of 23 December 2026 (schematic, with the quantizer extracted from its layout) unless named otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Status
   * - 1
     - ss at 1.1 V, 0.5 to 20 mA. Window-driven async segments that are not latched chatter at a window edge with a 7 mA deficit and droop 300 to 390 mV.
     - serious
     - Async segments are latched, set by their window and cleared by RISE[1] or by the controller. Windows have about 15 mV hysteresis. Fingers follow RANGE.
     - ``async_block`` bench (code frozen, the real arrays) at every corner, rows ``async_droop`` and ``async_overshoot``. ``make review-runs`` with ``phase`` at 0, 5, 10 and 15 ns.
     - revised by findings 16 to 18; ``async_droop`` met at tt and ff, missed at ss (219.9 mV), listed pending
   * - 2
     - tt, 5 mA, first in-range clock. Gain halving that starts at 4 coarse units throws V_OUT out of range and never reaches LOCK.
     - serious
     - G starts at C_tot (R(+30 mV) - 1)/2, rounded down to a power of two, is kept across brief exits and saturates at the code limits.
     - ``controller_tb`` gain cases. ``steady`` and ``load_step`` print ``lock_clocks_*``.
     - fixed in the logic, whole-circuit figures in the README
   * - 3
     - ff_cold, 0.5 mA, LOCK. A 50 uA fine unit and a loop that moves every clock cycle over about 40 mV and unlock on DT[2]/DT[4].
     - serious
     - The fine loop moves every second clock. LOCK is left on DT[1]/DT[5] for two clocks or on a latch.
     - ``steady`` at ff_cold and ff_hot, printing ``unlocked_*`` for each plateau. ``controller_tb`` LOCK cases.
     - open: ripple_light is 241.7 mV at ff_cold against 40 mV; the locked cycle there is 31.3 mV (``signoff sim``, 24 December 2026), but V_OUT then leaves regulation at constant 0.5 mA (finding 25), listed pending
   * - 4
     - A DT or DROOP edge inside a flop's aperture loads a mixed word into the multiplier.
     - serious
     - One capture bank on the falling edge, codes loaded on the rising edge.
     - Synthesis of the controller gives one falling-edge flop for each asynchronous input that the logic reads (``make rtl-lint`` synthesises it). The check on the netlist and the half-cycle timing belong to the logic bench and the flow, which are not built yet.
     - part built, listed pending
   * - 5
     - tt, 20 to 0.5 mA. A HOLD.DT[4] clamp oscillates and breaks the quiescent row.
     - serious
     - No clamp. Bleeder segments are latched, 1:3 and the rest of the rating, segment 1 well below 1.5 mA at tt, and the estimate subtracts latched bleeder weight.
     - ``load_step`` 20 to 0.5 and 2 to 0.5 mA at tt and ff_cold, printing ``lock_clocks_step*``. ``wakeup`` at tt.
     - open
   * - 6
     - tt, 0.5 to 2 mA. Unlatched DROOP[1] free-runs and the first estimate depends on the clock phase.
     - moderate
     - Latches, and only latched weight enters C_tot. Segment 1 was cut to 0.5 coarse units.
     - ``load_step`` 0.5 to 2 mA at tt with ``phase`` at five values.
     - open
   * - 7
     - CI time. 31 whole-circuit runs at 10 minutes and a fault on a whole-circuit row reach 150 minutes.
     - serious
     - Short plateaus, START near the first load, faults aimed at block rows only.
     - Each whole-circuit bench prints ``cpu_s``. The CI log gives the run's time.
     - whole-circuit runs exceed the 5 CPU-minute budget, see the design notes
   * - 8
     - ss_hot at 1.05 V. A 1:2:4 bleeder has only segment 1 on, and a 100 mV/ns ramp hides each segment's latency.
     - serious
     - ``sink_ma`` is taken with every segment latched at 1.05 V, ``delay_ns`` per segment from its own window crossing. Fingers follow RANGE.
     - ``bleeder`` bench at every corner.
     - met: ``bleeder_sink`` at least 22.2 mA (ff_hot), ``bleeder_delay`` at most 2.06 ns (ss_hot)
   * - 9
     - ff_hot, power-down. The pass arrays leak about 9 uA against the 2 uA stretch row.
     - moderate
     - No remedy yet. The row is a stretch and stays printed.
     - ``wakeup`` prints ``pd_current_ua`` at every corner.
     - open
   * - 10
     - A fine unit near minimum width cannot hold the 10% carry budget.
     - moderate
     - The fine unit is a stack of three minimum-length devices, which tracks the coarse unit within 4% at every corner.
     - ``pass_units`` at every corner and range entry, tabulated in the design notes.
     - fixed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Status
   * - 11
     - ss_hot, locked at 20 mA, step to 14 mA. V_OUT rises 30 mV, trips no window or unlock level, and the fine loop needs about 40 us.
     - serious
     - In LOCK, four equal UP decisions return the controller to gain halving with a fresh G.
     - ``controller_tb`` four-equal case. Row ``small_release``: ``load_step`` 20 to 14 mA at ss_hot, printing ``return_error_mv``, the final mean against the locked mean before the step.
     - met: 5.42 mV at ss_hot in the sign-off run after the settling clocks (finding 21), though the design notes show it passing only because DT[4] fired in time
   * - 12
     - ff_cold, 12 to 0.5 mA after a falling edge. Bleeder segments latch more current than the array supplies and the cross-clears throw V_OUT past 200 mV.
     - serious
     - The cross-clears are gone: the bleeder is released only by CLRB at an estimate that subtracted it (finding 16), and segment 3 is not split.
     - Row ``async_overshoot`` on 12 to 0.5 mA at every corner. ``make review-runs`` at four clock phases at ff_cold.
     - met in the async block bench (at most 172.3 mV at ff_hot); the review runs are not run yet, listed pending
   * - 13
     - The bleeder delay row passes with half the rated current at 3 ns.
     - moderate
     - The bleeder bench also prints ``full_ns``, the time from the RISE[3] design crossing until the whole bleeder sinks 20 mA, held to 3 ns by a project row.
     - ``bleeder`` bench, row ``bleeder_full``.
     - met, 2.61 ns at ss_hot
   * - 14
     - The controller has no reset, so power-up with EN high can leave V_OUT near VIN.
     - serious
     - RST_N pin, asynchronous assertion and synchronised release, forcing OFF, codes, ENA and ENW to zero.
     - ``reset_tb`` (unknown outputs, power-up with EN high, random inputs).
     - fixed
   * - 15
     - A 50 kOhm ladder delays the window taps by about 2 ns, which breaks the droop limit.
     - serious
     - Every tap has a cap_cmim divider to VOUT and VSS, sized to its ratio with its gate and wire load.
     - ``window_detector`` bench prints tap delay and latency. The ``bleeder`` and ``async_block`` benches include the tap loads.
     - fixed for the taps, with the drawn tap wiring taken off the caps (scripts/tap_caps.py); window latency still over budget, listed pending

Review of the revised asynchronous loop
---------------------------------------

The first whole-circuit build showed latched async segments and the bleeder handing V_OUT to each other in a relaxation cycle, so the asynchronous loop was revised and read again by hand, with nothing simulated. Findings 16 to 20 are that reading's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Status
   * - 16
     - ff, 1.32 V, 20 to 0.5 mA. A capture with only bleeder segment 1 on gives a code far above the load, DROOP[1] then clears the uncounted segments 2 and 3, and V_OUT is thrown about 290 mV high.
     - serious
     - The bleeder is released only by CLRB, at the edge of an estimate that subtracted its weight. DROOP[1] no longer clears it, and the async array and the bleeder may fight for up to one clock.
     - ``segments`` bench (CLRB and ENW clear, a window pulse does not). Row ``async_overshoot`` on 20 and 12 to 0.5 mA at every corner. ``make review-runs``: load_step 20 to 0.5 and 12 to 0.5 mA at ff_cold at four clock phases.
     - met where measured, ``async_overshoot`` at most 170.7 mV (ff_hot); ``make review-runs`` run once (design notes): every ff_cold run stopped before its step, and at tt the release 10 ns after the clock edge droops 348 mV, open with the droop row
   * - 17
     - ff, 1.32 V, 0.5 to 6 mA with DROOP[2] and DROOP[3] set early. Segment 3 latches, RISE[1] clears it, and the cycle repeats. A capture with all three segments on overestimates the load.
     - serious
     - Segment 3 is cleared only by the controller. An estimate whose capture shows segment 3 on leaves segments 1 and 2 out of C_tot.
     - ``controller_tb`` case for the estimate with segment 3 on. Row ``async_droop`` on 0.5 to 20, 6 and 2 mA at every corner. ``make review-runs``: load_step 0.5 to 6 mA at ff_cold.
     - ``async_droop`` met at tt and ff (at most 182.7 mV), missed at ss (220.2 mV at ss_cold) through the window latency, listed pending
   * - 18
     - Doubling the first-stage current at most halves the first stage's part of the window delay, so the windows stay near 1.1 ns at ss_cold and segment 2 chatters by about 140 mV.
     - serious
     - DROOP first stages of up to 37 uA, and a first stage that changes too: its output is clamped about 100 mV below its trip point.
     - ``window_detector`` bench at every corner, rows ``window_latency_tt`` and ``window_latency``. Row ``quiescent`` at tt.
     - open: 0.917 ns at tt and 1.389 ns at ss_cold, listed pending; ``quiescent`` met, 264.6 uA at tt
   * - 19
     - CI. Even at the plan's limits the runs take about 372 CPU-minutes.
     - moderate
     - Every whole-circuit run within 5 CPU-minutes and CI within 200 CPU-minutes. Benches that feed no row stay out of CI.
     - Every bench prints its CPU time, and .ci/run prints its total.
     - open: whole-circuit runs take 7 to 13 CPU-minutes and the sign-off run's ngspice time was about 292 CPU-minutes, listed pending
   * - 20
     - Wake-up. A strength comparator that settles just inside its budget is read unsettled, and SEL lands one class off.
     - moderate
     - STR and DT are first captured 190 ns after ENA, ENS stays high until that capture, and the coarse loop starts at the eleventh edge.
     - ``strength_monitor`` bench, row ``strength_settle``. ``wakeup`` at every corner. ``reset_tb`` and ``controller_tb`` wake-up cases.
     - fixed: ``strength_settle`` at most 67.1 ns (ss_hot); ``wakeup`` now misses at ss (runs stopped) and ff_hot (the loop left LOCK), listed pending

The review of the first build's waveforms added a case that no reviewer raised. At ff_hot an estimate that subtracted the bleeder's weight emptied both codes, and a ratio times an empty code stays empty, so V_OUT fell below 0 V. A droop estimate on a code below a floor now starts from the floor, which doubles on each such clock (``controller_tb`` floor cases). The floor first started at 2 coarse units. The whole-circuit steady and load_step runs at tt then showed every small droop at 0.5 mA, where the code is about half a unit, lifted to 2 units and thrown into the upper windows, so the floor now starts at 1/8 unit, below the 0.5 mA code of every corner.

Changes after the corner runs
-----------------------------

The sign-off runs of the revised loop showed three faults on their waveforms. The changes below were made from those waveforms and were not put through a separate review by reading, so each stands with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Status
   * - 21
     - tt and ff, 0.5 mA, wake-up; ss, 5 mA. Estimates on consecutive clocks compound, because V_OUT settles over several clocks at light load and the drawn quantizer answers late, so the loop locks 45 mV low at tt or never locks at ss before the step, and the windows, armed at the first lock, stay off.
     - serious
     - Two settling clocks after each estimate that the quantizer alone caused. The windows arm at the first coarse clock that reads V_OUT in range.
     - ``controller_tb`` settling and arming cases. ``steady`` at every corner (row ``ripple_light``). ``load_step`` 5 to 20 mA at ss_cold and ss_hot, row ``small_release``.
     - ripple_light met at tt (20.6 mV) and the loop locks before the step at ss; small_release met (5.42 mV); ripple_light still missed at ff_cold and ff_hot, regulation at ff_hot, listed pending
   * - 22
     - ff_hot, 0.5 mA, wake-up. The drawn quantizer reads "in range" with V_OUT 75 mV low on a 4.5 mV/ns fall, because about 10 fF of wiring on each first-stage output slews on a few uA (12.3 ns step at tt, 23.3 ns at ss_cold), and its outputs are valid 195 ns after ENA at ss_cold, after the 190 ns capture.
     - serious
     - Each comparator drawn in one row with its inner nets beside it, and a start-up on the bias node D that turns itself off just below D's final value.
     - ``quantizer`` bench on the extracted netlist (``step_ns``, ``enable_ns``) at every corner and at the range crossings, row ``center``, 30-sample mismatch rows.
     - step 5.38 ns at tt and 9.64 ns at ss_cold against 5 ns, outputs valid 91 to 124 ns after ENA, both listed pending; ``center`` and the mismatch rows met
   * - 23
     - Whole circuit, any corner. Runs stop with "timestep too small" as a DROOP window fires async segment 1, so their rows have no figure.
     - serious
     - 10 GOhm node shunts and gmin = 1e-10 in the whole-circuit decks carried scratch reruns past two such stops. The cause in the async path is not found yet.
     - Every ``load_step`` and ``steady`` run of the sign-off, ``make review-runs``.
     - open: 13 of 31 whole-circuit runs stopped in the last sign-off run of 23 December 2026, with damping, listed pending (timestep_stops); the trials are in the design notes, section Trapezoidal ringing and the timestep stops
   * - 24
     - Whole circuit, ff_cold, ff_hot. Undamped trapezoidal integration with a 0.1 pC charge tolerance rings on the small digital nodes, and V_OUT at ff_cold differs from gear at 1e-4 by up to 205 mV. The steady collapse and the loss of LOCK at wake-up at ff_hot came from it.
     - serious
     - xmu = 0.4 in the whole-circuit decks and async_block, within 0.3 mV of gear at 1e-4 on the same deck.
     - Scratch reruns against gear at 1e-4 (design notes); every ``load_step``, ``steady`` and ``wakeup`` run of the sign-off.
     - mended: wakeup met at every corner (worst 563.3 ns at ff_cold) and steady at ff_hot without collapse; small_release (23.81 mV), regulation_tt and quiescent lost their earlier figures, listed pending
   * - 25
     - ff_cold, 0.5 mA, locked, constant load. Bleeder segment 1 latches in one 2 ns step, inputs at rest; estimates swing V_OUT 0.88 to 1.12 V.
     - serious
     - None; cause unknown.
     - ``steady`` at ff_cold, run of 24 December 2026
     - open, pending
