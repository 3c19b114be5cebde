#------------------------------------------------------------------------------
# plot_layout.py   picture of a drawn block for the documents
#------------------------------------------------------------------------------
"""Render a GDS with the kit's layer colours to a small PNG.

Run with the Python that carries the klayout module ($PYTHON_EXE):
    $PYTHON_EXE layout/plot_layout.py build/layout/dline.gds doc/dline_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 260

# Layers shown: wells, diffusion, poly, local interconnect and metals 1 to 4.
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout.py: no layout {gds}")
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"plot_layout.py: no layer properties {props}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # hide every layer but the ones listed
    node = view.begin_layers()
    while not node.at_end():
        current = node.current()
        key = f"{current.source_layer}/{current.source_datatype}"
        current.visible = key in SHOWN
        view.set_layer_properties(node, current)
        node.next()

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout.py: klayout wrote no {png}")


if __name__ == "__main__":
    main(sys.argv)
