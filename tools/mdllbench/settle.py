"""The loop bench's settling run in ngspice: the fitted stages and bias of benches/behav around
the transistor reference gates, tap buffers, detector, retime and pump, with the logic RTL in
d_cosim, from the vlo preset of the corner's band."""
from pathlib import Path

import numpy as np

from mdllmeas import MeasureError, phase_errors, read_record

from . import cosim, loop, model
from .loop import FREF, PS, LoopError, Run

ROOT = Path(__file__).resolve().parents[2]
FILES = ["benches/behav/dstage_fit.sp", "benches/behav/bias_fit.sp", "benches/behav/mdll_fit.sp",
         "benches/settle_tb.sp"]
BANDS = 32
TABLE_NAMES = ["vlo", "i_norm_ua", "line_x_min", "line_x_max", "cs_ff", "cs_slow_ff", "bias_replica_ratio",
               "bias_replica_tau_ps", "bias_trim_gain", "bias_trim_delay_ps", "bias_trim_tau_ps",
               "bias_out_tau_ps", "bias_wake_ps",
               *(f"line_{band:02d}_c{k}" for band in range(BANDS) for k in range(3))]
# vbn carries the stage starve current at this scale, about 0.3 to 0.5 V over the control range
UA_PER_V = 50.0
# the trim strobe needs a ramp of its own to cross, so a trim delay under 5 ps is taken as 5 ps
STROBE_PS = 5.0
# the output pole of the model is off at 0; the fitted bias then takes a pole far above a stage
OUT_TAU_PS = 0.1
# bias_fit restarts its ramps this long after the edge that holds them
RESTART_NS = 0.0314
STAGES = ["xdut.xinline.xs1", "xdut.xinline.xs2", "xdut.xinrep.xs1", "xdut.xinrep.xs2", "xdut.xrepdummy",
          *(f"xdut.xline.xs{index}" for index in range(1, 11))]
# a settled line is within this of lock
SETTLED = 5e-12
PROBES = {key: loop.PROBES[key] for key in ("ref_clk", "ref", "fb", "p0", "p9", "vctl", "vbn", "supply",
                                             "en_line", "en_pfd", "pre_lo", "pre_mid", "pre_hi", "pump_en",
                                             "clr", "sign", "win", "lock", "state2", "state1", "state0")}
PROBES["starve"] = "v(xdut.xbias.starve)"


def read_table(path):
    table = model.read_params(path)
    missing = [name for name in TABLE_NAMES if name not in table]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    for name in ("i_norm_ua", "cs_ff", "cs_slow_ff", "bias_replica_tau_ps", "bias_trim_tau_ps", "bias_wake_ps"):
        if not table[name] > 0:
            raise LoopError(f"{path}: {name} = {table[name]:g}, a positive value is needed")
    if not table["line_x_max"] > table["line_x_min"]:
        raise LoopError(f"{path}: line_x_max is not above line_x_min")
    return table


def parameter_lines(table):
    # the table's own names, and the three that the fitted blocks add
    values = {name: table[name] for name in TABLE_NAMES if name != "vlo"}
    values["bias_out_tau_ps"] = max(table["bias_out_tau_ps"], OUT_TAU_PS)
    values["bias_ua_per_v"] = UA_PER_V
    values["bias_trim_strobe_ps"] = max(table["bias_trim_delay_ps"], STROBE_PS)
    return [f".param {name}={value:.10g}" for name, value in values.items()]


def settled_bias(table, vctl, period_ns=1e9 / FREF):
    """Initial values of the fitted bias's nodes, settled at vctl at the reference period."""
    cs = table["cs_ff"] + (table["cs_slow_ff"] - table["cs_ff"]) * (1e3 * period_ns - 2000) / (1e6 / 300 - 2000)
    target = cs * vctl / period_ns
    replica = table["bias_replica_ratio"] * table["cs_ff"] * vctl / 2
    trim = target - replica
    return {"yr": replica, "yt": trim, "set": trim, "hold": trim, "ys": target, "w": 1.0, "rt": 0.0, "rq": 0.0,
            "mt": period_ns - RESTART_NS, "mq": target * (period_ns - RESTART_NS) / 100, "mv": vctl,
            "a1": 0.0, "b1": 0.0, "a2": 0.0, "b2": 0.0, "ka": 0.0, "kb": 0.0, "kc": 0.0}


