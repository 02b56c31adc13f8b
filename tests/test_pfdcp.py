import re
from pathlib import Path

import numpy as np
import pytest

from mdllmeas import MeasureError, read_record
from mdllmeas import pfdcp as meas

VDD = 0.665
PERIOD = 2e-9
RAMP = 20e-12
PS = 1e-12
FS = 1e-15
NAMES = ["v(rs)", "v(cs)", "v(p0)", "v(r0)", "v(p9)", "v(ref_det)", "v(fb)", "i(vhold)"]
ROOT = Path(__file__).resolve().parent.parent


# zero crossing

def test_known_crossing_and_gain():
    errors = [-15.0, -7.0, 1.0, 9.0, 17.0]
    charges = [0.087 * (e - 2.5) for e in errors]
    spe, gain = meas.crossing(errors, charges)
    assert spe == pytest.approx(2.5, abs=1e-9)
    assert gain == pytest.approx(0.087, rel=1e-9)


def test_crossing_takes_points_in_any_order():
    errors = [1.0, 9.0, -7.0, 17.0, -15.0]
    charges = [0.1 * (e + 4.0) for e in errors]
    spe, _ = meas.crossing(errors, charges)
    assert spe == pytest.approx(-4.0, abs=1e-9)


def test_crossing_interpolates_between_the_bracketing_pair():
    # a bend outside the bracket must not move the answer
    spe, gain = meas.crossing([-8.0, 0.0, 8.0, 16.0], [-1.0, -0.2, 0.6, 5.0])
    assert spe == pytest.approx(2.0, abs=1e-9)
    assert gain == pytest.approx(0.1, rel=1e-9)


def test_charge_falling_with_error_fails():
    # up and down swapped
    with pytest.raises(MeasureError, match="does not rise"):
        meas.crossing([-8.0, 0.0, 8.0], [0.8, 0.0, -0.8])


@pytest.mark.parametrize("charges", [[0.1, 0.5, 0.9], [-0.9, -0.5, -0.1]])
def test_crossing_outside_the_points_fails(charges):
    with pytest.raises(MeasureError, match="no zero crossing"):
        meas.crossing([-8.0, 0.0, 8.0], charges)


@pytest.mark.parametrize("errors, charges", [
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, float("nan"), 2.0], [-1.0, 0.0, 1.0]),
    ([0.0, 0.0, 2.0], [-1.0, 0.0, 1.0]),
])
def test_garbled_points_fail(errors, charges):
    with pytest.raises(MeasureError):
        meas.crossing(errors, charges)


# worst seed

def test_worst_takes_the_largest_magnitude_in_both_orders():
    assert meas.worst({1: 3.0, 2: -5.0}) == 2
    assert meas.worst({1: -5.0, 2: 3.0}) == 1
    assert meas.worst({4: 2.0, 9: 7.5, 12: -7.0}) == 9
    assert meas.worst({4: 2.0, 9: -7.0, 12: 7.5}) == 12


def test_worst_tie_goes_to_the_lower_seed():
    assert meas.worst({5: -4.0, 3: 4.0}) == 3


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        meas.worst({})


# points from waveforms

def clock(rises):
    times, values = [], []
    for rise in rises:
        fall = rise + PERIOD / 2
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        values += [0, VDD, VDD, 0]
    return np.array(times), np.array(values)


def write_run(path, skews_ps, gain_fc_per_ps, spe_ps, names=NAMES, stop=None, detector_ps=3.0, replica_ps=-2.0):
    # copy pin rise k (from 1) sits one period and skews_ps[k - 1] after reference rise k; p9 is the
    # copy rise plus a fixed path, p0 the reference rise plus the same path, and the pump puts out
    # gain * (error - spe) as a 100 ps current pulse in the cycle around each detector edge
    count = len(skews_ps)
    ref = 0.2e-9 + np.arange(count + 2) * PERIOD
    copy = ref[1:count + 1] + np.asarray(skews_ps) * PS
    path_delay = 150 * PS
    traces = {
        "v(rs)": clock(ref),
        "v(cs)": clock(copy),
        "v(p0)": clock(ref + path_delay),
        "v(r0)": clock(ref + path_delay + replica_ps * PS),
        "v(p9)": clock(copy + path_delay),
        "v(ref_det)": clock(ref + 200 * PS),
        "v(fb)": clock(copy + 200 * PS + detector_ps * PS),
    }
    stop = stop or ref[-1] + PERIOD
    pulse_times, pulse_values = [0.0], [0.0]
    for k, skew in enumerate(skews_ps, start=1):
        # the cycle of copy rise k is read around reference rise k + 1
        start = ref[k] + 200 * PS
        amplitude = gain_fc_per_ps * (skew - spe_ps) * FS / (100 * PS)
        pulse_times += [start, start + 1 * PS, start + 100 * PS, start + 101 * PS]
        pulse_values += [0.0, amplitude, amplitude, 0.0]
    traces["i(vhold)"] = (np.array(pulse_times + [stop]), np.array(pulse_values + [0.0]))
    grid = [np.linspace(0, stop, 2000)] + [trace[0] for trace in traces.values()]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]
    columns = [time] + [np.interp(time, *traces[name]) for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" " + " ".join(["time", *names]),
               comments="")
    return path


