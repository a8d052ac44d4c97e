import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Tall and narrow like the core, small enough for the documents
    view.save_image(png, 600, 800)


if __name__ == "__main__":
    main()
