#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mingain.py  receiver departure and LNA compression at least gain
# ----------------------------------------------------------------------------
import math
import sys

import lnap1db
import p1db
from ifmeas import MeasureError

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

VGC          = 0.0       # V, least gain
REFERENCE    = -70.0     # dBm per tone at rf_in, the LNA's small-signal gain
PADS_ANCHOR  = -42.0     # dBm per tone at the pads, well inside square law
BRACKET      = (-31.5, -28.5)
COMPRESSION  = -30.0     # dBm per tone, the LNA's own compression
STEP         = 3.0       # dB, one extension of the bracket
RUNS         = 5         # two-tone runs a corner
DEPARTURE    = 1.0       # dB
TONES        = ("lo", "rf")

# At the least gain the anchor's IF is a few hundred uV on 0.26 V of output
# common mode, so the runs take the converter P1dB search's reltol.
OPTIONS      = f"reltol={p1db.RELTOL}"


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def tone_gains(power, figures):
    """Each tone's gain from rf_in to the LNA output, dB."""
    return {tone: figures[f"lna_{tone}_dbm"] - power for tone in TONES}


def departures(reference, anchor, table):
    """Size of each level's departure from square law, dB, read against the LNA's small-signal gain.

    The line runs through the anchor's IF with slope 2, lifted by whatever the LNA
    had already lost at the anchor on either tone, so the anchor's own compression
    counts in the departure rather than hiding in the line.
    """
    small = tone_gains(reference, table[reference])
    at_anchor = tone_gains(anchor, table[anchor])
    lift = sum(small[tone] - at_anchor[tone] for tone in TONES)
    line = table[anchor]["if_dbm"] + lift
    return {power: abs(figures["if_dbm"] - (line + 2 * (power - anchor)))
            for power, figures in table.items() if power not in (reference, anchor)}


def compression_at(reference, table, power):
    """Size of the worse tone's gain change at power against the reference, dB.

    A drop and a rise count alike, because a stage held at a fixed VBE expands
    before it compresses. Between two runs a weak change grows with the input
    power, so it is taken geometric between the nearest runs on either side
    when both have the same sign, and linear otherwise.
    """
    small = tone_gains(reference, table[reference])

    def drop(level):
        gains = tone_gains(level, table[level])
        return max((small[tone] - gains[tone] for tone in TONES), key=abs)

    if power in table:
        return abs(drop(power))
    levels = sorted(level for level in table if level != reference)
    below = [level for level in levels if level < power]
    above = [level for level in levels if level > power]
    if not below or not above:
        raise MeasureError(f"no runs either side of {power:g} dBm")
    low, high = below[-1], above[0]
    fraction = (power - low) / (high - low)
    first, second = drop(low), drop(high)
    if first * second > 0:
        first, second = abs(first), abs(second)
        return math.exp(math.log(first) + fraction * (math.log(second) - math.log(first)))
    return abs(first + fraction * (second - first))


def next_level(sizes, low=BRACKET[0], high=BRACKET[1], step=STEP, limit=DEPARTURE):
    """The one more level a search needs: the bracket's middle, or a step beyond it, or None."""
    if sizes[low] >= limit:
        return low - step
    if sizes[high] < limit:
        return high + step
    middle = (low + high) / 2
    return None if middle in sizes else middle


def departure_dbm(sizes, limit=DEPARTURE):
    """Input of the first crossing of limit, linear between the neighbouring runs."""
    levels = sorted(sizes)
    return lnap1db.crossing(levels, [sizes[level] for level in levels], limit)


def departure_or_bound(sizes, limit=DEPARTURE):
    """The departure, and whether it is only a lower bound.

    Where no run reaches limit the receiver departs above the highest run, and
    that run's level is returned as a lower bound, which an 'at least' row reads
    on the safe side. A search with its five runs can't reach a departure much
    above the bracket, and a receiver that departs well above its row is not a
    failed measurement.
    """
    if not sizes:
        raise MeasureError("no two-tone runs above the anchor")
    found = departure_dbm(sizes, limit)
    if found is None:
        return max(sizes), True
    return found, False


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure(bench):
    table = {}

    def pairs(powers):
        files = bench.transients(powers, pair=True, vgc=VGC)
        table.update({p: lnap1db.pair_figures(lnap1db.read_run(path, bench.devices))
                      for p, path in zip(powers, files)})

    # small-signal gain first, which places the anchor at -42 dBm per tone at
    # the pads, or two steps under the bracket, where a step down can't reach it
    pairs([REFERENCE])
    reference = table[REFERENCE]
    pads_gain = min(reference["pads_lo_dbm"], reference["pads_rf_dbm"]) - REFERENCE
    anchor = round(min(PADS_ANCHOR - pads_gain, BRACKET[0] - 2 * STEP), 1)
    pairs([anchor, *BRACKET])

    # the bracket's middle, or one step out where the bracket misses the crossing
    extra = next_level(departures(REFERENCE, anchor, table))
    if extra is not None and len(table) < RUNS:
        pairs([extra])
    sizes = departures(REFERENCE, anchor, table)
    found, bound = departure_or_bound(sizes)

    levels = sorted(table)
    p1db.log_table(bench.folder / "mingain.csv", "input_dbm,lna_lo_dbm,lna_rf_dbm,pads_lo_dbm,if_dbm,departure_db",
                   [(p, table[p]["lna_lo_dbm"], table[p]["lna_rf_dbm"], table[p]["pads_lo_dbm"],
                     table[p]["if_dbm"], sizes.get(p, 0.0)) for p in levels])
    small = tone_gains(REFERENCE, reference)
    return {"lna_gain_db": min(small.values()),
            "pads_gain_db": pads_gain,
            "anchor_dbm": anchor,
            "departure_dbm": found,
            "departure_bound": float(bound),
            "lna_compression_db": compression_at(REFERENCE, table, COMPRESSION),
            "vce_max_v": max(figures["vce_max"] for figures in table.values()),
            "runs": len(table)}


def bench_with_options(folder, header, netlist):
    return lnap1db.Bench(folder, header, netlist, OPTIONS)


def main():
    return p1db.command_main("mingain", bench_with_options, measure)


if __name__ == "__main__":
    sys.exit(main())
