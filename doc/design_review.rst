Design review
=============

The plan was reviewed before design work by reading alone, against the specification. A second review added five cases later. Nothing was simulated in either review, so their numbers are hand estimates. This table keeps each finding, the change made, the test or run that covers it and its status. A status of *open* means the covering run exists and the finding is not yet shown fixed. Figures quoted in a status come from schematic runs named in the README's results table.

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
     - ``async_block`` bench (code frozen, 20 mA ramp) at ss_cold, ss_hot and ff_cold, printing ``droop_mv``. ``load_step`` with ``phase`` at 0, 5, 10 and 15 ns.
     - open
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
     - fixed: ripple_light is 31.4 mV at ff_cold against 40 mV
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
     - sink met (23.4 mA at ss_hot), delay open (4.19 ns at ss_cold)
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
     - fixed, 0.01 mV
   * - 12
     - ff_cold, 12 to 0.5 mA after a falling edge. Bleeder segments latch more current than the array supplies and the cross-clears throw V_OUT past 200 mV.
     - serious
     - Not fixed yet. Segment 3 would be split into parts that engage in turn while RISE[3] stays high.
     - A 12 to 0.5 mA step at several phases is not built yet.
     - open, listed pending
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
     - fixed for the taps (tap delay under 0.1 ns), window latency still over budget
