import math

import numpy as np
import pytest

from mdllmeas import MeasureError, read_record
from mdllmeas import spacing as meas

PERIOD = 2e-9
SPACING = PERIOD / 9
PS = 1e-12
VDD = 0.7
RAMP = 20e-12


def cycle_intervals(errors):
    # intervals of one cycle whose edges sit at k T/9 + errors[k], the tenth edge a cycle later
    errors = np.append(errors, errors[0])
    return SPACING + np.diff(errors)


def test_equal_intervals_give_zero():
    intervals = np.full(9, SPACING)
    assert meas.peak_to_peak(intervals) == 0
    assert np.all(meas.edge_errors(intervals) == 0)
    assert meas.spur_dbc(intervals) == -math.inf


def test_peak_to_peak_takes_largest_less_smallest():
    intervals = np.full(9, SPACING)
    intervals[2] += 6 * PS
    intervals[7] -= 4 * PS
    assert meas.peak_to_peak(intervals) == pytest.approx(10 * PS, rel=1e-9)


@pytest.mark.parametrize("m", [1, 2, 3, 4])
@pytest.mark.parametrize("amplitude", [0.5 * PS, 2 * PS, 5 * PS])
def test_sinusoidal_edge_error_gives_analytic_spur(m, amplitude):
    # phase modulation of amplitude beta = 2 pi A / (T/9) puts beta / 2 in each sideband
    k = np.arange(9)
    intervals = cycle_intervals(amplitude * np.cos(2 * math.pi * m * k / 9 + 0.3))
    expected = 20 * math.log10(math.pi * amplitude / SPACING)
    spurs = meas.spurs_dbc(intervals)
    assert spurs[m - 1] == pytest.approx(expected, abs=0.1)
    assert meas.spur_dbc(intervals) == pytest.approx(expected, abs=0.1)
    others = np.delete(spurs, m - 1)
    assert np.all(others < expected - 60)


def test_one_picosecond_at_the_reference_rate():
    # 1 ps at 4.5 GHz is -37 dBc, a factor of two is 6 dB
    k = np.arange(9)
    one = meas.spur_dbc(cycle_intervals(1 * PS * np.sin(2 * math.pi * k / 9)))
    two = meas.spur_dbc(cycle_intervals(2 * PS * np.sin(2 * math.pi * k / 9)))
    assert one == pytest.approx(-36.99, abs=0.05)
    assert two - one == pytest.approx(6.02, abs=0.01)


def test_edge_order_changes_the_spur_not_the_spread():
    intervals = np.full(9, SPACING)
    intervals[:4] += 3 * PS
    intervals[4:8] -= 3 * PS
    swapped = intervals[[0, 4, 1, 5, 2, 6, 3, 7, 8]]
    assert meas.peak_to_peak(swapped) == meas.peak_to_peak(intervals)
    assert meas.spur_dbc(swapped) < meas.spur_dbc(intervals) - 3


def test_edge_errors_follow_the_edges():
    errors = np.array([0, 3, -2, 5, 1, 0, -4, 2, 1]) * PS
    intervals = cycle_intervals(errors)
    assert meas.edge_errors(intervals) == pytest.approx(errors - errors[0], abs=1e-18)
    late = cycle_intervals(errors[::-1])
    assert not np.allclose(meas.edge_errors(late), meas.edge_errors(intervals), rtol=0, atol=0.5 * PS)


def test_cycle_edges_closes_each_cycle_with_the_next_first_edge():
    starts = 1e-9 + np.arange(4) * PERIOD
    out = np.concatenate([start + 50 * PS + np.arange(9) * SPACING for start in starts])
    rows = meas.cycle_edges(out, starts)
    assert rows.shape == (3, 10)
    assert rows[1, -1] == out[18]
    assert meas.intervals_of(rows[0]) == pytest.approx(np.full(9, SPACING), abs=1e-18)


@pytest.mark.parametrize("drop", [0, 4, 8])
def test_missing_output_edge_fails(drop):
    starts = 1e-9 + np.arange(3) * PERIOD
    out = np.concatenate([start + 50 * PS + np.arange(9) * SPACING for start in starts])
    out = np.delete(out, drop)
    with pytest.raises(MeasureError, match="output edges"):
        meas.cycle_edges(out, starts)


def test_extra_output_edge_fails():
    starts = 1e-9 + np.arange(3) * PERIOD
    out = np.concatenate([start + 50 * PS + np.arange(9) * SPACING for start in starts])
    out = np.sort(np.append(out, out[3] + 60 * PS))
    with pytest.raises(MeasureError, match="10 output edges"):
        meas.cycle_edges(out, starts)


