import csv
import re
from pathlib import Path

import numpy as np

from mdllbench import compare, loop, model

CASES = Path(__file__).parent / "cases"
SETTLING = CASES / "loop_tt_settling.csv"
PARAMS = CASES / "loop_tt_params.txt"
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
