"""The block runs that the model is fitted on, shared by the model and loop benches."""
from . import blocks, fit


def control_levels(corner):
    # the two ladder presets and three bench levels between them
    return ([blocks.Level("lo")] +
            [blocks.Level("source", fraction * corner.vdd) for fraction in (3.5 / 7, 4 / 7, 4.5 / 7)] +
            [blocks.Level("hi")])


def measure_blocks(corner, folder, frequencies, say=lambda message: None):
    """Bias at the first rate, pump, detector, and a line scan at each rate.

    Returns bias, its fitted response, pump, detector, the scans by frequency and the largest
    drift that the scans corrected.
    """
    say("bias")
    bias = blocks.run_bias(corner, folder, 1 / frequencies[0])
    bias_fit = fit.bias_response(bias)
    say("pump")
    pump = blocks.run_pump(corner, folder)
    say("detector")
    detector = blocks.run_detector(corner, folder)
    say("line scans")
    scans, drift = {}, 0.0
    for frequency in frequencies:
        name = f"scan{frequency / 1e6:.0f}"
        scans[frequency], move = blocks.run_line(corner, folder, 1 / frequency, blocks.scan_slots(), name)
        drift = max(drift, move)
    return bias, bias_fit, pump, detector, scans, drift


def measure_band(corner, folder, period, band):
    """The band's line delay at the five control levels; returns the LineRun."""
    levels, _ = blocks.run_line(corner, folder, period, blocks.level_slots(band, control_levels(corner)), "levels")
    return levels
