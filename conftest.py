import numpy as np
import pytest

from mdllmeas import Record, measure_loop, read_record

VDD = 0.7
PERIOD = 2e-9
RAMP = 20e-12
PS = 1e-12
NAMES = ["v(ref_det)", "v(fb)", "v(clk_out)", "v(p0)", "v(p9)", "v(vctl)", "i(vsupply)"]
FIRST_REF = 0.3e-9


def clock(rises, widths):
    # crossings at vdd/2 fall exactly on each rise and on rise + width
    times, values = [], []
    for rise, width in zip(rises, np.broadcast_to(widths, np.shape(rises))):
        fall = rise + width
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        values += [0, VDD, VDD, 0]
    return np.array(times), np.array(values)


def even(count, offset=15 * PS):
    return offset + np.arange(count) * PERIOD / count


def write_loop(path, cycles=30, errors_ps=0.0, fb_missing=(), out_offsets=lambda index: even(9), out_width=None,
               p9_offset_ps=0.0, supply=-1e-3, extra_times=()):
    ref = FIRST_REF + np.arange(cycles) * PERIOD
    errors = np.broadcast_to(np.asarray(errors_ps, dtype=float), ref.shape) * PS

    keep = np.array([index not in fb_missing for index in range(cycles)])
    fb = (ref + errors)[keep]

    # output edges in every cycle, including the one after the last reference edge
    out_rises, out_widths = [], []
    for index, t_ref in enumerate(ref):
        offsets = np.asarray(out_offsets(index))
        out_rises += list(t_ref + offsets)
        out_widths += [out_width if out_width is not None else PERIOD / len(offsets) / 2] * len(offsets)

    p0 = ref + 30 * PS + np.arange(cycles) * 5 * PS
    p9 = p0[:-1] + PERIOD + p9_offset_ps * PS

    traces = {
        "v(ref_det)": clock(ref, PERIOD / 2),
        "v(fb)": clock(fb, PERIOD / 2),
        "v(clk_out)": clock(out_rises, out_widths),
        "v(p0)": clock(p0, PERIOD / 2),
        "v(p9)": clock(p9, PERIOD / 2),
    }
    stop = ref[-1] + PERIOD
    if np.isscalar(supply):
        supply = (np.array([0, stop]), np.array([supply, supply]))
    traces["i(vsupply)"] = supply
    traces["v(vctl)"] = (np.array([0, stop]), np.array([0.2, 0.45]))

    # variable step: every breakpoint plus a coarse background
    grid = [np.linspace(0, stop, 800), np.asarray(extra_times, dtype=float)]
    grid += [trace[0] for trace in traces.values()]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]

    columns = [time]
    for name in NAMES:
        columns.append(np.interp(time, *traces[name]))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" " + " ".join(["time"] + NAMES), comments="")
    return path, ref


@pytest.fixture
def loop_wave(tmp_path):
    count = iter(range(1000))

    def make(**options):
        return write_loop(tmp_path / f"loop{next(count)}.txt", **options)

    return make


@pytest.fixture
def measure():
    roles = {"ref": "v(ref_det)", "fb": "v(fb)", "out": "v(clk_out)", "p0": "v(p0)", "p9": "v(p9)",
             "supply": "i(vsupply)"}

    def run(wave, start=0.0, hold=20):
        record = wave if isinstance(wave, Record) else read_record(wave)
        return measure_loop(record, roles, VDD, PERIOD, start, hold)

    return run
