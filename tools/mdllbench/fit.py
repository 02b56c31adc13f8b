import itertools
import math

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from mdllmeas.bandwidth import crossing_hz

from .blocks import BenchError

BANDS = 32


FAST_PS = 2000.0
SLOW_PS = 1e6 / 300


def cs_at(cs_ff, cs_slow_ff, period_ps):
    """Effective switched capacitor, straight in the period between 500 and 300 MHz, as in mdll_model."""
    return cs_ff + (cs_slow_ff - cs_ff) * (period_ps - FAST_PS) / (SLOW_PS - FAST_PS)


def starve_ua(cs_ff, vctl, period_ps):
    """Starve current of the switched-capacitor V-to-I, I = C_s f_ref vctl, in uA."""
    return cs_ff * np.asarray(vctl, dtype=float) / period_ps * 1e3


def fit_line_two_clocks(rows, cs_ff, i_norm_ua, ratios=np.linspace(0.8, 1.5, 141)):
    """Line fit with the effective C_s at 300 MHz chosen to make both clocks one curve.

    rows: (band, vctl, period_ps, delay_ps). The 500 MHz value is cs_ff (from the bias block);
    the slow one is cs_ff times the ratio of least rms fit residual. Returns (cs_slow_ff,
    coefficients, x_min, x_max, worst_pct).
    """
    best = None
    for ratio in ratios:
        slow = cs_ff * ratio
        points = [(band, float(starve_ua(cs_at(cs_ff, slow, period), vctl, period)), delay)
                  for band, vctl, period, delay in rows]
        coefficients, x_min, x_max, worst = fit_line(points, i_norm_ua)
        residual = [math.log(delay) - math.log(line_delay_ps(coefficients, band, current, i_norm_ua, x_min, x_max))
                    for band, current, delay in points]
        score = float(np.sqrt(np.mean(np.square(residual))))
        if best is None or score < best[0]:
            best = (score, slow, coefficients, x_min, x_max, worst)
    return best[1:]


# line delay against starve current

def fit_line(points, i_norm_ua):
    """Fit ln D = c0 + c1 x + c2 x^2, x = ln(I / i_norm), per band.

    points: iterable of (band, current_ua, delay_ps). Returns (coefficients, x_min, x_max, worst_pct),
    coefficients[band] = (c0, c1, c2), worst_pct the largest fit residual in percent.
    """
    by_band = {band: [] for band in range(BANDS)}
    for band, current, delay in points:
        if current <= 0 or delay <= 0:
            raise BenchError(f"band {band}: current {current} uA or delay {delay} ps not positive")
        by_band[int(band)].append((math.log(current / i_norm_ua), math.log(delay)))
    coefficients = {}
    worst = 0.0
    xs = []
    for band, rows in by_band.items():
        if not rows:
            raise BenchError(f"band {band} has no line delay")
        x = np.array([row[0] for row in rows])
        y = np.array([row[1] for row in rows])
        distinct = np.unique(np.round(x, 4)).size
        if distinct < 2:
            raise BenchError(f"band {band} has line delays at one current only")
        degree = 2 if distinct >= 3 else 1
        c = np.polyfit(x, y, degree)[::-1]
        c = np.concatenate([c, np.zeros(3 - c.size)])
        residual = y - (c[0] + c[1] * x + c[2] * x ** 2)
        worst = max(worst, 100 * float(np.max(np.abs(np.expm1(residual)))))
        coefficients[band] = tuple(float(value) for value in c)
        xs += list(x)
    return coefficients, min(xs), max(xs), worst


def line_delay_ps(coefficients, band, current_ua, i_norm_ua, x_min, x_max):
    """The model's line delay, straight in log-log outside the fitted range, as in mdll_model."""
    c0, c1, c2 = coefficients[band]
    x = math.log(current_ua / i_norm_ua)
    edge = min(max(x, x_min), x_max)
    return math.exp(c0 + c1 * edge + c2 * edge ** 2 + (c1 + 2 * c2 * edge) * (x - edge))