@pytest.mark.parametrize("values, message", [
    ([1, 3, 2], "do not rise"),
    ([1, np.nan, 3], "not finite"),
])
def test_garbled_edges_fail(values, message):
    with pytest.raises(MeasureError, match=message):
        meas.cycle_edges(np.array(values, dtype=float) * 1e-9, [0, 5e-9])


@pytest.mark.parametrize("intervals", [np.full(8, SPACING), np.append(np.full(8, SPACING), -SPACING),
                                       np.append(np.full(8, SPACING), np.nan)])
def test_garbled_intervals_fail(intervals):
    with pytest.raises(MeasureError):
        meas.peak_to_peak(intervals)
    with pytest.raises(MeasureError):
        meas.spurs_dbc(intervals)


def test_line_delay_pairs_the_edge_a_period_later():
    p0 = 1e-9 + np.arange(4) * PERIOD
    p9 = p0 + PERIOD + 7 * PS
    assert meas.line_delay(p0, p9, p0[1], PERIOD) == pytest.approx(PERIOD + 7 * PS, abs=1e-18)
    early = p0 + PERIOD - 7 * PS
    assert meas.line_delay(p0, early, p0[1], PERIOD) == pytest.approx(PERIOD - 7 * PS, abs=1e-18)


def test_line_delay_needs_its_edges():
    p0 = 1e-9 + np.arange(3) * PERIOD
    with pytest.raises(MeasureError, match="p9 edges"):
        meas.line_delay(p0, p0[:1] + PERIOD, p0[2], PERIOD)
    with pytest.raises(MeasureError, match="no p0 edge"):
        meas.line_delay(p0, p0 + PERIOD, p0[1] + 5 * PS, PERIOD)


@pytest.mark.parametrize("order", [[3, 7, 12], [12, 7, 3], [7, 12, 3]])
def test_worst_seed_in_any_order(order):
    pps = {3: 9.0, 7: 21.5, 12: 14.0}
    results = {seed: {"pp": pps[seed]} for seed in order}
    assert meas.worst(results) == 7


@pytest.mark.parametrize("order", [[4, 9], [9, 4]])
def test_worst_seed_tie_takes_the_lower(order):
    results = {seed: {"pp": 5.0} for seed in order}
    assert meas.worst(results) == 4


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        meas.worst({})


def clock(rises, width):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + width - RAMP / 2, rise + width + RAMP / 2]
        values += [0, VDD, VDD, 0]
    return np.array(times), np.array(values)


def write_run(path, errors_ps, delay_error_ps=0.0, cycles=4, drop=None):
    p0 = 0.5e-9 + np.arange(cycles) * PERIOD
    stages = [p0 + k * SPACING for k in range(1, 10)]
    stages[-1] = p0 + PERIOD + delay_error_ps * PS
    out = np.concatenate([start + 80 * PS + np.arange(9) * SPACING + np.asarray(errors_ps) * PS for start in p0])
    if drop is not None:
        out = np.delete(out, drop)
    traces = {"v(p0)": clock(p0, SPACING), "v(p9)": clock(stages[-1], SPACING),
              "v(clk_out)": clock(out, SPACING / 2)}
    traces.update({f"v(p{k})": clock(stages[k - 1], SPACING) for k in range(1, 9)})
    stop = p0[-1] + 1.5 * PERIOD
    grid = np.unique(np.concatenate([np.linspace(0, stop, 500)] + [t for t, _ in traces.values()]))
    names = list(traces)
    columns = [grid] + [np.interp(grid, *traces[name]) for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(["time"] + names), comments="")
    return path


def test_run_figures_from_a_wave(tmp_path):
    errors = [0, 2, -1, 3, 0, -2, 1, 0, -1]
    record = read_record(write_run(tmp_path / "run.txt", errors, delay_error_ps=1.5))
    figures = meas.spacing(record, VDD, PERIOD, stages=[f"v(p{k})" for k in range(1, 9)])
    expected = cycle_intervals(np.array(errors) * PS)
    assert figures["intervals"] == pytest.approx(expected, abs=1e-16)
    assert figures["pp"] == pytest.approx(np.ptp(expected), abs=1e-16)
    assert figures["line_delay"] == pytest.approx(PERIOD + 1.5 * PS, abs=1e-16)
    assert figures["interval_move"] == pytest.approx(0, abs=1e-16)
    stages = np.diff(figures["line_edges"])
    assert stages[:8] == pytest.approx(np.full(8, SPACING), abs=1e-16)
    assert stages[8] == pytest.approx(SPACING + 1.5 * PS, abs=1e-16)
    latency = figures["edges"][:9] - figures["line_edges"][:9]
    assert latency == pytest.approx(80 * PS + np.array(errors) * PS, abs=1e-16)


