#!/usr/bin/env python3
"""Picture of a GDS for the datasheet: every layer drawn in KLayout's
standalone view, written as a PNG. Run with a Python that has the klayout
module ($PYTHON_EXE here):

    $PYTHON_EXE layout/ring_png.py build/gds/ring.gds doc/ring_layout.png
"""
import sys

import klayout.lay as lay

# Layers shown (GDS layer, datatype) and their colours: wells and diffusion
# pale, metals stronger, the MIM last.
SHOWN = [((64, 20), 0xc8e6c8), ((65, 20), 0x4caf50), ((65, 44), 0x8bc34a),
         ((66, 20), 0xe53935), ((67, 20), 0x9575cd), ((68, 20), 0x1e88e5),
         ((69, 20), 0xf06292), ((70, 20), 0x26a69a), ((71, 20), 0xffb300),
         ((89, 44), 0x6d4c41)]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() / 100, box.height() / 100))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
