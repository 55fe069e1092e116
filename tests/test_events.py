"""Clock and lock events."""

import numpy as np
import pytest

from measure import MeasurementError
from measure.events import clocks_to_lock, clocks_unlocked, rising_edges

PERIOD = 20e-9


def square_clock(stop, rise=0.1e-9):
    """A 50 MHz clock of 1.2 V with its first rising edge at 5 ns."""
    times, values = [0.0], [0.0]
    edge = 5e-9
    while edge + PERIOD / 2 < stop:
        times += [edge, edge + rise, edge + PERIOD / 2, edge + PERIOD / 2 + rise]
        values += [0.0, 1.2, 1.2, 0.0]
        edge += PERIOD
    return np.array(times), np.array(values)


def test_rising_edges_are_interpolated_at_threshold():
    t, v = square_clock(100e-9)
    edges = rising_edges(t, v, 0.6)
    print("edges", edges)
    assert edges == pytest.approx(5.05e-9 + PERIOD * np.arange(5), abs=1e-13)


def test_falling_edges_are_not_counted():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([1.2, 0.0, 0.0, 1.2])
    assert rising_edges(t, v, 0.6) == pytest.approx([2.5e-9])


def test_clocks_to_lock_counts_edges_before_the_flag():
    t, v = square_clock(400e-9)
    edges = rising_edges(t, v, 0.6)
    lock_t = np.array([0.0, 100e-9, 100.1e-9, 400e-9])
    lock_v = np.array([0.0, 0.0, 1.2, 1.2])
    # edges after 40 ns: 45, 65, 85 ns are unlocked, 105 ns is locked
    assert clocks_to_lock(edges, lock_t, lock_v, 0.6, 40e-9, 400e-9) == 3


def test_clocks_to_lock_is_none_without_lock():
    t, v = square_clock(200e-9)
    edges = rising_edges(t, v, 0.6)
    lock_t = np.array([0.0, 200e-9])
    lock_v = np.array([0.0, 0.0])
    assert clocks_to_lock(edges, lock_t, lock_v, 0.6, 0.0, 200e-9) is None


def test_clocks_unlocked_counts_low_edges_in_both_orders():
    t, v = square_clock(400e-9)
    edges = rising_edges(t, v, 0.6)
    early = (np.array([0.0, 100e-9, 100.1e-9, 400e-9]), np.array([0.0, 0.0, 1.2, 1.2]))
    late = (np.array([0.0, 300e-9, 300.1e-9, 400e-9]), np.array([1.2, 1.2, 0.0, 0.0]))
    assert clocks_unlocked(edges, *early, 0.6, 0.0, 400e-9) == 5
    assert clocks_unlocked(edges, *late, 0.6, 0.0, 400e-9) == 5
    assert clocks_unlocked(edges, *late, 0.6, 0.0, 300e-9) == 0


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        rising_edges([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasurementError):
        rising_edges([0.0, 1e-9], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasurementError):
        rising_edges([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.5)
    with pytest.raises(MeasurementError):
        clocks_unlocked(np.array([1e-9]), np.array([0.0, 1.0]), np.array([0.0, 0.0]), 0.5, 2e-9, 3e-9)


def test_garbled_lock_flag_fails():
    t, v = square_clock(200e-9)
    edges = rising_edges(t, v, 0.6)
    with pytest.raises(MeasurementError):
        clocks_to_lock(edges, np.array([0.0, 200e-9]), np.array([0.0, float("nan")]), 0.6, 0.0, 200e-9)
    with pytest.raises(MeasurementError):
        clocks_unlocked(edges, np.array([0.0, 100e-9]), np.array([0.0, 0.0]), 0.6, 0.0, 200e-9)
    with pytest.raises(MeasurementError):
        clocks_unlocked(edges, np.array([0.0, 100e-9, 200e-9]), np.array([0.0, 0.0]), 0.6, 0.0, 200e-9)
