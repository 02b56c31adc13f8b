from pathlib import Path

import numpy as np
import pytest

from mdllmeas import MeasureError, read_record, rising_edges, time_mean

CASES = Path(__file__).parent / "cases"


def test_ngspice_record():
    record = read_record(CASES / "ngspice_pulse.txt")
    assert record.names == ["time", "v(a)", "v(b)", "i(vs)"]
    assert record.data.shape == (75, 4)

    edges = rising_edges(record.time, record.column("V(A)"), 0.35)
    assert edges == pytest.approx([1.010e-9], abs=1e-16)
    assert time_mean(record.time, record.column("i(vs)"), 0, 2e-9) == pytest.approx(-0.7e-3)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_record(tmp_path / "absent.txt")


def test_missing_vector():
    record = read_record(CASES / "ngspice_pulse.txt")
    with pytest.raises(MeasureError, match="v\\(fb\\)"):
        record.column("v(fb)")


def test_garbled_row():
    with pytest.raises(MeasureError, match=":4:"):
        read_record(CASES / "garbled.txt")


def test_short_row():
    with pytest.raises(MeasureError, match=":3:"):
        read_record(CASES / "short_row.txt")


@pytest.mark.parametrize("rows", [
    "0 0\n1e-10 nan\n",
    "0 0\n2e-10 0.7\n1e-10 0.7\n",
    "0 0\n",
    "",
])
def test_unusable_rows(tmp_path, rows):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n" + rows)
    with pytest.raises(MeasureError):
        read_record(path)


def test_empty_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="header"):
        read_record(path)


def test_blank_lines_are_skipped(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n0 0\n\n1e-10 0.7\n\n")
    assert np.array_equal(read_record(path).column("v(a)"), [0, 0.7])
