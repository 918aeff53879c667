"""Short tests of the sizing plumbing: strict wrdata reading and the edge
finder of the delay bench."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay  # noqa: E402
import ngrun  # noqa: E402


def write(tmp_path, text):
    p = tmp_path / "x.dat"
    p.write_text(text)
    return p


def test_reads_columns(tmp_path):
    p = write(tmp_path, " v-sweep a b\n 0 1 2\n 1 3 4\n")
    d = ngrun.read_wrdata(p, ["b", "a"], 2)
    assert d["a"] == [1.0, 3.0] and d["b"] == [2.0, 4.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ngrun.SimError):
        ngrun.read_wrdata(tmp_path / "none.dat", ["a"])


def test_short_file_fails(tmp_path):
    p = write(tmp_path, " v-sweep a\n 0 1\n")
    with pytest.raises(ngrun.SimError):
        ngrun.read_wrdata(p, ["a"], 2)


def test_garbled_row_fails(tmp_path):
    for body in (" x a\n 0 1\n 1\n", " x a\n 0 nan\n", " x a\n 0 1.2.3\n", " x a\n"):
        with pytest.raises(ngrun.SimError):
            ngrun.read_wrdata(write(tmp_path, body), ["a"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(ngrun.SimError):
        ngrun.read_wrdata(write(tmp_path, " x a\n 0 1\n"), ["b"])


def test_crossing_known_answer():
    # a ramp through zero at 3.25 s; the falling edge is a different crossing
    t = [0, 1, 2, 3, 4, 5, 6]
    y = [-2, -2, -1.5, -0.25, 0.75, 1, -1]
    assert math.isclose(delay.crossing(t, y, 0, True), 3.25)
    assert math.isclose(delay.crossing(t, y, 0, False), 5.5)
    with pytest.raises(ngrun.SimError):
        delay.crossing(t, y, 5.6, True)
