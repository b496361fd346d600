"""python tools/layout_png.py CELL GDS PNG: the cell drawn with the kit's layer colours."""

import os
import struct
import sys
import zlib

import pya

WIDTH = 1200
HEIGHT = 360


def stamp(path, text):
    # a tEXt chunk right after IHDR, so the file says what wrote it
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Software\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main(cell, gds, png):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    stamp(png, f"tools/layout_png.py {cell} from {os.path.basename(gds)}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
