# ----------------------------------------------------------------------------
# core.py  layout of the drawn core from kit cells
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "layout" / "core.gds"

# ----------------------------------------------------------------------------
# Unit sizes, um
# ----------------------------------------------------------------------------

RB_UNIT    = ("2u", "12.05u")     # R_B, rppd w, l
RBIAS_UNIT = ("2u", "1u")       # diode RC, rppd
RF_UNIT    = ("2u", "5.9u")     # Rf, rppd
RC_UNIT    = ("4u", "2.4u")     # Rc, rppd
RT_UNIT    = ("1u", "5.68u")    # R_t, rsil
CF_UNIT    = ("2.6u", "2.6u")   # Cf, cap_cmim
CB_UNIT    = ("36u", "36u")     # C_B, cap_cmim

# ----------------------------------------------------------------------------
# Array pictures
# ----------------------------------------------------------------------------

# A Q1, B Q2, R replica Q3/Q4, D diode Qr; a row of dummies above and below
PAIR_ARRAY = """
    A B R D B A
    B A D R A B
    B A D R A B
    A B R D B A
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
CENTRE_X = PAIR_X0 + 2.5 * PITCH_X
CENTRE_Y = PAIR_Y0 + 2.5 * PITCH_Y

# Emitter buses run on Metal5 from the array centre to the R_t column. The
# R_t strings end on one line at the ground bar, so e_sq runs one unit
# further and is widened to keep a quarter of the quarter-current buses.
RT_X       = 60.0
RT_LENGTH  = float(RT_UNIT[1][:-1])
RT_CONTACT = 0.2            # rsil contact centre beyond each end of the body
RT_PITCH   = RT_LENGTH + 1.63
RT_SERIES  = {"e_sq": 1, "e_ref": 2, "e_r": 2}
BUS_WIDTH  = {"e_sq": 6.0, "e_ref": 1.2, "e_r": 1.2}
BUS_Y      = {"e_sq": CENTRE_Y, "e_ref": CENTRE_Y - PITCH_Y, "e_r": CENTRE_Y + PITCH_Y}

# Track offsets from a unit centre, Metal3, collectors up and bases down
COLLECTOR_TRACK = {"x_sq": 1.7, "iref": 2.6, "x_ref": 3.5, "tia_p": 1.7, "tia_n": 2.6}
BASE_TRACK      = {"ref_b": -2.6, "x_sq": -1.7, "x_ref": -2.6}
BASE_PIN        = -1.14

# Metal4 trunks beside the arrays
TRUNK_X = {"ref_b": CENTRE_X, "x_sq": 54.0, "iref": 55.0, "x_ref": 56.0,
           "dummy": 57.5, "tia_p": 116.0, "tia_n": 117.0}
GND_BAR_X = 119.0

# The rf inputs climb at each base to TopMetal1 spines in the gaps between
# the pair columns, rf_p on the left half of each gap and rf_n on the right
# half, so each input has one outer and one inner spine. The e_sq lines of
# those columns move out of the gaps. rf_p's spines hang from a bar below the
# array and rf_n's from a bar above it, so neither input crosses the other on
# TopMetal1. The R_B pairs sit astride their taps.
RB_X      = 4.5             # R_B column, right next to the rf entries
VBIAS_Y   = -6.0            # vbias run below the rf_p bar, ref_b run above it
REF_B_Y   = 12.5
RF_TAP_Y  = {"rf_p": CENTRE_Y - (BUS_WIDTH["e_sq"] / 2 + PITCH_Y - BUS_WIDTH["e_ref"] / 2) / 2}
RF_TAP_Y["rf_n"] = 2 * CENTRE_Y - RF_TAP_Y["rf_p"]
ESQ_SHIFT = 0.5             # e_sq line offset away from the rf gap

# The towers hang below their bases, so rf_n's landings lie farther from its
# bar than rf_p's. rf_n's bar is widened to match the two resistances, and
# rf_p's bar a little more to match the two capacitances.
RF_ENTRY    = 6.1           # x of both climbs to the bars, clear of the R_B bodies
RF_BAR      = {"rf_p": (4.5, 11.0), "rf_n": (49.0, 55.0)}
RF_SPINE    = (1.8, 3.44)   # |x - gap centre| of a spine's edges, 3.6 um between the inputs
RF_REACH_Y  = 16.0          # |y - array centre| of a spine's free end, past the outer rows' tracks

# Input that crosses below the base line, by (right gap, row). The towers sit
# below their bases in every row, so the two inputs are not mirror images and
# this choice was set from the extracted couplings to x_sq and x_ref.
RF_UNDER = {(False, 2): "rf_p", (False, 3): "rf_p", (True, 1): "rf_n", (True, 4): "rf_p"}

RF_LOWER    = 3.49          # Metal1 to Metal3 edge
RF_METAL4   = 3.2           # Metal4 edge, 0.5 clear of the column's e_sq line
RF_METAL5   = 3.64          # Metal5 landing edge, under the spine's outer TopVia1
RF_LOW      = (-3.0, -1.5)  # tower bands from the row centre
RF_CROSS    = (-3.0, -1.7)
RF_HIGH     = (-2.5, 0.2)
RF_PATH     = (-3.7, -3.0)  # Metal1 path under a crossing, below the Metal3 tracks' reach
RF_CROSSING = -0.8          # top of the Metal1 strap over a crossing
RF_REACH    = 4.0           # Metal4 reach to a landing clear of the buses
BASE_HALF   = 0.975         # half length of the npn13G2 base strip
LANDING     = (1.46, 2.5)   # Metal5 landing height, two rows of TopVia1 at least
BUS_CLEAR   = 1.0           # landing to emitter bus, for less coupling to it
M1_SPACE    = 0.18
TM1_SPACE   = 1.64
TM1_EDGE    = 0.42          # TopMetal1 enclosure of TopVia1

# Sheet and per-cut resistance, typical, ohm: CONDUCTOR RPSQ and VIA RPV of
# the kit's parasitics file libs.tech/parasitics/itf/sg13g2_typ.itf.
SHEET_OHM = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
CUT_OHM   = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}

# Via cut size, space across, space along and metal enclosure, um. The wide
# space is V*.b1 for arrays over 3 by 3, and the enclosure covers the endcap.
CUT_RULE = {"via": (0.19, 0.22, 0.29, 0.06), "top": (0.42, 0.42, 0.42, 0.10)}


def rt_terminal_x(net):
    """x of the via stack on the left terminal of a net's R_t string."""
    return RT_X + 0.13 + (max(RT_SERIES.values()) - RT_SERIES[net]) * RT_PITCH


