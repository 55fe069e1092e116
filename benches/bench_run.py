"""Shared parts of the whole-circuit post scripts."""

import os
import re
import sys
from pathlib import Path

from measure import MeasurementError, read_vectors
from measure.events import rising_edges

NAMES = ["v(vout)", "i(vsupply)", "i(vload_sense)", "v(locked)", "v(clk)"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_VDD is not set; run this through signoff")


def parameter(name, default=None):
    """A row's parameter as signoff passes it, such as SIGNOFF_I_LOW."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        if default is None:
            sys.exit(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(text)


def load(name, extra=()):
    """The run's vectors, and the rising clock edges."""
    vectors = read_vectors(run_folder() / name, NAMES + list(extra))
    edges = rising_edges(vectors["time"], vectors["v(clk)"], supply() / 2)
    return vectors, edges


def print_cpu_time():
    """Copy ngspice's own analysis time from the run's log."""
    log = run_folder() / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = *([\d.]+)", log.read_text(errors="replace")) if log.exists() else []
    if not found:
        raise MeasurementError(f"{log}: no analysis time")
    print(f"cpu_s = {float(found[-1]):.1f}")


def figure(name, value, unit_scale=1.0, digits=2):
    print(f"{name} = {value * unit_scale:.{digits}f}")
