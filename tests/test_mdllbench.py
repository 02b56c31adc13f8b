import math
from pathlib import Path

import numpy as np
import pytest

from mdllbench import blocks, fit, model
from mdllbench.blocks import BenchError, header_at, Corner

CASES = Path(__file__).parent / "cases"


# bandwidth and loop gain

def test_bandwidth_exact():
    assert fit.bandwidth_hz(0.31, 500e6) / 1e6 == pytest.approx(29.9, abs=0.05)
    # half the gain: the -3 dB point of H(z) = a / (1 - (1 - a) / z) found on a fine grid
    a = 0.155
    theta = np.linspace(1e-4, 1.0, 200001)
    gain = np.abs(a / (1 - (1 - a) * np.exp(-1j * theta)))
    expected = theta[np.argmin(np.abs(gain - 2 ** -0.5))] / (2 * np.pi) * 500
    assert fit.bandwidth_hz(a, 500e6) / 1e6 == pytest.approx(expected, abs=0.01)
    assert fit.bandwidth_hz(0.31, 250e6) / 1e6 == pytest.approx(29.9 / 2, abs=0.05)


def test_loop_bandwidth_two_tap():
    # with no late share the two-tap loop is the first-order loop
    assert fit.loop_bandwidth_hz(0.31, 500e6, late=0) / 1e6 == pytest.approx(29.87, abs=0.01)
    assert fit.loop_bandwidth_hz(0.155, 500e6, late=0) == pytest.approx(fit.bandwidth_hz(0.155, 500e6), rel=1e-4)
    a, a0 = fit.loop_gain(116.0, 2500.0, 1500.0)
    assert fit.loop_bandwidth_hz(a0, 500e6) == pytest.approx(fit.bandwidth_hz(a, 500e6), rel=0.03)
    # four times the pump leaves the 8 to 25 MHz row far behind
    assert fit.loop_bandwidth_hz(4 * a0, 500e6) > 100e6
    # a loop that never falls 3 dB reads half the reference
    assert fit.loop_bandwidth_hz(1.9, 500e6, late=0) == pytest.approx(250e6)


def test_bandwidth_outside():
    for a in (0.0, 1.0, -0.1, 0.9):
        with pytest.raises(BenchError):
            fit.bandwidth_hz(a, 500e6)


def test_loop_gain_static():
    a, a0 = fit.loop_gain(116.0, -2500.0, 1500.0, buffer_stages=0)
    assert a0 == pytest.approx(116e-6 * 2.5e-9 / 1.5e-12)
    assert a == pytest.approx(a0)


def test_loop_gain_buffer_term():
    a, a0 = fit.loop_gain(116.0, 2500.0, 1500.0)
    # the recurrence of the comparisons, seven ninths now and two ninths a cycle later
    e = [1.0, 1.0 - 7 * a0 / 9]
    for _ in range(60):
        e.append((1 - 7 * a0 / 9) * e[-1] - 2 * a0 / 9 * e[-2])
    assert e[-1] / e[-2] == pytest.approx(1 - a, rel=1e-6)
    assert a > a0


def test_gain_from_response():
    errors = 3.0 + 200 * 0.8 ** np.arange(60)
    assert fit.gain_from_response(errors) == pytest.approx(0.2, abs=2e-3)
    assert fit.gain_from_response(-errors) == pytest.approx(0.2, abs=2e-3)
    # half the gain reads half
    slow = 200 * 0.9 ** np.arange(80)
    assert fit.gain_from_response(slow) == pytest.approx(0.1, abs=2e-3)
    with pytest.raises(BenchError):
        fit.gain_from_response(np.full(30, 100.0))


# fits on synthetic data

def test_line_fit_recovers_coefficients():
    rng = np.random.default_rng(1)
    truth = {band: (7.5 + 0.06 * band, -0.5 - 0.002 * band, 0.05) for band in range(32)}
    points = []
    for band, (c0, c1, c2) in truth.items():
        for current in rng.uniform(8, 26, size=5):
            x = math.log(current / 20)
            points.append((band, current, math.exp(c0 + c1 * x + c2 * x * x)))
    coefficients, x_min, x_max, worst = fit.fit_line(points, 20)
    for band, c in truth.items():
        assert coefficients[band] == pytest.approx(c, abs=1e-9)
    assert worst < 1e-6
    assert x_min < x_max
    d = fit.line_delay_ps(coefficients, 3, 20.0, 20, x_min, x_max)
    assert d == pytest.approx(math.exp(truth[3][0]))


