# Design notes

These notes keep the reasons behind the sizes, every design failure met on the way with its cause and fix, and each attempt at a limit that is still missed. Figures name the run that made them. Unless a note says otherwise they come from schematic simulation in ngspice 45 with the kit's PSP models.

## Pass units

The coarse unit is one PMOS of 12 um (four fingers of 3 um) at minimum length. The `pass_units` bench gives 0.361 mA at ss_hot, VIN 1.1 V and V_SD 90 mV, against the 0.34 mA that 63 units need to carry 20 mA with margin.

The fine unit departs from the plan. The plan asks for one device drawn longer than minimum instead of narrower. A single PMOS of 0.5 to 0.6 um width and 0.4 to 0.6 um length was tried first (scratch runs, operating points at the five corners). Its ratio to the coarse unit spread from 45 to 62 at L = 0.4 um and from 64 to 91 at L = 0.5 um, because a long device lacks the coarse device's short-channel behaviour, so no single size held the 10% carry budget. A stack of three minimum-length PMOS of 0.55 um tracks the coarse device instead, since each element keeps the coarse unit's channel length. It is electrically a device three times longer, drawn from short segments.

Fine units per coarse unit, `pass_units` at each corner, units at V_SD = V_DO of each range entry (VIN = 1.0 V + V_DO):

| corner | RANGE 0 | RANGE 1 | RANGE 2 | RANGE 3 |
|---|---|---|---|---|
| tt | 61.03 | 60.50 | 59.87 | 59.36 |
| ss_cold | 61.53 | 60.89 | 60.15 | 59.55 |
| ss_hot | 61.23 | 60.51 | 59.67 | 58.97 |
| ff_cold | 60.78 | 60.34 | 59.83 | 59.40 |
| ff_hot | 60.63 | 60.17 | 59.64 | 59.19 |

So 64 fine units are 1.04 to 1.09 coarse units everywhere. The fine range always overlaps the next coarse step, so a carry leaves no current that the loop cannot reach, and the step at a carry is at most 9% of a coarse unit (about 5 fine units). A fine unit carries 37 uA at ff_cold and RANGE 3, inside the 50 uA budget.

## Async array and bleeder

Each segment is a reset-dominant NOR latch, set by its window and cleared by the opposite first window (RISE[1] for the async array, DROOP[1] for the bleeder), by its own clear from the controller, or by ENW low. The drivers take Q, never QB, because with the set and a clear both high only Q is low, and the controller clears a segment whose weight it has just counted. Finger groups follow RANGE so that a segment carries about the same current at V_DO + 100 mV at every VIN.

| segment | async, coarse units at RANGE 0 / 2 / 3 | bleeder width at RANGE 0 / 2 and 3 |
|---|---|---|
| 1 | 0.5 / 0.375 / 0.25 | 1.2 um / 0.9 um |
| 2 | 13 / 9.25 / 5.25 | 3.6 um / 2.7 um |
| 3 | 18 / 9.5 / 7.5 | 85.2 um / 65.4 um |

The async weights are finger counts. The bleeder weights in the controller's table are the sink current at V_OUT = 1.0 V over a coarse unit's current at V_SD = V_DO, from tt operating points at VIN = 1.0 V + V_DO.

## Design failures

### Light-load limit cycle between async array and bleeder

The first whole-circuit run at tt (steady, 0.5 mA) never locked. Segment 1 of the async array was 4.5 coarse units (about 5 mA) and segment 1 of the bleeder 1.4 mA, both several times the 0.5 mA load. Every window event threw V_OUT into the opposite window, the cross-clears handed over to the other side, and each clock's estimate counted whichever latch happened to be set. Because a bleeder weight of 1.2 coarse units exceeded the whole code of about one unit, an estimate after RISE[1] set the code to 0, and the next one after DROOP[1] set it back to one unit. V_OUT cycled over about 120 mV with a period of two clocks.

The fix has two parts. Segment 1 of each side is now below the lightest load (0.5 coarse units async, 0.38 mA bleeder at tt), so the loop can resolve a light load from the latched weights. The windows also stay disarmed (ENW low, every clear held) from wake-up until the controller first enters LOCK, because from 0 V every window fires at once. With both, steady at tt locks 20 clocks after enable and holds 4.9 mV of ripple at 0.5 mA.

