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

The async array has three PMOS segments weighted 1:2:4, built from the coarse unit's own 3 um finger at minimum length. Segments 1 and 2 follow DROOP[1] and DROOP[2], and HOLDA[k] or ENW low turns them off. Segment 3 is a NOR latch set by DROOP[3] and cleared only by HOLDA[3] or ENW low. The bleeder has three NMOS segments weighted 1:3:16, each a NOR latch set by RISE[k] and cleared only by CLRB[k] or ENW low. Both cells report their segment states on ASYNC[3:1] and BLEED[3:1]. The drivers take the set side of each latch, because with the set and a clear both high only that side is low, so a segment whose weight the controller has just counted stays off while its window is still high.

Every segment is split into eight finger groups. The class decoder enables group j while SEL is at most j, and one group is always on, so the groups of a stronger class are a subset of those of a weaker one. The controller loads SEL = RANGE + STR0 + STR1, which is 0 at ss_cold and ss_hot, 3 at tt and 5 at ff_cold and ff_hot. The async design currents are taken at V_OUT = 0.85 V (V_DO + 150 mV at 1.1 V) and the bleeder's at V_OUT = 1.05 V.

| segment | design current | fingers (async) or sink width in um (bleeder), class 0 to 7 |
|---|---|---|
| async 1 | 3.3 mA | 15, 12, 9.5, 8, 6, 4.5, 4, 3 |
| async 2 | 6.6 mA | 32, 25, 20, 17, 12, 10, 8, 6 |
| async 3 | 13.6 mA | 65, 52, 41, 35, 25, 20, 16, 12 |
| bleeder 1 | 1.1 mA | 4.61, 3.57, 2.97, 2.82, 2.22, 1.88, 1.57, 1.31 |
| bleeder 2 | 3.3 mA | 13.84, 10.71, 8.72, 8.47, 6.66, 5.64, 4.70, 3.92 |
| bleeder 3 | 18.1 mA | 75.9, 58.77, 47.83, 46.4, 36.54, 30.96, 25.8, 21.5 |

Half fingers are separate groups of one 1.5 um finger. The strength_monitor bench reads the code, applies the SEL that the controller would load and takes every segment's current from operating points. Its results on the schematic (signoff sim at each corner):

| corner | SEL | async 1 / 2 / 3, mA | async total, mA | bleeder 1 / 2 / 3, mA | bleeder total, mA | worst deviation |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 3.28 / 6.97 / 14.12 | 24.22 | 1.119 / 3.53 / 19.66 | 24.23 | +8.6% |
| ss_hot | 0 | 3.10 / 6.59 / 13.34 | 22.90 | 1.072 / 3.36 / 18.70 | 23.07 | -6.0% |
| tt | 3 | 3.09 / 6.54 / 13.43 | 22.96 | 1.096 / 3.43 / 19.10 | 23.58 | -6.4% |
| ff_cold | 5 | 3.18 / 7.05 / 14.08 | 24.23 | 1.168 / 3.57 / 19.85 | 24.54 | +9.7% |
| ff_hot | 5 | 2.97 / 6.58 / 13.13 | 22.60 | 1.054 / 3.22 / 17.87 | 22.11 | -10.0% |

The segments bench drives each segment's window and clear inputs directly, through an inverter that gives a 75 to 100 ps edge, with SEL from the corner's supply. Latency is the time from the DROOP or RISE edge at half swing to half of the segment's current, and the clear time is from the HOLDA or CLRB edge to half current. Results on the schematic:

| corner | async latency, ns | HOLDA to off, ns | bleeder latency, ns | CLRB to off, ns | CPU s |
|---|---|---|---|---|---|
| ss_cold | 0.222 | 0.348 | 0.316 | 0.502 | 33 |
| ss_hot | 0.222 | 0.354 | 0.313 | 0.505 | 34 |
| tt | 0.143 | 0.240 | 0.201 | 0.326 | 39 |
| ff_cold | 0.097 | 0.169 | 0.130 | 0.229 | 36 |
| ff_hot | 0.101 | 0.178 | 0.135 | 0.241 | 33 |

These exclude the window detector, whose own latency adds to them in the async_block and bleeder benches. Segment 3 stays clear through a DROOP[3] pulse while HOLDA[3] is high (at most 0.6 uA at ff_hot, the pass array's leakage).

The controller's weights come from scripts/segment_weights.py, which writes both tables into rtl/controller_pkg.sv. An async weight is the enabled pass width over the coarse unit's 12 um, read from the netlists. A bleeder weight is the segment's sink current at V_OUT = 1.0 V over one coarse unit's current at V_SD = V_DO, both at VIN = 1.0 V + V_DO with the class's groups enabled. The script takes these from ngspice operating points at ss, tt and ff (ss and ff averaged over 0 and 85 C). Classes that a RANGE entry never meets extend each row by 1.27 a class.

### Design failures

- The first strength_monitor run with the cells read async segment 1 at tt as 2.70 mA (-18.1%) with 7 fingers at class 3. One 3 um finger at V_OUT = 0.85 V carries 0.207 to 0.219 mA at ss (class 0), 0.386 mA at tt (class 3) and 0.659 to 0.706 mA at ff (class 5), a step of 1.22 a class from ss to tt and 1.33 from tt to ff instead of the 1.27 that the groups assumed. Class 3 now has 8, 17 and 35 fingers, taken out of the class 2 groups so that classes 0 to 2 keep their counts, and tt reads -6.4%.
- Class 2 serves ss from 1.18 to 1.25 V (RANGE 2) and ff at 1.1 V (RANGE 0). With 10 fingers, async segment 1 read 3.57 mA at ss_hot and 1.25 V, above its 3.5 mA limit. Class 2 now has 9.5 fingers and reads 3.40 mA there and 3.24 mA at ff_cold and 1.1 V.
- The two cells made the strength_monitor transient 13 times slower (107 CPU-s at tt with a 0.1 ns step). The cells now sit on their own supply with ENW low during the transient and are only switched on for the operating points after it, and the transient runs at a 0.5 ns step. It takes 29 to 36 CPU-s, and settle_ns moved from 11.77 to 11.74 ns at tt. Ending the transient at 600 ns was tried as well, but the ENS-low current 100 ns after ENS falls read 5.3 nA against 1.6 nA at 200 ns, so the window stays at 800 to 1000 ns.
- An operating point may leave an unset NOR latch on, so each segment's operating point holds the other segments cleared with HOLDA and CLRB, and the totals come from an operating point with every window asserted.
- The segments bench took 116 CPU-s at tt with its 20 ps step as the maximum step. It now keeps 20 ps as the print step with a 300 ps maximum, and every latency stays within 0.1 ps of the old run at tt while the run takes 33 to 39 CPU-s. A 1 ns maximum step lost one of the bench's measures and was not kept.

### Supplies between the corners

The sign-off corners pair each process with one supply, but SEL also depends on RANGE. Scratch runs of the strength_monitor bench at other supplies (signoff sim with --at vdd) gave:

| process, temperature, VIN | SEL | async 1, mA | bleeder 1, mA | bleeder total, mA | worst deviation |
|---|---|---|---|---|---|
| ss, 85 C, 1.17 V | 1 | 3.30 | 0.983 | 21.09 | -10.7% |
| ss, 85 C, 1.20 V | 2 | 3.05 (10 fingers) | 0.880 | 18.35 | -20.0% |
| ss, 85 C, 1.25 V | 2 | 3.40 | 0.975 | 20.27 | -11.4% |
| ss, 85 C, 1.32 V | 3 | 3.47 | 1.035 | 22.30 | +11.2% |
| ss, 0 C, 1.20 V | 2 | 3.28 (10 fingers) | 0.944 | 19.79 | -14.2% |
| tt, 27 C, 1.10 V | 1 | 3.14 | 1.105 | 23.55 | +5.4% |
| tt, 27 C, 1.32 V | 4 | 3.29 | 1.098 | 23.38 | +4.6% |
| ff, 0 C, 1.10 V | 2 | 3.24 | 1.187 | 24.15 | +7.9% |
| ff, 85 C, 1.10 V | 2 | 3.24 (10 fingers) | 1.117 | 22.71 | -3.1% |

The bleeder misses at ss near the bottom of RANGE 2. From 1.1 to 1.2 V at ss, 85 C the sink's current per um rises by 27% while a pass finger's at V_OUT = 0.85 V rises by 48%, because only the sink's gate drive grows with VIN, yet the bleeder's widths step by the same factor per class whether the class comes from RANGE or from process. The same class 2 must also keep segment 1 below 1.2 mA at ff and 1.1 V (1.187 mA). The two ends of class 2 are 1.35 apart in bleeder current, which leaves no room for the 20 mA total at ss and 1.2 V. Finger counts alone cannot close this while the bleeder shares the async array's classes. Source degeneration with rppd, or a bleeder class of its own, is the remedy to try next.

## Design failures

### Light-load limit cycle between async array and bleeder

The first whole-circuit run at tt (steady, 0.5 mA) never locked. Segment 1 of the async array was 4.5 coarse units (about 5 mA) and segment 1 of the bleeder 1.4 mA, both several times the 0.5 mA load. Every window event threw V_OUT into the opposite window, the cross-clears handed over to the other side, and each clock's estimate counted whichever latch happened to be set. Because a bleeder weight of 1.2 coarse units exceeded the whole code of about one unit, an estimate after RISE[1] set the code to 0, and the next one after DROOP[1] set it back to one unit. V_OUT cycled over about 120 mV with a period of two clocks.

The fix has two parts. Segment 1 of each side is now below the lightest load (0.5 coarse units async, 0.38 mA bleeder at tt), so the loop can resolve a light load from the latched weights. The windows also stay disarmed (ENW low, every clear held) from wake-up until the controller first enters LOCK, because from 0 V every window fires at once. They now arm a little earlier, at the first coarse-loop read inside the IN range (section Settling clocks and early arming). With both, steady at tt locks 20 clocks after enable and holds 4.9 mV of ripple at 0.5 mA.

### Wake-up read the quantizer before it was valid

The quantizer's outputs settled 76 to 169 ns after ENA in the first build (its bias node charged from the replica's 8 uA, and its gate area is set by the mismatch rows). The drawn quantizer now has a start-up on that node, and its outputs are valid 91 to 124 ns after ENA at the five corners (section Quantizer layout). The controller first read DT at its fourth edge, about 60 ns after ENA, took the all-zero word as a 120 mV droop and multiplied the START code by 1.4 to 2.2 on each clock. The coarse loop now waits ten clocks (200 ns) after loading START.

