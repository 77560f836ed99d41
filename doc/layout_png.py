# ------------------------------------------------------------------------------
# layout_png.py   picture of a GDS layout for the documents
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400


def picture(gds, png, width=WIDTH):
    width = int(width)
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # a thin margin around the cell
    box = view.active_cellview().cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(db.DVector(margin, margin)))
    height = round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    picture(*sys.argv[1:4])
