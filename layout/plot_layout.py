import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers in the kit's colours; implants, markers and labels are left out to keep the picture readable
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}


def main():
    parser = argparse.ArgumentParser(description="picture of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    if layout.top_cell() is None:
        sys.exit(f"{args.gds} has no top cell")
    box = layout.top_cell().dbbox()
    height = round(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    view.zoom_box(box.enlarged(0.3, 0.3))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
