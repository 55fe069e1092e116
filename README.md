# patrol-rail

patrol-rail is an output-capacitor-free digital LDO hard macro for IHP SG13G2. It takes a 1.1 to 1.32 V input (VIN) and holds V_OUT at 1.000 V for a power-gated logic block that wakes with a 0.5 to 20 mA load. The only decoupling is 50 pF of cap_cmim inside the macro.

Three loops share the output node. An asynchronous window detector drives PMOS segments on a droop and latches NMOS bleeder segments on an overshoot within about a nanosecond. A clocked coarse loop estimates the load from the droop, since a PMOS array in triode carries a current proportional to its drop, and jumps the coarse code to the present code times (V_DO + V_droop)/V_DO in a few clocks. Gain halving and a shift-register fine loop then hold V_OUT with fine units of 1/60 of a coarse unit. A strength monitor reads the pass devices' strength at wake-up, and the controller sizes every async and bleeder segment from it.

```
VIN ──┬────────────┬────────────┬──────────────────────────────┐
      │            │            │                              │
  coarse array  fine array   async array                   comparator
  64 units      64 units     segments 1, 2 follow,         bias (VREF
  COARSE_ON     FINE_ON      3 latched; DROOP, HOLDA, SEL   replicas)
      │            │            │                              │
VOUT ─┴────────────┴────────────┴─────┬──────────┬──── bleeder, latched ── VSS
      │                               │          │     RISE, CLRB, SEL
   50 pF cap_cmim               rppd ladder (drawn)
                                taps ──> quantizer, 7 LTTC ───── DT[6:0] ───┐
                                taps ──> window detector ── DROOP/RISE[3:1] ─┤
                                FB ───> StrongARM lock comparator ── UP ────┤
                  strength monitor (ENS) ── STR[1:0] ───────────────────────┤
                                                                             v
CLK 50 MHz, RST_N, EN, RANGE[1:0], START[5:0] ─────────────────────> controller (SystemVerilog)
            COARSE_ON[63:0] FINE_ON[63:0] HOLDA[3:1] CLRB[3:1] SEL[2:0] ENA ENW ENS
```

## Results

The figures below come from the last sign-off run of 23 December 2026 (`signoff run signoff/patrol_rail.toml` in the work tree, 8 cores), with damped trapezoidal integration (xmu = 0.4) in the whole-circuit decks, in ngspice 45 with the kit's PSP models. Every cell is simulated from its schematic except the quantizer and its ladder, which are simulated from the netlist extracted from the drawn layout. Each row gives the worst corner. "No figure" means that some runs stopped with "timestep too small", and such a row is a miss. Every miss stands in signoff/pending with its reason.

| row | limit | figure | where |
|---|---|---|---|
| regulation_tt | at most 20 mV | no figure (steady stopped), missed | tt |
| regulation | at most 20 mV | 3.1 mV where measured; no figure at tt and ss_hot, missed | ff_cold |
| ripple_light | at most 40 mV | 241.7 mV, missed: V_OUT leaves regulation at constant 0.5 mA | ff_cold |
| ripple_heavy | at most 10 mV | 22.5 mV, missed | ss_cold |
| load_regulation | at most 20 mV | 6.65 mV where measured; no figure at tt and ss_hot, missed | ss_cold |
| quiescent | at most 300 uA | no figure (steady stopped), missed | tt |
| droop | at most 200 mV | 258.5 mV after the return from 20 to 0.5 mA at ff_cold (182.5 mV on the step up), missed; 11 of 20 runs no figure | ff_cold |
| overshoot | at most 200 mV | 177.0 mV where measured; 11 of 20 runs no figure | ff_cold |
| recovery | at most 1000 ns | 800.4 ns where measured; 11 of 20 runs no figure | ff_cold, 0.5 to 20 mA |
| recovery_tt (stretch) | at most 600 ns | no figure (two of four tt runs stopped) | tt, 0.5 to 20 mA |
| wakeup | at most 1000 ns | 563.3 ns | ff_cold |
| pd_current (stretch) | at most 2 uA | 4.91 uA, missed | ff_hot |
| bleeder_sink | at least 20 mA | 22.2 mA | ff_hot |
| bleeder_delay | at most 3 ns | 2.05 ns | ss_hot |
| quantizer_center | at most 15 mV | 3.35 mV (extracted) | ss_hot |
| quantizer_center_mismatch | at most 15 mV | 13.1 mV (extracted) | tt, 30 samples |
| quantizer_order_mismatch | at least 5 mV | 15.3 mV (extracted) | tt, 30 samples |
| lock_offset | at most 10 mV | 0.80 mV | ff_cold |
| lock_offset_mismatch | at most 10 mV | 4.83 mV | tt, 30 samples |
| model_droop, logic_bench, flow_* | | not built | |

The drawn quantizer's own configuration (signoff/quantizer.toml) passes in the run of the same day: DRC, LVS, and a centre error within 15 mV at tt, ss_cold and ff_hot on the extracted netlist. doc/quantizer_layout.png shows the layout (44051 um2).

The project adds rows of its own from the design reviews:

