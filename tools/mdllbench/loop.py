import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mdllmeas import MeasureError, Record, measure_loop, phase_errors, read_record
from mdllmeas.bandwidth import line_delays, measure_bandwidth
from mdllmeas.edges import rising_edges
from mdllmeas.loop import edge_counts, edges_of

from . import blocks, compare, cosim, fit, model
from .measure import in_parallel, measure_band
from .blocks import BenchError

ROOT = Path(__file__).resolve().parents[2]

# per corner: the middle band that the lock runs override, the settling run's preset at the
# control extreme farther from the period, the step run's preset nearest the lock point, the
# step limit that the corner's models need, the reference duty cycle, and the run lengths in
# reference cycles
# A whole settling on transistors takes over an hour of one thread at every corner on the
# 16-times stage (80 cycles at tt: 4497 s of CPU in the run of 2026-12-23), so every corner takes
# the specification's two-run form: the settling run in ngspice on the stage and bias fitted at
# the corner (tools/mdllbench/settle.py), and a short run on transistors alone, started in lock.
# Every corner takes a 2 ps step: ss and ff
# had needed 1 ps (doc/failures/loop-timestep.md) until the lock runs took the 1e-16 C charge
# tolerance; tt and ff take gear, because trap stopped the lock run at tt on a 2 ps step
# (doc/failures/loop-tt-trap-stall.md) and the bias pre-run at ff.
# The check run steps the period once most of its start transient has gone, after 18 compared
# cycles at tt and ss and 22 at ff, where it starts furthest from lock, and runs on for 12 and 10
# (doc/failures/loop-check-start-drift.md)
CORNERS = {
    "tt": {"form": "two-run", "band": 9, "preset": "lo", "step_preset": "mid", "step": 2e-12, "duty": 0.4,
           "method": "gear", "check_cycles": 32, "check_step_edge": 19, "model_cycles": 120,
           "settling_cycles": 80},
    "ss": {"form": "two-run", "band": 2, "preset": "lo", "step_preset": "mid", "step": 2e-12, "duty": 0.4,
           "check_cycles": 32, "check_step_edge": 19, "model_cycles": 120, "settling_cycles": 80},
    "ff": {"form": "two-run", "band": 13, "preset": "lo", "step_preset": "mid", "step": 2e-12, "duty": 0.4,
           "method": "gear", "check_cycles": 34, "check_step_edge": 23, "model_cycles": 120,
           "settling_cycles": 80, "op_iterations": 1000},
}
# the whole settling on transistors with the logic co-simulated, a recorded run outside CI
# (benches/search.toml, make lock): the settling run from the vlo preset, and the step run
# from the vmid preset, which holds 10 locked cycles before its period step; the band, presets,
# step, duty and method are the spec check's own at tt
LOCK_RUNS = {
    "tt": {**CORNERS["tt"], "form": "lock", "settling_cycles": 80, "step_cycles": 66, "step_edge": 52},
}
# the check run and its kick at a crossing of process with the other temperature or supply,
# outside CI (make crossings), from the lock point of the crossing's middle band on a stair of
# line runs. The bands are the middle of the 500 MHz scan there (the line bench's centre_500 of
# the crossing runs of 2026-12-24, and the model bench at ff and 125 C of 2026-12-25). The
# settling run and the model take the corner's own table, so neither runs at a crossing
CROSSING_BANDS = {("ss", -40.0, 0.665): 4, ("ff", 125.0, 0.665): 9, ("ff", 125.0, 0.735): 12}
# cycles of the check run before its period step that the lock figures are taken over
CHECK_HOLD = 10
# the check run judges the sign of a correction only where the error is larger than this
CHECK_DEAD_ZONE = 2e-12
# the bandwidth run is the check run with KICK_CHARGE drawn from vctl over KICK_WIDTH, in the
# middle of the cycle after reference edge KICK_EDGE; the check run carries the same source at
# zero, so that the two runs take the same time steps up to the kick
KICK_CHARGE = 4e-15
KICK_WIDTH = 100e-12
KICK_EDGE = 4
FREF = 500e6
FREF_STEP = 495e6
EDGE = 40e-12
BIAS_CYCLES = 16
WAKE = 2
LOCK_COUNT = 8
# the logic's own settle count and sign wait: with 3 cycles after the vlo to vhi preset the
# bias had not followed, and the vhi reading of the confirmation came out late at tt
SETTLE = 6
SIGN_WAIT = 10
STEP_BEFORE = compare.STEP_BEFORE
HOLD = 20

