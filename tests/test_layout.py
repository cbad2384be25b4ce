# ----------------------------------------------------------------------------
# test_layout.py  emitter buses and rf feed of layout/core.py
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core

RATIO     = 0.25
TOLERANCE = 0.05    # relative, on e_sq over each quarter-current bus
RF_OHM    = 1.0     # effective series resistance of each rf feed
RF_MATCH  = 0.10    # relative, rf_p against rf_n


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


def test_rf_resistance_low_and_matched():
    ohm = core.rf_resistance()
    assert set(ohm) == {"rf_p", "rf_n"}
    for net in ("rf_p", "rf_n"):
        assert 0 < ohm[net] <= RF_OHM
    assert ohm["rf_p"] == pytest.approx(ohm["rf_n"], rel=RF_MATCH)


def test_rf_resistance_missing_fails(monkeypatch):
    monkeypatch.delattr(core, "rf_resistance")
    with pytest.raises(AttributeError):
        core.rf_resistance()


def test_effective_resistance_known():
    # ten squares of TopMetal1 carrying the whole current
    assert core.effective_resistance([(6, 10.0, 1.0)], []) == pytest.approx(0.18)
    # eight single-cut Via1 stacks, each carrying an eighth
    stacks = [({1: 1}, 1 / 8)] * 8
    assert core.effective_resistance([], stacks) == pytest.approx(9.0 / 8)
    # half the current through two cuts of TopVia1
    assert core.effective_resistance([], [({5: 2}, 0.5)]) == pytest.approx(2.2 / 2 / 4)


def test_effective_resistance_share_squared():
    whole = core.effective_resistance([(4, 4.0, 1.0)], [])
    half = core.effective_resistance([(4, 4.0, 0.5)], [])
    assert half == pytest.approx(whole / 4)


def test_effective_resistance_garbled_fails():
    with pytest.raises(ValueError):
        core.effective_resistance([], [({2: 0}, 0.125)])
    with pytest.raises(ValueError):
        core.effective_resistance([(3, 2.0, 1.5)], [])
    with pytest.raises(KeyError):
        core.effective_resistance([(9, 2.0, 1.0)], [])


def test_rf_feeds_reach_every_base():
    towers = core.rf_towers()
    for net in ("rf_p", "rf_n"):
        mine = [t for t in towers if t["net"] == net]
        assert len(mine) == 8
        assert all(len(t["cuts"][level]) >= 2 for t in mine for level in range(1, 6))


def top_level_wires(path=ROOT / "cells" / "verity_beat.sp"):
    """Resistance of rwire_p and rwire_n in a netlist, ohm."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ("rwire_p", "rwire_n"):
            found["rf_" + words[0][-1].lower()] = float(words[3])
    return found


@pytest.mark.parametrize("path", [ROOT / "cells" / "verity_beat.sp", ROOT / "benches" / "pairlaw.sp"])
def test_netlists_carry_the_feed_resistance(path):
    wires = top_level_wires(path)
    assert set(wires) == {"rf_p", "rf_n"}
    for net, ohms in core.rf_resistance().items():
        assert wires[net] == pytest.approx(ohms, abs=0.01)
