# ----------------------------------------------------------------------------
# rf_feed.py  rf feed resistance and extracted wiring capacitance
# ----------------------------------------------------------------------------
from pathlib import Path

RF_NETS = ("rf_p", "rf_n")

# Sheet and per-cut resistance, typical, ohm: CONDUCTOR RPSQ and VIA RPV of
# the kit's parasitics file libs.tech/parasitics/itf/sg13g2_typ.itf.
SHEET_OHM = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
CUT_OHM   = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}

# nets whose coupling to each input is reported, beside gnd and the other input
COUPLED = ("e_sq", "e_ref", "x_sq", "x_ref")


# ----------------------------------------------------------------------------
# Effective series resistance
# ----------------------------------------------------------------------------

def effective_resistance(segments, stacks):
    """Sum of R share^2 over wire segments (metal, squares, share) and via
    stacks ({level: cuts}, share), with the kit's typical resistances."""
    total = 0.0
    for metal, squares, share in segments:
        if metal not in SHEET_OHM or squares < 0 or not 0 < share <= 1:
            raise ValueError(f"bad segment {metal} {squares} {share}")
        total += SHEET_OHM[metal] * squares * share ** 2
    for levels, share in stacks:
        if not 0 < share <= 1 or any(level not in CUT_OHM or count < 1 for level, count in levels.items()):
            raise ValueError(f"bad via stack {levels} {share}")
        total += sum(CUT_OHM[level] / count for level, count in levels.items()) * share ** 2
    return total


def centre(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def squares_between(a, b, box):
    """Squares from point a to point b across a box, x run over its height and y run over its width."""
    return abs(b[0] - a[0]) / (box[3] - box[1]) + abs(b[1] - a[1]) / (box[2] - box[0])


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def axis(box):
    """Index of the coordinate a box runs along, and its width across."""
    if box[3] - box[1] > box[2] - box[0]:
        return 1, box[2] - box[0]
    return 0, box[3] - box[1]


def feed_segments(towers, spines, bar, entry):
    """Wire segments and via stacks of one input, each with its share of the current.

    towers are the input's base towers (base point, metal boxes and via
    centres by level), spines its TopMetal1 spine boxes, bar the TopMetal1
    bar that joins the spines square to them, and entry the point on the bar
    where the input enters.
    """
    if not towers:
        raise ValueError("feed has no bases")
    if not inside(entry, bar):
        raise ValueError(f"entry at {entry} lies off the bar")
    count = len(towers)
    fed = {}
    for t in towers:
        landing = centre(t["cuts"][5]) if t["cuts"].get(5) else None
        home = [s for s in spines if landing and inside(landing, s)]
        if not home:
            raise ValueError(f"base at {t['base']} reaches no spine")
        fed.setdefault(tuple(home[0]), []).append(landing)

    segments, stacks = [], []
    along, width = axis(bar)
    middle = centre([bar[:2], bar[2:]])
    for spine, points in fed.items():
        # bar, entry to the spine
        joint = centre([spine[:2], spine[2:]])
        segments.append((6, abs(joint[along] - entry[along]) / width, len(points) / count))

        # spine, bar to each landing in turn
        run, spine_width = axis(spine)
        at = middle[run]
        for k, point in enumerate(sorted(points, key=lambda p: abs(p[run] - at))):
            segments.append((6, abs(point[run] - at) / spine_width, (len(points) - k) / count))
            at = point[run]

    # each base, base strip to TopVia1
    for t in towers:
        share = 1 / count
        points = {lvl: centre(t["cuts"][lvl]) for lvl in t["cuts"]}
        segments.append((1, squares_between(t["base"], points[1], t["metal"][1][0]), share))
        for lvl in (2, 3, 4, 5):
            segments.append((lvl, squares_between(points[lvl - 1], points[lvl], t["metal"][lvl][0]), share))
        stacks.append(({lvl: len(c) for lvl, c in t["cuts"].items()}, share))
    return segments, stacks


# ----------------------------------------------------------------------------
# Wiring capacitance of the extracted core
# ----------------------------------------------------------------------------

def read_capacitors(path):
    """Two-terminal capacitors of an extracted netlist, as (net, net, farad)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no extracted netlist at {path}")
    found, subckt = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = True
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: capacitor without two nets and a value")
        try:
            farad = float(words[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: capacitor value '{words[3]}' is no number") from None
        found.append((words[1], words[2], farad))
    if not subckt:
        raise ValueError(f"{path} holds no subcircuit")
    return found


def wiring_capacitance(path, nets=RF_NETS):
    """Each input's wiring capacitance, fF: total, to gnd, to the other input and to COUPLED."""
    capacitors = read_capacitors(path)
    table = {}
    for net in nets:
        other = [n for n in nets if n != net][0]
        row = {"total": 0.0, "gnd": 0.0, "other": 0.0, **{name: 0.0 for name in COUPLED}}
        for a, b, farad in capacitors:
            if net not in (a, b) or a == b:
                continue
            far = b if a == net else a
            row["total"] += farad * 1e15
            key = "other" if far == other else far
            if key in row and key != "total":
                row[key] += farad * 1e15
        if row["total"] == 0:
            raise ValueError(f"{path} holds no capacitance on {net}")
        table[net] = row
    return table


def report(table, ohms):
    """Lines of the per-input table, capacitance in fF and resistance in ohm."""
    columns = ("total", "gnd", "e_sq", "other") + COUPLED[1:]
    lines = ["net   " + "".join(f"{name:>8}" for name in columns) + "   r_eff"]
    for net, row in table.items():
        lines.append(f"{net:<6}" + "".join(f"{row[name]:8.2f}" for name in columns) + f"{ohms[net]:8.3f}")
    return lines
