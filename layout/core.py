# ----------------------------------------------------------------------------
# core.py  layout of the drawn core from kit cells
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import feed
import rf_feed
from kit import CUT, LABEL, Drawing
from rf_feed import RF_NETS, CUT_OHM

ROOT = Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "layout" / "core.gds"

# ----------------------------------------------------------------------------
# Unit sizes, um
# ----------------------------------------------------------------------------

RB_UNIT    = ("2u", "9.04u")    # R_B, rppd w, l
RBIAS_UNIT = ("2u", "1u")       # diode RC, rppd
RF_UNIT    = ("2u", "7.47u")    # Rf, rppd
RC_UNIT    = ("4u", "2.05u")    # Rc, rppd
RT_UNIT    = ("1u", "5.68u")    # R_t, rsil
CF_UNIT    = ("2.12u", "2.12u") # Cf, cap_cmim
CB_UNIT    = ("36u", "36u")     # C_B, cap_cmim



def unit_width(size):
    return float(size[0][:-1])


def unit_length(size):
    return float(size[1][:-1])


# ----------------------------------------------------------------------------
# Array pictures
# ----------------------------------------------------------------------------

# A Q1, B Q2; R replica Q3/Q4, D diode Qr in their own columns right of the
# pair; a row of dummies above and below both
PAIR_ARRAY = """
    B A A B
    B A A B
    A B B A
    A B B A
"""

REPLICA_ARRAY = """
    R D
    D R
    D R
    R D
"""

# 5 Q5, 6 Q6; a dummy at each end of a row
TIA_ARRAY = """
    5 5 6 5 5
    5 5 6 5 5
"""

# F main Rf, G replica series
RF_ROW = "F G G F"
# C main Rc, D replica series
RC_ROW = "C D D C"
# M main Cf, R replica
CF_ROW = "M M M M R"

# ----------------------------------------------------------------------------
# Placement, um
# ----------------------------------------------------------------------------

PITCH_X, PITCH_Y = 7.4, 8.0
PAIR_X0, PAIR_Y0 = 12.0, 10.0
TIA_X0,  TIA_Y0  = 66.0, 54.0
PAIR_COLUMNS = 4
CENTRE_X  = PAIR_X0 + (PAIR_COLUMNS - 1) / 2 * PITCH_X
CENTRE_Y  = PAIR_Y0 + 2.5 * PITCH_Y
REPLICA_X = PAIR_X0 + (PAIR_COLUMNS + 0.5) * PITCH_X

# Emitter buses run from each array's centre to the R_t column, e_sq on
# Metal4 under the pair and Metal5 beyond it. The R_t strings end on one line
# at the ground bar and the pair's centre lies farther out, so e_sq is the
# longer bus, widened to keep a quarter of the squares of the
# quarter-current buses. e_sq runs between the third and fourth pair rows,
# where both inputs cross it with two spines of the same width.
RT_X       = 60.0
RT_LENGTH  = unit_length(RT_UNIT)
RT_CONTACT = 0.2            # rsil contact centre beyond each end of the body
RT_PITCH   = RT_LENGTH + 1.63
RT_SERIES  = {"e_sq": 1, "e_ref": 2, "e_r": 2}
BUS_WIDTH  = {"e_sq": 3.0, "e_ref": 0.26, "e_r": 0.26}
BUS_START  = {"e_sq": CENTRE_X, "e_ref": REPLICA_X, "e_r": REPLICA_X}
BUS_Y      = {"e_sq": CENTRE_Y + PITCH_Y - 2.05, "e_ref": CENTRE_Y - PITCH_Y, "e_r": CENTRE_Y}

# Track offsets from a unit centre, Metal3, collectors up and bases down
COLLECTOR_TRACK = {"x_sq": 1.7, "iref": 2.6, "x_ref": 3.5, "tia_p": 1.7, "tia_n": 2.6}
BASE_TRACK      = {"ref_b": -2.6, "x_sq": -1.7, "x_ref": -2.6}

# Metal4 trunks beside the arrays
TRUNK_X = {"ref_b": REPLICA_X, "x_sq": 54.0, "iref": 55.0, "x_ref": 56.0,
           "dummy": 57.5, "tia_p": 116.0, "tia_n": 117.0}
GND_BAR_X = 119.0

# The feed block sits above the pair array with its x_sq and x_ref tracks
# ending just short of their trunks. Its ground returns on its own wide
# Metal5 strap to the C_B plate, the local ground of Qr, because the Q5
# strap would move Qf's emitter with the IF current. Every ohm of that
# return is about 0.4 % of Qf's current.
FEED_ORIGIN = (TRUNK_X["x_sq"] - 0.5 - feed.TRACK_END, 75.0)
VCC_X       = 60.0            # vcc riser from the feed to the Rc row's track
VCC_Y       = 74.5            # Rc row's vcc track
GND_STRAP   = (61.0, 45.5, 3.0)   # feed ground strap: riser x, run y, width

