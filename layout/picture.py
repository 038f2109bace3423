"""Renders a drawn cell's GDS to a small PNG with KLayout's LayoutView."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern (0 solid, 1 hollow), drawn in this order
STYLE = [
    ((64, 20), 0x8fb8de, 1), ((65, 20), 0x3cb043, 0), ((65, 44), 0x7a5230, 0),
    ((66, 20), 0xd7263d, 0), ((67, 20), 0x9b5de5, 5), ((68, 20), 0x1f77b4, 5),
    ((69, 20), 0xf4a261, 5), ((70, 20), 0x2a9d8f, 5), ((89, 44), 0xe9c46a, 9),
    ((71, 20), 0x6d597a, 13),
]


def render(gds_path, png_path, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png_path, width, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py CELL.gds OUT.png")
    render(*sys.argv[1:])
