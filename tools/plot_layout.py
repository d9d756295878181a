#!/usr/bin/env python3
"""Render a cell's GDS to a small PNG for the docs.

Usage: python3 tools/plot_layout.py build/gds/comparator.gds doc/comparator_layout.png
"""

import sys

import klayout.lay as lay

# layer: (fill colour, dither pattern), drawn bottom to top
STYLE = {
    (64, 18): (0x9a9a9a, 1), (64, 20): (0xa0e0a0, 5), (65, 20): (0x40b040, 0), (65, 44): (0x2f8f2f, 0),
    (66, 20): (0xd04040, 0), (86, 20): (0xe0a060, 5), (67, 20): (0x9070d0, 0), (68, 20): (0x4070e0, 0),
    (69, 20): (0xe070e0, 0), (70, 20): (0x30c0c0, 0), (89, 44): (0xc0c040, 0), (71, 20): (0xe0e0e0, 5),
}

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
layout = view.cellview(0).layout()
for layer, (colour, pattern) in STYLE.items():
    index = layout.find_layer(*layer)
    if index is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source_layer, props.source_datatype = layer
    props.fill_color = props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = layout.top_cell().dbbox()
width = 400
height = int(width * box.height() / box.width())
view.save_image(target, width, height)
