"""The block runs that the model is fitted on, among them the band stair whose lock point the loop bench starts from."""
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


def measure_blocks(corner, folder, frequencies, say=lambda message: None, follow=None):
    """Line scans at each rate, bias at the first rate, pump and detector, side by side, each in a
    folder of its own.

    follow, if given, takes the first rate's scan and returns more jobs, which start as soon as
    that scan is done, beside the block runs still going. Returns bias, its fitted response, the
    pump of each band group, detector, the scans by frequency, the largest bias drift over the
    scans and the follow-up jobs' results.
    """
    say("line scans, bias, pump and detector")
    names = {frequency: f"scan{frequency / 1e6:.0f}" for frequency in frequencies}

    def scan(frequency):
        return blocks.run_line(corner, folder / names[frequency], 1 / frequency, blocks.scan_slots(),
                               names[frequency])

    def scan_then_follow(frequency):
        run = scan(frequency)
        return run, in_parallel(follow(run[0]))

    # the scans are the longest runs, so they take the first slots
    jobs = {names[frequency]: (lambda frequency=frequency: scan(frequency)) for frequency in frequencies}
    if follow is not None:
        jobs[names[frequencies[0]]] = lambda: scan_then_follow(frequencies[0])
    jobs.update({
        "bias": lambda: blocks.run_bias(corner, folder / "bias", 1 / frequencies[0]),
        **{f"pump{group}": (lambda group=group: blocks.run_pump(corner, folder / f"pump{group}", group))
           for group in range(len(blocks.GROUP_FIRST_BAND))},
        "detector": lambda: blocks.run_detector(corner, folder / "detector"),
    })
    done = in_parallel(jobs)
    followed = {}
    if follow is not None:
        done[names[frequencies[0]]], followed = done[names[frequencies[0]]]
    bias = done["bias"]
    scans = {frequency: done[name][0] for frequency, name in names.items()}
    drift = max(done[name][1] for name in names.values())
    pumps = [done[f"pump{group}"] for group in range(len(blocks.GROUP_FIRST_BAND))]
    return bias, fit.bias_response(bias), pumps, done["detector"], scans, drift, followed


def measure_band(corner, folder, period, band, name="levels"):
    """The band's line delay at the five control levels; returns the LineRun."""
    levels, _ = blocks.run_line(corner, folder / name, period, blocks.level_slots(band, control_levels(corner)),
                                name)
    return levels
