import numpy as np
import pytest

from mdllmeas import MeasureError, read_record

PERIOD = 2e-9
PS = 1e-12


def with_errors(changes, cycles=30, base=1.0):
    errors = np.full(cycles, base)
    for index, value in changes.items():
        errors[index] = value
    return errors


@pytest.mark.parametrize("error", [37.0, -37.0])
def test_phase_error_sign(loop_wave, measure, error):
    path, _ = loop_wave(errors_ps=error)
    figures = measure(path)
    assert figures["start_error_signed_ps"] == pytest.approx(error, abs=1e-6)
    assert figures["start_error_ps"] == pytest.approx(37.0, abs=1e-6)
    assert figures["lock_error_ps"] == pytest.approx(37.0, abs=1e-6)
    assert figures["cycles"] == 30
    assert [figures[f"phase_error_{k}_ps"] for k in range(1, 31)] == pytest.approx([error] * 30, abs=1e-6)


def test_falling_feedback_edge_is_not_compared(loop_wave, measure):
    path, _ = loop_wave(errors_ps=37.0)
    record = read_record(path)
    record.column("v(fb)")[:] = 0.7 - record.column("v(fb)")
    figures = measure(record, start=1e-9)
    assert figures["phase_error_2_ps"] == pytest.approx(37.0 - 1000.0, abs=1e-6)


def test_filling_line_is_skipped(loop_wave, measure):
    path, _ = loop_wave(errors_ps=with_errors({3: 150.0, 4: 120.0}), fb_missing={0, 1, 2})
    figures = measure(path)
    assert figures["cycles"] == 27
    assert figures["start_error_signed_ps"] == pytest.approx(150.0, abs=1e-6)
    assert figures["phase_error_2_ps"] == pytest.approx(120.0, abs=1e-6)


def test_edges_before_start_are_ignored(loop_wave, measure):
    errors = with_errors({4: -300.0, 5: -210.0})
    path, ref = loop_wave(errors_ps=errors, fb_missing={2})
    figures = measure(path, start=ref[5] - PS)
    assert figures["cycles"] == 25
    assert figures["start_error_signed_ps"] == pytest.approx(-210.0, abs=1e-6)
    assert figures["start_error_ps"] == pytest.approx(210.0, abs=1e-6)


def test_unpaired_edge_fails(loop_wave, measure):
    path, _ = loop_wave(fb_missing={12})
    with pytest.raises(MeasureError, match="no feedback edge"):
        measure(path)


@pytest.mark.parametrize("early, late", [(8.0, -5.0), (-8.0, 5.0), (5.0, -8.0), (-5.0, 8.0)])
def test_lock_error_takes_largest_magnitude(loop_wave, measure, early, late):
    # the last 20 of 30 cycles are 10 to 29, and cycle 9 lies just outside
    path, _ = loop_wave(errors_ps=with_errors({9: -50.0, 10: early, 29: late}))
    assert measure(path)["lock_error_ps"] == pytest.approx(8.0, abs=1e-6)


def test_lock_error_hold(loop_wave, measure):
    path, _ = loop_wave(errors_ps=with_errors({24: 6.0, 25: 3.0}))
    assert measure(path, hold=5)["lock_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert measure(path, hold=6)["lock_error_ps"] == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("first, last", [(8, 10), (10, 8)])
def test_edges_per_cycle(loop_wave, measure, first, last):
    # the window spans the cycles starting at reference edges 9 to 28
    counts = {8: 7, 9: first, 28: last, 29: 11}

    def offsets(index):
        count = counts.get(index, 9)
        return 15 * PS + np.arange(count) * PERIOD / count

    path, _ = loop_wave(out_offsets=offsets)
    figures = measure(path)
    assert figures["edges_per_ref_min"] == 8
    assert figures["edges_per_ref_max"] == 10


def test_power_constant_draw(loop_wave, measure):
    path, _ = loop_wave(supply=-1e-3)
    assert measure(path)["power_mw"] == pytest.approx(0.7)


def test_power_wrong_sign_fails(loop_wave, measure):
    path, _ = loop_wave(supply=1e-3)
    with pytest.raises(MeasureError, match="supply"):
        measure(path)


def test_power_is_time_weighted(loop_wave, measure):
    # -2 ma in the first half of every cycle, 0 in the second, densely sampled while high
    first = 0.3e-9
    times, values, dense = [0.0], [-1e-3], []
    for start in first + np.arange(31) * PERIOD:
        times += [start + PS, start + PERIOD / 2 - PS, start + PERIOD / 2 + PS, start + PERIOD - PS]
        values += [-2e-3, -2e-3, 0.0, 0.0]
        dense += list(np.linspace(start + PS, start + PERIOD / 2 - PS, 60))
    path, _ = loop_wave(supply=(np.array(times), np.array(values)), extra_times=dense)
    assert measure(path)["power_mw"] == pytest.approx(0.7)


def test_duty(loop_wave, measure):
    path, _ = loop_wave(out_width=0.3 * PERIOD / 9)
    assert measure(path)["duty_pct"] == pytest.approx(30.0)


def test_intervals_of_last_complete_cycle(loop_wave, measure):
    spacings = [230, 220, 225, 215, 222, 218, 224, 226, 220]
    uneven = 15 * PS + np.concatenate(([0], np.cumsum(spacings[:-1]))) * PS

    def offsets(index):
        return uneven if index == 28 else 15 * PS + np.arange(9) * PERIOD / 9

    path, _ = loop_wave(out_offsets=offsets, out_width=100 * PS)
    figures = measure(path)
    measured = [figures[f"interval_{k}_ps"] for k in range(1, 10)]
    assert measured == pytest.approx(spacings, abs=1e-6)
    assert figures["intervals_pp_ps"] == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("offset", [12.0, -40.0])
def test_p9_against_launching_p0(loop_wave, measure, offset):
    path, _ = loop_wave(p9_offset_ps=offset)
    assert measure(path)["p9_p0_t_ps"] == pytest.approx(offset, abs=1e-6)


def test_too_few_cycles(loop_wave, measure):
    path, _ = loop_wave()
    assert measure(path, hold=29)["cycles"] == 30
    with pytest.raises(MeasureError, match="hold"):
        measure(path, hold=30)


@pytest.mark.parametrize("name", ["v(ref_det)", "v(fb)", "v(clk_out)", "v(p0)", "v(p9)"])
def test_signal_without_edges(loop_wave, measure, name):
    path, _ = loop_wave()
    record = read_record(path)
    record.column(name)[:] = 0.0
    with pytest.raises(MeasureError, match="no rising edge"):
        measure(record)
