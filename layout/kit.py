# ----------------------------------------------------------------------------
# kit.py  kit cells and drawing primitives for the layout scripts
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}


class Drawing:
    """One cell drawn from the kit's npn13G2 cell and its PCells."""

    def __init__(self, layout, name):
        import klayout.db as db
        self.db = db
        self.layout = layout
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.load_kit()

    def load_kit(self):
        db = self.db
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        python = kit / "libs.tech" / "klayout" / "python"
        sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.library = db.Library.library_by_name("SG13_dev")

        # one npn13G2 cell a layout, shared by every block drawn into it
        self.npn = self.layout.cell("npn13G2")
        if self.npn is None:
            cells = db.Layout()
            cells.read(str(kit / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
            self.npn = self.layout.create_cell("npn13G2")
            self.npn.copy_tree(cells.cell("npn13G2"))

    def pcell(self, name, params=None):
        """A PCell variant, from a parameter dictionary or a (w, l) pair."""
        if isinstance(params, tuple):
            params = {"w": params[0], "l": params[1]}
        declaration = self.library.layout().pcell_declaration(name)
        return self.layout.cell(self.layout.add_pcell_variant(self.library, declaration.id(), params or {}))

    def place(self, cell, x, y, rotation=0):
        trans = self.db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def box(self, metal, x1, y1, x2, y2, layer=None):
        """A box on a metal by number, or on any layer given as a pair."""
        layer = layer or (METAL[metal] if isinstance(metal, int) else metal)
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
                self.box(CUT[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box(5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
                self.box(6, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            self.box(CUT[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for pad in (metal, metal + 1):
                if pads or low < pad < high:
                    self.box(pad, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(
            self.db.DText(text, self.db.DTrans(x, y)))
