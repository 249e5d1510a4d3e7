"""Generates doc/core_layout.png, a small plot of the drawn core, from build/layout/core.gds."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, hatched
LAYERS = [
    ("31/0", 0xd9c9a3, False),  # NWell
    ("1/0", 0x2e8b57, True),  # Activ
    ("5/0", 0xc0392b, False),  # GatPoly
    ("8/0", 0x1f4e9c, False),  # Metal1
    ("10/0", 0xb03a9e, False),  # Metal2
    ("30/0", 0x17a2a2, False),  # Metal3
    ("50/0", 0x7f7f00, False),  # Metal4
    ("67/0", 0xb8860b, False),  # Metal5
    ("36/0", 0x8b4513, True),  # MIM
    ("126/0", 0x6a5acd, False),  # TopMetal1
    ("134/0", 0x2f4f4f, False),  # TopMetal2
]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for source_layer, colour, hatched in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source_layer + "@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if hatched else 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    width = 480
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
