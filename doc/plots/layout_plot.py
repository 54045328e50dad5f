"""Render a drawn cell's GDS to a PNG (needs the klayout Python module)."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only: diffusion, poly, li, metals, MIM
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 1000, 1100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py CELL.gds OUT.png")
    main(*sys.argv[1:])
