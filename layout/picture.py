"""Draws doc/slice.png from the slice GDS (generated: make picture)."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x9fc5e8, "nwell"),
    (65, 20, 0x38a538, "diff"),
    (65, 44, 0x38a538, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x8060c0, "li"),
    (68, 20, 0x3060d0, "met1"),
    (69, 20, 0xd0a020, "met2"),
    (70, 20, 0x20b0b0, "met3"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    view.save_image(png, 300, 1200)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