def rt_return_x(net):
    """x of the via stack on the right terminal of a net's R_t string."""
    return rt_terminal_x(net) + (RT_SERIES[net] - 1) * RT_PITCH + RT_LENGTH + 2 * RT_CONTACT


# local ground bar just past the R_t strings, on the C_B bottom plate
GROUND_X  = max(rt_return_x(net) for net in RT_SERIES) + 0.7
CB_ORIGIN = (GROUND_X + 1.4, 6.0)


def bus_squares():
    """Squares of each Metal5 emitter bus, array centre to R_t."""
    return {net: (rt_terminal_x(net) - CENTRE_X) / width for net, width in BUS_WIDTH.items()}


def picture(text):
    """Rows of an array picture, bottom row first."""
    return [line.split() for line in text.strip().splitlines()][::-1]


def pair_units():
    """Pair array with its dummy rows, X a shorted dummy."""
    rows = picture(PAIR_ARRAY)
    return [["X"] * len(rows[0])] + rows + [["X"] * len(rows[0])]


def tia_units():
    """Q5/Q6 array with its dummy ends."""
    return [["X"] + row + ["X"] for row in picture(TIA_ARRAY)]


def emitter_x(offset, net, column):
    """Emitter line offset in a column, e_sq kept out of the rf gaps."""
    if net != "e_sq":
        return offset[net]
    return offset[net] + (ESQ_SHIFT if column % 2 else -ESQ_SHIFT)


# ----------------------------------------------------------------------------
# rf feed geometry
# ----------------------------------------------------------------------------

def rf_gap(column):
    """Centre of the gap that takes a column's base."""
    return PAIR_X0 + (0.5 if column < 3 else 4.5) * PITCH_X


def spine_side(net):
    return -1 if net == "rf_p" else 1


def side_span(centre, side, near, far):
    """x interval from near to far off a gap centre, on one side."""
    a, b = centre + side * near, centre + side * far
    return (min(a, b), max(a, b))


def across(centre, side, own, spine):
    """x interval from own on side's opposite to spine on side."""
    return (min(centre - side * own, centre + side * spine), max(centre - side * own, centre + side * spine))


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