def test_line_fit_missing_band():
    points = [(band, current, 2000.0) for band in range(31) for current in (10, 15, 20)]
    with pytest.raises(BenchError, match="band 31"):
        fit.fit_line(points, 20)


def test_lock_point():
    v = np.array([0.30, 0.35, 0.40, 0.45, 0.50])
    d = 2000 - 2600 * (v - 0.41) + 3000 * (v - 0.41) ** 2
    v_lock, slope = fit.lock_point(v, d, 2000.0)
    assert v_lock == pytest.approx(0.41, abs=1e-9)
    assert slope == pytest.approx(-2600, rel=1e-6)
    with pytest.raises(BenchError):
        fit.lock_point(v, d, 3000.0)


def test_middle_band():
    d_lo = [1400 + 140 * code for code in range(32)]
    d_hi = [1070 + 100 * code for code in range(32)]
    band, c_lo, c_hi = fit.middle_band(d_lo, d_hi, 2000)
    assert (c_lo, c_hi, band) == (5, 9, 7)
    # an even count of codes takes the upper middle
    d_hi = [1170 + 100 * code for code in range(32)]
    assert fit.middle_band(d_lo, d_hi, 2000) == (7, 5, 8)
    with pytest.raises(BenchError):
        fit.middle_band(d_hi, d_lo, 2000)


BIAS_PERIOD = 2e-9
BIAS_TRUTH = {"ratio": 1.2, "replica_tau": 1.2e-9, "gain": 0.4, "trim_delay": 0.35e-9, "trim_tau": 1.4e-9}


def synthetic_bias(out_tau=0.0, **changes):
    # a step up and back of 2 uA on 10 uA, both on reference edges as in the bias deck, with ripple
    truth = {**BIAS_TRUTH, **changes}
    period = BIAS_PERIOD
    time = np.arange(0, 120e-9, 5e-12)
    edges = period * np.arange(61)
    parameters = [truth[name] for name in ("ratio", "replica_tau", "gain", "trim_delay", "trim_tau")]
    value = 10 + 0.03 * np.sin(2 * np.pi * time / period)
    for at, size in ((20e-9, 2.0), (70e-9, -2.0)):
        value = value + size * fit.sampled_bias_step(time - at, edges - at, period, *parameters, out_tau)
    steps = [(20e-9, 10.0, 12.0, 19), (70e-9, 12.0, 10.0, 19)]
    return time, value, steps, period, edges


# range figures of the band scan

def geometric_scan(first_lo, step, span):
    lo = first_lo * step ** np.arange(fit.BANDS)
    return lo, lo / span


def test_band_figures_known_scan():
    # bands 6% apart, each spanning 1.2: neighbours overlap by (1 - 1.06/1.2) / (1 - 1/1.2) = 70%
    lo5, hi5 = geometric_scan(1500.0, 1.06, 1.2)
    lo3, hi3 = geometric_scan(2500.0, 1.06, 1.2)
    found = fit.band_figures({500e6: (lo5, hi5), 300e6: (lo3, hi3)})
    assert found["fout_max_ghz"] == pytest.approx(9 / 1.25, rel=1e-9)
    assert found["fout_min_ghz"] == pytest.approx(9e3 / lo3[-1], rel=1e-9)
    ranges = lo5 - hi5
    assert found["overlap_min_pct"] == pytest.approx(100 * (lo5[0] - hi5[1]) / ranges[0], rel=1e-9)
    assert found["overlap_min_pct"] == pytest.approx(70.0, rel=1e-9)
    assert found["band_span_max"] == pytest.approx(1.2)
    assert found["step_max_pct"] == pytest.approx(6.0)
    assert found["mono_violations"] == 0