### Simulation time

The whole circuit has about 1160 PSP transistors, and evaluating them takes about 80% of a run. A quiet, locked clock cycle takes about 45 to 70 time points, because each clock edge and each code change restarts the step control from about 1 ps, and a time point takes four to five Newton iterations. The whole-circuit decks set reltol = 1e-3 and trapezoidal integration with a 2 ns step limit, which took about a fifth off the Gear runs at tt with the same means and ripple, and the block benches keep Gear and 1e-4. The steps shortened too: the load steps sit at 0.805 and 1.905 us and the run ends at 3.025 us, the steady plateaus at 1.005 and 1.705 us. Even so a whole-circuit run took 7 to 24 CPU-minutes in the sign-off run of 23 December 2026, against the 5 planned.

Scratch runs of the 0.5 to 20 mA step at tt, cut at 1.3 us, then compared the simulator's tolerances (one scratch run each, not kept). vntol, abstol, trtol, clock edges of 300 ps and a 1 ns step limit changed the time by less than 5%. Removing the 2 ns step limit made the run 50% slower, and Gear at 1e-3 stopped with "timestep too small" at 528 ns. A charge tolerance of 0.1 pC (chgtol = 1e-13, ten times the default) took 25% off, because the step control no longer chases femtocoulomb gate charges, and 1 pC gave little more. Because the loop's decisions make two runs with different tolerances diverge, the accuracy was taken from the async block bench at tt, where the code is frozen: Gear at 1e-4, with and without the charge tolerance, and trapezoidal at 1e-3, with and without it, gave droops of 176.1 to 176.6, 138.2 to 139.9 and 68.5 to 69.1 mV and overshoots within 0.1 mV of each other. The whole-circuit decks and the async block bench now use trapezoidal integration, reltol = 1e-3 and the 0.1 pC charge tolerance, which took the async block bench from 356 to 237 CPU-s at tt. The other block benches keep the default, because the window latency at tt moved from 0.925 to 0.892 ns and the lock comparator's offset from 0.80 to 0.42 mV with it.

Every simulation shunts each node with 1 TOhm, after two window mismatch samples stopped with "timestep too small" and a scratch rerun of one with the shunt finished. At ff_hot on 0.5 to 2 mA the whole circuit still stopped that way at 452 ns, where the windows armed with V_OUT 120 mV low and async segment 1 fired, with 1313 Newton iterations at the last time point and the same stop with itl4 = 100. With a 10 GOhm or a 1 GOhm shunt the scratch run went past that point, and a whole run with 10 GOhm and the new tolerances finished in 528 CPU-s. The steady and load step decks now shunt with 10 GOhm, which draws less than 1 uA from the supply in all. The wake-up deck keeps 1 TOhm for its power-down current.

The async block bench first searched the frozen code with twelve operating points, each after a reset that parses the netlist again, and took 241 CPU-seconds for one step at tt. It now reads the unit currents from probe units during the strength read, sets the code from them with one or two operating points, and moves the code, SEL and the load with `alter` on sources that B-sources decode, so the five steps of a corner share one netlist. That is 4.5 CPU-minutes for five steps at tt. At ss, 85 C its operating points fell back to gmin and source stepping and took minutes each, until a nodeset at V_OUT = 1.0 V was added.

## Limits not met

### Droop on the 0.5 to 20 mA step

load_step at tt gives 217 mV against 200 mV. The async block bench (code frozen) shows why. At tt, segments 1 and 2 give about 10 coarse units (13 mA) once V_OUT passes -100 mV, so a 20 mA ramp always carries V_OUT to the -150 mV window. There the remaining excess is about 2.2 mA whatever the segment sizes, so V_OUT still falls at about 44 mV/ns, and the window's own latency of 1.1 to 1.5 ns (window_detector bench) plus the latch and driver adds 50 to 70 mV.

Attempt 1 resized the segments from 4.5 : 9 : 18 to 0.5 : 13 : 18 coarse units at RANGE 0, so that more current arrives at -100 mV. The async block bench at tt gave 197 mV before this change, and the whole-circuit step gives 217 mV after it. The cure that the analysis points to is a shorter window latency, which the window detector cannot reach at 12 uA a first stage without losing matching, or a deeper first or second segment that does not upset the light-load behaviour above. This row stays pending until further attempts are recorded.

Attempt 3 is the revised async loop (following segments 1 and 2, latched segment 3, strength classes, the faster windows of the section Window detector). In the sign-off run of 23 December 2026 the 0.5 to 20 mA step gives 169.7 mV at tt, 214.3 mV at ff_cold and 218.9 mV at ss_cold, and the async block bench with the code frozen gives 176.6 mV at tt and 219.9 mV at ss_hot. At ss the window latency of 1.35 to 1.40 ns is still the cause. The 5 to 20 mA step at ss misses for another reason, given under Whole circuit after the revised async loop. The row stays pending with these figures.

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

The first cut of the window detector missed its latency (1.1 to 1.5 ns at tt and up to 2.2 ns at ss, window output only) and showed about +-25 mV of threshold spread over six mismatch seeds at tt. Devices of 0.2 um were twice as fast but spread the thresholds by 24 mV sigma at the tap. The section Window detector below gives the present design. The quantizer's step response was then 5.8 ns at ss on the schematic against 5 ns, and its outputs settled up to 169 ns after ENA against the plan's 30 ns. The section Quantizer layout gives the present figures of the drawn quantizer.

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

A chatter lockout that disarmed the windows after three clocks in a row with a latch set was tried next. It stopped the cycle but left V_OUT unsupported for about 80 ns, and on a 0.5 to 2 mA step at tt V_OUT fell to 0.72 V. It was removed with the revised async loop: segments 1 and 2 follow their windows, segment 3 latches, the bleeder is released only by CLRB, and the strength classes size every segment against process as well (see Async array and bleeder), so that at the five corners every segment is within 10% of its design current.

## Window detector

Each of the six window edges is a PMOS-input first stage on its ladder tap against an NMOS mirror load, biased from a replica whose PMOS gate sits at VREF, so every edge trips at the tap equal to VREF whatever VIN and the corner. A second stage and a gate follow, skewed toward the asserting edge. The replica is one RISE first stage (1.6/0.6 um PMOS in 4 fingers, 1.2/2 um NMOS diode in 2), about 15 uA at tt. The RISE first stages are copies of it. The DROOP first stages are two copies (3.2/0.6 um in 8 fingers, 2.4/2 um in 4), about 30 uA at tt.