def middle_band(delay_lo_ps, delay_hi_ps, period_ps):
    """Band of the search: middle of the lowest code late at vlo and the highest early at vhi,
    rounded up as the logic rounds it."""
    late = [code for code in range(len(delay_lo_ps)) if delay_lo_ps[code] > period_ps]
    early = [code for code in range(len(delay_hi_ps)) if delay_hi_ps[code] < period_ps]
    if not late or not early:
        raise BenchError(f"no code brackets {period_ps:.1f} ps")
    c_lo, c_hi = min(late), max(early)
    if c_lo > c_hi:
        raise BenchError(f"search fails: lowest late code {c_lo} above highest early code {c_hi}")
    return (c_lo + c_hi + 1) // 2, c_lo, c_hi


def band_figures(scans):
    """Range figures of the band scan, worst of the rates, as the line deck computes them.

    scans maps each bias clock in Hz to the line delays (ps) of every code at vlo and at vhi.
    The lowest output frequency comes from the slowest rate and the highest from the fastest.
    """
    if len(scans) < 2:
        raise BenchError("the range figures need the band scan at two rates")
    tables = {}
    for rate, (lo, hi) in scans.items():
        lo, hi = np.asarray(lo, dtype=float), np.asarray(hi, dtype=float)
        if lo.shape != (BANDS,) or hi.shape != (BANDS,):
            raise BenchError(f"the scan at {rate / 1e6:g} MHz has {lo.size} and {hi.size} codes, not {BANDS}")
        if not np.all(np.isfinite(lo)) or not np.all(np.isfinite(hi)) or np.any(hi <= 0):
            raise BenchError(f"the scan at {rate / 1e6:g} MHz holds a delay that is not a positive number")
        if np.any(lo <= hi):
            code = int(np.flatnonzero(lo <= hi)[0])
            raise BenchError(f"code {code} at {rate / 1e6:g} MHz is not slower at vlo than at vhi")
        tables[rate] = (lo, hi)

    spans = np.concatenate([lo / hi for lo, hi in tables.values()])
    overlaps, steps, violations = [], [], 0
    for lo, hi in tables.values():
        ranges = lo - hi
        overlaps.append(100 * (lo[:-1] - hi[1:]) / np.minimum(ranges[:-1], ranges[1:]))
        for delays in (lo, hi):
            step = 100 * (delays[1:] / delays[:-1] - 1)
            steps.append(step)
            violations += int(np.count_nonzero(step <= 0))
    slowest, fastest = min(tables), max(tables)
    return {
        "fout_min_ghz": 9 / tables[slowest][0].max() * 1e3,
        "fout_max_ghz": 9 / tables[fastest][1].min() * 1e3,
        "overlap_min_pct": float(np.concatenate(overlaps).min()),
        "band_span_max": float(spans.max()),
        "span_min": float(spans.min()),
        "step_max_pct": float(np.concatenate(steps).max()),
        "mono_violations": violations,
    }


def lock_point(vctl, delay_ps, period_ps):
    """Lock vctl of a band and the static slope dD/dvctl there (ps/V), from a local quadratic."""
    v = np.asarray(vctl, dtype=float)
    d = np.asarray(delay_ps, dtype=float)
    order = np.argsort(v)
    v, d = v[order], d[order]
    if v.size < 3:
        raise BenchError("the lock point needs three control levels")
    if not (d.min() < period_ps < d.max()):
        raise BenchError(f"the band does not reach {period_ps:.1f} ps over {d.min():.1f} to {d.max():.1f} ps")
    # the three levels nearest the crossing
    crossing = np.flatnonzero(np.diff(np.sign(d - period_ps)) != 0)[0]
    pick = [crossing, crossing + 1]
    pick.append(crossing - 1 if crossing > 0 and (crossing + 2 >= v.size or
                abs(v[crossing - 1] - v[crossing]) < abs(v[crossing + 2] - v[crossing + 1]))
                else crossing + 2)
    pick = sorted(pick)
    c = np.polyfit(v[pick], d[pick], 2)
    roots = np.roots([c[0], c[1], c[2] - period_ps])
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and v[pick[0]] - 1e-9 <= r.real <= v[pick[-1]] + 1e-9]
    if not real:
        raise BenchError("no lock point inside the measured levels")
    v_lock = real[0]
    slope = 2 * c[0] * v_lock + c[1]
    return v_lock, slope


