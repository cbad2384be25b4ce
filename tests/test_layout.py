# ----------------------------------------------------------------------------
# test_layout.py  emitter buses and rf feed of layout/core.py
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core
import rf_feed

RATIO      = 0.25
TOLERANCE  = 0.05    # relative, on e_sq over each quarter-current bus
RF_OHM     = 0.7     # effective series resistance of each rf feed
RF_MATCH   = 0.06    # relative, rf_p against rf_n
RT_OHM     = 24.0    # R_t at typical
JOIN_MAX   = 0.01    # emitter join over its R_t string
STRING_OHM = {"e_sq": RT_OHM, "e_ref": 4 * RT_OHM, "e_r": 4 * RT_OHM}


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


def test_bus_without_width_fails():
    widths = {net: width for net, width in core.BUS_WIDTH.items() if net != "e_ref"}
    with pytest.raises(ValueError, match="e_ref"):
        core.bus_squares(widths=widths)


def test_bus_starting_past_its_rt_fails():
    starts = dict(core.BUS_START, e_sq=core.rt_terminal_x("e_sq") + 1.0)
    with pytest.raises(ValueError, match="e_sq"):
        core.bus_squares(starts=starts)


def test_doubled_width_fails(monkeypatch):
    monkeypatch.setitem(core.BUS_WIDTH, "e_sq", 2 * core.BUS_WIDTH["e_sq"])
    squares = core.bus_squares()
    assert squares["e_sq"] / squares["e_ref"] != pytest.approx(RATIO, rel=TOLERANCE)


def test_emitter_joins_small():
    ohms = core.join_ohms()
    assert set(ohms) == set(STRING_OHM)
    for net, ohm in ohms.items():
        assert 0 < ohm < JOIN_MAX * STRING_OHM[net]


def test_single_cut_join_fails(monkeypatch):
    monkeypatch.setattr(core, "JOIN_PAD", (0.5, 0.5))
    assert core.join_ohms()["e_ref"] > JOIN_MAX * STRING_OHM["e_ref"]


def test_strings_gain_the_same_share():
    joins, terminals = core.join_ohms(), core.terminal_ohms()
    share = {net: (joins[net] + terminals[net]) / STRING_OHM[net] for net in STRING_OHM}
    for net in ("e_ref", "e_r"):
        assert share[net] == pytest.approx(share["e_sq"], abs=0.001)


def test_rf_resistance_low_and_matched():
    ohm = core.rf_resistance()
    assert set(ohm) == {"rf_p", "rf_n"}
    for net in ("rf_p", "rf_n"):
        assert 0 < ohm[net] <= RF_OHM
    assert ohm["rf_p"] == pytest.approx(ohm["rf_n"], rel=RF_MATCH)


def test_column_without_spine_fails(monkeypatch):
    monkeypatch.setitem(core.SPINE_GAPS, "rf_n", (0, 4))
    with pytest.raises(ValueError, match="no spine beside pair column"):
        core.rf_resistance()


def test_spines_sharing_a_gap_too_close_fail(monkeypatch):
    monkeypatch.setattr(core, "TM1_SPACE", 20.0)
    with pytest.raises(ValueError, match="apart"):
        core.rf_spines()


def test_base_off_its_spine_fails():
    net = "rf_p"
    towers = [t for t in core.rf_towers() if t["net"] == net]
    spines = [box for n, gap, box in core.rf_spines() if n == net and gap != 1]
    with pytest.raises(ValueError, match="reaches no spine"):
        rf_feed.feed_segments(towers, spines, core.rf_bars()[net], core.rf_entry(net))


def test_entry_off_the_bar_fails():
    net = "rf_n"
    towers = [t for t in core.rf_towers() if t["net"] == net]
    spines = [box for n, gap, box in core.rf_spines() if n == net]
    bar = core.rf_bars()[net]
    with pytest.raises(ValueError, match="off the bar"):
        rf_feed.feed_segments(towers, spines, bar, (bar[2] + 5.0, bar[1]))


def test_rf_feeds_reach_every_base():
    towers = core.rf_towers()
    for net in ("rf_p", "rf_n"):
        mine = [t for t in towers if t["net"] == net]
        assert len(mine) == 8
        assert all(len(t["cuts"][level]) >= 2 for t in mine for level in range(1, 6))


def test_rf_feeds_use_every_spine():
    towers = core.rf_towers()
    for net, gaps in core.SPINE_GAPS.items():
        assert {t["gap"] for t in towers if t["net"] == net} == set(gaps)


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
