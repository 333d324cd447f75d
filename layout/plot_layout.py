"""Readout core layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, as GDS layer and datatype
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout lying on its side as a PNG, in the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    parser.add_argument("--layers", type=Path, default=Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")))
    args = parser.parse_args(argv)

    # Check the inputs
    for path in (args.gds, args.layers):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1
    print(f"drawing {args.gds} into {args.png}", flush=True)

    # Turn the top cell a quarter, so a tall column lies along the picture
    layout = db.Layout()
    layout.read(str(args.gds))
    if len(layout.top_cells()) != 1:
        print(f"plot_layout: {args.gds} has {len(layout.top_cells())} top cells, not one", file=sys.stderr)
        return 1
    top = layout.top_cell()
    turned_top = layout.create_cell(f"{top.name}_turned")
    turned_top.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DTrans.R90)))
    turned = args.png.with_suffix(".turned.gds")
    layout.write(str(turned))

    # Show the drawn layers only
    view = lay.LayoutView()
    view.load_layout(str(turned), True)
    view.load_layer_props(str(args.layers))
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = properties.source.split("@")[0]
        visible = any(source == f"{layer}/{datatype}" for layer, datatype in SHOWN)
        shown += visible
        properties.visible = visible
        view.set_layer_properties(layers, properties)
        layers.next()
    turned.unlink()
    if not shown:
        print(f"plot_layout: {args.layers} names none of the drawn layers", file=sys.stderr)
        return 1
    view.max_hier()

    # Frame the drawn layers, and size the picture to them
    shown_layout = view.cellview(0).layout()
    box = db.DBox()
    for index in shown_layout.layer_indexes():
        info = shown_layout.get_info(index)
        if (info.layer, info.datatype) in SHOWN:
            box += shown_layout.top_cell().dbbox_per_layer(index)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png}, {args.width} by {height} pixels, {box.width():.1f} by {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
