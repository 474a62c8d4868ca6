#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {63, 51}  # device text and the heat marker, which only clutter a picture this small


def render(gds, png, width=1200):
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1.0), False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
