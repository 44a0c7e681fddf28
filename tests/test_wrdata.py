# ==============================================================================
# test_wrdata.py  ngspice wrdata reader
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.wrdata import read  # noqa: E402

TIME = np.array([0.0, 1e-11, 2e-11, 3e-11])
OUT = np.array([0.0, 0.25, -0.125, 1.5e-3])
DET = np.array([0.6, 0.61, 0.62, 0.63])


def write(path, rows):
    path.write_text("".join(" ".join(f"{value: .15e}" for value in row) + "\n" for row in rows))
    return path


def good_rows():
    return [list(row) for row in zip(TIME, OUT, TIME, DET)]


def test_round_trip(tmp_path):
    vectors = read(write(tmp_path / "run.dat", good_rows()), ["v(out)", "v(det)"])
    assert list(vectors) == ["v(out)", "v(det)"]
    t, y = vectors["v(out)"]
    np.testing.assert_array_equal(t, TIME)
    np.testing.assert_array_equal(y, OUT)
    np.testing.assert_array_equal(vectors["v(det)"][1], DET)


def test_blank_lines_are_skipped(tmp_path):
    path = write(tmp_path / "run.dat", good_rows())
    path.write_text("\n" + path.read_text() + "\n\n")
    assert read(path, ["out", "det"])["det"][0].size == 4


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "absent.dat", ["out"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no data"):
        read(path, ["out", "det"])


@pytest.mark.parametrize("bad", ["2.5e-0x", "nan", "inf", "--"])
def test_garbled_number(tmp_path, bad):
    rows = [[f"{value:.6e}" for value in row] for row in good_rows()]
    rows[2][3] = bad
    path = tmp_path / "run.dat"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError):
        read(path, ["out", "det"])


def test_header_is_refused(tmp_path):
    path = write(tmp_path / "run.dat", good_rows())
    path.write_text("time v(out) time v(det)\n" + path.read_text())
    with pytest.raises(MeasureError, match="not a number"):
        read(path, ["out", "det"])


def test_wrong_column_count(tmp_path):
    path = write(tmp_path / "run.dat", good_rows())
    with pytest.raises(MeasureError, match="4 columns, 6 expected"):
        read(path, ["out", "det", "flag"])
    with pytest.raises(MeasureError, match="4 columns, 2 expected"):
        read(path, ["out"])

    rows = good_rows()
    rows[1] = rows[1][:3]
    with pytest.raises(MeasureError, match="3 columns"):
        read(write(tmp_path / "short.dat", rows), ["out", "det"])


@pytest.mark.parametrize("column, time", [(0, 3e-11), (0, 1e-11), (2, 0.0), (2, 5e-11)])
def test_time_not_increasing(tmp_path, column, time):
    rows = good_rows()
    rows[2][column] = time
    with pytest.raises(MeasureError, match="not strictly increasing"):
        read(write(tmp_path / "run.dat", rows), ["out", "det"])


def test_names_must_be_distinct(tmp_path):
    with pytest.raises(MeasureError):
        read(write(tmp_path / "run.dat", good_rows()), ["out", "out"])