PARENTS = ["spice/inbuf.sp", "spice/line.sp", "spice/mdll.sp"]
PROBES = {
    "ref_clk": "v(ref_clk)",
    "ref": "v(xdut.ref_det)",
    "fb": "v(xdut.fb)",
    "out": "v(clk_out)",
    "p0": "v(xdut.p0)",
    "p9": "v(xdut.xline.p9)",
    "vctl": "v(vctl)",
    "vbn": "v(xdut.vbn)",
    "vbp": "v(xdut.vbp)",
    "supply": "i(vsupply)",
    "en_line": "v(en_line)",
    "en_pfd": "v(en_pfd)",
    "pre_lo": "v(pre_lo)",
    "pre_hi": "v(pre_hi)",
    "pre_mid": "v(pre_mid)",
    "pump_en": "v(pump_en)",
    "bias_en": "v(bias_en)",
    "clr": "v(clr)",
    "sign": "v(sign)",
    "win": "v(win)",
    "lock": "v(s_lock)",
    "state2": "v(s_state2)",
    "state1": "v(s_state1)",
    "state0": "v(s_state0)",
    **{f"b{bit}": f"v(s_b{bit})" for bit in range(5)},
}
FAILURE = re.compile(r"\berror\b|abort|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown subckt|not found|cannot open|can't find|unable to",
                     re.IGNORECASE)
CONTROLS = ["bias_en", "pre_lo", "pre_mid", "pre_hi", "clr", "en_line", "en_pfd", "pump_en",
            "b0", "b1", "b2", "b3", "b4"]


class LoopError(Exception):
    pass


@dataclass
class Corner:
    name: str
    header: str
    netlist: str
    vdd: float
    band: int
    preset: str
    step: float
    duty: float
    method: str = "trap"
    fref: float = FREF
    override: bool = True
    setting: dict = None


@dataclass
class Run:
    name: str
    folder: Path
    preset: str
    cycles: int = 0
    step_edge: int | None = None
    cpu: float = 0.0
    edges: np.ndarray | None = None


def reference_edges(count, step_edge=None, fref=FREF):
    # rising edges of the reference in a lock run, the first 0.3 periods in so that the
    # bias run can end in the low phase
    period = 1 / fref
    edges = [0.3 * period]
    for index in range(1, count):
        if step_edge is not None and index >= step_edge:
            period = 1 / FREF_STEP
        edges.append(edges[-1] + period)
    return np.array(edges)


def pulse_train(edges, vdd, duty):
    # 40 ps edges, high for the duty share of the period that each pulse starts
    points = [(0.0, 0.0)]
    periods = np.diff(edges, append=2 * edges[-1] - edges[-2])
    for rise, period in zip(edges, periods):
        high = rise + duty * period
        points += [(rise, 0.0), (rise + EDGE, vdd), (high, vdd), (high + EDGE, 0.0)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        # keep the transistors' own time-step control, which the bridges would otherwise tighten
        "set xtrtol=7\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")


def deck_head(corner, title):
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        *(f".include {ROOT / p}" for p in PARENTS),
        f".include {ROOT / 'benches/loop_tb.sp'}",
    ]


def band_sources(corner):
    return [f"Vs_b{i} s_b{i} 0 {corner.vdd * ((corner.band >> i) & 1):g}" for i in range(5)]


def write_bias_deck(corner, folder, vctl=None):
    # the bias settles with the line and detector held idle and vctl preset to vlo, the state
    # from which the logic makes its first reading; the final node voltages seed the lock runs.
    # with vctl given, the presets stay off and vctl is held at that level
    period = 1 / corner.fref
    edges = period / 2 + np.arange(BIAS_CYCLES) * period
    stop = edges[-1] + 0.7 * period
    level = {name: 0.0 for name in CONTROLS[:8]}
    level["bias_en"] = level["clr"] = corner.vdd
    if vctl is None:
        level["pre_lo"] = corner.vdd
    # the pump is off and the loop capacitor leaks (15 mV in 16 cycles at ss), so a bench source
    # holds vctl through 200 ohm and the bias settles at the level the check run starts from
    hold = [] if vctl is None else [f".ic v(vctl)={vctl:.6g}", f"Vhold vctl_hold 0 {vctl:.6g}",
                                    "Rhold vctl_hold vctl 200"]
    lines = deck_head(corner, "* mdll bias settling before the lock runs")
    lines += [*hold,
        f"Vsupply vdd 0 pwl(0 0 500p {corner.vdd})",
        f"Vbench vddb 0 pwl(0 0 500p {corner.vdd})",
        f"Vrefsrc refsrc 0 pwl({pulse_train(edges, corner.vdd, corner.duty)})",
        *(f"Vs_{name} s_{name} 0 pwl(0 0 100p {value:g})" for name, value in level.items()),
        *band_sources(corner),
        # the corner's method and the lock runs' charge tolerance: at ff and a 2 ps step, trap
        # with the default tolerance stopped at 1.84 ns on node ref. KLU, as in the transistor
        # runs without the logic (doc/failures/ci-spacing-time.md)
        f".option method={corner.method} rshunt=1e9 chgtol=1e-16 klu",
        ".control",
        # only the last cycle is kept, which is all the seed and the drift check need
        f"tran {corner.step:g} {stop:g} {stop - 1.05 * period:g} {corner.step:g} uic",
        *(f"meas tran {node}_{label} find v(xdut.{node}) at={at:.9g}"
          for node in ("vbn", "vbp") for label, at in (("end", stop - 2 * corner.step),
                                                       ("before", stop - period - 2 * corner.step))),
        "write bias_state.raw",
        ".endc",
        ".end",
    ]
    (folder / "bias.sp").write_text("\n".join(lines) + "\n")


