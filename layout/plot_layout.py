# ----------------------------------------------------------------------------
# plot_layout.py         PNG of a drawn block from its GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH_PX  = 700
HEIGHT_PX = 1200
LAYERS    = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"error: no layout at {gds}")
    if not os.path.isfile(LAYERS):
        sys.exit(f"error: no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"error: {png} was not written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