def test_band_figures_worst_rate_in_both_orders():
    wide = geometric_scan(2500.0, 1.06, 1.5)
    narrow = geometric_scan(1500.0, 1.06, 1.2)
    for first, second in ((wide, narrow), (narrow, wide)):
        found = fit.band_figures({300e6: first, 500e6: second})
        assert found["band_span_max"] == pytest.approx(1.5)
        assert found["span_min"] == pytest.approx(1.2)
    # the lower band of the pair whose overlap is least, at either rate
    lo, hi = geometric_scan(1500.0, 1.06, 1.2)
    tight_lo, tight_hi = lo.copy(), hi.copy()
    tight_hi[8] = tight_lo[7] * 0.99
    a = fit.band_figures({500e6: (lo, hi), 300e6: (tight_lo, tight_hi)})
    b = fit.band_figures({500e6: (tight_lo, tight_hi), 300e6: (lo, hi)})
    assert a["overlap_min_pct"] == pytest.approx(b["overlap_min_pct"])
    assert a["overlap_min_pct"] == pytest.approx(100 * 0.01 / 0.07)


def test_band_figures_order_violation():
    lo, hi = geometric_scan(1500.0, 1.06, 1.2)
    lo[4], lo[5] = lo[5], lo[4]
    found = fit.band_figures({500e6: (lo, hi), 300e6: geometric_scan(2500.0, 1.06, 1.2)})
    assert found["mono_violations"] == 1


def test_band_figures_refuses_bad_scans():
    good = geometric_scan(1500.0, 1.06, 1.2)
    with pytest.raises(BenchError):
        fit.band_figures({500e6: good})
    with pytest.raises(BenchError):
        fit.band_figures({500e6: good, 300e6: (good[0][:31], good[1][:31])})
    broken = (good[0].copy(), good[1].copy())
    broken[0][3] = np.nan
    with pytest.raises(BenchError):
        fit.band_figures({500e6: good, 300e6: broken})
    # a band that tunes the wrong way
    with pytest.raises(BenchError):
        fit.band_figures({500e6: good, 300e6: (good[1], good[0])})


def test_sampled_bias_step_parts():
    offset = np.linspace(-2e-9, 40e-9, 4201)
    edges = BIAS_PERIOD * np.arange(-1, 21)
    replica = fit.sampled_bias_step(offset, edges, BIAS_PERIOD, 0.7, 1e-9, 0.0, 0.3e-9, 1e-9)
    assert replica == pytest.approx(0.7 * (1 - np.exp(-np.maximum(offset, 0) / 1e-9)), abs=1e-12)
    # no replica: the trim alone takes gain of the shortfall, after the first edge and its delay
    trim = fit.sampled_bias_step(offset, edges, BIAS_PERIOD, 0.0, 1e-9, 0.5, 0.3e-9, 1e-15)
    assert trim[offset < 2.3e-9] == pytest.approx(0, abs=1e-12)
    assert np.interp(4.0e-9, offset, trim) == pytest.approx(0.5, abs=1e-9)
    # the second edge's period held no trim for its first 0.3 ns and 0.5 after it
    assert np.interp(6.0e-9, offset, trim) == pytest.approx(0.5 + 0.5 * (1 - 0.5 * 1.7 / 2), abs=1e-5)
    assert trim[-1] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("changes", [{}, {"ratio": 0.7, "gain": 0.9}, {"gain": 0.8}, {"ratio": 2.4}])
def test_sampled_bias_fit_recovers_replica_and_trim(changes):
    truth = {**BIAS_TRUTH, **changes}
    got = fit.fit_sampled_bias(*synthetic_bias(**changes))
    for name, value in truth.items():
        assert got[name] == pytest.approx(value, rel=0.02), name
    assert got["rms"] < 0.005


def test_sampled_bias_fit_with_the_output_pole():
    # the stage current lags by a known pole; fitted with it the trim is found again, and fitted
    # without it the lag goes into the trim's timing
    got = fit.fit_sampled_bias(*synthetic_bias(out_tau=0.5e-9), out_tau=0.5e-9)
    for name, value in BIAS_TRUTH.items():
        assert got[name] == pytest.approx(value, rel=0.02), name
    blind = fit.fit_sampled_bias(*synthetic_bias(out_tau=0.5e-9))
    assert blind["rms"] > got["rms"]


