#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ifmeas.py  IF tone and line measurements on ngspice waveforms
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

SETTLE       = 2e-9      # s, skipped before every window
LOAD         = 100.0     # ohm, differential
LINE_LOW     = 0.1e9     # Hz
LINE_HIGH    = 10e9      # Hz
LINE_SPACING = 125e6     # Hz, one bin a line
LINE_WINDOW  = 8e-9      # s, whole periods of every bin
FLO          = 60e9      # Hz
FRF          = 60.5e9    # Hz


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform input
# ----------------------------------------------------------------------------

def read_columns(path):
    """Every column of an ngspice wrdata file, time first, rows in time order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(fields) < 2 or rows and len(fields) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: expected {len(rows[0]) if rows else 'two or more'} columns")
        rows.append(fields)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not increase")
    return data


def read_wave(path):
    """Time and value columns of an ngspice wrdata file."""
    data = read_columns(path)
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# Correlation
# ----------------------------------------------------------------------------

def _trapezoid(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def window(time, value, start, stop):
    """The samples from start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def whole_periods(frequency, start, stop):
    """The end of the most whole periods of frequency that fit from start to stop."""
    count = math.floor((stop - start) * frequency + 1e-6)
    if count < 1:
        raise MeasureError(f"less than one period of {frequency:g} Hz after {start:g} s")
    return start + count / frequency


def tone(time, value, frequency, start=SETTLE, stop=None):
    """Complex amplitude A exp(j phi) of A cos(2 pi f t + phi), over whole periods."""
    stop = whole_periods(frequency, start, time[-1] if stop is None else stop)
    t, v = window(time, value, start, stop)
    angle = 2 * np.pi * frequency * t
    span = stop - start
    return 2 / span * complex(_trapezoid(v * np.cos(angle), t), -_trapezoid(v * np.sin(angle), t))


def lines(time, value, start=SETTLE, span=LINE_WINDOW, low=LINE_LOW, high=LINE_HIGH, spacing=LINE_SPACING):
    """Frequencies and amplitudes of every spacing multiple from low to high."""
    first, last = math.ceil(low / spacing - 1e-9), math.floor(high / spacing + 1e-9)
    if last < first:
        raise MeasureError(f"no multiple of {spacing:g} Hz from {low:g} to {high:g} Hz")
    frequencies = spacing * np.arange(first, last + 1)
    if abs(span * spacing - round(span * spacing)) > 1e-6:
        raise MeasureError(f"a {span:g} s window is not whole periods of {spacing:g} Hz")
    t, v = window(time, value, start, start + span)
    angle = 2 * np.pi * np.outer(frequencies, t)

    # trapezoid weights on the uneven steps
    weight = np.concatenate(([0.0], np.diff(t))) / 2
    weight[:-1] += np.diff(t) / 2

    cosine = (np.cos(angle) * v) @ weight
    sine = (np.sin(angle) * v) @ weight
    return frequencies, 2 / span * np.hypot(cosine, sine)


def strongest_line(time, value, **options):
    frequencies, amplitudes = lines(time, value, **options)
    index = int(np.argmax(amplitudes))
    return frequencies[index], amplitudes[index]


def power_dbm(amplitude, load=LOAD):
    """Power of a sine of this peak amplitude into the load, dBm."""
    if not amplitude > 0:
        raise MeasureError("the tone has no amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def matched_amplitude(power_dbm_per_tone, load=LOAD):
    """Amplitude of one tone across a matched load, V."""
    return math.sqrt(2 * load * 1e-3 * 10 ** (power_dbm_per_tone / 10))


def beat(folder, prf=-35.0, flo=FLO, frf=FRF):
    time, value = read_wave(Path(folder) / "beat.dat")
    stop = whole_periods(frf - flo, SETTLE, time[-1])
    intermediate = abs(tone(time, value, frf - flo, SETTLE, stop))
    leak = abs(tone(time, value, flo, SETTLE, stop))
    strongest, _ = strongest_line(time, value)
    if_dbm = power_dbm(intermediate)
    if not leak > 0:
        raise MeasureError("no output line at the LO, so its level is not a measurement")

    # gain budget taps: base swing at the LO and the beat at the TIA output
    time, base = read_wave(Path(folder) / "beat_rf.dat")
    swing = abs(tone(time, base, flo, SETTLE, stop))
    time, tia = read_wave(Path(folder) / "beat_tia.dat")
    tia_beat = abs(tone(time, tia, frf - flo, SETTLE, stop))
    if not tia_beat > 0:
        raise MeasureError("no beat at the TIA output")
    return {"cg_db": if_dbm - prf,
            "if_dbm": if_dbm,
            "beat_mhz": strongest / 1e6,
            "lo_leak_dbc": 20 * math.log10(leak / intermediate),
            "base_mv": swing * 1e3,
            "gv": swing / matched_amplitude(prf),
            "tia_beat_mv": tia_beat * 1e3,
            "buffer_gain": intermediate / tia_beat}


def if_power(path, flo=FLO, frf=FRF):
    time, value = read_wave(path)
    return power_dbm(abs(tone(time, value, frf - flo)))


def slope(folder, low=-45.0, high=-35.0):
    if high == low:
        raise MeasureError("the two input powers are equal")
    low_dbm = if_power(Path(folder) / "slope_low.dat")
    high_dbm = if_power(Path(folder) / "slope_high.dat")
    return {"slope_db_per_db": (high_dbm - low_dbm) / (high - low),
            "if_low_dbm": low_dbm,
            "if_high_dbm": high_dbm}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(program, measure):
    """Print the figures of measure() as 'name = number'; on failure, print why and return 1."""
    try:
        figures = measure()
    except (MeasureError, OSError) as problem:
        print(f"{program}: {problem}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")
    return 0


def run_folder(description, argv=None):
    """The run folder of a post script: --dir, else $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return arguments.dir


def main(argv=None):
    parser = argparse.ArgumentParser(description="IF measurements on the beat and slope benches")
    parser.add_argument("bench", choices=["beat", "slope"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--prf", type=float, default=-35.0, help="beat: available power per tone, dBm")
    parser.add_argument("--low", type=float, default=-45.0, help="slope: power per tone of slope_low.dat, dBm")
    parser.add_argument("--high", type=float, default=-35.0, help="slope: power per tone of slope_high.dat, dBm")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    if arguments.bench == "beat":
        return report("ifmeas", lambda: beat(arguments.dir, arguments.prf))
    return report("ifmeas", lambda: slope(arguments.dir, arguments.low, arguments.high))


if __name__ == "__main__":
    sys.exit(main())
