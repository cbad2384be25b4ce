# ----------------------------------------------------------------------------
# test_lnap1db.py  tone power, searches and netlist edits of tools/lnap1db.py
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

import lnap1db
import p1db
from ifmeas import MeasureError

CELL = TESTS / "cases" / "lnap1db_cell"
TOP = TESTS / "cases" / "lnap1db_top"


def sampled(duration=2.5e-9, step=0.1e-12):
    return np.arange(0, duration + step / 2, step)


def amplifier(gain_db, ip1db):
    """Output dBm of an amplifier whose gain falls by ((p - ip1db + 10) / 10)^2 past ip1db - 10."""
    def output(power):
        excess = max(0.0, power - (ip1db - 10))
        return power + gain_db - (excess / 10) ** 2
    return output


# ----------------------------------------------------------------------------
# Tone power
# ----------------------------------------------------------------------------

def test_delivered_power_of_a_matched_tone():
    time = sampled()
    voltage = 0.1 * np.cos(2 * np.pi * 60e9 * time + 0.3)
    current = voltage / 50
    power = lnap1db.delivered_dbm(time, voltage, current, 60e9, 0.5e-9, 2.5e-9)
    assert power == pytest.approx(10 * math.log10(0.1 ** 2 / 100 / 1e-3), abs=0.01)


def test_delivered_power_reads_only_its_own_tone():
    time = sampled()
    voltage = 0.1 * np.cos(2 * np.pi * 60e9 * time) + 0.05 * np.cos(2 * np.pi * 60.5e9 * time)
    current = voltage / 50
    low = lnap1db.delivered_dbm(time, voltage, current, 60e9, 0.5e-9, 2.5e-9)
    high = lnap1db.delivered_dbm(time, voltage, current, 60.5e9, 0.5e-9, 2.5e-9)
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.02)


def test_power_flowing_out_fails():
    time = sampled()
    voltage = 0.1 * np.cos(2 * np.pi * 60e9 * time)
    with pytest.raises(MeasureError):
        lnap1db.delivered_dbm(time, voltage, -voltage / 50, 60e9, 0.5e-9, 2.5e-9)


def test_pair_figures_take_the_weaker_tone_either_way():
    time = sampled()
    for first, second in ((0.1, 0.05), (0.05, 0.1)):
        voltage = first * np.cos(2 * np.pi * 60e9 * time) + second * np.cos(2 * np.pi * 60.5e9 * time)
        run = {"time": time, "lna_v": voltage, "lna_i": voltage / 50, "pads": voltage,
               "out": 0.01 * np.cos(2 * np.pi * 0.5e9 * time), "vce": np.array([[1.0, 1.2]] * time.size)}
        figures = lnap1db.pair_figures(run)
        assert figures["lna_dbm"] == pytest.approx(10 * math.log10(0.05 ** 2 / 100 / 1e-3), abs=0.02)
        assert figures["vce_max"] == pytest.approx(1.2)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def search(points, output):
    """sizes_of and add over the points, with -70 dBm as the small-signal anchor, and the added levels."""
    added = []

    def sizes_of():
        keys = sorted(p for p in points if p != -70.0)
        return keys, lnap1db.compression([-70.0] + keys, [points[k] for k in [-70.0] + keys])[1:]

    def add(power):
        added.append(power)
        points[power] = output(power)

    return sizes_of, add, added


def test_compression_point_of_a_known_amplifier():
    output = amplifier(30.0, -40.0)
    points = {p: output(p) for p in (-70.0, -50.0, -47.0)}
    sizes_of, add, added = search(points, output)

    found = lnap1db.find_crossing(sizes_of, add, step=3.0)
    assert found == pytest.approx(-40.0, abs=0.3)
    assert added == [-44.0, -41.0, -38.0]


def test_search_steps_down_when_it_starts_past_the_limit():
    output = amplifier(30.0, -40.0)
    points = {p: output(p) for p in (-70.0, -36.0, -33.0)}
    sizes_of, add, added = search(points, output)

    assert lnap1db.find_crossing(sizes_of, add, step=3.0) == pytest.approx(-40.0, abs=0.3)
    assert added == [-39.0, -42.0]


def test_a_wide_bracket_is_closed_from_above():
    output = amplifier(30.0, -40.0)
    points = {p: output(p) for p in (-70.0, -56.0, -38.0)}
    sizes_of, add, added = search(points, output)

    assert lnap1db.find_crossing(sizes_of, add, step=3.0) == pytest.approx(-40.0, abs=0.3)
    assert added == [-41.0]


def test_search_that_never_crosses_fails():
    points = {-70.0: -40.0, -50.0: -20.0}

    def sizes_of():
        return [-50.0], [0.0]

    with pytest.raises(MeasureError):
        lnap1db.find_crossing(sizes_of, lambda power: None, step=3.0, tries=2)


