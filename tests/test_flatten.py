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


GATE = """
.subckt tgate a b en vdd vss
Nbi enb en vss vss nmos_lvt l=20n nfin=2
Npbi enb en vdd vdd pmos_lvt l=20n nfin=2
Ns a en c vss nmos_lvt l=20n nfin=16
Nps a enb c vdd pmos_lvt l=20n nfin=16
Nt c en vdd vdd pmos_lvt l=20n nfin=2
Cc c vss 3.22f
.ends tgate
"""


def test_transmission_gate_keeps_its_complement_and_tie_local():
    flat = Flattener(parse(GATE))
    drawn = iter([0.001, 0.002, 0.003, 0.004, 0.005])
    flat.expand(["Xg", "mid", "y", "b0", "vdd", "0", "tgate"], "xs1", ["xs1.mid", "y", "b0", "vdd", "0"],
                lambda label, fins: next(drawn))
    assert flat.lines == [
        "n.xs1.xg.nbi xs1.xg.enb b0 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.001",
        "n.xs1.xg.npbi xs1.xg.enb b0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0.002",
        "n.xs1.xg.ns xs1.mid b0 xs1.xg.c 0 nmos_lvt l=20n nfin=16 delvtrand=0.003",
        "n.xs1.xg.nps xs1.mid xs1.xg.enb xs1.xg.c vdd pmos_lvt l=20n nfin=16 delvtrand=0.004",
        "n.xs1.xg.nt xs1.xg.c b0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0.005",
        "c.xs1.xg.cc xs1.xg.c 0 3.22f",
    ]
    assert [fins for _, fins, _ in flat.devices] == [2, 2, 16, 16, 2]
