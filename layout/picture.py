"""PNG picture of the built core layout, for doc/lerix_core.png"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top: name, GDS layer, colour
LAYERS = [
    ("nwell", (64, 20), 0x2c6e2c),
    ("diff", (65, 20), 0x3cb043),
    ("tap", (65, 44), 0x3cb043),
    ("poly", (66, 20), 0xd62d20),
    ("li1", (67, 20), 0x8e44ad),
    ("met1", (68, 20), 0x3366cc),
    ("met2", (69, 20), 0xe67e22),
    ("met3", (70, 20), 0x16a085),
    ("capm", (89, 44), 0xf1c40f),
    ("met4", (71, 20), 0x7f8c8d),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/lerix_core.gds")
    parser.add_argument("--out", default="doc/lerix_core.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, (number, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.out, args.width, height)
    print(f"picture: {args.out}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