def test_sampled_bias_fit_holds_to_a_part_in_a_million():
    # fitted without the output pole the fit leaves a residue, as on a transistor record; a
    # change of 1e-12 in the record must not move a parameter by the table's 1e-6
    time, value, steps, period, edges = synthetic_bias(out_tau=0.5e-9)
    first = fit.fit_sampled_bias(time, value, steps, period, edges)
    noise = np.random.default_rng(7).standard_normal(value.size)
    second = fit.fit_sampled_bias(time, value * (1 + 1e-12 * noise), steps, period, edges)
    for name in ("ratio", "replica_tau", "gain", "trim_tau"):
        assert second[name] == pytest.approx(first[name], rel=2e-7, abs=0), name


def test_sampled_bias_fit_sets_a_parameter_at_its_bound():
    # a trim without delay fits to a delay of exactly zero, not to a margin above it
    got = fit.fit_sampled_bias(*synthetic_bias(trim_delay=0.0))
    assert got["trim_delay"] == 0.0
    assert got["gain"] == pytest.approx(BIAS_TRUTH["gain"], rel=0.02)


def test_sampled_bias_step_output_pole():
    offset = np.linspace(0, 20e-9, 2001)
    edges = BIAS_PERIOD * np.arange(-1, 11)
    # replica alone through 1 ns and 0.5 ns: 1 - 2 exp(-t/1n) + exp(-t/0.5n)
    both = fit.sampled_bias_step(offset, edges, BIAS_PERIOD, 1.0, 1e-9, 0.0, 0.0, 1e-9, 0.5e-9)
    assert both == pytest.approx(1 - 2 * np.exp(-offset / 1e-9) + np.exp(-offset / 0.5e-9), abs=1e-9)
    # equal poles: 1 - (1 + t/tau) exp(-t/tau)
    equal = fit.sampled_bias_step(offset, edges, BIAS_PERIOD, 1.0, 1e-9, 0.0, 0.0, 1e-9, 1e-9)
    assert equal == pytest.approx(1 - (1 + offset / 1e-9) * np.exp(-offset / 1e-9), abs=1e-5)


def pole_record(tau, ripple=2e-3):
    # the trim's diode steps by 20 mV and back with reference ripple, the stage gate follows through tau
    time = np.arange(0, 60e-9, 1e-12)
    source = 0.45 + 0.02 * ((time > 20e-9) & (time < 40e-9)) + ripple * np.sin(2 * np.pi * time / 2e-9)
    keep = np.exp(-1e-12 / tau)
    output = np.empty_like(source)
    level = source[0] + 3e-3
    for k, value in enumerate(source):
        level = value + 3e-3 + (level - value - 3e-3) * keep
        output[k] = level
    return time, source, output


@pytest.mark.parametrize("tau", [0.25e-9, 0.5e-9, 1.0e-9])
def test_output_pole_known_answer(tau):
    time, source, output = pole_record(tau)
    assert fit.output_pole(time, source, output, 10e-9, 59e-9) == pytest.approx(tau, rel=0.03)


def test_output_pole_refuses_bad_input():
    time, source, output = pole_record(0.5e-9)
    # no lag at all lies at the edge of the search
    with pytest.raises(BenchError):
        fit.output_pole(time, source, source, 10e-9, 59e-9)
    garbled = output.copy()
    garbled[30000] = np.nan
    with pytest.raises(BenchError):
        fit.output_pole(time, source, garbled, 10e-9, 59e-9)
    with pytest.raises(BenchError):
        fit.output_pole(time, source[:100], output, 10e-9, 59e-9)
    with pytest.raises(BenchError):
        fit.output_pole(time, source, output, 10e-9, 80e-9)
    flat = np.full_like(source, 0.45)
    with pytest.raises(BenchError):
        fit.output_pole(time, flat, flat, 10e-9, 59e-9)


def test_sampled_bias_fit_refuses_bad_input():
    time, value, steps, period, edges = synthetic_bias()
    # the steps given the wrong sign
    swapped = [(at, after, before, span) for at, before, after, span in steps]
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time, value, swapped, period, edges)
    garbled = value.copy()
    garbled[5000] = np.nan
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time, garbled, steps, period, edges)
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time, value, [], period, edges)
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time, value, steps, period, edges[:5])
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time[:10000], value, steps, period, edges)
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time[:10000], value[:10000], steps, period, edges)
    with pytest.raises(BenchError):
        fit.fit_sampled_bias(time, value, [(20e-9, 10.0, 10.0, 19)], period, edges)


