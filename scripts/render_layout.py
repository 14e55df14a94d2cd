#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
LAYERS = os.path.join(KIT, "libs.tech/klayout/tech/sky130A.lyp")
GAP = 4.0


def main(out, gds_files):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("vetsar_core")
    x = 0.0
    for path in gds_files:
        part = db.Layout()
        part.read(path)
        cell = core.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # labels off and the top level only, so that the image stays small
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(core)
    view.select_cell(view.cellview(index).layout().cell("vetsar_core").cell_index(), index)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1400, 520)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
