import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mdllmeas.edges import rising_edges
from mdllmeas.record import MeasureError, read_record

ROOT = Path(__file__).resolve().parent.parent.parent

FAILURE = re.compile(r"\berror\b|abort|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown subckt|not found|no simulations run", re.IGNORECASE)

# after a supply ramp the bias current still rises by 7% from 27 to 100 ns at ss
START = 100e-9
LEAD = 1.2e-9
WIDTH = 1.5e-9
LINE_TMAX = 4e-12
# charge tolerance of the line runs per corner, which run on gear. on the former stage the
# 300 MHz scan at ff stopped with gear and ran through with trap; on the rebuilt bias trap
# stopped the 10 C drift run at 21 ns, and with 1e-16 C at 37 ns, where gear ran it through
# with and without it (doc/failures/line-ff-gear-stall.md)
LINE_CHARGE_TOLERANCE = {"ff": 1e-16}
# block runs of one bench at a time. signoff runs up to eight benches side by side on the eight
# cores, and with no bound the model benches' block runs slowed the line decks past their time
# (doc/failures/ci-block-runs-unbounded.md); a fault reruns a bench two corners at a time, and
# four runs each then fill the cores
BLOCK_RUNS = threading.BoundedSemaphore(4)
# niceness of the block runs. The model bench's ran at 10 while the loop benches waited for a
# free slot (doc/failures/ci-time-limit.md); since the spec check starts every long bench at
# once, the model benches were the last to end at that niceness, 12 to 21 minutes after the
# rest (doc/failures/ci-spacing-time.md), and they now share the cores at 0
BLOCK_NICE = 0
# niceness of the runs that can wait: the mismatch seeds of the spacing and pfdcp benches, many
# short runs each. The loop bench's chain of its bias run and its two transistor runs shared the
# cores with them at 0 and ended last in the spec check, 7 minutes inside its limit. The one-shot
# readings, a chain of four runs a corner, stay at 0 (doc/failures/ci-spacing-time.md)
WAITING_NICE = 10


def niced(level):
    """The command prefix that runs a command at the given niceness, none at 0."""
    return ["nice", "-n", str(level)] if level else []


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path


def corner_from_environment():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise BenchError(f"{name} names no file ({path!r})")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"corner supply or temperature unreadable: {error}") from None
    return Corner(os.environ.get("SIGNOFF_CORNER", ""), vdd, temp, Path(header), Path(netlist))


