#!/usr/bin/env python3
"""One-shot sign readings of the band search on the transistor multiplier at one signoff corner."""
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from mdllmeas.oneshot import read_signs  # noqa: E402
from mdllmeas.record import MeasureError, read_record  # noqa: E402
from mdllbench import fit, model  # noqa: E402
from mdllbench.blocks import BenchError  # noqa: E402

# the line's delay of every code comes from the committed model table of the corner, the fits of
# the model bench's band scan, and the readings take the two codes on each side of T
RATES = (500, 300)
EXTREMES = ("vlo", "vhi")
BANDS = 32

# the fast corner needs the 1 ps step in the settling run (doc/failures/loop-timestep.md)
SETTLE_STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1e-12}
# the reading run's step limit (doc/failures/oneshot-step-limit.md)
STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 4e-12}
FIRST_STEP = 0.1e-12
# with the 4 ps limit the reading run stopped on node ref 40 to 72 ps after its start, where the
# nodes leave their .ic values, so a source with a breakpoint every picosecond holds the steps
# short there
START = 300

DUTY = 0.4
SETTLE = 30
WAKE = 2
# the reading run starts in the middle of a low phase, where the settling run ends
LEAD = (1 - DUTY) / 2
SPACING = 5
EARLY = 60e-12
SKEW = 40e-12
RAMP = 30e-12
ORDERS = ("pfd_early", "pfd_late")
WORKERS = int(os.environ.get("MDLL_ONESHOT_WORKERS", "2"))

