import numpy as np

from mdllmeas import step_error_pct

from . import model
from .blocks import BenchError

PS = 1e12
# cycles in lock before the period step whose mean each response loses
STEP_BEFORE = 8


def settling_agreement(schematic_ps, response, hold):
    """Settling from the preset error: the step is the schematic's first compared error.

    There are no cycles before this step, so each response loses its own mean over its last
    hold cycles, which is the static offset it settles to.
    """
    count = min(len(schematic_ps), len(response.error_ps))
    if count <= hold:
        raise BenchError(f"{count} common cycles, the settling comparison needs more than {hold}")
    schematic = np.asarray(schematic_ps[:count], dtype=float)
    modelled = np.asarray(response.error_ps[:count], dtype=float)
    step = schematic[0]
    return step_error_pct(modelled, schematic, slice(count - hold, count), slice(0, count), step), step


def period_agreement(schematic_ps, first, response, period_ps, step_period_ps, duty=0.4):
    """Period step: each response loses its own mean over the cycles in lock before the step.

    first is the schematic's first comparison across a long period. The model bench changes the
    period at a falling edge of the reference and the low phase under way keeps the old period,
    so the model's first long interval ends one new period after the next rising edge.
    """
    boundary = response.step_ps + (1 - duty) * period_ps + step_period_ps / 2
    model_first = int(np.searchsorted(response.time_ps, boundary))
    if first < STEP_BEFORE or model_first < STEP_BEFORE:
        raise BenchError(f"step at cycle {first} (schematic) and {model_first} (model), "
                         f"{STEP_BEFORE} cycles needed before it")
    after = min(len(schematic_ps) - first, len(response.error_ps) - model_first)
    if after < 2:
        raise BenchError("fewer than two cycles after the period step")
    schematic = np.asarray(schematic_ps[first - STEP_BEFORE:first + after], dtype=float)
    modelled = np.asarray(response.error_ps[model_first - STEP_BEFORE:model_first + after], dtype=float)
    return step_error_pct(modelled, schematic, slice(0, STEP_BEFORE), slice(STEP_BEFORE, None),
                          step_period_ps - period_ps)


def model_responses(params, folder, band, settling_preset, step_preset, settling_cycles, step_cycles,
                    hold, wake, period_ps, step_period_ps, binary=None):
    folder.mkdir(parents=True, exist_ok=True)
    binary = binary or model.build(folder)
    settle = model.run_scenario(params, "settle", folder, band, preset=settling_preset, period_ps=period_ps,
                                wake=wake, cycles=settling_cycles, binary=binary)
    step = model.run_scenario(params, "step", folder, band, preset=step_preset, period_ps=period_ps,
                              step_period_ps=step_period_ps, wake=wake, cycles=step_cycles, hold=hold,
                              binary=binary)
    return settle, step
