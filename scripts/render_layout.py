import argparse
import os
import sys

import klayout.lay as lay

# Drawn layers only; labels, pins and implants would hide the devices at this scale.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(args.gds) or not os.path.isfile(properties):
        sys.exit(f"render_layout: missing {args.gds if not os.path.isfile(args.gds) else properties}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px")


if __name__ == "__main__":
    main()