def idle_latches(vdd):
    """Initial values of the detector's and retime's latches in their idle state before the first
    edge, with ref, fb and clr low: up and dn low, sign and win low."""
    pfd = {"xr": vdd, "xrb": 0.0, "yr": vdd, "ur": 0.0, "xf": vdd, "xfb": 0.0, "yf": vdd, "uf": 0.0, "rst": 0.0}
    retime = {"q": 0.0, "qb": vdd, "s": vdd, "sb": 0.0}
    return {**{f"xdut.xpfd.{node}": value for node, value in pfd.items()},
            **{f"xdut.xret.{node}": value for node, value in retime.items()}}


def write_deck(corner, folder, library, edges, table):
    (folder / "fit.sp").write_text("\n".join(parameter_lines(table)) + "\n")
    stop = edges[-1] + 0.7 / corner.fref
    vlo = table["vlo"]
    # at ff the operating point needs more iterations than the default 100, and gmin stepping
    # then completes; at tt the same limits left it unsolved (doc/failures/settling-fit-start.md)
    limit = corner.setting.get("op_iterations")
    iterations = f" itl1={limit} itl6={limit}" if limit else ""
    lines = [
        "* mdll settling run on the fitted stages and bias",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {folder / 'fit.sp'}",
        *(f".include {ROOT / path}" for path in FILES),
        f"Vsupply vdd 0 {corner.vdd}",
        f"Vbench vddb 0 {corner.vdd}",
        f"Vs_bias_on s_bias_on 0 {corner.vdd}",
        f"Vrefsrc refsrc 0 pwl({loop.pulse_train(edges, corner.vdd, corner.duty)})",
        *cosim.bridge_lines(corner.vdd, library),
        f".ic v(vctl)={vlo:.6g}",
        *(f".ic v(xdut.xbias.{node})={value:.6g}" for node, value in settled_bias(table, vlo).items()),
        # every stage input is low before the first edge. the solver found no operating point
        # without these, because each inner node's pull saturates away from its rail
        *(f".ic v({stage}.mi)={corner.vdd:g} v({stage}.oi)=0" for stage in STAGES),
        # with ref and fb low, the detector's and retime's latches hold whatever state they are
        # given, so left free the solver can take the metastable point of their loops (every node
        # near mid-supply, up and dn both high) or find no operating point. the detector's other
        # latch nodes are given as well, because its up and down states alone left ff unsolved
        ".ic " + " ".join(f"v({node})={value:g}" for node, value in idle_latches(corner.vdd).items()),
        f".option method={corner.method} rshunt=1e9 chgtol=1e-16{iterations}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {corner.step:g} {stop:g} 0 {corner.step:g}",
        "wrdata waves.txt " + " ".join(PROBES.values()),
        "rusage totiter cputime",
        ".endc",
        ".end",
    ]
    (folder / "settling.sp").write_text("\n".join(lines) + "\n")


def settling_figures(errors, hold=loop.HOLD):
    """start_error_ps (first compared edge, and signed), lock_error_ps over the last hold cycles,
    and settling_cycles, the compared cycles before the error stays within SETTLED."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= hold:
        raise MeasureError(f"{errors.size} compared cycles, more than {hold} needed")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    outside = np.flatnonzero(np.abs(errors) > SETTLED)
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    return {"start_error_ps": abs(errors[0]) * PS, "start_error_signed_ps": errors[0] * PS,
            "lock_error_ps": float(np.max(np.abs(errors[-hold:]))) * PS, "settling_cycles": settled,
            "settling_compared_cycles": int(errors.size)}


def settling_run(corner, folder, fitted):
    """The whole settling from the vlo preset in ngspice; returns its figures and per-cycle errors."""
    table = read_table(fitted)
    run = Run("settling", folder, "lo", cycles=corner.setting["settling_cycles"])
    folder.mkdir(parents=True, exist_ok=True)
    loop.spiceinit(folder)
    library = loop.build_logic(corner, run, loop.WAKE)
    run.edges = loop.reference_edges(run.cycles, None, corner.fref)
    write_deck(corner, folder, library, run.edges, table)
    run.cpu = loop.ngspice(folder, "settling.sp", "settling.log")
    if not (folder / "waves.txt").is_file():
        raise LoopError(f"{folder}: ngspice wrote no waveforms")

    record = read_record(folder / "waves.txt")
    clock, code = loop.logic_trace(record, corner.vdd)
    start = loop.acquire_start(clock, code, run.name)
    times, errors = phase_errors(record, {"ref": PROBES["ref"], "fb": PROBES["fb"]}, corner.vdd, 1 / FREF, start)
    loop.write_cycles(folder / "cycles.csv", times, errors, record)
    figures = settling_figures(errors)
    for state, count in loop.state_cycles(code).items():
        figures[f"settling_{state}_cycles"] = count
    figures["cpu_settling_s"] = run.cpu
    return figures, errors
