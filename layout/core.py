# ==============================================================================
# core.py  Draws the drawn core cells of tanrx5 from the kit's PCells
# ==============================================================================
#
# Run with the kit's Python:  $PYTHON_EXE layout/core.py [CELL ...]
# Each cell's module (layout/lna.py, bank.py, mixer.py) draws it with the
# helpers below, and the cell is written to build/layout/CELL.gds.

import atexit
import importlib
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes each preprocessed module to a fixed name in the
# temporary folder and removes it after loading, so two drawings started
# together race on those files. Each drawing loads the library in a folder of
# its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="tanrx5-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
CELLS = ["lna", "bank", "mixer"]

# ---- layers (GDS layer, datatype) ----------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One layout with the kit's PCells, shared by every cell's module."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"

    def device(self, name, **params):
        """A kit PCell variant; parameters are given as the kit writes them ('2u')."""
        cell = self.layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {name}")
        return cell

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        return parent.insert(db.CellInstArray(child.cell_index(), trans))

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer(layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via_stack(self, bottom, top, columns=2, rows=2):
        return self.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    def write(self, cell, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        self.layout.write(str(path), options)


class Mirror:
    """Draws a shape on the p side and its mirror image on the n side."""

    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.cell = cell

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(2, True, 0, 0) * trans))

    def single(self, child, x, y, rotation=0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, um(x), um(y))))

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(self.cell, layer, x1, y1, x2, y2)
        self.drawing.rect(self.cell, layer, -x1, y1, -x2, y2)

    def one(self, layer, x1, y1, x2, y2):
        self.drawing.rect(self.cell, layer, x1, y1, x2, y2)

    def label(self, layer, names, x, y):
        self.drawing.label(self.cell, layer, names[0], x, y)
        self.drawing.label(self.cell, layer, names[1], -x, y)


def main(argv):
    names = argv or CELLS
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"core.py: no cell {name}; cells are {', '.join(CELLS)}")
        drawing = Drawing()
        module = importlib.import_module(name)
        cell = module.draw(drawing)
        drawing.write(cell, OUT / f"{name}.gds")
        print(f"{name}: {OUT / (name + '.gds')}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main(sys.argv[1:])
