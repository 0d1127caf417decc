#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py    Generates the layout pictures of the blocks
# ---------------------------------------------------------------------------
# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE layout/plot_layout.py build/layout/levelgate_sampler.gds \
#       doc/levelgate_sampler_layout.png
#   $PYTHON_EXE layout/plot_layout.py \
#       build/flow/results/ihp-sg13g2/levelgate_ctrl/base/6_final.gds \
#       doc/levelgate_ctrl_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS = 900

# drawn layers (GDS layer, datatype) and their colours
LAYERS = [
    ((31, 0),  "NWell",     0x5f7f3f),
    ((44, 0),  "ThickOx",   0x7f7f7f),
    ((1, 0),   "Activ",     0x2f9f2f),
    ((5, 0),   "GatPoly",   0xbf3f2f),
    ((8, 0),   "Metal1",    0x3f6fbf),
    ((10, 0),  "Metal2",    0xbfbf3f),
    ((30, 0),  "Metal3",    0x9f5fbf),
    ((50, 0),  "Metal4",    0x3fbfbf),
    ((67, 0),  "Metal5",    0xbf7f3f),
    ((36, 0),  "MIM",       0xdfdfdf),
    ((126, 0), "TopMetal1", 0xdf9f5f),
    ((134, 0), "TopMetal2", 0xdf5f5f),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.set_config("text-color", "#000000")
    layout = db.Layout()
    layout.read(gds)

    # the generators' own labels clutter the picture, the ports stay
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        texts = [shape for shape in top.shapes(layer).each(db.Shapes.STexts)
                 if "." in shape.text_string or shape.text_string.startswith("C")]
        for shape in texts:
            top.shapes(layer).erase(shape)
    index = view.show_layout(layout, False)

    for (number, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number in (36, 126, 134) else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = box.width() / box.height() * PIXELS
    view.save_image(png, int(width), PIXELS)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