The first cut's DROOP output node X idled near VSS (0.27 V at tt) and took 0.95 ns after the tap crossing to reach the second stage's trip at X = D, because it had to integrate the small current difference over the whole swing. Each DROOP first stage now has an NMOS clamp from VIN into X. Its gate (CLAMP) sits one diode drop above D, made by a 0.2 uA source (a 0.15/4 um PMOS with VREF on its gate) into a diode whose source is D. X therefore idles about 100 mV below D at tt (85 to 220 mV over the three windows and the corners), and a crossing lifts it to D in 0.15 to 0.25 ns. At X = D each clamp carries its share of the replica clamp's current, which the replica diode also carries, so the mirror cancels it and the trip point stays at the tap equal to VREF. The RISE windows have no clamp, because their X falls as they assert. Their loads still mirror the replica clamp's 1.5%, which moves RISE about 3 mV inward.

The DROOP second stage is an NMOS of 0.3/0.3 um against a PMOS load from a third replica that is an exact copy of it, so it balances at X = D with about 12 uA. The DROOP X nodes are pulled to VSS from ENA until ENW (PRESET), because they start at VIN in power-down while D settles slowly. The outputs arm after a delay on the arming edge only (a 0.15/8 um pull-down on 24 fF), and disarm at once. The DROOP taps now carry 16 fF of gate instead of 8 fF, so the lower caps of their dividers in the quantizer were reduced to keep each divider at its tap's ratio (xcd67, xcd71 and xcd75 at 10.67, 10.27 and 9.86 um).

### Results

The window_detector bench drives V_OUT through the compensated ladder. It takes the set points and hysteresis from 1 mV/ns ramps, and the latency from three 50 mV/ns falls, each firing one segment of a real async_array (SEL 0 at ss, 3 at tt, 5 at ff) into a source at that segment's window level with the other two segments held off. Latency runs from the tap crossing VREF to the segment at half its current. RISE latency runs from the tap crossing to RISE at half VIN, with latch inputs as load. Every figure below is from the schematic bench, one run a corner.

| corner | latency ns | RISE latency ns | threshold error mV | hysteresis mV | iq uA | off nA |
|---|---|---|---|---|---|---|
| tt | 0.92 | 1.04 | 6.5 | 12.8 | 176 | 4.0 |
| ss_cold | 1.39 | 1.85 | 6.8 | 14.0 | 51 | 0.2 |
| ss_hot | 1.34 | 1.89 | 6.9 | 12.7 | 64 | 8.5 |
| ff_cold | 0.68 | 0.72 | 7.3 | 15.8 | 441 | 8.5 |
| ff_hot | 0.71 | 0.71 | 9.8 | 15.6 | 426 | 208 |

The set points are taken against 0.95, 0.90, 0.85, 1.05, 1.10 and 1.15 V. The ladder's own ratios put the taps at 0.955, 0.901, 0.853, 1.049, 1.103 and 1.143 V, so up to 7 mV of the error is the ladder's.

The mismatch row is far from met. A `--samples 30` run at tt was stopped after 23 of its 30 fixed-seed samples for lack of time, and 14 of those 23 missed 15 mV, the worst by 35.2 mV (sample 22). Each set point spread by 9 to 12 mV sigma at V_OUT, against about 4 mV that the row needs, and the latency spread with it from 0.70 to 1.42 ns. Three likely sources have not been separated yet: the ladder's rppd units, which the kit's mismatch models include, the replica that all six windows share, and the second stages, whose offsets reach the set points because the clamp lowers the first-stage gain near the trip.

The latency rows are not met. At tt segment 1 takes 0.85 ns: 0.15 ns for X to reach D, 0.3 ns more for the second stage to pull its output to the NOR threshold, 0.15 ns in the NOR and 0.2 ns in the async array's driver. The second stage is now the largest part, and its speed is bought with current. The detector already draws 176 uA at tt against the 160 uA planned. At ss the same chain takes 1.34 to 1.39 ns against 0.9 ns. The off current at ff, 85 C is 208 nA against 4 nA at tt, and its path has not been traced yet.

### Design failures

- The clamp bias was first pulled to VSS by an enable device on ENA instead of ENAB, so CLAMP sat at 1 mV and no clamp worked. The latency did not move until it was found on the waveform.
- A pull-down on X in power-down drew 58 uA through the input PMOS, whose gate is the tap. The pull-down now acts only between ENA and ENW.
- DROOP1 asserted at wake-up at ss, 0 C with the clamp in place, and pulsed to 0.26 V at ss, 85 C, because X started at VIN and still sat above D when ENW rose. The preset on X fixed it.
- Releasing the presets at ENW lifted the three DROOP X nodes together. Their loads left triode, D jumped by 27 mV at ff, 85 C, and RISE1 pulsed to full swing for a few ns. The arming edge is now delayed.
- A clamp device on the RISE X nodes, first added to balance the clamp current, held X back as RISE asserted. It moved every RISE set point about 7 mV outward at tt. A 0.15/4 um PMOS source in its place fed the clamp bias in power-down through a shared switch (200 nA off at tt), and with it RISE latency rose to 2.09 ns at ss, 85 C against 1.89 ns without it. Both were removed.
- The third replica was first a half copy with a 0.15 um NMOS. The narrow device ran at another threshold, so at ff, 85 C the second stages balanced 65 mV above D and DROOP set 17 to 21 mV late. An exact copy fixed it and cut the latency by 0.2 ns at tt and 0.7 ns at ff, 85 C.
- One ss, 85 C run stopped with "timestep too small" at the fast rise (962 ns, node vin) before the preset was added. The later runs at every corner did not repeat it, and its cause was not found.

### Attempts at the latency rows

| attempt | DROOP first stage / second stage, currents at balance | DROOP output after crossing at tt | detector current at tt | kept |
|---|---|---|---|---|
| first cut | 15 uA, no clamp / not measured | 1.25 ns | 110 uA | no |
| 1 | 38 uA with clamp / 24 uA | 0.64 ns | 212 uA | no, the macro's quiescent row would break |
| 2 | 30 uA with clamp / 15 uA from a half-copy replica | 0.85 ns | 173 uA | no, late set points at ff, 85 C |
| 3 | as 2 with 0.4 um inputs, or a NOR of twice the width | 0.80 and 0.84 ns | 174 and 173 uA | no, the shorter inputs halve the gate area that matching needs |
| 4 | 30 uA with clamp / 12 uA from an exact-copy replica | 0.63 ns (0.92 ns to half segment current) | 176 uA | yes |

The DROOP output column of the first four lines comes from a shorter scratch deck with inverter loads in place of the async array. Attempt 4's figures are from the bench above. The next steps are a second stage that idles closer to its trip without more current, and a faster gate after it. The RISE rows pass at every corner.

## Strength monitor and controller

### Strength monitor

The monitor (cells/strength_monitor.sp) gives the controller a thermometer code of the PMOS process, STR[1:0] = 00 slow, 01 typical and 11 fast, which it reads once during wake-up. A replica of the pass device, twelve fingers of 0.9 um at L = 0.13 um in series with their gates at VSS, carries 14 uA at tt into an NMOS diode. Two mirror outputs each pull half of that current from a tap of an rppd divider between VIN and VSS, and each tap is compared with VREF by a replica-biased comparator in the quantizer's style.

A tap sits at a VIN - I R, so its comparator trips when I R = a VIN - VREF. The threshold therefore grows with VIN like (VIN - V0) with V0 = VREF/a, about 0.8 V, which follows the replica current from 1.1 to 1.32 V. The comparison is referred to VIN on purpose. A resistor from the replica to VSS compared with VREF gives a threshold that falls as VIN rises, so no ratio of resistors can make it track. The divider ratios (a = 0.613 for STR0 and 0.655 for STR1) and lengths come from a fit of the mirror current at ss, tt and ff, 0 and 85 C, 1.1, 1.2 and 1.32 V, each process with its own rppd corner, and the comparators' systematic offset is at most 1.0 mV at every one of those points (scratch DC sweeps of VREF, 2026-12-22).

With ENS low, every branch is cut by a switch. The replica's gate goes to VIN, the divider's foot opens, the taps rise to VIN, and the comparator outputs are driven low. The pass finger currents in the bench show the intent of the code. One 3 um finger at V_OUT = 0.85 V divided by 1.27 for each class of SEL = RANGE + STR0 + STR1 stays between 0.188 and 0.231 mA at every corner and supply below.

