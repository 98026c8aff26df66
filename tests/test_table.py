import numpy as np
import pytest

from measure.table import MeasureError, read
from tests.helpers import write_table


def test_complex_and_real_columns(tmp_path):
    path = write_table(tmp_path / "a.dat", {"frequency": [1.0, 2.0], "t": np.array([1 + 2j, 3 - 4j]), "x": [5.0, 6.0]})
    table = read(path)
    assert table["t"][1] == 3 - 4j
    assert list(table["x"]) == [5.0, 6.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.dat")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" time v(x)\n 0.0 1.0\n 1.0 nan?\n")
    with pytest.raises(MeasureError):
        read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" time v(x)\n 0.0 1.0\n 1.0\n")
    with pytest.raises(MeasureError):
        read(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text(" time v(x)\n")
    with pytest.raises(MeasureError):
        read(path)
