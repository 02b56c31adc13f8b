import math

import numpy as np

from .record import MeasureError

# the two runs must give the same line delay before the charge is drawn
TWIN_TOLERANCE = 0.01e-12
TAIL_CYCLES = 6
# a tail that has crossed zero and holds less than this share of the response is taken as
# settled, and none is added
SETTLED_SHARE = 0.05


def line_delays(p0, p9, period):
    """Line delay less one period for every P9 rising edge, against the P0 edge that launched it.

    Returns the P0 launch times and the delays P9 - P0 - T. A P9 edge with no P0 edge within half
    a period of one period before it is left out, as the line fills at the start of a run.
    """
    p0 = np.asarray(p0, dtype=float)
    p9 = np.asarray(p9, dtype=float)
    if p0.size == 0 or p9.size == 0:
        raise MeasureError("no P0 or P9 edge")
    launches, delays = [], []
    for t_p9 in p9:
        t_p0 = p0[np.argmin(np.abs(p0 - (t_p9 - period)))]
        if abs(t_p9 - t_p0 - period) < period / 2:
            launches.append(t_p0)
            delays.append(t_p9 - t_p0 - period)
    if not launches:
        raise MeasureError("no P9 edge follows a P0 edge by about one period")
    return np.array(launches), np.array(delays)


def impulse_response(drawn, unchanged, kick_time, period):
    """Difference of the line delay per cycle of two runs, the first with charge drawn from vctl
    at kick_time.

    drawn and unchanged are (launch times, delays) from line_delays. The first sample is the
    edge whose P9 arrives after the kick. Earlier edges must agree within TWIN_TOLERANCE, or the
    two runs are not the same run. Drawing charge lowers vctl and slows the line, so the summed
    response must be positive.
    """
    (t_a, d_a), (t_b, d_b) = drawn, unchanged
    common = []
    for launch, delay in zip(t_a, d_a):
        match = np.flatnonzero(np.abs(t_b - launch) < period / 4)
        if match.size:
            common.append((launch, delay, d_b[match[0]]))
    if not common:
        raise MeasureError("the two runs have no edge in common")
    launch, delay_a, delay_b = (np.array(column) for column in zip(*common))
    arrival = launch + period + delay_b
    before = arrival < kick_time
    if not np.any(before):
        raise MeasureError("no edge arrives before the kick, so the runs can't be compared there")
    mismatch = np.max(np.abs(delay_a[before] - delay_b[before]))
    if mismatch > TWIN_TOLERANCE:
        raise MeasureError(f"the runs differ by {mismatch * 1e12:.4f} ps before the kick")
    response = (delay_a - delay_b)[~before]
    if response.size < 2 * TAIL_CYCLES:
        raise MeasureError(f"{response.size} cycles after the kick, at least {2 * TAIL_CYCLES} needed")
    if response.sum() <= 0:
        raise MeasureError("the line did not slow after charge was drawn from vctl")
    return response, mismatch


def tail_ratio(response, cycles=TAIL_CYCLES):
    """Geometric ratio per cycle of the last cycles of a response, from the sums of the last two
    groups of `cycles` samples. A tail that has crossed zero and holds less than SETTLED_SHARE of
    the response's sum has ratio 0."""
    response = np.asarray(response, dtype=float)
    if response.size < 2 * cycles:
        raise MeasureError(f"{response.size} samples, the tail needs {2 * cycles}")
    earlier = response[-2 * cycles:-cycles].sum()
    later = response[-cycles:].sum()
    if 0 < later < earlier:
        return (later / earlier) ** (1.0 / cycles)
    left = np.sum(np.abs(response[-2 * cycles:]))
    if min(earlier, later) <= 0 and left < SETTLED_SHARE * abs(response.sum()):
        return 0.0
    raise MeasureError(f"the response has no decaying tail (sums {earlier:.4g} and {later:.4g})")


def transfer(response, ratio, theta):
    """H(e^j theta) of the samples, continued by a geometric tail of the given ratio."""
    response = np.asarray(response, dtype=float)
    z = np.exp(-1j * np.asarray(theta, dtype=float))
    n = np.arange(response.size)
    head = (response[None, :] * z[:, None] ** n[None, :]).sum(axis=1)
    last = response[-1] * z ** (response.size - 1)
    return head + last * ratio * z / (1 - ratio * z)


def bandwidth_hz(response, f_ref, ratio=0.0, points=20001):
    """-3 dB frequency of a sampled closed-loop impulse response, read against its own value at
    DC. A transfer that stays above -3 dB up to half the reference reads f_ref / 2."""
    if not 0 <= ratio < 1:
        raise MeasureError(f"tail ratio {ratio} is outside 0 to 1")
    response = np.asarray(response, dtype=float)
    if response.size == 0 or not np.all(np.isfinite(response)):
        raise MeasureError("the response is empty or not finite")
    theta = np.linspace(0.0, math.pi, points)
    gain = transfer(response, ratio, theta)
    if gain[0].real <= 0:
        raise MeasureError("the response has no positive DC gain")
    return crossing_hz(theta, np.abs(gain) / gain[0].real, f_ref)


def crossing_hz(theta, gain, f_ref):
    """Frequency of the first fall of a gain below -3 dB on a grid of theta = 2 pi f / f_ref from
    0 to pi, straight between the grid points around it; f_ref / 2 when it never falls."""
    below = np.flatnonzero(gain < 2 ** -0.5)
    if below.size == 0:
        return f_ref / 2
    k = below[0]
    share = (gain[k - 1] - 2 ** -0.5) / (gain[k - 1] - gain[k])
    return (theta[k - 1] + share * (theta[k] - theta[k - 1])) * f_ref / (2 * math.pi)


def measure_bandwidth(drawn, unchanged, kick_time, period):
    """Closed-loop -3 dB bandwidth from a drawn-charge run and the same run without it."""
    response, mismatch = impulse_response(drawn, unchanged, kick_time, period)
    ratio = tail_ratio(response)
    f_ref = 1 / period
    return {
        "bw_mhz": bandwidth_hz(response, f_ref, ratio) / 1e6,
        "bw_no_tail_mhz": bandwidth_hz(response, f_ref) / 1e6,
        "tail_ratio": ratio,
        "response_peak_ps": float(np.max(response)) * 1e12,
        "response_sum_ps": float(response.sum() + response[-1] * ratio / (1 - ratio)) * 1e12,
        "response_cycles": int(response.size),
        "twin_mismatch_ps": mismatch * 1e12,
    }, response
