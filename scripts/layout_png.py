"""Render the top cell of a GDS file, or several side by side, to a small PNG."""

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, colour
LAYERS = [
    ((1, 0), "#2e8b57"),     # Activ
    ((5, 0), "#d03030"),     # GatPoly
    ((31, 0), "#c8b432"),    # NWell
    ((8, 0), "#4060d0"),     # Metal1
    ((10, 0), "#b050c0"),    # Metal2
    ((30, 0), "#30a0b0"),    # Metal3
    ((50, 0), "#e08020"),    # Metal4
    ((67, 0), "#8080ff"),    # Metal5
    ((36, 0), "#ff60a0"),    # MIM
    ((126, 0), "#a0a0a0"),   # TopMetal1
    ((134, 0), "#606060"),   # TopMetal2
]


GAP_UM = 10.0


def side_by_side(paths, out):
    """One GDS with the top cells of paths in a row, bottoms aligned, GAP_UM apart."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(str(out))


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"{png}: top cell {layout.top_cell().name}, {layout.top_cell().dbbox()}")


def main(png, paths):
    if len(paths) == 1:
        render(paths[0], png, 900, 1100)
        return
    with tempfile.TemporaryDirectory() as folder:
        combined = Path(folder) / "cells.gds"
        side_by_side(paths, combined)
        render(combined, png, 1400, 500)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py OUT.png CELL.gds [CELL.gds ...]")
    main(sys.argv[1], sys.argv[2:])
