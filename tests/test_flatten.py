import pytest

from mdllbench.blocks import BenchError
from mdllbench.flatten import Flattener, parse, sigma_v

CELLS = """
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=8
Cw out vss {cwire*cscale}
.ends inv

.subckt pair a b vdd vss
* two inverters
X1 a mid vdd vss inv
X2 mid b vdd vss inv
.ends pair
"""


def test_every_device_gets_its_own_offset():
    flat = Flattener(parse(CELLS))
    drawn = iter([0.001, 0.002, 0.003, 0.004])
    flat.expand(["Xp", "in", "out", "vdd", "0", "pair"], "", ["in", "out", "vdd", "0"],
                lambda label, fins: next(drawn) * fins)
    assert flat.lines == [
        "n.xp.x1.nn xp.mid in 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.002",
        "n.xp.x1.np xp.mid in vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0.016",
        "c.xp.x1.cw xp.mid 0 {cwire*cscale}",
        "n.xp.x2.nn out xp.mid 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.006",
        "n.xp.x2.np out xp.mid vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0.032",
        "c.xp.x2.cw out 0 {cwire*cscale}",
    ]
    assert [label for label, _, _ in flat.devices] == ["n.xp.x1.nn", "n.xp.x1.np", "n.xp.x2.nn", "n.xp.x2.np"]


def test_no_offset_leaves_devices_plain():
    flat = Flattener(parse(CELLS))
    flat.expand(["Xp", "a", "b", "vdd", "0", "pair"], "", ["a", "b", "vdd", "0"])
    assert not any("delvtrand" in line for line in flat.lines)
    assert flat.devices == []


def test_sigma_falls_with_the_root_of_the_fins():
    assert sigma_v(1) == pytest.approx(0.015)
    assert sigma_v(4) == pytest.approx(0.0075)
    assert sigma_v(8) == pytest.approx(0.015 / 8 ** 0.5)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nNn x x 0 0 nmos_lvt l=20n\n.ends a\n", "nfin"),
    (".subckt a x\nNn x x 0 0 nmos_lvt l=20n nfin=1\n", "no .ends"),
    (".subckt a x\nXb x missing\n.ends a\n", "not in the netlist"),
    (".subckt a x\nNn x x 0 0 nmos_lvt\n+ l=20n nfin=1\n.ends a\n", "continuation"),
])
def test_unreadable_cells_fail(text, message):
    with pytest.raises(BenchError, match=message):
        flat = Flattener(parse(text))
        flat.expand(["Xa", "n", "a"], "", ["n"], lambda label, fins: 0.0)


def test_wrong_node_count_fails():
    flat = Flattener(parse(CELLS))
    with pytest.raises(BenchError, match="gives 3 nodes"):
        flat.expand(["Xp", "a", "b", "vdd", "pair"], "", ["a", "b", "vdd"])