def read_state(path):
    # last point of every node voltage in a binary raw file
    data = Path(path).read_bytes()
    head, marker, values = data.partition(b"Binary:\n")
    if not marker:
        raise LoopError(f"{path}: not a binary raw file")
    head = head.decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    rows = re.search(r"Variables:\n(.*)", head, re.S)[1].splitlines()[:count]
    points = np.frombuffer(values, dtype="<f8")
    if points.size < count or points.size % count:
        raise LoopError(f"{path}: {points.size} values for {count} variables")
    last = points[-count:]
    state = {}
    for row, value in zip(rows, last):
        _, name, kind = row.split()[:3]
        # device-internal nodes (name#di, name#t) take no .ic and are left to the operating point
        if kind == "voltage" and "#" not in name:
            state[re.sub(r"^v\((.*)\)$", r"\1", name)] = float(value)
    return state


def ic_lines(state):
    # the drivers follow the logic from the first instant, so only the macro, its loads and
    # vctl are seeded
    keep = []
    for name, value in sorted(state.items()):
        if re.match(r"(n\.)?xd\d+\.|s_|vdd|refsrc", name) or name in CONTROLS:
            continue
        keep.append(f".ic v({name})={value:.6g}")
    return keep


def write_lock_deck(corner, run, library, edges, state):
    write_run_deck(corner, run.folder / "lock.sp", f"* mdll closed loop with the logic, {run.name} run",
                   cosim.bridge_lines(corner.vdd, library), edges, state, PROBES.values())


