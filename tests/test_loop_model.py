import csv
import math
import re
from pathlib import Path

import numpy as np
import pytest

from mdllbench import compare, fit, loop, model
from mdllbench.blocks import BenchError

CASES = Path(__file__).parent / "cases"
SETTLING = CASES / "loop_tt_settling.csv"
PARAMS = CASES / "loop_tt_params.txt"
MODEL_PARAMS = CASES / "model_params.txt"
# band and preset of the recorded settling run, on the former stage
RECORDED_BAND = 7
RECORDED_PRESET = "lo"


def recorded_errors(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if rows[0] != ["cycle", "time_ns", "phase_error_ps", "vctl_v"]:
        raise ValueError(f"{path}: not a cycles table")
    return np.array([float(row[2]) for row in rows[1:]])


def settling_pct(params, folder):
    errors = recorded_errors(SETTLING)
    response = model.run_scenario(params, "settle", folder, RECORDED_BAND, preset=RECORDED_PRESET,
                                  wake=loop.WAKE, cycles=errors.size + 40)
    pct, _ = compare.settling_agreement(errors, response, loop.HOLD)
    return pct


def test_doubled_pump_is_caught(tmp_path):
    # the model with twice the pump current must disagree with the transistor settling by over 20%
    values = model.read_params(PARAMS)
    # the recorded fit predates cs_slow_ff; at 500 MHz the model's C_s is cs_ff whatever it is
    values.setdefault("cs_slow_ff", values["cs_ff"])
    pumps = [name for name in values if re.fullmatch(r"pump\d_(up|dn)_\d", name)]
    assert pumps
    for name in pumps:
        values[name] *= 2
    doubled = tmp_path / "doubled.txt"
    model.write_params(doubled, values, "tests/test_loop_model.py")
    assert settling_pct(doubled, tmp_path) > 20


def first_order_table(folder, pump_scale=1.0):
    # a replica much faster than the reference that carries the whole target, no trim and no
    # output pole, so that the loop is first order; band 6 of the test table is a plain power law
    values = model.read_params(MODEL_PARAMS)
    values.update(bias_replica_ratio=1.0, bias_replica_tau_ps=1.0, bias_trim_gain=0.0, bias_out_tau_ps=0.0)
    for name in [name for name in values if re.fullmatch(r"pump\d_(up|dn)_\d", name)]:
        values[name] *= pump_scale
    path = folder / f"first_order_{pump_scale:g}.txt"
    model.write_params(path, values, "tests/test_loop_model.py")
    return path, values


def first_order_gain(values, band=6, period=2000.0):
    # loop gain of the plain power law at its lock point
    c0, c1 = values[f"line_{band:02d}_c0"], values[f"line_{band:02d}_c1"]
    current = values["i_norm_ua"] * math.exp((math.log(period) - c0) / c1)
    v_lock = current * period / (values["cs_ff"] * 1e3)
    pump = values["pump1_up_2"] * current
    return fit.loop_gain(pump, c1 * period / v_lock, values["c_loop_ff"])[1]


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_model")
    return model.build(folder), folder


@pytest.mark.parametrize("pump_scale", [1.0, 2.0])
def test_kick_reads_the_first_order_bandwidth(model_binary, pump_scale):
    # the doubled pump reads 2.5 times the bandwidth, far outside the tolerance
    binary, folder = model_binary
    params, values = first_order_table(folder, pump_scale)
    measured = model.bandwidth(binary, params, folder, 6)
    expected = fit.loop_bandwidth_hz(first_order_gain(values), 500e6) / 1e6
    assert measured["twin_mismatch_ps"] == 0
    assert measured["bw_mhz"] == pytest.approx(expected, rel=0.07)


def test_line_trace_garbled(tmp_path):
    path = tmp_path / "kick.line"
    path.write_text("p0_ps p9_ps\n100.0 2105.5\n3000.0 x\n")
    with pytest.raises(BenchError, match="not two numbers"):
        model.read_line_trace(path, 2000.0)
    path.write_text("time_ps phase_error_ps\n")
    with pytest.raises(BenchError, match="not a line trace"):
        model.read_line_trace(path, 2000.0)
    path.write_text("p0_ps p9_ps\n100.0 2105.5\n")
    launches, delays = model.read_line_trace(path, 2000.0)
    assert launches == pytest.approx([100e-12]) and delays == pytest.approx([5.5e-12])
