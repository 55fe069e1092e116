"""Tests of the waveform figures."""

import math

import numpy as np
import pytest

from measure import (
    MeasurementError,
    NotSettled,
    droop,
    overshoot,
    plateau_mean,
    recovery_band,
    recovery_time,
    ripple,
    settling_time,
)

NS = 1e-9
MV = 1e-3
STEP = 100 * NS
STOP = 1000 * NS
RAMP = 5 * NS
TAU = 50 * NS


def grid(stop=STOP, step=0.1 * NS):
    return np.arange(0.0, stop + step / 2, step)


def step_response(sign, reference=1.0, final=0.995, peak=0.150):
    """Flat at reference, a ramp to final - sign * peak, then an exponential to final."""
    t = grid()
    v = np.full_like(t, reference)
    ramp = (t > STEP) & (t < STEP + RAMP)
    v[ramp] = reference + (final - sign * peak - reference) * (t[ramp] - STEP) / RAMP
    after = t >= STEP + RAMP
    v[after] = final - sign * peak * np.exp(-(t[after] - STEP - RAMP) / TAU)
    return t, v


def pulses(t, centres, heights, width=10 * NS):
    """Sum of triangular pulses with the given centres and signed heights."""
    v = np.zeros_like(t)
    for centre, height in zip(centres, heights):
        v += height * np.clip(1 - np.abs(t - centre) / width, 0, None)
    return v


# plateau mean

def test_plateau_mean_linear_on_uneven_grid():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0, 1e-6, 400))))
    v = 0.9 + 2e5 * t
    start, stop = 123.4 * NS, 876.5 * NS
    assert plateau_mean(t, v, start, stop) == pytest.approx(0.9 + 1e5 * (start + stop), rel=1e-12)


def test_plateau_mean_weights_by_time():
    # Dense samples at 1.02 V over 100 ns and sparse ones at 0.99 V over 900 ns give
    # a sample mean near 1.017 V, so only time weighting reaches 0.993 V.
    dense = np.linspace(0, 100 * NS, 1001)
    sparse = np.linspace(101 * NS, 1000 * NS, 11)
    t = np.concatenate((dense, sparse))
    v = np.where(t <= 100 * NS, 1.02, 0.99)
    expected = (1.02 * 100.5 + 0.99 * 899.5) / 1000
    assert plateau_mean(t, v, 0.0, 1000 * NS) == pytest.approx(expected, rel=1e-9)


def test_plateau_mean_interpolates_window_ends():
    t = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    v = np.array([0.0, 10.0, 0.0, 10.0, 0.0])
    assert plateau_mean(t, v, 2.0, 38.0) == pytest.approx(196 / 36, rel=1e-12)
    assert plateau_mean(t, v, 5.0, 35.0) == pytest.approx(175 / 30, rel=1e-12)


def test_plateau_mean_of_sine_is_offset():
    t = grid()
    v = 1.0 + 5 * MV * np.sin(2 * math.pi * 20e6 * t)
    assert plateau_mean(t, v, 200 * NS, 700 * NS) == pytest.approx(1.0, abs=1e-7)


# ripple

def test_ripple_of_sine():
    t = grid()
    v = 1.0 + 5 * MV * np.sin(2 * math.pi * 20e6 * t + 0.3)
    assert ripple(t, v, 200 * NS, 700 * NS) == pytest.approx(10 * MV, rel=1e-3)


def test_ripple_ignores_outside_window():
    t = grid()
    v = 1.0 + 5 * MV * np.sin(2 * math.pi * 20e6 * t) + pulses(t, [100 * NS], [0.2])
    assert ripple(t, v, 200 * NS, 700 * NS) == pytest.approx(10 * MV, rel=1e-3)


@pytest.mark.parametrize("heights", [(30 * MV, 20 * MV), (20 * MV, 30 * MV)])
def test_ripple_takes_highest_peak(heights):
    t = grid()
    v = 1.0 + pulses(t, [300 * NS, 600 * NS, 450 * NS], [*heights, -5 * MV])
    assert ripple(t, v, 200 * NS, 700 * NS) == pytest.approx(35 * MV, rel=1e-9)


@pytest.mark.parametrize("depths", [(30 * MV, 20 * MV), (20 * MV, 30 * MV)])
def test_ripple_takes_lowest_trough(depths):
    t = grid()
    v = 1.0 + pulses(t, [300 * NS, 600 * NS, 450 * NS], [-depths[0], -depths[1], 5 * MV])
    assert ripple(t, v, 200 * NS, 700 * NS) == pytest.approx(35 * MV, rel=1e-9)


# droop and overshoot

