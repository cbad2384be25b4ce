#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  model parameters and agreement with the transistors
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import ifmeas
import p1db
from ifmeas import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

FLO          = 60e9      # Hz
FRF          = 60.5e9    # Hz
FIF          = FRF - FLO
SOURCE       = 100.0     # ohm, differential source
FIT_LOW      = -40.0     # dBm per tone, square-law coefficient
FIT_HIGH     = -28.0     # dBm per tone, compression, the lowest P1dB allowed
AGREEMENT    = -35.0     # dBm per tone, both conversion gains
RF_OFF       = -300.0    # dBm per tone
SETTLE       = 2e-9      # s
WINDOW       = 2e-9      # s, one beat period
CEILING      = "0.5p"    # RF runs, with p1db's reltol
HOLD_OPEN    = 1e12      # ohm, x_sq's hold while its operating point is read
HOLD_SHUT    = 1e-3      # ohm, x_sq's hold during the pair's transients
AC_START     = 10e6      # Hz, the chain's low-frequency transimpedance
TEST_CURRENT = "1u"      # A, AC test current into x_sq
GRID         = 256       # phases a tone, beat coefficient average
X_C_LOW      = 1e-3      # V, the model's range of x_c
X_C_HIGH     = 100.0     # V

MODEL_FILES = [ROOT / "model" / name for name in ("verity_beat_text.sv", "verity_beat_model.sv", "verity_beat_tb.sv")]
MODEL_TOP   = "verity_beat_tb"
MODEL_OUT   = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def source_amplitude(power_dbm):
    """Open-circuit differential amplitude of one tone of the 100 ohm source, V."""
    return math.sqrt(8 * SOURCE * 1e-3 * 10 ** (power_dbm / 10))


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def squaring(x, x_c):
    return x * x / (1 + (x / x_c) ** 2)


def beat_coefficient(amplitude, x_c, grid=GRID):
    """Beat amplitude of squaring(x) for two tones of this amplitude.

    The average runs over both tones' phases, which equals the time average over
    whole beat periods of 60 and 60.5 GHz.
    """
    phase = 2 * np.pi * np.arange(grid) / grid
    first, second = np.meshgrid(phase, phase)
    x = amplitude * (np.cos(first) + np.cos(second))
    return 2 * float(np.mean(squaring(x, x_c) * np.cos(first - second)))