# The gaps beside the pair columns take TopMetal1 spines, rf_p's in gaps 0,
# 1, 3 and 4 and rf_n's in gaps 0, 2 and 4, counted from the left. Every base
# drops to a via tower on its own side of the nearer gap of its input, so no
# input crosses the other. Both inputs share the outer gaps end to end, rf_p
# in the lower two rows and rf_n in the upper two. rf_p enters from below
# onto a bar under the array and rf_n from above onto a bar over it, each
# input's R_B pair beyond its bar. rf_n's middle spine takes the bases of two
# columns, so it is wide enough to enclose the vias of both sides, which
# also brings rf_n's resistance to rf_p's.
#
# The two inputs must carry the same capacitance to well under 1 %, because
# the fundamental cancels at x_sq only while the bases see equal and opposite
# drive. rf_p has four spines against rf_n's three, so rf_n's bar is widened
# until the extracted totals agree.
SPINE_GAPS  = {"rf_p": (0, 1, 3, 4), "rf_n": (0, 2, 4)}
SPINE_WIDTH = {2: 2.3}      # by gap, the minimum elsewhere
RF_BAR      = {"rf_p": (9.36, 11.0), "rf_n": (49.0, 53.5)}

TOWER_Y   = (-3.2, -0.9)    # TopVia1 landing from the row centre, under the base strip
LEAD      = 0.6             # Metal1 lead along the near end of the base strip
VIA_Y     = (-3.0, -1.5)    # Via1 to Via4 arrays
TOWER_X   = (0.1, 1.9)      # Via1 to Via4 arrays from the gap centre, own side
TOPVIA_X  = (0.2, 0.84)     # one TopVia1 column from the gap centre, own side
BASE_TOP  = -1.02           # top of the npn13G2 base strip from the unit centre
BASE_HALF = 0.975           # half length of the base strip

RB_X      = 4.5             # replica R_B column, left of the array
VBIAS_X   = RB_X - 7.0      # vbias line, Metal2
VBIAS_Y   = -6.0            # vbias run below the rf_p R_B, ref_b run above it
REF_B_Y   = 12.5
RB_TAP    = 5.8             # R_B tap beyond the outer edge of its bar
TM1_SPACE = 1.64
TM1_WIDTH = 1.64
TM1_EDGE  = 0.42            # TopMetal1 enclosure of TopVia1

# Via cut size, space across, space along and metal enclosure, um. The wide
# space is V*.b1 for arrays over 3 by 3, and the enclosure covers the endcap.
CUT_RULE = {"via": (0.19, 0.22, 0.29, 0.06), "top": (0.42, 0.42, 0.42, 0.10)}

# Each replica and Qr emitter line joins its Metal5 bus through a Via4 array
# on a pad widened away from the neighbouring line. The array is sized so
# the join is the same fraction of 4 R_t as the e_sq climb is of R_t, which
# keeps the replica's degeneration at four times the pair's.
JOIN_PAD = (0.95, 2.4)      # width, height

# Both ends of every R_t string climb from Metal1 to Metal5 through via
# arrays on pads beyond the contacts. Single cuts there added 72 ohm to each
# string, which no simulation sees. The e_sq pads are four times as tall,
# so every string gains the same 5 % and the replica's degeneration stays
# four times the pair's.
TERMINAL_PAD = (2.0, 1.5)   # length beyond the contact, height on a 4 R_t string


def rt_terminal_x(net):
    """x of the via stack on the left terminal of a net's R_t string."""
    return RT_X + 0.13 + (max(RT_SERIES.values()) - RT_SERIES[net]) * RT_PITCH


def rt_return_x(net):
    """x of the via stack on the right terminal of a net's R_t string."""
    return rt_terminal_x(net) + (RT_SERIES[net] - 1) * RT_PITCH + RT_LENGTH + 2 * RT_CONTACT


# local ground bar just past the R_t strings, on the C_B bottom plate
GROUND_X  = max(rt_return_x(net) for net in RT_SERIES) + 0.7
CB_ORIGIN = (GROUND_X + 1.4, 6.0)


def bus_squares(widths=BUS_WIDTH, starts=BUS_START):
    """Squares of each Metal5 emitter bus, its array's centre to R_t."""
    squares = {}
    for net in RT_SERIES:
        if net not in widths or net not in starts:
            raise ValueError(f"emitter bus {net} has no width or start")
        length = rt_terminal_x(net) - starts[net]
        if widths[net] <= 0 or length <= 0:
            raise ValueError(f"emitter bus {net} is {length:.2f} um long and {widths[net]} um wide")
        squares[net] = length / widths[net]
    return squares


def picture(text):
    """Rows of an array picture, bottom row first."""
    return [line.split() for line in text.strip().splitlines()][::-1]


def pair_units():
    """Pair and replica columns with their dummy rows, X a shorted dummy."""
    rows = [pair + replica for pair, replica in zip(picture(PAIR_ARRAY), picture(REPLICA_ARRAY))]
    return [["X"] * len(rows[0])] + rows + [["X"] * len(rows[0])]


def tia_units():
    """Q5/Q6 array with its dummy ends."""
    return [["X"] + row + ["X"] for row in picture(TIA_ARRAY)]


# ----------------------------------------------------------------------------
# rf feed geometry
# ----------------------------------------------------------------------------

def gap_x(gap):
    """Centre of a gap, gap 0 left of the first pair column."""
    return PAIR_X0 + (gap - 0.5) * PITCH_X


def tower_gap(net, column):
    """Gap whose spine takes a base, the outer one where both gaps beside it qualify."""
    mine = [gap for gap in (column, column + 1) if gap in SPINE_GAPS[net]]
    if not mine:
        raise ValueError(f"{net} has no spine beside pair column {column}")
    return max(mine, key=lambda gap: abs(gap_x(gap) - CENTRE_X))


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(box, rule):
    """Centres of the largest via array of a rule that fits in a box."""
    size, space_x, space_y, edge = CUT_RULE[rule]
    x1, y1, x2, y2 = box
    columns = int((x2 - x1 - 2 * edge - size) / (size + space_x) + 1e-9) + 1
    rows = int((y2 - y1 - 2 * edge - size) / (size + space_y) + 1e-9) + 1
    if x2 - x1 - 2 * edge < size or y2 - y1 - 2 * edge < size:
        return []
    x0 = snap((x1 + x2) / 2 - (columns - 1) * (size + space_x) / 2)
    y0 = snap((y1 + y2) / 2 - (rows - 1) * (size + space_y) / 2)
    return [(round(x0 + i * (size + space_x), 3), round(y0 + j * (size + space_y), 3))
            for i in range(columns) for j in range(rows)]


