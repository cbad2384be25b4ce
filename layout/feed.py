# ----------------------------------------------------------------------------
# feed.py  layout of the mirrored DC feed block
# ----------------------------------------------------------------------------
from pathlib import Path

from kit import CUT, Drawing

ROOT = Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "layout" / "feed.gds"

# ----------------------------------------------------------------------------
# Units and placement, um
# ----------------------------------------------------------------------------

PMOS_UNIT = {"w": "12.5u", "l": "0.4u", "ng": "2"}
RS_UNIT   = ("1u", "20u")         # source resistor, rppd
RE_UNIT   = ("1u", "5.68u")       # Qf emitter, rsil (R_t unit)
CG_UNIT   = ("20u", "20u")        # gate filter, cap_cmim

# D diode, M main feed, R replica feed, all on one centroid
PMOS_ROW = "M D M D R D M D M"
DRAIN    = {"D": "gate", "M": "x_sq", "R": "x_ref"}

PITCH      = 3.6              # PMOS pitch
SOURCE_X   = (0.15, 1.71)     # source strips of a two-finger unit
DRAIN_X    = 0.93             # drain strip
FINGER_X   = (0.54, 1.32)     # gate finger centres
ACTIVE_X   = 1.86             # diffusion width of a unit
GATE_Y     = -0.40            # poly gate bar and its Metal1
SOURCE_Y   = -0.5             # Metal2 source strap, from the top of the diffusion
RES_Y      = 9.3              # source resistor origin
WELL_EDGE  = 3.0              # well and thick oxide beyond the row, with the taps inside

# x_sq and x_ref track ends, where the core joins them, clear of the well
TRACK_END = (len(PMOS_ROW.split()) - 1) * PITCH + 6.2

# Metal3 tracks
TRACK_Y = {"x_sq": -1.6, "x_ref": -2.5}
GATE_X  = -0.6                # gate riser from the Metal1 bar to its track

# Qf row, collectors to the gate track, bases to vbias, emitters on a Metal3 bar
QF_Y       = -7.0
QF_X       = (4.2, 11.6, 19.0, 26.4)
QF_TRACK   = {"gate": 2.6, "vbias": -2.6}
RE_X       = (31.3, 33.3)
GND_Y      = -12.0

# The gate filter sits over the source resistors, on Metal5 and TopMetal1
# only, so the block stays narrow enough for the free area of the core.
MIM_ORIGIN = (5.0, 8.0)

POLY, CONTACT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)


