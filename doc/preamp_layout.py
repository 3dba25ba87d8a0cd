# ------------------------------------------------------------------------------
# preamp_layout.py   writes doc/preamp_layout.png from the layout
# ------------------------------------------------------------------------------
# Run with the KLayout module:  $PYTHON_EXE doc/preamp_layout.py
# after `make layout`. The PNG beside this script is its output.

import sys

import klayout.lay as lay

GDS = "build/layout/preamp.gds"
PNG = "doc/preamp_layout.png"
WIDTH = 1400
HEIGHT = 1100

# GDS layer, datatype: fill colour
LAYERS = {
    (64, 20): 0xd8d8f0,   # n-well
    (65, 20): 0x30b030,   # diffusion
    (66, 20): 0xd03030,   # poly
    (67, 20): 0x9090ff,   # local interconnect
    (68, 20): 0x2050e0,   # metal 1
    (69, 20): 0xd040d0,   # metal 2
    (70, 20): 0x00b0b0,   # metal 3
    (71, 20): 0xb07800,   # metal 4
    (89, 44): 0x606060,   # MIM
}


def main():
    view = lay.LayoutView()
    view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in LAYERS
        if key in LAYERS:
            properties.fill_color = LAYERS[key]
            properties.frame_color = LAYERS[key]
            properties.dither_pattern = 1 if key[0] >= 69 else 0
        view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    view.save_image(sys.argv[2] if len(sys.argv) > 2 else PNG, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
