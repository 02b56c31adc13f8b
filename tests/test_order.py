import os
import subprocess
import sys
from pathlib import Path

import pytest

from mdllmeas import MeasureError
from mdllmeas.cli import main
from mdllmeas.order import band_order, read_stage_delays

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "stage_order.log"


def log(delays, extra=()):
    return "\n".join([*extra, *(f"code {code}: {delay:.6g} ps" for code, delay in enumerate(delays))])


def test_case_is_in_order():
    delays = read_stage_delays(CASE.read_text())
    assert delays[0] == pytest.approx(140)
    count, least, largest = band_order(delays)
    assert count == 0
    assert least == pytest.approx(5, abs=1e-3)
    assert largest == pytest.approx(5, abs=1e-3)


def test_swapped_bits_break_the_order():
    # bits 0 and 4 on each other's capacitors: code 1 carries the largest step
    weights = [1, 2, 4, 8, 16]
    swapped = [16, 2, 4, 8, 1]
    delays = [100 + sum(w for bit, w in enumerate(swapped) if code >> bit & 1) for code in range(32)]
    count, least, _ = band_order(delays)
    plain = [100 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(32)]
    assert band_order(plain)[0] == 0
    # every odd code to the even code above it falls, most from 15 to 16
    assert count == 15
    assert least == pytest.approx(100 * (101 / 130 - 1))


def test_equal_delay_counts_and_order_matters():
    assert band_order([1.0, 1.0, 2.0])[0] == 1
    assert band_order([1.0, 2.0, 3.0])[0] == 0
    assert band_order([3.0, 2.0, 1.0])[0] == 2
    count, least, largest = band_order([100.0, 110.0, 99.0])
    assert count == 1
    assert least == pytest.approx(-10)
    assert largest == pytest.approx(10)


def test_missing_code_fails():
    text = log([100.0 + code for code in range(32)]).replace("code 17: 117 ps\n", "")
    with pytest.raises(MeasureError, match="code 17"):
        read_stage_delays(text)


def test_garbled_delay_fails():
    text = log([100.0 + code for code in range(32)]).replace("code 5: 105 ps", "code 5: 1o5 ps")
    with pytest.raises(MeasureError, match="code 5"):
        read_stage_delays(text)


def test_bench_error_fails():
    text = log([100.0 + code for code in range(32)], extra=["Error: no clean edge in slot 3"])
    with pytest.raises(MeasureError, match="slot 3"):
        read_stage_delays(text)


def test_negative_or_repeated_code_fails():
    with pytest.raises(MeasureError, match="positive"):
        read_stage_delays(log([-1.0] + [100.0 + code for code in range(1, 32)]))
    with pytest.raises(MeasureError, match="twice"):
        read_stage_delays(log([100.0 + code for code in range(32)]) + "\ncode 4: 104 ps")


def test_cli_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(CASE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["order"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "band_order = 0"
    assert out[1].startswith("step_min_pct = 4.99")


def test_cli_fails_without_log(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["order"]) == 2
    assert main(["order", str(tmp_path / "none.log")]) == 2
    (tmp_path / "short.log").write_text(log([100.0, 101.0]))
    assert main(["order", str(tmp_path / "short.log")]) == 2
    assert "no delay for code 2" in capsys.readouterr().err


def test_entry_as_the_bench_runs_it(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "tools/mdllmeas", "order"], cwd=ROOT, env=env, capture_output=True,
                          text=True, check=True)
    assert done.stdout.startswith("band_order = 0\n")