# loop gain and bandwidth

def loop_gain(pump_ua, slope_ps_per_v, c_loop_ff, buffer_stages=2, line_stages=9):
    """Gain per cycle of the sampled loop.

    a0 = I_pump |dD/dvctl| / C corrects the nine line stages. The input buffer's stages took
    their delay before the correction, so the first comparison sees (9 - 2)/9 of it and the next
    the rest: e[n+1] = (1 - 7 a0/9) e[n] - (2 a0/9) e[n-1]. a is one less the magnitude of the
    slowest root. Returns (a, a0).
    """
    a0 = pump_ua * 1e-6 * abs(slope_ps_per_v) * 1e-12 / (c_loop_ff * 1e-15)
    roots = np.roots(characteristic(a0, buffer_stages / line_stages))
    return 1.0 - float(np.max(np.abs(roots))), a0


def table_loop_gain(params, group, period_ps=FAST_PS):
    """Loop gain (a, a0) of a committed model table at its loop band and lock vctl.

    The mean of the up and down currents of the band's pump group, straight between the table's
    vctl points, and the slope of the table's fitted line delay there. The model bench takes the
    slope of its own stair of line runs instead, so the two differ by the line fit's error in
    slope. group is the pump group of the table's loop band.
    """
    try:
        band = int(params["loop_band"])
        v_lock = float(params["loop_lock_vctl"])
        cs_ff = params["cs_ff"]
        points = sorted(int(name.rsplit("_", 1)[1]) for name in params if name.startswith("pump_vctl_"))
        vctl = np.array([params[f"pump_vctl_{k}"] for k in points])
        starve = starve_ua(cs_ff, vctl, period_ps)
        up = np.array([params[f"pump{group}_up_{k}"] for k in points]) * starve
        dn = np.array([params[f"pump{group}_dn_{k}"] for k in points]) * starve
        coefficients = {band: tuple(params[f"line_{band:02d}_c{k}"] for k in range(3))}
        limits = (params["i_norm_ua"], params["line_x_min"], params["line_x_max"])
        c_loop_ff = params["c_loop_ff"]
    except KeyError as error:
        raise BenchError(f"the model table has no {error.args[0]}") from None
    if len(points) < 2:
        raise BenchError("the model table has fewer than two pump points")
    pump_ua = (float(np.interp(v_lock, vctl, up)) + float(np.interp(v_lock, vctl, dn))) / 2

    def delay(v):
        return line_delay_ps(coefficients, band, float(starve_ua(cs_ff, v, period_ps)), *limits)

    step = 1e-4
    slope = (delay(v_lock + step) - delay(v_lock - step)) / (2 * step)
    return loop_gain(pump_ua, slope, c_loop_ff)


def characteristic(a0, late):
    return [1.0, -(1.0 - (1.0 - late) * a0), late * a0]


def loop_bandwidth_hz(a0, f_ref, late=2 / 9, points=20001):
    """-3 dB frequency of the sampled loop H(z) = a0 / (1 - 1/z + a0 ((1 - late)/z + late/z^2)).

    With late = 0 this is the first-order loop of bandwidth_hz. A loop that stays above -3 dB up
    to half the reference reads f_ref / 2.
    """
    if a0 <= 0:
        raise BenchError(f"loop gain {a0} is not positive")
    theta = np.linspace(0.0, math.pi, points)
    z = np.exp(-1j * theta)
    return crossing_hz(theta, np.abs(a0 / (1 - z + a0 * ((1 - late) * z + late * z * z))), f_ref)


def bandwidth_hz(a, f_ref):
    """-3 dB frequency of the first-order sampled loop H(z) = a / (1 - (1 - a) z^-1).

    Exact: sin(w T / 2) = a / (2 sqrt(1 - a)). -ln(1 - a) f_ref / 2 pi is within 1.2% up to a = 0.31.
    """
    if not 0 < a < 1:
        raise BenchError(f"loop gain {a} outside 0..1")
    s = a / (2 * math.sqrt(1 - a))
    if s >= 1:
        raise BenchError(f"loop gain {a} has no -3 dB point")
    return 2 * math.asin(s) * f_ref / (2 * math.pi)