def fit_compression(low_amplitude, high_amplitude, ratio):
    """x_c whose beat coefficient grows by ratio from the low to the high amplitude.

    A pair that stays on square law, or expands, takes the top of the range.
    """
    def model_ratio(x_c):
        return beat_coefficient(high_amplitude, x_c) / beat_coefficient(low_amplitude, x_c)

    if ratio >= model_ratio(X_C_HIGH):
        return X_C_HIGH
    if ratio <= model_ratio(X_C_LOW):
        raise MeasureError(f"the pair's beat grows by {ratio:.4g}, more compression than x_c = {X_C_LOW:g} V gives")
    low, high = math.log(X_C_LOW), math.log(X_C_HIGH)
    for _ in range(60):
        middle = (low + high) / 2
        if model_ratio(math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def clip_fraction(pole_gain, compression=p1db.DEPARTURE, grid=4096):
    """Clip level over Z i for a one-sided drive i (1 - cos) compressed by 1 dB at the output.

    The DC part passes H_pole at 1 and the beat at pole_gain, as in the model.
    """
    angle = 2 * np.pi * np.arange(grid) / grid
    wave = 1 - pole_gain * np.cos(angle)
    target = pole_gain * 10 ** (-compression / 20)

    def fundamental(level):
        return -2 * float(np.mean(np.minimum(wave, level) * np.cos(angle)))

    low, high = 0.0, 1 + pole_gain
    for _ in range(60):
        middle = (low + high) / 2
        if fundamental(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pole_from_response(frequency, magnitude):
    """The -3 dB frequency of a response falling from its first point, log interpolated."""
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level <= -3.0)[0]
    if not below.size:
        raise MeasureError(f"the chain does not fall 3 dB by {frequency[-1]:g} Hz")
    index = int(below[0])
    if index == 0:
        raise MeasureError("the chain response starts below itself")
    fraction = (-3.0 - level[index - 1]) / (level[index] - level[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def hold_control(name, powers):
    """Control lines of the held pair's runs, one transient a power.

    Each run reads x_sq's operating point with the hold open, sets the source to it
    and shuts the hold, so the source carries no DC. A 1 uF capacitor holds x_sq as
    well, but its conductance at a 0.5 ps step made every run about 2.5 times longer.
    """
    control = []
    for index, power in enumerate(powers):
        control += [f"alterparam prf={power:.9g}",
                    f"alterparam hold_r={HOLD_OPEN:g}",
                    "reset",
                    "op",
                    "let held = v(xdut.x_sq)",
                    "alterparam hold_v=$&held",
                    f"alterparam hold_r={HOLD_SHUT:g}",
                    "reset",
                    f"tran {CEILING} {(SETTLE + WINDOW) * 1e9:.6g}n 0 {CEILING}",
                    f"wrdata {name}_{index}.dat i(vhold)",
                    "destroy all"]
    return control


class Bench(p1db.DeckBench):
    def _run(self, name, body, saves, control):
        lines = [f"* verity_beat model {name}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f'.include "{ROOT / "cells" / "match.sp"}"',
                 f'.include "{ROOT / "cells" / "buffer.sp"}"',
                 f'.include "{ROOT / "cells" / "pdctl.sp"}"',
                 f'.include "{ROOT / "cells" / "verity_beat.sp"}"',
                 f'.include "{ROOT / "benches" / "fixture.inc"}"',
                 *body,
                 f".options reltol={p1db.RELTOL}",
                 ".save " + " ".join(saves),
                 ".control",
                 "set num_threads=1",
                 "set wr_singlescale",
                 *control,
                 ".endc",
                 ".end"]
        self.run_deck(name, "\n".join(lines) + "\n")

    def _transients(self, name, parameter, values, vector, ceiling, settle, span):
        control = [f"alterparam prf={RF_OFF:g}"] if parameter == "ichain" else []
        for index, value in enumerate(values):
            control += [f"alterparam {parameter}={value:.9g}",
                        "reset",
                        f"tran {ceiling} {(settle + span) * 1e9:.6g}n 0 {ceiling}",
                        f"wrdata {name}_{index}.dat {vector}",
                        "destroy all"]
        return control

    def _tones(self, name, count, settle, span):
        amplitudes = []
        for index in range(count):
            time, value = ifmeas.read_wave(self.folder / f"{name}_{index}.dat")
            amplitudes.append(abs(ifmeas.tone(time, value, FIF, settle, settle + span)))
        return amplitudes

    def pair_beats(self, powers):
        """Beat current of match and pair, with x_sq held at its operating point by a source.

        Held still, x_sq gives Q5 no beat, so tia_p, Rf and Cf carry none, and all
        the pair's beat current flows through the source's probe.
        """
        body = [f".param hold_v=0 hold_r={HOLD_OPEN:g}",
                "rhold xdut.x_sq hold {hold_r}",
                "vhold hold 0 dc {hold_v}"]
        self._run("pair", body, ["i(vhold)", "v(xdut.x_sq)"], hold_control("pair", powers))
        return self._tones("pair", len(powers), SETTLE, WINDOW)

    def chain_response(self):
        """Low-frequency transimpedance from x_sq to the output, and its -3 dB frequency."""
        body = [f"itest 0 xdut.x_sq dc 0 ac {TEST_CURRENT}"]
        control = [f"ac dec 50 {AC_START:g} 30g",
                   f"let zt = (v(out_p) - v(out_n)) / {TEST_CURRENT}",
                   "wrdata chain_ac.dat mag(zt)"]
        self._run("chain_ac", body, ["v(out_p)", "v(out_n)"], control)
        data = ifmeas.read_columns(self.folder / "chain_ac.dat")
        frequency, magnitude = data[:, 0], data[:, -1]
        if not magnitude[0] > 0:
            raise MeasureError("the chain has no transimpedance")
        return float(magnitude[0]), pole_from_response(frequency, magnitude)

    def chain_compression(self):
        """One-sided test current i (1 - cos) at x_sq of 1 dB compression, RF off."""
        counter = [0]

        def measure(currents):
            counter[0] += 1
            name = f"chain{counter[0]:02d}"
            body = [".param ichain=0", f"itest xdut.x_sq 0 sin({{ichain}} {{ichain}} {FIF:g} 0 0 -90)"]
            control = self._transients(name, "ichain", currents, "v(out_p)-v(out_n)", p1db.CHAIN_CEILING,
                                       p1db.CHAIN_SETTLE, p1db.CHAIN_WINDOW)
            self._run(name, body, ["v(out_p)", "v(out_n)"], control)
            return self._tones(name, len(currents), p1db.CHAIN_SETTLE, p1db.CHAIN_WINDOW)

        return p1db.find_compression(measure)["amplitude"]

    def whole_circuit(self, power):
        """IF amplitude of the whole circuit on transistors at this power per tone."""
        control = self._transients("whole", "prf", [power], "v(out_p)-v(out_n)", CEILING, SETTLE, WINDOW)
        self._run("whole", [], ["v(out_p)", "v(out_n)"], control)
        return self._tones("whole", 1, SETTLE, WINDOW)[0]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def write_parameters(path, parameters, corner):
    lines = [f"# verity_beat model parameters, corner {corner}, written by tools/model.py",
             f"k_sq      {parameters['k_sq']:.9g}",
             f"x_c       {parameters['x_c']:.9g}",
             f"pole_ghz  {parameters['pole_ghz']:.9g}",
             f"clip_mv   {parameters['clip_mv']:.9g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    program = Path(folder) / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", MODEL_TOP, *map(str, MODEL_FILES)]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise MeasureError(f"iverilog failed (exit {done.returncode}): {done.stderr.strip()}")
    return program


def run_model(program, parameters_file, plo, prf, settle=SETTLE, stop=SETTLE + WINDOW, flo=FLO, frf=FRF,
              log=None):
    """The testbench's printed figures for one tone pair."""
    command = ["vvp", "-n", str(program), f"+params={parameters_file}", f"+plo_dbm={plo:.9g}",
               f"+prf_dbm={prf:.9g}", f"+flo_ghz={flo / 1e9:.12g}", f"+frf_ghz={frf / 1e9:.12g}",
               f"+settle_ns={settle * 1e9:.9g}", f"+stop_ns={stop * 1e9:.9g}"]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"the model failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    figures = {}
    for name, value in MODEL_OUT.findall(done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"the model printed {name} = {value}, not a number") from None
    for name in ("beat_mv", "dc_mv"):
        if name not in figures:
            raise MeasureError(f"the model printed no {name}")
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def parameters_at_corner(bench):
    low, high = source_amplitude(FIT_LOW), source_amplitude(FIT_HIGH)
    beats = bench.pair_beats([FIT_LOW, FIT_HIGH])
    if not min(beats) > 0:
        raise MeasureError("the pair gives no beat current")
    x_c = fit_compression(low, high, beats[1] / beats[0])
    transconductance = beats[0] / beat_coefficient(low, x_c)

    transimpedance, pole = bench.chain_response()
    pole_gain = 1 / math.hypot(1, FIF / pole)
    current = bench.chain_compression()
    clip = clip_fraction(pole_gain) * transimpedance * current

    return {"k_sq": transconductance * transimpedance, "x_c": x_c, "pole_ghz": pole / 1e9,
            "clip_mv": clip * 1e3}, {"pair_beat_ua": beats[0] * 1e6, "pair_beat_high_ua": beats[1] * 1e6,
                                     "zt_ohm": transimpedance, "chain_1db_ua": current * 1e6}


def measure(bench, corner):
    parameters, extras = parameters_at_corner(bench)
    parameters_file = bench.folder / "model.params"
    write_parameters(parameters_file, parameters, corner)

    program = compile_model(bench.folder)
    model = run_model(program, parameters_file, AGREEMENT, AGREEMENT, log=bench.folder / "model_run.log")
    cg_model = ifmeas.power_dbm(model["beat_mv"] * 1e-3) - AGREEMENT
    cg_transistor = ifmeas.power_dbm(bench.whole_circuit(AGREEMENT)) - AGREEMENT

    return {"cg_model_db": cg_model, "cg_transistor_db": cg_transistor,
            "cg_error_db": abs(cg_model - cg_transistor), **parameters, **extras}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    return p1db.command_main("model", Bench, lambda bench: measure(bench, corner))


if __name__ == "__main__":
    sys.exit(main())
