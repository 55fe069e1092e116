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

Every figure below comes from ngspice 45 on the schematic, with the kit's PSP models, junction areas from the kit's defaults and the estimated wire loads that the cells carry. Nothing is drawn or extracted yet. The figures are from one full `signoff run signoff/patrol_rail.toml` on 8 cores, before two later changes (the chatter lockout in the controller and the lock comparator's wider ramp), which the CI run repeats. The worst corner is named where a row runs at several.

| row | limit | figure | where | bench | CPU s at tt |
|---|---|---|---|---|---|
| regulation_tt | at most 20 mV | 0.43 mV | tt | steady | 450 |
| regulation | at most 20 mV | 4.71 mV | ff_hot | steady | |
| ripple_light | at most 40 mV | 31.4 mV | ff_cold | steady | |
| ripple_heavy | at most 10 mV | 11.2 mV, missed | ss_hot | steady | |
| load_regulation | at most 20 mV | 7.74 mV | ff_hot | steady | |
| quiescent | at most 300 uA | 196 uA | tt | steady | |
| droop | at most 200 mV | 217 mV at tt, 249 mV at ss_cold, 562 mV at ff_cold, missed | 0.5 to 20 mA (tt), 0.5 to 2 mA (ff) | load_step | 500 |
| overshoot | at most 200 mV | 194 mV at tt, 299 mV at ff_hot, missed | 20 to 0.5 mA | load_step | |
| recovery | at most 1000 ns | 309 ns at tt, 303 ns at ss_cold, not settled at ff | 0.5 to 2 mA | load_step | |
| recovery_tt (stretch) | at most 600 ns | 309 ns | tt, 0.5 to 2 mA | load_step | |
| wakeup | at most 1000 ns | 366 ns | ss_hot | wakeup | 605 |
| pd_current (stretch) | at most 2 uA | 4.76 uA, missed | ff_hot | wakeup | |
| bleeder_sink | at least 20 mA | 23.4 mA | ss_hot | bleeder | 39 |
| bleeder_delay | at most 3 ns | 4.19 ns, missed | ss_cold | bleeder | |
| quantizer_center | at most 15 mV | 3.56 mV | ss_hot | quantizer | about 6 |
| quantizer_center_mismatch | at most 15 mV | 11.6 mV | tt, 30 samples | quantizer | |
| quantizer_order_mismatch | at least 5 mV | 15.8 mV | tt, 30 samples | quantizer | |
| lock_offset | at most 10 mV | 1.0 mV | ff_hot | lock_comparator | about 20 |
| lock_offset_mismatch | at most 10 mV | 4.83 mV | tt, 30 samples | lock_comparator | |
| model_droop, logic_bench, flow_* | | not built | | | |

The project adds rows of its own from the design reviews:

| row | limit | figure | where | bench |
|---|---|---|---|---|
| async_droop | at most 200 mV | 257 to 425 mV, missed | ss_cold, ss_hot, ff_cold | async_block |
| bleeder_full | at most 3 ns | 2.61 ns | ss_hot | bleeder |
| droop_phase | at most 200 mV | 217 to 224 mV, missed | tt, step 5, 10 and 15 ns after an edge | load_step |
| small_release | at most 10 mV | 0.01 mV | ss_hot, 20 to 14 mA | load_step |

Five of the twenty load_step runs of the full run gave no figure: two stopped with "timestep too small" and three at the ff corners ran past their 40-minute limit while V_OUT oscillated. Every miss stands in signoff/pending with its reason. The plan budgets 5 CPU-minutes for a whole-circuit run. At tt the runs take 7.5 to 10 CPU-minutes, and at the ff corners, where the loop oscillates, up to 34.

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
| RANGE[1:0] | static input | dropout entry V_DO = 0.10, 0.17, 0.25 or 0.32 V. Set it to the lowest entry not below VIN - 1.0 V |
| START[5:0] | static input | coarse code loaded at wake-up, in coarse units (one unit is about 1 mA at tt) |

The analog macro (cells/patrol_rail.sp) and the controller (cells/controller.sp, which wraps the SystemVerilog in rtl/ for d_cosim) meet at COARSE_ON[63:0], FINE_ON[63:0], HOLDA[3:1], CLRB[3:1], SEL[2:0], ENA, ENW and ENS from the controller, and DT[6:0], DROOP[3:1], RISE[3:1], ASYNC[3:1], BLEED[3:1], STR[1:0] and UP from the macro. benches/regulator.sp connects the two with the bench's pin drivers.

After enable, the controller raises ENA and ENS, loads START, captures STR and DT on the falling edge 190 ns after ENA, loads SEL = RANGE + STR0 + STR1 and starts the coarse loop at the eleventh edge. The windows, async array and bleeder are armed (ENW) at the first lock and stay armed until power-down.

## Getting started

You need the tools on this machine: ngspice 45 with its vlnggen script, Verilator, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Set up Python once and run the main job, the whole circuit's 0.5 to 20 mA step and back at typical:

```
python3 -m venv .venv && . .venv/bin/activate && pip install -r requirements.txt
make demo
```

It builds the controller and the quantizer's layout, runs the step, and writes build/demo/load_step_tt.png with V_OUT, the load and the number of coarse and fine units on, whatever the rows say. The run takes about 13 CPU-minutes.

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
