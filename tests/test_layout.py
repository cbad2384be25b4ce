# ----------------------------------------------------------------------------
# test_layout.py  emitter bus squares of layout/core.py
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core

RATIO     = 0.25
TOLERANCE = 0.05    # relative, on e_sq over each quarter-current bus


def test_bus_ratio():
    squares = core.bus_squares()
    for net in ("e_ref", "e_r"):
        assert squares[net] > 0
        assert squares["e_sq"] / squares[net] == pytest.approx(RATIO, rel=TOLERANCE)


def test_buses_named():
    assert set(core.bus_squares()) == {"e_sq", "e_ref", "e_r"}
    assert set(core.return_squares()) == {"e_sq", "e_ref", "e_r"}


def test_returns_positive():
    assert all(squares > 0 for squares in core.return_squares().values())


def test_missing_bus_fails(monkeypatch):
    monkeypatch.delitem(core.BUS_WIDTH, "e_ref")
    with pytest.raises(KeyError):
        core.bus_squares()["e_ref"]


def test_doubled_width_fails(monkeypatch):
    monkeypatch.setitem(core.BUS_WIDTH, "e_sq", 2 * core.BUS_WIDTH["e_sq"])
    squares = core.bus_squares()
    assert squares["e_sq"] / squares["e_ref"] != pytest.approx(RATIO, rel=TOLERANCE)
