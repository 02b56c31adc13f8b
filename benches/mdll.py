#!/usr/bin/env python3
"""Multiplier benches on the block netlists of one signoff corner: the real-number model."""
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from mdllbench import blocks, fit, measure, model  # noqa: E402
from mdllbench.loop import CORNERS as LOOP_CORNERS  # noqa: E402
from mdllmeas.record import MeasureError  # noqa: E402

FREF = 500e6
FSLOW = 300e6
PERIOD_PS = 1e12 / FREF
DRIFT_C = 50.0
TEMP_RANGE = (-40.0, 125.0)
PARAMS = "model_params.txt"
RELOCK_RUN = 150
LOCK_LIMIT = 1500


def fail(message):
    print(f"mdll: {message}", file=sys.stderr)
    sys.exit(1)


def say(message):
    print(f"mdll: {message}", file=sys.stderr, flush=True)


def band_table(run, kind):
    return [run.pick(code, kind) * 1e12 for code in range(32)]


def drift_run(corner, folder, band, temp):
    name = f"drift_{temp:g}".replace("-", "m")
    header = blocks.header_at(corner, temp, folder / name)
    # vctl climbs to vhi through the preset switch and the bias follows, 16 slots as in the line
    # scans. vlo follows the bias wake, two slots in the scans, and four here (12 cycles) for the
    # wake of up to 10 cycles at the temperature's far end
    run, _ = blocks.run_line(corner, folder / name, 1 / FREF,
                             blocks.level_slots(band, [blocks.Level("lo"), blocks.Level("hi")], settle=(4, 16)),
                             name, header=header)
    return run.delays[-3] * 1e12, run.delays[-1] * 1e12


def drift(runs):
    # runs: delays at vlo and vhi by temperature
    bounds, figures = [], {}
    for temp, (d_lo, d_hi) in sorted(runs.items()):
        bounds.append((d_hi, d_lo))
        label = f"{temp:g}".replace("-", "m").replace(".", "p")
        figures[f"drift_d_vlo_{label}c_ps"] = d_lo
        figures[f"drift_d_vhi_{label}c_ps"] = d_hi
    return fit.drift_margin_pct(PERIOD_PS, bounds), figures