### Wake-up read the quantizer before it was valid

The quantizer's outputs settle 76 to 169 ns after ENA (its bias node charges from the replica's 8 uA, and its gate area is set by the mismatch rows). The controller first read DT at its fourth edge, about 60 ns after ENA, took the all-zero word as a 120 mV droop and multiplied the START code by 1.4 to 2.2 on each clock. The coarse loop now waits ten clocks (200 ns) after loading START.

### Simulation time

The whole circuit has about 970 PSP transistors. One Newton iteration costs about 6.5 ms, and a quiet, locked clock cycle takes about 190 time points, because the clock, the StrongARM and the quantizer near its trip point all force short steps. With reltol = 1e-4 a 4 us run took over 10 CPU-minutes. The whole-circuit decks set reltol = 1e-3, which halves the time points, and the block benches keep 1e-4. A chaotic early version stopped with "timestep too small" at 1e-3, and the regulating circuit has not. The runs are still above the plan's 5 CPU-minute budget (see the README), so CI on 8 cores takes about 45 minutes.

## Limits not met

### Droop on the 0.5 to 20 mA step

load_step at tt gives 217 mV against 200 mV. The async block bench (code frozen) shows why. At tt, segments 1 and 2 give about 10 coarse units (13 mA) once V_OUT passes -100 mV, so a 20 mA ramp always carries V_OUT to the -150 mV window. There the remaining excess is about 2.2 mA whatever the segment sizes, so V_OUT still falls at about 44 mV/ns, and the window's own latency of 1.1 to 1.5 ns (window_detector bench) plus the latch and driver adds 50 to 70 mV.

Attempt 1 resized the segments from 4.5 : 9 : 18 to 0.5 : 13 : 18 coarse units at RANGE 0, so that more current arrives at -100 mV. The async block bench at tt gave 197 mV before this change, and the whole-circuit step gives 217 mV after it. The cure that the analysis points to is a shorter window latency, which the window detector cannot reach at 12 uA a first stage without losing matching, or a deeper first or second segment that does not upset the light-load behaviour above. This row stays pending until further attempts are recorded.

### Quantizer and window detector

- The uncompensated 50 kOhm ladder lagged 2.3 to 2.8 ns at the window taps on a 50 mV/ns ramp, because each tap's 12.5 kOhm source drove about 270 fF of gates. Every tap now has a cap_cmim pair to VOUT and VSS sized to its ratio with its gate and wire load counted (about 4.1 pF in all). The lag fell to under 0.1 ns and DROOP[1]'s latency from 3.8 to 1.1 ns at tt (window_detector bench).
- The quantizer lagged 15 mV on a 1 mV/ns ramp, because its second stage was a long copy of the load with 27 fF on the first-stage output. The second stage is now a small copy of a second replica.
- The outer comparators were 6 to 28 mV off until every comparator was built from the replica's own finger.
- The centre threshold sat 4.9 mV off at ff_hot with the bias node at 0.95 V and low second-stage gain. A wider NMOS load fixed it.
- The replica's enable switch went through four forms. A series PMOS dropped 119 mV and gave a 7.5 mV offset. A transmission gate on VREF dumped charge at ENA (35 mV on VREF for 20 ns) and gave false DROOPs at wake-up. An NMOS drain switch cut off at ff, and a narrow transmission gate moved the centre by 5 mV at ff_hot. An 8 um transmission gate on the drain side, with VREF on the gate directly, holds.
- RISE oscillated because the hysteresis source dumped charge onto the comparator output, and the thresholds moved 10 mV inward at ff_hot because the hysteresis switch was driven from a node near mid-rail at the trip. The switch now sits on the output side and is driven from the window's own output.
- A DROOP fired 12 mV early at ff_hot because the third replica's diode node fell to 0.37 V. A wide PMOS diode fixed it.
- False DROOPs at wake-up at ss_cold came from 600 fF on the bias node, which settled in 150 ns, and from a third-replica NMOS of 0.2 um giving 0.5 uA. The cap is now 100 fF and the NMOS 0.5 um.
- ngspice stopped with "timestep too small" at the hysteresis edges with a 1 ns step limit. The window bench runs at 0.5 ns.