| figure | meaning |
|---|---|
| str_code | STR0 + 2 STR1 at the end of the 300 ns enable window |
| capture_code | the same, 190 ns after ENS, where the controller reads it |
| settle_ns | last crossing of either output after ENS rises (0 when neither moved) |
| tap_settle_ns | last time either tap left 1 mV of its final value |
| str0_margin_mv, str1_margin_mv | tap distance from VREF, negative when the output disagrees |
| on_ua, off_na | VIN current with ENS high, and the larger of the two ENS-low windows |
| finger_ma, finger_class0_ma | one pass finger at V_OUT = 0.85 V, and that over 1.27^SEL |
| async_seg1_ma to async_seg3_ma | each async segment at V_OUT = 0.85 V, with the SEL from the capture code and the corner's RANGE |
| bleed_seg1_ma to bleed_seg3_ma | each bleeder segment at V_OUT = 1.05 V, with the same SEL |
| async_total_ma, bleed_total_ma | every segment of the cell on at once |
| segment_deviation_pct | the signed deviation from design of largest magnitude over the six segments |
| cpu_s | CPU time of the ngspice process |

Results of the strength_monitor bench on the schematic, 2026-12-22 (build/sim/sm_final_first, sm_final_second and sm_final_vin):

| corner | VIN | code | SEL | settle ns | margin STR0 / STR1 mV | on uA | off nA |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.10 | 00 | 0 | 49.6 | 17.8 / 55.7 | 30.6 | 1.1 |
| ss_hot | 1.10 | 00 | 0 | 67.1 | 11.9 / 49.3 | 31.6 | 1.7 |
| tt | 1.20 | 01 | 3 | 11.8 | 13.2 / 23.3 | 48.5 | 1.6 |
| ff_cold | 1.32 | 11 | 5 | 11.9 | 71.7 / 38.7 | 77.0 | 2.0 |
| ff_hot | 1.32 | 11 | 5 | 11.0 | 58.5 / 26.4 | 73.3 | 6.2 |
| ss_cold | 1.32 | 00 | 3 | 0 | 14.0 / 52.9 | 54.6 | 1.2 |
| ss_hot | 1.32 | 00 | 3 | 0 | 20.9 / 60.1 | 52.3 | 1.7 |
| tt | 1.10 | 01 | 1 | 34.0 | 14.9 / 20.9 | 37.8 | 1.6 |
| tt | 1.32 | 01 | 4 | 12.4 | 17.9 / 18.7 | 63.8 | 1.7 |
| ff_cold | 1.10 | 11 | 2 | 11.6 | 53.2 / 19.9 | 46.0 | 1.7 |
| ff_hot | 1.10 | 11 | 2 | 11.0 | 56.9 / 24.2 | 45.9 | 5.5 |

These runs used a 0.1 ns step. The bench now steps at 0.5 ns and reads the same codes at the five corners, with settle_ns within 0.1 ns of the table (49.56, 67.11, 11.74, 11.80 and 10.95 ns). The capture code equals the final code in every run. At ss STR0 goes high soon after ENS and falls back 50 ns (ss_cold) and 67 ns (ss_hot) after it, because the bias node D settles after the taps. The controller reads the code 190 ns after ENS, so this does not reach SEL.

The rppd corner is tied to the MOS corner in the sign-off set (ss with wcs, ff with bcs), and in that pairing it works against the monitor, since a 10% higher resistance makes a slow replica look stronger. The fit absorbs it. An rppd corner that is not tied moves the typical code by one class, which you should keep in mind for silicon. Scratch reruns of the bench with the rppd corner swapped gave:

| run | code | margin STR0 / STR1 mV |
|---|---|---|
| tt, rppd wcs | 11 | 37.6 / 2.7 |
| tt, rppd bcs | 00 | 11.5 / 49.4 |
| ss_cold and ss_hot, rppd bcs | 00 | 46.9 and 42.1 / 86.3 and 81.2 |
| ff_cold and ff_hot, rppd wcs | 11 | 147.6 and 124.1 / 120.9 and 99.8 |

Mismatch is not a row yet. Thirty fixed-seed samples (build/sim/sm_final_mismatch) gave the right code in 30 of 30 at tt and 29 of 30 at ss_hot, with the taps spread by 2.6 to 3.9 mV sigma. The miss, ss_hot sample 30, has its tap 11.6 mV on the slow side, and the first stage's offset brings its output within 31 mV of D, where the second stage decides the wrong way. Larger first stages would cure it but need more bias current, because at ss the bias node already takes most of the settling time.

### Controller

The controller takes STR[1:0] and drives HOLDA[3:1], SEL[2:0] and ENS. Every table that depends on the segment cells is in rtl/controller_pkg.sv.

| rule | behaviour |
|---|---|
| capture | DT, DROOP, RISE, ASYNC, BLEED and STR are captured in one falling-edge bank |
| wake-up | ENA and ENS rise at the edge that loads START. At the eleventh edge the coarse loop starts, SEL = RANGE + STR0 + STR1 is loaded from the capture 190 ns after the first edge, and ENS falls |
| SEL | held from the eleventh edge until power-down, and 0 otherwise |
| ENW | rises at the first coarse-loop clock that reads V_OUT inside the IN range (DT[2] high and DT[4] low) and is not a settling clock, and stays high until power-down. There is no chatter lockout |
| estimate | C_tot = code (+ fine in LOCK) + counted async weights - captured bleeder weights, times the ratio. With segment 3 captured on, segments 1 and 2 are not counted |
| floor | a droop estimate whose C_tot is below the floor starts from it. The floor is 1/8 coarse unit and doubles, up to 32 units, on each consecutive estimate that starts from it. Settling clocks between two such estimates keep the count, and any other clock returns it to 1/8 |
| settling | an estimate that the window alone caused (out of range with no segment on, in COARSE or on a LOCK exit) is followed by two settling clocks, which hold the code and ignore DT and UP. A segment on during them is answered at once and ends them |
| HOLDA, CLRB | rise at an estimate edge for each counted async segment and each subtracted bleeder segment, and fall at the first rising edge after a capture that shows their own DROOP[k] or RISE[k] low. All are high while ENW is low |

The floor rule reads "below the floor" where the plan says "below two coarse units", because the plan also requires that an estimate never leaves less than the floor on a droop, which only matters once the floor has doubled. Every droop ratio is above 1, so a floored estimate always ends above the floor.

The segment weights are generated from the cells, as described under Async array and bleeder.

The d_cosim wrapper has 33 input and 141 output bits. Two input vectors of 17 bits or more would need 34, so the inputs are split 16 and 17. Verilator lists the 16-bit vector first because it is of a smaller width class, so that vector takes the first 16 nodes of the instance (CLK to RISE2). The outputs are four vectors of 28 bits and one of 29. `make controller` checks the order.

controller_tb (495 checks) and reset_tb (55 checks) pass in Icarus, and controller_smoke passes in ngspice. Six planted slips were each caught by controller_tb in a scratch copy: counting segments 1 and 2 with segment 3, a floor that never doubles, HOLDA without its hold term, SEL from the live STR pins, a capture flop that holds STR, and ENS held low at wake-up. Four more were caught after the settling clock was added: a window estimate with no settling clock (89 failures), windows armed only at LOCK (37), settling clocks that delay a segment's estimate (18), and a settling clock that resets the floor (45).

### Design failures

- A single 3 um replica finger left the slow and typical codes only 7% apart at 1.32 V (ss_cold with rppd wcs against tt), about plus or minus 3.5% for each comparator. A stack of fingers of the same length separates the corners better (9 to 11%), and each comparator got its own divider ratio instead of a shared one.
- The divider foot was named B and the bias replica's drain b. SPICE names are not case sensitive, so the two nodes were one, the bias node D sat at 7 mV and both comparators read strong at tt. The foot is now named bottom.
- A stack of two 0.3 um NMOS switches on the bias replica's drain passed D at 0.68 V with only 0.64 V of gate drive and dropped 0.4 to 0.6 V. The replica ran in triode and the comparators were 30 mV off, which read tt as 11. A smaller bias current lowered D first, and the switch then moved to the source as a PMOS, repeated in every first stage so the drops match.
- The second replica's PMOS of 0.3/0.3 um with its gate at D near 0.37 V carried so much current that its switch dropped 0.46 V and it ran in triode, which read tt as 00. It is now 0.3/1 um against a 0.6/0.5 um diode, and D2 sits near 0.4 V.
- ENS low drew 74 nA at ff_hot, against 10 nA. A long lv NMOS leaks 8 to 13 nA/um at ff, 85 C and 1.32 V (1.9 nA/um at minimum length), and the mirror outputs, second-stage loads, enable switches and output buffers each held the full supply. Drain switches on the mirror outputs and second-stage loads, two-device stacks on every enable switch and one output stage per comparator brought it to 6.2 nA.
- Four fingers of 0.3 um and first stages of about 1 um2 read 6 of 30 tt mismatch samples wrong (taps spread 6.7 mV sigma). Twelve fingers of 0.9 um, 8 um2 mirror outputs and 4 um2 first-stage devices with matched source switches reduced it to the one ss_hot miss above. First stages of 8 um2 slowed settling at ss_hot to 117 ns and were not kept.

