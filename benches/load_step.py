#!/usr/bin/env python3
"""load_step: droop, overshoot and recovery of a step and its return."""

from bench_run import figure, load, parameter, print_cpu_time, supply
from measure import NotSettled, droop, overshoot, plateau_mean, recovery_band, recovery_time
from measure.events import clocks_to_lock

# step times and run end, from benches/load_step.sp
FIRST_STEP = 0.805e-6
SECOND_STEP = 1.905e-6
END = 3.025e-6
MEAN_WINDOW = 300e-9


def main():
    low, high, phase = parameter("i_low"), parameter("i_high"), parameter("phase", 0.0)
    vectors, edges = load("load_step.txt")
    time, vout = vectors["time"], vectors["v(vout)"]

    # the step to i_high and the return to i_low
    steps = [(FIRST_STEP + phase, SECOND_STEP + phase, high), (SECOND_STEP + phase, END, low)]
    first_mean = plateau_mean(time, vout, steps[0][0] - MEAN_WINDOW, steps[0][0])
    droops, overshoots, recoveries = [], [], []
    for index, (start, stop, final_load) in enumerate(steps, 1):
        before = plateau_mean(time, vout, start - MEAN_WINDOW, start)
        final = plateau_mean(time, vout, stop - MEAN_WINDOW, stop)
        band = recovery_band(final_load)
        try:
            recovery = recovery_time(time, vout, start, stop, final, band)
        except NotSettled as error:
            print(f"step {index} does not settle within {band * 1e3:.1f} mV of {final:.4f} V; its window is a lower bound")
            recovery = error.window
        recoveries.append(recovery)
        # A release can also throw V_OUT below its mean and a rise above it, so both
        # excursions count after either step.
        droops.append(droop(time, vout, start, stop, before))
        overshoots.append(overshoot(time, vout, start, stop, before))
        figure(f"droop_step{index}_mv", droops[-1], 1e3)
        figure(f"overshoot_step{index}_mv", overshoots[-1], 1e3)
        count = clocks_to_lock(edges, time, vectors["v(locked)"], supply() / 2, start, stop)
        figure(f"lock_clocks_step{index}", -1 if count is None else count, digits=0)
        figure(f"mean_after_step{index}_v", final, digits=5)

    # The return to i_low must come back to the mean held there before, so a step
    # that leaves the loop crawling cannot pass on a mean taken too early.
    figure("return_error_mv", abs(final - first_mean), 1e3)

    # worst of both steps
    figure("droop_mv", max(droops), 1e3)
    figure("overshoot_mv", max(overshoots), 1e3)
    figure("recovery_ns", max(recoveries), 1e9, 1)
    print_cpu_time()


if __name__ == "__main__":
    main()
