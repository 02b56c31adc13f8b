import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

from mdllmeas import MeasureError, read_record
from mdllmeas import pfdcp as meas

from . import blocks
from .blocks import ROOT, BenchError
from .flatten import Flattener, sigma_v
from .measure import in_parallel
from .spacing import cells_of

DECK = ROOT / "benches" / "pfdcp.sp"
SEEDS = tuple(range(1, 21))
# threshold sigma of a one-fin device is 15 mV, falling with the root of the device's fin count
# drawn per seed in Python, because signoff's header fixes ngspice's own seed
ONE_FIN_SIGMA = 0.015
# instances of the deck whose every device takes an offset: both input buffers with their
# reference gates, the R0 dummy stage, the taps, the detector and the pump. The copy pin's
# buffer stands for line stage 9 and its dummy, and the bias sets the pump current alone
MISMATCHED = ("xinline", "xinrep", "xrepdummy", "xa1", "xm1", "xa2", "xm2", "xreptap", "xfb", "xpfd", "xcp")
# the deck's initial bias state is tabulated by supply, at 0.665, 0.7 and 0.735 V, and the nearest
# row serves a crossing at another temperature or supply
SUPPLY = (0.64, 0.76)
# copy pin rise of each skew point, the second cycle at its skew
RISES = (3, 5, 7)
STOP = 15.7e-9
RUNS = int(os.environ.get("MDLL_PFDCP_RUNS", "4"))
SLOTS = threading.BoundedSemaphore(max(1, RUNS))
# the operating point warns of a singular matrix at the gate-only tap loads of the input buffers
# and then completes by gmin stepping, in the nominal deck too
BENIGN = re.compile(r"^warning: singular matrix", re.IGNORECASE)


def say(message):
    print(f"pfdcp: {message}", file=sys.stderr, flush=True)


def draw(seed):
    rng = np.random.default_rng(seed)
    return lambda label, fin_count: float(rng.normal()) * sigma_v(fin_count, ONE_FIN_SIGMA)


def deck(corner, cells, seed):
    """The bench deck with each mismatched instance flattened, one offset a device. Returns the
    text and the devices with their offsets."""
    lines = DECK.read_text().splitlines()
    flat = Flattener(cells)
    offset = None if seed is None else draw(seed)
    title = "no offsets" if seed is None else f"seed {seed}, sigma {ONE_FIN_SIGMA * 1e3:g} mV/sqrt(nfin)"
    out = [f"pfdcp bench, {title}", f".include {corner.header}", f".include {corner.netlist}"]
    placed = set()
    for line in lines[1:]:
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".include":
            out.append(f".include {ROOT / words[1]}")
        elif name in MISMATCHED:
            count = len(flat.cells_of(words).ports)
            done = len(flat.lines)
            flat.expand(words, "", [word.lower() for word in words[1:1 + count]], offset)
            out += flat.lines[done:]
            placed.add(name)
        else:
            out.append(line)
    missing = [name for name in MISMATCHED if name not in placed]
    if missing:
        raise BenchError(f"{DECK.relative_to(ROOT)} has no instance {', '.join(missing)}")
    return "\n".join(out) + "\n", flat.devices


def simulate(folder, text):
    wave = folder / "pfdcp.txt"
    if wave.exists():
        wave.unlink()
    seconds = blocks.run_ngspice(folder, "pfdcp", text, SLOTS, BENIGN, nice=blocks.WAITING_NICE)[1]
    if not wave.is_file():
        raise BenchError(f"{folder / 'pfdcp.log'}: ngspice wrote no waveforms")
    return read_record(wave), seconds


def run(corner, cells, folder, seed):
    label = "nominal" if seed is None else f"seed{seed:02d}"
    text, devices = deck(corner, cells, seed)
    record, seconds = simulate(folder / label, text)
    if record.time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{label}: the run stopped at {record.time[-1] * 1e9:.3f} ns")
    rows = meas.points(record, corner.vdd, RISES)
    errors = [row["error_ps"] for row in rows]
    try:
        spe, gain = meas.crossing(errors, [row["charge_fc"] for row in rows])
    except MeasureError as error:
        raise BenchError(f"{label}: {error}") from None
    order = np.argsort(errors)

    def at(key):
        return float(np.interp(spe, np.asarray(errors)[order], np.array([row[key] for row in rows])[order]))

    result = {"spe_ps": spe, "gain_fc_per_ps": gain, "det_offset_ps": at("detector_ps"),
              "rep_late_ps": at("replica_ps"), "devices": len(devices), "wall_s": seconds}
    say(f"{label}: spe {spe:+.3f} ps, {gain:.4f} fC/ps, detector {result['det_offset_ps']:+.2f} ps, "
        f"replica {result['rep_late_ps']:+.2f} ps")
    return result


def number(value):
    return str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"


def bench():
    begin = time.time()
    corner = blocks.corner_from_environment()
    if not SUPPLY[0] <= corner.vdd <= SUPPLY[1]:
        raise BenchError(f"the deck's bias start is tabulated for 0.665 to 0.735 V, not {corner.vdd:g} V")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_of(corner)
    say(f"{len(SEEDS)} seeds and the nominal run at {corner.name}, {RUNS} runs at a time")

    jobs = {"nominal": lambda: run(corner, cells, folder, None)}
    jobs.update({seed: (lambda seed=seed: run(corner, cells, folder, seed)) for seed in SEEDS})
    results = in_parallel(jobs)
    nominal = results.pop("nominal")
    spe = {seed: results[seed]["spe_ps"] for seed in SEEDS}
    worst = meas.worst(spe)
    values = np.array(list(spe.values()))
    out = {
        "spe_abs_ps": abs(spe[worst]),
        "spe_nominal_ps": nominal["spe_ps"],
        "worst_seed": worst,
        "worst_spe_ps": spe[worst],
        "worst_det_offset_ps": results[worst]["det_offset_ps"],
        "worst_rep_late_ps": results[worst]["rep_late_ps"],
        "worst_gain_fc_per_ps": results[worst]["gain_fc_per_ps"],
        "nominal_gain_fc_per_ps": nominal["gain_fc_per_ps"],
        "nominal_det_offset_ps": nominal["det_offset_ps"],
        "nominal_rep_late_ps": nominal["rep_late_ps"],
        "seed_spe_mean_ps": float(values.mean()),
        "seed_spe_sigma_ps": float(values.std(ddof=1)),
        **{f"seed_{seed:02d}_spe_ps": spe[seed] for seed in SEEDS},
        "gain_min_fc_per_ps": min(r["gain_fc_per_ps"] for r in results.values()),
        "gain_max_fc_per_ps": max(r["gain_fc_per_ps"] for r in results.values()),
        "mismatched_devices": results[SEEDS[0]]["devices"],
        "run_wall_max_s": max(r["wall_s"] for r in [nominal, *results.values()]),
        "wall_s": time.time() - begin,
    }
    for name, value in out.items():
        print(f"{name} = {number(value)}")