def bus_left(net):
    """Left end of a Metal5 emitter bus, at its array's first column."""
    return PAIR_X0 - 0.5 if net == "e_sq" else PAIR_X0 + PAIR_COLUMNS * PITCH_X - 0.85


def rf_towers():
    """Metal boxes and via centres of every rf base, from the base strip up to TopMetal1."""
    towers = []
    for r, row in enumerate(pair_units()):
        for c, kind in enumerate(row):
            net = {"A": "rf_p", "B": "rf_n"}.get(kind)
            if net:
                towers.append(rf_tower(net, r, c))
    return towers


def rf_tower(net, r, c):
    x = PAIR_X0 + c * PITCH_X
    y = PAIR_Y0 + r * PITCH_Y
    gap = tower_gap(net, c)
    centre = gap_x(gap)
    side = 1 if centre > x else -1

    def span(near, far, y1, y2):
        a, b = centre - side * near, centre - side * far
        return (min(a, b), max(a, b), y1, y2)

    def box(x1, x2, y1, y2):
        return (x1, y1, x2, y2)

    # Metal1 from the near end of the base strip down to the via arrays
    edge = CUT_RULE["via"][3]
    vias = box(*span(*TOWER_X, y + VIA_Y[0], y + VIA_Y[1]))
    metal = box(*span(0.0, TOWER_X[1] + edge, y + VIA_Y[0] - edge, y + VIA_Y[1] + edge))
    near = x + side * (BASE_HALF - LEAD)
    lead = box(min(near, metal[0]), max(near, metal[2]), y + VIA_Y[1], y + BASE_TOP)
    topvias = box(*span(*TOPVIA_X, y + TOWER_Y[0], y + TOWER_Y[1]))
    landing = box(*span(0.0, TOPVIA_X[1], y + TOWER_Y[0], y + TOWER_Y[1]))
    return {
        "net": net, "row": r, "column": c, "gap": gap, "base": (x, y + BASE_TOP - 0.12),
        "metal": {1: [metal, lead], 2: [metal], 3: [metal], 4: [metal], 5: [metal, landing]},
        "cuts": {1: cuts(vias, "via"), 2: cuts(vias, "via"), 3: cuts(vias, "via"), 4: cuts(vias, "via"),
                 5: cuts(topvias, "top")},
    }


def rf_spines():
    """TopMetal1 spine of each input in each of its gaps, as (net, gap, box)."""
    towers = rf_towers()
    spines = []
    for net in RF_NETS:
        low, high = RF_BAR[net]
        for gap in SPINE_GAPS[net]:
            ys = [y for t in towers if t["net"] == net and t["gap"] == gap for x, y in t["cuts"][5]]
            if not ys:
                raise ValueError(f"{net} spine in gap {gap} reaches no base")
            xs = [x for t in towers if t["net"] == net and t["gap"] == gap for x, y in t["cuts"][5]]
            edge = CUT_RULE["top"][0] / 2 + TM1_EDGE
            y1, y2 = (low, max(ys) + edge) if net == "rf_p" else (min(ys) - edge, high)
            middle = (min(xs) + max(xs)) / 2
            half = SPINE_WIDTH.get(gap, TM1_WIDTH) / 2
            spines.append((net, gap, (middle - half, y1, middle + half, y2)))

    # inputs that share a gap meet end to end
    for gap in SPINE_GAPS["rf_p"]:
        if gap in SPINE_GAPS["rf_n"]:
            top = max(box[3] for net, g, box in spines if net == "rf_p" and g == gap)
            bottom = min(box[1] for net, g, box in spines if net == "rf_n" and g == gap)
            if bottom - top < TM1_SPACE:
                raise ValueError(f"rf_p and rf_n spines in gap {gap} lie {bottom - top:.2f} um apart")
    return spines


def rf_entry(net):
    """Point where an input enters its bar, at the middle of its spines."""
    boxes = [box for n, g, box in rf_spines() if n == net]
    bar = RF_BAR[net]
    return (sum((box[0] + box[2]) / 2 for box in boxes) / len(boxes), (bar[0] + bar[1]) / 2)


def rf_bars():
    """TopMetal1 bar of each input across its spines."""
    bars = {}
    for net in RF_NETS:
        boxes = [box for n, g, box in rf_spines() if n == net]
        bars[net] = (min(b[0] for b in boxes), RF_BAR[net][0], max(b[2] for b in boxes), RF_BAR[net][1])
    return bars


# ----------------------------------------------------------------------------
# Effective series resistance
# ----------------------------------------------------------------------------

def rf_resistance():
    """Effective series resistance, ohm, of each rf input's feed from its entry."""
    towers = rf_towers()
    ohms = {}
    for net in RF_NETS:
        spines = [box for n, g, box in rf_spines() if n == net]
        mine = [t for t in towers if t["net"] == net]
        segments = rf_feed.feed_segments(mine, spines, rf_bars()[net], rf_entry(net))
        ohms[net] = rf_feed.effective_resistance(*segments)
    return ohms


