# ----------------------------------------------------------------------------
# test_rf_feed.py  rf feed resistance and extracted wiring reader
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import rf_feed


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------

def test_effective_resistance_known():
    # ten squares of TopMetal1 carrying the whole current
    assert rf_feed.effective_resistance([(6, 10.0, 1.0)], []) == pytest.approx(0.18)
    # eight single-cut Via1 stacks, each carrying an eighth
    stacks = [({1: 1}, 1 / 8)] * 8
    assert rf_feed.effective_resistance([], stacks) == pytest.approx(9.0 / 8)
    # half the current through two cuts of TopVia1
    assert rf_feed.effective_resistance([], [({5: 2}, 0.5)]) == pytest.approx(2.2 / 2 / 4)


def test_effective_resistance_share_squared():
    whole = rf_feed.effective_resistance([(4, 4.0, 1.0)], [])
    half = rf_feed.effective_resistance([(4, 4.0, 0.5)], [])
    assert half == pytest.approx(whole / 4)


@pytest.mark.parametrize("segments, stacks", [
    ([], [({2: 0}, 0.125)]),
    ([(3, 2.0, 1.5)], []),
    ([(9, 2.0, 1.0)], []),
    ([], [({8: 2}, 0.5)]),
    ([(3, -1.0, 0.5)], []),
])
def test_effective_resistance_garbled_fails(segments, stacks):
    with pytest.raises(ValueError):
        rf_feed.effective_resistance(segments, stacks)


def one_tower(x, y):
    """A tower whose via arrays all sit at (x, y), base 1 um below."""
    box = (x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    return {"base": (x, y - 1.0), "metal": {level: [box] for level in range(1, 6)},
            "cuts": {level: [(x, y)] for level in range(1, 6)}}


def test_feed_segments_known():
    # one base at the end of a 10 um spine, 2 um wide, hung from a bar entered over the spine
    bar = (0.0, 0.0, 20.0, 2.0)
    spine = (9.0, 1.0, 11.0, 11.0)
    segments, stacks = rf_feed.feed_segments([one_tower(10.0, 11.0)], [spine], bar, (10.0, 1.0))
    ohms = rf_feed.effective_resistance(segments, stacks)
    expected = 0.018 * 10.0 / 2.0 + 0.110 * 0.5 + 9.0 * 4 + 2.2
    assert ohms == pytest.approx(expected)


def test_feed_without_bases_fails():
    with pytest.raises(ValueError, match="no bases"):
        rf_feed.feed_segments([], [(9.0, 1.0, 11.0, 11.0)], (0.0, 0.0, 20.0, 2.0), (10.0, 1.0))


# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------

def test_wiring_known():
    table = rf_feed.wiring_capacitance(CASES / "rf_wiring.spice")
    assert table["rf_p"] == pytest.approx({"total": 17.25, "gnd": 10.0, "e_sq": 4.0, "other": 2.0,
                                           "e_ref": 0.0, "x_sq": 1.0, "x_ref": 0.0})
    assert table["rf_n"] == pytest.approx({"total": 17.625, "gnd": 12.0, "e_sq": 3.0, "other": 2.0,
                                           "e_ref": 0.125, "x_sq": 0.5, "x_ref": 0.0})


@pytest.mark.parametrize("case, message", [
    ("rf_wiring_garbled.spice", "no number"),
    ("rf_wiring_short_line.spice", "without two nets"),
    ("rf_wiring_one_input.spice", "no capacitance on rf_n"),
    ("rf_wiring_no_subckt.spice", "no subcircuit"),
    ("rf_wiring_missing.spice", "no extracted netlist"),
])
def test_wiring_bad_netlist_fails(case, message):
    with pytest.raises(ValueError, match=message):
        rf_feed.wiring_capacitance(CASES / case)


def test_report_lists_both_inputs():
    table = rf_feed.wiring_capacitance(CASES / "rf_wiring.spice")
    lines = rf_feed.report(table, {"rf_p": 0.5, "rf_n": 0.25})
    assert lines[1].split()[:2] == ["rf_p", "17.25"]
    assert lines[2].split()[0] == "rf_n" and lines[2].split()[-1] == "0.250"


def test_script_reads_the_netlist():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"),
                             "--extracted", str(CASES / "rf_wiring.spice")],
                            capture_output=True, text=True, check=True)
    assert "17.25" in result.stdout and "17.62" in result.stdout


def test_script_fails_on_a_missing_netlist():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"),
                             "--extracted", str(CASES / "rf_wiring_missing.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr
