#!/usr/bin/env python3
"""Draw the built dac_array GDS into a PNG for the datasheet (make plots)."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, name, fill, frame, dither (0 solid, 1 hollow)
LAYERS = [
    ((50, 0), "Metal4", 0xe0a030, 0xb07818, 1),
    ((30, 0), "Metal3", 0x2fa84f, 0x1d6b32, 0),
    ((67, 0), "Metal5", 0x6f8fcf, 0x3a5a9a, 0),
    ((36, 0), "MIM", 0xc04040, 0xc04040, 1),
    ((126, 0), "TopMetal1", 0xf0b000, 0xa06000, 9),
    ((125, 0), "TopVia1", 0x000000, 0x000000, 0),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (number, datatype), name, fill, frame, dither in LAYERS:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        props.width = 2 if number == 126 else 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 1000, 960)


if __name__ == "__main__":
    main()
