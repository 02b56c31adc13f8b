import numpy as np


def rising_edges(time, value, threshold):
    # samples exactly on the threshold take no side, so a glitch that only
    # touches it is not an edge
    side = np.sign(value - threshold)
    known = np.flatnonzero(side)
    before, after = known[:-1], known[1:]
    last_low = before[(side[before] < 0) & (side[after] > 0)]

    t0, t1 = time[last_low], time[last_low + 1]
    v0, v1 = value[last_low], value[last_low + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def clip(time, value, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def time_mean(time, value, start, stop):
    t, v = clip(time, value, start, stop)
    return np.sum(np.diff(t) * (v[:-1] + v[1:]) / 2) / (stop - start)


def time_above(time, value, threshold, start, stop):
    t, v = clip(time, value, start, stop)
    a = v[:-1] - threshold
    b = v[1:] - threshold

    # share of each linear segment spent above the threshold
    swing = np.abs(b - a)
    flat = swing == 0
    share = np.where(flat, a > 0, np.maximum(a, b) / np.where(flat, 1, swing))
    return np.sum(np.diff(t) * np.clip(share, 0, 1))
