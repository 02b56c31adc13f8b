import math

import numpy as np
import pytest

from mdllbench import loop, search
from mdllbench.blocks import BenchError
from mdllmeas import MeasureError

SEARCH, ACQUIRE, LOCKED = (loop.STATES.index(name) for name in ("search", "acquire", "locked"))


def table(period_ps, vlo=0.3, vmid=0.4, vhi=0.5):
    # ln D = c0 + c1 x with x = ln(I / I(vmid)), band b at vmid 0.8 + 0.025 b periods, and the
    # current ratio vhi/vlo of 5/3 moving each band by a factor of (5/3)^0.5 = 1.29
    cs_ff = 100.0
    values = {"cs_ff": cs_ff, "cs_slow_ff": cs_ff, "vlo": vlo, "vmid": vmid, "vhi": vhi,
              "i_norm_ua": cs_ff * vmid / period_ps * 1e3, "line_x_min": -1.0, "line_x_max": 1.0}
    for band in range(32):
        values[f"line_{band:02d}_c0"] = math.log(period_ps * (0.8 + 0.025 * band))
        values[f"line_{band:02d}_c1"] = -0.5
        values[f"line_{band:02d}_c2"] = 0.0
    return values


def test_table_band_known_answer():
    # late at vlo: 0.8 + 0.025 b > sqrt(0.3 / 0.4) = 0.866, so b >= 3; early at vhi:
    # 0.8 + 0.025 b < sqrt(0.5 / 0.4) = 1.118, so b <= 12; middle (3 + 12 + 1) // 2 = 8
    assert search.table_band(table(2000.0), 500e6) == (8, 3, 12)


def test_table_band_follows_the_rate():
    # the same table at 300 MHz puts every delay against a period 5/3 longer, with i_norm at
    # 500 MHz, so the currents fall and the bands must move up
    values = table(2000.0)
    band_500 = search.table_band(values, 500e6)[0]
    band_300 = search.table_band(values, 300e6)[0]
    assert band_300 > band_500


def test_table_band_missing_entry_fails():
    values = table(2000.0)
    del values["line_17_c1"]
    with pytest.raises(BenchError, match="line_17_c1"):
        search.table_band(values, 500e6)


def test_codes_tried_in_order_each_run_once():
    states = np.array([0, SEARCH, SEARCH, SEARCH, SEARCH, SEARCH, ACQUIRE, LOCKED])
    bands = np.array([16, 15, 15, 7, 3, 3, 5, 5])
    assert search.codes_tried(states, bands) == [15, 7, 3]


def test_state_spans_known_answer():
    states = np.array([0] + [SEARCH] * 5 + [ACQUIRE] * 3 + [LOCKED] * 4)
    assert search.state_spans(states) == (5, 3, 3)


def test_state_spans_unlocked_fails():
    states = np.array([0] + [SEARCH] * 5 + [ACQUIRE] * 3)
    with pytest.raises(MeasureError, match="never locked"):
        search.state_spans(states)


def test_state_spans_lock_before_acquire_fails():
    states = np.array([0, LOCKED, SEARCH, ACQUIRE])
    with pytest.raises(MeasureError, match="without an acquire"):
        search.state_spans(states)
