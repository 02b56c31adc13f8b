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


def model_table(**changes):
    # D = (1450 + 100 band) ps x i_norm / I, so at 500 MHz and vlo the starve current is i_norm
    table = {"cs_ff": 100.0, "cs_slow_ff": 100.0, "vlo": 0.3, "vhi": 0.5, "i_norm_ua": 15.0,
             "line_x_min": -1.0, "line_x_max": 1.0}
    for band in range(32):
        table.update({f"line_{band:02d}_c0": np.log(1450 + 100 * band), f"line_{band:02d}_c1": -1.0,
                      f"line_{band:02d}_c2": 0.0})
    table.update(changes)
    return table


def write_table(path, table):
    path.write_text("# generated\n" + "".join(f"{name} = {float(value)!r}\n" for name, value in table.items()))
    return path


def test_codes_bracket_the_period(tmp_path):
    bench = load_bench()
    runs = bench.readings_of(bench.read_table(write_table(tmp_path / "tt.txt", model_table())))
    assert [(run["rate"], run["extreme"]) for run in runs] == [(500, "vlo"), (500, "vhi"), (300, "vlo"), (300, "vhi")]
    expected = {
        (500, "vlo"): [(5, 1950.0), (6, 2050.0)],
        (500, "vhi"): [(18, 1950.0), (19, 2010.0)],
        (300, "vlo"): [(5, 3250.0), (6, 3416.667)],
        (300, "vhi"): [(18, 3250.0), (19, 3350.0)],
    }
    for run in runs:
        codes = expected[run["rate"], run["extreme"]]
        assert [code for code, _, _ in run["codes"]] == [code for code, _ in codes]
        assert [delay / PS for _, delay, _ in run["codes"]] == pytest.approx([delay for _, delay in codes], abs=1e-3)
        assert [sign for _, _, sign in run["codes"]] == [0, 1]
    assert [r[2] for r in runs[0]["readings"]] == [0, 0, 1, 1]
    assert [r[1] for r in runs[0]["readings"]] == ["pfd_early", "pfd_late"] * 2


def test_delay_is_straight_outside_the_fit():
    bench = load_bench()
    # at 300 MHz and vlo x is ln 0.6, below a range that starts at -0.2
    table = model_table(line_x_min=-0.2, line_07_c2=0.5)
    inside = np.log(1450 + 700) + 0.2 + 0.5 * 0.04
    slope = -1.0 + 2 * 0.5 * -0.2
    assert bench.line_delay(table, 7, 300, "vlo") / PS == pytest.approx(np.exp(inside + slope * (np.log(0.6) + 0.2)))


def test_no_bracket_fails():
    bench = load_bench()
    table = model_table(**{f"line_{band:02d}_c0": np.log(1000.0) for band in range(32)})
    with pytest.raises(MeasureError, match="no two codes bracket T"):
        bench.readings_of(table)


@pytest.mark.parametrize("change", ["drop", "garble"])
def test_bad_model_table_fails(tmp_path, change):
    bench = load_bench()
    path = write_table(tmp_path / "tt.txt", model_table())
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("line_19_c1")]
    else:
        lines[3] = "vlo 0.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.readings_of(bench.read_table(path))


def test_reading_top_leaves_out_the_combiner():
    bench = load_bench()
    top = bench.reading_top().splitlines()
    assert top[0].startswith(".subckt mdll_reading ref ") and "clk_out" not in top[0]
    assert top[-1] == ".ends mdll_reading"
    assert not [line for line in top if line.split()[:1] and line.split()[0] in bench.LEFT_OUT]
    loads = [line.split() for line in top if line.startswith("Nload_")]
    taps = [f"a{i}" for i in range(1, 10)] + [f"m{i}" for i in range(1, 10)]
    # one 3-fin nmos and one 2-fin pmos on every tap, drain and source on the bulk
    for tap in taps:
        mine = sorted((fields[5], fields[-1]) for fields in loads if fields[2] == tap)
        assert mine == [("nmos_lvt", "nfin=3"), ("pmos_lvt", "nfin=2")]
    assert all(fields[1] == fields[3] == fields[4] for fields in loads)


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


OPERATING_POINT = """Warning: singular matrix:  check node n.xdut.nload_pm1#di
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdut.p0
Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_inside_a_completed_stepping_passes():
    bench = load_bench()
    assert bench.failures(OPERATING_POINT) == []
    failed = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdut.p0\n"
    assert bench.failures(failed) == ["Warning: singular matrix:  check node xdut.p0"]


def test_singular_matrix_after_the_stepping_fails():
    bench = load_bench()
    late = OPERATING_POINT + "Warning: singular matrix:  check node xdut.fb\n"
    assert bench.failures(late) == ["Warning: singular matrix:  check node xdut.fb"]
    stall = OPERATING_POINT + 'doAnalyses: TRAN:  Timestep too small; time = 4e-11: trouble with node "ref"\n'
    assert len(bench.failures(stall)) == 1