def metal5_blocks():
    """Metal5 of the emitter buses, grown by the landing clearance."""
    blocks = []
    for net, width in BUS_WIDTH.items():
        start = PAIR_X0 - 0.5 if net == "e_sq" else PAIR_X0 + 2 * PITCH_X - 0.85
        blocks.append((start - BUS_CLEAR, BUS_Y[net] - width / 2 - BUS_CLEAR,
                       rt_terminal_x(net) + 0.3 + BUS_CLEAR, BUS_Y[net] + width / 2 + BUS_CLEAR))
    return blocks


def free_pieces(x1, x2, low, high):
    """y intervals in low..high where Metal5 from x1 to x2 is free."""
    pieces = [(low, high)]
    for bx1, by1, bx2, by2 in metal5_blocks():
        if bx2 <= x1 or bx1 >= x2:
            continue
        pieces = [piece for a, b in pieces
                  for piece in ((a, min(b, by1)), (max(a, by2), b)) if piece[1] > piece[0]]
    return pieces


def landing_band(x1, x2, low, high):
    """Metal5 landing nearest a tower's band, clear of the emitter buses."""
    middle = (low + high) / 2
    pieces = [p for p in free_pieces(x1, x2, low - RF_REACH, high + RF_REACH) if p[1] - p[0] >= LANDING[0]]
    a, b = min(pieces, key=lambda p: max(p[0] - middle, middle - p[1], 0))
    centre = min(max(middle, a + LANDING[1] / 2), b - LANDING[1] / 2)
    return (max(a, centre - LANDING[1] / 2), min(b, centre + LANDING[1] / 2))


def topvia_band(low, high):
    """Part of a landing where a spine may take TopVia1, clear of the other input's bar."""
    floor = RF_BAR["rf_p"][1] + TM1_SPACE + TM1_EDGE - CUT_RULE["top"][3]
    ceiling = RF_BAR["rf_n"][0] - TM1_SPACE - TM1_EDGE + CUT_RULE["top"][3]
    return (max(low, floor), min(high, ceiling))


def rf_towers():
    """Metal boxes and via areas of every rf base, from the base up to TopMetal1.

    A base whose column lies on its spine's half of the gap drops to a tower
    below it. In the rows where both bases of a gap lie on the wrong half,
    the input RF_UNDER names crosses below the base line and the other above it.
    """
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
    gap = rf_gap(c)
    side = spine_side(net)
    own = 1 if x > gap else -1
    strip = (x - BASE_HALF, y + BASE_PIN - 0.12, x + BASE_HALF, y + BASE_PIN + 0.12)
    far = abs(x - gap) + BASE_HALF
    near = abs(x - gap) - BASE_HALF

    def half(edge, y1, y2):
        x1, x2 = side_span(gap, side, RF_SPINE[0], edge)
        return (x1, y1, x2, y2)

    # tower band and the Metal1 from the base strip
    if own == side:
        y1, y2 = y + RF_LOW[0], y + RF_LOW[1]
        edge = RF_LOWER
        lead = side_span(gap, side, RF_SPINE[0], far)
        m1 = [(lead[0], y1, lead[1], y2), (x - BASE_HALF, y2, x + BASE_HALF, strip[3])]
    elif RF_UNDER.get((c > 2, r)) == net:
        # crossing under the other input's tower
        y1, y2 = y + RF_CROSS[0], y + RF_CROSS[1]
        edge = RF_LOWER
        lead = across(gap, side, far, RF_LOWER)
        path = (y + RF_PATH[0], y + RF_PATH[1])
        m1 = [(lead[0], path[0], lead[1], path[1]), (x - BASE_HALF, path[1], x + BASE_HALF, strip[3]),
              half(edge, path[0], y2)]
    else:
        # crossing over the other input's Metal1 path, clear of its base strip
        y1, y2 = y + RF_HIGH[0], y + RF_HIGH[1]
        edge = near - M1_SPACE
        lead = across(gap, side, near + 0.4, RF_SPINE[0])
        m1 = [(lead[0], strip[1], lead[1], y + RF_CROSSING), half(edge, y1, y2)]
    tower = half(edge, y1, y2)

    # Via4 and TopVia1 landing under the spine
    low, top = landing_band(*side_span(gap, side, RF_SPINE[0], RF_METAL5), y1, y2)
    topvia = side_span(gap, side, RF_SPINE[0] + TM1_EDGE - CUT_RULE["top"][3],
                       RF_SPINE[1] - TM1_EDGE + CUT_RULE["top"][3])
    band = topvia_band(low, top)
    return {
        "net": net, "row": r, "column": c, "base": (x, y + BASE_PIN), "gap": gap, "side": side,
        "metal": {1: m1, 2: [tower], 3: [tower], 4: [half(RF_METAL4, min(y1, low), max(y2, top))],
                  5: [half(RF_METAL5, low, top)]},
        "cuts": {1: cuts(tower, "via"), 2: cuts(tower, "via"), 3: cuts(half(min(edge, RF_METAL4), y1, y2), "via"),
                 4: cuts(half(RF_METAL4, low, top), "via"),
                 5: cuts((topvia[0], band[0], topvia[1], band[1]), "top")},
    }


