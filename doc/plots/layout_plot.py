"""Render a drawn cell to a PNG, e.g. doc/plots/core_layout.png (needs the klayout Python module)."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only: diffusion, poly, li, metals, MIM
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}

# --pad adds m5, the pad metal
PAD = {(72, 20)}


def main(gds, png, shown=SHOWN):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 1000, 1100)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    pad = "--pad" in arguments
    if pad:
        arguments.remove("--pad")
    if len(arguments) != 2:
        sys.exit("usage: layout_plot.py CELL.gds OUT.png [--pad]")
    main(*arguments, SHOWN | PAD if pad else SHOWN)
