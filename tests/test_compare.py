import math

import pytest

from nespi.spiral import compare
from nespi.spiral.model import F_MODEL

W = 2 * math.pi * F_MODEL
FIGURES = {"l_diff": 29e-9, "q_diff": 4.7, "l_se": 33.7e-9, "q_se": 3.9}


def _z(l, q):
    return complex(W * l / q, W * l)


def test_equal_impedances_give_no_error():
    found = compare.errors(_z(29e-9, 4.7), _z(33.7e-9, 3.9), FIGURES)
    assert max(found.values()) == pytest.approx(0.0, abs=1e-9)


def test_each_figure_is_held():
    found = compare.errors(_z(29e-9 * 1.011, 4.7), _z(33.7e-9, 3.9 * 0.98), FIGURES)
    assert found["l_diff"] == pytest.approx(1.1, rel=1e-6)
    assert found["q_se"] == pytest.approx(2.0, rel=1e-6)
    assert found["q_diff"] == pytest.approx(0.0, abs=1e-9)
    assert compare.worst(found) == ("q_se", pytest.approx(2.0, rel=1e-6))


def test_worst_in_both_orders():
    assert compare.worst({"l_diff": 0.5, "q_se": 1.2}) == ("q_se", 1.2)
    assert compare.worst({"q_se": 1.2, "l_diff": 0.5}) == ("q_se", 1.2)
    assert compare.worst({"l_diff": 1.2, "q_se": 0.5}) == ("l_diff", 1.2)
    with pytest.raises(ValueError):
        compare.worst({})


def test_just_past_one_percent_is_seen():
    inside = compare.errors(_z(29e-9 * 1.0099, 4.7 * 1.0099), _z(33.7e-9, 3.9), FIGURES)
    past = compare.errors(_z(29e-9 * 1.0101, 4.7 * 1.0101), _z(33.7e-9, 3.9), FIGURES)
    assert compare.worst(inside)[1] < 1.0 < compare.worst(past)[1]


def test_runs_only_under_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        compare.main([])
