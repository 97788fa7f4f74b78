#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
ROWS = [["build/gds/trim_mirror.gds"],
        ["build/gds/lna_core.gds", "build/gds/mixer_core.gds", "build/gds/mixer_bias.gds"],
        ["build/gds/reference.gds", "build/gds/if_buffer.gds", "build/gds/mode_control.gds"]]
SOURCES = [source for row in ROWS for source in row]
PICTURE = "doc/layout.png"
COLOURS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GAP = 5000


def main():
    paths = [os.path.join(ROOT, source) for source in SOURCES]
    missing = [source for source, path in zip(SOURCES, paths) if not os.path.isfile(path)]
    if missing:
        sys.exit("picture: no %s; run make layout first" % ", ".join(missing))
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), COLOURS)
    if not os.path.isfile(colours):
        sys.exit("picture: no layer colours at %s" % colours)

    # cells side by side in rows, the first row on top, left edges aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    y = 0
    for row in ROWS:
        x, height = 0, 0
        for source in row:
            original = db.Layout()
            original.read(os.path.join(ROOT, source))
            cell = layout.create_cell(original.top_cell().name)
            cell.copy_tree(original.top_cell())
            box = cell.bbox()
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, y - box.top)))
            x += box.width() + GAP
            height = max(height, box.height())
        y -= height + GAP

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    width = 2400
    height = max(200, int(width * top.bbox().height() / top.bbox().width()) + 40)
    output = os.path.join(ROOT, PICTURE)
    view.save_image(output, width, height)

    size = os.path.getsize(output)
    if size > 300000:
        sys.exit("picture: %s is %d bytes, over 300 kB" % (PICTURE, size))
    print("wrote %s from %s" % (PICTURE, ", ".join(SOURCES)))


if __name__ == "__main__":
    main()
