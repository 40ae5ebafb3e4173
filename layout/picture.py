# txcore layout picture
#
# Run with $PYTHON_EXE layout/picture.py [GDS] [PNG] after layout/txcore.py.

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers worth seeing, number and datatype
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (126, 0), (128, 0), (14, 0)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "txcore.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "txcore_layout.png")
    print(f"picture: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide every layer but the drawing layers of devices and wiring
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main()
