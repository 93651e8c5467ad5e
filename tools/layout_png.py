"""Renders a GDS layout to a PNG with the kit's layer colours: layout_png.py LAYOUT.gds OUT.png"""
import os
import sys

import klayout.lay as lay

WIDTH = 1600
HIDDEN = ("checkpaint", "areaid", "bound", "prBoundary")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layer_file = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layer_file):
        view.load_layer_props(layer_file)
    view.max_hier()

    # only the layers that hold shapes, and no marker layers over the drawing
    layout = view.active_cellview().layout()
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        shown = (props.source_layer, props.source_datatype) in used
        if any(word in props.name for word in HIDDEN):
            shown = False
        props.visible = shown
        view.set_layer_properties(it, props)
        it.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = layout.top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"no image written to {png}")


if __name__ == "__main__":
    main(sys.argv)