## Quantizer layout

scripts/draw_quantizer.py draws the quantizer and its ladder with the kit's PCells, one at a time, and `make layout` writes build/layout/quantizer.gds. Two device rows face a channel of 27 Metal3 tracks, one below it and one above it. Stubs reach the tracks on Metal2 from below and on Metal4 from above, so the two rows never cross. Each row is a run of parts of one device kind, NMOS in the substrate and PMOS in their own well, 2 um apart. The body ties sit in a strip beyond the devices, each part on its own Metal1 bar, and every supply source is strapped to that bar, so supply stubs stay out of the comparators.

Each comparator is one group along its row: its first-stage load, then its input and second-stage PMOS, then its second-stage and output NMOS. Its X, Z, DT and Y run on tracks next to its row, X nearest, so none of them crosses the channel except the centre's X, which comes down from the common-centroid group. The upper row holds the bias and enable PMOS, comparator 4, the common-centroid group and comparators 5, 6 and 2. The common-centroid group is dummy, replica, centre input, replica, dummy, with the centre input's two fingers sharing one drain and the halves mirrored. The lower row holds the start-up devices, the bias and enable NMOS, the centre comparator and comparators 0 and 1. The centre comparator sits under the common-centroid group, whose shared drain drops straight onto the centre's X track. The ladder is a serpentine row of 128 rppd units of 1/1.25 um with a dummy at each end, and each tap reaches the channel on Metal4. The tap caps sit in two rows of seven pairs, each pair sharing its Metal5 plate, which is the tap. Every port is labelled on its Metal3 track. The block measures 44051 um2 and passes the kit's KLayout DRC and the LVS of `signoff run signoff/quantizer.toml` (239 devices and 19 ports), which also catches the planted ladder fault.

