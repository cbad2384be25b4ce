#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lnameas.py  LNA gain law, stability and receiver match over vgc
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

import ifmeas
from ifmeas import MeasureError

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

SETTINGS    = range(11)       # vgc = setting * vcc / 10
RX_SETTINGS = (0, 5, 10)
LAW_FREQ    = 61e9            # Hz
BAND        = (58e9, 64e9)    # Hz, receiver match
DROP        = 15.0            # dB below full gain
MATCH_SLACK = 1.0             # Hz, frequency columns of one file agree within this

LAW_FILE  = "lna_vgc{}.dat"
RX_FILE   = "rx_s11_vgc{}.dat"
BAND_FILE = "lna_band_vgc{}.dat"
RECORD    = "lna_s21_vgc.dat"


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_curves(path, count):
    """Frequency and count curves of a wrdata file that gives each vector its own frequency column."""
    data = ifmeas.read_columns(path)
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    frequency = data[:, 0]
    for column in range(2, 2 * count, 2):
        if np.max(np.abs(data[:, column] - frequency)) > MATCH_SLACK:
            raise MeasureError(f"{path}: frequency columns differ")
    return frequency, [data[:, column] for column in range(1, 2 * count, 2)]


def value_at(path, frequency, values, target):
    """values at target by linear interpolation, which must lie inside the sweep."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{path}: {target:g} Hz outside the sweep")
    return float(np.interp(target, frequency, values))


def read_setting(folder, setting):
    """vgc, S21 at LAW_FREQ and least mu of one setting's lna_vgc file."""
    path = Path(folder) / LAW_FILE.format(setting)
    frequency, (s21, mu, vgc) = read_curves(path, 3)
    if np.ptp(vgc) > 1e-9:
        raise MeasureError(f"{path}: vgc changes within the file")
    return float(vgc[0]), value_at(path, frequency, s21, LAW_FREQ), float(np.min(mu))


def worst_match(folder, settings=RX_SETTINGS, band=BAND):
    """Highest receiver S11 in dB inside band over the settings' rx_s11 files."""
    worst = []
    for setting in settings:
        path = Path(folder) / RX_FILE.format(setting)
        frequency, (s11,) = read_curves(path, 1)
        inside = (frequency >= band[0]) & (frequency <= band[1])
        if inside.sum() < 2:
            raise MeasureError(f"{path}: fewer than two points from {band[0]:g} to {band[1]:g} Hz")
        worst.append(float(np.max(s11[inside])))
    return max(worst)


# ----------------------------------------------------------------------------
# Gain law
# ----------------------------------------------------------------------------

def level_below_full(vgc, s21, drop=DROP):
    """vgc at which S21 first falls drop dB below its value at the highest vgc, going down.

    Linear interpolation between the two settings that bracket the level.
    """
    target = s21[-1] - drop
    for upper in range(len(s21) - 1, 0, -1):
        high, low = s21[upper], s21[upper - 1]
        if low <= target <= high and high > low:
            fraction = (target - low) / (high - low)
            return vgc[upper - 1] + fraction * (vgc[upper] - vgc[upper - 1])
    raise MeasureError(f"S21 never falls {drop:g} dB below full gain")


def law(folder, settings=SETTINGS):
    """vgc, S21 at LAW_FREQ and least mu of every setting, vgc increasing."""
    rows = [read_setting(folder, setting) for setting in settings]
    vgc, s21, mu = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(vgc) <= 0):
        raise MeasureError(f"{folder}: vgc does not rise with the setting")
    return vgc, s21, mu


def measure(folder):
    vgc, s21, mu = law(folder)
    steps = np.diff(s21)
    return {"gain_range_db": float(s21[-1] - s21[0]),
            "vgc_step_min_db": float(np.min(steps)),
            "vgc_minus15_v": float(level_below_full(vgc, s21)),
            "mu_min": float(np.min(mu)),
            "rx_s11_db": worst_match(folder)}


# ----------------------------------------------------------------------------
# Datasheet record
# ----------------------------------------------------------------------------

def write_record(folder, settings=(10, 5, 0)):
    """RECORD: frequency in GHz and S21 in dB at vgc = vcc, vcc/2 and 0, one column a setting."""
    curves = []
    for setting in settings:
        path = Path(folder) / BAND_FILE.format(setting)
        frequency, (s21,) = read_curves(path, 1)
        if curves and (len(frequency) != len(curves[0][0]) or np.max(np.abs(frequency - curves[0][0])) > MATCH_SLACK):
            raise MeasureError(f"{path}: frequencies differ from {BAND_FILE.format(settings[0])}")
        curves.append((frequency, s21))
    names = " ".join(f"s21_vgc{setting}_db" for setting in settings)
    table = np.column_stack([curves[0][0] / 1e9] + [s21 for _, s21 in curves])
    np.savetxt(Path(folder) / RECORD, table, fmt="%.4f",
               header=f"S21 of the LNA alone, vgc = setting * vcc / 10\nfreq_ghz {names}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    folder = ifmeas.run_folder("gain law, stability and match of the lna bench", argv)

    def figures():
        write_record(folder)
        return measure(folder)

    return ifmeas.report("lnameas", figures)


if __name__ == "__main__":
    sys.exit(main())