Still missed in the window detector: latency 1.1 to 1.5 ns at tt and up to 2.2 ns at ss against the 0.6 and 1.0 ns budgets, and about +-25 mV of threshold spread over six mismatch seeds at tt. Devices of 0.2 um were twice as fast but spread the thresholds by 24 mV sigma at the tap. The quantizer's step response is 5.8 ns at ss against 5 ns, and its outputs settle up to 169 ns after ENA against the plan's 30 ns.

### Lock comparator

- Without a preamplifier, kickback onto the 0.5 pF FB filter against 2 pF on VREF gave 7.7 mV of offset at V_OUT and a wrong first decision after ENA. A static resistor-loaded PMOS preamplifier took it to 0.2 to 1.0 mV.
- Removing one inverter of the clock buffer made the latch fire on the rising edge. The NOR now feeds exactly one inverter.
- With a preamplifier gain of 5 and a small sense pair the worst of 30 mismatch samples reached 8.6 mV. A 16/1 um preamplifier pair, loads at 1.5 times the tail drop (gain 7 to 12) and a 4/0.5 um sense pair bring sigma to 0.74 mV and the worst sample to 4.83 mV.
- A `>` on a `let` line inside .control redirected output to a file, so one delay measure was silently lost. The bench uses `gt` and `lt`.

### Controller

- vlnggen's shim fails on a port wider than 64 bits and shifts an int to reach each bit, which breaks from bit 32 up. Verilator also sorts ports by width class. The wrapper therefore has one 31-bit input vector and five output vectors of 28 and 25 bits, and `make controller` checks the generated port order.
- The coarse part of the LOCK total was shifted by 12 bits instead of 10, so every fold out of LOCK used four times the code. controller_tb caught it.
- Icarus 13's $isunknown returned 1 on a concatenation whose bits were all known. reset_tb gathers the outputs into one vector first.
- The windows first armed one clock after the LOCK entry instead of at it, because the hold came before the decision in the COARSE branch. controller_tb caught it.
- UP is not captured on the falling edge, because the lock comparator launches it on that edge; the rising-edge logic reads it 10 ns after launch. DROOP and RISE are not captured, because no rule reads them; out of range is exactly DT[2] = 0 or DT[4] = 1.

Attempt 2 moved DROOP[3] to the DT[0] tap (k = 73, -123 mV), with the tap's divider resized for both gates, in a scratch copy. The quantizer bench at tt still gave a 1.6 mV centre error and DT[0] at -126 mV, but the async block bench at tt got worse, 430 mV against 216 mV. Segment 3 now fired 3.6 ns into the ramp, when the load was only 3.5 mA, so the 25 mA of all segments threw V_OUT above +50 mV, RISE[1] cleared every async latch at 107 ns, and the rest of the ramp met no async current. The change was not kept. A deeper segment 3 is only useful if it does not also overshoot into RISE[1] early in a ramp.

### Async and bleeder oscillate at the fast corners

The first full sign-off run showed V_OUT swinging between 0.44 and 1.29 V for the whole 2 mA plateau at ff_hot, and droops of 560 mV on a 0.5 to 2 mA step at both ff corners. At VIN 1.32 V and RANGE 3 the async segments and the bleeder are two to three times stronger than at ss, because RANGE fingers correct for VIN but not for process. With window latencies of about 1 ns, an async segment throws V_OUT past +150 mV, the bleeder's 45 mA throws it below -150 mV, and each cross-clear hands over to the other side. Every clock then saw a latch set and estimated from whichever state it caught, so the loop never locked, and each run took up to 34 CPU-minutes.

The controller now disarms the windows after three clocks in a row with a latch set, and arms them again at the next lock, as it does after wake-up. The coarse loop alone then settles, as it does in the wakeup bench at ff (346 and 366 ns). The first excursion of such an event is not cured by this, so the droop and overshoot rows at ff stay open. Sizing the segments against process, not only VIN, is the next step.
