#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rxmeas.py  receiver beat, gain and SNR estimate
# ----------------------------------------------------------------------------
"""Figures of the receiver bench (benches/rx.sp).

The SNR is an estimate built from small-signal noise, because ngspice has no
periodic noise analysis. Two noise powers are added at the IF output.

Idle output noise. The differential output density of the whole receiver at
its idle point, integrated over the IF band by the trapezoid rule.

Front-end noise beaten against the tones. The squarer is taken as y = k x^2
with x = A1 cos(w1 t) + A2 cos(w2 t) + n(t) at the pads, so the beat has the
amplitude B = k A1 A2 and k is measured as the output beat over the product
of the tone amplitudes at the pads. The cross term 2 k A1 n(t) cos(w1 t) moves
the noise by f1. With S_n the one-sided density of n at the pads, a component
of power S_n df at f1 + f gives k^2 A1^2 S_n df at the IF f, and so does the
component at f1 - f. The same holds for the second tone, and the four parts
come from different RF frequencies, so they add as powers. The one-sided
output density at the IF f is then

    S_out(f) = k^2 (A1^2 (S_n(f1 - f) + S_n(f1 + f))
                  + A2^2 (S_n(f2 - f) + S_n(f2 + f))),

which for a flat S_n is 2 k^2 (A1^2 + A2^2) S_n. The two bands overlap only at
f = (f2 - f1)/2, a single point of the integral. S_out is integrated over the
IF band on a 5 MHz grid by the trapezoid rule, with S_n interpolated linearly.
k is taken at the beat frequency for the whole band, so the IF roll-off is
left out and the figure errs high.

snr_db is the beat power over the sum of both noise powers, all as voltages
on the same 100 ohm differential load. Left out: the converter's own noise
under drive, noise folded down from the tones' harmonics and the
noise-by-noise term k n^2.

Weaker tones. The same split scales to tones lower by d dB without another
run: the beat falls 2 d, the beaten noise d (one tone's amplitude squared
times the pad noise) and the idle noise not at all. sensitivity_snr_db is
that estimate at SENSITIVITY dBm per tone, and holds as long as the receiver
stays square-law and its gain does not move between the two levels.
snr_edge_dbm is the tone power at which the same scaling reaches EDGE_SNR,
the lower edge of the receiver's input range at this gain.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ifmeas import (MeasureError, matched_amplitude, power_dbm, read_columns,  # noqa: E402
                    read_wave, report, strongest_line, tone, whole_periods)

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

SETTLE    = 2e-9      # s
LINES     = 4e-9      # s, window of the line search, whole periods of every bin
SPACING   = 250e6     # Hz, one bin a line
LOAD      = 100.0     # ohm, differential
SOURCE    = 50.0      # ohm, single-ended
IF_LOW    = 0.1e9     # Hz
IF_HIGH   = 2e9       # Hz
IF_STEP   = 5e6       # Hz, grid of the beaten noise
FLO       = 60e9      # Hz
FRF       = 60.5e9    # Hz
PRF       = -55.0     # dBm per tone
SENSITIVITY = -58.0   # dBm per tone, the scaled SNR estimate
EDGE_SNR    = 10.0    # dB, the lower edge of the input range

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------


def read_density(path):
    """Frequency and one-sided noise density (V/rtHz) of an ngspice wrdata file."""
    data = read_columns(path)
    if data.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns, frequency and density")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a negative noise density")
    return frequency, density


def _covers(frequency, low, high, name):
    slack = 1e-9 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(f"{name} covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")


def band_power(frequency, density, low=IF_LOW, high=IF_HIGH):
    """Integral of density squared from low to high, V^2, by the trapezoid rule."""
    _covers(frequency, low, high, "the noise sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    square = np.interp(grid, frequency, density ** 2)
    return float(np.sum(0.5 * (square[1:] + square[:-1]) * np.diff(grid)))


def beaten_power(frequency, density, k, tones, low=IF_LOW, high=IF_HIGH, step=IF_STEP):
    """Output noise power, V^2, of the pad noise beaten against tones [(f, A), ...]."""
    if not tones:
        raise MeasureError("no tones to beat the noise against")
    for carrier, _ in tones:
        _covers(frequency, carrier - high, carrier + high, "the pad noise sweep")
    count = max(2, int(round((high - low) / step)) + 1)
    intermediate = np.linspace(low, high, count)
    square = density ** 2
    output = np.zeros_like(intermediate)
    for carrier, amplitude in tones:
        output += amplitude ** 2 * (np.interp(carrier - intermediate, frequency, square)
                                    + np.interp(carrier + intermediate, frequency, square))
    output *= k ** 2
    return float(np.sum(0.5 * (output[1:] + output[:-1]) * np.diff(intermediate)))


def dbm(square_volts, load=LOAD):
    """Power of a mean square voltage on the load, dBm."""
    if not square_volts > 0:
        raise MeasureError("a noise power is not positive")
    return 10 * math.log10(square_volts / load / 1e-3)


def scaled_snr_db(signal, idle, beaten, step_db):
    """SNR estimate with both tones step_db lower: beat 2 step_db down, beaten noise step_db down."""
    for name, value in (("beat", signal), ("idle noise", idle), ("beaten noise", beaten)):
        if not value > 0:
            raise MeasureError(f"the {name} power is not positive")
    return 10 * math.log10(signal * 10 ** (-2 * step_db / 10) / (idle + beaten * 10 ** (-step_db / 10)))


def snr_edge_step_db(signal, idle, beaten, snr_db=EDGE_SNR):
    """How far both tones may fall, dB, before the scaled estimate reaches snr_db.

    With x the power ratio of the step, S x^2 = T (I + B x) has one positive root.
    """
    for name, value in (("beat", signal), ("idle noise", idle), ("beaten noise", beaten)):
        if not value > 0:
            raise MeasureError(f"the {name} power is not positive")
    target = 10 ** (snr_db / 10)
    ratio = (target * beaten + math.sqrt((target * beaten) ** 2 + 4 * signal * target * idle)) / (2 * signal)
    return -10 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Receiver bench
# ----------------------------------------------------------------------------

def receiver(folder, prf=PRF, flo=FLO, frf=FRF):
    folder = Path(folder)
    time, value = read_wave(folder / "rx.dat")
    stop = whole_periods(frf - flo, SETTLE, time[-1])
    beat = abs(tone(time, value, frf - flo, SETTLE, stop))
    strongest, _ = strongest_line(time, value, span=LINES, spacing=SPACING)
    if_dbm = power_dbm(beat)

    # tones at the pads and at the LNA output
    time, pads = read_wave(folder / "rx_pads.dat")
    pad_lo = abs(tone(time, pads, flo, SETTLE, stop))
    pad_rf = abs(tone(time, pads, frf, SETTLE, stop))
    time, lna = read_wave(folder / "rx_lna.dat")
    lna_lo = abs(tone(time, lna, flo, SETTLE, stop))
    lna_rf = abs(tone(time, lna, frf, SETTLE, stop))
    # equal tones at the source, so a 40 dB split means a tone is missing
    for place, first, second in (("pads", pad_lo, pad_rf), ("LNA output", lna_lo, lna_rf)):
        if not min(first, second) > 0.01 * max(first, second):
            raise MeasureError(f"a tone is missing at the {place}")
    square_law = beat / (pad_lo * pad_rf)

    # noise
    frequency, density = read_density(folder / "rx_noise_out.dat")
    idle = band_power(frequency, density)
    frequency, density = read_density(folder / "rx_noise_pads.dat")
    front_end = beaten_power(frequency, density, square_law, [(flo, pad_lo), (frf, pad_rf)])
    signal = beat ** 2 / 2

    return {"beat_mhz": strongest / 1e6,
            "if_dbm": if_dbm,
            "cg_db": if_dbm - prf,
            "lna_rf_mv": lna_rf * 1e3,
            "pad_lo_mv": pad_lo * 1e3,
            "pad_rf_mv": pad_rf * 1e3,
            "lna_gain_db": 20 * math.log10(lna_rf / matched_amplitude(prf, SOURCE)),
            "net_gain_db": 20 * math.log10(pad_rf / matched_amplitude(prf, LOAD)),
            "k_per_v": square_law,
            "idle_noise_dbm": dbm(idle),
            "lna_beat_noise_dbm": dbm(front_end),
            "snr_db": 10 * math.log10(signal / (idle + front_end)),
            "sensitivity_snr_db": scaled_snr_db(signal, idle, front_end, prf - SENSITIVITY),
            "snr_edge_dbm": prf - snr_edge_step_db(signal, idle, front_end)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the receiver bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--prf", type=float, default=PRF, help="available power per tone, dBm")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return report("rxmeas", lambda: receiver(arguments.dir, arguments.prf))


if __name__ == "__main__":
    sys.exit(main())
