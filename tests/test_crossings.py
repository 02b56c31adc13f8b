import shutil
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
ROWS = str(CASES / "rows.toml")


def collect(tmp_path, case, benches="line pfd", crossing="xss_cold"):
    output = tmp_path / "crossings.md"
    status = crossings.main([str(CASES / case), str(output), "--crossings", crossing, "--benches", benches,
                             "--config", ROWS])
    return status, output.read_text() if output.exists() else ""


def test_known_table(tmp_path):
    status, text = collect(tmp_path, "known")
    assert status == 0
    lines = text.splitlines()
    assert "make crossings" in lines[0] and "tools/crossings.py" in lines[0] and "2026-12-21" in lines[0]

    assert "| line | range_low | 2.1034 GHz | at most 2.7 | pass |" in lines
    assert "| line | range_high | 4.3112 GHz | at least 4.5 | fail |" in lines
    assert "| pfd | no row | 2 figures, listed below | | no limit |" in lines
    assert "Conditions: corner ss, temp=-40." in lines

    # printed figures, the measure lines with from= and to= left out
    assert "| reset_pulse_ps | 31.5 |" in lines
    assert "| clr_ok | 1 |" in lines
    assert not any(line.startswith("| qu |") for line in lines)


def test_rows_with_one_about_text(tmp_path):
    # range_high and range_high_model share their about text, and only the line rows belong to the line bench
    _, text = collect(tmp_path, "known", benches="line")
    assert "range_high_model" not in text


def test_run_without_figures(tmp_path):
    status, text = collect(tmp_path, "nofigure")
    assert status == 1
    lines = text.splitlines()
    error = "no figure: 1 of 1 runs gave no value: at ss, temp=-40.0, ngspice: timestep too small"
    assert f"| line | range_low |  | at most 2.7 | {error} |" in lines
    assert "| line | range_high |  | at least 4.5 | no figure, as above |" in lines

    # pfd was never run in this folder, and is written as such
    assert "| pfd | | | | no figure: not run: no xss_cold-pfd.log |" in lines


def test_crashed_run(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "nofigure", folder)
    shutil.rmtree(folder / "xss_cold-line" / "spec")
    output = tmp_path / "crossings.md"
    status = crossings.main([str(folder), str(output), "--crossings", "xss_cold", "--benches", "line",
                             "--config", ROWS])
    assert status == 1
    assert "| line | | | | no figure: ngspice: timestep too small |" in output.read_text().splitlines()


def test_refused_run(tmp_path):
    folder = tmp_path / "runs"
    folder.mkdir()
    (folder / "xss_passives-pfd.log").write_text(
        "started 2026-12-21T03:51:57Z\n"
        "$ signoff sim signoff/mdll.toml pfd --corner ss --at cscale=0.85 --at rscale=0.85 -j 1 --out x\n"
        "SIGNOFF ERROR: the deck of bench pfd never uses {cscale}, which this row or its corners set\n"
        "exit 2\n")
    output = tmp_path / "crossings.md"
    assert crossings.main([str(folder), str(output), "--crossings", "xss_passives", "--benches", "pfd",
                           "--config", ROWS]) == 1
    text = output.read_text()
    assert "| pfd | | | | no figure: SIGNOFF ERROR: the deck of bench pfd never uses {cscale}, " in text
    assert "Conditions: corner ss, cscale=0.85, rscale=0.85." in text


def test_unfinished_run(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "known", folder)
    log = folder / "xss_cold-line.log"
    log.write_text("".join(log.read_text().splitlines(keepends=True)[:3]))
    output = tmp_path / "crossings.md"
    assert crossings.main([str(folder), str(output), "--crossings", "xss_cold", "--benches", "line pfd",
                           "--config", ROWS]) == 1
    assert "| line | | | | no figure: did not finish: the log has no exit status |" in output.read_text()


def test_error_in_log_with_exit_zero(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "known", folder)
    run_log = folder / "xss_cold-pfd" / "spec" / "pfd" / "ss_temp_-40.0" / "run.log"
    run_log.write_text(run_log.read_text() + "Error: measure reset_pulse_ps failed\n")
    output = tmp_path / "crossings.md"
    assert crossings.main([str(folder), str(output), "--crossings", "xss_cold", "--benches", "pfd",
                           "--config", ROWS]) == 1
    assert "no figure: run.log: Error: measure reset_pulse_ps failed" in output.read_text()


