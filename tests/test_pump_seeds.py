import math
import re
from pathlib import Path

import pytest

from mdllbench import fit, pumpseeds
from mdllbench.blocks import BenchError, Corner
from mdllbench.flatten import parse

ROOT = Path(__file__).resolve().parent.parent


def test_bandwidth_of_the_committed_gains():
    assert pumpseeds.bandwidth_mhz(0.209) == pytest.approx(18.66, abs=0.01)
    assert pumpseeds.bandwidth_mhz(0.143) == pytest.approx(12.28, abs=0.01)
    assert pumpseeds.bandwidth_mhz(0.418) > 2 * pumpseeds.bandwidth_mhz(0.209)


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in ("cp", "bias")))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    return Corner("tt", 0.7, 25.0, header, netlist)


def offsets(text):
    found = {}
    for line in text.splitlines():
        match = re.search(r"delvtrand=(\S+)$", line)
        if match:
            found[line.split()[0].lower()] = float(match[1])
    return found


def test_offsets_on_the_pump_and_the_bias_pump_copy(corner):
    cells = parse(corner.netlist.read_text())
    found = offsets(pumpseeds.deck(corner, cells, 5))
    pump = [name for name in found if name.startswith("n.xcp.")]
    assert len(pump) == sum(1 for words in cells["cp"].body if words[0][0].lower() == "n")
    assert all(found[name] != 0 for name in pump)
    shifted = {name for name in found if name.startswith("n.xbias.") and found[name] != 0}
    assert shifted == {"n.xbias.ni", "n.xbias.nramp"}
    assert found["ncopy"] == found["n.xbias.nramp"]


def test_nominal_deck_has_no_offsets(corner):
    cells = parse(corner.netlist.read_text())
    text = pumpseeds.deck(corner, cells, None)
    assert "delvtrand" not in text
    assert ".tran 5p 6.1e-08" in text


def test_bias_without_its_pump_copy_fails(corner):
    text = corner.netlist.read_text().replace("\nNi ibias ", "\nNj ibias ")
    assert "\nNj ibias " in text
    with pytest.raises(BenchError, match="n.xbias.ni"):
        pumpseeds.deck(corner, parse(text), 5)


def known_table(**changes):
    # line delay 2000 ps * (I / I_norm)^-1, I_norm at vctl 0.4 (20 uA), so dD/dvctl = -5000 ps/V
    # there; pump currents half the starve current at every point: a0 = 10 uA * 5 ns/V / 1 pF
    params = {"loop_band": 9, "loop_lock_vctl": 0.4, "cs_ff": 100.0, "i_norm_ua": 20.0,
              "line_x_min": -1.0, "line_x_max": 1.0, "c_loop_ff": 1000.0,
              "line_09_c0": math.log(2000.0), "line_09_c1": -1.0, "line_09_c2": 0.0}
    for k, v in enumerate((0.3, 0.4, 0.5)):
        params[f"pump_vctl_{k}"] = v
        params[f"pump1_up_{k}"] = 0.5
        params[f"pump1_dn_{k}"] = 0.5
    params.update(changes)
    return params


def test_loop_gain_of_a_known_table():
    a, a0 = fit.table_loop_gain(known_table(), 1)
    assert a0 == pytest.approx(0.05, rel=1e-4)
    assert a == pytest.approx(fit.loop_gain(10.0, -5000.0, 1000.0)[0], rel=1e-6)
    # the up and down currents count by their mean, and a larger capacitor lowers the gain
    assert fit.table_loop_gain(known_table(pump1_up_1=1.0), 1)[1] == pytest.approx(0.075, rel=1e-4)
    assert fit.table_loop_gain(known_table(c_loop_ff=2000.0), 1)[1] == pytest.approx(0.025, rel=1e-4)


def test_loop_gain_of_a_table_without_its_group_fails():
    with pytest.raises(BenchError, match="pump2_up_0"):
        fit.table_loop_gain(known_table(), 2)
    params = known_table()
    del params["loop_lock_vctl"]
    with pytest.raises(BenchError, match="loop_lock_vctl"):
        fit.table_loop_gain(params, 1)