def header_at(corner, temp, folder):
    # same process and supply, another temperature
    text = corner.header.read_text()
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise BenchError(f"{corner.header}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temp:g}"
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"header_{temp:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def run_ngspice(folder, name, text, slots=BLOCK_RUNS, benign=None, nice=None):
    """Write name.sp into folder and run it on one thread, under slots. Returns the log's text and
    the run's wall seconds. ngspice can abort with exit code 0, so the log is read as well; a
    failure line that the pattern benign matches at its start is let through."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with slots, open(log, "w") as handle:
        begin = time.time()
        result = subprocess.run([*niced(BLOCK_NICE if nice is None else nice), "ngspice", "-b", f"{name}.sp"],
                                cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
        seconds = time.time() - begin
    lines = log.read_text(errors="replace")
    bad = [line for line in lines.splitlines()
           if FAILURE.search(line) and not (benign is not None and benign.match(line.strip()))]
    if result.returncode != 0 or bad:
        raise BenchError(f"{log}: ngspice failed (exit {result.returncode}): {bad[:3]}")
    return lines, seconds


def run_deck(folder, name, text, slots=BLOCK_RUNS, benign=None):
    """run_ngspice, and the record that the deck writes to name.txt."""
    wave = Path(folder) / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    run_ngspice(folder, name, text, slots, benign)
    if not wave.is_file():
        raise BenchError(f"{Path(folder) / name}.log: ngspice wrote no waveforms")
    return read_record(wave)


def pwl(changes, values, ramp):
    points = ["0", values[0]]
    for time, before, after in zip(changes[1:], values, values[1:]):
        points += [f"{time:g}", before, f"{time + ramp:g}", after]
    return " ".join(points)


def preamble(title, header, netlist, method="gear", shunt=True, chgtol=None):
    # a weak shunt lets the line's floating bank nodes and the detector at ff converge
    option = f".option method={method}" + (" rshunt=1e9" if shunt else "")
    if chgtol is not None:
        option += f" chgtol={chgtol:g}"
    return [title, f".include {header}", f".include {netlist}", option]


def control(name, vectors, tstop, tmax, uic=False):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {tstop:g} 0 {tmax:g}{' uic' if uic else ''}",
            f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]


def driver(name, net, source, fins=2):
    return [f"N{name}n {net} {source} 0 0 nmos_lvt l=20n nfin={fins}",
            f"N{name}p {net} {source} vdd vdd pmos_lvt l=20n nfin={fins}"]


# line delay

@dataclass
class Level:
    # kind is lo, mid or hi for a ladder preset, or source for a bench source at volts
    kind: str
    volts: float = 0.0

    def key(self):
        return (self.kind, round(self.volts, 6))


@dataclass
class Slot:
    code: int
    level: Level
    measure: bool = True


@dataclass
class LineRun:
    period: float
    slots: list
    delays: np.ndarray
    vctl: np.ndarray
    gate: float
    tap: float

    def pick(self, code, kind):
        found = [d for s, d in zip(self.slots, self.delays) if s.code == code and s.level.kind == kind]
        if not found:
            raise BenchError(f"no delay of code {code} at {kind}")
        return found[-1]


def slot_length(period):
    # two reference periods, so that every line edge leaves at the same phase of the bias clock;
    # the starve current ripples at the reference rate and moves the delay with that phase
    return 2 * period


def slot_edge(index, period):
    return START + index * slot_length(period)


def line_deck(header, netlist, period, slots, name="line", chgtol=None):
    """One stage with true neighbours and the clocked bias, one line edge per slot."""
    count = len(slots)
    slot = slot_length(period)
    tstop = slot_edge(count, period) + slot / 2
    lines = preamble("* line delay against starve current", header, netlist, chgtol=chgtol)
    lines += [f".param per={period:g}", "Vdd vdd 0 pwl(0 0 1n {vdd})",
              "Ven en_n 0 0", *driver("en", "en", "en_n")]

    # control level: preset drivers, and a bench source through a switch
    levels, changes = [slots[0].level], [0.0]
    for index in range(1, count):
        if slots[index].level.key() != levels[-1].key():
            levels.append(slots[index].level)
            changes.append(slot_edge(index - 1, period) + slot / 2)
    source = [level.volts if level.kind == "source" else None for level in levels]
    for index in range(len(source) - 2, -1, -1):
        if source[index] is None:
            source[index] = source[index + 1]
    source = [0.0 if volts is None else volts for volts in source]
    for tap in ("lo", "mid", "hi"):
        states = ["0" if level.kind == tap else "{vdd}" for level in levels]
        lines.append(f"V{tap} {tap}_n 0 pwl({pwl(changes, states, 40e-12)})")
        lines += driver(f"pre{tap}", f"pre_{tap}", f"{tap}_n")
    held = ["{vdd}" if level.kind == "source" else "0" for level in levels]
    # ramps, because the bias follows a fast step of vctl with a long tail
    volts = [f"{value:.6g}" for value in source]
    lines += [f"Vset vsrc 0 pwl({pwl(changes, volts, 1e-9)})",
              f"Vhold hold 0 pwl({pwl(changes, held, 40e-12)})",
              "Shold vsrc vctl hold 0 hsw", ".model hsw sw vt={vdd/2} vh=0 ron=1 roff=1e12"]

    lines += [
        "Vref ref 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})",
        "Rref ref refp 200",
        "Xrefbuf refp vdd ref_clk vdd 0 refgate",
        "Xbias vctl ref_clk en vbn vbp ibias vlo vmid vhi vdd 0 bias",
        "Xcp 0 vdd 0 vdd ibias en pre_lo pre_mid pre_hi vdd 0 0 vlo vmid vhi vctl vdd 0 cp",
        "Cwvctl vctl 0 {cwire*cscale}", "Cwvbn vbn 0 {cwire*cscale}",
        "Cwvbp vbp 0 {cwire*cscale}", "Cwibias ibias 0 {cwire*cscale}",
        # starve gates of the twelve loop stages that are not in this deck, less one pair that
        # is a replica of the stage's own, whose current shows whether the bias held
        "Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=2944",
        "Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=2944",
        "Nrepp rp vbp vdd vdd pmos_lvt l=40n nfin=128",
        "Nrepn rn vbn 0 0 nmos_lvt l=40n nfin=128",
        "Vrepp rp 0 {vdd/2}",
        "Vrepn rn 0 {vdd/2}",
    ]

    # band code set well before each slot's edge, so that a bank capacitor switched in has
    # shared its charge before the edge arrives; active-low sources through inverters
    code_changes = [0.0] + [slot_edge(index, period) - LEAD for index in range(1, count)]
    for bit in range(5):
        states = ["0" if (slot.code >> bit) & 1 else "{vdd}" for slot in slots]
        lines.append(f"Vn{bit} n{bit} 0 pwl({pwl(code_changes, states, 40e-12)})")
        lines += driver(f"b{bit}", f"b{bit}", f"n{bit}", fins=16)
    lines += [
        "Xgate ckr vdd p0 vdd 0 refgate",
        "Xa p0 ma p1 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage",
        "Xb p1 mb p2 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage",
        "Xc p2 mc p3 vbn vbp b0 b1 b2 b3 b4 vdd 0 dstage",
        "Xta1 p1 ta1 vdd 0 tapbuf", "Xta2 p2 ta2 vdd 0 tapbuf",
        "Xtma ma tma vdd 0 tapbuf", "Xtmb mb tmb vdd 0 tapbuf", "Xtmc mc tmc vdd 0 tapbuf",
    ]
    # each tap drives a pulse-gate input, as idle kit devices; an unloaded tap output stops
    # the fast corner with "timestep too small" (doc/failures/line-tap-load-stall.md)
    for tap in ("ta1", "ta2", "tma", "tmb", "tmc"):
        lines += [f"Nl{tap} 0 {tap} 0 0 nmos_lvt l=20n nfin=3", f"Np{tap} vdd {tap} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Cw{tap} {tap} 0 {{cwire*cscale}}"]
    lines += [f"Cw{net} {net} 0 {{cwire*cscale}}" for net in ("p0", "p1", "p2", "p3", "ma", "mb", "mc")]
    lines += [
        f"Vck ck 0 pulse(0 {{vdd}} {START:g} 40p 40p {WIDTH:g} {slot:g})",
        "Rck ck ckr 200",
    ]
    lines += control(name, ["v(ckr)", "v(p0)", "v(p1)", "v(p2)", "v(ta1)", "v(vctl)", "i(vrepp)", "i(vrepn)"],
                     tstop, LINE_TMAX)
    return "\n".join(lines) + "\n"


def measure_line(record, vdd, period, slots):
    half = vdd / 2
    time = record.time
    p1 = rising_edges(time, record.column("v(p1)"), half)
    p2 = rising_edges(time, record.column("v(p2)"), half)
    vctl_wave = record.column("v(vctl)")
    replicas = [record.column("i(vrepp)"), record.column("i(vrepn)")]
    delays, vctl, current = [], [], []
    for index in range(len(slots)):
        begin = slot_edge(index, period) - LEAD
        until = begin + slot_length(period) - 0.2e-9
        a = p1[(p1 > begin) & (p1 < until)]
        b = p2[(p2 > begin) & (p2 < until)]
        if a.size != 1 or b.size != 1 or b[0] <= a[0]:
            raise MeasureError(f"{record.path}: no clean edge in slot {index}")
        delays.append(9 * (b[0] - a[0]))
        # control voltage and replica starve currents over the period before the edge
        window = (time > a[0] - period) & (time <= a[0])
        vctl.append(np.mean(vctl_wave[window]))
        current.append([np.mean(np.abs(wave[window])) for wave in replicas])
    ckr = rising_edges(time, record.column("v(ckr)"), half)
    p0 = rising_edges(time, record.column("v(p0)"), half)
    ta1 = rising_edges(time, record.column("v(ta1)"), half)
    first = START - LEAD
    gate = _after(p0, first) - _after(ckr, first)
    tap = _after(ta1, first) - _after(p1, first)
    return LineRun(period, list(slots), np.array(delays), np.array(vctl), gate, tap), np.array(current)


def _after(edges, t):
    later = edges[edges > t]
    if later.size == 0:
        raise MeasureError(f"no edge after {t * 1e9:.3f} ns")
    return later[0]


BIAS_DRIFT_LIMIT = 0.01


def bias_drift(slots, currents, name="line"):
    """Largest move of the replica starve currents between the first and last measured slot of
    each control level, as a share; a move over BIAS_DRIFT_LIMIT is an error.

    currents holds one row a slot and one column a replica (pmos, nmos). The code's own delay
    is not used, because a bank capacitor floats at the level it was left at and a code's delay
    depends on the codes before it (doc/failures/line-bias-creep.md).
    """
    worst = 0.0
    for key in dict.fromkeys(slot.level.key() for slot in slots):
        rows = [index for index, slot in enumerate(slots) if slot.measure and slot.level.key() == key]
        if len(rows) < 2:
            continue
        first, last = np.asarray(currents[rows[0]], dtype=float), np.asarray(currents[rows[-1]], dtype=float)
        if np.any(first <= 0):
            raise BenchError(f"{name}: no replica current at level {key[0]}")
        move = np.max(np.abs(last / first - 1))
        worst = max(worst, float(move))
        if move > BIAS_DRIFT_LIMIT:
            raise BenchError(f"{name}: the replica starve current moved by {100 * move:.2f}% at level {key[0]}")
    return worst


def run_line(corner, folder, period, slots, name, header=None):
    """Line delays of the measured slots; returns the LineRun and the bias drift over the run."""
    text = line_deck(header or corner.header, corner.netlist, period, slots, name=name,
                     chgtol=LINE_CHARGE_TOLERANCE.get(corner.name))
    record = run_deck(folder, name, text)
    run, currents = measure_line(record, corner.vdd, period, slots)
    worst = bias_drift(slots, currents, name)
    keep = [index for index, slot in enumerate(slots) if slot.measure]
    return LineRun(period, [slots[i] for i in keep], run.delays[keep], run.vctl[keep], run.gate, run.tap), worst


def scan_slots(wake=2, switch=16):
    # every code at vlo, then at vhi. vctl climbs to vhi through the preset switch and the ladder
    # decoupling, and the bias follows it. at ss the replica current still moved 2.1% over the
    # vhi codes after six settling slots
    slots = []
    for kind, settle in (("lo", wake), ("hi", switch)):
        level = Level(kind)
        slots += [Slot(0, level, False)] * settle
        slots += [Slot(code, level) for code in range(32)]
    return slots


def level_slots(code, levels, settle=3):
    # each level settles, then its last two slots are compared. settle is one count of slots for
    # every level, or one count a level
    counts = [settle] * len(levels) if isinstance(settle, int) else list(settle)
    if len(counts) != len(levels):
        raise BenchError(f"{len(counts)} settling counts for {len(levels)} levels")
    slots = []
    for level, count in zip(levels, counts):
        slots += [Slot(code, level, False)] * count + [Slot(code, level), Slot(code, level)]
    return slots


# pump

PUMP_FRACTIONS = (3 / 7, 3.5 / 7, 4 / 7, 4.5 / 7, 5 / 7)
PUMP_SETTLE = 10e-9
PUMP_SPACING = 2e-9
PUMP_WIDTHS = (100e-12, 300e-12)
# band groups of the pump ratio (spice/cp.sp): the first band of each, and its pins b2 b3 b4
GROUP_FIRST_BAND = (0, 4, 12)
GROUP_PINS = tuple(tuple("vdd" if (first >> bit) & 1 else "0" for bit in (2, 3, 4)) for first in GROUP_FIRST_BAND)


def band_group(band):
    return max(index for index, first in enumerate(GROUP_FIRST_BAND) if band >= first)


@dataclass
class PumpRun:
    vctl: np.ndarray
    up_ua: np.ndarray
    dn_ua: np.ndarray
    c_loop_ff: float


def pump_events(vdd):
    """Per level: up w1, up w2, dn w1, dn w2, then an idle window; then the free capacitor check."""
    events = []
    start = 20e-9
    for index, fraction in enumerate(PUMP_FRACTIONS):
        base = start + index * (PUMP_SETTLE + 5 * PUMP_SPACING) + PUMP_SETTLE
        for slot, (side, width) in enumerate((("up", PUMP_WIDTHS[0]), ("up", PUMP_WIDTHS[1]),
                                             ("dn", PUMP_WIDTHS[0]), ("dn", PUMP_WIDTHS[1]),
                                             ("idle", 0.0))):
            events.append((index, side, width, base + slot * PUMP_SPACING))
    release = events[-1][3] + PUMP_SPACING + PUMP_SETTLE
    return events, release


def pump_deck(header, netlist, vdd, name="pump", group=1):
    events, release = pump_events(vdd)
    level_times = [0.0] + [20e-9 + i * (PUMP_SETTLE + 5 * PUMP_SPACING) for i in range(1, len(PUMP_FRACTIONS))]
    vset = [f"{PUMP_FRACTIONS[0] * vdd:.6g}"]
    points = ["0", vset[0]]
    for time, fraction in zip(level_times[1:], PUMP_FRACTIONS[1:]):
        points += [f"{time:g}", points[-1], f"{time + 1e-9:g}", f"{fraction * vdd:.6g}"]
    # after the last level the hold opens at vmid, and one up then one dn pulse move the free node
    mid = 4 / 7 * vdd
    points += [f"{events[-1][3] + PUMP_SPACING:g}", points[-1],
               f"{events[-1][3] + PUMP_SPACING + 1e-9:g}", f"{mid:.6g}"]
    free_up = release + 2e-9
    free_dn = release + 6e-9
    tstop = release + 10e-9

    up_pulses = [(t, w) for _, side, w, t in events if side == "up"] + [(free_up, PUMP_WIDTHS[1])]
    dn_pulses = [(t, w) for _, side, w, t in events if side == "dn"] + [(free_dn, PUMP_WIDTHS[1])]

    def pulses(items):
        # active-low source into an inverter chain, so the pin pulse is high
        out = ["0", "{vdd}"]
        for t, w in items:
            out += [f"{t:g}", "{vdd}", f"{t + 40e-12:g}", "0", f"{t + w:g}", "0", f"{t + w + 40e-12:g}", "{vdd}"]
        return " ".join(out)

    lines = preamble("* pump currents over the control range", header, netlist, method="trap", shunt=False)
    lines += [
        ".param per=2n",
        "vsup vdd 0 pwl(0 0 0.5n {vdd})",
        "ven en 0 pwl(0 0 1n 0 1.04n {vdd})",
        "vpen pen 0 pwl(0 0 15n 0 15.04n {vdd})",
        "vclk cks 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})",
        "rclk cks cki 200",
        "Nckn clk cki 0 0 nmos_lvt l=20n nfin=2",
        "Nckp clk cki vdd vdd pmos_lvt l=20n nfin=2",
        f"vup ups 0 pwl({pulses(up_pulses)})",
        f"vdn dns 0 pwl({pulses(dn_pulses)})",
        "rup ups upi 200",
        "rdn dns dni 200",
        # each complement comes through a pass gate so that it crosses with its true signal
        "Nu1n ub upi 0 0 nmos_lvt l=20n nfin=2", "Nu1p ub upi vdd vdd pmos_lvt l=20n nfin=2",
        "Nu2n ux ub 0 0 nmos_lvt l=20n nfin=2", "Nu2p ux ub vdd vdd pmos_lvt l=20n nfin=2",
        "Nu3n up ux 0 0 nmos_lvt l=20n nfin=2", "Nu3p up ux vdd vdd pmos_lvt l=20n nfin=2",
        "Nutn upb vdd ux 0 nmos_lvt l=20n nfin=2", "Nutp upb 0 ux vdd pmos_lvt l=20n nfin=2",
        "Nd1n db dni 0 0 nmos_lvt l=20n nfin=2", "Nd1p db dni vdd vdd pmos_lvt l=20n nfin=2",
        "Nd2n dx db 0 0 nmos_lvt l=20n nfin=2", "Nd2p dx db vdd vdd pmos_lvt l=20n nfin=2",
        "Nd3n dn dx 0 0 nmos_lvt l=20n nfin=2", "Nd3p dn dx vdd vdd pmos_lvt l=20n nfin=2",
        "Ndtn dnb vdd dx 0 nmos_lvt l=20n nfin=2", "Ndtp dnb 0 dx vdd pmos_lvt l=20n nfin=2",
        f"vset vsrc 0 pwl({' '.join(points)})",
        f"vhold hold 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + 40e-12:g} 0)",
        "shold vsrc vctl hold 0 hsw",
        ".model hsw sw vt={vdd/2} vh=0 ron=1 roff=1e12",
        "xbias vctl clk en vbn vbp ibias vlo vmid vhi vdd 0 bias",
        f"xcp up upb dn dnb ibias pen 0 0 0 {' '.join(GROUP_PINS[group])} vlo vmid vhi vctl vdd 0 cp",
        # the line's 30 starve gates per bias lumped into one device each
        "Nlp vdd vbp vdd vdd pmos_lvt l=40n nfin=3840",
        "Nln 0 vbn 0 0 nmos_lvt l=40n nfin=3840",
        "Cwbp vbp 0 {15f*cscale}", "Cwbn vbn 0 {15f*cscale}",
    ]
    lines += control(name, ["i(vset)", "v(vctl)", "v(up)", "v(dn)"], tstop, 5e-12, uic=True)
    return "\n".join(lines) + "\n", events, release, free_up, free_dn


def integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum(np.diff(t) * (v[:-1] + v[1:]) / 2))


def measure_pump(record, vdd, events, release, free_up, free_dn):
    time = record.time
    current = record.column("i(vset)")
    vctl = record.column("v(vctl)")
    window = (-0.1e-9, 1.5e-9)
    charge = {}
    for index, side, width, t in events:
        charge[(index, side, width)] = integral(time, current, t + window[0], t + window[1])
    levels, ups, dns = [], [], []
    w1, w2 = PUMP_WIDTHS
    for index in range(len(PUMP_FRACTIONS)):
        idle = charge[(index, "idle", 0.0)]
        up = (charge[(index, "up", w2)] - charge[(index, "up", w1)]) / (w2 - w1)
        dn = -(charge[(index, "dn", w2)] - charge[(index, "dn", w1)]) / (w2 - w1)
        if up <= 0 or dn <= 0:
            raise BenchError(f"pump level {index}: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA, a sign is wrong")
        first = [t for i, s, w, t in events if i == index][0]
        levels.append(float(np.interp(first - 1e-9, time, vctl)))
        ups.append(up * 1e6)
        dns.append(dn * 1e6)
        if abs(idle) > 0.05 * up * w1:
            raise BenchError(f"pump level {index}: idle charge {idle:.3g} C is not small")

    # free node: one up then one down pulse of the long width
    before = float(np.interp(free_up - 0.5e-9, time, vctl))
    middle = float(np.interp(free_up + 2e-9, time, vctl))
    after = float(np.interp(free_dn + 2e-9, time, vctl))
    step_up = middle - before
    step_dn = middle - after
    if step_up <= 0 or step_dn <= 0:
        raise BenchError(f"the free control node moved {step_up:.4g} V up and {step_dn:.4g} V down")
    up_mid = float(np.interp(middle, levels, ups)) * 1e-6
    dn_mid = float(np.interp(middle, levels, dns)) * 1e-6
    # charge of the long pulse less the switching charge taken from the held run at vmid
    q_up = up_mid * PUMP_WIDTHS[1] + (charge[(2, "up", w1)] - up_mid * w1)
    q_dn = dn_mid * PUMP_WIDTHS[1] - (charge[(2, "dn", w1)] + dn_mid * w1)
    c_loop = (q_up / step_up + q_dn / step_dn) / 2
    return PumpRun(np.array(levels), np.array(ups), np.array(dns), c_loop * 1e15)


def run_pump(corner, folder, group, name="pump"):
    text, events, release, free_up, free_dn = pump_deck(corner.header, corner.netlist, corner.vdd, name, group)
    record = run_deck(folder, name, text)
    return measure_pump(record, corner.vdd, events, release, free_up, free_dn)


# bias

BIAS_WAKE_AT = 2e-9
BIAS_STEP = 0.02


@dataclass
class BiasRun:
    record: object
    period: float
    t_up: float
    t_down: float
    wake_end: float
    vlo: float
    vmid: float
    vhi: float
    cs_ff: float


def bias_deck(header, netlist, vdd, period, name="bias"):
    vlo, vmid = 3 / 7 * vdd, 4 / 7 * vdd
    wake_end = BIAS_WAKE_AT + 14 * period
    to_mid = wake_end + 2e-9
    t_up = to_mid + 12 * period
    t_down = t_up + 18 * period
    tstop = t_down + 18 * period
    lines = preamble("* bias wake and control step", header, netlist, method="trap", shunt=False)
    lines += [
        f".param per={period:g}",
        "vsup vdd 0 pwl(0 0 0.5n {vdd})",
        f"ven en 0 pwl(0 0 {BIAS_WAKE_AT:g} 0 {BIAS_WAKE_AT + 40e-12:g} {{vdd}})",
        "vclk cks 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})",
        "rclk cks cki 200",
        "Nckn clk cki 0 0 nmos_lvt l=20n nfin=2",
        "Nckp clk cki vdd vdd pmos_lvt l=20n nfin=2",
        # wake at vlo, then vmid, a step up and a step back
        f"vctl vctl 0 pwl(0 {vlo:.6g} {wake_end:g} {vlo:.6g} {to_mid:g} {vmid:.6g} {t_up:g} {vmid:.6g} "
        f"{t_up + 20e-12:g} {vmid + BIAS_STEP:.6g} {t_down:g} {vmid + BIAS_STEP:.6g} "
        f"{t_down + 20e-12:g} {vmid:.6g})",
        "xbias vctl clk en vbn vbp ibias vlo vmid vhi vdd 0 bias",
        # copy of the reference device with its drain held at vctl, so it carries I_s
        "Ncopy dcopy vbp vdd vdd pmos_lvt l=40n nfin=4",
        "vcopy dcopy vctl 0",
    ]
    # three delay stages of the macro, inputs static, and the starve gates of the other twelve
    for k in range(1, 4):
        lines.append(f"xs{k} {'0' if k == 1 else f'o{k - 1}'} m{k} o{k} vbn vbp 0 vdd vdd 0 0 vdd 0 dstage")
    lines += [
        "Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin=3072",
        "Nstn 0 vbn 0 0 nmos_lvt l=40n nfin=3072",
        "Cwbp vbp 0 {15f*cscale}", "Cwbn vbn 0 {15f*cscale}",
        # stage starve pair copies, drains at mid supply
        "Nsp dsp vbp vdd vdd pmos_lvt l=40n nfin=128", "vsp dsp 0 {vdd/2}",
        "Nsn dsn vbn 0 0 nmos_lvt l=40n nfin=128", "vsn vdd dsn {vdd/2}",
        # the pump's own input, idle
        "xcp 0 vdd 0 vdd ibias 0 0 0 0 vdd 0 0 vlo vmid vhi vpump vdd 0 cp",
        "vpump vpump 0 {4*vdd/7}",
    ]
    # the trim's own diode and the stage gate, for the pole between them
    lines += control(name, ["i(vcopy)", "i(vsp)", "i(vsn)", "v(vlo)", "v(vmid)", "v(vhi)", "v(xbias.vbi)",
                            "v(vbp)"], tstop, 5e-12, uic=True)
    return "\n".join(lines) + "\n", t_up, t_down, wake_end


def run_bias(corner, folder, period, name="bias"):
    text, t_up, t_down, wake_end = bias_deck(corner.header, corner.netlist, corner.vdd, period, name)
    record = run_deck(folder, name, text)
    time = record.time
    window = (time > t_up - 4 * period) & (time < t_up)
    taps = [float(np.mean(record.column(f"v({tap})")[window])) for tap in ("vlo", "vmid", "vhi")]
    copy = float(np.mean(np.abs(record.column("i(vcopy)")[window])))
    # the bench holds vctl at 4/7 vdd before the step
    cs_ff = copy / (4 / 7 * corner.vdd) * period * 1e15
    return BiasRun(record, period, t_up, t_down, wake_end, *taps, cs_ff)


# detector reset pulse and retime window

SKEWS_PS = (60, -60, 40, -40, 30, -30, 25, -25, 20, -20, 15, -15, 10, -10)
PFD_START = 8e-9
PFD_SPACING = 2e-9


@dataclass
class DetectorRun:
    reset_ps: float
    window_ps: float
    sign_ok: bool


def detector_deck(header, netlist, name="detector"):
    ref_edges = [PFD_START + k * PFD_SPACING for k in range(len(SKEWS_PS))]
    fb_edges = [t + skew * 1e-12 for t, skew in zip(ref_edges, SKEWS_PS)]

    def clock(edges):
        out = ["0", "0"]
        for t in edges:
            out += [f"{t - 20e-12:g}", "0", f"{t + 20e-12:g}", "{vdd}",
                    f"{t + 0.8e-9:g}", "{vdd}", f"{t + 0.84e-9:g}", "0"]
        return " ".join(out)

    tstop = ref_edges[-1] + PFD_SPACING
    lines = preamble("* detector reset pulse and retime window", header, netlist, method="trap")
    lines += [
        "vsup vdd 0 pwl(0 0 0.5n {vdd})",
        "ven en 0 pwl(0 0 1n 0 1.04n {vdd})",
        # reference and feedback through the pin resistance and the tap buffers, as in the macro
        f"vr rs 0 pwl({clock(ref_edges)})",
        f"vf fs 0 pwl({clock(fb_edges)})",
        "rr rs rsi 200", "rf fs fsi 200",
        "Xtr rsi ref_det vdd 0 tapbuf",
        "Xtf fsi fb vdd 0 tapbuf",
        "Xpfd ref_det fb 0 up upb dn dnb vdd 0 pfd",
        "Xret up dn sign win vdd 0 retime",
        # the pump loads the detector; a bench current stands in for the bias, whose switching
        # would only slow this run, and vctl is held at mid range
        "xcp up upb dn dnb ibias en 0 0 0 vdd 0 0 vlo vmid vhi vctl vdd 0 cp",
        "iref vdd ibias 20u",
        "vctl vctl 0 {4*vdd/7}",
        "vlo vlo 0 {3*vdd/7}", "vmid vmid 0 {4*vdd/7}", "vhi vhi 0 {5*vdd/7}",
        # logic loads of sign and win
        "Nsl1 sl sign 0 0 nmos_lvt l=20n nfin=1", "Nsl2 sl sign vdd vdd pmos_lvt l=20n nfin=1",
        "Nwl1 wl win 0 0 nmos_lvt l=20n nfin=1", "Nwl2 wl win vdd vdd pmos_lvt l=20n nfin=1",
    ]
    lines += [f"Cw{net} {net} 0 {{cwire*cscale}}" for net in
              ("rsi", "fsi", "ref_det", "fb", "up", "upb", "dn", "dnb", "sign", "win", "sl", "wl", "ibias")]
    # a 1 ps limit, because the detector stalls at ff with longer steps (pfd-ff-convergence.md)
    lines += control(name, ["v(ref_det)", "v(fb)", "v(up)", "v(dn)", "v(sign)", "v(win)"], tstop, 1e-12,
                     uic=True)
    return "\n".join(lines) + "\n", ref_edges


def measure_detector(record, vdd, ref_edges):
    half = vdd / 2
    time = record.time
    up = record.column("v(up)")
    dn = record.column("v(dn)")
    resets, inside, outside = [], {1: [], -1: []}, {1: [], -1: []}
    sign_ok = True
    for t, skew in zip(ref_edges, SKEWS_PS):
        begin, end = t - 0.3e-9, t + 1.0e-9
        pick = (time > begin) & (time < end)
        tt = time[pick]
        rises_up = rising_edges(tt, up[pick], half)
        rises_dn = rising_edges(tt, dn[pick], half)
        falls_up = rising_edges(tt, -up[pick], -half)
        falls_dn = rising_edges(tt, -dn[pick], -half)
        if min(rises_up.size, rises_dn.size, falls_up.size, falls_dn.size) < 1:
            raise MeasureError(f"{record.path}: no up and dn pulse at skew {skew} ps")
        # the later of the two pulses lasts the reset time
        if abs(skew) >= 30:
            later = (falls_dn[0] - rises_dn[0]) if skew > 0 else (falls_up[0] - rises_up[0])
            resets.append(later)
        sample = t + 1.5e-9
        win = np.interp(sample, time, record.column("v(win)")) > half
        sign = np.interp(sample, time, record.column("v(sign)")) > half
        side = 1 if skew > 0 else -1
        (inside if win else outside)[side].append(abs(skew))
        if abs(skew) >= 10 and sign != (skew > 0):
            sign_ok = False
    windows = []
    for side in (1, -1):
        if not inside[side] or not outside[side]:
            raise MeasureError(f"{record.path}: the window is not inside the skew sweep")
        largest_in = max(inside[side])
        smallest_out = min(outside[side])
        if largest_in > smallest_out:
            raise MeasureError(f"{record.path}: win is not monotonic in the skew")
        windows.append((largest_in + smallest_out) / 2)
    return DetectorRun(float(np.mean(resets)) * 1e12, float(np.mean(windows)), sign_ok)


def run_detector(corner, folder, name="detector"):
    text, ref_edges = detector_deck(corner.header, corner.netlist, name)
    record = run_deck(folder, name, text)
    return measure_detector(record, corner.vdd, ref_edges)