def test_wake_cycles_worst_of_both_orders():
    settled = np.array([10.0, 20.0])
    first = np.array([[5, 9.5, 9.9, 10, 10, 10], [10, 20, 20, 20, 20, 20]])
    assert fit.wake_cycles(first, settled) == 2
    assert fit.wake_cycles(first[::-1], settled[::-1]) == 2
    late = np.array([[10, 10, 10, 10, 10, 10], [5, 10, 15, 19, 19.8, 20]])
    assert fit.wake_cycles(late, settled) == 4
    with pytest.raises(BenchError):
        fit.wake_cycles(np.array([[5, 5, 5]]), np.array([10.0]))


# drift and relock

def test_drift_margin_worst_in_both_orders():
    cold = (1800.0, 2300.0)
    hot = (1950.0, 2100.0)
    assert fit.drift_margin_pct(2000, [cold, hot]) == pytest.approx(2.5)
    assert fit.drift_margin_pct(2000, [hot, cold]) == pytest.approx(2.5)
    # the low side worse, then the high side worse
    assert fit.drift_margin_pct(2000, [(1700.0, 2040.0)]) == pytest.approx(2.0)
    assert fit.drift_margin_pct(2000, [(1960.0, 2300.0)]) == pytest.approx(2.0)
    # a period outside the band is a negative margin
    assert fit.drift_margin_pct(2000, [(2100.0, 2400.0)]) == pytest.approx(-5.0)
    with pytest.raises(BenchError):
        fit.drift_margin_pct(2000, [(2300.0, 1800.0)])


def test_relock_known_sequence():
    period, wake = 2000.0, 10000.0
    # compared cycles start after the wake count; the error then decays to a final -1 ps
    cycles = np.arange(16, 60)
    times = wake + cycles * period + 310.0
    errors = np.full(cycles.size, -1.0)
    errors[:6] = [90.0, 60.0, 30.0, 10.0, 4.5, -6.5]
    count, final = fit.relock_cycles(times, errors, wake, period)
    assert final == pytest.approx(-1.0)
    # the last error outside 5 ps is -6.5 at cycle 21, so the run is settled from cycle 22
    assert count == 22


def test_relock_not_settled():
    times = 10000.0 + np.arange(1, 40) * 2000.0
    errors = 50 * np.cos(np.arange(39))
    with pytest.raises(BenchError):
        fit.relock_cycles(times, errors, 10000.0, 2000.0)
    with pytest.raises(BenchError):
        fit.relock_cycles(times[:10], np.zeros(10), 10000.0, 2000.0)


# input files

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, {"vdd": 0.7, "cs_ff": 100.0}, "a test")
    assert path.read_text().startswith("# generated by a test")
    assert model.read_params(path) == {"vdd": 0.7, "cs_ff": 100.0}
    with pytest.raises(BenchError):
        model.write_params(path, {"vdd": float("nan")}, "a test")


def test_params_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        model.read_params(tmp_path / "absent.txt")
    with pytest.raises(BenchError, match=":3:"):
        model.read_params(CASES / "params_garbled.txt")


def test_trace_garbled(tmp_path):
    with pytest.raises(BenchError, match=":3:"):
        model.read_trace(CASES / "trace_garbled.txt")
    with pytest.raises(BenchError):
        model.read_trace(tmp_path / "absent.trace")


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at ss\n.temp 125\n.param vdd=0.665\n")
    corner = Corner("ss", 0.665, 125.0, header, header)
    moved = header_at(corner, 75.0, tmp_path).read_text()
    assert ".temp 75\n" in moved and ".temp 125" not in moved
    header.write_text("* no temperature\n")
    with pytest.raises(BenchError):
        header_at(corner, 75.0, tmp_path)


def test_scenario_arguments(tmp_path):
    params = CASES / "model_params.txt"
    with pytest.raises(BenchError, match="scenario"):
        model.run_scenario(params, "phase", tmp_path, 6)
    with pytest.raises(BenchError, match="preset"):
        model.run_scenario(params, "settle", tmp_path, 6, preset="top")
    with pytest.raises(BenchError, match="band"):
        model.run_scenario(params, "settle", tmp_path, 32)
    with pytest.raises(BenchError):
        model.run_scenario(tmp_path / "absent.txt", "settle", tmp_path, 6)


