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

RB_UNIT    = ("2u", "5.9u")     # R_B, rppd w, l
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

# The rf inputs keep off the rows' Metal3 tracks. In the gap between the two
# pair columns on each side, each input has a Metal4 spine joining its four
# bases there, and the e_sq lines of those columns move out of the gap. The
# spines join on a Metal5 feed from the left edge, midway between the
# emitter buses, rf_p below e_sq and rf_n above. rf_p holds the outer spines.
# The feeds change sides between the replica and the right pair columns, so
# each runs about as far along e_ref as along e_r; rf_n steps under rf_p there.
RB_X       = 4.5            # R_B column, right next to the feeds' entry
RF_ENTRY_X = RB_X - 9.0
RF_WIDTH   = {"spine": 0.2, "feed": 0.2, "stub": 0.2}
RF_SPINE   = 1.8            # each spine's offset from the middle of its gap
RF_FEED_Y  = {"rf_p": CENTRE_Y - (BUS_WIDTH["e_sq"] / 2 + PITCH_Y - BUS_WIDTH["e_ref"] / 2) / 2}
RF_FEED_Y["rf_n"] = 2 * CENTRE_Y - RF_FEED_Y["rf_p"]
CROSS_X    = PAIR_X0 + 3.5 * PITCH_X
CROSS_STEP = 1.6
ESQ_SHIFT  = 0.5            # e_sq line offset away from the rf gap
STUB_DROP  = 1.7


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


def spine_x(net, column):
    """x of the Metal4 spine that takes an rf input's bases in a column."""
    gap = PAIR_X0 + (column // 2 * 2 + 0.5) * PITCH_X
    side = -1 if (net == "rf_p") == (column < 3) else 1
    return gap + side * RF_SPINE


def emitter_x(offset, net, column):
    """Emitter line offset in a column, e_sq kept out of the rf gaps."""
    if net != "e_sq":
        return offset[net]
    return offset[net] + (ESQ_SHIFT if column % 2 else -ESQ_SHIFT)


def rf_stub(net, row, column):
    """Spine x and stub height for an rf unit's base.

    Where the stubs of both inputs cross the gap in one row, one of them
    drops below the other. The dropping input alternates by row and side,
    so each input has one stub under the e_sq bus.
    """
    spine = spine_x(net, column)
    level = PAIR_Y0 + row * PITCH_Y + BASE_PIN
    crossing = abs(spine - PAIR_X0 - column * PITCH_X) > PITCH_X / 2
    if crossing and (net == "rf_n") == ((row % 2 == 0) == (column < 3)):
        level -= STUB_DROP
    return spine, level


def feed_y(net, x):
    """Height of an rf feed where it meets a spine at x."""
    other = {"rf_p": "rf_n", "rf_n": "rf_p"}[net]
    return RF_FEED_Y[net] if x < CROSS_X else RF_FEED_Y[other]


def feed_path(net, end):
    """Corners of an rf feed from the left edge to x end."""
    own, other = RF_FEED_Y[net], feed_y(net, CROSS_X)
    if end < CROSS_X:
        return [(RF_ENTRY_X, own), (end, own)]
    if net == "rf_p":
        return [(RF_ENTRY_X, own), (CROSS_X, own), (CROSS_X, other), (end, other)]
    left, right, low = CROSS_X - CROSS_STEP, CROSS_X + CROSS_STEP, other - 1.0
    return [(RF_ENTRY_X, own), (left, own), (left, low), (right, low), (right, other), (end, other)]


def path_length(path):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(path, path[1:]))


def rf_stubs():
    """Base position, spine x and stub height of every rf unit, by input."""
    stubs = {"rf_p": [], "rf_n": []}
    for r, row in enumerate(pair_units()):
        for c, kind in enumerate(row):
            net = {"A": "rf_p", "B": "rf_n"}.get(kind)
            if net:
                base = (PAIR_X0 + c * PITCH_X, PAIR_Y0 + r * PITCH_Y + BASE_PIN)
                stubs[net].append((base, *rf_stub(net, r, c)))
    return stubs


def rf_branch_lengths():
    """Total path, um, from each rf entry to its eight bases."""
    lengths = {}
    for net, stubs in rf_stubs().items():
        lengths[net] = sum(path_length(feed_path(net, spine)) + abs(feed_y(net, spine) - level)
                           + abs(spine - x) + y - level for (x, y), spine, level in stubs)
    return lengths


