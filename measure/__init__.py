"""Waveform measurements for the patrol-rail benches."""

from .errors import MeasurementError, NotSettled
from .figures import (
    droop,
    overshoot,
    plateau_mean,
    recovery_band,
    recovery_time,
    ripple,
    settling_time,
)
from .vectors import read_vectors

__all__ = [
    "MeasurementError",
    "NotSettled",
    "droop",
    "overshoot",
    "plateau_mean",
    "read_vectors",
    "recovery_band",
    "recovery_time",
    "ripple",
    "settling_time",
]