class Feed(Drawing):
    def __init__(self, layout):
        super().__init__(layout, "feed")

    def pins(self, cell, trans):
        """Metal1 pin boxes of a placed PCell, bottom first."""
        layer = self.layout.layer(8, 2)
        return sorted((s.dbox.transformed(trans) for s in cell.shapes(layer).each()), key=lambda b: b.bottom)

    # ------------------------------------------------------------------------
    # PMOS mirror
    # ------------------------------------------------------------------------

    def mirror(self):
        units = PMOS_ROW.split()
        last = (len(units) - 1) * PITCH
        height = float(PMOS_UNIT["w"][:-1]) / int(PMOS_UNIT["ng"])

        # one well and one thick-oxide region over the row and its taps
        well = (-WELL_EDGE, -1.0, last + ACTIVE_X + WELL_EDGE, height + 1.2)
        self.box(NWELL, *well)
        self.box(THICK_OXIDE, *well)

        pmos = self.pcell("pmosHV", PMOS_UNIT)
        rppd = self.pcell("rppd", {"w": RS_UNIT[0], "l": RS_UNIT[1]})
        for i, kind in enumerate(units):
            x = i * PITCH
            self.place(pmos, x, 0)

            # gate contacts under both fingers
            for finger in FINGER_X:
                self.box(CONTACT, x + finger - 0.08, GATE_Y - 0.08, x + finger + 0.08, GATE_Y + 0.08)

            # sources strapped on Metal2 and up to the unit's own resistor
            for strip in SOURCE_X:
                self.stack(x + strip, height + SOURCE_Y, 1, 2)
            self.hwire(2, x + SOURCE_X[0] - 0.2, x + SOURCE_X[1] + 0.2, height + SOURCE_Y, 0.4)
            low, high = self.pins(rppd, self.place(rppd, x + DRAIN_X - 0.5, RES_Y))
            self.vwire(2, x + DRAIN_X, height + SOURCE_Y, low.center().y, 0.4)
            self.stack(x + DRAIN_X, low.center().y, 1, 2)
            self.stack(x + DRAIN_X, high.center().y, 1, 2)
            vcc_y = high.center().y

            # drain down to the gate bar or to its track
            self.stack(x + DRAIN_X, 0.5, 1, 2)
            net = DRAIN[kind]
            if net == "gate":
                self.vwire(2, x + DRAIN_X, GATE_Y, 0.5, 0.4)
                self.stack(x + DRAIN_X, GATE_Y, 1, 2)
            else:
                self.vwire(2, x + DRAIN_X, TRACK_Y[net], 0.5, 0.4)
                self.stack(x + DRAIN_X, TRACK_Y[net], 2, 3)

        # poly gate bar below the row, its Metal1 and the riser to the gate track
        self.box(POLY, FINGER_X[0] - 0.2, GATE_Y - 0.16, last + FINGER_X[1] + 0.2, -0.18)
        self.hwire(1, GATE_X - 0.2, last + FINGER_X[1] + 0.15, GATE_Y, 0.3)
        self.stack(GATE_X, GATE_Y, 1, 6)
        self.vwire(3, GATE_X, QF_Y + QF_TRACK["gate"], GATE_Y, 0.4)

        # output tracks
        for net, y in TRACK_Y.items():
            self.hwire(3, DRAIN_X - 0.2, TRACK_END, y, 0.4)
            self.label(3, net, TRACK_END - 0.5, y)

        # vcc bar over the resistors, well taps at both ends of the row
        self.hwire(2, -WELL_EDGE, TRACK_END, vcc_y, 0.6)
        self.label(2, "vcc", 0.5 - WELL_EDGE, vcc_y)
        ntap = self.pcell("ntap1", {"w": "1u", "l": "1u"})
        for x in (-2.2, last + ACTIVE_X + 1.2):
            self.place(ntap, x, height / 2 - 0.5)
            self.stack(x + 0.5, height / 2, 1, 2)
            self.vwire(2, x + 0.5, height / 2, vcc_y, 0.4)

        # gate filter: top plate on the gate, bottom plate on vcc
        self.place(self.pcell("cmim", {"w": CG_UNIT[0], "l": CG_UNIT[1]}), *MIM_ORIGIN)
        size = float(CG_UNIT[0][:-1])
        self.box(5, MIM_ORIGIN[0] + 2.0, MIM_ORIGIN[1] + size, MIM_ORIGIN[0] + size - 2.0, vcc_y + 0.3)
        for x in (MIM_ORIGIN[0] + 4.0, MIM_ORIGIN[0] + size - 4.0):
            self.stack(x, vcc_y, 2, 5)
        # top plate from the gate riser on TopMetal1, left of the output tracks
        middle = MIM_ORIGIN[1] + size / 2
        self.vwire(6, GATE_X, GATE_Y - 0.82, middle + 1.0, 1.64)
        self.box(6, GATE_X - 0.82, middle - 1.0, MIM_ORIGIN[0] + 1.0, middle + 1.0)

    # ------------------------------------------------------------------------
    # Reference Qf and its emitter resistor
    # ------------------------------------------------------------------------

    def reference(self):
        for x in QF_X:
            self.place(self.npn, x, QF_Y)
            # Metal2 stops at the via's edge, clear of the cell's emitter pad
            for net, pin, end in (("gate", 1.13, 1.03), ("vbias", -1.14, -1.04)):
                track = QF_Y + QF_TRACK[net]
                self.box(CUT[1], x - 0.095, QF_Y + pin - 0.095, x + 0.095, QF_Y + pin + 0.095)
                self.vwire(2, x, QF_Y + end, track + (0.2 if track > QF_Y else -0.2), 0.3)
                self.box(CUT[2], x - 0.095, track - 0.095, x + 0.095, track + 0.095)
                self.box(2, x - 0.2, track - 0.2, x + 0.2, track + 0.2)
            self.stack(x, QF_Y, 2, 3)

        self.hwire(3, GATE_X - 0.2, QF_X[-1] + 0.2, QF_Y + QF_TRACK["gate"], 0.4)
        self.hwire(3, QF_X[0] - 3.0, QF_X[-1] + 0.2, QF_Y + QF_TRACK["vbias"], 0.4)
        self.label(3, "vbias", QF_X[0] - 2.5, QF_Y + QF_TRACK["vbias"])

        # two R_t units in series, joined at the top, e_f and gnd at the bottom
        rsil = self.pcell("rsil", {"w": RE_UNIT[0], "l": RE_UNIT[1]})
        y0 = QF_Y - 3.0
        ends = [self.pins(rsil, self.place(rsil, x, y0)) for x in RE_X]
        self.box(1, ends[0][1].left, ends[0][1].bottom, ends[1][1].right, ends[0][1].top)
        emitter, ground = ends[0][0].center(), ends[1][0].center()
        self.hwire(3, QF_X[0] - 0.2, emitter.x + 0.2, QF_Y, 0.4)
        self.vwire(3, emitter.x, emitter.y, QF_Y, 0.4)
        self.stack(emitter.x, emitter.y, 1, 3)
        self.stack(ground.x, ground.y, 1, 2)
        self.vwire(2, ground.x, GND_Y, ground.y, 0.4)

        # ground bar and substrate ties
        self.hwire(2, -WELL_EDGE, TRACK_END, GND_Y, 0.6)
        self.label(2, "gnd", 0.5 - WELL_EDGE, GND_Y)
        ptap = self.pcell("ptap1")
        for x in (QF_X[0] - 3.0, QF_X[-1] + 0.2):
            self.place(ptap, x, GND_Y - 0.39)
            self.stack(x + 0.39, GND_Y, 1, 2)

    def draw(self):
        self.mirror()
        self.reference()
        return self.top


def draw(layout):
    """The feed cell, drawn into a layout that the caller keeps."""
    return Feed(layout).draw()


def main():
    import klayout.db as db
    layout = db.Layout()
    cell = draw(layout)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = cell.dbbox()
    print(f"wrote {OUT.relative_to(ROOT)}")
    print(f"outline = {box.left:.2f} {box.bottom:.2f} {box.right:.2f} {box.top:.2f} "
          f"({box.width():.2f} by {box.height():.2f} um)")


if __name__ == "__main__":
    main()
