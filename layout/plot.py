"""PNG of a GDS file, drawn with the kit's KLayout layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Implants and marker layers hide the devices at this scale.
HIDDEN = {"93/44", "94/20", "95/20", "125/44", "66/44", "67/44", "68/44", "69/44"}
SHIELD = "72/20"             # met5, drawn as outlines so that the bands and gaps show


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # The column is tall and narrow, so it is drawn lying down.
    layout = db.Layout()
    layout.read(args.gds)
    column = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R90)))
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.active_cellview().cell = turned
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        if source in HIDDEN:
            layer.visible = False
        elif source == SHIELD:
            layer.dither_pattern = 1
            layer.frame_color = 0x202020
            layer.width = 2
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = turned.dbbox()
    height = int(args.width * box.height() / box.width()) + 10
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