def test_run_with_a_lost_edge_fails(tmp_path):
    record = read_record(write_run(tmp_path / "run.txt", np.zeros(9), drop=22))
    with pytest.raises(MeasureError, match="output edges"):
        meas.spacing(record, VDD, PERIOD)


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, np.zeros(9))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_record(path)


def stage_devices(rng):
    labels = []
    for k in range(1, 10):
        stage = f"n.xline.xs{k}."
        labels += [stage + role for role in ("nps1", "npi1", "nni1", "nns1", "nps2", "npi2", "nni2", "nns2")]
        labels += [f"{stage}{device}{b}" for device in ("nsa", "npsa", "nsb", "npsb", "nta", "ntb", "nbi", "npbi")
                   for b in range(5)]
        labels += [f"n.xline.xm{k}.nn1", f"n.xline.xm{k}.np1"]
    labels += [f"n.xline.xa{k}.{device}" for k in range(2, 10) for device in ("nn1", "np1")]
    labels += ["n.xline.xfb.nn1", "n.xline.xfb.np1"]
    return [(label, 1, float(rng.normal()) * 1e-3) for label in labels]


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_stage_shares_recover_the_device_sensitivities(first, second):
    from mdllbench.spacing import Search, stage_shares

    rng = np.random.default_rng(5)
    searches, stages = {}, []
    for seed in range(1, 21):
        devices = stage_devices(rng)
        offsets = {label: shift for label, _, shift in devices}
        # ps per mV on the first inverter's nmos, the second's pmos starve and the side taps
        taps = [sum(offsets[f"{tap}.{device}"] for tap in (f"n.xline.xa{k + 1}" if k < 9 else "n.xline.xfb",
                                                           f"n.xline.xm{k}") for device in ("nn1", "np1"))
                for k in range(1, 10)]
        delay = np.array([first * offsets[f"n.xline.xs{k}.nni1"] + second * offsets[f"n.xline.xs{k}.nps2"]
                          + 0.1 * taps[k - 1] for k in range(1, 10)]) * 1e-9
        searches[seed] = Search(seed, devices=devices)
        stages.append(delay - delay.mean())
    shares = stage_shares(searches, np.array(stages))
    assert shares["nni1"][0] == pytest.approx(first * 1e-9, rel=1e-6)
    assert shares["nps2"][0] == pytest.approx(second * 1e-9, rel=1e-6)
    assert shares["taps"][0] == pytest.approx(0.1 * 1e-9, rel=1e-6)
    assert abs(shares["bank"][0]) < 1e-15 and abs(shares["complements"][0]) < 1e-15
    assert sum(share for _, _, share in shares.values()) == pytest.approx(1)
    assert shares["nni1"][2] > shares["nps2"][2] if abs(first) > abs(second) else shares["nni1"][2] < shares["nps2"][2]


def test_stage_shares_fail_on_a_missing_device():
    from mdllbench.spacing import Search, stage_shares

    devices = stage_devices(np.random.default_rng(1))[1:]
    with pytest.raises(KeyError):
        stage_shares({1: Search(1, devices=devices)}, np.zeros((1, 9)))


def write_line_wave(path, p9_late_ps):
    # p0 rises every period, p9 one period plus p9_late_ps after each p0 edge
    p0 = 0.5e-9 + np.arange(3) * PERIOD
    times, columns = [], {"v(p0)": [], "v(xline.p9)": []}
    grid = np.linspace(0, 7e-9, 7001)
    for name, rises in (("v(p0)", p0), ("v(xline.p9)", p0 + PERIOD + p9_late_ps * PS)):
        phase = np.zeros_like(grid)
        for rise in rises:
            phase += np.clip((grid - rise) / RAMP + 0.5, 0, 1) - np.clip((grid - rise - PERIOD / 2) / RAMP + 0.5, 0, 1)
        columns[name] = VDD * phase
    np.savetxt(path, np.column_stack([grid, columns["v(p0)"], columns["v(xline.p9)"]]), fmt="%.12e",
               header=" time v(p0) v(xline.p9)", comments="")
    return read_record(path)


@pytest.mark.parametrize("late", [136.0, -40.0])
def test_delay_only_reads_the_line_delay_of_the_last_launch(tmp_path, late):
    from mdllbench.spacing import delay_only

    record = write_line_wave(tmp_path / "line.txt", late)
    assert delay_only(record, VDD) == pytest.approx(PERIOD + late * PS, abs=0.05 * PS)


def test_delay_only_fails_without_a_second_p0_edge(tmp_path):
    from mdllbench.spacing import delay_only

    record = write_line_wave(tmp_path / "line.txt", 0.0)
    record.data[:, 1] = 0.0
    with pytest.raises(MeasureError):
        delay_only(record, VDD)
