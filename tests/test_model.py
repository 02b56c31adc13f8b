import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mdllbench import blocks, fit, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params.txt"


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(
        ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-Wno-ZERODLY", "--top-module", "mdll_model_tb", "--Mdir", str(folder / "obj"), "-o", "tb",
         "--build-jobs", "1", str(ROOT / "model/mdll_model.sv"), str(ROOT / "model/mdll_model_tb.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "obj" / "tb"


def run(binary, *plusargs, cwd):
    return subprocess.run([str(binary), *plusargs], capture_output=True, text=True, cwd=cwd)


def test_missing_file(model_tb, tmp_path):
    result = run(model_tb, f"+model_params={tmp_path / 'absent.txt'}", cwd=tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_no_plusarg(model_tb, tmp_path):
    result = run(model_tb, cwd=tmp_path)
    assert result.returncode != 0
    assert "+model_params" in result.stdout + result.stderr


def test_missing_name(model_tb, tmp_path):
    table = tmp_path / "params.txt"
    table.write_text("".join(line for line in PARAMS.read_text().splitlines(True)
                             if not line.startswith("pfd_reset_ps")))
    result = run(model_tb, f"+model_params={table}", cwd=tmp_path)
    assert result.returncode != 0
    assert "pfd_reset_ps is missing" in result.stdout + result.stderr


def test_garbled_value(model_tb, tmp_path):
    table = tmp_path / "params.txt"
    table.write_text(PARAMS.read_text().replace("tap_ps = 12", "tap_ps = 12x"))
    result = run(model_tb, f"+model_params={table}", cwd=tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stdout + result.stderr


def settle(model_tb, tmp_path, *extra, params=PARAMS, band=6):
    trace = tmp_path / "trace.txt"
    result = run(model_tb, f"+model_params={params}", f"+model_trace={trace}", "+model_bias_settled",
                 f"+band={band}", *extra, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    time, error, vctl, band, pump = model.read_trace(trace)
    failures = int(result.stdout.split("assertion_failures = ")[1].split()[0])
    return error[pump == 1], failures


def decay_against_gain(model_tb, tmp_path, band):
    # a replica much faster than the reference that carries the whole target, no trim and no
    # output pole, so that only the line and the input buffer act; the band takes band 6's line
    # so that only its pump group differs
    table = model.read_params(PARAMS)
    table.update(bias_replica_ratio=1.0, bias_replica_tau_ps=1.0, bias_trim_gain=0.0, bias_out_tau_ps=0.0)
    for index in range(3):
        table[f"line_{band:02d}_c{index}"] = table[f"line_06_c{index}"]
    fast = tmp_path / "fast.txt"
    model.write_params(fast, table, "the model test")
    error, failures = settle(model_tb, tmp_path, "+preset=lo", "+settle=80", params=fast, band=band)
    assert failures == 0
    assert error[0] > 150
    assert abs(error[-1]) < 3

    # loop gain at the lock point of the plain power law, against the model's decay near lock
    period = 2000.0
    c0, c1 = table["line_06_c0"], table["line_06_c1"]
    current = table["i_norm_ua"] * math.exp((math.log(period) - c0) / c1)
    v_lock = current * period / (table["cs_ff"] * 1e3)
    slope = c1 * period / v_lock
    pump = table[f"pump{blocks.band_group(band)}_up_2"] * current
    a, a0 = fit.loop_gain(pump, slope, table["c_loop_ff"])
    near = np.flatnonzero((np.abs(error) < 30) & (np.abs(error) > 2))
    ratios = error[near[1:]] / error[near[:-1]]
    return float(np.median(ratios)), a


def test_settles_at_the_loop_gain(model_tb, tmp_path):
    ratio, a = decay_against_gain(model_tb, tmp_path, 6)
    assert ratio == pytest.approx(1 - a, abs=0.02)


@pytest.mark.parametrize("band, tolerance", [(2, 0.04), (13, 0.02)])
def test_pump_follows_the_band_group(model_tb, tmp_path, band, tolerance):
    # the test table's pump is 1.5 times band 6's below band 4 and half of it from band 12, so
    # each gain differs from band 6's by far more than the tolerance. at band 2 (a = 0.32) the
    # second root of the late buffer share still shows in the few cycles near lock
    ratio, a = decay_against_gain(model_tb, tmp_path, band)
    assert ratio == pytest.approx(1 - a, abs=tolerance)
    base = decay_against_gain(model_tb, tmp_path, 6)[1]
    assert abs(a - base) > 0.25 * base


def test_band_change_with_pump_on_is_flagged(model_tb, tmp_path):
    error, failures = settle(model_tb, tmp_path, "+preset=mid", "+settle=30", "+retune=9")
    assert failures == 1


def bias_steps(model_tb, tmp_path, params):
    trace = tmp_path / "bias.txt"
    result = run(model_tb, f"+model_params={params}", f"+model_bias_trace={trace}", "+wake=40",
                 "+bias_steps=30", "+step_period_ps=2020", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    time, current, vctl, event = np.loadtxt(trace, skiprows=1, unpack=True)
    return time, current, event


def test_bias_follows_the_fitted_equations(model_tb, tmp_path):
    # the model's stage starve current after a vctl step and after a period step, against the
    # equations that the model bench fits to the bias block, output pole included
    table = model.read_params(PARAMS)
    time, current, event = bias_steps(model_tb, tmp_path, PARAMS)
    samples = event == 0
    edges = time[event == 1]
    t_vctl = time[event == 2][-1]
    trim = [table[name] for name in ("bias_replica_tau_ps", "bias_trim_gain", "bias_trim_delay_ps",
                                      "bias_trim_tau_ps")]

    def target(v, period):
        return fit.cs_at(table["cs_ff"], table["cs_slow_ff"], period) * v / period * 1e3

    # vctl from vmid to vhi: the replica takes its ratio at once, the trim the rest by periods
    before, after = target(table["vmid"], 2000), target(table["vhi"], 2000)
    first_long = edges[np.flatnonzero(np.diff(edges) > 2010)[0]]
    keep = samples & (time > t_vctl - 1000) & (time < first_long)
    offset = time[keep] - t_vctl
    expected = fit.sampled_bias_step(offset, edges - t_vctl, 2000.0, table["bias_replica_ratio"], *trim,
                                     table["bias_out_tau_ps"])
    got = (current[keep] - before) / (after - before)
    assert np.abs(got - expected).max() < 1e-3
    assert np.abs(got[offset > 40000] - 1).max() < 1e-3

    # the period from 2000 to 2020 ps at vhi: no replica part, and nothing but what is left of
    # the vctl step before the first long period has ended
    before, after = target(table["vhi"], 2000), target(table["vhi"], 2020)
    keep = samples & (time > first_long - 1000)
    offset = time[keep] - first_long
    gain = trim[1] * 2020 / 2000
    expected = fit.sampled_bias_step(offset, edges - first_long, 2020.0, 0.0, trim[0], gain, *trim[2:],
                                     table["bias_out_tau_ps"])
    got = (current[keep] - before) / (after - before)
    assert np.abs(got - expected).max() < 1e-3
    assert np.abs(got[offset < 2020]).max() < 1e-4
    assert np.abs(got[-1] - 1) < 1e-3


def test_settled_start_follows_later_presets(model_tb, tmp_path):
    # +model_bias_settled settles the bias at its first preset, vmid, and no later: the step to
    # vhi that follows takes the same course as in a bias that woke and settled by itself
    table = model.read_params(PARAMS)
    trace = tmp_path / "bias.txt"
    result = run(model_tb, f"+model_params={PARAMS}", f"+model_bias_trace={trace}", "+model_bias_settled",
                 "+preset=mid", "+wake=3", "+bias_steps=30", "+step_period_ps=2020", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    time, current, vctl, event = np.loadtxt(trace, skiprows=1, unpack=True)
    samples = event == 0
    edges = time[event == 1]
    t_vctl = time[event == 2][-1]
    trim = [table[name] for name in ("bias_replica_tau_ps", "bias_trim_gain", "bias_trim_delay_ps",
                                      "bias_trim_tau_ps")]

    def target(v):
        return fit.cs_at(table["cs_ff"], table["cs_slow_ff"], 2000.0) * v / 2000.0 * 1e3

    before, after = target(table["vmid"]), target(table["vhi"])
    settled = samples & (time > time[event == 2][0]) & (time < t_vctl)
    assert settled.any()
    assert np.abs(current[settled] / before - 1).max() < 1e-6
    first_long = edges[np.flatnonzero(np.diff(edges) > 2010)[0]]
    keep = samples & (time > t_vctl) & (time < first_long)
    offset = time[keep] - t_vctl
    expected = fit.sampled_bias_step(offset, edges - t_vctl, 2000.0, table["bias_replica_ratio"], *trim,
                                     table["bias_out_tau_ps"])
    got = (current[keep] - before) / (after - before)
    assert np.abs(got - expected).max() < 1e-3
    assert got[offset < 100].max() < 0.2


@pytest.fixture(scope="module")
def checks_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("checks")
    result = subprocess.run(
        ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "mdll_checks_tb", "--Mdir", str(folder / "obj"), "-o", "tb", "--build-jobs", "1",
         str(ROOT / "model/mdll_checks.sv"), str(ROOT / "model/mdll_checks_tb.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "obj" / "tb"


@pytest.mark.parametrize("slip, expected", [("none", 0), ("early_lock", 1), ("held_lock", 4),
                                            ("bias_off", 1), ("standby_line", 1)])
def test_lock_and_standby_checks(checks_tb, tmp_path, slip, expected):
    result = run(checks_tb, f"+slip={slip}", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = int(result.stdout.split("check_failures = ")[1].split()[0])
    if expected == 0:
        assert failures == 0, result.stdout
    else:
        assert failures >= expected, result.stdout


def test_changed_params_names_each_difference():
    committed = {"vlo": 0.2975, "cs_ff": 12.0, "line_07_c0": -0.9}
    assert model.changed_params(dict(committed), committed) == []
    assert model.changed_params({**committed, "cs_ff": 12.0 * (1 + 2e-6)}, committed) == ["cs_ff"]
    assert model.changed_params({**committed, "cs_ff": 12.0 * (1 + 5e-7)}, committed) == []
    assert model.changed_params({**committed, "line_07_c0": 0.9}, committed) == ["line_07_c0"]
    fresh = {**committed, "pump2_up_0": 1.0}
    assert model.changed_params(fresh, committed) == ["pump2_up_0"]
    assert model.changed_params(committed, fresh) == ["pump2_up_0"]
