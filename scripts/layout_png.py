# ==============================================================================
# layout_png.py  Picture of a built layout for the documents
# ==============================================================================

import os
import sys

import pya

WIDTH = 1200

# Layers shown, drawing purpose only: wells, diffusion, poly, li and metals
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20)}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       os.environ.get("PDK", "sky130A"),
                       "libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)

    # Hide everything that is not in SHOWN
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