def test_garbled_table(tmp_path, capsys):
    status, text = collect(tmp_path, "garbled", benches="line")
    assert status == 2 and text == ""
    assert "table.md:4:" in capsys.readouterr().err


@pytest.mark.parametrize("values", [
    "row,where,value\nrange_low,ss,2.1\n",
    "row,where,value,unit,netlist\nrange_low,ss,two,GHz,schematic\n",
    "row,where,value,unit,netlist\nrange_low,ss,2.1,GHz,schematic\n",
])
def test_garbled_values(tmp_path, values):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "known", folder)
    (folder / "xss_cold-line" / "spec" / "values.csv").write_text(values)
    output = tmp_path / "crossings.md"
    assert crossings.main([str(folder), str(output), "--crossings", "xss_cold", "--benches", "line",
                           "--config", ROWS]) == 2
    assert not output.exists()


def test_loop_at_a_crossing(tmp_path):
    status, text = collect(tmp_path, "loop", benches="loop", crossing="xff_hot")
    assert status == 0
    lines = text.splitlines()
    assert "Conditions: corner ff, temp=125." in lines
    assert "| loop | power | 4.223 mW | at most 20 | pass |" in lines
    assert "| loop | intervals | 1.4055 ps | at most 1 | fail |" in lines
    assert "| loop | duty_cycle | 53.236 % | at least 47, at most 53 | fail |" in lines

    reason = crossings.CROSSING_FORM["loop"][1]
    assert f"| loop | model_agreement |  | at most 20 | not run at a crossing: {reason} |" in lines
    for row, limit in [("lock_typical", "at most 10"), ("lock", "at most 10"), ("lock_start", "at least 100")]:
        assert f"| loop | {row} |  | {limit} | not run, as above |" in lines
    assert "supply and temperature crossings alone" in lines[4]
    assert "model_agreement, lock_typical, lock or lock_start" in lines[4]


def test_loop_row_without_figure(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "loop", folder)
    spec = folder / "xff_hot-loop" / "spec"
    table = spec / "table.md"
    table.write_text(table.read_text().replace(
        "| at most 1 | 1.4055 | ps | ff temp=125.0 | 1.4055 | 1.4055 | missed on the schematic |",
        "| at most 1 |  | ps |  |  |  | not measured |"))
    values = spec / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("intervals,")))
    log = folder / "xff_hot-loop.log"
    log.write_text(log.read_text().replace(
        "row intervals, missed on the schematic: 1.40547 ps (at most 1) at ff temp=125.0",
        "row intervals, not measured: 1 of 1 runs gave no value: at ff temp=125.0, no line "
        "'intervals_pp_ps = number' was printed (only: band_code and 32 more)"))
    output = tmp_path / "crossings.md"
    assert crossings.main([str(folder), str(output), "--crossings", "xff_hot", "--benches", "loop",
                           "--config", ROWS]) == 1
    lines = output.read_text().splitlines()
    assert ("| loop | intervals |  | at most 1 | no figure: 1 of 1 runs gave no value: at ff temp=125.0, no line "
            "'intervals_pp_ps = number' was printed (only: band_code and 32 more) |") in lines
    assert any(line.startswith("| loop | lock | ") and line.endswith("| not run, as above |") for line in lines)


def test_bench_at_chosen_crossings(tmp_path):
    status, text = collect(tmp_path, "loop", benches="loop@xff_hot", crossing="xss_cold xff_hot")
    assert status == 0
    cold = text.split("## xss_cold")[1].split("## xff_hot")[0]
    assert "| loop |" not in cold
    assert "no xss_cold-loop.log" not in text
    assert "| loop | power | 4.223 mW | at most 20 | pass |" in text.split("## xff_hot")[1].splitlines()


@pytest.mark.parametrize("benches, message", [
    ("loop@xff_hot,xff_passives", "names xff_passives, which --crossings does not list"),
    ("loop@", "is neither NAME nor NAME@CROSSING,CROSSING"),
    ("@xff_hot", "is neither NAME nor NAME@CROSSING,CROSSING"),
    ("loop loop@xff_hot", "bench loop is named twice"),
])
def test_garbled_benches(tmp_path, capsys, benches, message):
    status, text = collect(tmp_path, "loop", benches=benches, crossing="xss_cold xff_hot")
    assert status == 2 and text == ""
    assert message in capsys.readouterr().err
