"""The block runs that the model is fitted on, shared by the model and loop benches."""
import threading

from . import blocks, fit
from .blocks import BenchError


def control_levels(corner):
    # the two ladder presets and three bench levels between them
    return ([blocks.Level("lo")] +
            [blocks.Level("source", fraction * corner.vdd) for fraction in (3.5 / 7, 4 / 7, 4.5 / 7)] +
            [blocks.Level("hi")])


def in_parallel(jobs):
    # each job in its own thread, each ngspice on one core; every failure is raised, named
    results, failures = {}, []

    def work(name, job):
        try:
            results[name] = job()
        except Exception as error:
            failures.append(f"{name}: {type(error).__name__}: {error}")

    threads = [threading.Thread(target=work, args=item) for item in jobs.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise BenchError("; ".join(failures))
    return results


def measure_blocks(corner, folder, frequencies, say=lambda message: None):
    """Bias at the first rate, pump, detector, and a line scan at each rate, side by side, each in a
    folder of its own.

    Returns bias, its fitted response, the pump of each band group, detector, the scans by
    frequency and the largest bias drift over the scans.
    """
    say("bias, pump, detector and line scans")
    names = {frequency: f"scan{frequency / 1e6:.0f}" for frequency in frequencies}
    jobs = {
        "bias": lambda: blocks.run_bias(corner, folder / "bias", 1 / frequencies[0]),
        **{f"pump{group}": (lambda group=group: blocks.run_pump(corner, folder / f"pump{group}", group))
           for group in range(len(blocks.GROUP_FIRST_BAND))},
        "detector": lambda: blocks.run_detector(corner, folder / "detector"),
    }
    jobs.update({name: (lambda frequency=frequency, name=name:
                        blocks.run_line(corner, folder / name, 1 / frequency, blocks.scan_slots(), name))
                 for frequency, name in names.items()})
    done = in_parallel(jobs)
    bias = done["bias"]
    scans = {frequency: done[name][0] for frequency, name in names.items()}
    drift = max(done[name][1] for name in names.values())
    pumps = [done[f"pump{group}"] for group in range(len(blocks.GROUP_FIRST_BAND))]
    return bias, fit.bias_response(bias), pumps, done["detector"], scans, drift


def measure_band(corner, folder, period, band):
    """The band's line delay at the five control levels; returns the LineRun."""
    levels, _ = blocks.run_line(corner, folder / "levels", period, blocks.level_slots(band, control_levels(corner)),
                                "levels")
    return levels
