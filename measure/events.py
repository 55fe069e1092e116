"""Clock and lock events."""

import numpy as np

from .errors import MeasurementError


def rising_edges(t, v, threshold):
    """Times at which v crosses threshold upwards, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"time and value must be 1-D of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must strictly increase")

    # interpolate each upward crossing
    below = v[:-1] < threshold
    above = v[1:] >= threshold
    index = np.flatnonzero(below & above)
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clocks_to_lock(clock_edges, lock_t, lock_v, threshold, start, stop):
    """Clock edges in (start, stop] before the lock flag is first high at an edge.

    Returns None when the flag is never high at an edge of the window.
    """
    _check_flag(lock_t, lock_v, start, stop)
    edges = _edges_in(clock_edges, start, stop)
    flag = np.interp(edges, lock_t, lock_v) >= threshold
    if not np.any(flag):
        return None
    return int(np.argmax(flag))


def clocks_unlocked(clock_edges, lock_t, lock_v, threshold, start, stop):
    """Clock edges in (start, stop] at which the lock flag is low."""
    _check_flag(lock_t, lock_v, start, stop)
    edges = _edges_in(clock_edges, start, stop)
    return int(np.count_nonzero(np.interp(edges, lock_t, lock_v) < threshold))


def _edges_in(clock_edges, start, stop):
    clock_edges = np.asarray(clock_edges, dtype=float)
    if not start < stop:
        raise MeasurementError(f"window start {start:g} s is not before its stop {stop:g} s")
    edges = clock_edges[(clock_edges > start) & (clock_edges <= stop)]
    if edges.size == 0:
        raise MeasurementError(f"no clock edge in {start:g} to {stop:g} s")
    return edges


def _check_flag(lock_t, lock_v, start, stop):
    lock_t = np.asarray(lock_t, dtype=float)
    lock_v = np.asarray(lock_v, dtype=float)
    if lock_t.ndim != 1 or lock_t.shape != lock_v.shape or lock_t.size < 2:
        raise MeasurementError(f"lock flag time and value must be 1-D of one length, got {lock_t.shape} and {lock_v.shape}")
    if not (np.all(np.isfinite(lock_t)) and np.all(np.isfinite(lock_v))):
        raise MeasurementError("lock flag holds a NaN or inf")
    if start < lock_t[0] or stop > lock_t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the lock flag's data")
