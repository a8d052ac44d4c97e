import os
import sys

import klayout.lay as lay


def render(gds, png, width, height, text=True):
    """The layout as the kit's KLayout layer colours show it, fitted to the picture."""
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    # Tall and narrow like the core, small enough for the documents
    render(gds, png, 600, 800)


if __name__ == "__main__":
    main()
