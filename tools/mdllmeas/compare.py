import numpy as np

from .record import MeasureError


def step_error_pct(model, schematic, offset_cycles, compared_cycles, step):
    """Largest cycle-by-cycle difference of two phase-error responses, as a share of the step.

    Each response first loses its own mean over offset_cycles (index arrays or slices into the
    per-cycle errors), so that a static offset that one side lacks is not counted as a difference.
    """
    model = np.asarray(model, dtype=float)
    schematic = np.asarray(schematic, dtype=float)
    if model.ndim != 1 or model.shape != schematic.shape:
        raise MeasureError(f"responses of {model.size} and {schematic.size} cycles can't be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(schematic))):
        raise MeasureError("a phase error is not finite")
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"step of {step} can't scale the difference")

    offsets = []
    for errors in (model, schematic):
        base = errors[offset_cycles]
        if base.size == 0:
            raise MeasureError("no cycle to take the offset from")
        offsets.append(base.mean())

    difference = (model - offsets[0]) - (schematic - offsets[1])
    compared = difference[compared_cycles]
    if compared.size == 0:
        raise MeasureError("no cycle to compare")
    return 100 * np.max(np.abs(compared)) / abs(step)
