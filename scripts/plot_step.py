#!/usr/bin/env python3
"""Plot V_OUT, the load and the codes of a load_step run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import read_vectors  # noqa: E402

NAMES = ["v(vout)", "i(vload_sense)", "coarse_units", "fine_units"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vectors", help="load_step.txt of one run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="0.5 to 20 mA and back, tt, schematic")
    arguments = parser.parse_args()

    # read the run
    print(f"plot_step: reading {arguments.vectors}")
    vectors = read_vectors(arguments.vectors, NAMES)
    time = vectors["time"] * 1e6

    # draw output, load and codes
    figure, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    axes[0].plot(time, vectors["v(vout)"], linewidth=0.8)
    axes[0].set_ylabel("V_OUT (V)")
    axes[0].set_ylim(0.7, 1.3)
    axes[1].plot(time, vectors["i(vload_sense)"] * 1e3, linewidth=0.8, color="tab:orange")
    axes[1].set_ylabel("load (mA)")
    axes[2].step(time, vectors["coarse_units"], where="post", linewidth=0.8, label="coarse units on")
    axes[2].step(time, vectors["fine_units"], where="post", linewidth=0.8, label="fine units on")
    axes[2].set_ylabel("units")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    print(f"plot_step: wrote {arguments.png}")


if __name__ == "__main__":
    main()