SKEWS = [17.0, 1.0, 1.0, 9.0, 9.0, -7.0, -7.0]


def test_points_read_skew_error_and_charge(tmp_path):
    record = read_record(write_run(tmp_path / "run.txt", SKEWS, 0.087, 2.5))
    rows = meas.points(record, VDD, (3, 5, 7))
    assert [row["skew_ps"] for row in rows] == pytest.approx([1.0, 9.0, -7.0], abs=1e-3)
    assert [row["error_ps"] for row in rows] == pytest.approx([1.0, 9.0, -7.0], abs=1e-3)
    assert [row["detector_ps"] for row in rows] == pytest.approx([4.0, 12.0, -4.0], abs=1e-3)
    assert [row["replica_ps"] for row in rows] == pytest.approx([-2.0] * 3, abs=1e-3)
    assert [row["charge_fc"] for row in rows] == pytest.approx([0.087 * (s - 2.5) for s in (1, 9, -7)], rel=1e-3)
    spe, gain = meas.crossing([row["error_ps"] for row in rows], [row["charge_fc"] for row in rows])
    assert spe == pytest.approx(2.5, abs=0.01)
    assert gain == pytest.approx(0.087, rel=1e-3)


def test_points_fail_without_the_hold_current(tmp_path):
    record = read_record(write_run(tmp_path / "run.txt", SKEWS, 0.087, 2.5, names=NAMES[:-1]))
    with pytest.raises(MeasureError, match="no vector"):
        meas.points(record, VDD, (3, 5, 7))


def test_points_fail_on_a_short_run(tmp_path):
    record = read_record(write_run(tmp_path / "run.txt", SKEWS, 0.087, 2.5, stop=9e-9))
    with pytest.raises(MeasureError):
        meas.points(record, VDD, (3, 5, 7))


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_record(ROOT / "tests" / "cases" / "garbled.txt")


# deck

@pytest.fixture
def corner(tmp_path):
    from mdllbench.blocks import Corner
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n"
                               for cell in ("refgate", "dstage", "tapbuf", "pfd", "retime", "cp", "bias")))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n")
    return Corner("ss", 0.665, 125.0, header, netlist)


def test_deck_offsets_every_mismatched_device(corner):
    from mdllbench import pfdcp
    cells = pfdcp.cells_of(corner)
    text, devices = pfdcp.deck(corner, cells, 3)
    device_lines = [line for line in text.splitlines() if line.lower().startswith("n.")]
    assert len(device_lines) == len(devices) > 300
    assert all(re.search(r"delvtrand=\S+$", line) for line in device_lines)
    prefixes = {label.split(".")[1] for label, _, _ in devices}
    assert prefixes == set(pfdcp.MISMATCHED)
    # offsets are normal with sigma 15 mV/sqrt(nfin)
    scaled = np.array([shift / (0.015 / np.sqrt(fins)) for _, fins, shift in devices])
    assert abs(scaled.mean()) < 0.2
    assert scaled.std() == pytest.approx(1.0, abs=0.15)
    # the copy path and the bias take none
    assert re.search(r"^Xincopy .* inbuf$", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^Xbias .* bias$", text, re.MULTILINE | re.IGNORECASE)


def test_deck_seeds_repeat_and_differ(corner):
    from mdllbench import pfdcp
    cells = pfdcp.cells_of(corner)
    first = pfdcp.deck(corner, cells, 1)[1]
    again = pfdcp.deck(corner, cells, 1)[1]
    other = pfdcp.deck(corner, cells, 2)[1]
    assert first == again
    assert [d[2] for d in first] != [d[2] for d in other]
    nominal_text, nominal = pfdcp.deck(corner, cells, None)
    assert nominal == [] and "delvtrand" not in nominal_text


def test_deck_without_a_mismatched_instance_fails(corner, tmp_path, monkeypatch):
    from mdllbench import pfdcp
    from mdllbench.blocks import BenchError
    text = pfdcp.DECK.read_text()
    short = tmp_path / "pfdcp.sp"
    short.write_text("\n".join(line for line in text.splitlines() if not line.lower().startswith("xreptap")))
    monkeypatch.setattr(pfdcp, "DECK", short)
    monkeypatch.setattr(pfdcp, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="xreptap"):
        pfdcp.deck(corner, pfdcp.cells_of(corner), 1)