def test_bias_drift_per_level():
    from mdllbench.blocks import Level, Slot, bias_drift
    lo, hi = Level("lo"), Level("hi")
    slots = [Slot(0, lo, False), Slot(0, lo), Slot(1, lo), Slot(2, lo), Slot(0, hi, False), Slot(0, hi), Slot(3, hi)]
    # pmos and nmos replica currents; vhi runs at a higher current, which is no drift
    currents = np.array([[9.0, 9.0], [10.0, 10.0], [10.02, 9.99], [10.05, 9.97], [20.0, 20.0], [20.0, 20.0],
                         [20.1, 20.04]]) * 1e-6
    assert bias_drift(slots, currents) == pytest.approx(0.005)
    # the nmos replica moving most, downwards, is found as well
    currents[3] = [10.01, 9.94e0]
    currents[3] *= 1e-6
    assert bias_drift(slots, currents) == pytest.approx(0.006)


def test_bias_drift_past_the_limit():
    from mdllbench.blocks import Level, Slot, bias_drift
    lo = Level("lo")
    slots = [Slot(0, lo), Slot(1, lo), Slot(2, lo)]
    with pytest.raises(BenchError, match="moved by 2.00%"):
        bias_drift(slots, np.array([[10.0, 10.0], [10.1, 10.0], [10.2, 10.0]]))
    with pytest.raises(BenchError, match="moved by 2.00%"):
        bias_drift(slots, np.array([[10.2, 10.0], [10.1, 10.0], [10.0, 10.2]]) * [1, 1])
    with pytest.raises(BenchError, match="no replica current"):
        bias_drift(slots, np.array([[0.0, 10.0], [10.1, 10.0], [10.2, 10.0]]))

def test_band_group_edges():
    # the pump ratio's groups in spice/cp.sp: bands 0-3, 4-11 and 12-31
    assert [blocks.band_group(band) for band in (0, 3, 4, 11, 12, 31)] == [0, 0, 1, 1, 2, 2]
    assert blocks.GROUP_PINS[blocks.band_group(5)] == ("vdd", "0", "0")
    assert blocks.GROUP_PINS[blocks.band_group(13)] == ("vdd", "vdd", "0")


def test_level_slots_settle_by_level():
    lo, hi = blocks.Level("lo"), blocks.Level("hi")
    slots = blocks.level_slots(7, [lo, hi], settle=(4, 16))
    assert len(slots) == 4 + 2 + 16 + 2
    assert [slot.measure for slot in slots[:6]] == [False] * 4 + [True] * 2
    assert [slot.level.key() for slot in slots if slot.measure] == [lo.key()] * 2 + [hi.key()] * 2
    assert len(blocks.level_slots(7, [lo, hi], settle=3)) == 10
    with pytest.raises(BenchError, match="settling counts"):
        blocks.level_slots(7, [lo, hi], settle=(4,))


SETTLING_START = """Warning: singular matrix:  check node xdut.xline.km4
Note: Starting dynamic gmin stepping
Warning: spfactor.c, 230, Pivot for step = 1666 not found
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node n.xdut.xret.ncw#di
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check nodes xdut.xinline.xk3.x and vsupply#branch
"""


def test_log_stepping_warnings_pass_once_a_stage_completes():
    from mdllbench import loop
    done = SETTLING_START + "Note: Source stepping completed\nInitial Transient Solution\nNo. of Data Rows : 84717\n"
    assert loop.failure_lines(done) == []


def test_log_stepping_warnings_fail_without_a_completed_stage():
    from mdllbench import loop
    failed = SETTLING_START + "Warning: source stepping failed\n"
    assert len(loop.failure_lines(failed)) >= 2
    # after the operating point, a pivot or singular matrix is a failure
    late = "Note: Source stepping completed\nInitial Transient Solution\nWarning: spfactor.c, 230, Pivot for step = 12 not found\n"
    assert loop.failure_lines(late) == ["Warning: spfactor.c, 230, Pivot for step = 12 not found"]