def write_run_deck(corner, path, title, controls, edges, state, probes, klu=False):
    # the macro from a settled bias state, under the given control sources. KLU only in the runs
    # without the logic: the settling run's operating point on the fitted blocks failed with it,
    # and the lock runs with the logic have not been run with it (doc/failures/ci-spacing-time.md)
    stop = edges[-1] + 0.7 / corner.fref
    lines = deck_head(corner, title)
    lines += [
        f"Vsupply vdd 0 {corner.vdd}",
        f"Vbench vddb 0 {corner.vdd}",
        f"Vrefsrc refsrc 0 pwl({pulse_train(edges, corner.vdd, corner.duty)})",
        *controls,
        *ic_lines(state),
        # a tighter charge tolerance than the default 1e-14 C, since on the default the solver
        # failed at a reference breakpoint with the sampled bias settled and stopped on its
        # time step (doc/failures/loop-bias-edge-stall.md)
        f".option method={corner.method} rshunt=1e9 chgtol=1e-16{' klu' if klu else ''}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {corner.step:g} {stop:g} 0 {corner.step:g}",
        "wrdata waves.txt " + " ".join(probes),
        "rusage totiter cputime",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def failure_lines(text):
    """Lines of an ngspice log that mark a failed run.

    The operating point under .ic reaches the floating thermal nodes of the devices only by
    gmin stepping, or with the fitted blocks of the settling run by source stepping. On the way
    the failed stages warn of a singular matrix, and the settling run's dynamic gmin stage at
    ss also, on some machines, of a pivot that the sparse solver did not find; once a stepping
    stage has completed, those warnings before the transient are not failures.
    """
    before, _, after = text.partition("Initial Transient Solution")
    if "gmin stepping completed" in before or "Source stepping completed" in before:
        before = "\n".join(line for line in before.splitlines()
                           if "singular matrix" not in line and "Pivot for step" not in line)
    return [line for line in (before + after).splitlines() if FAILURE.search(line)]


def ngspice(folder, deck, log, nice=0):
    with open(folder / log, "w") as handle:
        process = subprocess.Popen([*blocks.niced(nice), "ngspice", "-b", deck], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / log).read_text(errors="replace")
    bad = failure_lines(text)
    if process.returncode != 0 or bad:
        raise LoopError(f"{folder / log}: ngspice failed (exit {process.returncode}): {bad[:3]}")
    return usage.ru_utime + usage.ru_stime


def bias_run(corner, folder, vctl=None):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    write_bias_deck(corner, folder, vctl)
    cpu = ngspice(folder, "bias.sp", "bias.log")
    text = (folder / "bias.log").read_text(errors="replace")
    levels = {}
    for node in ("vbn", "vbp"):
        for label in ("end", "before"):
            found = re.search(rf"^{node}_{label}\s*=\s*(\S+)", text, re.MULTILINE)
            if not found:
                raise LoopError(f"{folder / 'bias.log'}: no {node}_{label}")
            levels[node, label] = float(found[1])
    drift = max(abs(levels[node, "end"] - levels[node, "before"]) for node in ("vbn", "vbp"))
    return cpu, drift


def build_logic(corner, run, wake):
    parameters = {"BAND": corner.band, "OVERRIDE": int(corner.override), "PRESET": cosim.PRESETS[run.preset], "WAKE": wake,
                  "LOCK_COUNT": LOCK_COUNT, "SETTLE": SETTLE, "SIGN_WAIT": SIGN_WAIT}
    return cosim.build(run.folder / "logic", parameters)


def lock_run(corner, run, library, state):
    run.edges = reference_edges(run.cycles, run.step_edge, corner.fref)
    write_lock_deck(corner, run, library, run.edges, state)
    run.cpu = ngspice(run.folder, "lock.sp", "lock.log")
    if not (run.folder / "waves.txt").is_file():
        raise LoopError(f"{run.folder}: ngspice wrote no waveforms")
    with open(run.folder / "lock.log", "a") as handle:
        handle.write(f"\nlock run cpu time: {run.cpu:.1f} s on one thread\n")


def simulate(corner, folder, runs, wake=WAKE):
    # one bias run seeds both lock runs, because the logic starts each of them with the same
    # confirmation at vlo; the logic builds while it runs
    for run in runs:
        run.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(run.folder)
    jobs = {"bias": lambda: bias_run(corner, folder / "bias")}
    jobs.update({run.name: (lambda run=run: build_logic(corner, run, wake)) for run in runs})
    built = in_parallel(jobs)
    state = read_state(folder / "bias" / "bias_state.raw")
    in_parallel({run.name: (lambda run=run: lock_run(corner, run, built[run.name], state)) for run in runs})
    return built["bias"]


STATES = ["reset", "search", "acquire", "locked", "standby", "fail"]
PS = 1e12


def logic_trace(record, vdd):
    # state of the logic at every rising edge of its clock
    clock = rising_edges(record.time, record.column(PROBES["ref_clk"]), vdd / 2)
    code = np.zeros(clock.size, dtype=int)
    for weight, name in ((4, "state2"), (2, "state1"), (1, "state0")):
        level = np.interp(clock, record.time, record.column(PROBES[name]))
        code += weight * (level > vdd / 2)
    return clock, code


def state_cycles(code):
    return {name: int(np.sum(code == index)) for index, name in enumerate(STATES) if np.any(code == index)}


def acquire_start(clock, code, name):
    entered = np.flatnonzero(code == STATES.index("acquire"))
    if entered.size == 0:
        raise LoopError(f"{name} run: the logic never reached acquire (states {state_cycles(code)})")
    return clock[entered[0]]


def write_cycles(path, times, errors, record):
    vctl = np.interp(times, record.time, record.column(PROBES["vctl"]))
    rows = ["cycle,time_ns,phase_error_ps,vctl_v"]
    rows += [f"{index},{t * 1e9:.6f},{e * PS:.4f},{v:.6f}"
             for index, (t, e, v) in enumerate(zip(times, errors, vctl), start=1)]
    Path(path).write_text("\n".join(rows) + "\n")


def measure_settling(run, vdd):
    record = read_record(run.folder / "waves.txt")
    clock, code = logic_trace(record, vdd)
    start = acquire_start(clock, code, run.name)
    names = {key: PROBES[key] for key in ("ref", "fb", "out", "p0", "p9", "supply")}
    figures = measure_loop(record, names, vdd, 1 / FREF, start, HOLD)
    times, errors = phase_errors(record, names, vdd, 1 / FREF, start)
    write_cycles(run.folder / "cycles.csv", times, errors, record)
    cycles = state_cycles(code)
    return figures, errors, cycles


def measure_step(run, vdd):
    record = read_record(run.folder / "waves.txt")
    clock, code = logic_trace(record, vdd)
    start = acquire_start(clock, code, run.name)
    names = {"ref": PROBES["ref"], "fb": PROBES["fb"]}
    times, errors = phase_errors(record, names, vdd, 1 / FREF, start)
    write_cycles(run.folder / "cycles.csv", times, errors, record)
    # the first comparison across a long period is the first step cycle
    first = int(np.searchsorted(times, run.edges[run.step_edge]))
    if first < STEP_BEFORE or first >= errors.size - 2:
        raise LoopError(f"{run.name} run: step at compared cycle {first} of {errors.size}")
    return errors, first, state_cycles(code)


def corner_from_environment(table=CORNERS):
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise LoopError(f"{name} names no file ({path!r})")
    name = os.environ.get("SIGNOFF_CORNER", "")
    if name not in table:
        raise LoopError(f"no lock run is set up for corner {name!r}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise LoopError(f"corner supply unreadable: {error}") from None
    setting = table[name]
    return Corner(name, header, netlist, vdd, setting["band"], setting["preset"], setting["step"],
                  setting["duty"], setting.get("method", "trap"), setting=setting)


def number(value):
    return str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"


def run_corner(corner, folder):
    setting = corner.setting
    runs = [Run("settling", folder / "settling", corner.preset, cycles=setting["settling_cycles"]),
            Run("step", folder / "step", setting["step_preset"], cycles=setting["step_cycles"],
                step_edge=setting["step_edge"])]
    cpu_bias, drift = simulate(corner, folder, runs)
    settling, step = runs

    figures = {"band_code": corner.band, "bias_drift_mv": drift * 1e3}
    measured, settling_errors, settling_states = measure_settling(settling, corner.vdd)
    figures.update({name: value for name, value in measured.items() if not name.startswith("phase_error_")})
    for state, count in settling_states.items():
        figures[f"settling_{state}_cycles"] = count

    step_errors, first, step_states = measure_step(step, corner.vdd)
    before = step_errors[first - STEP_BEFORE:first]
    figures["step_lock_error_ps"] = np.max(np.abs(before)) * PS
    figures["step_first_error_ps"] = (step_errors[first] - before.mean()) * PS
    figures["step_final_error_ps"] = (step_errors[-1] - before.mean()) * PS
    for state, count in step_states.items():
        figures[f"step_{state}_cycles"] = count

    figures["cpu_bias_s"] = cpu_bias
    figures["cpu_settling_s"] = settling.cpu
    figures["cpu_step_s"] = step.cpu
    return figures, (settling_errors, step_errors, first)


def agreement(corner, folder, params, recorded):
    settling_errors, step_errors, first = recorded
    setting = corner.setting
    # the settle scenario counts its cycles from enable, the confirmations included
    settle, step = compare.model_responses(
        params, folder / "model", corner.band, corner.preset, setting["step_preset"],
        settling_cycles=len(settling_errors) + 40, step_cycles=len(step_errors) - first + 2,
        hold=STEP_BEFORE + 4, wake=WAKE, period_ps=PS / FREF, step_period_ps=PS / FREF_STEP)
    settling_pct, _ = compare.settling_agreement(settling_errors * PS, settle, HOLD)
    period_pct = compare.period_agreement(step_errors * PS, first, step, PS / FREF, PS / FREF_STEP)
    return {"step_error_settling_pct": settling_pct, "step_error_period_pct": period_pct,
            "step_error_pct": max(settling_pct, period_pct)}


def check_sources(corner):
    # the pins as the logic sets them in acquire, without the logic: the line and the pump from
    # the first low phase, the detector from the next falling edge of the reference, each
    # through its transistor driver (benches/loop_tb.sp)
    period = 1 / FREF
    line_on = 0.1 * period
    pfd_on = (0.3 + corner.duty + 0.05) * period
    lines = []
    for name in CONTROLS[:8]:
        if name == "bias_en":
            lines.append(f"Vs_{name} s_{name} 0 {corner.vdd:g}")
        elif name in ("en_line", "pump_en"):
            lines.append(f"Vs_{name} s_{name} 0 pwl(0 0 {line_on:.6g} 0 {line_on + EDGE:.6g} {corner.vdd:g})")
        elif name == "en_pfd":
            lines.append(f"Vs_{name} s_{name} 0 pwl(0 0 {pfd_on:.6g} 0 {pfd_on + EDGE:.6g} {corner.vdd:g})")
        elif name == "clr":
            lines.append(f"Vs_{name} s_{name} 0 pwl(0 {corner.vdd:g} {line_on:.6g} {corner.vdd:g} "
                         f"{line_on + EDGE:.6g} 0)")
        else:
            lines.append(f"Vs_{name} s_{name} 0 0")
    return lines + band_sources(corner)


def kick_source(edges, charge):
    # charge drawn from vctl through a bench current source, with 10 ps ramps
    middle = edges[KICK_EDGE] + 0.5 / FREF
    start, stop = middle - KICK_WIDTH / 2, middle + KICK_WIDTH / 2
    current = charge / KICK_WIDTH
    points = [(0, 0), (start - 5e-12, 0), (start + 5e-12, current), (stop - 5e-12, current), (stop + 5e-12, 0)]
    return f"Ikick vctl 0 pwl({' '.join(f'{t:.9g} {i:.6g}' for t, i in points)})", middle


def write_check_deck(corner, run, edges, state, charge=0.0):
    source, _ = kick_source(edges, charge)
    write_run_deck(corner, run.folder / "check.sp", "* mdll on transistors alone, started in lock",
                   check_sources(corner) + [source], edges, state, (PROBES[key] for key in CHECK_PROBES),
                   klu=True)


CHECK_PROBES = ["ref_clk", "ref", "fb", "out", "p0", "p9", "vctl", "vbn", "vbp", "supply"]


def wrong_corrections(times, errors, time, vctl, period):
    """Cycles whose pump correction moved vctl against the error.

    A line that is late (positive error) needs a shorter delay, so vctl must rise over the next
    cycle, and fall after an early line. vctl is averaged over the second half of each cycle,
    after the pump pulse, so that the reference-rate ripple drops out. Errors inside the dead
    zone are not judged. Returns the count of wrong cycles and the count judged.
    """
    levels = []
    for t in times:
        window = (time >= t + 0.5 * period) & (time < t + 0.95 * period)
        if not np.any(window):
            raise MeasureError(f"no control samples in the cycle after {t * 1e9:.3f} ns")
        levels.append(np.mean(vctl[window]))
    wrong = judged = 0
    for index in range(1, len(times)):
        error = errors[index]
        if abs(error) <= CHECK_DEAD_ZONE:
            continue
        judged += 1
        move = levels[index] - levels[index - 1]
        if np.sign(move) != np.sign(error):
            wrong += 1
    return wrong, judged


def step_cycle(times, step_time, before):
    """Index of the first comparison across a long period, with at least `before` cycles ahead of
    it and two after it."""
    first = int(np.searchsorted(times, step_time))
    if first < before or first > len(times) - 2:
        raise LoopError(f"period step at compared cycle {first} of {len(times)}, "
                        f"{before} cycles before it and two after it needed")
    return first


def record_until(record, stop):
    keep = record.time <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{record.path}: fewer than two points before {stop * 1e9:.3f} ns")
    return Record(record.path, record.names, record.data[keep])


def lock_drift(errors, first):
    # what is left of the start transient moves the offset that the comparison removes: the
    # slope of a straight line through the cycles whose mean it takes
    if first < STEP_BEFORE:
        raise LoopError(f"{first} cycles before the step, {STEP_BEFORE} needed")
    return np.polyfit(np.arange(STEP_BEFORE), errors[first - STEP_BEFORE:first], 1)[0]


def table_lock_point(corner, fitted):
    """The band's lock point in the model table: the model bench takes it from the band's line
    delay over the control range, the stair that this bench once ran itself, and its model_table
    row holds the committed table to the same blocks."""
    table = model.read_params(fitted)
    for name in ("loop_band", "loop_lock_vctl"):
        if name not in table:
            raise LoopError(f"{fitted}: no {name}; run make model-params")
    if round(table["loop_band"]) != corner.band:
        raise LoopError(f"{fitted}: lock point of band {table['loop_band']:g}, this bench runs band "
                        f"{corner.band}; run make model-params")
    if not 0 < table["loop_lock_vctl"] < corner.vdd:
        raise LoopError(f"{fitted}: loop_lock_vctl {table['loop_lock_vctl']:g} V is outside the supply")
    return table["loop_lock_vctl"]


def check_corner(corner, folder, fitted):
    """The transistor half of the two-run form: the band's lock point from the model table, the
    bias settled there, then check_cycles reference cycles on transistors with the period stepped
    from 500 to 495 MHz at check_step_edge."""
    return check_run(corner, folder, table_lock_point(corner, fitted))


def check_run(corner, folder, v_lock):
    setting = corner.setting
    cpu_bias, drift = bias_run(corner, folder / "bias", vctl=v_lock)
    state = read_state(folder / "bias" / "bias_state.raw")
    if state.pop("vctl_hold", None) is None:
        raise LoopError(f"{folder / 'bias'}: no hold node in the bias state")
    held = state["vctl"]
    state["vctl"] = v_lock

    # the check run and its twin with the kick, side by side
    runs = {}
    for name, charge in (("check", 0.0), ("kick", KICK_CHARGE)):
        run = Run(name, folder / name, "none", cycles=setting["check_cycles"], step_edge=setting["check_step_edge"])
        run.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(run.folder)
        run.edges = reference_edges(run.cycles, run.step_edge)
        write_check_deck(corner, run, run.edges, state, charge)
        runs[name] = run

    def simulate_run(run):
        run.cpu = ngspice(run.folder, "check.sp", "check.log")

    in_parallel({name: (lambda run=run: simulate_run(run)) for name, run in runs.items()})
    run, kicked = runs["check"], runs["kick"]
    record = read_record(run.folder / "waves.txt")
    bandwidth = kick_bandwidth(corner, record, read_record(kicked.folder / "waves.txt"), run.edges,
                               kicked.folder / "response.csv")

    # the detector compares from the second reference edge on
    period = 1 / FREF
    start = run.edges[1] - 0.1 * period
    names = {key: PROBES[key] for key in ("ref", "fb", "out", "p0", "p9", "supply")}
    times, errors = phase_errors(record, names, corner.vdd, period, start)
    write_cycles(run.folder / "cycles.csv", times, errors, record)
    first = step_cycle(times, run.edges[run.step_edge], CHECK_HOLD + 1)

    # lock figures over the last CHECK_HOLD cycles at 500 MHz, the record cut between the
    # pairing windows of the last edge before the step and the first after it
    measured = measure_loop(record_until(record, times[first - 1] + 0.75 * period), names, corner.vdd,
                            period, start, CHECK_HOLD)
    if measured["cycles"] != first:
        raise LoopError(f"check run: {measured['cycles']} cycles in lock before the step, {first} expected")

    # nine edges must also hold through the step
    stepped = edge_counts(edges_of(record, PROBES["out"], corner.vdd / 2), times[first - 1:])

    # every correction is judged, those of the step response as well
    wrong, judged = wrong_corrections(times, errors, record.time, record.column(PROBES["vctl"]), period)
    if wrong:
        raise LoopError(f"check run: {wrong} of {judged} corrections moved vctl against the error")

    figures = {"band_code": corner.band, "bias_drift_mv": drift * 1e3, "check_start_vctl_v": v_lock,
               "bias_end_vctl_v": held}
    keep = ("power_mw", "duty_pct", "intervals_pp_ps", "p9_p0_t_ps")
    figures.update({name: measured[name] for name in keep})
    figures.update({name: value for name, value in measured.items() if name.startswith("interval_")
                    and name != "intervals_pp_ps"})
    figures["edges_per_ref_min"] = min(measured["edges_per_ref_min"], int(stepped.min()))
    figures["edges_per_ref_max"] = max(measured["edges_per_ref_max"], int(stepped.max()))
    lock = errors[first - STEP_BEFORE:first]
    figures.update(check_first_error_ps=errors[0] * PS, check_last_error_ps=errors[first - 1] * PS,
                   check_lock_error_ps=measured["lock_error_ps"], check_corrections_judged=judged,
                   check_corrections_wrong=wrong, check_cycles=len(errors), check_step_cycle=first + 1,
                   check_drift_ps_per_cycle=lock_drift(errors, first) * PS,
                   step_first_error_ps=(errors[first] - lock.mean()) * PS,
                   step_final_error_ps=(errors[-1] - lock.mean()) * PS,
                   cpu_bias_s=cpu_bias, cpu_check_s=run.cpu, cpu_kick_s=kicked.cpu)
    figures.update(bandwidth)
    return figures, errors, first


def kick_bandwidth(corner, unchanged, drawn, edges, path):
    """Closed-loop bandwidth from the check run and its twin with charge drawn from vctl. Both
    cross the period step, which the difference of the two removes."""
    _, kick_time = kick_source(edges, KICK_CHARGE)
    delays = []
    for record in (drawn, unchanged):
        p0 = edges_of(record, PROBES["p0"], corner.vdd / 2)
        p9 = edges_of(record, PROBES["p9"], corner.vdd / 2)
        delays.append(line_delays(p0, p9, 1 / FREF))
    figures, response = measure_bandwidth(*delays, kick_time, 1 / FREF)
    rows = ["cycle,response_ps"] + [f"{index},{value * PS:.5f}" for index, value in enumerate(response)]
    Path(path).write_text("\n".join(rows) + "\n")
    return figures


def check_agreement(errors_ps, first, response):
    """step_error_period_pct of the check run against the model's period step."""
    return compare.period_agreement(errors_ps, first, response, PS / FREF, PS / FREF_STEP)


def model_runs(corner, folder, params, errors, first, settling_errors):
    """The model half of the two-run form, fitted at this corner: the settling with the controller
    RTL from the acquire preset with the band overridden, against the ngspice settling run cycle by
    cycle, and the period step that the check run makes, from lock."""
    setting = corner.setting
    workdir = folder / "model"
    workdir.mkdir(parents=True, exist_ok=True)
    binary = model.build(workdir)
    settle, step = compare.model_responses(
        params, workdir, corner.band, corner.preset, setting["step_preset"],
        settling_cycles=max(setting["model_cycles"], len(settling_errors) + 40), step_cycles=len(errors) - first + 2,
        hold=STEP_BEFORE + 4, wake=WAKE, period_ps=PS / FREF, step_period_ps=PS / FREF_STEP, binary=binary)
    # the same kick on the model at the band of the transistor run
    measured = model.bandwidth(binary, Path(params).resolve(), workdir, corner.band, period_ps=PS / FREF)
    modelled = settle.error_ps
    if modelled.size <= HOLD:
        raise LoopError(f"model settling run: {modelled.size} compared cycles, more than {HOLD} needed")
    settling_pct, _ = compare.settling_agreement(settling_errors * PS, settle, HOLD)
    # the model bench drives its reference at 40% duty whatever the duty of the transistor runs
    period_pct = compare.period_agreement(errors * PS, first, step, PS / FREF, PS / FREF_STEP)
    return {"model_bw_mhz": measured["bw_mhz"], "model_tail_ratio": measured["tail_ratio"],
            "model_start_error_ps": modelled[0], "model_lock_error_ps": float(np.max(np.abs(modelled[-HOLD:]))),
            "model_settling_cycles": modelled.size, "step_error_settling_pct": settling_pct,
            "step_error_period_pct": period_pct, "step_error_pct": max(settling_pct, period_pct)}


def crossing_of(name):
    """(corner, temp, vdd) where the run's temperature or supply is not the corner's own, else
    None. A run with other passives has no crossing form."""
    limits = tomllib.loads((ROOT / "signoff" / "mdll.limits.toml").read_text())
    own = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if own is None:
        raise LoopError(f"corner {name!r} is not in signoff/mdll.limits.toml")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        scales = {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("cscale", "rscale")}
    except (KeyError, ValueError) as error:
        raise LoopError(f"run conditions unreadable: {error}") from None
    if any(abs(value - own["params"][key]) > 1e-9 for key, value in scales.items()):
        raise LoopError("the loop bench has no form with the passives moved from the corner's own")
    if abs(temp - own["temp"]) < 1e-9 and abs(vdd - own["vdd"]) < 1e-9:
        return None
    return name, temp, vdd


def crossing_run(corner, folder, key):
    """The check run and its kick at a crossing, from the lock point of the crossing's band on a
    stair of line runs."""
    if key not in CROSSING_BANDS:
        raise LoopError(f"no band is set for corner {key[0]} at {key[1]:g} C and {key[2]:g} V")
    corner.band = CROSSING_BANDS[key]
    levels = measure_band(blocks.corner_from_environment(), folder, 1 / FREF, corner.band)
    v_lock, slope = fit.lock_point(levels.vctl[1::2], levels.delays[1::2] * PS, PS / FREF)
    figures, _, _ = check_run(corner, folder, v_lock)
    figures.update(crossing_line_slope_ps_per_mv=abs(slope) / 1e3)
    return figures


def main(params=None, lock=False, duty=None):
    # params: a model table in place of the committed one, for a quick look while designing.
    # The model bench fits the committed table on the same blocks and counts what differs.
    # lock: the whole settling on transistors (LOCK_RUNS) in place of the two-run form.
    # duty: the reference duty cycle in place of the corner's
    from . import settle

    try:
        corner = corner_from_environment(LOCK_RUNS if lock else CORNERS)
        if duty is not None:
            if not 0.2 <= duty <= 0.8:
                raise LoopError(f"reference duty {duty:g} is outside 0.2 to 0.8")
            corner.duty = duty
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        fitted = Path(params) if params else ROOT / "model" / "params" / f"{corner.name}.txt"
        if not fitted.exists():
            raise LoopError(f"no model table {fitted}")
        crossing = crossing_of(corner.name)
        if crossing is not None:
            figures = crossing_run(corner, folder, crossing)
        elif corner.setting["form"] == "two-run":
            # the settling figures come from the ngspice settling run on the fitted stages and bias,
            # the pin counts, power, duty, intervals and period step from the transistor check run;
            # the two run side by side
            done = in_parallel({"check": lambda: check_corner(corner, folder, fitted),
                                "settling": lambda: settle.settling_run(corner, folder / "settling", fitted)})
            figures, errors, first = done["check"]
            settling, settling_errors = done["settling"]
            figures.update(settling)
            figures.update(model_runs(corner, folder, fitted, errors, first, settling_errors))
        else:
            figures, recorded = run_corner(corner, folder)
            figures.update(agreement(corner, folder, fitted, recorded))
        figures["reference_duty_pct"] = corner.duty * 100
    except (LoopError, cosim.CosimError, MeasureError, BenchError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {number(value)}")
    return 0