def terminal_box(net, x, y, outward):
    """Pad of an R_t string's terminal, from its contact away from the body."""
    inner = x - outward * 0.13
    outer = inner + outward * TERMINAL_PAD[0]
    height = TERMINAL_PAD[1] * (4 if net == "e_sq" else 1)
    return (min(inner, outer), y - height / 2, max(inner, outer), y + height / 2)


def terminal_ohms():
    """Via resistance, ohm, of the Metal1 to Metal5 arrays at both ends of each R_t string."""
    ohms = {}
    for net in RT_SERIES:
        count = len(cuts(terminal_box(net, 0.0, 0.0, 1), "via"))
        ohms[net] = 2 * sum(CUT_OHM[level] for level in range(1, 5)) / count
    return ohms


def join_box(x, y, side):
    """Pad of an emitter line's join to its bus, widened on one side."""
    inner, outer = x - side * 0.25, x + side * (JOIN_PAD[0] - 0.25)
    return (min(inner, outer), y - JOIN_PAD[1] / 2, max(inner, outer), y + JOIN_PAD[1] / 2)


def climb_box():
    """Metal4 to Metal5 climb of the e_sq bus past the last pair column."""
    y, width = BUS_Y["e_sq"], BUS_WIDTH["e_sq"]
    return (PAIR_X0 + (PAIR_COLUMNS - 0.5) * PITCH_X - 3.0, y - width / 2,
            PAIR_X0 + PAIR_COLUMNS * PITCH_X - 1.2, y + width / 2)


def join_ohms():
    """Via4 resistance, ohm, from each emitter bus to its array's lines."""
    lines = {net: len({c for row in pair_units() for c, kind in enumerate(row) if kind == unit})
             for net, unit in (("e_ref", "R"), ("e_r", "D"))}
    ohms = {"e_sq": CUT_OHM[4] / len(cuts(climb_box(), "via"))}
    for net, count in lines.items():
        ohms[net] = CUT_OHM[4] / len(cuts(join_box(0.0, 0.0, 1), "via")) / count
    return ohms


