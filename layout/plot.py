# ---------------------------------------------------------------------------
# plot.py    Small PNG of a drawn cell, for the documents
# ---------------------------------------------------------------------------
#
# Generated output: doc/plots/vcdl_layout.png is written by this script
# from the GDS that make layout draws.

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 1400
MARGIN = 40

# drawing layers of the kit, back to front
# (layer, datatype), colour, KLayout stipple
LAYERS = [
    ((31, 0), "#e0e0a0", 12),  # NWell
    ((1, 0), "#00b000", 0),  # Activ
    ((5, 0), "#ff0000", 0),  # GatPoly
    ((8, 0), "#0060ff", 3),  # Metal1
    ((10, 0), "#ff0080", 5),  # Metal2
    ((30, 0), "#8000ff", 6),  # Metal3
    ((50, 0), "#00a0a0", 5),  # Metal4
    ((67, 0), "#d0a000", 9),  # Metal5
    ((36, 0), "#ff8000", 2),  # MIM
    ((126, 0), "#c0c0c0", 9),  # TopMetal1
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width()) + 2 * MARGIN
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
