#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lnap1db.py  LNA compression and receiver departure from square law
# ----------------------------------------------------------------------------
import math
import os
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
LOAD         = 50.0      # ohm, source and LNA reference
DEPARTURE    = 1.0       # dB
SQUARE_LAW   = 2.0       # dB/dB
RF_OFF       = -300.0    # dBm, keeps the RF source and its 50 ohm

# One tone settles inside 0.4 ns, because the output stage's base feed has a
# time constant near 0.2 ns. Two tones need one whole IF period, read after
# 0.5 ns as in the converter's own P1dB search. Their 0.5 ps ceiling moved
# the departure by 0.03 dB against 0.25 ps. Every figure is a difference
# between runs of one kind, so each kind keeps one ceiling for all its runs.
TONE_SETTLE  = 0.4e-9    # s
TONE_WINDOW  = 0.2e-9    # s, 12 LO periods
TONE_CEILING = "0.25p"
PAIR_SETTLE  = 0.5e-9    # s
PAIR_WINDOW  = 2.0e-9    # s, one IF period, 120 and 121 tone periods
PAIR_CEILING = "0.5p"

# ngspice may lose the vanishing last step before a stop time on a device of
# the core and abort with every earlier point written. Each run goes on 1 ps
# past its window, and a step lost in that tail is not a failure.
TAIL         = 1e-12     # s

# searches, dBm per tone at rf_in unless named otherwise
TONE_ANCHOR    = -70.0
TONE_OUTPUTS   = (-3.0, 1.0, 5.0)   # dBm at the LNA output, linear gain
TONE_STEP      = 4.0     # dB
PADS_ANCHOR    = -42.0   # dBm per tone at the pads, well inside square law
PAIR_STEP      = 3.0     # dB
PAIR_TRIES     = 4

# The two-tone bracket is one step wide round a first estimate, and the
# search adds a level only where the estimate misses. The converter leaves
# square law near -22.5 dBm per tone at its pads (-23.6 to -20.7 dBm over
# the corners behind this LNA).
PADS_DEPARTURE = -22.5   # dBm per tone at the pads


# ----------------------------------------------------------------------------
# Tone arithmetic
# ----------------------------------------------------------------------------

def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"a tone delivers {watts:g} W, so its level is not a measurement")
    return 10 * math.log10(watts / 1e-3)


def delivered_dbm(time, voltage, current, frequency, start, stop):
    """Power of one tone delivered into a node, from its voltage and the current into it."""
    v = ifmeas.tone(time, voltage, frequency, start, stop)
    i = ifmeas.tone(time, current, frequency, start, stop)
    return dbm(0.5 * (v * i.conjugate()).real)


def pads_dbm(time, voltage, frequency, start, stop, load=2 * LOAD):
    """Power of one tone of a differential voltage into the converter's nominal 100 ohm."""
    return ifmeas.power_dbm(abs(ifmeas.tone(time, voltage, frequency, start, stop)), load)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def crossing(inputs, sizes, limit=DEPARTURE):
    """Input at which sizes first reaches limit, linear between the grid points, or None."""
    if len(inputs) != len(sizes) or len(inputs) < 2:
        raise MeasureError("a search needs two or more points")
    if sizes[0] >= limit:
        raise MeasureError(f"the first point at {inputs[0]:g} dBm is already {sizes[0]:.2f} dB off")
    for index in range(1, len(inputs)):
        if sizes[index] >= limit:
            below, above = sizes[index - 1], sizes[index]
            fraction = (limit - below) / (above - below)
            return inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1])
    return None


def compression(inputs, outputs):
    """Gain drop of each point below the first point's gain, dB."""
    gain = outputs[0] - inputs[0]
    return [gain - (out - inp) for inp, out in zip(inputs, outputs)]


def square_law_departure(inputs, outputs, slope=SQUARE_LAW):
    """Size of each point's departure from the square-law line through the first point, dB."""
    return [abs(out - (outputs[0] + slope * (inp - inputs[0]))) for inp, out in zip(inputs, outputs)]


def find_crossing(sizes_of, add, step=PAIR_STEP, tries=PAIR_TRIES, limit=DEPARTURE):
    """Crossing of limit by sizes_of() -> (inputs, sizes), adding points until a bracket of one step holds it."""
    for _ in range(tries + 1):
        inputs, sizes = sizes_of()
        if sizes[0] >= limit:
            add(inputs[0] - step)
            continue
        found = crossing(inputs, sizes, limit)
        if found is None:
            add(inputs[-1] + step)
            continue
        above = next(k for k, size in enumerate(sizes) if size >= limit)
        if inputs[above] - inputs[above - 1] <= step * (1 + 1e-6):
            return found

        # the bracket is wider than a step, so close it from above
        add(inputs[above] - step)
    raise MeasureError(f"no {limit:g} dB crossing within {tries} steps of {step:g} dB")


