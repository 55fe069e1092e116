#!/usr/bin/env python3
"""steady: figures of the three load plateaus."""

import numpy as np

from bench_run import figure, load, print_cpu_time, supply
from measure import plateau_mean, ripple
from measure.events import clocks_to_lock, clocks_unlocked

# plateau loads and end times, from benches/steady.sp
PLATEAUS = {"light": (0.5e-3, 1.005e-6), "middle": (5e-3, 1.705e-6), "heavy": (20e-3, 2.705e-6)}
ENABLE = 100e-9
MEAN_WINDOW = 300e-9
RIPPLE_WINDOW = 500e-9


def main():
    vectors, edges = load("steady.txt")
    time, vout = vectors["time"], vectors["v(vout)"]

    # plateau means and ripple
    means = {}
    for name, (current, end) in PLATEAUS.items():
        means[name] = plateau_mean(time, vout, end - MEAN_WINDOW, end)
        figure(f"mean_{name}_v", means[name], digits=5)
        figure(f"unlocked_{name}", clocks_unlocked(edges, time, vectors["v(locked)"], supply() / 2, end - RIPPLE_WINDOW, end), digits=0)
    light_end, heavy_end = PLATEAUS["light"][1], PLATEAUS["heavy"][1]

    # clocks from enable and from each step to lock
    starts = {"light": ENABLE, "middle": PLATEAUS["light"][1], "heavy": PLATEAUS["middle"][1]}
    for name, start in starts.items():
        count = clocks_to_lock(edges, time, vectors["v(locked)"], supply() / 2, start, PLATEAUS[name][1])
        figure(f"lock_clocks_{name}", -1 if count is None else count, digits=0)
    figure("ripple_light_mv", ripple(time, vout, light_end - RIPPLE_WINDOW, light_end), 1e3)
    figure("ripple_heavy_mv", ripple(time, vout, heavy_end - RIPPLE_WINDOW, heavy_end), 1e3)

    # regulation
    figure("vout_error_mv", abs(means["middle"] - 1.0), 1e3)
    figure("load_reg_mv", max(means.values()) - min(means.values()), 1e3)

    # quiescent current at the light plateau, controller excluded
    start = light_end - MEAN_WINDOW
    supply_current = plateau_mean(time, -vectors["i(vsupply)"], start, light_end)
    load_current = plateau_mean(time, vectors["i(vload_sense)"], start, light_end)
    figure("iq_ua", supply_current - load_current, 1e6, 1)
    print_cpu_time()


if __name__ == "__main__":
    main()
