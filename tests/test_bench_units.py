# ----------------------------------------------------------------------------
# test_bench_units.py  bench test resistors match the core's units
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import p1db

UNIT = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+(rppd|rsil)\s+(w=\S+\s+l=\S+)", re.I | re.M)


def units(path):
    """Device name to 'model w=... l=...' for every resistor unit in a netlist."""
    return {name.lower(): f"{model} {size}" for name, model, size in UNIT.findall(Path(path).read_text())}


def test_units_are_found():
    assert units(ROOT / "cells" / "tia.sp")["xrc1a"] == "rppd w=4e-6 l=2.05e-6"


def test_p1db_unit_follows_rc():
    assert p1db.RC_UNIT == units(ROOT / "cells" / "tia.sp")["xrc1a"]


def test_mismatch_units_follow_r_t():
    bench = units(ROOT / "benches" / "mismatch.sp")
    core = units(ROOT / "cells" / "sqpair.sp")["xrt1"]
    assert bench["xrt_a"] == core
    assert bench["xrt_b"] == core


def test_noise_unit_follows_rf():
    assert units(ROOT / "benches" / "noise.sp")["xrppd"] == units(ROOT / "cells" / "tia.sp")["xrf1a"]