def pair_levels(pads_gain):
    """Two-tone levels at rf_in: the square-law anchor, then a bracket round the departure's estimate."""
    departure = PADS_DEPARTURE - pads_gain
    half = PAIR_STEP / 2
    return [PADS_ANCHOR - pads_gain, departure - half, departure + half]


def interpolate(inputs, values, at):
    order = np.argsort(inputs)
    return float(np.interp(at, np.asarray(inputs)[order], np.asarray(values)[order]))


# ----------------------------------------------------------------------------
# Receiver netlist
# ----------------------------------------------------------------------------

def device_nodes(path=ROOT / "cells" / "lna.sp"):
    """Collector and emitter nets of every npn13G2 in the lna subcircuit."""
    pairs, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lna"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and "npn13g2" in [w.lower() for w in words]:
            if len(words) < 6:
                raise MeasureError(f"{path}: short npn13G2 line: {line.strip()}")
            pairs.append((words[1], words[3]))
    if not pairs:
        raise MeasureError(f"{path}: no npn13G2 in subcircuit lna")
    return sorted(set(pairs))


# the lna's own ports as the bench names them
PORT_NETS = {"gnd": "0", "0": "0", "vcc": "vcc", "iref_lna": "iref_lna", "vgc": "vgc", "pd": "pd", "rf_in": "rf_in",
             "lna_out": "xdut.lna_probe"}


def probe(net, prefix="xdut.xlna"):
    return PORT_NETS.get(net.lower(), f"{prefix}.{net}")


def probed_top_level(path=ROOT / "cells" / "verity_beat_rx.sp"):
    """The receiver subcircuit with a 0 V source between the LNA and the balun."""
    lines, probed = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "lna" and len(words) == 9:
            words[2] = "lna_probe"
            line, probed = " ".join(words), True
            lines.append(line)
            lines.append("vprobe lna_probe lna_out 0")
            continue
        if line.lstrip().lower().startswith(".include"):
            continue
        lines.append(line)
    if not probed:
        raise MeasureError(f"{path}: no lna instance with its seven ports")
    return "\n".join(lines)


