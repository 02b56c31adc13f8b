import math
import os
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mdllmeas import MeasureError, read_record
from mdllmeas.edges import rising_edges
from mdllmeas import spacing as meas

from . import blocks, fit, model
from .blocks import ROOT, BenchError
from .flatten import Flattener, parse, sigma_v
from .loop import LoopError, ngspice, read_state
from .measure import in_parallel
from .search import table_band

SEEDS = tuple(range(1, 21))
# threshold sigma of a one-fin device, falling with the root of the fin count
ONE_FIN_SIGMA = 0.015
FREF = 500e6
PERIOD = 1 / FREF
# instances of the top cell whose every device takes an offset: input buffer, line with its taps,
# combiner and output buffer
MISMATCHED = ("xinline", "xline", "xcomb", "xout")
# the detector and its retime latch stay out. Kit devices of their input fins load ref_det and fb,
# and the pump's steering inputs are tied idle
LEFT_OUT = ("xpfd", "xret")
TIES = {"vss": "0", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd"}
# about the on resistance of the pump's 40-fin preset gates, 184 to 247 ohm over 0.3 to 0.5 V at tt
HOLD_OHMS = 200
TOLERANCE = 0.5e-12
SEARCH_RUNS = 5
# no search step moves vctl by more than this
LARGEST_STEP = 0.04
# the bias alone settles vbp to 0.01 mV in 40 cycles from power-up, and a level 10 mV from a
# settled one is given 24. The path then settles within a cycle of its first edge
LEVEL_STEP = 0.01
POWER_UP_CYCLES = 40
LEVEL_CYCLES = 24
FIRST_CYCLES = 6
RUN_CYCLES = 4
KEPT_CYCLES = 3
# the line bench's step. Against 2 ps it moved seed 1's first eight intervals by at most 0.3 ps
STEP = 4e-12
METHOD = "gear"
PROBES = ["v(p0)", *(f"v(xline.p{k})" for k in range(1, 10)), "v(clk_out)", "v(vctl)", "v(vbp)", "v(vbn)"]
STAGES = [f"v(xline.p{k})" for k in range(1, 9)]
SETTLE_PROBES = ["v(vctl)", "v(vbp)", "v(vbn)", "v(ref_clk)"]
KEPT_IN_SETTLE = ("xrefbuf", "xcp", "xbias", "cw_ref", "cw_ref_clk", "cw_ibias", "cw_vbn", "cw_vbp", "cw_vlo",
                  "cw_vmid", "cw_vhi")
# starve gates of the input buffers, line, dummy and replica: fifteen stages of two 128-fin pairs
STARVE_FINS = 3840
# parallel ngspice runs, each on one thread
RUNS = int(os.environ.get("MDLL_SPACING_RUNS", "4"))


def say(message):
    print(f"spacing: {message}", file=sys.stderr, flush=True)


# committed model table

def table_start(corner_name, period_ps=PERIOD * 1e12):
    """Middle band of the committed table, the vctl where its line delay is one period, and the
    table's slope there in s/V."""
    values = model.read_params(ROOT / "model" / "params" / f"{corner_name}.txt")
    coefficients = {band: tuple(values[f"line_{band:02d}_c{k}"] for k in range(3)) for band in range(fit.BANDS)}

    def delay(band, vctl):
        current = float(fit.starve_ua(values["cs_ff"], vctl, period_ps))
        return fit.line_delay_ps(coefficients, band, current, values["i_norm_ua"], values["line_x_min"],
                                 values["line_x_max"])

    band, _, _ = table_band(values, 1e12 / period_ps)
    low, high = values["vlo"], values["vhi"]
    if not delay(band, high) < period_ps < delay(band, low):
        raise BenchError(f"band {band} of the table does not reach {period_ps:.0f} ps over vlo to vhi")
    for _ in range(60):
        middle = (low + high) / 2
        if delay(band, middle) > period_ps:
            low = middle
        else:
            high = middle
    vctl = (low + high) / 2
    slope = (delay(band, vctl + 1e-3) - delay(band, vctl - 1e-3)) / 2e-3 * 1e-12
    return band, vctl, slope


# netlist

def cells_of(corner):
    cells = parse(Path(corner.netlist).read_text(), str(corner.netlist))
    for parent in ("inbuf", "line", "mdll"):
        path = ROOT / "spice" / f"{parent}.sp"
        cells.update(parse(path.read_text(), str(path)))
    return cells


def draw(seed):
    rng = np.random.default_rng(seed)
    return lambda label, fin_count: float(rng.normal()) * sigma_v(fin_count, ONE_FIN_SIGMA)


def macro_lines(cells, seed):
    """The top cell's body at the deck's top level, the mismatched path flattened with one offset a
    device. Returns the lines and the devices with their offsets."""
    top = cells["mdll"]
    flat = Flattener(cells)
    offset = None if seed is None else draw(seed)
    lines = []

    def net(name):
        return TIES.get(name.lower(), name.lower())

    for element in top.body:
        name = element[0].lower()
        kind = name[0]
        if kind == "x":
            count = len(flat.cells_of(element).ports)
            nets = [net(word) for word in element[1:1 + count]]
            if name in LEFT_OUT:
                continue
            if name in MISMATCHED:
                flat.expand(element, "", nets, offset)
            else:
                lines.append(" ".join([element[0], *nets, *element[1 + count:]]))
        elif kind in ("c", "r"):
            # the wire loads of tied nets go with them
            if any(word.lower() in TIES and word.lower() != "vss" for word in element[1:3]):
                continue
            lines.append(" ".join([element[0], *(net(word) for word in element[1:3]), *element[3:]]))
        else:
            raise BenchError(f"mdll: element {element[0]} of an unread kind")
    missing = [name for name in MISMATCHED if not any(d[0].startswith(f"n.{name}.") for d in flat.devices)] \
        if seed is not None else []
    if missing:
        raise BenchError(f"mdll has no instance {', '.join(missing)}")
    return flat.lines + lines, flat.devices


def control_lines(corner, band):
    # enables and band pins through kit inverters, their inputs on the rails
    wanted = {"bias_en": 1, "en_line": 1, "en_pfd": 1, "pump_en": 0, "pre_lo": 0, "pre_mid": 0, "pre_hi": 0}
    wanted.update({f"b{bit}": (band >> bit) & 1 for bit in range(5)})
    lines = []
    for name, level in wanted.items():
        lines += blocks.driver(f"c{name}", name, "0" if level else "vdd")
    lines += [f"Cw{name} {name} 0 {{cwire*cscale}}" for name in wanted]
    return lines


def deck(corner, cells, seed, band, vctl, state, cycles, step=None, settle=False):
    """A run of the macro at one vctl. settle keeps only the reference buffer, bias and pump, with
    the starve gates of the fifteen stages as idle devices, for the bias to settle before the path
    starts."""
    if settle:
        lines = [line for line in macro_lines(cells, None)[0] if line.split()[0].lower() in KEPT_IN_SETTLE]
        lines += [f"Nstp vdd vbp vdd vdd pmos_lvt l=40n nfin={STARVE_FINS}",
                  f"Nstn 0 vbn 0 0 nmos_lvt l=40n nfin={STARVE_FINS}"]
        devices = []
    else:
        lines, devices = macro_lines(cells, seed)
    stop = cycles * PERIOD
    supply = f"pwl(0 0 500p {corner.vdd:g})" if state is None else f"{corner.vdd:g}"
    title = "bias settling" if settle else "no mismatch" if seed is None else f"seed {seed}"
    text = [
        f"* spacing bench, {title}, vctl {vctl:.6f} V",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'inbuf.sp'}",
        *lines,
        f"Vsupply vdd 0 {supply}",
        # reference through the pin resistance, 40 ps edges, 40% high
        f"Vrefsrc refsrc 0 pulse(0 {corner.vdd:g} {0.25 * PERIOD:g} 40p 40p {0.4 * PERIOD - 40e-12:g} {PERIOD:g})",
        "Rref refsrc ref 200",
        # vctl held as the pump's preset gates hold it
        f"Vset vset 0 {vctl:.6f}",
        f"Rhold vset vctl {HOLD_OHMS}",
        *control_lines(corner, band),
        "Nlclkn refl ref_clk 0 0 nmos_lvt l=20n nfin=2", "Nlclkp refl ref_clk vdd vdd pmos_lvt l=20n nfin=2",
        "Cwrefl refl 0 {cwire*cscale}",
    ]
    if not settle:
        text += [
            # detector inputs, the fins that each of ref_det and fb drives in spice/pfd.sp
            "Nldetn 0 ref_det 0 0 nmos_lvt l=20n nfin=4", "Nldetp vdd ref_det vdd vdd pmos_lvt l=20n nfin=3",
            "Nlfbn 0 fb 0 0 nmos_lvt l=20n nfin=4", "Nlfbp vdd fb vdd vdd pmos_lvt l=20n nfin=3",
            # fabric clock
            "Cload clk_out 0 100f",
        ]
    if state is not None:
        text += [f".ic v({name})={value:.6g}" for name, value in sorted(state.items())
                 if name not in ("vdd", "refsrc", "vset")]
    text += [
        f".option method={METHOD} rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:g} {max(0, stop - KEPT_CYCLES * PERIOD - 0.1 * PERIOD):g} {step or STEP:g}",
        "wrdata waves.txt " + " ".join(SETTLE_PROBES if settle else PROBES),
        "write state.raw",
        "rusage totiter",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n", devices


# runs

SLOTS = threading.BoundedSemaphore(max(1, RUNS))


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    blocks.spiceinit(folder)
    (folder / "run.sp").write_text(text)
    with SLOTS:
        try:
            cpu = ngspice(folder, "run.sp", "run.log", nice=blocks.WAITING_NICE)
        except LoopError as error:
            raise BenchError(str(error)) from None
    if not (folder / "waves.txt").is_file():
        raise BenchError(f"{folder}: ngspice wrote no waveforms")
    try:
        end = read_state(folder / "state.raw")
    except LoopError as error:
        raise BenchError(str(error)) from None
    (folder / "state.raw").unlink()
    return cpu, end


class BiasLevels:
    """Settled states of the bias alone on a grid of vctl levels, made when first asked for. A run at
    vctl between two levels starts its bias nodes from the straight line between their states, so
    that the bias's slow settling tail (some 10 ns) is not simulated with the whole path."""

    def __init__(self, corner, cells, folder, band, origin):
        self.corner, self.cells, self.folder, self.band, self.origin = corner, cells, folder, band, origin
        self.states, self.locks, self.guard = {}, {}, threading.Lock()
        self.cpu = 0.0

    def vctl(self, index):
        return self.origin + index * LEVEL_STEP

    def level(self, index):
        with self.guard:
            lock = self.locks.setdefault(index, threading.Lock())
        with lock:
            if index in self.states:
                return self.states[index]
            with self.guard:
                near = min(self.states, key=lambda known: abs(known - index), default=None)
                start = self.states.get(near)
            cycles = POWER_UP_CYCLES if start is None else LEVEL_CYCLES
            text, _ = deck(self.corner, self.cells, None, self.band, self.vctl(index), start, cycles, settle=True)
            cpu, end = run_ngspice(self.folder / "bias" / f"level{index:+d}", text)
            with self.guard:
                self.states[index] = end
                self.cpu += cpu
            return end

    def state_at(self, vctl):
        position = (vctl - self.origin) / LEVEL_STEP
        index = math.floor(position)
        weight = position - index
        low, high = self.level(index), self.level(index + 1)
        return {name: (1 - weight) * low[name] + weight * high[name] for name in low if name in high}


@dataclass
class Run:
    vctl: float
    figures: dict
    cpu: float
    folder: Path


@dataclass
class Search:
    seed: object
    runs: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    @property
    def final(self):
        return self.runs[-1]


def simulate(corner, cells, levels, folder, seed, band, vctl, path_state):
    # the path from its own last state, or from its operating point at the first run
    state = dict(path_state or {})
    state.update(levels.state_at(vctl))
    cycles = FIRST_CYCLES if path_state is None else RUN_CYCLES
    text, devices = deck(corner, cells, seed, band, vctl, state, cycles)
    cpu, end = run_ngspice(folder, text)
    record = read_record(folder / "waves.txt")
    try:
        figures = meas.spacing(record, corner.vdd, PERIOD, p0="v(p0)", p9="v(xline.p9)", out="v(clk_out)",
                               stages=STAGES)
    except MeasureError as error:
        # far from lock the output can miss an edge in a cycle, and the line delay still steers
        figures = {"line_delay": delay_only(record, corner.vdd), "unmeasured": str(error)}
    return Run(vctl, figures, cpu, folder), end, devices


def delay_only(record, vdd):
    p0 = rising_edges(record.time, record.column("v(p0)"), vdd / 2)
    p9 = rising_edges(record.time, record.column("v(xline.p9)"), vdd / 2)
    if p0.size < 2:
        raise MeasureError(f"{record.path}: {p0.size} p0 edges, need 2")
    return meas.line_delay(p0, p9, p0[-2], PERIOD)


def next_vctl(runs, slope):
    # secant on the last two runs, with the given slope for the first step or a secant of the wrong sign
    last = runs[-1]
    error = last.figures["line_delay"] - PERIOD
    if len(runs) > 1:
        before = runs[-2]
        change = last.figures["line_delay"] - before.figures["line_delay"]
        if last.vctl != before.vctl and change / (last.vctl - before.vctl) < 0:
            slope = change / (last.vctl - before.vctl)
    step = -error / slope
    return last.vctl + max(-LARGEST_STEP, min(LARGEST_STEP, step))


def search(corner, cells, levels, folder, seed, band, vctl, slope):
    """Runs until the line delay is within TOLERANCE of the period, each from the path state that
    the one before it left, at most SEARCH_RUNS."""
    label = "nominal" if seed is None else f"seed{seed:02d}"
    found = Search(seed)
    state = None
    while len(found.runs) < SEARCH_RUNS:
        run, state, found.devices = simulate(corner, cells, levels, folder / label / f"run{len(found.runs)}",
                                             seed, band, vctl, state)
        found.runs.append(run)
        error = run.figures["line_delay"] - PERIOD
        if "unmeasured" in run.figures:
            say(f"{label} run {len(found.runs) - 1}: vctl {vctl:.5f} V, D - T {error * 1e12:+.2f} ps, "
                f"{run.figures['unmeasured']}")
            if abs(error) <= TOLERANCE:
                raise BenchError(f"{label}: {run.figures['unmeasured']} with the line delay at the period")
        else:
            say(f"{label} run {len(found.runs) - 1}: vctl {vctl:.5f} V, D - T {error * 1e12:+.2f} ps, "
                f"{run.figures['pp'] * 1e12:.2f} ps peak to peak")
        if abs(error) <= TOLERANCE:
            return found
        vctl = next_vctl(found.runs, slope)
    raise BenchError(f"{label}: the line delay is {error * 1e12:+.2f} ps from the period after {SEARCH_RUNS} runs")


# figures

def stage_spread(searches, nominal):
    """Stage delays and tap-to-output latencies of each seed less the nominal's, centred on the
    seed's own mean. Returns the pooled sigmas of the stage delay and of the latency, in seconds."""
    base = nominal.final.figures
    base_stages = np.diff(base["line_edges"])
    base_latency = base["edges"][:9] - base["line_edges"][:9]
    stages, latencies = [], []
    for found in searches.values():
        figures = found.final.figures
        stage = np.diff(figures["line_edges"]) - base_stages
        latency = figures["edges"][:9] - figures["line_edges"][:9] - base_latency
        stages.append(stage - stage.mean())
        latencies.append(latency - latency.mean())
    stages, latencies = np.array(stages), np.array(latencies)
    dof = stages.size - len(stages)
    return math.sqrt(np.sum(stages ** 2) / dof), math.sqrt(np.sum(latencies ** 2) / dof), stages


ROLES = ["nps1", "npi1", "nni1", "nns1", "nps2", "npi2", "nni2", "nns2"]
BANK = ["nsa", "npsa", "nsb", "npsb", "nta", "ntb"]
COMPLEMENTS = ["nbi", "npbi"]


def stage_shares(searches, stages):
    """Share of the stage delay variance carried by each device of the stage, from a least-squares
    fit of the nine stage delays of every seed on the offsets of their own devices. The bank's
    transmission gates and ties are taken together, the band bit complements together, and the
    side taps on the stage's two outputs together."""
    rows = []
    for found in searches.values():
        offsets = {label: shift for label, _, shift in found.devices}
        table = []
        for k in range(1, 10):
            stage = f"n.xline.xs{k}."
            row = [offsets[stage + role] for role in ROLES]
            row.append(sum(offsets[stage + f"{device}{b}"] for device in BANK for b in range(5)))
            row.append(sum(offsets[stage + f"{device}{b}"] for device in COMPLEMENTS for b in range(5)))
            out_tap = f"n.xline.xa{k + 1}." if k < 9 else "n.xline.xfb."
            row.append(sum(offsets[f"{tap}{device}"] for tap in (out_tap, f"n.xline.xm{k}.")
                           for device in ("nn1", "np1")))
            table.append(row)
        table = np.array(table)
        rows.append(table - table.mean(axis=0))
    x = np.concatenate(rows)
    y = stages.reshape(-1)
    sensitivity, *_ = np.linalg.lstsq(x, y, rcond=None)
    variance = sensitivity ** 2 * np.var(x, axis=0) * len(x) / (len(x) - len(searches))
    names = ROLES + ["bank", "complements", "taps"]
    total = float(variance.sum())
    return {name: (float(s), float(v), float(v / total)) for name, s, v in zip(names, sensitivity, variance)}


def number(value):
    return str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"


def bench():
    begin = time.time()
    corner = blocks.corner_from_environment()
    if corner.name != "tt":
        raise BenchError(f"the mismatch run is set up at tt only, not at {corner.name!r}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    band, start, slope = table_start(corner.name)
    cells = cells_of(corner)
    say(f"band {band} from model/params/{corner.name}.txt, search from its vctl {start:.5f} V, "
        f"{len(SEEDS)} seeds, {RUNS} runs at a time")
    levels = BiasLevels(corner, cells, folder, band, start)
    in_parallel({index: (lambda index=index: levels.level(index)) for index in (-1, 0, 1, 2)})

    jobs = {"nominal": lambda: search(corner, cells, levels, folder, None, band, start, slope)}
    jobs.update({seed: (lambda seed=seed: search(corner, cells, levels, folder, seed, band, start, slope))
                 for seed in SEEDS})
    found = in_parallel(jobs)
    nominal = found.pop("nominal")
    results = {seed: search.final.figures for seed, search in found.items()}
    worst = meas.worst(results)
    figures = results[worst]

    stage_sigma, latency_sigma, stages = stage_spread(found, nominal)
    shares = stage_shares(found, stages)
    base = nominal.final.figures
    finals = [search.final for search in [nominal, *found.values()]]
    out = {
        "spacing_pp_ps": figures["pp"] * 1e12,
        "ref_spur_dbc": figures["spur_dbc"],
        "worst_seed": worst,
        "band_code": band,
        "start_vctl_v": start,
        **{f"worst_interval_{k}_ps": value * 1e12 for k, value in enumerate(figures["intervals"], start=1)},
        **{f"worst_spur_{m}fref_dbc": value for m, value in enumerate(figures["spurs_dbc"], start=1)},
        "nominal_pp_ps": base["pp"] * 1e12,
        "nominal_spur_dbc": base["spur_dbc"],
        **{f"nominal_interval_{k}_ps": value * 1e12 for k, value in enumerate(base["intervals"], start=1)},
        "nominal_vctl_v": nominal.final.vctl,
        "seed_pp_min_ps": min(r["pp"] for r in results.values()) * 1e12,
        "seed_pp_median_ps": float(np.median([r["pp"] for r in results.values()])) * 1e12,
        **{f"seed_{seed:02d}_pp_ps": results[seed]["pp"] * 1e12 for seed in SEEDS},
        **{f"seed_{seed:02d}_spur_dbc": results[seed]["spur_dbc"] for seed in SEEDS},
        **{f"seed_{seed:02d}_vctl_v": found[seed].final.vctl for seed in SEEDS},
        "stage_delay_ps": float(np.mean(np.diff(base["line_edges"]))) * 1e12,
        "stage_sigma_ps": stage_sigma * 1e12,
        "latency_sigma_ps": latency_sigma * 1e12,
        **{f"stage_share_{name}_pct": 100 * share for name, (_, _, share) in shares.items()},
        **{f"stage_sens_{name}_ps_per_mv": s * 1e12 * 1e-3 for name, (s, _, _) in shares.items()},
        "delay_error_max_ps": max(abs(r.figures["line_delay"] - PERIOD) for r in finals) * 1e12,
        "delay_move_max_ps": max(r.figures["delay_move"] for r in finals) * 1e12,
        "interval_move_max_ps": max(r.figures["interval_move"] for r in finals) * 1e12,
        "search_runs": sum(len(search.runs) for search in [nominal, *found.values()]),
        "search_runs_max": max(len(search.runs) for search in [nominal, *found.values()]),
        "bias_levels": len(levels.states),
        "cpu_s": levels.cpu + sum(r.cpu for search in [nominal, *found.values()] for r in search.runs),
        "wall_s": time.time() - begin,
    }
    for name, value in out.items():
        print(f"{name} = {number(value)}")
