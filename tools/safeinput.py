#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# safeinput.py  largest safe input per tone against vgc
# ----------------------------------------------------------------------------
import sys

import lnap1db
import overdrive
import p1db
from ifmeas import MeasureError

# ----------------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------------

VCE_LIMIT   = 1.5                        # V
BELOW       = (0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0)   # dB under full gain
START       = -45.0                      # dBm per tone
STEP        = 5.0                        # dB
HIGHEST     = -10.0                      # dBm per tone, the search's top
BISECTIONS  = 2


def settings_below(settings, gains, steps=BELOW):
    """vgc of each gain step under full gain, full gain itself at the top, and vgc = 0."""
    chosen = [(0.0, settings[-1])]
    chosen += [(below, overdrive.setting_below(settings, gains, below)) for below in steps if below > 0]
    chosen.append((gains[-1] - gains[0], settings[0]))
    return chosen


def largest_safe(vce_at, start=START, step=STEP, highest=HIGHEST, bisections=BISECTIONS, limit=VCE_LIMIT):
    """The input at which vce_at(dBm) first reaches limit, linear in dBm, or None up to highest.

    vce_at is called on a rising grid from start, then within the first step that
    crosses the limit, so the number of runs is bounded by the grid and bisections.
    """
    points = {}
    level = start
    while level <= highest + 1e-9:
        points[level] = vce_at(level)
        if points[level] >= limit:
            break
        level += step
    else:
        return None, points
    if level == start:
        raise MeasureError(f"the largest VCE is already {points[start]:.3f} V at {start:g} dBm")
    low, high = level - step, level
    for _ in range(bisections):
        middle = (low + high) / 2
        points[middle] = vce_at(middle)
        if points[middle] >= limit:
            high = middle
        else:
            low = middle
    below, above = points[low], points[high]
    return low + (limit - below) / (above - below) * (high - low), points


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure(bench, vdd):
    settings, gains = overdrive.gain_law(bench, vdd)

    # A setting still safe at the search's top prints safe_N_above_dbm, the
    # top itself, in place of a crossing it never reached.
    runs, safe, figures = [], [], {}
    for index, (below, vgc) in enumerate(settings_below(settings, gains)):
        def vce_at(level, vgc=vgc):
            path = bench.transients([level], pair=True, vgc=vgc)[0]
            return lnap1db.pair_figures(lnap1db.read_run(path, bench.devices))["vce_max"]

        found, points = largest_safe(vce_at)
        runs += [(vgc, below, level, points[level]) for level in sorted(points)]
        safe.append((vgc, below, HIGHEST if found is None else found, 0 if found is None else 1))
        figures[f"vgc_{index}_v"] = vgc
        figures[f"below_{index}_db"] = below
        figures[f"safe_{index}_above_dbm" if found is None else f"safe_{index}_dbm"] = HIGHEST if found is None else found
    p1db.log_table(bench.folder / "safeinput_runs.csv", "vgc_v,below_db,input_dbm,vce_max_v", runs)
    p1db.log_table(bench.folder / "safeinput.csv", "vgc_v,below_db,safe_dbm,crossed", safe)
    return figures


def main():
    vdd = overdrive.supply()
    if vdd is None:
        return 2
    return p1db.command_main("safeinput", lnap1db.Bench, lambda bench: measure(bench, vdd))


if __name__ == "__main__":
    sys.exit(main())