def rf_spines():
    """TopMetal1 spine of each input in each gap, as (net, box)."""
    spines = []
    for net in ("rf_p", "rf_n"):
        for column in (0, 5):
            gap = rf_gap(column)
            side = spine_side(net)
            ys = [y for t in rf_towers() if t["net"] == net and t["gap"] == gap for x, y in t["cuts"][5]]
            x1, x2 = side_span(gap, side, *RF_SPINE)
            low, high = RF_BAR[net]
            edge = CUT_RULE["top"][0] / 2 + TM1_EDGE
            reach = max(max(ys) + edge - CENTRE_Y, CENTRE_Y - min(ys) + edge, RF_REACH_Y)
            y1, y2 = (low, CENTRE_Y + reach) if net == "rf_p" else (CENTRE_Y - reach, high)
            spines.append((net, (x1, y1, x2, y2)))
    return spines


def rf_bars():
    """TopMetal1 bar of each input from its entry to past the far spines.

    Both bars run to the outermost spine edge, so rf_p's has a short dead end
    that matches rf_n's longer run.
    """
    end = max(box[2] for net, box in rf_spines())
    return {net: (RF_ENTRY - TM1_SPACE / 2, RF_BAR[net][0], end, RF_BAR[net][1]) for net in ("rf_p", "rf_n")}


# ----------------------------------------------------------------------------
# Effective series resistance
# ----------------------------------------------------------------------------

def effective_resistance(segments, stacks):
    """Sum of R share^2 over wire segments (metal, squares, share) and via
    stacks ({level: cuts}, share), with the kit's typical resistances."""
    total = 0.0
    for metal, squares, share in segments:
        if squares < 0 or not 0 < share <= 1:
            raise ValueError(f"bad segment {metal} {squares} {share}")
        total += SHEET_OHM[metal] * squares * share ** 2
    for levels, share in stacks:
        if not 0 < share <= 1 or any(count < 1 for count in levels.values()):
            raise ValueError(f"bad via stack {levels} {share}")
        total += sum(CUT_OHM[level] / count for level, count in levels.items()) * share ** 2
    return total


def centre(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def squares_between(a, b, box):
    """Squares from point a to point b across a box, x run over its height and y run over its width."""
    return abs(b[0] - a[0]) / (box[3] - box[1]) + abs(b[1] - a[1]) / (box[2] - box[0])


def rf_segments(net):
    """Wire segments and via stacks of an input, each with its share of the current."""
    towers = [t for t in rf_towers() if t["net"] == net]
    count = len(towers)
    segments, stacks = [], []

    # bar, entry to each spine
    bar = rf_bars()[net]
    spines = sorted(box for n, box in rf_spines() if n == net)
    at, beyond = bar[0], count
    for x1, y1, x2, y2 in spines:
        middle = (x1 + x2) / 2
        segments.append((6, (middle - at) / (bar[3] - bar[1]), beyond / count))
        at = middle
        beyond -= sum(1 for t in towers if x1 <= centre(t["cuts"][5])[0] <= x2)

    # spines, bar to each landing in turn
    for x1, y1, x2, y2 in spines:
        level = (bar[1] + bar[3]) / 2
        ys = sorted((centre(t["cuts"][5])[1] for t in towers if x1 <= centre(t["cuts"][5])[0] <= x2),
                    key=lambda y: abs(y - level))
        for k, y in enumerate(ys):
            segments.append((6, abs(y - level) / (x2 - x1), (len(ys) - k) / count))
            level = y

    # each base, base strip to TopVia1
    for t in towers:
        share = 1 / count
        points = {level: centre(t["cuts"][level]) for level in t["cuts"]}
        segments.append((1, squares_between(t["base"], points[1], t["metal"][1][0]), share))
        segments.append((3, squares_between(points[2], points[3], t["metal"][3][0]), share))
        segments.append((4, squares_between(points[3], points[4], t["metal"][4][0]), share))
        segments.append((5, squares_between(points[4], points[5], t["metal"][5][0]), share))
        stacks.append(({level: len(c) for level, c in t["cuts"].items()}, share))
    return segments, stacks


def rf_resistance():
    """Effective series resistance, ohm, of each rf input's feed."""
    return {net: effective_resistance(*rf_segments(net)) for net in ("rf_p", "rf_n")}


def return_squares():
    """Squares of the Metal5 return from each R_t string to the ground bar."""
    return {net: (GROUND_X - rt_return_x(net)) / width for net, width in BUS_WIDTH.items()}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}