def gain_from_response(errors_ps, floor_ps=2.0, ceiling_ps=60.0, final_count=10):
    """Per-cycle gain near lock from a settling response.

    The error less its final value is fitted in log over the cycles from the first under
    ceiling_ps to the last above floor_ps; the size is taken, so a ringing response reads its
    decay too.
    """
    e = np.asarray(errors_ps, dtype=float)
    if e.size < final_count + 4:
        raise BenchError("too few cycles to read the decay")
    e = e - np.mean(e[-final_count:])
    small = np.flatnonzero(np.abs(e) < ceiling_ps)
    big = np.flatnonzero(np.abs(e) > floor_ps)
    if small.size == 0 or big.size == 0:
        raise BenchError("the response never enters the small-signal range")
    start, stop = small[0], big[-1]
    if stop - start < 3:
        raise BenchError("too few cycles between the ceiling and the floor to read the decay")
    x = np.arange(start, stop + 1)
    y = np.log(np.maximum(np.abs(e[start:stop + 1]), floor_ps / 4))
    slope = np.polyfit(x, y, 1)[0]
    return 1.0 - math.exp(slope)


# bias

def cycle_averages(time, value, start, period, count):
    out = []
    for k in range(count):
        a, b = start + k * period, start + (k + 1) * period
        inside = (time >= a) & (time <= b)
        t = np.concatenate(([a], time[inside], [b]))
        v = np.interp(t, time, value)
        out.append(np.sum(np.diff(t) * (v[:-1] + v[1:]) / 2) / period)
    return np.array(out)


def wake_cycles(averages, settled, tolerance=0.02):
    """Cycles until every later cycle average is within tolerance of its settled value."""
    averages = np.atleast_2d(averages)
    settled = np.atleast_1d(settled)
    if np.any(settled == 0):
        raise BenchError("settled current is zero")
    off = np.abs(averages / settled[:, None] - 1) > tolerance
    bad = np.flatnonzero(off.any(axis=0))
    if bad.size and bad[-1] == averages.shape[1] - 1:
        raise BenchError("the bias is not settled at the end of the wake window")
    return int(bad[-1] + 1) if bad.size else 0


# a step response fitted this badly is not the bias's, for example a step given the wrong sign
MAX_BIAS_RMS = 0.5


def _filtered_integral(at, size, tau, low, high):
    # integral over [low, high] of a step of `size` at `at` through one pole
    low = max(low, at)
    if high <= low:
        return 0.0
    return size * (high - low + tau * (math.exp(-(high - at) / tau) - math.exp(-(low - at) / tau)))


def _through_two_poles(t, tau, out_tau):
    # unit step through tau and then out_tau, t >= 0
    if out_tau <= 0:
        return 1.0 - np.exp(-t / tau)
    if abs(tau - out_tau) < 1e-6 * max(tau, out_tau):
        out_tau = tau * (1 + 1e-6)
    return 1.0 - (tau * np.exp(-t / tau) - out_tau * np.exp(-t / out_tau)) / (tau - out_tau)


def sampled_bias_step(offset, edges, period, ratio, replica_tau, gain, trim_delay, trim_tau, out_tau=0.0):
    """Stage starve current after a unit step of the target at offset 0, as mdll_model builds it.

    The replica takes `ratio` of the step through one pole. At every reference edge after the
    step the trim takes `gain` times the shortfall of the last period's mean current from the
    target, trim_delay after the edge, through a pole of its own. The ramp integrates the current
    before the output copy, and the stage gates take it through out_tau. edges and offset are
    times from the step, in the unit of period.
    """
    steps = [(0.0, ratio, replica_tau)]
    for edge in np.sort(np.asarray(edges, dtype=float)):
        if edge <= 0:
            continue
        if edge > offset[-1]:
            break
        mean = sum(_filtered_integral(at, size, tau, edge - period, edge) for at, size, tau in steps) / period
        steps.append((edge + trim_delay, gain * (1.0 - mean), trim_tau))
    out = np.zeros(len(offset))
    for at, size, tau in steps:
        out += size * _through_two_poles(np.maximum(offset - at, 0.0), tau, out_tau)
    return out


