import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from mdllmeas import MeasureError, measure_loop, phase_errors, read_record

from . import fit, loop, model
from .blocks import BenchError

# cycles of each run: the review runs of the same deck searched for about 155 cycles and
# acquired in about 35, so both rates keep 60 or more cycles after acquire
CYCLES = {500e6: 300, 300e6: 260}
# the acquire preset of the register's reset value
PRESET = "mid"
TAIL = 20
PS = 1e12


def table_band(params, fref):
    """Middle band of the committed model table at a reference rate, with its c_lo and c_hi."""
    period_ps = PS / fref
    cs_ff = fit.cs_at(params["cs_ff"], params["cs_slow_ff"], period_ps)
    try:
        coefficients = {band: tuple(params[f"line_{band:02d}_c{k}"] for k in range(3)) for band in range(32)}
        delays = {}
        for level in ("vlo", "vhi"):
            current = fit.starve_ua(cs_ff, params[level], period_ps)
            delays[level] = [fit.line_delay_ps(coefficients, band, current, params["i_norm_ua"],
                                               params["line_x_min"], params["line_x_max"]) for band in range(32)]
    except KeyError as error:
        raise BenchError(f"the model table has no {error.args[0]}") from None
    return fit.middle_band(delays["vlo"], delays["vhi"], period_ps)


def band_trace(record, clock, vdd):
    """Band code on the pins at every rising edge of the logic clock."""
    code = np.zeros(clock.size, dtype=int)
    for bit in range(5):
        level = np.interp(clock, record.time, record.column(loop.PROBES[f"b{bit}"]))
        code += (1 << bit) * (level > vdd / 2)
    return code


def codes_tried(states, bands):
    """Band codes in search, in order, each run of one code counted once."""
    tried = []
    for state, band in zip(states, bands):
        if state == loop.STATES.index("search") and (not tried or tried[-1] != band):
            tried.append(int(band))
    return tried


def state_spans(states):
    """Cycles in search and in acquire, and the cycle of the first lock, from the state codes."""
    names = loop.STATES
    search = int(np.sum(states == names.index("search")))
    acquire = int(np.sum(states == names.index("acquire")))
    locked = np.flatnonzero(states == names.index("locked"))
    if locked.size == 0:
        raise MeasureError(f"the logic never locked (states {loop.state_cycles(states)})")
    entered = np.flatnonzero(states == names.index("acquire"))
    if entered.size == 0 or entered[0] > locked[0]:
        raise MeasureError("the logic locked without an acquire")
    return search, acquire, int(locked[0] - entered[0])


def measure(folder, vdd, fref):
    record = read_record(folder / "waves.txt")
    clock, states = loop.logic_trace(record, vdd)
    bands = band_trace(record, clock, vdd)
    search, acquire, to_lock = state_spans(states)
    start = loop.acquire_start(clock, states, "search")
    chosen = int(bands[np.flatnonzero(states == loop.STATES.index("acquire"))[0]])
    names = {key: loop.PROBES[key] for key in ("ref", "fb", "out", "p0", "p9", "supply")}
    figures = measure_loop(record, names, vdd, 1 / fref, start, TAIL)
    _, errors = phase_errors(record, names, vdd, 1 / fref, start)
    figures = {name: value for name, value in figures.items() if not name.startswith("phase_error_")}
    figures.update(band_chosen=chosen, search_cycles=search, acquire_cycles=acquire, acquire_to_lock_cycles=to_lock,
                   tail_error_max_ps=float(np.max(np.abs(errors[-TAIL:]))) * PS,
                   tail_error_mean_ps=float(np.mean(errors[-TAIL:])) * PS)
    return figures, codes_tried(states, bands)


def main(fref):
    try:
        corner = loop.corner_from_environment()
        if corner.name != "tt":
            raise BenchError(f"the search runs are set up at tt, not {corner.name}")
        corner = dataclasses.replace(corner, fref=fref, override=False)
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        params = model.read_params(loop.ROOT / "model" / "params" / f"{corner.name}.txt")
        band, c_lo, c_hi = table_band(params, fref)
        run = loop.Run("search", folder / "search", PRESET, cycles=CYCLES[fref])
        cpu_bias, drift = loop.simulate(corner, folder, [run])
        figures, tried = measure(run.folder, corner.vdd, fref)
    except (loop.LoopError, loop.cosim.CosimError, MeasureError, BenchError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    figures.update(fref_mhz=fref / 1e6, table_band=band, table_c_lo=c_lo, table_c_hi=c_hi,
                   bias_drift_mv=drift * 1e3, cpu_bias_s=cpu_bias, cpu_search_s=run.cpu)
    print(f"search: codes tried in search {' '.join(map(str, tried))}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {loop.number(value)}")
    return 0