def model_bench(args):
    start = time.time()
    corner = blocks.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    temps = sorted({min(max(corner.temp + sign * DRIFT_C, TEMP_RANGE[0]), TEMP_RANGE[1]) for sign in (-1, 1)})
    loop_band = LOOP_CORNERS[corner.name]["band"] if corner.name in LOOP_CORNERS else None
    chosen = {}

    # the band's runs start once the 500 MHz scan has chosen it
    def band_runs(scan):
        band, c_lo, c_hi = fit.middle_band(band_table(scan, "lo"), band_table(scan, "hi"), PERIOD_PS)
        chosen.update(band=band, c_lo=c_lo, c_hi=c_hi)
        say(f"band {band} over the control range, and at 50 C either way")
        jobs = {"levels": lambda: measure.measure_band(corner, folder, 1 / FREF, band)}
        # the loop bench's band too, so that the committed table serves its comparison
        if loop_band is not None and loop_band != band:
            jobs["loop levels"] = lambda: measure.measure_band(corner, folder, 1 / FREF, loop_band,
                                                               f"levels{loop_band}")
        jobs.update({temp: (lambda temp=temp: drift_run(corner, folder, band, temp)) for temp in temps})
        return jobs

    bias, bias_fit, pumps, detector, scans, scan_drift, done = measure.measure_blocks(
        corner, folder, (FREF, FSLOW), say, follow=band_runs)
    figures["line_scan_drift_pct"] = 100 * scan_drift
    d_lo = band_table(scans[FREF], "lo")
    d_hi = band_table(scans[FREF], "hi")
    # range rows from the same scans, which the line deck also runs for design and the crossings
    figures.update(fit.band_figures({rate: (band_table(run, "lo"), band_table(run, "hi"))
                                     for rate, run in scans.items()}))
    band = chosen["band"]
    figures.update(band_code=band, search_c_lo=chosen["c_lo"], search_c_hi=chosen["c_hi"])
    levels = done.pop("levels")
    loop_levels = done.pop("loop levels") if "loop levels" in done else None
    stairs = [levels] + ([loop_levels] if loop_levels is not None else [])
    # the second of the two compared slots of each level
    v_lock, slope = fit.lock_point(levels.vctl[1::2], levels.delays[1::2] * 1e12, PERIOD_PS)
    margin, drift_figures = drift(done)

    values, coefficients, worst = fit.model_parameters(corner.vdd, bias, bias_fit, pumps, detector,
                                                       [scans[FREF], scans[FSLOW], *stairs], PERIOD_PS)
    # the loop bench's band and its lock point on this stair, from which the loop bench's
    # transistor run starts; the model_table row holds the committed value to this one
    if loop_band is not None:
        values["loop_band"] = loop_band
        values["loop_lock_vctl"] = v_lock if loop_levels is None else fit.lock_point(
            loop_levels.vctl[1::2], loop_levels.delays[1::2] * 1e12, PERIOD_PS)[0]
    # the table keeps its final name only once the whole bench has passed
    params = folder / "model_params.work.txt"
    final_params = folder / PARAMS
    if final_params.exists():
        final_params.unlink()
    model.write_params(params, values, f"benches/mdll.py model at corner {corner.name}")

    # the loop and logic benches take the committed table, which must be this fit
    committed = ROOT / "model" / "params" / f"{corner.name}.txt"
    if committed.exists():
        changed = model.changed_params(model.read_params(params), model.read_params(committed))
    else:
        say(f"no committed table {committed.relative_to(ROOT)}")
        changed = sorted(values)
    if changed:
        say(f"{len(changed)} parameters differ from model/params/{corner.name}.txt, "
            f"{', '.join(changed[:6])}{' and more' if len(changed) > 6 else ''}; run make model-params")
    figures["params_changed"] = len(changed)

    # the first-order estimate at the lock point of the middle band, from the line's static slope
    # and the pump current of its group, which leaves out the bias's own response
    pump = pumps[blocks.band_group(band)]
    up = float(fit.np.interp(v_lock, pump.vctl, pump.up_ua))
    dn = float(fit.np.interp(v_lock, pump.vctl, pump.dn_ua))
    pump_ua = (up + dn) / 2
    a, a0 = fit.loop_gain(pump_ua, slope, pump.c_loop_ff)
    figures.update(
        pump_group=blocks.band_group(band), lock_vctl_v=v_lock, line_slope_ps_per_mv=abs(slope) / 1e3,
        pump_up_ua=up, pump_dn_ua=dn,
        pump_mismatch_pct=100 * (up - dn) / pump_ua, c_loop_ff=pump.c_loop_ff,
        loop_gain_a0=a0, loop_gain_a=a, loop_bw_estimate_mhz=fit.loop_bandwidth_hz(a0, FREF) / 1e6,
    )
    d_vmid = fit.line_delay_ps(coefficients, band, fit.starve_ua(bias.cs_ff, bias.vmid, PERIOD_PS),
                               values["i_norm_ua"], values["line_x_min"], values["line_x_max"])
    figures.update(
        d_vlo_ps=d_lo[band], d_vhi_ps=d_hi[band], d_vmid_minus_t_ps=d_vmid - PERIOD_PS,
        line_fit_worst_pct=worst, vlo_v=bias.vlo, vmid_v=bias.vmid, vhi_v=bias.vhi, cs_ff=bias.cs_ff,
        cs_slow_ff=values["cs_slow_ff"],
        bias_replica_ratio=values["bias_replica_ratio"], bias_replica_tau_ps=values["bias_replica_tau_ps"],
        bias_trim_gain=values["bias_trim_gain"], bias_trim_delay_ps=values["bias_trim_delay_ps"],
        bias_trim_tau_ps=values["bias_trim_tau_ps"], bias_out_tau_ps=values["bias_out_tau_ps"],
        bias_step_fit_rms=bias_fit["rms"],
        bias_wake_cycles=bias_fit["wake_cycles"], pfd_reset_ps=detector.reset_ps,
        retime_window_ps=detector.window_ps, retime_sign_ok=int(detector.sign_ok),
        drift_margin_pct=margin, **drift_figures,
    )
    if not detector.sign_ok:
        fail("the retime sign is wrong at a skew of 10 ps or more")

    # the model with the controller
    say("model")
    workdir = folder / "model"
    workdir.mkdir(exist_ok=True)
    binary = model.build(workdir)

    # closed-loop bandwidth at the middle band, measured as the loop bench measures the transistors
    measured = model.bandwidth(binary, params, workdir, band, period_ps=PERIOD_PS)
    figures["loop_bw_mhz"] = measured.pop("bw_mhz")
    figures.update({f"loop_{name}": value for name, value in measured.items()})
    relock = model.run(binary, params, workdir, "relock",
                       ["+scenario=relock", f"+period_ps={PERIOD_PS}", f"+run={RELOCK_RUN}",
                        f"+lock_limit={LOCK_LIMIT}"])
    failures = relock.figures["assertion_failures"]
    figures["model_band_code"] = relock.figures["band_code"]
    # a loop that never locks or never settles reads the length of its run, which fails the row
    if "lock_timeout" in relock.figures:
        say(f"the model found no lock within {LOCK_LIMIT} cycles")
        figures.update(model_locked=0, relock_cycles=LOCK_LIMIT)
    else:
        figures["model_locked"] = 1
        try:
            cycles, final = fit.relock_cycles(relock.time_ps, relock.error_ps, relock.figures["wake_ps"],
                                              PERIOD_PS)
            figures.update(relock_cycles=cycles, relock_final_ps=final)
        except blocks.BenchError as error:
            say(f"relock: {error}")
            figures["relock_cycles"] = RELOCK_RUN

    # the model's own settling from the control extreme farther from the period
    preset = "lo" if d_lo[band] - PERIOD_PS > PERIOD_PS - d_hi[band] else "hi"
    settle = model.run(binary, params, workdir, "settle",
                       ["+scenario=settle", f"+band={band}", f"+preset={1 if preset == 'lo' else 2}",
                        "+wake=2", f"+period_ps={PERIOD_PS}", "+run=80"], bias_settled=True)
    failures += settle.figures["assertion_failures"]
    # the bias lag makes the settling second order, so it is described by its overshoot and its
    # settling time rather than by one gain per cycle
    pumped = settle.error_ps[settle.pump == 1]
    if pumped.size:
        figures["model_start_error_ps"] = pumped[0]
        overshoot = -pumped.min() if pumped[0] > 0 else pumped.max()
        figures["model_overshoot_ps"] = float(max(0.0, overshoot))
        try:
            figures["model_settle_cycles"], _ = fit.relock_cycles(settle.time_ps, settle.error_ps,
                                                                  settle.time_ps[settle.pump == 1][0] - 1,
                                                                  PERIOD_PS)
        except blocks.BenchError as error:
            say(f"model settling: {error}")
    figures["assertion_failures"] = failures
    figures["cpu_s"] = time.time() - start

    params.replace(final_params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="block runs, fits and the model with the controller")
    loop = commands.add_parser("loop", help="transistor lock runs with the logic co-simulated, against the model")
    loop.add_argument("--params", help="model table in place of the committed one, for a quick look")
    loop.add_argument("--duty", type=float, help="reference duty cycle in place of the corner's 0.4")
    loop.add_argument("--lock", action="store_true",
                      help="the whole settling on transistors in place of the two-run form (outside CI)")
    search = commands.add_parser("search", help="transistor run at tt with the band override off, from reset to lock")
    search.add_argument("--fref", type=float, choices=(300e6, 500e6), required=True, help="reference rate, Hz")
    commands.add_parser("spacing", help="fixed-seed mismatch runs of the path with the line delay set to one period")
    commands.add_parser("pfdcp", help="fixed-seed mismatch runs of the detector and pump static phase error at ss")
    commands.add_parser("pump-seeds", help="fixed-seed mismatch runs of the pump ratio, with the loop gain scaled")
    args = parser.parse_args()
    try:
        if args.command == "model":
            model_bench(args)
        elif args.command == "spacing":
            from mdllbench import spacing
            spacing.bench()
        elif args.command == "pfdcp":
            from mdllbench import pfdcp
            pfdcp.bench()
        elif args.command == "pump-seeds":
            from mdllbench import pumpseeds
            pumpseeds.main()
        elif args.command == "loop":
            from mdllbench import loop as loop_bench
            sys.exit(loop_bench.main(args.params, args.lock, args.duty))
        elif args.command == "search":
            from mdllbench import search as search_bench
            sys.exit(search_bench.main(args.fref))
    except (blocks.BenchError, MeasureError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