class Bench(p1db.DeckBench):
    """Run folder, corner header and core netlist of one corner, and its ngspice runs."""

    tail = TAIL

    def __init__(self, folder, header, netlist, options=None):
        super().__init__(folder, header, netlist)
        self.devices = device_nodes()
        self.count = 0
        self.options = options

    def deck(self, name, control):
        cells = ["match", "buffer", "pdctl", "lna", "balun"]
        lines = [f"* lna p1db {name}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "cells" / (cell + ".sp")}"' for cell in cells]
        lines += [f'.include "{ROOT / "cells" / "verity_beat.sp"}"',
                  probed_top_level(),
                  f'.include "{ROOT / "benches" / "rx_source.inc"}"']
        nets = sorted({probe(net) for pair in self.devices for net in pair} - {"0", "vcc"})
        saves = ["v(out_p)", "v(out_n)", "v(xdut.lna_out)", "v(vcc)", "i(v.xdut.vprobe)",
                 "v(xdut.pad_p)", "v(xdut.pad_n)"] + [f"v({net})" for net in nets]
        if self.options:
            lines.append(f".options {self.options}")
        lines += [".save " + " ".join(saves),
                  ".control",
                  "set num_threads=1",
                  "set wr_singlescale",
                  *control,
                  ".endc",
                  ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, control):
        self.run_deck(name, self.deck(name, control))

    def transients(self, powers, pair, vgc=None):
        """One transient a power, at full gain or at vgc volts; returns the wrdata file of each."""
        self.count += 1
        name = f"{'pair' if pair else 'tone'}{self.count:02d}"
        settle, window, ceiling = ((PAIR_SETTLE, PAIR_WINDOW, PAIR_CEILING) if pair
                                   else (TONE_SETTLE, TONE_WINDOW, TONE_CEILING))
        columns = ["v(xdut.lna_out)", "i(v.xdut.vprobe)", "v(xdut.pad_p)-v(xdut.pad_n)", "v(out_p)-v(out_n)"]
        columns += [f"v({probe(c)})" + ("" if probe(e) == "0" else f"-v({probe(e)})") for c, e in self.devices]
        control, files = ([] if vgc is None else [f"alterparam vgc_v={vgc:.6g}"]), []
        for index, power in enumerate(powers):
            path = self.folder / f"{name}_{index}.dat"
            control += [f"alterparam plo={power:.6g}",
                        f"alterparam prf={power if pair else RF_OFF:.6g}",
                        "reset",
                        f"tran {ceiling} {(settle + window + TAIL) * 1e9:.6g}n 0 {ceiling}",
                        f"wrdata {path.name} " + " ".join(columns),
                        "destroy all"]
            files.append(path)
        self.run(name, control)
        return files


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_run(path, devices):
    """Time, LNA output voltage and current, pad voltage, IF output and every VCE of one run."""
    data = ifmeas.read_columns(path)
    expected = 1 + 4 + len(devices)
    if data.shape[1] != expected:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {expected}")
    return {"time": data[:, 0], "lna_v": data[:, 1], "lna_i": data[:, 2], "pads": data[:, 3],
            "out": data[:, 4], "vce": data[:, 5:]}


def tone_figures(run):
    start, stop = TONE_SETTLE, TONE_SETTLE + TONE_WINDOW
    return {"lna_dbm": delivered_dbm(run["time"], run["lna_v"], run["lna_i"], FLO, start, stop),
            "pads_dbm": pads_dbm(run["time"], run["pads"], FLO, start, stop)}


def pair_figures(run):
    start, stop = PAIR_SETTLE, PAIR_SETTLE + PAIR_WINDOW
    both = [delivered_dbm(run["time"], run["lna_v"], run["lna_i"], f, start, stop) for f in (FLO, FRF)]
    pads = [pads_dbm(run["time"], run["pads"], f, start, stop) for f in (FLO, FRF)]
    return {"lna_dbm": min(both), "lna_lo_dbm": both[0], "lna_rf_dbm": both[1],
            "pads_lo_dbm": pads[0], "pads_rf_dbm": pads[1],
            "if_dbm": ifmeas.power_dbm(abs(ifmeas.tone(run["time"], run["out"], FIF, start, stop))),
            "vce_max": float(np.max(run["vce"]))}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure(bench):
    def tones(powers):
        return [tone_figures(read_run(path, bench.devices)) for path in bench.transients(powers, pair=False)]

    table = {}

    def pairs(powers):
        powers = [p for p in powers if p not in table]
        if powers:
            files = bench.transients(powers, pair=True)
            table.update({p: pair_figures(read_run(path, bench.devices)) for p, path in zip(powers, files)})

    # one tone: LNA gain, then three levels up to past its output P1dB
    anchor = tones([TONE_ANCHOR])[0]
    gain = anchor["lna_dbm"] - TONE_ANCHOR
    pads_gain = anchor["pads_dbm"] - TONE_ANCHOR
    single = {TONE_ANCHOR: anchor["lna_dbm"]}

    def add_tones(*powers):
        single.update({p: r["lna_dbm"] for p, r in zip(powers, tones(list(powers)))})

    def tone_sizes():
        keys = sorted(p for p in single if p != TONE_ANCHOR)
        return keys, compression([TONE_ANCHOR] + keys, [single[p] for p in [TONE_ANCHOR] + keys])[1:]

    add_tones(*[out - gain for out in TONE_OUTPUTS])
    ip1db = find_crossing(tone_sizes, add_tones, step=TONE_STEP)
    keys = sorted(single)
    op1db = interpolate(keys, [single[p] for p in keys], ip1db)
    p1db.log_table(bench.folder / "tone.csv", "input_dbm,lna_dbm", [(p, single[p]) for p in keys])

    # two tones: anchor, then a bracket round the departure
    # The LNA's own two-tone compression is read at the departure, which
    # tells whether the LNA or the converter leaves square law first, and
    # needs no search of its own.
    low, *bracket = pair_levels(pads_gain)
    pairs([low, *bracket])

    def departure_sizes():
        keys = sorted(p for p in table if p != low)
        return keys, square_law_departure([low] + keys, [table[p]["if_dbm"] for p in [low] + keys])[1:]

    departure = find_crossing(departure_sizes, lambda power: pairs([power]))
    keys = sorted(table)
    squeeze = compression(keys, [table[p]["lna_dbm"] for p in keys])
    lna_compression = interpolate(keys, squeeze, departure)

    # The largest VCE is taken linear in dBm between the runs either side of
    # the departure, which saves a 2.5 ns run at that level.
    vce = interpolate(keys, [table[p]["vce_max"] for p in keys], departure)
    p1db.log_table(bench.folder / "pair.csv", "input_dbm,lna_dbm,if_dbm,vce_max_v",
                   [(p, table[p]["lna_dbm"], table[p]["if_dbm"], table[p]["vce_max"]) for p in keys])

    return {"gain_db": gain, "pads_gain_db": pads_gain,
            "ip1db_dbm": ip1db, "op1db_dbm": op1db,
            "rx_departure_dbm": departure, "lna_compression_db": lna_compression,
            "vce_max_v": vce}


def main():
    return p1db.command_main("lnap1db", Bench, measure)


if __name__ == "__main__":
    sys.exit(main())
