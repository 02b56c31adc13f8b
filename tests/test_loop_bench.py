import re
from pathlib import Path

import numpy as np
import pytest

from mdllbench import compare, cosim, loop, model
from mdllbench.blocks import BenchError
from mdllbench.model import Response
from mdllmeas import MeasureError, Record
from mdllmeas.loop import edge_counts

ROOT = Path(__file__).parent.parent
VDD = 0.7


def test_reference_period_step():
    edges = loop.reference_edges(6, step_edge=3)
    assert edges[0] == pytest.approx(0.6e-9)
    assert np.diff(edges) == pytest.approx([2e-9, 2e-9, 1 / 495e6, 1 / 495e6, 1 / 495e6], abs=1e-18)
    assert np.diff(loop.reference_edges(4)) == pytest.approx([2e-9] * 3, abs=1e-18)


def test_pulse_train_keeps_picoseconds_late_in_a_run():
    edges = loop.reference_edges(80, step_edge=40)
    points = np.array(loop.pulse_train(edges, VDD, 0.4).split(), dtype=float).reshape(-1, 2)
    rises = points[1::4, 0]
    falls = points[3::4, 0]
    assert rises == pytest.approx(edges, abs=1e-15)
    assert (falls - rises)[-1] == pytest.approx(0.4 / 495e6, abs=1e-15)
    assert (falls - rises)[0] == pytest.approx(0.8e-9, abs=1e-15)


