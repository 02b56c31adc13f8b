import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mdllmeas import MeasureError, read_record
from mdllmeas.oneshot import read_signs

ROOT = Path(__file__).parent.parent
VDD = 0.7
PS = 1e-12
NS = 1e-9
RAMP = 20 * PS
RESET = 50 * PS
PERIOD = 2 * NS
NAMES = {"ref": "v(ref_det)", "fb": "v(fb)", "up": "v(up)", "dn": "v(dn)", "sign": "v(sign)", "clr": "v(clr)"}
LINE = {**NAMES, "p0": "v(p0)", "p9": "v(p9)"}


def steps(start, changes):
    # level changes crossing vdd/2 exactly at the given times
    times, values = [0.0], [start * VDD]
    level = start
    for time, new in changes:
        times += [time - RAMP / 2, time + RAMP / 2]
        values += [level * VDD, new * VDD]
        level = new
    return np.array(times), np.array(values)


def write_readings(path, errors_ps, drop=(), sign_level=None, extra_ref=False):
    # one detector comparison in every clr window, the reference edge 1 ns into it
    traces = {name: [] for name in LINE}
    clr, sign = [], []
    held = 0
    for number, error in enumerate(errors_ps):
        start = 3 * NS + 10 * NS * number
        ref = start + 1 * NS
        fb = ref + error * PS
        later = max(ref, fb)
        clr += [(start, 0), (start + 4 * NS, 1)]
        traces["ref"] += [(ref, 1), (ref + 1 * NS, 0)]
        traces["fb"] += [(fb, 1), (fb + 1 * NS, 0)]
        traces["up"] += [(ref, 1), (later + RESET, 0)]
        traces["dn"] += [(fb, 1), (later + RESET, 0)]
        # the line launched its edge half a period before clr fell
        traces["p0"] += [(start - PERIOD / 2, 1), (start, 0)]
        traces["p9"] += [(start - PERIOD / 2 + PERIOD + error * PS, 1), (start + PERIOD, 0)]
        if extra_ref and number == 0:
            traces["ref"] = [(start - 2 * NS, 1), (start - 1 * NS, 0)] + traces["ref"]
        decision = int(error > 0)
        if decision != held:
            sign.append((later + 30 * PS, decision))
            held = decision
    stop = 10 * NS * len(errors_ps) + 4 * NS

    columns = {"v(clr)": steps(1, clr), "v(sign)": steps(0, sign)}
    for role in ("ref", "fb", "up", "dn", "p0", "p9"):
        changes = [] if role in drop else sorted(traces[role])
        columns[LINE[role]] = steps(0, changes)
    if sign_level is not None:
        columns["v(sign)"] = (np.array([0.0, stop]), np.array([sign_level, sign_level]))

    grid = [np.linspace(0, stop, 400)] + [trace[0] for trace in columns.values()]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]
    data = [time] + [np.interp(time, *columns[name]) for name in LINE.values()]
    np.savetxt(path, np.column_stack(data), fmt="%.12e", header=" time " + " ".join(LINE.values()), comments="")
    return read_record(path)


def test_signs_and_errors(tmp_path):
    record = write_readings(tmp_path / "w.txt", [48.0, -31.0, 7.5, -2.0])
    found = read_signs(record, NAMES, VDD)
    assert [r["sign"] for r in found] == [1, 0, 1, 0]
    assert [r["up_first"] for r in found] == [1, 0, 1, 0]
    assert [r["phase_error_ps"] for r in found] == pytest.approx([48.0, -31.0, 7.5, -2.0], abs=0.01)
    assert [r["open_ns"] for r in found] == pytest.approx([3.0, 13.0, 23.0, 33.0], abs=1e-6)


def test_line_delay(tmp_path):
    record = write_readings(tmp_path / "w.txt", [48.0, -31.0])
    found = read_signs(record, LINE, VDD, PERIOD)
    assert [r["line_delay_ps"] for r in found] == pytest.approx([2048.0, 1969.0], abs=0.01)
    assert "line_delay_ps" not in read_signs(record, NAMES, VDD)[0]


@pytest.mark.parametrize("role", ["p0", "p9"])
def test_missing_line_edge_fails(tmp_path, role):
    record = write_readings(tmp_path / "w.txt", [48.0], drop=(role,))
    with pytest.raises(MeasureError, match=rf"no line edge on v\({role}"):
        read_signs(record, LINE, VDD, PERIOD)