def _sliding_mean(values, width):
    total = np.concatenate(([0.0], np.cumsum(values)))
    return (total[width:] - total[:-width]) / width


def fit_sampled_bias(time, value, steps, period, edges, out_tau=0.0, oversample=8):
    """Fit the replica and trim of the sampled bias to the stage current after control steps.

    steps: list of (t_step, before, after, span_cycles), before and after the settled values;
    edges: the reference edges of the bias clock. The data and the model are both averaged over
    a sliding reference period, which removes the switched-capacitor ripple. out_tau is the
    output copy's pole, fitted beforehand (output_pole). Returns a dict of ratio, replica_tau,
    gain, trim_delay, trim_tau (times in seconds) and rms.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) <= 0):
        raise BenchError("the bias record has no rising time axis of the length of its values")
    if not np.all(np.isfinite(value)):
        raise BenchError("the bias record holds a value that is not a number")
    if not steps:
        raise BenchError("no control step to fit the bias on")
    width = 400
    cases = []
    for t_step, before, after, span in steps:
        if not (np.isfinite(before) and np.isfinite(after)) or after == before:
            raise BenchError("the control step moved no current")
        if span < 4:
            raise BenchError(f"{span} cycles after the control step, at least 4 needed")
        if t_step - period < time[0] or t_step + (span + 1) * period > time[-1]:
            raise BenchError("the record does not cover the control step")
        after_step = edges[(edges > t_step) & (edges < t_step + span * period)]
        if after_step.size < span - 1:
            raise BenchError(f"{after_step.size} reference edges in the {span} cycles after the step")
        grid = np.arange(t_step - period, t_step + (span + 1) * period, period / width)
        data = (np.interp(grid, time, value) - before) / (after - before)
        if abs(np.mean(data[:width])) > 0.25 or abs(np.mean(data[-width:]) - 1) > 0.25:
            raise BenchError(f"the current at the step of {t_step * 1e9:.3f} ns does not move between the given levels")
        ends = grid[width - 1:]
        sample = t_step + period * np.arange(1, span * oversample + 1) / oversample
        measured = np.interp(sample, ends, _sliding_mean(data, width))
        cases.append((grid - t_step, ends, sample, measured, edges - t_step))

    # times in periods, because the solver's difference step is relative only above one
    scale = np.array([1.0, period, 1.0, period, period])

    def residual(q):
        out = []
        for offset, ends, sample, measured, relative in cases:
            model = _sliding_mean(sampled_bias_step(offset, relative, period, *(q * scale), out_tau), width)
            out.append(np.interp(sample, ends, model) - measured)
        return np.concatenate(out)

    bounds = ([0.0, 0.01, 0.0, 0.0, 0.01], [3.0, 10.0, 2.5, 2.0, 20.0])
    best = None
    # the committed model table holds these to one part in a million. at the solver's default
    # tolerances of 1e-8 a change of 1e-12 in the record moved the replica share by 1e-6, so
    # the solver is taken to 1e-12, where the same change moves it by about 1e-7
    for ratio, gain, delay, trim_tau in itertools.product((0.8, 1.4), (0.3, 0.8), (0.2, 1.0), (0.3, 1.5)):
        result = least_squares(residual, [ratio, 0.5, gain, delay, trim_tau], bounds=bounds,
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > MAX_BIAS_RMS:
        raise BenchError(f"the replica and trim fit leaves {rms:.2f} of the step, more than {MAX_BIAS_RMS}")
    # a parameter that the solver leaves within 1e-4 of a bound (0.2 ps for the times at
    # 500 MHz) lies on it. the solver stops short of the bound by a margin that comes and goes
    # with the last bits of the record (at ff 2.3e-23 s in one fit and 1.1e-30 s in the next),
    # so it is set to the bound
    fitted = best.x.copy()
    for low, high, index in zip(*bounds, range(fitted.size)):
        if fitted[index] - low < 1e-4:
            fitted[index] = low
        elif high - fitted[index] < 1e-4:
            fitted[index] = high
    ratio, replica_tau, gain, trim_delay, trim_tau = (float(x) for x in fitted * scale)
    return {"ratio": ratio, "replica_tau": replica_tau, "gain": gain, "trim_delay": trim_delay,
            "trim_tau": trim_tau, "rms": rms}


# drift and relock

def drift_margin_pct(period_ps, bounds):
    """Least margin by which the period stays inside [D(vhi), D(vlo)], in % of the period.

    bounds: iterable of (delay_at_vhi_ps, delay_at_vlo_ps), one pair per temperature.
    """
    margins = []
    for d_hi, d_lo in bounds:
        if d_hi >= d_lo:
            raise BenchError(f"delay at vhi {d_hi:.1f} ps is not below delay at vlo {d_lo:.1f} ps")
        margins.append(min(d_lo - period_ps, period_ps - d_hi) / period_ps * 100)
    if not margins:
        raise BenchError("no temperature to judge the drift margin")
    return min(margins)


def relock_cycles(times_ps, errors_ps, wake_ps, period_ps, tolerance_ps=5.0, final_count=20):
    """Reference cycles from wake until the phase error stays within tolerance of its final value.

    Final phase is the mean error of the last final_count comparisons, all of which must be
    after the wake.
    """
    t = np.asarray(times_ps, dtype=float)
    e = np.asarray(errors_ps, dtype=float)
    after = t > wake_ps
    t, e = t[after], e[after]
    if e.size < final_count + 1:
        raise BenchError(f"{e.size} comparisons after the wake, need more than {final_count}")
    final = np.mean(e[-final_count:])
    outside = np.flatnonzero(np.abs(e - final) > tolerance_ps)
    if outside.size and outside[-1] >= e.size - final_count:
        raise BenchError("the phase error has not settled by the end of the run")
    first = outside[-1] + 1 if outside.size else 0
    return int(math.floor((t[first] - wake_ps) / period_ps)), float(final)


def output_pole(time, source, output, start, stop, taus=np.geomspace(1e-12, 1e-8, 241)):
    """Pole between the trim's diode and the stage gate, from their voltages over [start, stop].

    The source passed through one pole must follow the output up to a constant offset, which
    the matched diodes keep small. Both are put on a grid of 2 ps, and the pole is the grid
    value of least rms, refined by a parabola through its neighbours. Returns seconds.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 2 or source.shape != time.shape or output.shape != time.shape or np.any(np.diff(time) <= 0):
        raise BenchError("the bias record has no rising time axis of the length of its values")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise BenchError("the bias record holds a value that is not a number")
    if start < time[0] or stop > time[-1] or stop - start < 100 * (taus[-1] - taus[0]) / len(taus):
        raise BenchError("the record does not cover the window of the output pole")
    step = 2e-12
    grid = np.arange(start, stop, step)
    x = np.interp(grid, time, source)
    y = np.interp(grid, time, output)
    if np.ptp(x) < 1e-4:
        raise BenchError("the trim's diode does not move in the window of the output pole")

    # the filter starts settled at the output's own level less the window's offset
    start_level = y[0] - (np.mean(y[:50]) - np.mean(x[:50]))

    def misfit(tau):
        keep = math.exp(-step / tau)
        filtered = lfilter([1 - keep], [1, -keep], x, zi=[keep * start_level])[0]
        difference = y - filtered
        return float(np.sqrt(np.mean((difference - difference.mean()) ** 2)))

    errors = np.array([misfit(tau) for tau in taus])
    k = int(np.argmin(errors))
    if k == 0 or k == len(taus) - 1:
        raise BenchError(f"the output pole lies at the edge of its search, {taus[k]:.3g} s")
    a, b, c = errors[k - 1:k + 2]
    shift = 0.5 * (a - c) / (a - 2 * b + c) if a - 2 * b + c > 0 else 0.0
    return float(taus[k] * (taus[k + 1] / taus[k]) ** shift)


