#!/usr/bin/env python3
"""Draw a built block's GDS into a PNG for the datasheet (make plots)."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, name, fill, frame, dither (0 solid, 1 hollow)
ARRAY_LAYERS = [
    ((50, 0), "Metal4", 0xe0a030, 0xb07818, 1),
    ((30, 0), "Metal3", 0x2fa84f, 0x1d6b32, 0),
    ((67, 0), "Metal5", 0x6f8fcf, 0x3a5a9a, 0),
    ((36, 0), "MIM", 0xc04040, 0xc04040, 1),
    ((126, 0), "TopMetal1", 0xf0b000, 0xa06000, 9),
    ((125, 0), "TopVia1", 0x000000, 0x000000, 0),
]

COMPARATOR_LAYERS = [
    ((31, 0), "NWell", 0xd8d0f0, 0x8070b0, 1),
    ((1, 0), "Activ", 0x60c060, 0x2f7f2f, 0),
    ((14, 0), "pSD", 0xe0c0a0, 0xa08060, 1),
    ((5, 0), "GatPoly", 0xd04040, 0x902020, 0),
    ((6, 0), "Cont", 0x202020, 0x202020, 0),
    ((8, 0), "Metal1", 0x4070d0, 0x204080, 9),
    ((10, 0), "Metal2", 0xa0a0a0, 0x505050, 9),
    ((30, 0), "Metal3", 0x2fa84f, 0x1d6b32, 9),
    ((50, 0), "Metal4", 0xe0a030, 0xb07818, 1),
    ((36, 0), "MIM", 0xc04040, 0xc04040, 1),
    ((126, 0), "TopMetal1", 0xf0b000, 0xa06000, 1),
]

# layers, text size and image width of each block; a height of None follows the cell's shape
BLOCKS = {
    "dac_array": (ARRAY_LAYERS, "2", 1000, 960),
    "comparator": (COMPARATOR_LAYERS, "1", 600, None),
}


def main():
    block, gds, png = sys.argv[1], sys.argv[2], sys.argv[3]
    layers, text_size, width, height = BLOCKS[block]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", text_size)
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (number, datatype), name, fill, frame, dither in layers:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        props.width = 2 if number == 126 and block == "dac_array" else 1
        view.insert_layer(view.end_layers(), props)
    if height is None:
        box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
        view.zoom_box(box)
        height = round(width * box.height() / box.width())
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
