#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pairlaw.py  squaring pair beat current against square law
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import ifmeas
from ifmeas import MeasureError
from p1db import square_law_departure

LOW     = -40.0     # dBm per tone, first file
STEP    = 4.0       # dB
FIF     = 500e6     # Hz
NOMINAL = -35.0     # dBm per tone, for the squaring coefficient
FLOOR   = 1e-12     # A, a beat below this is no measurement


def beat_currents(folder):
    """Beat current amplitudes of pair_0.dat, pair_1.dat, ... in order."""
    amplitudes = []
    while (Path(folder) / f"pair_{len(amplitudes)}.dat").is_file():
        time, current = ifmeas.read_wave(Path(folder) / f"pair_{len(amplitudes)}.dat")
        amplitude = abs(ifmeas.tone(time, current, FIF))
        if not amplitude > FLOOR:
            raise MeasureError(f"pair_{len(amplitudes)}.dat: no beat above {FLOOR:g} A")
        amplitudes.append(amplitude)
    if len(amplitudes) < 3:
        raise MeasureError(f"{folder}: fewer than three pair_N.dat files")
    return amplitudes


def law(amplitudes, low=LOW, step=STEP):
    inputs = [low + step * index for index in range(len(amplitudes))]
    levels = [20 * math.log10(amplitude) for amplitude in amplitudes]
    departures = [square_law_departure(p, level, inputs[0], levels[0]) for p, level in zip(inputs, levels)]
    worst = max(range(len(departures)), key=lambda index: abs(departures[index]))
    above = [p for p, departure in zip(inputs, departures) if abs(departure) >= 1.0]

    # beat current at the nominal input, on the square-law line from the anchor
    nominal = amplitudes[0] * 10 ** ((NOMINAL - low) / 10)
    figures = {"pair_dev_max_db": departures[worst],
               "pair_dev_at_dbm": inputs[worst],
               "pair_top_dbm": inputs[-1],
               "pair_beat_ua": nominal * 1e6}
    if above:
        figures["pair_1db_dbm"] = above[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="squaring pair against square law")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return ifmeas.report("pairlaw", lambda: law(beat_currents(arguments.dir)))


if __name__ == "__main__":
    sys.exit(main())
