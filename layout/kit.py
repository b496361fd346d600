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
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
EXTBLOCK = (111, 0)

# pin shapes and their labels: drawing layer to (pin, text)
PIN = {
    METAL1: ((8, 2), (8, 25)),
    METAL2: ((10, 2), (10, 25)),
    METAL3: ((30, 2), (30, 25)),
    METAL4: ((50, 2), (50, 25)),
    METAL5: ((67, 2), (67, 25)),
    TOPMETAL1: ((126, 2), (126, 25)),
    TOPMETAL2: ((134, 2), (134, 25)),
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


# metal levels 1 to 7 (Metal1 to TopMetal2) and the cuts between them
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
CUTS = (VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2)

# cut size, space, space inside an array of more than three rows and columns, and metal enclosure
CUT_RULES = {
    VIA1: (0.19, 0.22, 0.29, 0.06),
    VIA2: (0.19, 0.22, 0.29, 0.06),
    VIA3: (0.19, 0.22, 0.29, 0.06),
    VIA4: (0.19, 0.22, 0.29, 0.06),
    TOPVIA1: (0.42, 0.42, 0.42, 0.42),
    TOPVIA2: (0.9, 1.06, 1.06, 0.5),
}


def cuts(cell, layer, x0, y0, x1, y1):
    """An array of cuts centred in the box, kept inside it by the enclosure; returns the count."""
    size, space, array_space, margin = CUT_RULES[layer]

    def fit(span, gap):
        return max(0, int((span - 2 * margin + gap + 1e-9) // (size + gap)))

    columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
    column_space = space
    if columns > 3 and rows > 3:
        column_space = array_space
        columns = fit(x1 - x0, column_space)
    left = snap((x0 + x1 - columns * size - (columns - 1) * column_space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + column_space))
            y = snap(bottom + row * (size + space))
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def stack(cell, low, high, x0, y0, x1, y1):
    """Metal from level low to level high (1 Metal1 to 7 TopMetal2) over one box, with its cuts;
    returns the number of cuts at each level, lowest first."""
    counts = []
    for level in range(low, high + 1):
        box(cell, METALS[level - 1], x0, y0, x1, y1)
        if level < high:
            counts.append(cuts(cell, CUTS[level - 1], x0, y0, x1, y1))
    return counts


def path_length(path):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))


def tree(leaves, levels):
    """Paths from the root to every leaf of a balanced binary tree with one horizontal wire per level.

    Each node sits where its two branches are equally long, so every leaf is the same distance from
    the root; the leaves are given left to right, as many as a power of two.
    """
    nodes = [[[leaf]] for leaf in leaves]
    for level in levels:
        parents = []
        for first in range(0, len(nodes), 2):
            left, right = nodes[first:first + 2]
            (x1, y1), (x2, y2) = left[0][0], right[0][0]
            reach1 = abs(level - y1) + path_length(left[0])
            reach2 = abs(level - y2) + path_length(right[0])
            x = snap((x1 + x2 + reach2 - reach1) / 2)
            if not x1 <= x <= x2:
                raise RuntimeError(f"no balanced node between {x1} and {x2} um")
            parents.append([[(x, level), (x1, level)] + path for path in left]
                           + [[(x, level), (x2, level)] + path for path in right])
        nodes = parents
    if len(nodes) != 1:
        raise RuntimeError(f"{len(leaves)} leaves make no binary tree with {len(levels)} levels")
    return nodes[0]


def wire(cell, layer, path, width):
    """Rectangles of the given width along a Manhattan path, each end reaching half a width beyond."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
