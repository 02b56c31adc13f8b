import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mdllmeas.cli import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NAMES = ["--ref", "v(ref_det)", "--fb", "v(fb)", "--out", "v(clk_out)", "--p0", "v(p0)", "--p9", "v(p9)",
         "--supply", "i(vsupply)"]
SETTINGS = ["--vdd", "0.7", "--period", "2e-9", "--start", "0"]
FIGURES = (["start_error_ps", "start_error_signed_ps", "lock_error_ps", "edges_per_ref_min", "edges_per_ref_max",
            "power_mw", "duty_pct"] + [f"interval_{k}_ps" for k in range(1, 10)]
           + ["intervals_pp_ps", "p9_p0_t_ps", "cycles"])


def test_loop_report(loop_wave, capsys):
    path, _ = loop_wave(errors_ps=37.0)
    assert main(["loop", str(path), *SETTINGS, *NAMES]) == 0
    out, err = capsys.readouterr()
    assert err == ""

    lines = out.splitlines()
    assert all(re.fullmatch(r"\w+ = -?[0-9.]+(e[-+][0-9]+)?", line) for line in lines)
    values = dict(line.split(" = ") for line in lines)
    assert list(values) == FIGURES + [f"phase_error_{k}_ps" for k in range(1, 31)]
    assert values["start_error_signed_ps"] == "37"
    assert values["edges_per_ref_min"] == "9"
    assert values["power_mw"] == "0.7"


@pytest.mark.parametrize("entry", [["-m", "mdllmeas"], ["tools/mdllmeas"]])
def test_entry(loop_wave, entry):
    path, _ = loop_wave(errors_ps=-12.5)
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    if entry[0] == "-m":
        environment["PYTHONPATH"] = str(ROOT / "tools")
    result = subprocess.run([sys.executable, *entry, "loop", str(path), *SETTINGS, *NAMES, "--hold", "10"],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "start_error_signed_ps = -12.5\n" in result.stdout
    assert "lock_error_ps = 12.5\n" in result.stdout


@pytest.mark.parametrize("case", ["missing_file", "missing_vector", "garbled", "unpaired", "supply_sign"])
def test_failures(loop_wave, capsys, tmp_path, case):
    names = list(NAMES)
    if case == "missing_file":
        path = tmp_path / "absent.txt"
    elif case == "missing_vector":
        path, _ = loop_wave()
        names[names.index("v(fb)")] = "v(fb_det)"
    elif case == "garbled":
        path = CASES / "garbled.txt"
    elif case == "unpaired":
        path, _ = loop_wave(fb_missing={20})
    else:
        path, _ = loop_wave(supply=2e-3)

    assert main(["loop", str(path), *SETTINGS, *names]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("mdllmeas: ") and err.count("\n") == 1


def test_cycles_csv_and_plot(loop_wave, tmp_path):
    path, ref = loop_wave(errors_ps=[300.0 * 0.8 ** k for k in range(30)])
    table = tmp_path / "lock.csv"
    assert main(["cycles", str(path), *SETTINGS, "--ref", "v(ref_det)", "--fb", "v(fb)", "--vctl", "v(vctl)",
                 "--csv", str(table)]) == 0

    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["cycle", "time_ns", "phase_error_ps", "vctl_v"]
    assert len(rows) == 30
    assert float(rows[1]["phase_error_ps"]) == pytest.approx(240.0)
    assert float(rows[0]["time_ns"]) == pytest.approx(ref[0] * 1e9)
    assert float(rows[0]["vctl_v"]) == pytest.approx(0.2 + 0.25 * ref[0] / (ref[-1] + 2e-9), rel=1e-5)

    spec = importlib.util.spec_from_file_location("plot_lock", ROOT / "tools" / "plot_lock.py")
    plot_lock = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot_lock)
    figure = tmp_path / "figures" / "lock.png"
    plot_lock.main([str(table), str(figure)])

    header = figure.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800
    assert int.from_bytes(header[20:24], "big") == 500