def test_edge_before_window_is_not_paired(tmp_path):
    record = write_readings(tmp_path / "w.txt", [-20.0], extra_ref=True)
    found = read_signs(record, NAMES, VDD)
    assert found[0]["phase_error_ps"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("role", ["fb", "ref", "dn"])
def test_missing_edge_fails(tmp_path, role):
    record = write_readings(tmp_path / "w.txt", [25.0, -25.0], drop=(role,))
    with pytest.raises(MeasureError, match=rf"no rising edge on v\({role}"):
        read_signs(record, NAMES, VDD)


def test_unresolved_sign_fails(tmp_path):
    record = write_readings(tmp_path / "w.txt", [25.0], sign_level=0.35)
    with pytest.raises(MeasureError, match="not a logic level"):
        read_signs(record, NAMES, VDD)


def test_missing_vector_fails(tmp_path):
    record = write_readings(tmp_path / "w.txt", [25.0])
    with pytest.raises(MeasureError, match="v\\(sign_l\\)"):
        read_signs(record, {**NAMES, "sign": "v(sign_l)"}, VDD)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        read_record(ROOT / "tests" / "cases" / "garbled.txt")


def load_bench():
    spec = importlib.util.spec_from_file_location("oneshot_bench", ROOT / "benches" / "oneshot.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("order, gap_ps", [("pfd_early", -40.0), ("pfd_late", 40.0)])
def test_enables_open_in_low_phases(order, gap_ps):
    bench = load_bench()
    period = 2 * NS
    run = {"period": period, "readings": [(5, order, 1)]}
    en_line, en_pfd, clr, codes, _ = bench.schedule(run)

    opened_line, opened_pfd = en_line[0][0], en_pfd[0][0]
    assert (opened_pfd - opened_line - period) / PS == pytest.approx(gap_ps)
    assert clr[0] == (opened_pfd, 0)
    for time in (opened_line, opened_pfd, en_line[1][0], clr[1][0]):
        phase = (time / period - bench.LEAD) % 1
        assert bench.DUTY < phase < 1 - (bench.RAMP + 40 * PS) / period
    assert codes == [(0.0, 5)]


TABLE = {
    500: {"vlo": [(3, 1.95, 0), (4, 2.05, 1)], "vhi": [(8, 1.97, 0), (9, 2.01, 1)]},
    300: {"vlo": [(6, 3.30, 0), (7, 3.40, 1)], "vhi": [(15, 3.20, 0), (16, 3.34, 1)]},
}


def test_table_sign_must_follow_the_delay(monkeypatch):
    bench = load_bench()
    monkeypatch.setitem(bench.CODES, "nokit", TABLE)
    runs = bench.readings_of("nokit")
    assert [(run["rate"], run["extreme"]) for run in runs] == [(500, "vlo"), (500, "vhi"), (300, "vlo"), (300, "vhi")]
    assert [r[2] for r in runs[0]["readings"]] == [0, 0, 1, 1]
    assert [r[1] for r in runs[0]["readings"]] == ["pfd_early", "pfd_late"] * 2

    # code 6 at 3.30 ns is early against 3.333 ns, so an expected 1 is refused
    swapped = {**TABLE, 300: {**TABLE[300], "vlo": [(6, 3.30, 1), (7, 3.40, 0)]}}
    monkeypatch.setitem(bench.CODES, "nokit", swapped)
    with pytest.raises(SystemExit):
        bench.readings_of("nokit")


@pytest.mark.parametrize("drop", [300, "vhi"])
def test_table_must_be_whole(monkeypatch, drop):
    bench = load_bench()
    table = {rate: {extreme: codes for extreme, codes in extremes.items() if extreme != drop}
             for rate, extremes in TABLE.items() if rate != drop}
    monkeypatch.setitem(bench.CODES, "nokit", table)
    with pytest.raises(SystemExit):
        bench.readings_of("nokit")


RAW = """Title: settle
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.vbp)\tvoltage
\t2\tv(vctl)\tvoltage
\t3\tv(n.xdut.xcp.ndnd#t)\tvoltage
\t4\tv(ref_clk)\tvoltage
Values:
 0\t1.0e-09
\t0.50
\t0.31
\t0.0
\t0.7
 1\t2.0e-09
\t0.36
\t0.30
\t0.0
\t0.0
"""


def test_settled_nodes_take_the_last_point(tmp_path):
    bench = load_bench()
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    assert bench.settled_nodes(path) == {"xdut.vbp": pytest.approx(0.36), "vctl": pytest.approx(0.30)}


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Vals:"), RAW.replace("v(xdut.vbp)", "v(xdut.vbn)")])
def test_settled_nodes_fail_on_a_bad_file(tmp_path, text):
    bench = load_bench()
    path = tmp_path / "settle.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bench.settled_nodes(path)


@pytest.mark.parametrize("period", [2 * NS, 1 / 300e6])
def test_settling_run_ends_where_the_reading_run_starts(period):
    bench = load_bench()
    # settling run edges rise at period / 2 + n period, reading run edges at LEAD period + n period
    to_next_edge = (0.5 - bench.settle_end(period) / period) % 1
    assert to_next_edge == pytest.approx(bench.LEAD)
    assert bench.DUTY < 1 - bench.LEAD < 1
