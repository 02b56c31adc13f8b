import numpy as np

from .edges import clip, rising_edges
from .record import MeasureError


def nth_rise(record, name, threshold, count):
    times = rising_edges(record.time, record.column(name), threshold)
    if times.size < count:
        raise MeasureError(f"{record.path}: {name} has {times.size} rising edges, need {count}")
    return times[count - 1]


def charge(time, current, start, stop):
    t, i = clip(time, current, start, stop)
    return float(np.sum(np.diff(t) * (i[:-1] + i[1:]) / 2))


def points(record, vdd, rises, hold="i(vhold)"):
    """One row per skew point: the copy pin's rise number k of each point, read against the
    reference pin's rise k + 1. Returns skew, p9 - p0, fb - ref_det and r0 - p0 in ps, and the
    net pump charge in fC over the period centred on the detector's reference edge (positive
    for up)."""
    half = vdd / 2
    if record.time[-1] <= record.time[0]:
        raise MeasureError(f"{record.path}: no time span")
    period = nth_rise(record, "v(rs)", half, 3) - nth_rise(record, "v(rs)", half, 2)
    if period <= 0:
        raise MeasureError(f"{record.path}: reference period {period:g} s")
    current = record.column(hold)
    rows = []
    for rise in rises:
        ref_det = nth_rise(record, "v(ref_det)", half, rise + 1)
        start, stop = ref_det - period / 2, ref_det + period / 2
        if stop > record.time[-1]:
            raise MeasureError(f"{record.path}: the run ends before the cycle of copy edge {rise}")
        p0 = nth_rise(record, "v(p0)", half, rise + 1)
        rows.append({
            "skew_ps": (nth_rise(record, "v(cs)", half, rise) - nth_rise(record, "v(rs)", half, rise + 1)) / 1e-12,
            "error_ps": (nth_rise(record, "v(p9)", half, rise) - p0) / 1e-12,
            "detector_ps": (nth_rise(record, "v(fb)", half, rise) - ref_det) / 1e-12,
            "replica_ps": (nth_rise(record, "v(r0)", half, rise + 1) - p0) / 1e-12,
            "charge_fc": charge(record.time, current, start, stop) / 1e-15,
        })
    return rows


def crossing(errors, charges):
    """The error at which the charge crosses zero, linear between the two points that bracket it.
    The charge must rise with the error (p9 late gives up), and a crossing outside the points is
    not found."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 2:
        raise MeasureError(f"{errors.size} errors and {charges.size} charges, need two or more of each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a point is not finite")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("two points at the same error")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError(f"the charge does not rise with the error: {np.round(charges, 4).tolist()} fC")
    if charges[0] > 0 or charges[-1] < 0:
        raise MeasureError(f"no zero crossing between {errors[0]:.2f} and {errors[-1]:.2f} ps "
                           f"(charge {charges[0]:.4f} to {charges[-1]:.4f} fC)")
    k = int(np.flatnonzero(charges >= 0)[0])
    if k == 0:
        return float(errors[0]), float(charges[1] - charges[0]) / float(errors[1] - errors[0])
    share = charges[k - 1] / (charges[k - 1] - charges[k])
    gain = (charges[k] - charges[k - 1]) / (errors[k] - errors[k - 1])
    return float(errors[k - 1] + share * (errors[k] - errors[k - 1])), float(gain)


def worst(values):
    """The seed of the largest magnitude, the lower seed on a tie."""
    if not values:
        raise MeasureError("no seed to pick from")
    return max(sorted(values), key=lambda seed: abs(values[seed]))
