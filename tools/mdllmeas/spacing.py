import math

import numpy as np

from .edges import rising_edges
from .record import MeasureError

EDGES = 9
PS = 1e12


def _times(name, values):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name}: edge times must be one row")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name}: an edge time is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: edge times do not rise")
    return times


def cycle_edges(out, starts):
    """Output rising edges of each whole cycle between successive starts, each row closed by the
    next cycle's first edge, so that a row holds ten edges and nine intervals."""
    out = _times("output", out)
    starts = _times("cycle starts", starts)
    rows = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = out[(out >= begin) & (out < end)]
        if inside.size != EDGES:
            raise MeasureError(f"{inside.size} output edges in the cycle from {begin * 1e9:.4f} ns, "
                               f"not {EDGES}")
        after = out[out >= end]
        if after.size == 0:
            raise MeasureError(f"no output edge after {end * 1e9:.4f} ns closes the cycle")
        rows.append(np.append(inside, after[0]))
    if not rows:
        raise MeasureError("no whole cycle between the starts")
    return np.array(rows)


def intervals_of(edges):
    edges = _times("cycle edges", edges)
    if edges.size != EDGES + 1:
        raise MeasureError(f"{edges.size} edges, a cycle needs {EDGES + 1}")
    return np.diff(edges)


def _intervals(values):
    values = np.asarray(values, dtype=float)
    if values.shape != (EDGES,):
        raise MeasureError(f"{values.size} intervals, not {EDGES}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("an interval is not a positive number")
    return values


def peak_to_peak(intervals):
    intervals = _intervals(intervals)
    return float(intervals.max() - intervals.min())


def edge_errors(intervals):
    """Each edge's distance from an even grid through the first edge, the grid's spacing being
    the cycle over nine."""
    intervals = _intervals(intervals)
    spacing = intervals.sum() / EDGES
    return np.concatenate(([0.0], np.cumsum(intervals[:-1] - spacing)))


def spurs_dbc(intervals):
    """Sidebands at 1 to 4 times the cycle rate around the output carrier, relative to it.

    The edge errors as output phase, 2 pi e / spacing, repeat every cycle. Their Fourier
    coefficient at m cycles, a phase modulation of amplitude beta giving sidebands of beta / 2,
    is the sideband itself (small-angle)."""
    intervals = _intervals(intervals)
    phase = 2 * math.pi * edge_errors(intervals) / (intervals.sum() / EDGES)
    k = np.arange(EDGES)
    sidebands = []
    for m in range(1, EDGES // 2 + 1):
        size = abs(np.sum(phase * np.exp(-2j * math.pi * m * k / EDGES))) / EDGES
        sidebands.append(20 * math.log10(size) if size > 0 else -math.inf)
    return np.array(sidebands)


def spur_dbc(intervals):
    return float(spurs_dbc(intervals).max())


def line_delay(p0, p9, launch, period):
    """Time from the p0 edge at launch to the p9 edge that it makes, taken as the p9 edge nearest
    one period later."""
    p0 = _times("p0", p0)
    p9 = _times("p9", p9)
    if not np.any(np.isclose(p0, launch, rtol=0, atol=1e-15)):
        raise MeasureError(f"no p0 edge at {launch * 1e9:.4f} ns")
    near = p9[np.abs(p9 - launch - period) < period / 4]
    if near.size != 1:
        raise MeasureError(f"{near.size} p9 edges within a quarter period of {(launch + period) * 1e9:.4f} ns")
    return float(near[0] - launch)


def spacing(record, vdd, period, p0="v(p0)", p9="v(p9)", out="v(clk_out)", stages=()):
    """Figures of the last whole cycle of a run, and of the one before it for the settling check.

    stages names the line nodes p1 to p8 (after p0, before p9); with them the edge times of p0 to
    p9 in the last cycle are returned as well."""
    threshold = vdd / 2
    edges = {}
    for name in (p0, p9, out, *stages):
        found = rising_edges(record.time, record.column(name), threshold)
        if found.size == 0:
            raise MeasureError(f"{record.path}: no rising edge on {name}")
        edges[name] = found
    starts = edges[p0]
    # a cycle needs its p0 edge, the next one and the output edge after that
    whole = starts[starts < edges[out][-1]]
    if whole.size < 3:
        raise MeasureError(f"{record.path}: {whole.size} p0 edges before the last output edge, need 3")
    rows = cycle_edges(edges[out], whole[-3:])
    last, before = intervals_of(rows[-1]), intervals_of(rows[-2])
    delay = line_delay(starts, edges[p9], whole[-2], period)
    delay_before = line_delay(starts, edges[p9], whole[-3], period)
    figures = {
        "line_delay": delay,
        "edges": rows[-1],
        "intervals": last,
        "pp": peak_to_peak(last),
        "spurs_dbc": spurs_dbc(last),
        "spur_dbc": spur_dbc(last),
        "interval_move": float(np.max(np.abs(last - before))),
        "delay_move": abs(delay - delay_before),
    }
    if stages:
        times = [whole[-2]]
        for name in [*stages, p9]:
            later = edges[name][edges[name] > times[-1]]
            if later.size == 0:
                raise MeasureError(f"{record.path}: {name} has no edge after {times[-1] * 1e9:.4f} ns")
            times.append(later[0])
        figures["line_edges"] = np.array(times)
    return figures


def worst(results, key="pp"):
    """The seed whose figure is largest, the lower seed on a tie."""
    if not results:
        raise MeasureError("no seed to pick from")
    return max(sorted(results), key=lambda seed: results[seed][key])
