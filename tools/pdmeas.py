#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pdmeas.py  beat of a waking copy against an awake one
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import ifmeas
from ifmeas import MeasureError

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

WAVES        = "pdwake.dat"
FIF          = 500e6      # Hz
WINDOW_START = 203e-9     # s, 198 ns after pd falls at 5 ns
WINDOW_STOP  = 205e-9     # s, one IF period later
BEAT_FLOOR   = 1e-6       # V, below this a copy has no beat to compare


def beats(folder, start=WINDOW_START, stop=WINDOW_STOP, frequency=FIF):
    """Beat amplitudes of the waking and the awake copy over whole IF periods from start to stop."""
    data = ifmeas.read_columns(Path(folder) / WAVES)
    if data.shape[1] != 3:
        raise MeasureError(f"{Path(folder) / WAVES}: {data.shape[1]} columns, expected time, waking and awake")
    if abs((stop - start) * frequency - round((stop - start) * frequency)) > 1e-6:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not whole periods of {frequency:g} Hz")
    time = data[:, 0]
    waking = abs(ifmeas.tone(time, data[:, 1], frequency, start, stop))
    awake = abs(ifmeas.tone(time, data[:, 2], frequency, start, stop))
    if not awake > BEAT_FLOOR:
        raise MeasureError(f"the awake copy has no beat ({awake:g} V)")
    if not waking > BEAT_FLOOR:
        raise MeasureError(f"the waking copy has no beat ({waking:g} V)")
    return waking, awake


def measure(folder, start=WINDOW_START, stop=WINDOW_STOP):
    waking, awake = beats(folder, start, stop)
    return {"wake_error_db": 20 * math.log10(waking / awake),
            "beat_wake_dbm": ifmeas.power_dbm(waking),
            "beat_awake_dbm": ifmeas.power_dbm(awake)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="wake error of the pdwake bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=WINDOW_START, help="window start, s")
    parser.add_argument("--stop", type=float, default=WINDOW_STOP, help="window end, s")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return ifmeas.report("pdmeas", lambda: measure(arguments.dir, arguments.start, arguments.stop))


if __name__ == "__main__":
    sys.exit(main())