def test_droop_of_falling_step():
    t, v = step_response(+1)
    assert droop(t, v, STEP, STOP, 1.0) == pytest.approx(0.155, rel=1e-9)
    assert overshoot(t, v, STEP, STOP, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_of_rising_step():
    t, v = step_response(-1, final=1.004)
    assert overshoot(t, v, STEP, STOP, 1.0) == pytest.approx(0.154, rel=1e-9)
    assert droop(t, v, STEP, STOP, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_droop_keeps_its_sign():
    # A rising output measured as a droop against a reference below it must come out negative.
    t, v = step_response(-1, reference=1.0, final=1.05)
    assert droop(t, v, STEP, STOP, 0.98) == pytest.approx(-0.02, rel=1e-9)
    assert overshoot(t, v, STEP, STOP, 1.02) == pytest.approx(0.18, rel=1e-9)


def test_overshoot_keeps_its_sign():
    t, v = step_response(+1)
    assert overshoot(t, v, STEP, STOP, 1.05) == pytest.approx(-0.05, rel=1e-9)


def test_droop_ignores_before_step():
    t, v = step_response(+1)
    v = v + pulses(t, [50 * NS], [-0.3])
    assert droop(t, v, STEP, STOP, 1.0) == pytest.approx(0.155, rel=1e-9)


@pytest.mark.parametrize("depths", [(0.12, 0.08), (0.08, 0.12)])
def test_droop_takes_deepest_dip(depths):
    t = grid()
    v = 1.0 - pulses(t, [300 * NS, 600 * NS], depths)
    assert droop(t, v, STEP, STOP, 1.0) == pytest.approx(0.12, rel=1e-9)


@pytest.mark.parametrize("heights", [(0.12, 0.08), (0.08, 0.12)])
def test_overshoot_takes_highest_peak(heights):
    t = grid()
    v = 1.0 + pulses(t, [300 * NS, 600 * NS], heights)
    assert overshoot(t, v, STEP, STOP, 1.0) == pytest.approx(0.12, rel=1e-9)


# recovery and settling

@pytest.mark.parametrize("sign", [+1, -1])
def test_recovery_of_exponential(sign):
    t, v = step_response(sign)
    band = 10 * MV
    expected = RAMP + TAU * math.log(0.150 / band)
    assert recovery_time(t, v, STEP, STOP, 0.995, band) == pytest.approx(expected, rel=1e-3)


def test_recovery_scales_with_band():
    t, v = step_response(+1)
    narrow = recovery_time(t, v, STEP, STOP, 0.995, 10 * MV)
    wide = recovery_time(t, v, STEP, STOP, 0.995, 25 * MV)
    assert narrow - wide == pytest.approx(TAU * math.log(2.5), rel=1e-3)


def test_recovery_counts_from_step():
    t, v = step_response(+1)
    late = np.interp(t - 50 * NS, t, v, left=1.0)
    expected = RAMP + TAU * math.log(0.150 / (10 * MV))
    assert recovery_time(t, late, STEP + 50 * NS, STOP, 0.995, 10 * MV) == pytest.approx(
        expected, rel=1e-3
    )


def test_recovery_is_zero_when_never_outside():
    t = grid()
    v = 1.0 + 2 * MV * np.sin(2 * math.pi * 20e6 * t)
    assert recovery_time(t, v, STEP, STOP, 1.0, 10 * MV) == 0.0


@pytest.mark.parametrize("heights", [(0.1, -0.03), (0.03, -0.1), (-0.1, 0.03), (-0.03, 0.1)])
def test_recovery_takes_last_exit(heights):
    # Two excursions of unequal size and either sign. Every order must give the exit of
    # the second one, at 600 ns + 10 ns * (1 - band / height).
    t = grid()
    v = 1.0 + pulses(t, [300 * NS, 600 * NS], heights)
    band = 10 * MV
    expected = 600 * NS + 10 * NS * (1 - band / abs(heights[1])) - STEP
    assert recovery_time(t, v, STEP, STOP, 1.0, band) == pytest.approx(expected, rel=1e-6)


def test_recovery_not_settled_carries_window():
    t, v = step_response(+1)
    stop = 200 * NS
    with pytest.raises(NotSettled) as caught:
        recovery_time(t, v, STEP, stop, 0.995, 10 * MV)
    assert caught.value.window == pytest.approx(stop - STEP)
    assert isinstance(caught.value, MeasurementError)


def test_recovery_not_settled_when_outside_only_at_stop():
    t = grid()
    v = 1.0 + pulses(t, [STOP], [0.05])
    with pytest.raises(NotSettled):
        recovery_time(t, v, STEP, STOP, 1.0, 10 * MV)


def test_settling_of_wakeup():
    t = grid()
    enable = 500 * NS
    v = np.where(t < enable, 0.0, 1.0 - np.exp(-(t - enable) / (80 * NS)))
    expected = 80 * NS * math.log(1.0 / (20 * MV))
    assert settling_time(t, v, enable, STOP, 1.0, 20 * MV) == pytest.approx(expected, rel=1e-3)


def test_settling_not_settled():
    t = grid()
    enable = 500 * NS
    v = np.where(t < enable, 0.0, 1.0 - np.exp(-(t - enable) / (300 * NS)))
    with pytest.raises(NotSettled) as caught:
        settling_time(t, v, enable, STOP, 1.0, 20 * MV)
    assert caught.value.window == pytest.approx(STOP - enable)


# recovery band

@pytest.mark.parametrize(
    "load, band",
    [
        (0.5e-3, 25 * MV),
        (20e-3, 10 * MV),
        (10.25e-3, 17.5 * MV),
        (5e-3, (25 - 15 * 4.5 / 19.5) * MV),
    ],
)
def test_recovery_band(load, band):
    assert recovery_band(load) == pytest.approx(band, rel=1e-12)


@pytest.mark.parametrize("load", [0.4e-3, 21e-3, 0.5, 0.0, -5e-3, math.nan, math.inf, "5 mA", None])
def test_recovery_band_rejects(load):
    with pytest.raises(MeasurementError):
        recovery_band(load)


# input checks

def figure_calls():
    return [
        lambda t, v, a, b: plateau_mean(t, v, a, b),
        lambda t, v, a, b: ripple(t, v, a, b),
        lambda t, v, a, b: droop(t, v, a, b, 1.0),
        lambda t, v, a, b: overshoot(t, v, a, b, 1.0),
        lambda t, v, a, b: recovery_time(t, v, a, b, 1.0, 10 * MV),
        lambda t, v, a, b: settling_time(t, v, a, b, 1.0, 10 * MV),
    ]


FIGURES = ["plateau_mean", "ripple", "droop", "overshoot", "recovery_time", "settling_time"]


def bad_inputs():
    t = grid()
    v = np.ones_like(t)
    nan_v = v.copy()
    nan_v[5000] = math.nan
    inf_t = t.copy()
    inf_t[-1] = math.inf
    backwards = t.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    repeated = t.copy()
    repeated[11] = repeated[10]
    return {
        "start after stop": (t, v, 600 * NS, 500 * NS),
        "start equals stop": (t, v, 500 * NS, 500 * NS),
        "start before data": (t, v, -1 * NS, 500 * NS),
        "stop after data": (t, v, 500 * NS, 1001 * NS),
        "too few samples": (t, v, 500.01 * NS, 500.15 * NS),
        "nan value": (t, nan_v, 100 * NS, 900 * NS),
        "inf time": (inf_t, v, 100 * NS, 900 * NS),
        "time backwards": (backwards, v, 100 * NS, 900 * NS),
        "time repeated": (repeated, v, 100 * NS, 900 * NS),
        "lengths differ": (t, v[:-1], 100 * NS, 900 * NS),
        "two-dimensional": (t.reshape(1, -1), v.reshape(1, -1), 100 * NS, 900 * NS),
        "nan start": (t, v, math.nan, 900 * NS),
        "empty": (np.array([]), np.array([]), 100 * NS, 900 * NS),
        "text values": (t, ["1.0"] * (t.size - 1) + ["one"], 100 * NS, 900 * NS),
        "none values": (t, None, 100 * NS, 900 * NS),
    }


@pytest.mark.parametrize("case", list(bad_inputs()))
@pytest.mark.parametrize("figure", range(len(FIGURES)), ids=FIGURES)
def test_rejects_bad_input(figure, case):
    with pytest.raises(MeasurementError):
        figure_calls()[figure](*bad_inputs()[case])


@pytest.mark.parametrize(
    "call",
    [
        lambda t, v: droop(t, v, STEP, STOP, math.nan),
        lambda t, v: overshoot(t, v, STEP, STOP, math.inf),
        lambda t, v: recovery_time(t, v, STEP, STOP, math.nan, 10 * MV),
        lambda t, v: recovery_time(t, v, STEP, STOP, 1.0, 0.0),
        lambda t, v: recovery_time(t, v, STEP, STOP, 1.0, -10 * MV),
        lambda t, v: settling_time(t, v, STEP, STOP, 1.0, math.nan),
    ],
    ids=["droop nan", "overshoot inf", "final nan", "band zero", "band negative", "band nan"],
)
def test_rejects_bad_level(call):
    t, v = step_response(+1)
    with pytest.raises(MeasurementError):
        call(t, v)
