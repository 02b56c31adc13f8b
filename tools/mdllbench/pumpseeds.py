import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from . import blocks, fit, model
from .blocks import ROOT, BenchError
from .flatten import Flattener, parse
from .measure import in_parallel
from .pfdcp import BENIGN, draw

DECK = ROOT / "benches" / "cp.sp"
SEEDS = tuple(range(1, 21))
FREF = 500e6
# the loop gain of a seed is the committed table's at its loop band, scaled by the seed's pump
# ratio over the nominal run's
TABLES = ROOT / "model" / "params"
# the bias's pump copy and the ramp device whose current it copies. The bench's copy of the ramp
# device reads I_s, so it takes the ramp device's offset
BIAS_DEVICES = ("n.xbias.ni", "n.xbias.nramp")
STOP = 61e-9
RUNS = int(os.environ.get("MDLL_PUMP_SEED_RUNS", "3"))
SLOTS = threading.BoundedSemaphore(max(1, RUNS))


def say(message):
    print(f"pump-seeds: {message}", file=sys.stderr, flush=True)


def deck(corner, cells, seed):
    """The pump bench up to its pump-ratio reading, the pump flattened with an offset on every
    device and the bias with offsets on its pump copy and ramp device."""
    lines = DECK.read_text().splitlines()
    flat = Flattener(cells)
    shifts = {}
    pick = None if seed is None else draw(seed)

    def pump(label, fins):
        return pick(label, fins)

    def bias(label, fins):
        if label in BIAS_DEVICES:
            shifts[label] = pick(label, fins)
            return shifts[label]
        return 0.0

    out = [f"pump ratio, {'no offsets' if seed is None else f'seed {seed}'}",
           f".include {corner.header}", f".include {corner.netlist}"]
    body = []
    for line in lines[1:]:
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".control":
            break
        if name in ("xcp", "xbias") and seed is not None:
            count = len(flat.cells_of(words).ports)
            done = len(flat.lines)
            flat.expand(words, "", [word.lower() for word in words[1:1 + count]], pump if name == "xcp" else bias)
            body += flat.lines[done:]
        elif name == ".tran":
            body.append(f".tran 5p {STOP:g}")
        else:
            body.append(line)
    if seed is not None:
        if set(shifts) != set(BIAS_DEVICES):
            raise BenchError(f"the bias has no {', '.join(set(BIAS_DEVICES) - set(shifts))}")
        body = [f"{line} delvtrand={shifts['n.xbias.nramp']:.6g}" if line.split()[0].lower() == "ncopy" else line
                for line in body if line.strip()]
    out += body
    out += [".control", "run",
            "meas tran icp avg i(vset) from=59n to=60n",
            "meas tran icopy avg i(vcopy) from=59n to=60n",
            "let pump_ratio = abs(icp / icopy)",
            'echo "pump_ratio = $&pump_ratio"',
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def run(corner, cells, folder, seed):
    label = "nominal" if seed is None else f"seed{seed:02d}"
    path = folder / label
    path.mkdir(parents=True, exist_ok=True)
    text = blocks.run_ngspice(path, "cp", deck(corner, cells, seed), SLOTS, BENIGN)[0]
    found = [line for line in text.splitlines() if line.startswith("pump_ratio = ")]
    if len(found) != 1:
        raise BenchError(f"{path / 'cp.log'}: {len(found)} pump_ratio lines, 1 expected")
    ratio = float(found[0].split("=")[1])
    say(f"{corner.name} {label}: pump ratio {ratio:.4f}")
    return ratio


def bandwidth_mhz(a):
    return -math.log(1 - a) * FREF / (2 * math.pi) / 1e6


def main():
    corner = blocks.corner_from_environment()
    table = TABLES / f"{corner.name}.txt"
    if not table.is_file():
        raise BenchError(f"no committed model table {table.relative_to(ROOT)}")
    params = model.read_params(table)
    a_committed = fit.table_loop_gain(params, blocks.band_group(int(params["loop_band"])))[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "pump_seeds"
    cells = parse(Path(corner.netlist).read_text(), str(corner.netlist))
    jobs = {"nominal": lambda: run(corner, cells, folder, None)}
    jobs.update({seed: (lambda seed=seed: run(corner, cells, folder, seed)) for seed in SEEDS})
    ratios = in_parallel(jobs)
    nominal = ratios.pop("nominal")
    high = max(sorted(ratios), key=lambda seed: ratios[seed])
    low = min(sorted(ratios), key=lambda seed: ratios[seed])
    values = np.array([ratios[seed] for seed in SEEDS])
    out = {"pump_ratio_nominal": nominal, "a_nominal": a_committed}
    for name, seed in (("high", high), ("low", low)):
        a = a_committed * ratios[seed] / nominal
        out.update({f"{name}_seed": seed, f"pump_ratio_{name}": ratios[seed], f"a_{name}": a,
                    f"bw_{name}_mhz": bandwidth_mhz(a)})
    out.update({"bw_nominal_mhz": bandwidth_mhz(out["a_nominal"]),
                "pump_ratio_sigma_pct": 100 * values.std(ddof=1) / values.mean(),
                **{f"seed_{seed:02d}_pump_ratio": ratios[seed] for seed in SEEDS}})
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
