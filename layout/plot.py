#!/usr/bin/env python3
# ============================================================================
# plot.py    PNG of the drawn core cells
# ============================================================================
# Usage: $PYTHON_EXE layout/plot.py GDSDIR PNG
#
# The cells are placed as in the channel: caparray on top, the OTA below it
# and the CMFB beside the OTA, 10 um apart. The outline is printed.
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(folder, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = db.Layout()
    top = layout.create_cell("core")
    cells = {}
    for name in ("caparray", "ota", "cmfb"):
        path = os.path.join(folder, name + ".gds")
        if not os.path.exists(path):
            raise SystemExit(f"missing {path}")
        part = db.Layout()
        part.read(path)
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(part.top_cell())
    gap = 10000
    ota = cells["ota"].bbox()
    places = {"ota": (0, 0), "cmfb": (ota.width() + gap, 0), "caparray": (0, ota.height() + gap)}
    for name, (x, y) in places.items():
        box = cells[name].bbox()
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(x - box.left, y - box.bottom)))
    outline = top.bbox()
    print(f"core outline {outline.width() / 1000:.1f} um x {outline.height() / 1000:.1f} um"
          f" = {outline.width() * outline.height() / 1e6:.0f} um2")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    view.load_layer_props(LYP)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1200, int(1200 * outline.height() / outline.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDSDIR PNG")
    main(*sys.argv[1:])