def bias_response(run):
    """Wake cycles and the replica and trim fit from a bias run (blocks.run_bias)."""
    record, period = run.record, run.period
    time = record.time
    copies = [np.abs(record.column(name)) for name in ("i(vcopy)", "i(vsp)", "i(vsn)")]

    # wake: cycle averages after the enable against the settled values at vlo
    from .blocks import BIAS_WAKE_AT
    count = int(round((run.wake_end - BIAS_WAKE_AT) / period))
    settled = [cycle_averages(time, value, run.wake_end - 4 * period, period, 4).mean() for value in copies]
    averages = np.array([cycle_averages(time, value, BIAS_WAKE_AT, period, count) for value in copies])
    wake = wake_cycles(averages, np.array(settled))

    # control step: stage current, both starve devices
    stage = copies[1] + copies[2]
    steps = []
    for t_step, t_next in ((run.t_up, run.t_down), (run.t_down, None)):
        before = cycle_averages(time, stage, t_step - 4 * period, period, 4).mean()
        end = t_next if t_next is not None else time[-1]
        after = cycle_averages(time, stage, end - 5 * period, period, 4).mean()
        steps.append((t_step, before, after, int((end - t_step) / period) - 6))
    # the deck's bias clock rises at every whole period from zero
    edges = period * np.arange(int(time[-1] / period) + 2)
    out_tau = output_pole(time, record.column("v(xbias.vbi)"), record.column("v(vbp)"),
                          run.t_up - 4 * period, time[-1])
    fitted = fit_sampled_bias(time, stage, steps, period, edges, out_tau)
    return {"wake_cycles": wake, "out_tau": out_tau, **fitted}


