"""Render the top cell of a GDS file to a small PNG."""

import sys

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


def main(gds, png, width=900, height=1100):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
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
    view.save_image(png, width, height)
    print(f"{png}: top cell {layout.top_cell().name}, {layout.top_cell().dbbox()}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
