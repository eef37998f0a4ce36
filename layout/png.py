# ==============================================================================
# png.py  Small PNG views of the drawn core cells
# ==============================================================================
#
# Run with the kit's Python:  $PYTHON_EXE layout/png.py [CELL ...]

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
CELLS = ["lna", "bank", "mixer"]
PIXELS = 480


def draw(name):
    gds = ROOT / "build" / "layout" / f"{name}.gds"
    if not gds.is_file():
        raise SystemExit(f"png.py: {gds} is missing; run layout/core.py first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(PIXELS * box.height() / box.width()))
    out = ROOT / "doc" / f"layout_{name}.png"
    view.save_image(str(out), PIXELS, height)
    print(f"{name}: {out}")


if __name__ == "__main__":
    for cell in sys.argv[1:] or CELLS:
        draw(cell)
