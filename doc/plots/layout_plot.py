"""Render a drawn cell's GDS to a PNG (needs the klayout Python module)."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only: wells, diffusion, poly, li, metals, MIM, pad opening
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (76, 20)}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_plot.py: {gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    # 1000 pixels across, the height after the cell's own aspect
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, min(2000, round(1000 * box.height() / box.width())))
    view.save_image(png, 1000, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py CELL.gds OUT.png")
    main(*sys.argv[1:])
