import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_run", Path(__file__).resolve().parent.parent / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)
BenchError = logic_run.BenchError

RUN = """\
note search band 8: D(vmid) 1900.0 ps
check search pass search ends in acquire (160 cycles)
check search FAIL band 8 holds T: D(vhi) 1704.5 ps, D(vlo) 2355.0 ps, T 2000.0 ps
check search pass lock held for 100 cycles (0 without)
result case=search checks=3 failures=1
- Verilator: $finish at 595ns
"""

VCD = """\
$date today $end
$timescale 1ps $end
$scope module reset_tb $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 3 " state [2:0] $end
$var reg 1 # held $end
$var parameter 3 $ IDLE [2:0] $end
$scope module sync $end
$var reg 1 % meta $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
x!
bxxx "
x#
b000 $
x%
$end
#10
0!
b000 "
0%
#210
$dumpall
0!
b0x0 "
x#
b000 $
0%
$end
$dumpoff
x!
bxxx "
x#
x%
$end
"""


def test_case_counts():
    assert logic_run.parse_case(RUN, "search") == (3, 1)


@pytest.mark.parametrize("text, message", [
    (RUN.replace("check search pass lock", "check search maybe lock"), "unparsed check"),
    (RUN.replace("check search pass lock", "check drift pass lock"), "unparsed check"),
    (RUN.replace("result case=search checks=3 failures=1\n", ""), "0 result lines"),
    (RUN + "result case=search checks=3 failures=1\n", "2 result lines"),
    (RUN.replace("checks=3 failures=1", "checks=3 failures=0"), "the check lines 3 and 1"),
    (RUN.replace("checks=3", "checks=2"), "the check lines 3 and 1"),
    (RUN.replace("case=search", "case=probe"), "result names case probe"),
    (RUN.replace("failures=1", "failures=one"), "unparsed result"),
    ("result case=search checks=0 failures=0\n", "no check was made"),
    ("", "0 result lines"),
])
def test_case_output_must_parse(text, message):
    with pytest.raises(BenchError, match=message):
        logic_run.parse_case(text, "search")


def probe_text(count=32, summary="probe period_ps=2000.000 c_lo=5 c_hi=12"):
    lines = [f"probe code={code} dlo_ps={1500.0 + 100 * code:.3f} dhi_ps={1000.0 + 80 * code:.3f}"
             for code in range(count)]
    return "\n".join(lines + [summary, "check probe pass every code is slower at vlo than at vhi"]) + "\n"


def test_probe_values():
    delays, summary = logic_run.parse_probe(probe_text())
    assert delays[0] == (1500.0, 1000.0)
    assert delays[31] == (4600.0, 3480.0)
    assert summary == (2000.0, 5, 12)


@pytest.mark.parametrize("text", [
    probe_text(count=31),
    probe_text(summary=""),
    probe_text().replace("dlo_ps=1700.000", "dlo_ps=nan"),
    probe_text().replace("dhi_ps=1160.000", "dhi_ps=1,160"),
    probe_text() + "probe code=3 dlo_ps=1.0 dhi_ps=1.0\n",
])
def test_probe_must_be_whole(text):
    with pytest.raises(BenchError):
        logic_run.parse_probe(text)


def test_figure():
    assert logic_run.parse_figure("state_dump_ps = 210\nreset_outputs_unknown = 3\n", "reset_outputs_unknown") == 3


@pytest.mark.parametrize("text", ["", "reset_outputs_unknown = 3\nreset_outputs_unknown = 0\n",
                                  "reset_outputs_unknown = x\n", "reset_outputs_unknown=3 extra\n"])
def test_figure_must_be_single_and_whole(text):
    with pytest.raises(BenchError):
        logic_run.parse_figure(text, "reset_outputs_unknown")


def test_vcd_state_at_dump_off():
    # one bit of state is still x, held never left x, and the x written by $dumpoff is not the state
    assert logic_run.vcd_unknowns(VCD, "reset_tb.dut") == ["reset_tb.dut.held", "reset_tb.dut.state"]


def test_vcd_all_known():
    text = VCD.replace("b0x0 \"", "b010 \"").replace("$dumpall\n0!\nb010 \"\nx#", "$dumpall\n0!\nb010 \"\n1#")
    assert logic_run.vcd_unknowns(text, "reset_tb.dut") == []


@pytest.mark.parametrize("text, message", [
    (VCD.replace("$dumpoff", "$comment off $end"), "no \\$dumpoff"),
    (VCD.replace("$enddefinitions $end", ""), "no \\$enddefinitions"),
    (VCD.replace("$var reg 1 # held $end", "$var reg 1 # held"), "unparsed VCD declaration"),
    (VCD.replace("x%\n$end\n#10", "$end\n#10").replace("0%\n#210", "#210").replace("0%\n$end\n$dumpoff", "$end\n$dumpoff"),
     "no value"),
])
def test_vcd_must_parse(text, message):
    with pytest.raises(BenchError, match=message):
        logic_run.vcd_unknowns(text, "reset_tb.dut")


def entries():
    table = [(None, "# fitted")]
    for code in range(3):
        table += [(f"line_{code:02d}_c0", f"{7.0 + code}"), (f"line_{code:02d}_c1", f"-0.5{code}"),
                  (f"line_{code:02d}_c2", "0.0")]
    return table + [("vlo", "0.25")]


def test_swap_exchanges_whole_fits():
    table = dict(logic_run.swapped(entries(), 1, 2))
    assert (table["line_01_c0"], table["line_01_c1"]) == ("9.0", "-0.52")
    assert (table["line_02_c0"], table["line_02_c1"]) == ("8.0", "-0.51")
    assert table["line_00_c0"] == "7.0" and table["vlo"] == "0.25"


def test_gap_shifts():
    delays = {0: (1800.0, 1300.0), 1: (2400.0, 1900.0), 2: (3000.0, 2300.0)}
    table = dict(logic_run.with_gap(entries(), delays, 2000.0, 1))
    # codes up to 1 scale so that code 1 reads 1800 ps at vlo, the rest so that code 2 reads 2200 ps at vhi
    assert float(table["line_01_c0"]) == pytest.approx(8.0 + math.log(1800.0 / 2400.0))
    assert float(table["line_00_c0"]) == pytest.approx(7.0 + math.log(1800.0 / 2400.0))
    assert float(table["line_02_c0"]) == pytest.approx(9.0 + math.log(2200.0 / 2300.0))
    assert table["line_02_c1"] == "-0.52"


def test_params_round_trip(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# generated\nvlo = 0.25\n\nline_00_c0 = 7.1\n")
    table = logic_run.read_params(path)
    logic_run.write_params(table, tmp_path / "out.txt", "unchanged")
    assert logic_run.read_params(tmp_path / "out.txt")[1:] == [(None, "# generated"), ("vlo", "0.25"), (None, ""),
                                                                ("line_00_c0", "7.1")]
    path.write_text("vlo 0.25\n")
    with pytest.raises(BenchError, match="not a name = value"):
        logic_run.read_params(path)
