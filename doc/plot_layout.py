"""Draws a PNG of one or more GDS files with the kit's layer colours, side by side from the left.

usage: plot_layout.py OUT.png GDS [GDS ...]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 5.0  # um between blocks


def gather(paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + GAP
    return layout


def main(png, paths):
    view = lay.LayoutView()
    index = view.create_layout(True)
    handle = view.cellview(index)
    handle.layout().assign(gather(paths))
    handle.cell = handle.layout().top_cell()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 900)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2:])
