import math

import numpy as np
import pytest

from mdllbench import fit
from mdllmeas import MeasureError
from mdllmeas.bandwidth import (bandwidth_hz, impulse_response, line_delays, measure_bandwidth,
                                tail_ratio)

PERIOD = 2e-9
FREF = 1 / PERIOD
PS = 1e-12


def first_order(a, count):
    return a * (1 - a) ** np.arange(count)


def two_poles(a_fast, a_slow, slow_share, count):
    return (1 - slow_share) * first_order(a_fast, count) + slow_share * first_order(a_slow, count)


def crossing_hz(gain_at, f_ref):
    # -3 dB point by bisection between DC and the first grid point below it
    grid = np.linspace(0, math.pi, 4001)
    low = next(theta for theta, high in zip(grid, grid[1:]) if gain_at(high) < 2 ** -0.5)
    high = low + grid[1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain_at(middle) >= 2 ** -0.5 else (low, middle)
    return low * f_ref / (2 * math.pi)


def run_edges(delays, kick_index=None, count=40):
    # P0 rises at every reference edge and P9 one line delay later
    p0 = PERIOD * (3 + np.arange(count))
    p9 = p0 + PERIOD + np.asarray(delays)[:count]
    return p0, p9


@pytest.mark.parametrize("a", [0.1, 0.2, 0.4])
def test_first_order_loop(a):
    response = first_order(a, 24)
    ratio = tail_ratio(response)
    assert ratio == pytest.approx(1 - a, rel=1e-9)
    assert bandwidth_hz(response, FREF, ratio) == pytest.approx(fit.bandwidth_hz(a, FREF), rel=1e-4)


def test_twice_the_gain_is_seen():
    one = bandwidth_hz(first_order(0.1, 40), FREF, 0.9)
    two = bandwidth_hz(first_order(0.2, 40), FREF, 0.8)
    assert two / one == pytest.approx(2.125, rel=0.01)


def test_slow_tail_sets_the_bandwidth():
    # half the answer in four cycles and half in a tail of 0.935 a cycle
    response = two_poles(0.5, 0.065, 0.5, 30)
    expected = crossing_hz(lambda theta: abs(
        0.5 * 0.5 / (1 - 0.5 * np.exp(-1j * theta)) + 0.5 * 0.065 / (1 - 0.935 * np.exp(-1j * theta))), FREF)
    ratio = tail_ratio(response)
    assert ratio == pytest.approx(0.935, abs=2e-3)
    assert bandwidth_hz(response, FREF, ratio) == pytest.approx(expected, rel=0.01)
    # the record alone reads higher, so the tail must be added
    assert bandwidth_hz(response, FREF) > 1.2 * expected


def test_scale_and_sign_of_the_response_drop_out():
    response = two_poles(0.4, 0.1, 0.3, 30)
    ratio = tail_ratio(response)
    assert bandwidth_hz(3.7 * response, FREF, ratio) == pytest.approx(bandwidth_hz(response, FREF, ratio))


def test_settled_ringing_adds_no_tail():
    response = first_order(0.5, 24) * np.cos(0.9 * np.arange(24))
    response[0] = 1.0
    assert tail_ratio(response) == 0.0


@pytest.mark.parametrize("response", [
    first_order(0.1, 24)[::-1],
    np.concatenate([first_order(0.5, 12), -0.2 * np.ones(12)]),
])
def test_no_decaying_tail_fails(response):
    with pytest.raises(MeasureError, match="no decaying tail"):
        tail_ratio(response)


def test_short_response_fails():
    with pytest.raises(MeasureError, match="tail needs"):
        tail_ratio(first_order(0.2, 5))


@pytest.mark.parametrize("response", [np.array([]), np.array([0.1, np.nan, 0.05])])
def test_garbled_response_fails(response):
    with pytest.raises(MeasureError, match="empty or not finite"):
        bandwidth_hz(response, FREF)


def test_line_delays():
    delays = 5 * PS * np.sin(np.arange(40))
    launches, found = line_delays(*run_edges(delays), PERIOD)
    assert found == pytest.approx(delays, abs=1e-18)
    assert launches[0] == pytest.approx(3 * PERIOD)


def test_line_delays_need_edges():
    with pytest.raises(MeasureError, match="no P0 or P9 edge"):
        line_delays(np.array([]), np.array([1e-9]), PERIOD)


def kicked(response, kick_cycle=10, count=40):
    delays = np.zeros(count)
    delays[kick_cycle:kick_cycle + len(response)] = response[:count - kick_cycle]
    return delays


def test_impulse_response_from_twin_runs():
    response = first_order(0.2, 30) * 20 * PS
    base = 1.5 * PS * np.cos(np.arange(40))
    drawn = line_delays(*run_edges(base + kicked(response)), PERIOD)
    unchanged = line_delays(*run_edges(base), PERIOD)
    # P9 of cycle 9 arrives at 13 periods; the kick is in the middle of the next cycle
    found, mismatch = impulse_response(drawn, unchanged, 13.5 * PERIOD, PERIOD)
    assert mismatch == 0
    assert found == pytest.approx(response[:30], abs=1e-18)
    figures, _ = measure_bandwidth(drawn, unchanged, 13.5 * PERIOD, PERIOD)
    assert figures["bw_mhz"] == pytest.approx(fit.bandwidth_hz(0.2, FREF) / 1e6, rel=1e-3)
    assert figures["tail_ratio"] == pytest.approx(0.8)


def test_swapped_runs_fail():
    response = first_order(0.2, 30) * 20 * PS
    drawn = line_delays(*run_edges(kicked(response)), PERIOD)
    unchanged = line_delays(*run_edges(np.zeros(40)), PERIOD)
    with pytest.raises(MeasureError, match="did not slow"):
        impulse_response(unchanged, drawn, 13.5 * PERIOD, PERIOD)


def test_swapped_taps_fail():
    response = first_order(0.2, 30) * 20 * PS
    p0, p9 = run_edges(kicked(response))
    q0, q9 = run_edges(np.zeros(40))
    with pytest.raises(MeasureError, match="did not slow"):
        impulse_response(line_delays(p9, p0, PERIOD), line_delays(q9, q0, PERIOD), 13.5 * PERIOD, PERIOD)


def test_runs_that_differ_before_the_kick_fail():
    response = first_order(0.2, 30) * 20 * PS
    early = np.zeros(40)
    early[4] = 0.05 * PS
    drawn = line_delays(*run_edges(kicked(response) + early), PERIOD)
    unchanged = line_delays(*run_edges(np.zeros(40)), PERIOD)
    with pytest.raises(MeasureError, match="differ by 0.0500 ps before the kick"):
        impulse_response(drawn, unchanged, 13.5 * PERIOD, PERIOD)


def test_kick_before_every_edge_fails():
    flat = line_delays(*run_edges(np.zeros(40)), PERIOD)
    with pytest.raises(MeasureError, match="no edge arrives before the kick"):
        impulse_response(flat, flat, 1 * PERIOD, PERIOD)
