#!/usr/bin/env python3
"""Writes doc/plots/BLOCK.png from build/layout/BLOCK/BLOCK.gds (run `make layout` first); BLOCK defaults to cell_array."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sky130 layers shown: diffusion, poly, local interconnect, metals 1 to 4, MIM plate
COLOURS = {
    (65, 20): 0x00b000, (66, 20): 0xd00000, (67, 20): 0x8080ff, (68, 20): 0x2040ff,
    (69, 20): 0xc000c0, (70, 20): 0x00b0b0, (71, 20): 0xa05000, (89, 44): 0xffaa00,
}


def main():
    block = sys.argv[1] if len(sys.argv) > 1 else "cell_array"
    gds = os.path.join(ROOT, "build", "layout", block, f"{block}.gds")
    png = os.path.join(ROOT, "doc", "plots", f"{block}.png")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS
        if key in COLOURS:
            properties.fill_color = properties.frame_color = COLOURS[key]
            properties.dither_pattern = 1 if key[0] >= 68 else 0
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 900, max(200, round(900 * box.height() / box.width())))
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
