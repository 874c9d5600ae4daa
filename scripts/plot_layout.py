#!/usr/bin/env python3
# =============================================================================
# plot_layout.py  PNG picture of a drawn cell
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {                 # (layer, datatype): colour
    (64, 20): 0xb0d0ff,    # nwell
    (65, 20): 0x40a040,    # diffusion
    (66, 20): 0xd03030,    # poly
    (67, 20): 0x9060c0,    # li1
    (68, 20): 0x3070f0,    # met1
    (69, 20): 0xe08020,    # met2
    (70, 20): 0x20b0b0,    # met3
    (71, 20): 0xc0c020,    # met4
}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    gds, cell, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        sys.exit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 700)


if __name__ == "__main__":
    main()
