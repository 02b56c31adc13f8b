import numpy as np

from .edges import rising_edges, time_above, time_mean
from .record import MeasureError

PS = 1e12


def edge_counts(edges, bounds):
    # rising edges in each reference cycle between successive bounds
    if len(bounds) < 2:
        raise MeasureError("edge counts need two cycle bounds")
    return np.diff(np.searchsorted(edges, bounds))


def edges_of(record, name, threshold):
    edges = rising_edges(record.time, record.column(name), threshold)
    if edges.size == 0:
        raise MeasureError(f"{record.path}: no rising edge on {name}")
    return edges


def compare(ref, fb, period, start, stop):
    half = period / 2

    # a reference edge whose pairing window runs past the record is left out
    ref = ref[(ref >= start) & (ref + half <= stop)]

    times, errors = [], []
    for t_ref in ref:
        t_fb = fb[np.argmin(np.abs(fb - t_ref))]
        if abs(t_fb - t_ref) <= half:
            times.append(t_ref)
            errors.append(t_fb - t_ref)
        elif t_ref > fb[0]:
            raise MeasureError(f"reference edge at {t_ref * 1e9:.4f} ns has no feedback edge within half a period")
    return np.array(times), np.array(errors)


def phase_errors(record, names, vdd, period, start):
    ref = edges_of(record, names["ref"], vdd / 2)
    fb = edges_of(record, names["fb"], vdd / 2)
    return compare(ref, fb, period, start, record.time[-1])


def measure_loop(record, names, vdd, period, start, hold=20):
    threshold = vdd / 2
    time = record.time
    ref_times, errors = phase_errors(record, names, vdd, period, start)
    clock_out = record.column(names["out"])
    out = edges_of(record, names["out"], threshold)
    p0 = edges_of(record, names["p0"], threshold)
    p9 = edges_of(record, names["p9"], threshold)
    supply = record.column(names["supply"])

    if hold < 1:
        raise MeasureError("hold must be at least one cycle")
    if len(errors) < hold + 1:
        raise MeasureError(f"{len(errors)} compared cycles, a hold of {hold} needs {hold + 1}")

    # window of the last hold whole reference cycles
    bounds = ref_times[-hold - 1:]
    first, last = bounds[0], bounds[-1]

    counts = edge_counts(out, bounds)

    current = time_mean(time, supply, first, last)
    if current > 0:
        raise MeasureError(f"mean supply current is {current:.4g} A, the supply takes power in")
    power = -vdd * current

    duty = time_above(time, clock_out, threshold, first, last) / (last - first)

    # nine intervals from the first output rise in the last complete cycle
    begin = np.searchsorted(out, bounds[-2])
    rises = out[begin:begin + 10]
    if rises.size < 10:
        raise MeasureError("fewer than ten output edges after the start of the last complete cycle")
    intervals = np.diff(rises)

    # line delay against the period, p9 launched by the p0 edge one period before
    t_p9 = p9[np.argmin(np.abs(p9 - last))]
    t_p0 = p0[np.argmin(np.abs(p0 - (t_p9 - period)))]

    figures = {
        "start_error_ps": abs(errors[0]) * PS,
        "start_error_signed_ps": errors[0] * PS,
        "lock_error_ps": np.max(np.abs(errors[-hold:])) * PS,
        "edges_per_ref_min": int(counts.min()),
        "edges_per_ref_max": int(counts.max()),
        "power_mw": power * 1e3,
        "duty_pct": duty * 100,
    }
    for number, interval in enumerate(intervals, start=1):
        figures[f"interval_{number}_ps"] = interval * PS
    figures["intervals_pp_ps"] = (intervals.max() - intervals.min()) * PS
    figures["p9_p0_t_ps"] = (t_p9 - t_p0 - period) * PS
    figures["cycles"] = len(errors)
    for number, error in enumerate(errors, start=1):
        figures[f"phase_error_{number}_ps"] = error * PS
    return figures
