"""Writes a PNG picture of a GDS layout: layout_png.py LAYOUT.gds PICTURE.png [WIDTH]."""
import os
import sys

import klayout.lay as lay


def layer_properties():
    kit = os.environ.get("PDK_ROOT", "")
    path = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if os.path.isfile(path) else None


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1200
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"no picture written to {png}")
    print(f"{png}: {width} x {height}")


if __name__ == "__main__":
    main(sys.argv)