def test_square_law_departure_either_way():
    inputs = [-80.0, -60.0, -55.0, -50.0]
    line = [2 * p for p in inputs]
    for sign in (1, -1):
        outputs = [line[0], line[1] + sign * 0.5, line[2] + sign * 1.5, line[3] + sign * 3]
        sizes = lnap1db.square_law_departure(inputs, outputs)
        assert sizes == pytest.approx([0, 0.5, 1.5, 3])
        assert lnap1db.crossing(inputs, sizes) == pytest.approx(-57.5)


def test_departure_ignores_a_square_law_offset():
    inputs = [-80.0, -70.0, -60.0]
    sizes = lnap1db.square_law_departure(inputs, [2 * p + 7 for p in inputs])
    assert max(sizes) == pytest.approx(0, abs=1e-9)
    assert lnap1db.crossing(inputs, sizes) is None


def test_a_search_that_starts_off_the_line_fails():
    with pytest.raises(MeasureError):
        lnap1db.crossing([-60.0, -50.0], [1.5, 2.0])
    with pytest.raises(MeasureError):
        lnap1db.crossing([-60.0], [0.0])


# ----------------------------------------------------------------------------
# Netlists and waveforms
# ----------------------------------------------------------------------------

def test_device_nodes_of_the_lna_alone():
    pairs = lnap1db.device_nodes(CELL / "lna.sp")
    assert pairs == [("c1", "m1"), ("c2", "m2"), ("iref_lna", "er"), ("m1", "e1"), ("m2", "gnd")]
    assert lnap1db.probe("gnd") == "0"
    assert lnap1db.probe("iref_lna") == "iref_lna"
    assert lnap1db.probe("c1") == "xdut.xlna.c1"


@pytest.mark.parametrize("name", ["short.sp", "empty.sp", "missing.sp"])
def test_bad_cells_fail(name):
    with pytest.raises((MeasureError, OSError)):
        lnap1db.device_nodes(CELL / name)


def test_probe_between_lna_and_balun():
    text = lnap1db.probed_top_level(TOP / "rx.sp")
    assert "xlna rf_in lna_probe iref_lna vgc pd vcc gnd lna" in text
    assert "vprobe lna_probe lna_out 0" in text
    assert "xbalun lna_out pad_p pad_n gnd balun" in text


def test_top_level_without_an_lna_fails():
    with pytest.raises(MeasureError):
        lnap1db.probed_top_level(TOP / "no_lna.sp")


def test_runs_with_wrong_columns_fail(case_dir):
    path = case_dir / "run.dat"
    path.write_text("0 0.1 0.2 0.3 0.4 1.0\n1e-12 0.1 0.2 0.3 0.4 1.0\n")
    with pytest.raises(MeasureError):
        lnap1db.read_run(path, [("c1", "m1"), ("c2", "m2")])
    assert lnap1db.read_run(path, [("c1", "m1")])["vce"].shape == (2, 1)


@pytest.mark.parametrize("name", ["garbled.dat", "missing.dat"])
def test_bad_runs_fail(name):
    with pytest.raises(MeasureError):
        lnap1db.read_run(TOP / name, [("c1", "m1")])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lnap1db.main() != 0


# ----------------------------------------------------------------------------
# Two-tone plan
# ----------------------------------------------------------------------------

def test_pair_levels_follow_gain():
    low, below, above = lnap1db.pair_levels(30.0)
    assert low == pytest.approx(-72.0)
    assert (below, above) == pytest.approx((-54.0, -51.0))


def test_pair_levels_fall_with_more_gain():
    weak, strong = lnap1db.pair_levels(24.0), lnap1db.pair_levels(28.0)
    assert [w - s for w, s in zip(weak, strong)] == pytest.approx([4.0, 4.0, 4.0])


def test_deck_options_follow_the_header(case_dir):
    header, netlist = case_dir / "header.spice", case_dir / "cells.spice"
    header.write_text(".option reltol=1e-4\n")
    netlist.write_text("* cells\n")
    plain = lnap1db.Bench(case_dir, header, netlist).deck("pair01", ["tran 0.5p 1n"])
    tight = lnap1db.Bench(case_dir, header, netlist, "reltol=1e-5").deck("pair01", ["tran 0.5p 1n"])
    assert ".options" not in plain
    assert tight.index(".options reltol=1e-5") > tight.index(f'.include "{header.resolve()}"')
    assert tight.index(".options reltol=1e-5") < tight.index(".control")


def test_transients_run_a_tail_past_their_window(case_dir, monkeypatch):
    header, netlist = case_dir / "header.spice", case_dir / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    bench = lnap1db.Bench(case_dir, header, netlist)
    runs = []
    monkeypatch.setattr(bench, "run", lambda name, control: runs.append(control))
    bench.transients([-40.0], pair=False)
    bench.transients([-40.0, -37.0], pair=True)
    stops = [[p1db.seconds(line.split()[2]) for line in control if line.startswith("tran ")] for control in runs]
    assert stops[0] == pytest.approx([0.601e-9], rel=1e-9)
    assert stops[1] == pytest.approx([2.501e-9, 2.501e-9], rel=1e-9)
    assert bench.tail == pytest.approx(1e-12)
