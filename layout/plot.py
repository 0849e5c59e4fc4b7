"""Plot of the drawn lna_core, written to doc/lna_core_layout.png"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")
PNG = os.path.join(ROOT, "doc", "lna_core_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 640
HEIGHT = 480


def main():
    if not os.path.exists(GDS):
        sys.exit(f"no layout at {GDS}: run make layout first")

    # Load the layout with the kit's layer colours
    print(f"plot {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if not os.path.exists(LAYERS):
        sys.exit(f"no layer properties at {LAYERS}")
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # Draw without the grid and write the image
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.save_image(PNG, WIDTH, HEIGHT)
    size = os.path.getsize(PNG)
    print(f"wrote {PNG}, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit("the image is over 200 kB")


if __name__ == "__main__":
    main()
