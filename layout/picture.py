"""PNG picture of a GDS cell with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# markers that Magic adds to the top cell, not drawn shapes
HIDDEN = {(81, 14), (235, 4)}


def layer_properties():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    return path


def draw(gds, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(layer_properties()))
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell as a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        box = draw(args.gds, args.cell, args.png, args.width)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"layout/picture.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
