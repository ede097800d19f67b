"""Layout plots of the drawn blocks, from the GDS that `make layout` writes.

Usage: $PYTHON_EXE doc/plots/layout_plots.py [CELL ...]   (default: steer schmitt hysdac)
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
LONG_SIDE_PIXELS = 900


def render(cell):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.exists(gds):
        raise FileNotFoundError(f"{gds}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    scale = LONG_SIDE_PIXELS / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    out = os.path.normpath(os.path.join(ROOT, "doc", "plots", f"layout_{cell}.png"))
    view.save_image(out, width, height)
    return out


def main():
    cells = sys.argv[1:] or ["steer", "schmitt", "hysdac"]
    for cell in cells:
        print(render(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