Drawing it meant these changes to the schematic: the estimated wire caps went, the lower tap caps are written with their VSS plate first (the PCell's top plate), and two devices below the PCells' 0.3 um finger became 0.3 um wide (the LTTC's ENAB pull-down, and its threshold PMOS). The threshold PMOS is now 0.3/0.2 um instead of 0.3/0.6 um, which takes two thirds of its gate area off Y. After any drawing change you must rerun scripts/tap_caps.py on the extraction (`signoff extract signoff/quantizer.toml quantizer`, then `python3 scripts/tap_caps.py build/extracted/quantizer.spice --write`) and redraw, and a second pass must move nothing. The drawn tap wiring is 9 to 37 fF, the most on tap0, whose track runs beside VSS to comparator 0.

### Start-up

The bias node D carries about 0.9 pF of load gates and wiring and charges from the replica's own 3 to 8 uA, so the extracted outputs were valid only 121 to 228 ns after ENA. A start-up branch now drives it. While D is low, the node sense rises on xsup, a PMOS at VREF with an eighth of the replica's W/L, and the follower xinj pulls D up from a supply switched by ENAB. xsun has the loads' density on D, so it takes sense low, and turns xinj off, once D is within about a tenth of its overdrive of the final value. The trip point therefore tracks D over corners, and D never overshoots. In scratch reruns of the final extracted netlist that save D (final_CORNER in build/qstep/scratch/runs), its largest value equals its final value at tt, ss_cold, ss_hot and ff_hot. ENA low holds sense at VSS and opens two series switches, so the start-up draws no current in power-down beyond leakage. D2 follows D through the second replica and needs no start-up of its own. The branch draws 1.2 uA at tt once settled.

### Results

All figures are from the quantizer bench. "Before" is the drawing and schematic that this work started from, "after" the present one. The extracted rows simulate the netlist that signoff extracts from the layout. The runs are in build/qstep/base_CORNER and build/qstep/CORNER, the schematic ones in build/qstep/base_sch_CORNER and build/qstep/schematic_CORNER. tt, ss_cold and ff_hot ran in signoff/quantizer.toml, ss_hot in signoff/patrol_rail.toml.

| corner, netlist | step_ns | enable_ns | center_error_mv | min_gap_mv | iq_ua | pd_na |
|---|---|---|---|---|---|---|
| tt, extracted, before | 12.28 | 136.1 | 2.65 | 28.34 | 59.55 | 2.48 |
| tt, extracted, after | 5.38 | 91.4 | 1.72 | 28.42 | 60.75 | 2.44 |
| ss_cold, extracted, before | 23.27 | 195.4 | 3.09 | 28.38 | 25.48 | 0.21 |
| ss_cold, extracted, after | 9.64 | 94.4 | 2.82 | 28.47 | 25.86 | 0.20 |
| ff_hot, extracted, before | 11.55 | 120.6 | 1.26 | 28.19 | 106.55 | 109.8 |
| ff_hot, extracted, after | 4.60 | 94.7 | 1.31 | 28.24 | 109.08 | 110.7 |
| ss_hot, extracted, before | 22.93 | 227.8 | 3.71 | 28.39 | 31.52 | 4.86 |
| ss_hot, extracted, after | 9.51 | 123.6 | 3.35 | 28.51 | 31.94 | 4.87 |
| tt, schematic, before | 3.87 | 104.3 | 1.45 | 28.32 | 59.55 | 2.50 |
| tt, schematic, after | 3.60 | 73.9 | 1.39 | 28.31 | 60.75 | 2.47 |
| ss_cold, schematic, before | 5.49 | 141.5 | 2.84 | 28.15 | 25.48 | 0.21 |
| ss_cold, schematic, after | 5.23 | 71.6 | 2.82 | 28.14 | 25.86 | 0.20 |

At the three range crossings (`signoff sim benches/crossings.toml quantizer --samples 0`, extracted, build/qstep/cross_CORNER) the bench gives step_ns of 5.68, 4.07 and 10.04, enable_ns of 96.5, 74.4 and 121.7 and center_error_mv of 2.78, 0.06 and 3.41 at ff_hot_low, ff_wcs and ss_bcs, so the start-up turns off there too.

The quantizer's 30-sample mismatch at tt in the macro's configuration (`signoff sim signoff/patrol_rail.toml quantizer --corner tt --samples 30`, extracted) gives a worst centre error of 13.15 mV (sample 28, centre threshold sigma 4.4 mV) and a smallest gap of 15.32 mV (sample 26), against 11.57 mV (sigma 4.0 mV) and 15.53 mV before (build/qstep/mm and build/qstep/base_mm). The new netlist orders its devices differently, so each seed draws a different set of offsets, and the two worst cases do not compare sample for sample. In sample 28 all seven thresholds sit 3 to 17 mV low, so much of it is the replica's own draw, which moves them all. Disconnecting the start-up or restoring the old threshold PMOS in a copy of that netlist moved it by less than 0.3 mV.

The step budget of 5 ns is met at ff_hot and missed at tt (5.38 ns) and ss_cold (9.64 ns). At tt the up step is set by X falling from near VIN to D, and the down step by X rising from near VSS and then Y falling on the second stage's 3.5 uA (waveforms of the scratch reruns final_tt and final_ss_cold). Removing the wiring caps from copies of the extracted netlist shows what is left to win. X's 3.5 fF costs 1.4 ns at tt and 3.6 ns at ss_cold, Y's 4.9 fF costs 1.1 and 1.4 ns, and Z and DT together cost 0.5 ns. With no wiring on those four nodes the centre answers in 2.9 ns at tt and 4.7 ns at ss_cold, so at ss_cold the devices alone nearly fill the budget. There the first stage slews its X node over 0.5 V on about 0.5 uA, and more current does not help much, because at a fixed gate overdrive the input's own drain capacitance grows with its current. Doubling every first stage in a schematic copy with 2 fF on each inner node took ss_cold only from 7.7 to 7.1 ns (scratch runs schw_ss_cold and i2_ss_cold).

The outer comparators were measured with a scratch copy of the bench that steps V_OUT from 40 mV below to 40 mV above each tap's ratio threshold (64/k V) and back, on the extracted netlists (scratch runs steps_ladder_base_CORNER and steps_ladder_final_CORNER in build/qstep/scratch/runs). The figures are the delays in ns for V_OUT stepping up and down through the threshold.

| comparator | tt before | tt after | ss_cold before | ss_cold after | ff_hot after | ss_hot after |
|---|---|---|---|---|---|---|
| DT[0], -123 mV | 7.5 / 11.4 | 4.8 / 7.1 | 13.6 / 17.6 | 8.7 / 11.3 | 3.2 / 5.6 | 8.4 / 11.6 |
| DT[1], -59 mV | 8.9 / 11.6 | 5.5 / 7.1 | 17.0 / 17.0 | 10.5 / 10.9 | 3.6 / 5.6 | 10.4 / 10.7 |
| DT[2], -30 mV | 9.0 / 11.8 | 5.9 / 7.5 | 16.9 / 16.9 | 11.2 / 11.4 | 3.9 / 5.9 | 11.1 / 11.0 |
| DT[3], 0 mV | 11.5 / 13.9 | 4.9 / 6.1 | 21.8 / 18.3 | 9.1 / 9.0 | 3.3 / 5.0 | 9.0 / 8.6 |
| DT[4], +32 mV | 10.6 / 12.3 | 6.9 / 8.0 | 19.8 / 15.8 | 13.3 / 11.5 | 4.3 / 6.3 | 13.1 / 10.5 |
| DT[5], +67 mV | 12.4 / 12.6 | 7.8 / 7.9 | 22.5 / 15.5 | 14.5 / 11.2 | 4.6 / 5.9 | 14.5 / 10.0 |
| DT[6], +123 mV | 15.0 / 12.6 | 9.6 / 8.0 | 24.9 / 14.8 | 16.4 / 11.2 | 6.1 / 5.8 | 17.6 / 9.5 |

The outer comparators run on half the centre's current with the same second stage, so they are slower than the centre. DT[4] to DT[6] answer a rising V_OUT more slowly, partly because a tap nearer VSS sees less of each V_OUT step (17.8 mV at DT[6]'s tap against 22.8 mV at DT[0]'s). Before the change DT[2], which decides the lower edge of the IN range, answered a falling V_OUT in 11.8 ns at tt and 16.9 ns at ss_cold, and it now takes 7.5 and 11.4 ns.

### Design failures

- The first drawing ran every track across the whole block. The extraction put about 90 fF on every net, and the extracted quantizer bench at tt lost DT[0] and DT[6] altogether, with the centre comparator 19.8 ns late on a 40 mV step (3.3 ns on the schematic). Tracks were cut to run only between their outermost stubs, which cut the channel from 54 to 28 tracks.
- The second drawing put every NMOS below the channel and every PMOS above it, so each comparator's X, Y, Z and DT crossed the whole channel. The extraction put 10.6 fF on the centre's X, 14.1 fF on its Y and 12.4 fF on its Z, and the centre answered in 12.3 ns at tt and 23.3 ns at ss_cold (build/qstep/base_tt and base_ss_cold, extracted). The present drawing keeps each comparator on one side, which brought those nodes to 3.5, 4.9 and 3.0 fF.
- The first start-up sat in the shared bias parts of both rows, so sense crossed the channel and carried 15.5 fF. At ss_cold it took 70 ns to rise to 0.87 V, D was still 60 mV short then, and the outputs were valid after 172 ns (build/qstep/try1_ss_cold, extracted, and its scratch rerun try1_ss_cold). The start-up devices now sit together at the left end of the lower row.
- A follower of 0.6 um then left D about 50 mV short of its final value 60 ns after ENA at ss_hot, because a follower can lift its source only to about VIN less its threshold. The rest came at the replica's own rate, and the outputs were valid after 170 ns (scratch run try2_ss_hot, extracted). A 2 um follower, a trip point nearer the final D and wider switches gave 124 ns (scratch run e7_ss_hot). A single 1 um switch leaked 1.5 nA more in power-down at ff_hot than the two in series (scratch runs e6_ff_hot and e7_ff_hot), hence the series pair.
- With the short threshold PMOS and Y's track next to DT's, 3 of the 30 mismatch samples at tt stopped with "timestep too small" at an output edge. DT couples back onto Y in the direction that Y is already moving, so the edge became regenerative. A scratch rerun of sample 11 finished once that coupling was removed from its netlist, and reruns of samples 11 to 13 finished with the old PMOS. Y now runs between tracks that are empty over the comparators, and the 30 samples finish.
- Taking the centre's X across the channel on Metal5 instead of Metal4 left it at 3.55 fF against 3.53 fF (extraction of a scratch drawing), and placing the centre comparator at the right end, where fewer tracks pass, gave 3.40 fF for 1764 um2 more. Neither was kept.
- Four centre fingers against two replica fingers in a copy of the extracted netlist, with 3.2 fF more wiring on X for the longer spans, gave 5.03 ns at tt and 9.18 ns at ss_cold (scratch runs b3_tt and b3_ss_cold). They cost 8.1 uA at tt and raised the power-down current by 6% at ff_hot and 18% at ss_hot, most likely through the doubled load, which sees VIN on X in power-down, so they were not kept. Twice the second-stage current in the centre comparator gave 5.34 ns at tt and 10.1 ns at ss_cold (scratch runs s2_tt and s2_ss_cold), no gain.
- Widening the replica's and the centre's fingers by half instead, in a copy of the extracted netlist, moved every outer threshold up by 15 to 18 mV (scratch run c15_tt). Every comparator keeps the replica's finger widths of 1.5 um and 1 um.
- At ss_hot the CI run's small_release and 5 to 20 mA runs never reach LOCK, and at ff_cold V_OUT cycles between about 0.8 and 1.18 V at 0.5 mA with the async array and the bleeder (waveforms of those runs). Both are listed with their rows in signoff/pending.

## Whole circuit after the revised async loop

The runs below are from `signoff run signoff/patrol_rail.toml` on 23 December 2026 (schematic, with the quantizer extracted from its layout), unless named otherwise.

- At tt the loop now holds the 0.5 to 20 mA step: 169.7 mV droop, 161.5 mV overshoot and 549 ns recovery, against 217 mV, 194 mV and 309 ns in the first build.
- The first whole-circuit run with the revised loop still cycled at 0.5 mA, and steady at tt read 1644 uA of quiescent current. The waveform showed the droop floor at work: every small droop estimate with the 0.5 mA code of about half a unit started from the floor of 2 units, threw V_OUT into the upper windows and latched the bleeder. The floor now starts at 1/8 unit, and steady at tt reads 260.6 uA.
- At light load the coarse loop's estimates on consecutive clocks compound, because V_OUT settles over several clocks there. At wake-up at tt (0.5 mA) three estimates took the code from 0.75 to 0.36 units against the 0.47 that the load needs, the loop locked 45 mV low, and V_OUT came back only through the fine loop and a later estimate. That drift is what ripple_light reads at tt (63.9 mV against 40). The settling clocks below mend it.
- At ss_cold and ss_hot with 5 mA before the step, the gain-halving loop never reached LOCK in the 0.7 us before the step (the code hunted between 10 and 13 units with the same settling cause), so the windows were never armed and the 5 to 20 mA step took V_OUT to about 0 V (droop 1136 mV at ss_cold and 1033 mV at ss_hot). The settling clocks and the earlier arming below mend it.
- With trapezoidal integration and reltol = 1e-3, nine of the 31 whole-circuit runs stopped with "timestep too small", each during a burst of window and bleeder activity at light load. They give no figure, so their rows are open. The first build's runs with Gear integration stopped the same way at ff_cold, so the integration method alone is not the cause.

### Settling clocks and early arming

The coarse loop used to read the quantizer on the clock after each estimate. At light load V_OUT is still moving toward the new code then, and the extracted quantizer, before it was redrawn, reported a crossing 12 ns (tt) to 23 ns (ss_cold) late, so the read still showed the old droop and the next estimate multiplied the code again. At 5 mA and ss_cold the same compounding took the code from 5 to 11 and then 24 units, and gain halving spent the rest of the 0.7 us coming back. The windows armed only at the first lock, so they were still off when the step came.

The controller now holds the code for two settling clocks after every estimate that the window alone caused, in COARSE and on a LOCK exit, and reads neither DT nor UP during them. A segment that is on during a settling clock is estimated at once, because it carries the droop until an estimate counts it. The windows arm at the first clock that reads V_OUT inside the IN range, instead of at the first lock. After wake-up V_OUT stays outside the range until the estimates from START have acted, so the windows are still off while it comes up. Both rules depart from the plan, which reads the quantizer on every coarse clock and arms the windows at the first lock, for the reasons in this section.

One settling clock is not enough. A scratch copy of the controller with one clock, run before the change of tolerances in the whole-circuit decks, read a 30 mV droop at ss_cold and 5 mA 30 ns after the first estimate, although V_OUT had reached 0.99 V 20 ns before, and its second estimate took the code from 11 to 14.3 units and V_OUT to +18 mV. At tt and 0.5 mA V_OUT needs about 40 ns to settle within 2 mV after an estimate (1.072 to 1.032 V after the second estimate of wake-up), so one clock also read it there 20 mV short of its final value, and the loop locked 12 mV low. With two clocks the read comes 50 ns after the estimate edge. At tt the wake-up estimates then go from 1 to 0.75, 0.56 and 0.50 units, and the loop locks at 0.48 units against the 0.47 that the load needs.

The runs below are `signoff sim` on the schematic with the extracted quantizer, with the present tolerances of the whole-circuit decks (10 GOhm shunt, 0.1 pC charge tolerance). The previous controller was run again with the same decks from a scratch copy of main.

| run folder | corner and load | figure | previous controller | settling clocks |
|---|---|---|---|---|
| build/ctl/steady_tt | tt, steady | ripple_light_mv | 63.9 | 14.19 |
| build/ctl/ls_ssc | ss_cold, 5 to 20 mA | droop_mv | 896.4 | 195.05 |
| build/ctl/ls_ssh | ss_hot, 14 to 20 mA | return_error_mv (small_release) | no figure (21.5 in the sign-off run) | 4.63 |
| build/ctl/ls_tt | tt, 0.5 to 20 mA | droop_mv of the step | 178.6 | 182.9 |
| build/ctl/ls_tt | tt, 0.5 to 20 mA | recovery_ns of the step | no figure | 120.9 |
| build/ctl/ls_tt_p5 | tt, 0.5 to 20 mA, steps 5 ns after the clock edge | droop_mv, overshoot_mv, recovery_ns | not run | 187.95, 153.53, 778.8 |

The run with the steps 5 ns after the clock edge is the only complete run at tt and 0.5 to 20 mA, and its 778.8 ns recovery is that of the return to 0.5 mA (549 ns for the slower step in the sign-off run, and 600 ns in the stretch row). In both runs the estimate that subtracts the bleeder leaves the code near 1/8 unit against the 0.47 that the load needs. Here async segment 1 and the bleeder then take turns for about 400 ns, and the loop locks at 0.31 units with V_OUT up to 40 mV low, inside the IN range, so the fine loop walks it back one fine unit every second clock. At ss_cold the loop now locks 80 ns before the step, with the windows armed since 405 ns, and recovers in 240.8 ns. The steady run at tt takes 491 CPU-s, the runs at ss_cold and ss_hot 487 and 435 CPU-s.

Three cases stay open:

- Four runs stopped with "timestep too small". The previous controller's runs at tt (0.5 to 20 mA) and ss_hot stopped on the 20 mA plateau at 1.596 and 1.776 us. This controller's run at tt stopped at 1.934 us, 9 ns after the load had returned to 0.5 mA, with the bleeder and the async array both on, and the same run with the steps 10 ns after the clock edge (build/ctl/ls_tt_p10) at 1.056 us. The ls_tt figures in the table are the project's measures applied to the first step's plateau of the partial waveforms, and the return has no figure there. A scratch rerun of ls_tt with gmin = 1e-10 went past 1.934 us, where V_OUT sat at 0.956 V under the bleeder as in the stopped run, and a rerun with a 1 GOhm shunt did too. The whole-circuit decks now set gmin = 1e-10, and the sign-off run shows how many runs still stop. With gmin = 1e-10, `make review-runs` still stopped every ff_cold run at 0.698 us, before the step, where the code had locked at 2 fine units after a bleeder estimate and async segment 1 carried the 0.5 mA load in a 7 ns sawtooth between 0.955 and 1.003 V. Each stop in these runs came as a DROOP window fired async segment 1, with more than a thousand Newton iterations at the last time point, which points at the async path rather than the step control. Scratch reruns of that case with gmin = 1e-9 or with Gear integration passed 0.75 us, but both had left the first run's path at the bleeder event near 0.59 us and never formed the sawtooth, so they do not show a cure.
- small_release is met in this run, but only because DT[4] fired in time. At 20 mA and ss_hot one fine unit moves V_OUT by about 0.03 mV, so four equal moves in LOCK take the loop back to gain halving, and at the release it was halving at 1/32 unit. V_OUT at +34 mV is below RISE[1] and close to the DT[4] threshold, so the code crawled 1/32 unit a clock until DT[4] fired 220 ns after the release and an estimate brought it back. In the run before the tolerance change V_OUT held near +32 mV, DT[4] never fired and the row read 29.1 mV. A gain sized afresh after four equal steps in gain halving (scratch copy, before the tolerance change) kept the loop cycling at 14 and 20 mA until that run stopped with "timestep too small" at 1.44 us. After eight steps it gave 1.93 mV, but a recovery of 740.6 ns, so neither was kept.
- steady at ff_cold (build/ctl/steady_ffc) now runs to the end, where the sign-off run stopped with "timestep too small". ripple_light reads 59.5 mV there against 40. From START = 1 the loop needs several estimates at ff_cold, each followed by its two settling clocks, and locks 25 clocks after enable, so V_OUT is still 41 mV high when the window opens at 505 ns. The locked cycle alone is 31.4 mV (0.982 to 1.013 V over eight clocks).

### Sign-off run after the settling clocks

The sign-off run of 23 December 2026 with the settling clocks and the redrawn quantizer (schematic, quantizer extracted) met ripple_light at tt (20.6 mV), small_release (5.42 mV) and droop at every tt step (at most 182.8 mV), and the 5 to 20 mA steps at ss that ran to the end locked before their step. Its waveforms showed three new faults, each listed in signoff/pending:

- steady at ff_hot: on the 5 mA plateau, at about 1.35 us, an estimate left the code near empty, and the bench's current-source load pulled V_OUT to -0.5 V for about 200 ns, so regulation and load regulation read 956 and 955 mV. The floor that doubles on each floored estimate now waits two settling clocks between doublings when no segment is on, which can slow the climb back (not yet checked on this waveform). The load step bench's source now falls off below about 0.3 V, as a logic block's does, but the steady bench's source does not yet.
- wakeup at ff_hot: the loop left LOCK at 1.40 us, with 5 mA, and V_OUT ran in a sawtooth with async segment 1 to the end, so V_OUT never settled within 20 mV of its final mean (1150 ns is the bench's lower bound). The runs at ss_cold and ss_hot stopped with "timestep too small".
- droop at ff_hot on 0.5 to 2 mA read 330 mV and recovery 1040.6 ns. Both come from one event 700 ns after the return to 0.5 mA (the CI run's waveform): with the loop locked at 1.002 V and no load change, a sink turned on between clock edges and pulled V_OUT to 0.67 V in 3 ns, the async array answered with about 27 mA, and the two held V_OUT near 0.89 V until an estimate. The bench saves neither RISE nor BLEED, so whether a RISE window or a bleeder latch fired falsely is not known yet.

The bleeder and async array were also reworked in a branch that shares each segment's gating and cuts the macro from 1541 to 1292 transistors, with every block row still met at the five corners. It was finished after this run started, so it is not in this run and not merged yet.

### Review runs

`make review-runs` was run once on 23 December 2026 (schematic with the quantizer extracted, the settling-clock controller, the whole-circuit tolerances above), beside the sign-off run. Its fourteen load steps gave these figures.

| run | droop, mV | overshoot, mV | recovery, ns | CPU s |
|---|---|---|---|---|
| tt, 0.5 to 20 mA, steps on the clock edge | 182.8 | 161.5 | 261.5 | 591 |
| tt, 0.5 to 20 mA, 5 ns after it | stopped at 0.862 us | | | |
| tt, 0.5 to 20 mA, 10 ns after it | 348.3, missed | 158.7 | 529.1 | 658 |
| tt, 0.5 to 20 mA, 15 ns after it | 177.6 | 154.2 | 566.6 | 586 |
| ss_hot, 14 to 20 mA | 51.0 | 32.7 | 280.9 | 441 |
| ff_cold, nine runs from 0.5 mA (to 20, 12 and 6 mA, four phases) | stopped at 0.698 us | | | |

The 348.3 mV at tt comes from the return to 0.5 mA, not from the step up. With the release 10 ns after the clock edge, V_OUT rose into the RISE windows, the bleeder latched its full rating and held V_OUT down until the next estimate released it, which at that phase came almost a clock later. It is the case of the second review's release rule (the async array and the bleeder may fight for up to one clock) at its worst phase, and it is open with the droop row. Every ff_cold run stopped before its step, at the same point of the light-load plateau (section Settling clocks and early arming), so the releases at ff_cold have no figure. The 20 to 14 mA return at ss_hot came back within 5.4 mV of the earlier mean.

### Trapezoidal ringing and the timestep stops

Scratch reruns on 23 December 2026 of the sign-off run's ff_cold deck (0.5 to 2 mA, schematic with the quantizer extracted, every node saved, stopped at 0.7 us) found that plain trapezoidal integration gave wrong waveforms. Every small digital node rang from one time point to the next (DROOP1 alternated between -10.7 and +7.7 mV, the lock comparator's reset node between -25 and +22 mV), and the 0.1 pC charge tolerance let the step control pass it. Against gear at 1e-4 with the default charge tolerance as the reference, V_OUT after 0.45 us differed by up to 205 mV with plain trapezoidal integration (it formed the light-load sawtooth of section Settling clocks and early arming and stopped at 0.698 us), and by at most 0.1 mV with gear at 1e-3, with or without the 0.1 pC tolerance, and 0.3 mV with trapezoidal integration damped by xmu = 0.4. Those took 81 and 69 s to 0.7 us, against 275 s for the reference and 272 s for the ringing run. The faults of the sign-off run at ff_hot were of the same kind: scratch reruns of its steady and wakeup decks with xmu = 0.4 read regulation within 1.24 mV and load regulation 3.29 mV (steady, no collapse on the 5 mA plateau), and a wake-up of 310.9 ns in 22 clocks with no loss of LOCK. The wakeup decks at ss_cold and ss_hot, which had stopped, ran to the end with 249.7 and 251.0 ns. The whole-circuit decks and async_block now set xmu = 0.4; the block benches keep gear at 1e-4.

Damping did not end the stops. Of the nine stopped load_step decks rerun with xmu = 0.4, seven still stopped, at other times. Every stop reads "cause unrecorded", which in ngspice means that the node voltages met their tolerance but a device or code model kept reporting non-convergence. Most came 0.3 to 0.8 ns after a falling clock edge, while the lock comparator regenerated, and one as a DT output switched. These scratch trials were made on the 0.5 to 2 mA deck at ff_cold unless named:

| trial | result |
|---|---|
| controller input bridges switching at 0.45 and 0.55 VIN instead of VIN/2 | stopped at the same time point, 0.698 us |
| gear at 1e-3 with the 0.1 pC tolerance | stopped at 0.755 us, in the lock comparator's regeneration |
| itl4 = 200 | stopped at 0.849 us |
| every kit rppd resistor replaced by an ideal resistor of the same value | ran to the end at ff_cold; stopped at 0.716 us at ss_cold |
| only the quantizer's, or only the lock comparator's, rppd resistors replaced | stopped at 0.507 and 0.812 us |
| XSPICE input limiting lifted (convstep = convabsstep = 100) | the plain trapezoidal deck ran past 0.698 us to its 0.7 us end; with xmu = 0.4 the 0.5 to 2 mA deck stopped later (2.475 us instead of 0.820 us) and the ss_cold deck ran to the end; the deck with ideal quantizer resistors still stopped at 0.507 us |

XSPICE by default limits how far a code model's analog input may move in one Newton iteration (25% of its value or 0.1 V) and reports non-convergence while it limits, without naming a node. The bridges' inputs only feed thresholds, so lifting the limit changes no waveform. A sign-off run with the limit lifted in every whole-circuit deck was stopped after 20 minutes, because 13 runs had already stopped, among them three load steps at tt and steady at four corners, where the run with damping alone had carried steady at ff_hot to its end. The limit was put back. The stops that remain are not explained by any of these trials and stay listed under timestep_stops.

### Bleeder latch at constant load

`signoff sim signoff/patrol_rail.toml steady --corner ff_cold` on 24 December 2026 (schematic, quantizer extracted) repeats the sign-off run's 241.71 mV of ripple_light. Two scratch reruns of its deck saved more nodes: one the controller's inputs and both codes, one stopped at 0.92 us with the nodes of bleeder segment 1's latch and of the RISE1 comparator. V_OUT in both is the same as in the bench run at every time point. The waveform shows V_OUT leaving regulation with the 2 kOhm load unchanged:

- The loop locks at 0.585 us and cycles between 0.982 and 1.013 V (31.3 mV).
- Between 910.7 and 912.7 ns, in one 2 ns time step, bleeder segment 1's latch sets with V_OUT at 0.997 V. RISE1, CLEAR and ENW_B are low at both time points, and the RISE1 comparator's second stage and output gate do not move.
- The estimate at 925 ns subtracts the bleeder and empties the code (13 fine units to 0). Async segment 1 then chatters at its window between 0.94 and 1.00 V.
- The estimate at 965 ns counts the chattering segment in full (1 to 39 fine units). V_OUT rises to 1.118 V, and bleeder segment 2 latches at 976 ns and pulls it to 0.876 V at 981 ns, the two ends of the 241.7 mV.

The cause is not found. A NOR latch with its set input low is stable, so either the latch is upset through a path the saved nodes do not show, or the simulator's 2 ns step lands on the latch's other state. No rerun with a shorter step has been made yet, and nothing is changed. ripple_light at ff_cold stays in signoff/pending. The second half follows from how the controller counts today: an async segment that is on at the capture enters the estimate in full, whether V_OUT is beyond its window or the segment only chatters at it (async_counted in rtl/controller.sv).

## Range crossings

`make crossings` runs each block's bench once at three points inside the specification's ranges that the sign-off corners do not cover: ff at 1.1 V and 85 C (ff_hot_low), ff devices with wcs passives at 1.32 V and 0 C (ff_wcs), and ss devices with bcs passives at 1.1 V and 85 C (ss_bcs). ss at 1.1 V and 0 C is the sign-off corner ss_cold. The async block and the whole-circuit benches were not run there. The results of the run of 23 December 2026, schematic with the quantizer extracted, before the quantizer was redrawn (its centre error at the three points is now 2.78, 0.06 and 3.41 mV, from the redrawn quantizer's bench):

| bench | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|
| window_detector latency, ns | 0.98, missed | 0.68 | 1.35, missed |
| window_detector threshold error, mV | 6.7 | 8.9 | 7.6 |
| window_detector RISE latency, ns | 1.20 | 0.55 | 1.93 |
| quantizer centre error, mV | 3.72 | 1.46 | 3.76 |
| lock_comparator offset, mV | 0.80 | 0.80 | 0.40 |
| bleeder sink, mA | 36.2 | 24.6 | 23.2 |
| bleeder delay and full, ns | 1.36 and 1.36 | 0.80 and 0.70 | 2.17 and 2.20 |
| segments async latency, ns | 0.144 | 0.097 | 0.222 |
| strength_monitor worst deviation | -6.7% | +9.7% | -6.0% |
| strength_monitor async total, mA | 22.6 | 24.2 | 22.9 |
| strength_monitor bleeder total, mA | 22.7 | 24.5 | 23.1 |

The window latency misses at ss_bcs as it does at ss, and it also misses at ff_hot_low (0.98 ns against 0.9), where it meets at both ff sign-off corners, because at 1.1 V the first and second stages run at less overdrive. It stays with the window latency rows in signoff/pending. Every other row that holds at the sign-off corners holds at the crossings. The bleeder bench's 36.2 mA at ff_hot_low is an artefact of that bench, which sets SEL from VIN alone (class 0 at 1.1 V). With the class that the strength monitor selects there (2), its bench gives 22.7 mA, inside the 26 mA ceiling. The pass_units bench gave figures at all three points.