| row | limit | figure | where |
|---|---|---|---|
| async_droop | at most 200 mV | 216.4 mV, missed | ss_hot, code frozen |
| async_overshoot | at most 200 mV | 169.4 mV | ff_cold, code frozen |
| bleeder_full | at most 3 ns | 2.08 ns | ss_hot |
| small_release | at most 10 mV | 23.81 mV, missed | ss_hot, 20 to 14 mA |
| segment_strength | within 20% | -10.0% | ff_hot |
| async_sink | at least 22 mA | 22.9 mA | ss_hot |
| async_first, bleed_first | at most 3.5 and 1.2 mA | 3.28 and 1.17 mA | ss_cold, ff_cold |
| bleed_strongest | at most 26 mA | 24.5 mA | ff_cold |
| strength_settle | at most 180 ns | 67.1 ns | ss_hot |
| async_latency | at most 0.25 ns | 0.222 ns | ss_hot |
| window_latency_tt | at most 0.6 ns | 0.917 ns, missed | tt |
| window_latency | at most 0.9 ns | 1.389 ns, missed | ss_cold |
| window_threshold | at most 15 mV | 8.78 mV | ff_hot |
| window_threshold_mismatch | at most 15 mV | no figure (two samples stopped), missed | tt, 30 samples |
| window_rise_latency | at most 2 ns | 1.86 ns | ss_hot |

CPU time: in that run a complete whole-circuit run took up to 8.9 CPU-minutes (load_step), 8.6 (steady) and 6.0 (wakeup) against the 5 CPU-minutes planned, and the sign-off run of the macro took 221 CPU-minutes and 28 minutes of wall time. The last CI run before damping took 250.7 CPU-minutes against the 200 planned; the CI run of this commit prints its own total in its last lines.

The earlier figures of the same day came from undamped trapezoidal integration, which the design notes (section Trapezoidal ringing and the timestep stops) show to be wrong by up to 205 mV at ff_cold.

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply | 1.10 to 1.32 V input, also the controller's supply |
| VSS | supply | ground |
| VOUT | output | regulated 1.000 V, 0.5 to 20 mA |
| VREF | input | 0.500 V reference, gates only, filtered by 2 pF inside the macro |
| CLK | input | 50 MHz clock at VIN levels |
| RST_N | input | asynchronous active-low reset of the controller, released synchronously |
| EN | input | high to regulate, low for power-down |
| RANGE[1:0] | static input | dropout entry V_DO = 0.10, 0.17, 0.25 or 0.32 V. Set it to the lowest entry not below VIN - 1.0 V (0 at 1.10 V, 1 above 1.10 to 1.17 V, 2 above 1.17 to 1.25 V, 3 above 1.25 to 1.32 V). VIN must stay within the span that this rule maps to the chosen entry, because the async and bleeder segments are sized from RANGE at each wake-up, and the coarse loop's estimates take V_DO from it |
| START[5:0] | static input | coarse code loaded at wake-up, in coarse units (one unit is about 1 mA at tt) |

The analog macro (cells/patrol_rail.sp) and the controller (cells/controller.sp, which wraps the SystemVerilog in rtl/ for d_cosim) meet at COARSE_ON[63:0], FINE_ON[63:0], HOLDA[3:1], CLRB[3:1], SEL[2:0], ENA, ENW and ENS from the controller, and DT[6:0], DROOP[3:1], RISE[3:1], ASYNC[3:1], BLEED[3:1], STR[1:0] and UP from the macro. benches/regulator.sp connects the two with the bench's pin drivers.

After enable, the controller raises ENA and ENS, loads START, captures STR and DT on the falling edge 190 ns after ENA, loads SEL = RANGE + STR0 + STR1 and starts the coarse loop at the eleventh edge. The windows, async array and bleeder are armed (ENW) at the first coarse-loop clock that reads V_OUT inside the quantizer's range, and stay armed until power-down. After an estimate from the quantizer alone, the coarse loop holds the code for two settling clocks before it reads the quantizer again.

## Getting started

You need the tools on this machine: ngspice 45 with its vlnggen script, Verilator, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up Python once and run the main job, the whole circuit's 0.5 to 20 mA step and back at typical:

```
python3 -m venv .venv && . .venv/bin/activate && pip install -r requirements.txt
make demo
```

It builds the controller and the quantizer's layout, runs the step, and writes build/demo/load_step_tt.png with V_OUT, the load and the number of coarse and fine units on, whatever the rows say. The run takes about 9 CPU-minutes.

The test command, which CI runs through .ci/run, is:

```
make test
```

It builds the controller from source and the quantizer's GDS from scripts/draw_quantizer.py, runs the controller's Icarus tests and an ngspice smoke deck, runs pytest, runs `signoff run` whole on each configuration in signoff/, and prints signoff/pending. .ci/run also prints the CPU and wall time of the whole job.

Two more targets run outside CI and are recorded in doc/design_notes.md: `make review-runs` (the whole-circuit load steps of the design review at four clock phases, about 14 runs) and `make crossings` (each block's bench at the range crossings, benches/crossings.toml).

While you design, run one bench at one corner into a folder of your own:

```
signoff sim signoff/patrol_rail.toml quantizer --corner tt --out build/sim
```

## Layout of the project

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a file, leaf cells and the levels above them |
| rtl | the controller, its tables and the d_cosim wrapper |
| benches | ngspice decks and the post scripts of the whole-circuit benches |
| measure | the Python waveform measurements that the post scripts call |
| tests | pytest cases, Icarus tests (tests/rtl), test inputs (tests/cases) and planted faults (tests/faults) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| scripts | generators and plotting |
| doc | design notes and the design review |

cells/coarse_array.sp, cells/fine_array.sp and benches/frozen_code.sp are generated by scripts/make_arrays.py. The controller's weight tables are written by scripts/segment_weights.py, and the quantizer's lower tap caps by scripts/tap_caps.py from the extracted layout.

## Not yet built

The real-number model, the logic bench around it, the controller's pass through the stock OpenROAD flow, the datasheet, and the planted faults in the logic and the one that must move a figure of the model are not built yet. Each stands in signoff/pending, beside the rows that are not met. doc/design_review.rst says which run covers each review finding, and doc/design_notes.md keeps the design failures and each attempt at a missed limit.
