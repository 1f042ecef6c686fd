#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn core cells
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["replica", "follower", "rect"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    missing = [cell for cell in CELLS if not (ROOT / f"build/layout/{cell}.gds").is_file()]
    if missing:
        sys.exit(f"plot_layout: no GDS for {', '.join(missing)}; run 'make layout' first")

    # the cells side by side in one layout, bottoms aligned
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for cell in CELLS:
        part = db.Layout()
        part.read(str(ROOT / f"build/layout/{cell}.gds"))
        source = part.top_cell()
        target = layout.create_cell(cell)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5

    view = lay.LayoutView()
    view.show_layout(layout, False)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc/core_layout.png"), 1400, 340)


if __name__ == "__main__":
    main()
