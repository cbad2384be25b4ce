# ----------------------------------------------------------------------------
# test_mingain.py  departure and compression arithmetic at least gain
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import mingain
from ifmeas import MeasureError

# ----------------------------------------------------------------------------
# Synthetic receiver: LNA gain G, square-law converter behind it
# ----------------------------------------------------------------------------

GAIN = -3.0        # dB, LNA small-signal gain a tone
PADS = -5.0        # dB, rf_in to the pads
SQUARE = 20.0      # dB, IF over the sum of both pad tones in dBm


def run(power, lo_drop=0.0, rf_drop=0.0, if_drop=0.0):
    """Figures of one two-tone run with each tone's LNA gain drop and an extra IF drop."""
    lo, rf = power + GAIN - lo_drop, power + GAIN - rf_drop
    pads_lo, pads_rf = power + PADS - lo_drop, power + PADS - rf_drop
    return {"lna_lo_dbm": lo, "lna_rf_dbm": rf, "pads_lo_dbm": pads_lo, "pads_rf_dbm": pads_rf,
            "if_dbm": SQUARE + pads_lo + pads_rf - if_drop, "vce_max": 1.0}


# ----------------------------------------------------------------------------
# Departure
# ----------------------------------------------------------------------------

def test_square_law_receiver_departs_nowhere():
    table = {p: run(p) for p in (-70.0, -37.5, -31.5, -28.5)}
    sizes = mingain.departures(-70.0, -37.5, table)
    assert set(sizes) == {-31.5, -28.5}
    assert all(size == pytest.approx(0.0, abs=1e-12) for size in sizes.values())


def test_departure_counts_both_tones_lost_in_the_lna():
    # 0.3 dB lost on one tone and 0.2 on the other at -28.5 dBm: 0.5 dB of beat
    table = {-70.0: run(-70.0), -37.5: run(-37.5), -28.5: run(-28.5, 0.3, 0.2)}
    assert mingain.departures(-70.0, -37.5, table)[-28.5] == pytest.approx(0.5, abs=1e-9)
    swapped = {-70.0: run(-70.0), -37.5: run(-37.5), -28.5: run(-28.5, 0.2, 0.3)}
    assert mingain.departures(-70.0, -37.5, swapped)[-28.5] == pytest.approx(0.5, abs=1e-9)


def test_anchor_compression_is_not_hidden_in_the_line():
    # the LNA already loses 0.1 dB a tone at the anchor: the line is lifted by 0.2 dB
    table = {-70.0: run(-70.0), -37.5: run(-37.5, 0.1, 0.1), -31.5: run(-31.5, 0.4, 0.4)}
    assert mingain.departures(-70.0, -37.5, table)[-31.5] == pytest.approx(0.8, abs=1e-9)


def test_crossing_between_runs():
    sizes = {-31.5: 0.5, -30.0: 0.8, -28.5: 1.4}
    assert mingain.departure_dbm(sizes) == pytest.approx(-30.0 + 1.5 * 0.2 / 0.6, abs=1e-9)


def test_no_crossing_gives_none_and_an_early_one_fails():
    assert mingain.departure_dbm({-31.5: 0.2, -28.5: 0.5}) is None
    with pytest.raises(MeasureError):
        mingain.departure_dbm({-31.5: 1.2, -28.5: 2.0})


def test_departure_above_every_run_is_a_lower_bound():
    # no run departs: the highest run bounds the departure from below, whichever run is largest
    assert mingain.departure_or_bound({-31.5: 0.2, -28.5: 0.5, -25.5: 0.4}) == (-25.5, True)
    assert mingain.departure_or_bound({-31.5: 0.4, -28.5: 0.2, -25.5: 0.5}) == (-25.5, True)


def test_departure_found_is_not_a_bound():
    level, bound = mingain.departure_or_bound({-31.5: 0.4, -28.5: 1.6})
    assert level == pytest.approx(-30.0, abs=1e-9)
    assert not bound


def test_departure_with_no_runs_or_an_early_one_fails():
    with pytest.raises(MeasureError):
        mingain.departure_or_bound({})
    with pytest.raises(MeasureError):
        mingain.departure_or_bound({-31.5: 1.2, -28.5: 2.0})


@pytest.mark.parametrize("sizes, expected", [
    ({-31.5: 0.4, -28.5: 1.6}, -30.0),
    ({-31.5: 0.4, -28.5: 0.9}, -25.5),
    ({-31.5: 1.1, -28.5: 2.5}, -34.5),
    ({-31.5: 0.4, -30.0: 0.8, -28.5: 1.6}, None),
])
def test_next_level(sizes, expected):
    assert mingain.next_level(sizes) == expected


# ----------------------------------------------------------------------------
# LNA compression
# ----------------------------------------------------------------------------

def test_compression_read_at_a_run():
    table = {-70.0: run(-70.0), -30.0: run(-30.0, 0.25, 0.35)}
    assert mingain.compression_at(-70.0, table, -30.0) == pytest.approx(0.35, abs=1e-9)
    swapped = {-70.0: run(-70.0), -30.0: run(-30.0, 0.35, 0.25)}
    assert mingain.compression_at(-70.0, swapped, -30.0) == pytest.approx(0.35, abs=1e-9)


def test_compression_geometric_between_runs():
    # a drop that doubles over 3 dB of input reads sqrt(2) times the lower at the middle
    table = {-70.0: run(-70.0), -31.5: run(-31.5, 0.2, 0.2), -28.5: run(-28.5, 0.4, 0.4)}
    assert mingain.compression_at(-70.0, table, -30.0) == pytest.approx(0.2 * math.sqrt(2), abs=1e-9)


def test_compression_linear_through_expansion():
    table = {-70.0: run(-70.0), -31.5: run(-31.5, -0.1, -0.1), -28.5: run(-28.5, 0.3, 0.3)}
    assert mingain.compression_at(-70.0, table, -30.0) == pytest.approx(0.1, abs=1e-9)


def test_expansion_counts_as_its_size():
    # a tone that gains 0.5 dB outweighs one that loses 0.2 dB, in both orders
    table = {-70.0: run(-70.0), -30.0: run(-30.0, -0.5, 0.2)}
    assert mingain.compression_at(-70.0, table, -30.0) == pytest.approx(0.5, abs=1e-9)
    swapped = {-70.0: run(-70.0), -30.0: run(-30.0, 0.2, -0.5)}
    assert mingain.compression_at(-70.0, swapped, -30.0) == pytest.approx(0.5, abs=1e-9)
    between = {-70.0: run(-70.0), -31.5: run(-31.5, -0.2, -0.2), -28.5: run(-28.5, -0.4, -0.4)}
    assert mingain.compression_at(-70.0, between, -30.0) == pytest.approx(0.2 * math.sqrt(2), abs=1e-9)


def test_compression_outside_the_runs_fails():
    table = {-70.0: run(-70.0), -31.5: run(-31.5, 0.2, 0.2)}
    with pytest.raises(MeasureError):
        mingain.compression_at(-70.0, table, -30.0)


def test_missing_tone_figure_fails():
    broken = run(-30.0)
    del broken["lna_rf_dbm"]
    with pytest.raises(KeyError):
        mingain.compression_at(-70.0, {-70.0: run(-70.0), -30.0: broken}, -30.0)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert mingain.main() != 0
