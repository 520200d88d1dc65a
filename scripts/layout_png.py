#!/usr/bin/env python3
"""Generates a picture of a drawn leaf (doc/CELL.png) from its GDS.

Run with the Python that has the klayout module:
    $PYTHON_EXE scripts/layout_png.py build/layout/CELL.gds doc/CELL.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400

# layer, datatype, fill, frame, dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
SHOWN = [
    ("nwell", 64, 20, 0xf0f0c0, 0xa0a060, 1),
    ("diff", 65, 20, 0x60c060, 0x208020, 0),
    ("tap", 65, 44, 0x60c0c0, 0x208080, 0),
    ("poly", 66, 20, 0xe08080, 0xb03030, 0),
    ("li1", 67, 20, 0xc0a0e0, 0x7050a0, 1),
    ("met1", 68, 20, 0xb070d0, 0x8040a0, 0),
    ("met2", 69, 20, 0x80c080, 0x408040, 0),
    ("met3", 70, 20, 0x7fa8e0, 0x3060b0, 0),
    ("met4", 71, 20, 0xe04040, 0xc01010, 1),
]


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: layout_png.py LAYOUT.gds OUT.png\n")
        return 2
    source, target = argv[1], argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()

    # only the shown layers, drawn in this order
    view.clear_layers()
    for name, layer, datatype, fill, frame, pattern in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = round(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.save_image(target, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