class Core:
    def __init__(self):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.load_kit()

    def load_kit(self):
        db = self.db
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        python = kit / "libs.tech" / "klayout" / "python"
        sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.library = db.Library.library_by_name("SG13_dev")

        cells = db.Layout()
        cells.read(str(kit / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(cells.cell("npn13G2"))

    def pcell(self, name, size=None):
        params = {"w": size[0], "l": size[1]} if size else {}
        declaration = self.library.layout().pcell_declaration(name)
        return self.layout.cell(self.layout.add_pcell_variant(self.library, declaration.id(), params))

    def place(self, cell, x, y, rotation=0):
        db = self.db
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def pins(self, cell, trans):
        """Metal1 pin boxes of a placed PCell, in top coordinates."""
        layer = self.layout.layer(8, 2)
        return [s.dbox.transformed(trans) for s in cell.shapes(layer).each()]

    def box(self, metal, x1, y1, x2, y2, layer=None):
        layer = layer or METAL[metal]
        self.top.shapes(self.layout.layer(*layer)).insert(
            self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, metal, x1, x2, y, width):
        self.box(metal, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width):
        self.box(metal, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, low, high, pads=True):
        """Vias from metal low to metal high, with pads on every metal between."""
        for metal in range(low, high):
            if metal == 5:
                self.box(0, x - 0.21, y - 0.21, x + 0.21, y + 0.21, CUT[5])
                self.box(5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
                self.box(6, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            self.box(0, x - 0.095, y - 0.095, x + 0.095, y + 0.095, CUT[metal])
            for pad in (metal, metal + 1):
                if pads or low < pad < high:
                    self.box(pad, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(
            self.db.DText(text, self.db.DTrans(x, y)))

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
                tower = rf_tower(base, r, c) if base in RF_TAP_Y else None
                self.unit(x, y, collector, base, emitter, emitter_x(offset, emitter, c), tower)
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
        for net, box in rf_spines():
            self.box(6, *box)
        for net, box in rf_bars().items():
            self.box(6, *box)
            self.label(6, net, box[0] + 0.5, (box[1] + box[3]) / 2)

        # emitter lines, Metal4, and their Metal5 buses
        for (net, c), ys in used.items():
            if net not in BUS_WIDTH:
                continue
            x = PAIR_X0 + c * PITCH_X + emitter_x(offset, net, c)
            width = 1.0 if net == "e_sq" else 0.5
            ys = ys + [BUS_Y[net]]
            self.vwire(4, x, min(ys) - 0.8, max(ys) + 0.8, width)
            self.stack(x, BUS_Y[net], 4, 5)
        for net, width in BUS_WIDTH.items():
            start = PAIR_X0 - 0.5 if net == "e_sq" else PAIR_X0 + 2 * PITCH_X - 0.85
            self.hwire(5, start, rt_terminal_x(net) + 0.3, BUS_Y[net], width)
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
            centre = x + float(size[0][:-1]) / 2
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
        """R_B pairs astride the rf feeds, the replica series below, and Rbias beside C_B."""
        rppd = self.pcell("rppd", RB_UNIT)
        pitch, y0 = 3.0, 11.5
        vbias_x, ref_m_x, ref_b_x = RB_X - 7.0, RB_X - 8.0, RB_X + 1.3
        half = float(RB_UNIT[0][:-1]) / 2
        units = [(y0, "ref_m", "ref_b"), (y0 + pitch, "ref_m", "vbias")]
        for net, feed in RF_TAP_Y.items():
            units += [(feed - pitch / 2 - half, "vbias", net), (feed + pitch / 2 - half, "vbias", net)]
        ends = {"vbias": [], "ref_m": []}
        rf_pins = {}
        for origin, left_net, right_net in units:
            trans = self.place(rppd, RB_X, origin, 90)
            left, right = sorted(self.pins(rppd, trans), key=lambda b: b.left)
            y = left.center().y

            # left ends to the vbias and ref_m lines, Metal2
            line = vbias_x if left_net == "vbias" else ref_m_x
            self.hwire(1, line - 0.2, left.right, y, 0.4)
            self.stack(line, y, 1, 2)
            ends[left_net].append(y)

            # right ends: rf to its feed, ref_b down to Metal3, vbias back over the unit
            x = right.center().x
            if right_net in RF_TAP_Y:
                rf_pins.setdefault(right_net, []).append(right)
            elif right_net == "ref_b":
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
        self.vwire(2, ref_m_x, min(ends["ref_m"]) - 0.2, max(ends["ref_m"]) + 0.2, 0.3)
        self.vwire(2, vbias_x, y0 - 1.7, max(ends["vbias"]) + 0.2, 0.3)

        # each R_B pair strapped on Metal1 and taken up to its rf bar
        for net, pins in rf_pins.items():
            x = pins[0].center().x
            self.box(1, pins[0].left, min(p.bottom for p in pins), pins[0].right, max(p.top for p in pins))
            self.stack(x, RF_TAP_Y[net], 1, 6)
            entry = rf_bars()[net][0] + TM1_SPACE / 2
            bar = RF_BAR[net][1] if net == "rf_p" else RF_BAR[net][0]
            self.hwire(6, min(x, entry) - 0.82, max(x, entry) + 0.82, RF_TAP_Y[net], TM1_SPACE)
            self.vwire(6, entry, min(bar, RF_TAP_Y[net]), max(bar, RF_TAP_Y[net]), TM1_SPACE)

        # vbias on Metal2 below the pair array, up to TopMetal1 at the C_B top plate.
        # TopMetal1 there would run along the rf_p bar and couple to rf_p alone.
        plate_x = CB_ORIGIN[0] + 7.78
        self.vwire(2, vbias_x, VBIAS_Y - 0.5, y0 - 1.5, 0.3)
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
        above = {"vcc": 74.5, "tia_n": 75.1}
        main, series = ("tia_p", "vcc"), [("rc2_m", "vcc"), ("rc2_m", "tia_n")]
        units = [main if k == "C" else series.pop(0) for k in RC_ROW.split()]
        spans = self.resistor_row("rppd", RC_UNIT, 66.0, 71.0, 5.6, units, below, above)
        self.tracks(spans, {"tia_p": [TRUNK_X["tia_p"]], "tia_n": [TRUNK_X["tia_n"]], "vcc": [60.0]})
        for net, y in (("tia_p", 70.0), ("tia_n", 75.1)):
            self.stack(TRUNK_X[net], y, 2, 4)
            self.vwire(4, TRUNK_X[net], TIA_Y0 + COLLECTOR_TRACK[net] - 0.25, y + 0.25, 0.5)
            self.label(4, net, TRUNK_X[net], y)
        self.label(2, "vcc", 60.2, 74.5)

        below = {"x_sq": 78.9, "x_ref": 78.3, "fb_n": 77.7}
        above = {"fb_p": 87.0, "rf2_m": 87.6}
        main, series = ("x_sq", "fb_p"), [("fb_n", "rf2_m"), ("x_ref", "rf2_m")]
        units = [main if k == "F" else series.pop(0) for k in RF_ROW.split()]
        spans = self.resistor_row("rppd", RF_UNIT, 66.0, 80.0, 3.6, units, below, above)
        fb_x = 90.0
        self.tracks(spans, {"x_sq": [TRUNK_X["x_sq"]], "x_ref": [TRUNK_X["x_ref"]],
                            "fb_n": [fb_x], "fb_p": [63.0]})
        for net in ("x_sq", "x_ref"):
            self.stack(TRUNK_X[net], below[net], 2, 4)

        # Cf row, top plates on TopMetal1, bottom plates on Metal5
        cap = self.pcell("cmim", CF_UNIT)
        y0, plate = 92.0, float(CF_UNIT[0][:-1])
        for i, kind in enumerate(CF_ROW.split()):
            x = 66.0 + 4.6 * i
            self.place(cap, x, y0)
            middle = x + plate / 2
            if kind == "M":
                self.vwire(6, middle, y0 + 1.0, 98.14, 1.64)
                self.vwire(5, middle, 90.2, y0, 1.0)
            else:
                self.hwire(6, middle - 0.82, fb_x + 0.82, y0 + 1.3, 1.64)
                self.vwire(5, middle, 88.2, y0, 1.0)
        self.hwire(6, 62.18, 66.0 + 4.6 * 3 + plate / 2 + 0.82, 97.32, 1.64)
        self.hwire(5, TRUNK_X["x_sq"] - 0.3, 66.0 + 4.6 * 3 + plate / 2 + 0.5, 90.5, 0.6)
        self.hwire(5, TRUNK_X["x_ref"] - 0.3, 66.0 + 4.6 * 4 + plate / 2 + 0.5, 88.5, 0.6)

        # feedback nodes and the x_sq / x_ref trunks up to the TIA rows
        self.stack(fb_x, y0 + 1.3, 4, 6)
        self.vwire(4, fb_x, below["fb_n"] - 0.25, y0 + 1.3 + 0.25, 0.5)
        self.stack(fb_x, below["fb_n"], 2, 4)
        self.stack(63.0, above["fb_p"], 2, 4)
        self.vwire(4, 63.0, above["fb_p"] - 0.25, 97.32 + 0.25, 0.5)
        self.stack(63.0, 97.32, 4, 6)
        for net, y in (("x_sq", 90.5), ("x_ref", 88.5)):
            self.vwire(4, TRUNK_X[net], PAIR_Y0 + PITCH_Y + COLLECTOR_TRACK[net] - 0.25, y + 0.25, 0.5)
            self.stack(TRUNK_X[net], y, 4, 5)
            self.label(4, net, TRUNK_X[net], 50.0)
        self.label(6, "fb_p", 63.0, 97.32)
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
                    trans = self.place(rsil, x, row - 0.5, 90)
                    ends.append(sorted(self.pins(rsil, trans), key=lambda b: b.left))
            for k in range(count - 1):
                self.box(1, ends[k][1].left, ends[k][1].bottom, ends[k + 1][0].right, ends[k + 1][0].top)
            first, last = [e[0] for e in ends[::count]], [e[1] for e in ends[count - 1::count]]
            for pins in (first, last):
                x = pins[0].center().x
                self.box(1, pins[0].left, min(p.bottom for p in pins), pins[0].right, max(p.top for p in pins))
                self.stack(x, y, 1, 5)
            self.hwire(5, last[0].center().x - 0.3, GROUND_X + 1.0, y, BUS_WIDTH[net])
            if net != "e_r":
                self.label(5, net, CENTRE_X + 3.0, y)

        # local ground bar on the C_B plate
        self.box(5, GROUND_X, PAIR_Y0 - 0.3, GROUND_X + 1.2, BUS_Y["e_r"] + 0.5)
        self.place(self.pcell("cmim", CB_UNIT), *CB_ORIGIN)
        self.hwire(5, CB_ORIGIN[0] + float(CB_UNIT[0][:-1]), GND_BAR_X + 1.0, PAIR_Y0, 1.0)

        # ground bar, substrate tie and the Q5 strap
        top = TIA_Y0 + PITCH_Y + 4.5
        self.box(5, GND_BAR_X, 3.5, GND_BAR_X + 2.0, top + 0.5)
        self.place(self.pcell("ptap1"), GND_BAR_X + 0.61, 3.61)
        self.stack(GND_BAR_X + 1.0, 4.0, 1, 5)
        self.label(5, "gnd", GND_BAR_X + 1.0, 30.0)

    def write(self):
        self.pair_array()
        self.tia_array()
        self.bias_column()
        self.tia_rows()
        self.ground()
        OUT.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(OUT))


def main():
    Core().write()
    print(f"wrote {OUT.relative_to(ROOT)}")
    for net, squares in bus_squares().items():
        print(f"bus_squares_{net} = {squares:.2f}")
    for net, squares in return_squares().items():
        print(f"return_squares_{net} = {squares:.2f}")
    for net, ohm in rf_resistance().items():
        print(f"rf_r_eff_ohm_{net} = {ohm:.3f}")

if __name__ == "__main__":
    main()
