"""Draws a GDS as a PNG with the kit's layer colours: render.py LAYOUT.gds OUT.png [WIDTH]."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: render.py LAYOUT.gds OUT.png [WIDTH]")
    layout, image = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    if not os.path.isfile(layout):
        sys.exit(f"render.py: no layout {layout}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # height follows the layout's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"render.py: {layout} is empty")
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(image, width, height)


if __name__ == "__main__":
    main(sys.argv)
