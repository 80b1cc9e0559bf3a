import numpy as np
import pytest

from measure.wrdata import WrdataError, read_columns


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_two_vectors_come_back_in_order(tmp_path):
    path = write(tmp_path, " 1.0e3  4.0e-18  1.0e3  -2.0\n 1.0e4  1.0e-18  1.0e4  -3.0\n 1.0e5  2.5e-19  1.0e5  -5.0\n")
    frequency, first, second = read_columns(path, 2)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert first == pytest.approx([4e-18, 1e-18, 2.5e-19])
    assert second == pytest.approx([-2.0, -3.0, -5.0])


def test_missing_truncated_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WrdataError, match="cannot be read"):
        read_columns(tmp_path / "absent.txt")
    with pytest.raises(WrdataError, match="columns"):
        read_columns(write(tmp_path, "1e3 1e-18\n1e4 2e-18\n1e5\n"))
    with pytest.raises(WrdataError, match="not numeric"):
        read_columns(write(tmp_path, "1e3 1e-18\n1e4 nonsense\n"))
    with pytest.raises(WrdataError, match="not finite"):
        read_columns(write(tmp_path, "1e3 1e-18\n1e4 nan\n"))
    with pytest.raises(WrdataError, match="at least two"):
        read_columns(write(tmp_path, "1e3 1e-18\n"))
    with pytest.raises(WrdataError, match="does not rise"):
        read_columns(write(tmp_path, "1e4 1e-18\n1e3 2e-18\n"))
    with pytest.raises(WrdataError, match="differs"):
        read_columns(write(tmp_path, "1e3 1 1e3 2\n1e4 1 2e4 2\n"), 2)
    with pytest.raises(WrdataError, match="columns"):
        read_columns(write(tmp_path, "1e3 1 1e3 2\n1e4 1 1e4 2\n"), 1)