def write_raw(path, names, kinds, points):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(points)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    data = np.asarray(points, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_state_is_the_last_point(tmp_path):
    names = ["time", "v(vctl)", "v(xdut.vbn)", "v(n.xdut.xbias.nc#t)", "i(vsupply)"]
    kinds = ["time", "voltage", "voltage", "voltage", "current"]
    write_raw(tmp_path / "a.raw", names, kinds, [[0, 0.1, 0.2, 0.3, -1e-3], [1e-9, 0.4, 0.35, 0.3, -2e-3]])
    assert loop.read_state(tmp_path / "a.raw") == {"vctl": 0.4, "xdut.vbn": 0.35}


def test_state_garbled(tmp_path):
    names, kinds = ["time", "v(vctl)"], ["time", "voltage"]
    write_raw(tmp_path / "a.raw", names, kinds, [[0, 0.1], [1e-9, 0.4]])
    text = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(text[:-8])
    (tmp_path / "c.raw").write_bytes(text.replace(b"Binary:", b"Values:"))
    for name in ("b.raw", "c.raw"):
        with pytest.raises(loop.LoopError):
            loop.read_state(tmp_path / name)


def test_seed_leaves_the_drivers_to_the_logic():
    state = {"vctl": 0.3, "xdut.vbn": 0.35, "xd3.x": 0.7, "xdut.xd1.n": 0.1, "s_pre_lo": 0.7, "pre_lo": 0.7,
             "bias_en": 0.7, "b2": 0.7, "vdd": 0.7, "vddb": 0.7, "refsrc": 0.0, "xl2.x": 0.7}
    lines = loop.ic_lines(state)
    assert lines == [".ic v(vctl)=0.3", ".ic v(xdut.vbn)=0.35", ".ic v(xdut.xd1.n)=0.1", ".ic v(xl2.x)=0.7"]


def logic_record(codes):
    # one logic clock edge per 2 ns, each state held through its cycle
    time, columns = [], {name: [] for name in ("ref_clk", "state2", "state1", "state0")}
    for index, code in enumerate(codes):
        start = 1e-9 + 2e-9 * index
        for t, clock in ((start - 10e-12, 0.0), (start + 10e-12, VDD), (start + 0.8e-9, VDD),
                         (start + 0.82e-9, 0.0)):
            time.append(t)
            columns["ref_clk"].append(clock)
            for bit, name in zip((4, 2, 1), ("state2", "state1", "state0")):
                columns[name].append(VDD if code & bit else 0.0)
    names = ["time"] + [loop.PROBES[name] for name in columns]
    data = np.column_stack([time] + [columns[name] for name in columns])
    return Record("logic", names, data)


def test_logic_states_and_acquire():
    codes = [0] * 2 + [1] * 5 + [2] * 3 + [3] * 4
    clock, code = loop.logic_trace(logic_record(codes), VDD)
    assert list(code) == codes
    assert loop.state_cycles(code) == {"reset": 2, "search": 5, "acquire": 3, "locked": 4}
    assert loop.acquire_start(clock, code, "test") == pytest.approx(1e-9 + 2e-9 * 7)
    with pytest.raises(loop.LoopError, match="never reached acquire"):
        loop.acquire_start(clock, np.array([1] * 14), "test")


def test_wrapper_vectors_match_the_bridges():
    text = (ROOT / cosim.WRAPPER).read_text()
    inputs = re.search(r"assign \{([^}]*)\} = in_bits;", text)[1]
    assert [name.strip() for name in inputs.split(",")] == ["setup_clk", "ref_clk", "sign", "win"]
    assert [name.split("_")[0] for name in cosim.INPUTS] == ["setup", "ref", "sign", "win"]
    outputs = re.search(r"assign out_bits = \{([^}]*)\};", text, re.S)[1]
    names = []
    for name in (part.strip() for part in outputs.split(",")):
        if name == "band":
            names += ["b4", "b3", "b2", "b1", "b0"]
        elif name == "reg_rdata[6:4]":
            names += ["state2", "state1", "state0"]
        else:
            names.append({"pfd_clr": "clr"}.get(name, name))
    assert names == cosim.OUTPUTS
    width = int(re.search(r"output logic \[(\d+):0\]\s+out_bits", text)[1]) + 1
    assert width == len(cosim.OUTPUTS)


def response(errors, times=None, step_ps=0.0):
    errors = np.asarray(errors, dtype=float)
    times = np.arange(errors.size) * 2000.0 if times is None else times
    return Response(times, errors, step_ps, 7)


def test_settling_agreement_known_answer():
    decay = np.concatenate((200.0 * 0.8 ** np.arange(20), np.zeros(25)))
    faster = np.concatenate((200.0 * 0.6 ** np.arange(20), np.zeros(25)))
    pct, step = compare.settling_agreement(decay - 3.0, response(faster), 20)
    assert step == pytest.approx(197.0)
    assert pct == pytest.approx(100 * 59.2 / 197.0)
    with pytest.raises(BenchError):
        compare.settling_agreement(decay[:15], response(faster), 20)


def test_period_agreement_aligns_on_the_step():
    # model edges every 2000 ps from 1000 ps, compared 478 ps later; the period changes at the
    # falling edge after the rise at 23000 ps, so the rise at 25000 ps is still a short interval
    # and the model's first long one ends at 27020.2 ps (index 13)
    schematic = np.concatenate((np.full(10, 2.5), 2.5 - 20.2 * 0.8 ** np.arange(12)))
    modelled = np.concatenate((np.zeros(13), -20.2 * 0.7 ** np.arange(12)))
    times = 1478.0 + np.arange(modelled.size) * 2000.0
    step = response(modelled, times, step_ps=23800.0)
    pct = compare.period_agreement(schematic, 10, step, 2000.0, 2020.2)
    expected = 100 * np.max(np.abs(0.7 ** np.arange(12) - 0.8 ** np.arange(12)))
    assert pct == pytest.approx(expected)

    # a model one cycle late on the step is a large disagreement
    late = response(np.concatenate(([0.0], modelled[:-1])), times, step_ps=23800.0)
    assert compare.period_agreement(schematic, 10, late, 2000.0, 2020.2) > 90
    with pytest.raises(BenchError):
        compare.period_agreement(schematic, 4, step, 2000.0, 2020.2)


def correction_case(errors_ps, moves_mv, ripple_mv=3.0):
    # vctl steps by each cycle's move just after that cycle's reference edge, under a
    # reference-rate ripple that is the same in every cycle
    period = 2e-9
    times = 1e-9 + period * np.arange(len(errors_ps))
    time = np.linspace(0, times[-1] + period, 20001)
    vctl = np.full(time.size, 0.4)
    for t, move in zip(times, moves_mv):
        vctl[time > t + 0.1 * period] += move * 1e-3
    vctl += ripple_mv * 1e-3 * np.sin(2 * np.pi * (time - 1e-9) / period)
    return times, np.array(errors_ps) * 1e-12, time, vctl, period


def test_corrections_follow_the_error():
    errors = [20, 12, -6, 5, 1]
    moves = [2.0, 1.2, -0.6, 0.5, 0.1]
    assert loop.wrong_corrections(*correction_case(errors, moves)) == (0, 3)


def test_corrections_against_the_error_are_counted():
    errors = [20, 12, -6, 5, 1]
    # a pump of the wrong polarity, and one of the right polarity but each cycle late
    assert loop.wrong_corrections(*correction_case(errors, [-m for m in [2.0, 1.2, -0.6, 0.5, 0.1]])) == (3, 3)
    assert loop.wrong_corrections(*correction_case([20, -12, 6, -5], [0.0, 2.0, -1.2, 0.6])) == (3, 3)


def test_corrections_inside_the_dead_zone_are_not_judged():
    assert loop.wrong_corrections(*correction_case([1.5, -1.9, 1.0], [0.1, 0.1, -0.1])) == (0, 0)


def test_corrections_without_samples_fail():
    times, errors, time, vctl, period = correction_case([20, 12], [2.0, 1.2])
    with pytest.raises(MeasureError):
        loop.wrong_corrections(times, errors, time[:100], vctl[:100], period)


def compared_times(edges, delay=0.48e-9):
    # detector comparisons from the second reference edge to the one before the last
    return edges[1:-1] + delay


def test_check_step_cycle():
    edges = loop.reference_edges(24, step_edge=15)
    times = compared_times(edges)
    first = loop.step_cycle(times, edges[15], 11)
    assert first == 14
    assert times[first] - times[first - 1] == pytest.approx(1 / 495e6, abs=1e-18)
    assert times[first - 1] - times[first - 2] == pytest.approx(2e-9, abs=1e-18)
    with pytest.raises(loop.LoopError):
        loop.step_cycle(times, edges[15], 15)
    with pytest.raises(loop.LoopError):
        loop.step_cycle(times, edges[-1] + 1e-9, 11)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_check_run_lengths(name):
    setting = loop.CORNERS[name]
    edges = loop.reference_edges(setting["check_cycles"], setting["check_step_edge"])
    times = compared_times(edges)
    first = loop.step_cycle(times, edges[setting["check_step_edge"]], loop.CHECK_HOLD + 1)
    assert first > max(loop.STEP_BEFORE, loop.CHECK_HOLD)
    assert len(times) - first >= 8


def test_record_until():
    data = np.column_stack((np.arange(6) * 1e-9, np.arange(6) * 0.1))
    record = Record("waves", ["time", "v(vctl)"], data)
    cut = loop.record_until(record, 3.5e-9)
    assert list(cut.time) == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert cut.column("v(vctl)")[-1] == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        loop.record_until(record, 0.5e-9)


def test_edge_counts_through_the_step():
    bounds = 1e-9 + np.array([0, 2, 4, 6.0202]) * 1e-9
    out = np.concatenate([start + 0.1e-9 + np.arange(9) * (stop - start) / 9
                          for start, stop in zip(bounds[:-1], bounds[1:])])
    assert list(edge_counts(out, bounds)) == [9, 9, 9]
    missing = np.delete(out, 13)
    assert list(edge_counts(missing, bounds)) == [9, 8, 9]
    with pytest.raises(MeasureError):
        edge_counts(out, bounds[:1])


def test_check_agreement_against_the_model_step():
    # the check run in lock at a 3 ps offset for 14 cycles, then the step; the model's
    # comparisons every 2000 ps from 1478 ps, the step at a falling edge so that its first long
    # interval is at index 13 (see test_period_agreement_aligns_on_the_step)
    after = 10
    step_ps = 1e12 / 495e6 - 2000.0
    check = np.concatenate((np.full(14, 3.0), 3.0 - step_ps * 0.8 ** np.arange(after)))
    modelled = np.concatenate((np.zeros(13), -step_ps * 0.75 ** np.arange(after)))
    times = 1478.0 + np.arange(modelled.size) * 2000.0
    model_step = response(modelled, times, step_ps=23800.0)
    expected = 100 * np.max(np.abs(0.75 ** np.arange(after) - 0.8 ** np.arange(after)))
    assert loop.check_agreement(check, 14, model_step) == pytest.approx(expected)

    # a check run that steps the wrong way is twice the step away on the first cycle
    swapped = np.concatenate((np.full(14, 3.0), 3.0 + step_ps * 0.8 ** np.arange(after)))
    assert loop.check_agreement(swapped, 14, model_step) == pytest.approx(200, rel=0.01)
    with pytest.raises(BenchError):
        loop.check_agreement(check[:15], 14, model_step)
    with pytest.raises(BenchError):
        loop.check_agreement(check, 6, model_step)


def bias_deck(tmp_path, vctl):
    corner = loop.Corner("ss", "header.spice", "cells.spice", 0.665, 2, "lo", 1e-12, 0.4)
    loop.write_bias_deck(corner, tmp_path, vctl)
    return (tmp_path / "bias.sp").read_text().splitlines()


def test_bias_run_holds_the_check_start(tmp_path):
    lines = bias_deck(tmp_path, 0.3887)
    assert ".ic v(vctl)=0.3887" in lines
    assert "Vhold vctl_hold 0 0.3887" in lines
    assert "Rhold vctl_hold vctl 200" in lines
    assert "Vs_pre_lo s_pre_lo 0 pwl(0 0 100p 0)" in lines
    lines = bias_deck(tmp_path, None)
    assert not any("hold" in line.lower() for line in lines)
    assert "Vs_pre_lo s_pre_lo 0 pwl(0 0 100p 0.665)" in lines


def test_lock_drift():
    errors = np.concatenate((np.full(4, 9.0), -5.0 + 0.25 * np.arange(8), [-20.0, -15.0]))
    assert loop.lock_drift(errors, 12) == pytest.approx(0.25)
    assert loop.lock_drift(-errors, 12) == pytest.approx(-0.25)
    assert loop.lock_drift(np.full(10, 3.0), 8) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(loop.LoopError):
        loop.lock_drift(errors, 5)


def test_lock_run_follows_the_spec_check_at_tt():
    lock, check = loop.LOCK_RUNS["tt"], loop.CORNERS["tt"]
    assert lock["form"] == "lock" and check["form"] == "two-run"
    for name in ("band", "preset", "step_preset", "step", "duty", "method"):
        assert lock[name] == check[name]
    assert lock["step_edge"] < lock["step_cycles"]


def table_corner(name, band=None):
    setting = loop.CORNERS[name]
    return loop.Corner(name, "h", "n", 0.7, setting["band"] if band is None else band, setting["preset"],
                       setting["step"], setting["duty"], setting=setting)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_committed_tables_hold_the_loop_band(name):
    # each committed table's lock point is the loop bench's band at that corner, inside the ladder
    table = ROOT / "model" / "params" / f"{name}.txt"
    v_lock = loop.table_lock_point(table_corner(name), table)
    values = model.read_params(table)
    assert values["vlo"] < v_lock < values["vhi"]


def test_table_lock_point_known_answer(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("vdd = 0.7\nloop_band = 9\nloop_lock_vctl = 0.3887\n")
    assert loop.table_lock_point(table_corner("tt", band=9), path) == pytest.approx(0.3887)


def test_table_lock_point_of_another_band_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("loop_band = 10\nloop_lock_vctl = 0.3887\n")
    with pytest.raises(loop.LoopError, match="band 10"):
        loop.table_lock_point(table_corner("tt", band=9), path)


@pytest.mark.parametrize("text", ["loop_band = 9\n", "loop_lock_vctl = 0.38\n",
                                  "loop_band = 9\nloop_lock_vctl = 0.9\n", "loop_band = 9\nloop_lock_vctl = -0.1\n"])
def test_table_lock_point_missing_or_outside_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.table_lock_point(table_corner("tt", band=9), path)


def test_table_lock_point_garbled_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("loop_band = 9\nloop_lock_vctl = 0.38x\n")
    with pytest.raises(BenchError):
        loop.table_lock_point(table_corner("tt", band=9), path)


def test_kick_draws_its_charge_in_mid_cycle():
    edges = loop.reference_edges(32, step_edge=19)
    line, middle = loop.kick_source(edges, 4e-15)
    assert line.startswith("Ikick vctl 0 pwl(")
    points = np.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(4e-15, rel=1e-9)
    assert middle == pytest.approx(edges[loop.KICK_EDGE] + 1e-9)
    # the check run's source keeps the breakpoints and carries no current
    quiet, _ = loop.kick_source(edges, 0.0)
    zero = np.array(quiet[quiet.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    assert zero[:, 0] == pytest.approx(points[:, 0], abs=0) and not zero[:, 1].any()


@pytest.mark.parametrize("conditions, expected", [
    ({"SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "0.665", "SIGNOFF_CSCALE": "1.15", "SIGNOFF_RSCALE": "1.15"}, None),
    ({"SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "0.665", "SIGNOFF_CSCALE": "1.15", "SIGNOFF_RSCALE": "1.15"},
     ("ss", -40.0, 0.665)),
    ({"SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "0.735", "SIGNOFF_CSCALE": "1.15", "SIGNOFF_RSCALE": "1.15"},
     ("ss", 125.0, 0.735)),
])
def test_crossing_of_the_slow_corner(monkeypatch, conditions, expected):
    for name, value in conditions.items():
        monkeypatch.setenv(name, value)
    assert loop.crossing_of("ss") == expected


@pytest.mark.parametrize("conditions, message", [
    ({"SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "0.665", "SIGNOFF_CSCALE": "0.85", "SIGNOFF_RSCALE": "0.85"},
     "passives"),
    ({"SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "0.665", "SIGNOFF_CSCALE": "1.15", "SIGNOFF_RSCALE": "1.15"},
     "unreadable"),
    ({"SIGNOFF_VDD": "0.665", "SIGNOFF_CSCALE": "1.15", "SIGNOFF_RSCALE": "1.15"}, "unreadable"),
])
def test_crossing_of_garbled_or_passive_fails(monkeypatch, conditions, message):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    for name, value in conditions.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(loop.LoopError, match=message):
        loop.crossing_of("ss")


def test_crossing_without_a_band_fails(tmp_path):
    corner = loop.Corner("ss", "h", "n", 0.665, 2, "lo", 2e-12, 0.4)
    with pytest.raises(loop.LoopError, match="no band is set"):
        loop.crossing_run(corner, tmp_path, ("ss", 125.0, 0.735))
    with pytest.raises(loop.LoopError, match="not in signoff"):
        loop.crossing_of("nocorner")
