"""SG13G2 devices and layers for the layout scripts.

Devices come from the kit's own KLayout PCells (library SG13_dev) or from its fixed cells in
sg13g2_pr.gds, read from $PDK_ROOT at run time, and are handed to gdstk for placement and wiring.
"""

import contextlib
import os
import sys
import tempfile

import gdstk

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
FIXED_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr",
                           "gds", "sg13g2_pr.gds")

# (layer, datatype) of the layers the scripts draw
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
EXTBLOCK = (111, 0)

# pin shapes and their labels: drawing layer to (pin, text)
PIN = {
    METAL1: ((8, 2), (8, 25)),
    METAL2: ((10, 2), (10, 25)),
    METAL3: ((30, 2), (30, 25)),
    METAL4: ((50, 2), (50, 25)),
    METAL5: ((67, 2), (67, 25)),
    TOPMETAL1: ((126, 2), (126, 25)),
}


GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on the 5 nm grid."""
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


@contextlib.contextmanager
def warnings_to_stderr():
    # KLayout's logger writes the kit's warnings to file descriptor 1, which carries a script's figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def pcells(devices):
    """gdstk cells drawn by the kit's PCells.

    devices maps a cell name of our own to (pcell, parameters), for example
    {"diode": ("npn13G2", {"Nx": 2})}; parameters are given as the PCell takes them.
    """
    for folder in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        path = os.path.join(KLAYOUT, folder)
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
    with warnings_to_stderr():
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        for name, (pcell, parameters) in devices.items():
            variant = layout.create_cell(pcell, "SG13_dev", parameters)
            if variant is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            holder = layout.create_cell(name)
            holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
            holder.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcells.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[name] for name in devices}


def fixed_cell(name):
    """A fixed cell of sg13g2_pr.gds (npn13G2, cmim, rppd, rsil, ptap1, ntap1), flattened."""
    library = gdstk.read_gds(FIXED_CELLS)
    for cell in library.cells:
        if cell.name == name:
            return cell.flatten()
    raise RuntimeError(f"{FIXED_CELLS} has no cell {name}")


def pin(cell, layer, name, x0, y0, x1, y1):
    """A labelled pin on metal: the drawing, its pin shape and its text at the centre."""
    pin_layer, text_layer = PIN[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin_layer[0], datatype=pin_layer[1]))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer[0], texttype=text_layer[1]))
