import numpy as np
import pytest

from mdllmeas import MeasureError, step_error_pct



def settling(first, ratio, offset=0.0):
    # twenty cycles of decay, then ten held exactly at the offset
    return offset + np.concatenate((first * ratio ** np.arange(20), np.zeros(10)))


def test_offsets_are_removed():
    schematic = settling(200.0, 0.8, offset=-3.5)
    model = settling(200.0, 0.8)
    assert step_error_pct(model, schematic, slice(-10, None), slice(None), 200.0) == pytest.approx(0.0, abs=1e-9)


def test_doubled_gain_is_seen():
    # a = 0.2 against a = 0.4 from the same start: the gap peaks at 0.512 - 0.216 of the step in the third cycle
    schematic = settling(200.0, 0.8)
    model = settling(200.0, 0.6)
    assert step_error_pct(model, schematic, slice(-10, None), slice(None), 200.0) == pytest.approx(29.6)
    assert step_error_pct(schematic, model, slice(-10, None), slice(None), 200.0) == pytest.approx(29.6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_swapped_sign_is_seen(sign):
    schematic = settling(sign * 100.0, 0.8)
    model = -schematic
    assert step_error_pct(model, schematic, slice(-5, None), slice(None), sign * 100.0) == pytest.approx(200.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_cycle_either_order(order):
    schematic = np.zeros(12)
    model = np.zeros(12)
    model[4], model[8] = 3.0, -7.0
    if order:
        model[4], model[8] = -7.0, 3.0
    # the mean of the first three cycles is the reference, and the period step is 20 ps
    assert step_error_pct(model, schematic, slice(0, 3), slice(3, None), 20.0) == pytest.approx(35.0)
    assert step_error_pct(schematic, model, slice(0, 3), slice(3, None), -20.0) == pytest.approx(35.0)


def test_offset_window_is_its_own():
    schematic = np.array([2.0, 2.0, 2.0, 12.0, 7.0, 2.0])
    model = np.array([0.0, 0.0, 0.0, 10.0, 5.0, 0.0])
    assert step_error_pct(model, schematic, slice(0, 3), slice(3, None), 10.0) == pytest.approx(0.0)
    # taking the offset over the step itself hides nothing
    assert step_error_pct(model, schematic, slice(3, 4), slice(3, None), 10.0) == pytest.approx(0.0)


@pytest.mark.parametrize("case", ["length", "nan", "zero_step", "no_offset", "no_compare", "text"])
def test_bad_input_fails(case):
    model = np.ones(10)
    schematic = np.ones(10)
    offset, compared, step = slice(0, 3), slice(3, None), 10.0
    if case == "length":
        schematic = np.ones(9)
    elif case == "nan":
        model[5] = np.nan
    elif case == "zero_step":
        step = 0.0
    elif case == "no_offset":
        offset = slice(3, 3)
    elif case == "no_compare":
        compared = slice(10, None)
    else:
        model = ["1"] * 9 + ["x"]
    with pytest.raises((MeasureError, ValueError)):
        step_error_pct(model, schematic, offset, compared, step)
