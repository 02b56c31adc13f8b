import re
from pathlib import Path

import pytest

from mdllbench import pumpseeds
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
    text = corner.netlist.read_text().replace("Ni ibias vbp vdd vdd", "Nj ibias vbp vdd vdd")
    with pytest.raises(BenchError, match="n.xbias.ni"):
        pumpseeds.deck(corner, parse(text), 5)
