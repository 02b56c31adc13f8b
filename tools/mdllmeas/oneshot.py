import numpy as np

from .edges import rising_edges
from .record import MeasureError

PS = 1e12


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def first_after(edges, start, stop):
    inside = edges[(edges > start) & (edges < stop)]
    return inside[0] if inside.size else None


def level(time, value, at, vdd):
    # a sign between the logic levels was not resolved by the arbiter
    sample = np.interp(at, time, value)
    if sample < 0.2 * vdd:
        return 0
    if sample > 0.8 * vdd:
        return 1
    raise MeasureError(f"sign is {sample:.3f} V at {at * 1e9:.4f} ns, not a logic level")


def read_signs(record, names, vdd, period=None):
    """One reading for every low pulse of clr: the sign held when clr rises again and the
    detector phase error of the first comparison (feedback minus reference edge, positive
    when the line is late). With p0 and p9 named, and the period, also the line delay of
    the compared edge, launched at p0 within a period before clr fell."""
    half = vdd / 2
    time = record.time
    clear = record.column(names["clr"])
    sign = record.column(names["sign"])
    edges = {role: rising_edges(time, record.column(names[role]), half) for role in ("ref", "fb", "up", "dn")}
    line = period is not None and "p0" in names and "p9" in names
    if line:
        launch = rising_edges(time, record.column(names["p0"]), half)
        arrival = rising_edges(time, record.column(names["p9"]), half)

    opens = falling_edges(time, clear, half)
    closes = rising_edges(time, clear, half)
    if opens.size and closes.size and closes[0] < opens[0]:
        closes = closes[1:]
    if opens.size != closes.size:
        raise MeasureError(f"{record.path}: clr falls {opens.size} times and rises {closes.size} times")

    readings = []
    for number, (start, stop) in enumerate(zip(opens, closes), start=1):
        found = {role: first_after(found_edges, start, stop) for role, found_edges in edges.items()}
        missing = [role for role, edge in found.items() if edge is None]
        if missing:
            raise MeasureError(f"{record.path}: reading {number} ({start * 1e9:.4f} to {stop * 1e9:.4f} ns) "
                               f"has no rising edge on {', '.join(names[role] for role in missing)}")
        reading = {
            "sign": level(time, sign, stop, vdd),
            "phase_error_ps": (found["fb"] - found["ref"]) * PS,
            "up_first": int(found["up"] < found["dn"]),
            "open_ns": start * 1e9,
        }
        if line:
            first = first_after(launch, start - period, start)
            last = first_after(arrival, start, stop)
            if first is None or last is None:
                raise MeasureError(f"{record.path}: reading {number} has no line edge on "
                                   f"{names['p0'] if first is None else names['p9']}")
            reading["line_delay_ps"] = (last - first) * PS
        readings.append(reading)
    return readings
