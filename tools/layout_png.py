"""Render the drawn core's GDS to a small PNG for the README and datasheet.

Run inside KLayout: klayout -zz -rd gds=build/layout/kp_boost.gds -rd png=doc/img/kp_boost_layout.png -r tools/layout_png.py
"""
import os

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype, fill colour; drawn from the substrate up
LAYERS = [
    (64, 20, 0xa0a0ff),   # nwell
    (65, 20, 0x40c040),   # diff
    (65, 44, 0x208020),   # tap
    (66, 20, 0xe04040),   # poly
    (67, 20, 0x9060c0),   # li1
    (68, 20, 0x4080ff),   # met1
    (69, 20, 0xff60ff),   # met2
    (70, 20, 0x40e0e0),   # met3
    (89, 44, 0xffc000),   # capm
    (71, 20, 0xc0c000),   # met4
    (97, 44, 0xff8000),   # capm2
    (72, 20, 0x808080),   # met5
]


def main(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 560)


main(gds, png)  # noqa: F821 (set by klayout -rd)
