"""Waveform figures."""

import math

import numpy as np

from .errors import MeasurementError, NotSettled

MIN_SAMPLES = 3

LIGHT_LOAD = 0.5e-3
HEAVY_LOAD = 20e-3
LIGHT_BAND = 25e-3
HEAVY_BAND = 10e-3


def plateau_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], by the trapezoid rule."""
    time, value = _window(t, v, start, stop)
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (stop - start))


def ripple(t, v, start, stop):
    """Peak-to-peak v over [start, stop]."""
    _, value = _window(t, v, start, stop)
    return float(np.max(value) - np.min(value))


def droop(t, v, step_time, stop, reference):
    """Reference less the lowest v after the step, positive when v falls."""
    reference = _finite("reference", reference)
    _, value = _window(t, v, step_time, stop)
    return float(reference - np.min(value))


def overshoot(t, v, step_time, stop, reference):
    """Highest v after the step less the reference, positive when v rises."""
    reference = _finite("reference", reference)
    _, value = _window(t, v, step_time, stop)
    return float(np.max(value) - reference)


def recovery_time(t, v, step_time, stop, final, band):
    """Time from the step until v stays within final +- band up to stop.

    Raises NotSettled, carrying the window length, when v is outside the
    band at stop.
    """
    final = _finite("final", final)
    band = _finite("band", band)
    if band <= 0:
        raise MeasurementError(f"band must be positive, got {band}")
    time, value = _window(t, v, step_time, stop)
    error = np.abs(value - final)
    outside = np.flatnonzero(error > band)

    # find the last exit from the band
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(value) - 1:
        raise NotSettled(stop - step_time)
    edge = final + band if value[last] > final else final - band
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    return float(exit_time - step_time)


def settling_time(t, v, enable_time, stop, final, band):
    """Time from enable until v stays within final +- band up to stop.

    Raises NotSettled, carrying the window length, when v is outside the
    band at stop.
    """
    return recovery_time(t, v, enable_time, stop, final, band)


def recovery_band(final_load):
    """Recovery band in V for a final load in A, 25 mV at 0.5 mA to 10 mV at 20 mA."""
    final_load = _finite("final_load", final_load)
    if not LIGHT_LOAD <= final_load <= HEAVY_LOAD:
        raise MeasurementError(
            f"final load {final_load:g} A is outside {LIGHT_LOAD:g} to {HEAVY_LOAD:g} A"
        )
    fraction = (final_load - LIGHT_LOAD) / (HEAVY_LOAD - LIGHT_LOAD)
    return LIGHT_BAND + fraction * (HEAVY_BAND - LIGHT_BAND)


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} must be finite, got {value}")
    return value


def _window(t, v, start, stop):
    """Samples of v in [start, stop], with values interpolated at both ends."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("time and value must be numeric arrays") from None
    start = _finite("start", start)
    stop = _finite("stop", stop)

    # check the waveform
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(
            f"time and value must be 1-D of one length, got {t.shape} and {v.shape}"
        )
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a NaN or inf")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must strictly increase")

    # check the window
    if not start < stop:
        raise MeasurementError(f"window start {start:g} s is not before its stop {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is outside the data, {t[0]:g} to {t[-1]:g} s"
        )
    inside = (t > start) & (t < stop)
    count = int(np.count_nonzero((t >= start) & (t <= stop)))
    if count < MIN_SAMPLES:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s holds {count} samples, at least {MIN_SAMPLES} needed"
        )

    # clip with interpolated ends
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return time, value
