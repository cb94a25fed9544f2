# ----------------------------------------------------------------------------
# png.py    picture of the drawn core from its GDS
# ----------------------------------------------------------------------------

# Generator of doc/core_layout.png, run by make layout-png with KLayout's
# Python module. Usage: png.py CORE_GDS OUTPUT_PNG

import os
import sys

import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 800


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # the kit's layer colours where KLayout's folder of the PDK has them
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
