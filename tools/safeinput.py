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


def largest_safe(vce_at, start=START, step=STEP, highest=HIGHEST, bisections=BISECTIONS, limit=VCE_LIMIT,
                 lowest=START):
    """The input at which vce_at(dBm) first reaches limit, linear in dBm, or None up to highest.

    vce_at is called on a grid of step from start, upward while safe up to
    highest itself, or downward to lowest while not, then within the step that
    crosses the limit, so the number of runs is bounded by the grid and
    bisections.
    """
    points = {}

    def at(level):
        points[level] = vce_at(level)
        return points[level] >= limit

    level = start
    if at(level):
        while True:
            if level - step < lowest - 1e-9:
                raise MeasureError(f"the largest VCE is already {points[level]:.3f} V at {level:g} dBm")
            if not at(level - step):
                break
            level -= step
        low, high = level - step, level
    else:
        while True:
            if level >= highest - 1e-9:
                return None, points
            upper = min(level + step, highest)
            if at(upper):
                break
            level = upper
        low, high = level, upper
    for _ in range(bisections):
        middle = (low + high) / 2
        if at(middle):
            high = middle
        else:
            low = middle
    below, above = points[low], points[high]
    return low + (limit - below) / (above - below) * (high - low), points


def next_start(found, start=START, step=STEP, highest=HIGHEST):
    """The first level for the next, lower gain: one step under the last setting's crossing."""
    if found is None:
        return max(start, highest - step)
    return max(start, found - step)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure(bench, vdd):
    settings, gains = overdrive.gain_law(bench, vdd)

    # A setting still safe at the search's top prints safe_N_above_dbm, the
    # top itself, in place of a crossing it never reached.
    # Less gain never lowers the safe input much, so each setting starts one
    # step under the last one's crossing and steps down if that is unsafe.
    runs, safe, figures, level = [], [], {}, START
    for index, (below, vgc) in enumerate(settings_below(settings, gains)):
        def vce_at(level, vgc=vgc):
            path = bench.transients([level], pair=True, vgc=vgc)[0]
            return lnap1db.pair_figures(lnap1db.read_run(path, bench.devices))["vce_max"]

        found, points = largest_safe(vce_at, start=level)
        level = next_start(found)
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