PARENTS = ["spice/inbuf.sp", "spice/line.sp"]
# the combiner and the output buffer bear on no reading, so the reading deck leaves them out
# and loads every tap with the combiner's own gate inputs
LEFT_OUT = ("Xcomb", "Xout", "Cw_comb")
PROBES = {
    "ref": "v(xdut.ref_det)",
    "fb": "v(xdut.fb)",
    "up": "v(xdut.up)",
    "dn": "v(xdut.dn)",
    "sign": "v(sign)",
    "clr": "v(clr)",
    "vctl": "v(vctl)",
    "vbp": "v(xdut.vbp)",
    "p0": "v(xdut.p0)",
    "p9": "v(xdut.xline.p9)",
}
FAILURE = re.compile(r"\berror\b|abort|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown subckt|not found", re.IGNORECASE)
# the operating point of the reading run reaches its answer by gmin or source stepping,
# after warnings of a singular matrix on internal device nodes
STEPPING_START = re.compile(r"^Note: Starting .*stepping", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^Note: .*stepping completed", re.IGNORECASE)
STEPPING = re.compile(r"^Warning: singular matrix: +check nodes? n\.\S+#t\b|^Warning: singular matrix: +check nodes? n\.\S+#di\b")


def driver(name, first, second):
    return f"""
.subckt {name} in out vdd vss
Nn1 x in vss vss nmos_lvt l=20n nfin={first}
Np1 x in vdd vdd pmos_lvt l=20n nfin={first}
Nn2 out x vss vss nmos_lvt l=20n nfin={second}
Np2 out x vdd vdd pmos_lvt l=20n nfin={second}
.ends {name}
"""


# the band bits drive the switch gates of fifteen stages
DRIVER = driver("drv", 2, 4) + driver("bitdrv", 16, 128)

# the bias, the pump and the reference buffer of the macro under the same instance
# and net names, so that their settled nodes can start the reading run. the pump's band
# pins are those of the first reading, so that its group decode starts where the run does
SETTLE_BODY = DRIVER + """
.subckt settle ref pump_en pre_lo pre_mid pre_hi bias_en ref_clk vctl vdd vss
Xrefbuf ref vdd ref_clk vdd vss refgate
Xcp vss vdd vss vdd ibias pump_en pre_lo pre_mid pre_hi {b2} {b3} {b4} vlo vmid vhi vctl vdd vss cp
Xbias vctl ref_clk bias_en vbn vbp ibias vlo vmid vhi vdd vss bias
* starve gates of the fifteen stages as idle kit devices of the same width
Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=3840
Nstn vss vbn vss vss nmos_lvt l=40n nfin=3840
Cw_ref ref vss {{cwire*cscale}}
Cw_ref_clk ref_clk vss {{cwire*cscale}}
Cw_ibias ibias vss {{cwire*cscale}}
Cw_vbn vbn vss {{cwire*cscale}}
Cw_vbp vbp vss {{cwire*cscale}}
Cw_vlo vlo vss {{cwire*cscale}}
Cw_vmid vmid vss {{cwire*cscale}}
Cw_vhi vhi vss {{cwire*cscale}}
.ends settle

Vsupply vdd 0 pwl(0 0 500p {{vdd}})
Vbench vddb 0 pwl(0 0 500p {{vdd}})
Vrefsrc refsrc 0 pulse(0 {{vdd}} {tdref} 40p 40p {high} {period})
Rref refsrc ref 200
Vbias_en s_bias_en 0 pwl(0 0 100p {{vdd}})
Vpre_lo s_pre_lo 0 pwl(0 0 100p {{vdd*{prelo}}})
Vpre_hi s_pre_hi 0 pwl(0 0 100p {{vdd*{prehi}}})
Vpre_mid s_pre_mid 0 0
Vpump_en s_pump_en 0 0
Xd1 s_bias_en bias_en vddb 0 drv
Xd2 s_pre_lo pre_lo vddb 0 drv
Xd3 s_pre_mid pre_mid vddb 0 drv
Xd4 s_pre_hi pre_hi vddb 0 drv
Xd8 s_pump_en pump_en vddb 0 drv
Xdut ref pump_en pre_lo pre_mid pre_hi bias_en ref_clk vctl vdd 0 settle
Xl1 ref_clk ref_clk_l vddb 0 drv
"""

BODY = DRIVER + """
* supplies
Vsupply vdd 0 {{vdd}}
Vbench vddb 0 {{vdd}}

* reference through the pin resistance
Vrefsrc refsrc 0 pulse(0 {{vdd}} {tdref} 40p 40p {high} {period})
Rref refsrc ref 200

* step breakpoints over the start
Vstart start 0 pwl({start})
Rstart start 0 1k

* control drivers
Vbias_en s_bias_en 0 {{vdd}}
Vpre_lo s_pre_lo 0 {{vdd*{prelo}}}
Vpre_hi s_pre_hi 0 {{vdd*{prehi}}}
Vpre_mid s_pre_mid 0 0
Vpump_en s_pump_en 0 0
Vclr s_clr 0 {clr}
Ven_line s_en_line 0 {en_line}
Ven_pfd s_en_pfd 0 {en_pfd}
{bits}
Xd1 s_bias_en bias_en vddb 0 drv
Xd2 s_pre_lo pre_lo vddb 0 drv
Xd3 s_pre_mid pre_mid vddb 0 drv
Xd4 s_pre_hi pre_hi vddb 0 drv
Xd5 s_clr clr vddb 0 drv
Xd6 s_en_line en_line vddb 0 drv
Xd7 s_en_pfd en_pfd vddb 0 drv
Xd8 s_pump_en pump_en vddb 0 drv
Xd9 s_b0 b0 vddb 0 bitdrv
Xd10 s_b1 b1 vddb 0 bitdrv
Xd11 s_b2 b2 vddb 0 bitdrv
Xd12 s_b3 b3 vddb 0 bitdrv
Xd13 s_b4 b4 vddb 0 bitdrv

* the multiplier
Xdut ref en_line en_pfd clr pump_en pre_lo pre_mid pre_hi bias_en b0 b1 b2 b3 b4 ref_clk sign win vctl vdd 0 mdll_reading

* logic loads
Xl1 ref_clk ref_clk_l vddb 0 drv
Xl2 sign sign_l vddb 0 drv
Xl3 win win_l vddb 0 drv
"""


def fail(message):
    print(f"oneshot: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            fail(f"{name} names no file ({path!r})")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in STEP:
        fail(f"no time step for corner {corner!r}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    return Path(header).resolve(), Path(netlist).resolve(), corner, vdd, folder


def read_table(path):
    try:
        return model.read_params(path)
    except BenchError as error:
        raise MeasureError(str(error)) from None


def line_delay(table, band, rate, extreme):
    # the model's line fit at the preset's starve current
    try:
        cs = table["cs_ff"] if rate == 500 else table["cs_slow_ff"]
        current = float(fit.starve_ua(cs, table[extreme], 1e6 / rate))
        coefficients = {band: tuple(table[f"line_{band:02d}_c{term}"] for term in range(3))}
        delay = fit.line_delay_ps(coefficients, band, current, table["i_norm_ua"], table["line_x_min"],
                                  table["line_x_max"])
    except KeyError as error:
        raise MeasureError(f"model table has no {error.args[0]}") from None
    return delay * 1e-12


def bracket(table, rate, extreme):
    # the last code whose line is faster than T and the first one slower
    period = 1 / (rate * 1e6)
    delays = [line_delay(table, band, rate, extreme) for band in range(BANDS)]
    for code in range(BANDS - 1):
        if delays[code] < period < delays[code + 1]:
            return [(code, delays[code], 0), (code + 1, delays[code + 1], 1)]
    raise MeasureError(f"{rate} MHz at {extreme}: no two codes bracket T in the model table")


def readings_of(table):
    runs = []
    for rate in RATES:
        for extreme in EXTREMES:
            codes = bracket(table, rate, extreme)
            readings = [(code, order, sign) for code, _, sign in codes for order in ORDERS]
            runs.append({"rate": rate, "extreme": extreme, "period": 1 / (rate * 1e6),
                         "codes": codes, "readings": readings})
    return runs


def reading_top():
    macro = (ROOT / "spice/mdll.sp").read_text().splitlines()
    combiner = (ROOT / "spice/combiner.sp").read_text().splitlines()
    head = macro[0].split()
    pins = combiner[0].split()[2:]
    if head[:2] != [".subckt", "mdll"] or "clk_out" not in head or combiner[0].split()[:2] != [".subckt", "combiner"]:
        raise MeasureError("spice/mdll.sp or spice/combiner.sp does not open with its subcircuit")

    kept = [" ".join([".subckt", "mdll_reading"] + [pin for pin in head[2:] if pin != "clk_out"])]
    dropped = []
    for line in macro[1:]:
        if line.split()[:1] and line.split()[0] in LEFT_OUT:
            dropped.append(line.split()[0])
        else:
            kept.append(line)
    if sorted(dropped) != sorted(LEFT_OUT):
        raise MeasureError(f"spice/mdll.sp: found {dropped} of {list(LEFT_OUT)}")

    # every gate input of the combiner on a tap, with drain and source on its own bulk
    loads = []
    taps = set(pins[:18])
    for line in combiner:
        fields = line.split()
        if fields[:1] and fields[0].startswith("N") and len(fields) > 5 and fields[2] in taps:
            bulk = fields[4]
            loads.append(f"Nload_{fields[0][1:]} {bulk} {fields[2]} {bulk} {bulk} " + " ".join(fields[5:]))
    loaded = {line.split()[2] for line in loads}
    if loaded != taps:
        raise MeasureError(f"spice/combiner.sp: taps with no gate input {sorted(taps - loaded)}")
    end = kept.index(".ends mdll")
    return "\n".join(kept[:end] + ["* combiner gate inputs on the taps"] + loads + [".ends mdll_reading"]) + "\n"


def pwl(start, steps):
    # steps are (time, level as a share of vdd), each change a 30 ps ramp
    points = [f"0 {{vdd*{start}}}"]
    level = start
    for time, new in steps:
        points.append(f"{time * 1e12:.1f}p {{vdd*{level}}} {(time + RAMP) * 1e12:.1f}p {{vdd*{new}}}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def schedule(run):
    # en_line opens in the low phase before reference edge k, en_pfd and clr in the
    # next one, so the detector compares edge k + 1 with the line's copy of edge k.
    # All close in the low phase after edge k + 1 and stay closed for three cycles.
    # Changes follow falling edges, as from the logic's falling-edge flops, and the
    # two enables arrive SKEW apart within their own low phases.
    period = run["period"]

    def fall(edge):
        return (LEAD + edge + DUTY) * period

    en_line, en_pfd, clr, codes = [], [], [], []
    for number, (code, order, _) in enumerate(run["readings"]):
        edge = WAKE + 1 + SPACING * number
        line_delay, pfd_delay = (EARLY + SKEW, EARLY) if order == "pfd_early" else (EARLY, EARLY + SKEW)
        en_line.append((fall(edge - 1) + line_delay, 1))
        en_pfd.append((fall(edge) + pfd_delay, 1))
        clr.append((fall(edge) + pfd_delay, 0))
        for steps in (en_line, en_pfd):
            steps.append((fall(edge + 1) + EARLY, 0))
        clr.append((fall(edge + 1) + EARLY, 1))
        if number and code != codes[-1][1]:
            codes.append((fall(edge - 2) + EARLY, code))
        elif not number:
            codes.append((0.0, code))
    stop = (LEAD + edge + 2) * period
    return en_line, en_pfd, clr, codes, stop


def settle_end(period):
    return (0.5 + SETTLE + 1 - LEAD) * period


def write_settle(folder, header, netlist, corner, run):
    period = run["period"]
    stop = settle_end(period)
    step = SETTLE_STEP[corner]
    first = run["readings"][0][0]
    pins = {f"b{bit}": "vdd" if (first >> bit) & 1 else "vss" for bit in (2, 3, 4)}
    body = SETTLE_BODY.format(
        tdref=f"{period / 2 * 1e12:.1f}p", high=f"{(DUTY * period - 40e-12) * 1e12:.1f}p",
        period=f"{period * 1e12:.1f}p",
        prelo=int(run["extreme"] == "vlo"), prehi=int(run["extreme"] == "vhi"), **pins)
    lines = [
        f"* bias settling for the one-shot readings, {run['rate']} MHz, vctl at {run['extreme']}",
        f".include {header}",
        f".include {netlist}",
        body,
        ".option method=trap rshunt=1e9 klu",
        ".control",
        "set filetype=ascii",
        f"tran {step:g} {stop:g} {stop - 10 * step:g} {step:g} uic",
        "write settle.raw",
        ".endc",
        ".end",
    ]
    write_run(folder, "settle.sp", lines)


def settled_nodes(path):
    # last point of every bias and pump node of an ascii raw file
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    names = [line.split()[1] for line in lines[names_at:names_at + count]]
    fields = " ".join(lines[values_at:]).split()
    points = len(fields) // (count + 1)
    if points < 1:
        raise MeasureError(f"{path}: no point")
    last = fields[(points - 1) * (count + 1) + 1:points * (count + 1)]
    nodes = {}
    for name, value in zip(names, last):
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if (name.startswith("xdut.") or name == "vctl") and "#" not in name:
            nodes[name] = float(value)
    if "xdut.vbp" not in nodes or "vctl" not in nodes:
        raise MeasureError(f"{path}: no bias nodes")
    return nodes


def write_deck(folder, header, netlist, corner, run, nodes):
    period = run["period"]
    en_line, en_pfd, clr, codes, stop = schedule(run)
    bits = []
    for bit in range(5):
        levels = [(time, (code >> bit) & 1) for time, code in codes]
        bits.append(f"Vb{bit} s_b{bit} 0 {pwl(levels[0][1], levels[1:])}")
    start = " ".join(f"{time}p 0" for time in range(START + 1))
    body = BODY.format(
        tdref=f"{LEAD * period * 1e12:.1f}p", high=f"{(DUTY * period - 40e-12) * 1e12:.1f}p",
        period=f"{period * 1e12:.1f}p",
        prelo=int(run["extreme"] == "vlo"), prehi=int(run["extreme"] == "vhi"),
        clr=pwl(1, clr), en_line=pwl(0, en_line), en_pfd=pwl(0, en_pfd), bits="\n".join(bits), start=start)
    step = STEP[corner]
    lines = [
        f"* one-shot sign readings, {run['rate']} MHz, vctl at {run['extreme']}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / p}" for p in PARENTS),
        reading_top(),
        body,
        "* bias and pump from the settling run",
        *(f".ic v({name})={value:.6g}" for name, value in nodes.items()),
        # with trap the 300 MHz vhi run at tt stopped at a detector reset ("timestep too small",
        # 38.5 ns) once the pump had its band decode, and at 1.5 ps sooner; gear ran it through
        # (doc/failures/oneshot-trap-stall.md). at ff the 300 MHz vhi run stopped at its initial
        # time point on node ref; the lock runs' charge tolerance is taken at every corner
        # (doc/failures/oneshot-ff-time-zero.md)
        ".option method=gear rshunt=1e9 chgtol=1e-16 klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {FIRST_STEP:g} {stop:g} 0 {step:g}",
        "wrdata waves.txt " + " ".join(PROBES.values()),
        "rusage totiter cputime",
        ".endc",
        ".end",
    ]
    write_run(folder, "oneshot.sp", lines)


def write_run(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")


def failures(text):
    # a singular matrix met inside a gmin or source stepping that completed is a step of the
    # operating point's search, not its answer; every other one fails the run
    bad, held = [], None
    for line in text.splitlines():
        if STEPPING_START.search(line):
            held = held or []
        elif STEPPING_DONE.search(line) and held is not None:
            held = None
        elif FAILURE.search(line) and not STEPPING.search(line):
            if held is not None and line.startswith("Warning: singular matrix"):
                held.append(line)
            else:
                bad.append(line)
    return bad + (held or [])


def simulate(folder, deck, output):
    # returns the run's own CPU seconds
    log_path = folder / deck.replace(".sp", ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    bad = failures(text)
    if code != 0 or bad:
        raise MeasureError(f"{folder.name}/{deck}: ngspice failed (exit {code}): {bad[:3]}")
    if not (folder / output).is_file():
        raise MeasureError(f"{folder.name}/{deck}: ngspice wrote no {output}")
    return usage.ru_utime


def perform(run, header, netlist, corner):
    folder = run["folder"]
    try:
        write_settle(folder, header, netlist, corner, run)
        run["cpu_settle"] = simulate(folder, "settle.sp", "settle.raw")
        write_deck(folder, header, netlist, corner, run, settled_nodes(folder / "settle.raw"))
        run["cpu_reading"] = simulate(folder, "oneshot.sp", "waves.txt")
    except MeasureError as error:
        return str(error)
    return None


def measure(folder, run, vdd):
    record = read_record(folder / "waves.txt")
    found = read_signs(record, PROBES, vdd, run["period"])
    if len(found) != len(run["readings"]):
        raise MeasureError(f"{folder.name}: {len(found)} readings, {len(run['readings'])} expected")
    first = found[0]["open_ns"] * 1e-9
    last = found[-1]["open_ns"] * 1e-9
    vbp = np.interp([first, last], record.time, record.column(PROBES["vbp"]))
    figures = {
        "vctl_v": np.interp(first, record.time, record.column(PROBES["vctl"])),
        "vbp_drift_mv": (vbp[1] - vbp[0]) * 1e3,
    }
    return found, figures


def main():
    header, netlist, corner, vdd, folder = environment()
    try:
        runs = readings_of(read_table(ROOT / "model" / "params" / f"{corner}.txt"))
        reading_top()
    except MeasureError as error:
        fail(str(error))
    for run in runs:
        run["folder"] = folder / f"run_{run['rate']}_{run['extreme']}"

    # the longer 300 MHz runs go first, so the two workers finish together
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(perform, run, header, netlist, corner)
                for run in sorted(runs, key=lambda run: run["rate"])]
        problems = [job.result() for job in jobs if job.result()]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if problems:
        fail("; ".join(problems))

    wrong = 0
    for run in runs:
        try:
            found, figures = measure(run["folder"], run, vdd)
        except MeasureError as error:
            fail(str(error))
        tag = f"{run['rate']}_{run['extreme']}"
        for code, delay, _ in run["codes"]:
            print(f"table_delay_{run['rate']}_{code}_{run['extreme']}_ps = {delay * 1e12:.2f}")
        for (code, order, expected), reading in zip(run["readings"], found):
            name = f"{run['rate']}_{code}_{run['extreme']}_{order}"
            print(f"sign_{name} = {reading['sign']}")
            print(f"phase_error_{name}_ps = {reading['phase_error_ps']:.2f}")
            print(f"line_delay_{name}_ps = {reading['line_delay_ps']:.2f}")
            wrong += int(reading["sign"] != expected)
        print(f"vctl_{tag}_v = {figures['vctl_v']:.4f}")
        print(f"vbp_drift_{tag}_mv = {figures['vbp_drift_mv']:.3f}")
        print(f"cpu_settle_{tag}_s = {run['cpu_settle']:.1f}")
        print(f"cpu_reading_{tag}_s = {run['cpu_reading']:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"oneshot_wrong = {wrong}")


if __name__ == "__main__":
    main()