def rf_wire_lengths():
    """Drawn length, um, of each rf input's feed, spines and stubs."""
    lengths = {}
    for net, stubs in rf_stubs().items():
        spines = {}
        for (x, y), spine, level in stubs:
            spines.setdefault(spine, [feed_y(net, spine)]).append(level)
        lengths[net] = (path_length(feed_path(net, max(spines)))
                        + sum(max(ys) - min(ys) for ys in spines.values())
                        + sum(abs(spine - x) + y - level for (x, y), spine, level in stubs))
    return lengths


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

    def unit(self, x, y, collector, base, emitter, emitter_x, stub=None):
        """One npn13G2 with its terminals taken to the row's tracks or an rf spine."""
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
        elif stub is not None:
            # the stub runs on Metal3, since on Metal2 it would lie along the emitter pin
            spine, level = stub
            self.box(0, x - 0.095, y - 1.235, x + 0.095, y - 1.045, CUT[1])
            self.vwire(2, x, min(level - 0.2, y - 1.54), y - 1.04, 0.3)
            self.stack(x, level, 2, 3, pads=False)
            self.hwire(3, min(x, spine) - 0.15, max(x, spine) + 0.15, level, RF_WIDTH["stub"])
            self.stack(spine, level, 3, 4)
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
        used, spines = {}, {}
        for r, row in enumerate(rows):
            y = PAIR_Y0 + r * PITCH_Y
            for c, kind in enumerate(row):
                x = PAIR_X0 + c * PITCH_X
                collector, base, emitter = nets[kind]
                stub = rf_stub(base, r, c) if base in RF_FEED_Y else None
                self.unit(x, y, collector, base, emitter, emitter_x(offset, emitter, c), stub)
                if collector:
                    used.setdefault((collector, y + COLLECTOR_TRACK[collector]), []).append(x)
                if stub:
                    spines.setdefault((base, stub[0]), []).append(stub[1])
                elif base and kind != "D":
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

        # rf spines, Metal4, and their Metal5 feeds from the left edge
        ends = {}
        for (net, x), ys in spines.items():
            ys = ys + [feed_y(net, x)]
            self.vwire(4, x, min(ys) - 0.1, max(ys) + 0.1, RF_WIDTH["spine"])
            self.stack(x, feed_y(net, x), 4, 5)
            ends[net] = max(ends.get(net, x), x)
        for net, x in ends.items():
            self.feed(feed_path(net, x + 0.2))
            self.label(5, net, RF_ENTRY_X + 0.5, RF_FEED_Y[net])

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

    def feed(self, path):
        """An rf feed, Metal5 along the feed heights and Metal4 elsewhere."""
        heights = set(RF_FEED_Y.values())
        width = RF_WIDTH["feed"]
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            if y1 == y2 and y1 in heights:
                self.hwire(5, x1, x2, y1, width)
            elif y1 == y2:
                self.hwire(4, x1 - width / 2, x2 + width / 2, y1, width)
            else:
                self.vwire(4, x1, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width)
        for (x1, y1), (x2, y2), (x3, y3) in zip(path, path[1:], path[2:]):
            if y2 in heights and (x1 == x2) != (x2 == x3):
                self.stack(x2, y2, 4, 5)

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
        for net, feed in RF_FEED_Y.items():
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
            if right_net in RF_FEED_Y:
                rf_pins.setdefault(right_net, []).append(right)
            elif right_net == "ref_b":
                self.hwire(1, right.left, ref_b_x + 0.2, y, 0.4)
                self.stack(ref_b_x, y, 1, 3)
                self.vwire(3, ref_b_x, 4.85, y, 0.3)
                self.hwire(3, ref_b_x - 0.15, TRUNK_X["ref_b"] + 0.2, 5.0, 0.3)
                self.stack(TRUNK_X["ref_b"], 5.0, 3, 4)
                self.vwire(4, TRUNK_X["ref_b"], 4.75, PAIR_Y0 + PITCH_Y + BASE_TRACK["ref_b"], 0.5)
            else:
                self.box(0, x - 0.095, y - 0.095, x + 0.095, y + 0.095, CUT[1])
                self.hwire(2, vbias_x, x + 0.15, y, 0.3)
                ends["vbias"].append(y)
        self.vwire(2, ref_m_x, min(ends["ref_m"]) - 0.2, max(ends["ref_m"]) + 0.2, 0.3)
        self.vwire(2, vbias_x, y0 - 1.7, max(ends["vbias"]) + 0.2, 0.3)

        # each R_B pair strapped on Metal1 and taken up to its feed
        for net, pins in rf_pins.items():
            self.box(1, pins[0].left, min(p.bottom for p in pins), pins[0].right, max(p.top for p in pins))
            self.stack(pins[0].center().x, RF_FEED_Y[net], 1, 5)

        # vbias on TopMetal1 below the pair array to the C_B top plate
        plate_x = CB_ORIGIN[0] + 7.78
        self.stack(vbias_x, y0 - 1.5, 2, 6)
        self.vwire(6, vbias_x, 0.68, y0 - 0.68, 1.64)
        self.hwire(6, vbias_x - 0.82, plate_x + 0.82, 1.5, 1.64)
        self.vwire(6, plate_x, 0.68, CB_ORIGIN[1] + 1.5, 1.64)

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
    for net, length in rf_branch_lengths().items():
        print(f"rf_branch_um_{net} = {length:.1f}")
    for net, length in rf_wire_lengths().items():
        print(f"rf_wire_um_{net} = {length:.1f}")


if __name__ == "__main__":
    main()
