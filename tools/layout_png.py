"""Picture of a drawn cell in the kit's layer colours: python tools/layout_png.py CELL GDS PNG."""

import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")
WIDTH = 900


def main(cell, gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    view.save_image(png, WIDTH, max(1, round(WIDTH * box.height() / box.width())))


if __name__ == "__main__":
    main(*sys.argv[1:])
