# ----------------------------------------------------------------------------
# test_feed_layout.py  feed block units against cells/feed.sp
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import feed

DEVICE = re.compile(r"^x\w+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_hv_pmos\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)", re.I | re.M)
RESISTOR = re.compile(r"^x\w+\s+vcc\s+(\S+)\s+gnd\s+rppd\s+w=(\S+)\s+l=(\S+)", re.I | re.M)
KIND = {"gate": "D", "x_sq": "M", "x_ref": "R"}


def microns(value):
    return round(float(value) * 1e6, 4)


def schematic_units():
    """Kind to a list of ((w, l, fingers), (resistor w, l)) from cells/feed.sp."""
    text = (ROOT / "cells" / "feed.sp").read_text()
    resistors = {source: (microns(w), microns(l)) for source, w, l in RESISTOR.findall(text)}
    units = {}
    for drain, source, w, l, fingers in DEVICE.findall(text):
        units.setdefault(KIND[drain], []).append(((microns(w), microns(l), int(fingers)), resistors[source]))
    return units


def drawn_units():
    size = lambda text: round(float(text[:-1]), 4)
    unit = ((size(feed.PMOS_UNIT["w"]), size(feed.PMOS_UNIT["l"]), int(feed.PMOS_UNIT["ng"])),
            (size(feed.RS_UNIT[0]), size(feed.RS_UNIT[1])))
    units = {}
    for kind in feed.PMOS_ROW.split():
        units.setdefault(kind, []).append(unit)
    return units


def centroid(kind):
    slots = [i for i, unit in enumerate(feed.PMOS_ROW.split()) if unit == kind]
    return sum(slots) / len(slots)


def test_schematic_units_found():
    assert set(schematic_units()) == {"D", "M", "R"}


def test_drawn_units_follow_schematic():
    drawn, schematic = drawn_units(), schematic_units()
    assert drawn.keys() == schematic.keys()
    for kind in drawn:
        assert sorted(drawn[kind]) == sorted(schematic[kind])


def test_main_is_four_replicas():
    units = feed.PMOS_ROW.split()
    assert units.count("M") == 4 * units.count("R")


@pytest.mark.parametrize("kind", ["D", "R"])
def test_common_centroid(kind):
    assert centroid(kind) == pytest.approx(centroid("M"))
