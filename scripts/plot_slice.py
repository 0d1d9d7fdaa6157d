#!/usr/bin/env python3
"""Draws the column slice's GDS into doc/column_slice.png: the whole slice and two details."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/column_slice.png"
PIXELS_PER_UM = 9
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
DETAIL_MAG = 3.0

# one cell pair with its tie rows, and the sense amplifier's input pair and latch
DETAILS = [db.DBox(0, 8.8, 5.0, 16.0), db.DBox(0, -12.5, 5.0, -0.5)]


def main():
    layout = db.Layout()
    layout.read(GDS)
    slice_cell = layout.cell("column")
    sheet = layout.create_cell("sheet")
    sheet.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(0, 0)))

    # each detail is clipped out and placed to the right, magnified
    bottom = slice_cell.dbbox().bottom
    x = slice_cell.dbbox().right + 2.0
    for box in DETAILS:
        clipped = layout.clip(slice_cell.cell_index(), box)
        place = db.DCplxTrans(DETAIL_MAG, 0, False, x - box.left * DETAIL_MAG, bottom - box.bottom * DETAIL_MAG)
        sheet.insert(db.DCellInstArray(clipped, place))
        x += box.width() * DETAIL_MAG + 2.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(layout.cell("sheet").cell_index(), index)
    view.load_layer_props(LAYERS)
    view.max_hier()
    frame = layout.cell("sheet").dbbox().enlarged(0.5, 0.5)
    view.zoom_box(frame)
    view.save_image(OUT, int(frame.width() * PIXELS_PER_UM), int(frame.height() * PIXELS_PER_UM))


if __name__ == "__main__":
    main()
