import re
from pathlib import Path

import numpy as np
import pytest

from mdllbench import loop, settle
from mdllbench.blocks import BenchError
from mdllmeas import MeasureError

ROOT = Path(__file__).parent.parent
TABLE = ROOT / "model" / "params" / "tt.txt"


def written(lines):
    values = {}
    for line in lines:
        match = re.fullmatch(r"\.param (\w+)=(\S+)", line)
        assert match, line
        values[match[1]] = float(match[2])
    return values


def test_parameters_carry_the_table():
    table = settle.read_table(TABLE)
    values = written(settle.parameter_lines(table))
    assert values["line_09_c0"] == pytest.approx(table["line_09_c0"], rel=1e-9)
    assert values["line_31_c2"] == pytest.approx(table["line_31_c2"], rel=1e-9)
    assert values["cs_slow_ff"] == pytest.approx(table["cs_slow_ff"], rel=1e-9)
    assert values["bias_trim_tau_ps"] == pytest.approx(table["bias_trim_tau_ps"], rel=1e-9)
    assert values["bias_ua_per_v"] == settle.UA_PER_V
    # the tt trim delay is far under the strobe's least delay
    assert values["bias_trim_strobe_ps"] == settle.STROBE_PS
    assert "vdd" not in values and "vlo" not in values
    assert len(values) == len(settle.TABLE_NAMES) - 1 + 2


@pytest.mark.parametrize("name", ["line_17_c1", "bias_out_tau_ps", "cs_ff", "vlo"])
def test_missing_table_entry_fails(tmp_path, name):
    path = tmp_path / "table.txt"
    path.write_text("".join(line for line in TABLE.read_text().splitlines(keepends=True)
                            if not line.startswith(f"{name} =")))
    with pytest.raises(loop.LoopError, match=name):
        settle.read_table(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(TABLE.read_text().replace("cs_ff = ", "cs_ff = x", 1))
    with pytest.raises(BenchError):
        settle.read_table(path)


def test_nonpositive_pole_fails(tmp_path):
    path = tmp_path / "table.txt"
    text = re.sub(r"bias_trim_tau_ps = \S+", "bias_trim_tau_ps = 0", TABLE.read_text())
    path.write_text(text)
    with pytest.raises(loop.LoopError, match="bias_trim_tau_ps"):
        settle.read_table(path)


def test_settled_bias_at_the_reference_period():
    table = {"cs_ff": 100.0, "cs_slow_ff": 120.0, "bias_replica_ratio": 1.25}
    state = settle.settled_bias(table, 0.4)
    # 100 fF at 500 MHz and 0.4 V is 20 uA, of which the replica takes 25 uA
    assert state["ys"] == pytest.approx(20.0)
    assert state["yr"] == pytest.approx(25.0)
    assert state["set"] == state["yt"] == state["hold"] == pytest.approx(-5.0)
    assert state["mv"] == 0.4
    # at 300 MHz C_s is the slow value
    slow = settle.settled_bias(table, 0.4, period_ns=1e3 / 300)
    assert slow["ys"] == pytest.approx(120.0 * 0.4 * 0.3)
    assert slow["yr"] == pytest.approx(25.0)


def test_settling_figures_known_answer():
    errors = np.array([-210.0, 150.0, 60.0, 20.0, 6.0, -2.0, 1.0] + [0.5, -0.8] * 10 + [-0.6]) * 1e-12
    figures = settle.settling_figures(errors)
    assert figures["start_error_signed_ps"] == pytest.approx(-210.0)
    assert figures["start_error_ps"] == pytest.approx(210.0)
    assert figures["lock_error_ps"] == pytest.approx(0.8)
    # the last error over 5 ps is the fifth
    assert figures["settling_cycles"] == 5
    assert figures["settling_compared_cycles"] == 28


def test_settling_figures_lock_window_is_the_last_twenty():
    errors = np.full(30, 1e-12)
    errors[9] = 4e-12
    assert settle.settling_figures(errors)["lock_error_ps"] == pytest.approx(1.0)
    errors[10] = -4e-12
    assert settle.settling_figures(errors)["lock_error_ps"] == pytest.approx(4.0)


@pytest.mark.parametrize("errors", [np.zeros(20), np.array([1e-12] * 25 + [np.nan]), np.zeros((2, 30))])
def test_settling_figures_refuse_short_or_garbled(errors):
    with pytest.raises(MeasureError):
        settle.settling_figures(errors)


def test_settling_deck_latch_values_name_cell_nodes():
    def cell_nodes(path, name):
        body = re.search(rf"^\.subckt {name} .*?^\.ends", (ROOT / path).read_text(), re.M | re.S)[0]
        return {word for line in body.splitlines() if line[:1].upper() in "NRC" for word in line.split()[1:3]}

    macro = (ROOT / "benches/behav/mdll_fit.sp").read_text()
    assert re.search(r"^Xpfd .* pfd$", macro, re.M) and re.search(r"^Xret .* retime$", macro, re.M)
    nodes = {"xpfd": cell_nodes("spice/pfd.sp", "pfd"), "xret": cell_nodes("spice/retime.sp", "retime")}
    values = settle.idle_latches(0.7)
    for node, value in values.items():
        _, cell, name = node.split(".")
        assert name in nodes[cell], node
        assert value in (0.0, 0.7)
    # each latch pair starts on opposite rails
    for high, low in (("xr", "xrb"), ("xf", "xfb"), ("yr", "ur"), ("yf", "uf")):
        assert values[f"xdut.xpfd.{high}"] == 0.7 and values[f"xdut.xpfd.{low}"] == 0.0
    assert values["xdut.xret.q"] != values["xdut.xret.qb"] and values["xdut.xret.s"] != values["xdut.xret.sb"]