def model_parameters(vdd, bias, bias_fit, pumps, detector, runs, period_ps=2000.0):
    """Parameter table of mdll_model from the block runs.

    runs: LineRun objects (blocks.run_line) at any reference period; every measured slot is a
    point of its band's delay against starve current.
    """
    cs_ff = bias.cs_ff
    i_norm = float(starve_ua(cs_ff, bias.vmid, period_ps))
    rows = []
    for run in runs:
        period = run.period * 1e12
        for slot, delay, vctl in zip(run.slots, run.delays, run.vctl):
            rows.append((slot.code, float(vctl), period, delay * 1e12))
    cs_slow, coefficients, x_min, x_max, worst = fit_line_two_clocks(rows, cs_ff, i_norm)
    values = {
        "vdd": vdd, "vlo": bias.vlo, "vmid": bias.vmid, "vhi": bias.vhi,
        "cs_ff": cs_ff, "cs_slow_ff": cs_slow, "c_loop_ff": pumps[1].c_loop_ff, "i_norm_ua": i_norm,
        "line_x_min": x_min, "line_x_max": x_max,
    }
    for band in range(BANDS):
        for index, value in enumerate(coefficients[band]):
            values[f"line_{band:02d}_c{index}"] = value
    # the model takes both at 500 MHz: the replica current is fixed by vctl and the trim's step
    # is a charge, so each goes with the period of the bias run
    values["bias_replica_ratio"] = bias_fit["ratio"] * FAST_PS / (bias.period * 1e12)
    values["bias_replica_tau_ps"] = bias_fit["replica_tau"] * 1e12
    values["bias_trim_gain"] = bias_fit["gain"] * FAST_PS / (bias.period * 1e12)
    values["bias_trim_delay_ps"] = bias_fit["trim_delay"] * 1e12
    values["bias_trim_tau_ps"] = bias_fit["trim_tau"] * 1e12
    values["bias_out_tau_ps"] = bias_fit["out_tau"] * 1e12
    values["bias_wake_ps"] = max(bias_fit["wake_cycles"], 1) * bias.period * 1e12
    # the levels are held by the bench, the same for every group; the base group's are kept
    starve = starve_ua(cs_ff, pumps[1].vctl, period_ps)
    for index in range(len(pumps[1].vctl)):
        values[f"pump_vctl_{index}"] = float(pumps[1].vctl[index])
        for group, pump in enumerate(pumps):
            values[f"pump{group}_up_{index}"] = float(pump.up_ua[index] / starve[index])
            values[f"pump{group}_dn_{index}"] = float(pump.dn_ua[index] / starve[index])
    values["pfd_reset_ps"] = detector.reset_ps
    values["retime_window_ps"] = detector.window_ps
    gates = [run.gate for run in runs]
    taps = [run.tap for run in runs]
    values["gate_ps"] = float(np.mean(gates)) * 1e12
    values["tap_ps"] = float(np.mean(taps)) * 1e12
    return values, coefficients, worst