def return_squares():
    """Squares of the Metal5 return from each R_t string to the ground bar."""
    return {net: (GROUND_X - rt_return_x(net)) / width for net, width in BUS_WIDTH.items()}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Core(Drawing):
    def __init__(self):
        import klayout.db as db
        super().__init__(db.Layout(), "core")

    def pins(self, cell, trans):
        """Metal1 pin boxes of a placed PCell, in top coordinates."""
        layer = self.layout.layer(8, 2)
        return [s.dbox.transformed(trans) for s in cell.shapes(layer).each()]

    # ------------------------------------------------------------------------
    # Transistor arrays
    # ------------------------------------------------------------------------

    def unit(self, x, y, collector, base, emitter, emitter_x, tower=None):
        """One npn13G2 with its terminals taken to the row's tracks or an rf tower."""
        self.place(self.npn, x, y)
        if collector is None:
            # dummy: Metal1 over C, B and E shorts the unit
            self.box(1, x - 0.975, y - 1.26, x + 0.975, y + 1.25)
        else:
            track = y + COLLECTOR_TRACK[collector]
            # Via1 lands on the cell's own Metal1, since a pad would crowd the emitter
            self.box(0, x - 0.095, y + 1.035, x + 0.095, y + 1.225, CUT[1])
            self.vwire(2, x, y + 1.03, track + 0.2, 0.3)
            self.stack(x, track, 2, 3, pads=False)
        if base == collector and base is not None:
            # diode: Metal1 strap from base to collector, clear of the emitter
            self.box(1, x + 0.6, y - 1.26, x + 0.9, y + 1.25)
        elif tower is not None:
            self.draw_tower(tower)
        elif base is not None:
            track = y + BASE_TRACK[base]
            self.box(0, x - 0.095, y - 1.235, x + 0.095, y - 1.045, CUT[1])
            self.vwire(2, x, track - 0.2, y - 1.04, 0.3)
            self.stack(x, track, 2, 3, pads=False)
        self.stack(x + emitter_x, y, 2, 4)

    def pair_array(self):
        rows = pair_units()
        nets = {"A": ("x_sq", "rf_p", "e_sq"), "B": ("x_sq", "rf_n", "e_sq"),
                "R": ("x_ref", "ref_b", "e_ref"), "D": ("iref", "iref", "e_r"),
                "X": (None, None, "gnd")}
        offset = {"e_sq": 0.0, "e_ref": -0.55, "e_r": 0.55, "gnd": 0.0}
        left = PAIR_X0 - 3.35
        used = {}
        for r, row in enumerate(rows):
            y = PAIR_Y0 + r * PITCH_Y
            for c, kind in enumerate(row):
                x = PAIR_X0 + c * PITCH_X
                collector, base, emitter = nets[kind]
                tower = rf_tower(base, r, c) if base in RF_NETS else None
                self.unit(x, y, collector, base, emitter, offset[emitter], tower)
                if collector:
                    used.setdefault((collector, y + COLLECTOR_TRACK[collector]), []).append(x)
                if base and kind != "D" and not tower:
                    used.setdefault((base, y + BASE_TRACK[base]), []).append(x)
                used.setdefault((emitter, c), []).append(y)
            if "X" in row:
                self.hwire(3, left, TRUNK_X["dummy"] + 0.3, y, 0.6)
                self.stack(TRUNK_X["dummy"], y, 3, 4)

        # row tracks to their trunks
        spans = {}
        for (net, where), spots in used.items():
            if net in TRUNK_X:
                trunk = TRUNK_X[net]
                xs = spots + [trunk]
                self.hwire(3, min(xs) - 0.2, max(xs) + 0.2, where, 0.3)
                self.stack(trunk, where, 3, 4)
                spans.setdefault(net, []).append(where)
        for net, ys in spans.items():
            self.vwire(4, TRUNK_X[net], min(ys) - 0.25, max(ys) + 0.25, 0.5)

        # ref_b trunk and run mirrored above the array, so the two rf feeds see them alike
        mirror = 2 * CENTRE_Y - REF_B_Y
        self.vwire(4, TRUNK_X["ref_b"], mirror, PAIR_Y0 + 4 * PITCH_Y + BASE_TRACK["ref_b"], 0.5)
        self.hwire(3, RB_X + 1.3 - 0.15, TRUNK_X["ref_b"] + 0.2, mirror, 0.3)
        self.stack(TRUNK_X["ref_b"], mirror, 3, 4)

        # rf spines and bars, TopMetal1
        for net, gap, box in rf_spines():
            self.box(6, *box)
        for net, box in rf_bars().items():
            self.box(6, *box)
            self.label(6, net, *rf_entry(net))

        # emitter lines, Metal4, and their Metal5 buses
        for (net, c), ys in used.items():
            if net not in BUS_WIDTH:
                continue
            x = PAIR_X0 + c * PITCH_X + offset[net]
            width = 1.0 if net == "e_sq" else 0.5
            ys = ys + [BUS_Y[net]]
            self.vwire(4, x, min(ys) - 0.8, max(ys) + 0.8, width)
            if net != "e_sq":
                box = join_box(x, BUS_Y[net], 1 if offset[net] > 0 else -1)
                self.box(4, *box)
                self.box(5, *box)
                for cx, cy in cuts(box, "via"):
                    self.box(0, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, CUT[4])
        for net in ("e_ref", "e_r"):
            self.hwire(5, bus_left(net), rt_terminal_x(net) + 0.3, BUS_Y[net], BUS_WIDTH[net])

        # The e_sq bus runs on Metal4 under the rf spines, a level farther from
        # them than Metal5, and climbs to Metal5 past the last pair column.
        y, width = BUS_Y["e_sq"], BUS_WIDTH["e_sq"]
        climb = climb_box()
        self.hwire(4, bus_left("e_sq"), climb[2], y, width)
        self.hwire(5, climb[0], rt_terminal_x("e_sq") + 0.3, y, width)
        for cx, cy in cuts(climb, "via"):
            self.box(0, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, CUT[4])
        self.vwire(4, TRUNK_X["dummy"], PAIR_Y0 - 0.3, PAIR_Y0 + 5 * PITCH_Y + 0.3, 0.5)
        self.stack(TRUNK_X["dummy"], PAIR_Y0, 4, 5)
        self.hwire(5, TRUNK_X["dummy"] - 0.3, GROUND_X + 1.0, PAIR_Y0, 0.6)

    def draw_tower(self, tower):
        """An rf base's metals and via arrays up to TopMetal1."""
        for metal, boxes in tower["metal"].items():
            for box in boxes:
                self.box(metal, *box)
        for level, centres in tower["cuts"].items():
            half = CUT_RULE["top" if level == 5 else "via"][0] / 2
            for x, y in centres:
                self.box(0, x - half, y - half, x + half, y + half, CUT[level])

    def tia_array(self):
        rows = tia_units()
        nets = {"5": ("tia_p", "x_sq"), "6": ("tia_n", "x_ref"), "X": (None, None)}
        used = {}
        for r, row in enumerate(rows):
            y = TIA_Y0 + r * PITCH_Y
            for c, kind in enumerate(row):
                x = TIA_X0 + c * PITCH_X
                collector, base = nets[kind]
                self.unit(x, y, collector, base, "gnd", 0.0)
                if collector:
                    used.setdefault((collector, y + COLLECTOR_TRACK[collector]), []).append(x)
                    used.setdefault((base, y + BASE_TRACK[base]), []).append(x)
        for (net, where), spots in used.items():
            xs = spots + [TRUNK_X[net]]
            self.hwire(3, min(xs) - 0.2, max(xs) + 0.2, where, 0.3)
            self.stack(TRUNK_X[net], where, 3, 4)

        # Q5 emitters to the ground bar, apart from the R_t return
        top = TIA_Y0 + PITCH_Y + 4.5
        for c in range(len(rows[0])):
            x = TIA_X0 + c * PITCH_X
            self.vwire(4, x, TIA_Y0 - 0.8, top + 0.3, 1.0)
            self.stack(x, top, 4, 5)
        self.hwire(5, TIA_X0 - 0.5, GND_BAR_X + 1.0, top, 1.0)

    # ------------------------------------------------------------------------
    # Passive rows
    # ------------------------------------------------------------------------

    def resistor_row(self, name, size, x0, y0, pitch, units, below, above):
        """Vertical rppd units; each unit's (bottom, top) net goes to a Metal2 track."""
        cell = self.pcell(name, size)
        spans = {}
        for i, (bottom, top) in enumerate(units):
            x = x0 + i * pitch
            trans = self.place(cell, x, y0)
            low, high = sorted(self.pins(cell, trans), key=lambda b: b.bottom)
            centre = x + unit_width(size) / 2
            for net, pin, tracks in ((bottom, low, below), (top, high, above)):
                if net is None:
                    continue
                track = tracks[net]
                self.vwire(1, centre, min(track - 0.2, pin.bottom), max(track + 0.2, pin.top), 0.4)
                self.stack(centre, track, 1, 2)
                spans.setdefault((net, track), []).append(centre)
        return spans

    def tracks(self, spans, ends=None):
        ends = ends or {}
        for (net, y), xs in spans.items():
            xs = xs + ends.get(net, [])
            self.hwire(2, min(xs) - 0.2, max(xs) + 0.2, y, 0.3)

    def bias_column(self):
        """Replica R_B series beside the array, rf R_B pairs beyond the bars, and Rbias beside C_B."""
        rppd = self.pcell("rppd", RB_UNIT)
        pitch, y0 = 3.0, 11.5
        vbias_x, ref_m_x, ref_b_x = VBIAS_X, RB_X - 8.0, RB_X + 1.3
        half = unit_width(RB_UNIT) / 2
        units = [(y0, "ref_m", "ref_b"), (y0 + pitch, "ref_m", "vbias")]
        ends = {"vbias": [], "ref_m": []}
        for origin, left_net, right_net in units:
            trans = self.place(rppd, RB_X, origin, 90)
            left, right = sorted(self.pins(rppd, trans), key=lambda b: b.left)
            y = left.center().y

            # left ends to the vbias and ref_m lines, Metal2
            line = vbias_x if left_net == "vbias" else ref_m_x
            self.hwire(1, line - 0.2, left.right, y, 0.4)
            self.stack(line, y, 1, 2)
            ends[left_net].append(y)

            # right ends: ref_b down to Metal3, vbias back over the unit
            x = right.center().x
            if right_net == "ref_b":
                self.hwire(1, right.left, ref_b_x + 0.2, y, 0.4)
                self.stack(ref_b_x, y, 1, 3)
                self.vwire(3, ref_b_x, REF_B_Y - 0.15, y, 0.3)
                self.hwire(3, ref_b_x - 0.15, TRUNK_X["ref_b"] + 0.2, REF_B_Y, 0.3)
                self.stack(TRUNK_X["ref_b"], REF_B_Y, 3, 4)
                self.vwire(4, TRUNK_X["ref_b"], REF_B_Y - 0.25, PAIR_Y0 + PITCH_Y + BASE_TRACK["ref_b"], 0.5)
            else:
                self.box(0, x - 0.095, y - 0.095, x + 0.095, y + 0.095, CUT[1])
                self.hwire(2, vbias_x, x + 0.15, y, 0.3)
                ends["vbias"].append(y)

        # each input's R_B pair beyond its bar, its rf ends under the entry
        offset = sorted(self.pins(rppd, self.db.DCplxTrans(1.0, 90, False, 0, 0)), key=lambda b: b.left)[1].center().x
        for net in RF_NETS:
            entry = rf_entry(net)[0]
            edge, outward = (RF_BAR[net][0], -1) if net == "rf_p" else (RF_BAR[net][1], 1)
            tap = edge + outward * RB_TAP
            pins = []
            for origin in (tap - pitch / 2 - half, tap + pitch / 2 - half):
                trans = self.place(rppd, entry - offset, origin, 90)
                left, right = sorted(self.pins(rppd, trans), key=lambda b: b.left)
                y = left.center().y
                self.hwire(1, vbias_x - 0.2, left.right, y, 0.4)
                self.stack(vbias_x, y, 1, 2)
                ends["vbias"].append(y)
                pins.append(right)
            self.box(1, pins[0].left, min(p.bottom for p in pins), pins[0].right, max(p.top for p in pins))
            self.stack(entry, tap, 1, 6)
            self.vwire(6, entry, min(tap, edge), max(tap, edge), TM1_SPACE)
        self.vwire(2, ref_m_x, min(ends["ref_m"]) - 0.2, max(ends["ref_m"]) + 0.2, 0.3)

        # vbias on Metal2 left of the array and below it, up to TopMetal1 at the
        # C_B top plate. TopMetal1 there would run along the rf_p bar and couple
        # to rf_p alone.
        plate_x = CB_ORIGIN[0] + 7.78
        self.vwire(2, vbias_x, VBIAS_Y - 0.5, max(ends["vbias"]) + 0.2, 0.3)
        self.hwire(2, vbias_x - 0.15, plate_x + 0.2, VBIAS_Y, 1.0)
        self.stack(plate_x, VBIAS_Y, 2, 6)
        self.vwire(6, plate_x, VBIAS_Y - 0.82, CB_ORIGIN[1] + 1.5, 1.64)

        # Rbias between iref and C_B
        spans = self.resistor_row("rppd", RBIAS_UNIT, 58.6, 44.0, 3.6, [("vbias", "iref")],
                                  {"vbias": 42.9}, {"iref": 47.0})
        self.tracks(spans, {"iref": [TRUNK_X["iref"]]})
        self.stack(TRUNK_X["iref"], 47.0, 2, 4)
        self.vwire(4, TRUNK_X["iref"], PAIR_Y0 + PITCH_Y + COLLECTOR_TRACK["iref"], 47.25, 0.5)
        self.stack(59.6, 42.9, 2, 6)
        self.box(6, 58.78, 40.5, CB_ORIGIN[0] + 2.6, 43.72)

    def tia_rows(self):
        below = {"tia_p": 70.0, "rc2_m": 69.4}
        above = {"vcc": VCC_Y, "tia_n": 75.1}
        main, series = ("tia_p", "vcc"), [("rc2_m", "vcc"), ("rc2_m", "tia_n")]
        units = [main if k == "C" else series.pop(0) for k in RC_ROW.split()]
        spans = self.resistor_row("rppd", RC_UNIT, 66.0, 71.0, 5.6, units, below, above)
        self.tracks(spans, {"tia_p": [TRUNK_X["tia_p"]], "tia_n": [TRUNK_X["tia_n"]], "vcc": [60.0]})
        for net, y in (("tia_p", 70.0), ("tia_n", 75.1)):
            self.stack(TRUNK_X[net], y, 2, 4)
            self.vwire(4, TRUNK_X[net], TIA_Y0 + COLLECTOR_TRACK[net] - 0.25, y + 0.25, 0.5)
            self.label(4, net, TRUNK_X[net], y)
        self.label(2, "vcc", 60.2, VCC_Y)

        # Rf row; its upper tracks and the Cf row above follow the unit length
        rf_y0 = 80.0
        rf_top = rf_y0 + unit_length(RF_UNIT) + 1.1
        below = {"x_sq": 78.9, "x_ref": 78.3, "fb_n": 77.7}
        above = {"fb_p": rf_top, "rf2_m": rf_top + 0.6}
        main, series = ("x_sq", "fb_p"), [("fb_n", "rf2_m"), ("x_ref", "rf2_m")]
        units = [main if k == "F" else series.pop(0) for k in RF_ROW.split()]
        spans = self.resistor_row("rppd", RF_UNIT, 66.0, rf_y0, 3.6, units, below, above)
        fb_x = 90.0
        self.tracks(spans, {"x_sq": [TRUNK_X["x_sq"]], "x_ref": [TRUNK_X["x_ref"]],
                            "fb_n": [fb_x], "fb_p": [63.0]})
        for net in ("x_sq", "x_ref"):
            self.stack(TRUNK_X[net], below[net], 2, 4)

        # Cf row, top plates on TopMetal1, bottom plates on Metal5, replica last
        cap = self.pcell("cmim", CF_UNIT)
        y0, plate = rf_top + 5.0, unit_width(CF_UNIT)
        kinds = CF_ROW.split()
        centres = [66.0 + 4.6 * i + plate / 2 for i in range(len(kinds))]
        last_main = max(x for x, kind in zip(centres, kinds) if kind == "M")
        fb_p_y, x_sq_y, x_ref_y = y0 + 5.32, y0 - 1.5, y0 - 3.5

        # The PCell's own TopMetal1 on a small plate is narrower than the
        # layer's least width, so every top plate lead covers it whole.
        plate_y = y0 + plate / 2
        for x, kind in zip(centres, kinds):
            self.place(cap, x - plate / 2, y0)
            if kind == "M":
                self.vwire(6, x, plate_y - 0.82, fb_p_y + 0.82, 1.64)
                self.vwire(5, x, x_sq_y - 0.3, y0, 1.0)
            else:
                self.hwire(6, x - 0.82, fb_x + 0.82, plate_y, 1.64)
                self.vwire(5, x, x_ref_y - 0.3, y0, 1.0)
                self.hwire(5, TRUNK_X["x_ref"] - 0.3, x + 0.5, x_ref_y, 0.6)
        self.hwire(6, 62.18, last_main + 0.82, fb_p_y, 1.64)
        self.hwire(5, TRUNK_X["x_sq"] - 0.3, last_main + 0.5, x_sq_y, 0.6)

        # feedback nodes and the x_sq / x_ref trunks up to the TIA rows
        self.stack(fb_x, plate_y, 4, 6)
        self.vwire(4, fb_x, below["fb_n"] - 0.25, plate_y + 0.25, 0.5)
        self.stack(fb_x, below["fb_n"], 2, 4)
        self.stack(63.0, above["fb_p"], 2, 4)
        self.vwire(4, 63.0, above["fb_p"] - 0.25, fb_p_y + 0.25, 0.5)
        self.stack(63.0, fb_p_y, 4, 6)
        for net, y in (("x_sq", x_sq_y), ("x_ref", x_ref_y)):
            self.vwire(4, TRUNK_X[net], PAIR_Y0 + PITCH_Y + COLLECTOR_TRACK[net] - 0.25, y + 0.25, 0.5)
            self.stack(TRUNK_X[net], y, 4, 5)
            self.label(4, net, TRUNK_X[net], 50.0)
        self.label(6, "fb_p", 63.0, fb_p_y)
        self.label(4, "fb_n", fb_x, 85.0)
        self.label(4, "iref", TRUNK_X["iref"], 30.0)

    # ------------------------------------------------------------------------
    # R_t, C_B and the local ground
    # ------------------------------------------------------------------------

    def ground(self):
        rsil = self.pcell("rsil", RT_UNIT)
        for net in BUS_WIDTH:
            y = BUS_Y[net]
            rows = [y - 1.0, y + 1.0] if net == "e_sq" else [y]
            count = RT_SERIES[net]
            ends = []
            for row in rows:
                for k in range(count):
                    # rotated so the current runs along x, away from the array
                    x = rt_terminal_x(net) + RT_LENGTH + RT_CONTACT + k * RT_PITCH
                    trans = self.place(rsil, x, row - unit_width(RT_UNIT) / 2, 90)
                    ends.append(sorted(self.pins(rsil, trans), key=lambda b: b.left))
            for k in range(count - 1):
                self.box(1, ends[k][1].left, ends[k][1].bottom, ends[k + 1][0].right, ends[k + 1][0].top)
            first, last = [e[0] for e in ends[::count]], [e[1] for e in ends[count - 1::count]]
            for pins, outward in ((first, -1), (last, 1)):
                x = pins[0].center().x
                self.box(1, pins[0].left, min(p.bottom for p in pins), pins[0].right, max(p.top for p in pins))
                pad = terminal_box(net, x, y, outward)
                for metal in range(1, 6):
                    self.box(metal, *pad)
                for level in range(1, 5):
                    for cx, cy in cuts(pad, "via"):
                        self.box(0, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, CUT[level])
            self.hwire(5, last[0].center().x - 0.3, GROUND_X + 1.0, y, BUS_WIDTH[net])
            if net != "e_r":
                self.label(5, net, REPLICA_X + 3.0, y)

        # local ground bar on the C_B plate
        self.box(5, GROUND_X, PAIR_Y0 - 0.3, GROUND_X + 1.2, max(BUS_Y.values()) + 2.0)
        self.place(self.pcell("cmim", CB_UNIT), *CB_ORIGIN)
        self.hwire(5, CB_ORIGIN[0] + unit_width(CB_UNIT), GND_BAR_X + 1.0, PAIR_Y0, 1.0)

        # ground bar, substrate tie and the Q5 strap
        top = TIA_Y0 + PITCH_Y + 4.5
        self.box(5, GND_BAR_X, 3.5, GND_BAR_X + 2.0, top + 0.5)
        self.place(self.pcell("ptap1"), GND_BAR_X + 0.61, 3.61)
        self.stack(GND_BAR_X + 1.0, 4.0, 1, 5)
        self.label(5, "gnd", GND_BAR_X + 1.0, 30.0)

    # ------------------------------------------------------------------------
    # DC feed block
    # ------------------------------------------------------------------------

    def feed_pins(self, cell):
        """Label points of the feed cell, by net, in core coordinates."""
        pins = {}
        for metal in LABEL:
            for shape in cell.shapes(self.layout.layer(*LABEL[metal])).each():
                if shape.is_text():
                    pins[shape.text_string] = (shape.text_dpos.x + FEED_ORIGIN[0], shape.text_dpos.y + FEED_ORIGIN[1])
        return pins

    def feed_block(self):
        cell = feed.draw(self.layout)
        self.place(cell, *FEED_ORIGIN)
        pins = self.feed_pins(cell)
        end = FEED_ORIGIN[0] + feed.TRACK_END

        # x_sq and x_ref tracks on to their trunks, one via each
        for net in ("x_sq", "x_ref"):
            y = pins[net][1]
            self.hwire(3, end - 0.2, TRUNK_X[net] + 0.2, y, 0.4)
            self.stack(TRUNK_X[net], y, 3, 4)

        # vbias from the Metal2 line left of the array
        x, y = pins["vbias"]
        self.vwire(2, VBIAS_X, PAIR_Y0 + 5 * PITCH_Y, y + 0.15, 0.3)
        self.hwire(2, VBIAS_X - 0.15, x + 0.2, y, 0.3)
        self.stack(x, y, 2, 3)

        # vcc down Metal4 to the Rc row's vcc track
        y = pins["vcc"][1]
        self.hwire(2, end - 0.5, VCC_X + 0.5, y, 0.6)
        self.stack(VCC_X, y, 2, 4)
        self.vwire(4, VCC_X, VCC_Y - 0.5, y + 0.5, 1.0)
        self.stack(VCC_X, VCC_Y, 2, 4)

        # gnd through via arrays to its strap, then down onto the C_B plate
        y = pins["gnd"][1]
        x, run, width = GND_STRAP
        pad = (x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.hwire(2, end - 0.5, pad[2], y, 1.2)
        for metal in (2, 3, 4, 5):
            self.box(metal, *pad)
        for level in (2, 3, 4):
            for cx, cy in cuts(pad, "via"):
                self.box(0, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, CUT[level])
        plate = CB_ORIGIN[0] + width / 2
        self.vwire(5, x, run - width / 2, pad[3], width)
        self.hwire(5, pad[0], plate + width / 2, run, width)
        self.vwire(5, plate, CB_ORIGIN[1] + unit_length(CB_UNIT) - 0.5, run + width / 2, width)

    def write(self):
        self.pair_array()
        self.tia_array()
        self.bias_column()
        self.tia_rows()
        self.ground()
        self.feed_block()
        OUT.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(OUT))


def main():
    parser = argparse.ArgumentParser(description="Draw the core, or read its rf wiring from an extraction.")
    parser.add_argument("--extracted", metavar="SPICE", help="extracted core netlist to read instead of drawing")
    args = parser.parse_args()

    ohms = rf_resistance()
    if args.extracted:
        try:
            table = rf_feed.wiring_capacitance(args.extracted)
        except ValueError as error:
            sys.exit(f"core.py: {error}")
        print(f"rf wiring of {args.extracted}, fF, and computed series resistance, ohm")
        print("\n".join(rf_feed.report(table, ohms)))
        return

    Core().write()
    print(f"wrote {OUT.relative_to(ROOT)}")
    for net, squares in bus_squares().items():
        print(f"bus_squares_{net} = {squares:.2f}")
    for net, squares in return_squares().items():
        print(f"return_squares_{net} = {squares:.2f}")
    for net, ohm in ohms.items():
        print(f"rf_r_eff_ohm_{net} = {ohm:.3f}")
    for net, ohm in join_ohms().items():
        print(f"join_ohm_{net} = {ohm:.3f}")
    for net, ohm in terminal_ohms().items():
        print(f"terminal_ohm_{net} = {ohm:.3f}")


if __name__ == "__main__":
    main()
