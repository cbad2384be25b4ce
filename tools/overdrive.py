#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overdrive.py  largest LNA VCE under strong input at reduced gain
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

import lnap1db
import p1db
from ifmeas import MeasureError

ROOT = lnap1db.ROOT

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

LEVEL      = -20.0     # dBm per tone at rf_in
BELOW      = 15.0      # dB under full gain, the second setting
LAW_POINTS = 65        # vgc values from gnd to vcc
FREQUENCY  = 61e9      # Hz
FIGURE     = re.compile(r"^s21_(\d+)\s*=\s*(\S+)", re.M)

# ngspice's log mixes its notes into printed lines, so each figure is echoed
# to a file of its own
LAW_FILE   = "law.txt"


# ----------------------------------------------------------------------------
# Gain law
# ----------------------------------------------------------------------------

def law_deck(bench, settings):
    """S21 at 61 GHz of the LNA alone between 50 ohm ports, one sp run a setting."""
    lines = ["* lna gain law",
             f'.include "{bench.header}"',
             f'.include "{ROOT / "cells" / "lna.sp"}"',
             "vcc       vcc 0 {vdd}",
             "biref_lna vcc iref_lna i=150u*(temper + 273.15)/300.15",
             "vpd       pd 0 0",
             "vvgc      vgc 0 {vdd}",
             "xlna rf lna iref_lna vgc pd vcc 0 lna",
             "v1   rf  0 dc 0 ac 0 portnum 1 z0 50",
             "v2   lna 0 dc 0 ac 0 portnum 2 z0 50",
             ".control",
             "set num_threads=1"]
    step = 1e9
    for index, vgc in enumerate(settings):
        lines += [f"alter vvgc dc = {vgc:.6g}",
                  f"sp lin 3 {(FREQUENCY - step) / 1e9:g}g {(FREQUENCY + step) / 1e9:g}g",
                  "let s21 = db(s_2_1)",
                  f"meas sp s21_{index:02d} find s21 at={FREQUENCY / 1e9:g}g",
                  f'echo "s21_{index:02d} = $&s21_{index:02d}" >> {LAW_FILE}',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_law(text, count):
    """S21 of every setting from an ngspice log, in order; a missing or repeated one fails."""
    found = {}
    for index, value in FIGURE.findall(text):
        index = int(index)
        if index in found:
            raise MeasureError(f"s21_{index:02d} printed twice")
        try:
            found[index] = float(value)
        except ValueError:
            raise MeasureError(f"s21_{index:02d} = {value} is not a number") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasureError(f"no S21 for setting {missing[0]} of {count}")
    return [found[index] for index in range(count)]


def setting_below(settings, gains, below=BELOW):
    """The highest vgc at which the gain is below full gain by `below` dB, linear between settings.

    settings rise and the last is full gain. The search walks down from full
    gain and takes the first crossing.
    """
    if len(settings) != len(gains) or len(settings) < 2:
        raise MeasureError("a gain law needs two or more settings")
    if np.any(np.diff(settings) <= 0):
        raise MeasureError("the settings do not rise")
    target = gains[-1] - below
    for index in range(len(settings) - 1, 0, -1):
        upper, lower = gains[index], gains[index - 1]
        if upper > target >= lower:
            fraction = (target - lower) / (upper - lower)
            return settings[index - 1] + fraction * (settings[index] - settings[index - 1])
    raise MeasureError(f"the gain never falls {below:g} dB under its {gains[-1]:.2f} dB at full gain")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def gain_law(bench, vdd):
    """vgc settings from gnd to vdd and the LNA's S21 at 61 GHz at each."""
    settings = list(np.linspace(0.0, vdd, LAW_POINTS))
    (bench.folder / LAW_FILE).unlink(missing_ok=True)
    bench.run_deck("law", law_deck(bench, settings))
    return settings, read_law((bench.folder / LAW_FILE).read_text(errors="replace"), len(settings))


def measure(bench, vdd):
    settings, gains = gain_law(bench, vdd)
    vgc = setting_below(settings, gains)
    p1db.log_table(bench.folder / "law.csv", "vgc_v,s21_db", zip(settings, gains))

    figures = {}
    for name, setting in (("min_gain", 0.0), ("minus15", vgc)):
        path = bench.transients([LEVEL], pair=True, vgc=setting)[0]
        figures[name] = lnap1db.pair_figures(lnap1db.read_run(path, bench.devices))

    return {"full_gain_db": gains[-1],
            "least_gain_db": gains[0],
            "vgc_minus15_v": vgc,
            "vce_min_gain_v": figures["min_gain"]["vce_max"],
            "vce_minus15_v": figures["minus15"]["vce_max"],
            "vce_max_v": max(f["vce_max"] for f in figures.values())}


def supply(program="overdrive"):
    """The corner's vcc from signoff's environment, or None after saying why."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print(f"{program}: SIGNOFF_VDD not set to a number", file=sys.stderr)
        return None


def main():
    vdd = supply()
    if vdd is None:
        return 2
    return p1db.command_main("overdrive", lnap1db.Bench, lambda bench: measure(bench, vdd))


if __name__ == "__main__":
    sys.exit(main())
