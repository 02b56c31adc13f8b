import numpy as np
import pytest

from mdllmeas import rising_edges, time_above, time_mean


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 0.6, 0.7])
    assert rising_edges(time, value, 0.35) == pytest.approx([1.375])


def test_falling_edge_is_not_rising():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.7, 0.7, 0.0, 0.0, 0.7])
    assert rising_edges(time, value, 0.35) == pytest.approx([3.5])
    assert rising_edges(time[:4], value[:4], 0.35).size == 0


def test_glitches_are_not_edges():
    time = np.arange(9.0)
    value = np.array([0.0, 0.3, 0.0, 0.35, 0.0, 0.35, 0.35, 0.7, 0.7])
    assert rising_edges(time, value, 0.35) == pytest.approx([5.0])


def test_ripple_above_threshold_is_one_edge():
    time = np.arange(6.0)
    value = np.array([0.0, 0.7, 0.4, 0.7, 0.36, 0.7])
    assert rising_edges(time, value, 0.35) == pytest.approx([0.5])


def test_time_mean_weights_the_step():
    # dense samples at -2 ma, sparse at 0, so a plain sample mean reads near -2 ma
    time = np.concatenate((np.linspace(0, 0.99, 100), [1.01, 2.0]))
    value = np.concatenate((np.full(100, -2e-3), [0.0, 0.0]))
    assert time_mean(time, value, 0.0, 2.0) == pytest.approx(-1e-3)


def test_time_mean_clips_the_window():
    time = np.array([0.0, 2.0])
    value = np.array([0.0, 2.0])
    assert time_mean(time, value, 0.5, 1.5) == pytest.approx(1.0)


def test_time_above_square_wave():
    period, high, ramp = 1.0, 0.3, 0.02
    time, value = [], []
    for start in np.arange(10) * period:
        time += [start, start + ramp, start + high, start + high + ramp]
        value += [0.0, 0.7, 0.7, 0.0]
    time = np.array(time) - ramp / 2
    share = time_above(time, np.array(value), 0.35, 2.0, 7.0) / 5.0
    assert share == pytest.approx(0.3)
