#!/usr/bin/env python3
"""wakeup: settling after enable, and the power-down input current."""

from bench_run import figure, load, print_cpu_time, supply
from measure import NotSettled, plateau_mean, settling_time
from measure.events import clocks_to_lock

# enable and run end, from benches/wakeup.sp
ENABLE = 300e-9
END = 1.45e-6
MEAN_WINDOW = 300e-9
BAND = 20e-3


def main():
    vectors, edges = load("wakeup.txt", ["v(en)"])
    time, vout = vectors["time"], vectors["v(vout)"]

    # power-down current over the 200 ns before enable
    figure("pd_current_ua", plateau_mean(time, -vectors["i(vsupply)"], ENABLE - 200e-9, ENABLE), 1e6, 3)

    # settling from enable
    final = plateau_mean(time, vout, END - MEAN_WINDOW, END)
    try:
        settle = settling_time(time, vout, ENABLE, END, final, BAND)
    except NotSettled as error:
        print(f"V_OUT does not settle within {BAND * 1e3:.0f} mV of {final:.4f} V; its window is a lower bound")
        settle = error.window
    figure("wakeup_ns", settle, 1e9, 1)
    figure("mean_final_v", final, digits=5)
    count = clocks_to_lock(edges, time, vectors["v(locked)"], supply() / 2, ENABLE, END)
    figure("lock_clocks", -1 if count is None else count, digits=0)
    print_cpu_time()


if __name__ == "__main__":
    main()
