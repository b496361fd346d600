"""Draws bias_cell from the kit's devices into the GDS file named on the command line."""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

METALS = [kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5, kit.TOPMETAL1]
CUTS = [kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4, kit.TOPVIA1]
NPN_PITCH = 7.2
PMOS_PITCH = 2.4
PMOS_WIDTH = 50.0
QUARTER = math.pi / 2

# reference row: qa and the five qb share one centroid, with a dummy in each gap
ROW = ["qb", "qb", "qb", "qa", "dummy", "qb", "dummy", "qb", "qf"]
# pmos fingers from the bottom up: a drains pbias (xmp1), b drains x (xmp2)
FINGERS = "ABBA"

top = gdstk.Cell("bias_cell")


grid = kit.snap


def box(layer, x0, y0, x1, y1):
    kit.box(top, layer, x0, y0, x1, y1)


def cuts(layer, x0, y0, x1, y1):
    """An array of cuts centred in the box and kept inside it by the enclosure of the metal around."""
    size, space, margin = {kit.CONT: (0.16, 0.18, 0.07), kit.TOPVIA1: (0.42, 0.42, 0.42)}.get(layer, (0.19, 0.22, 0.06))
    columns = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = grid(left + column * (size + space))
            y = grid(bottom + row * (size + space))
            box(layer, x, y, x + size, y + size)


def stack(low, high, x0, y0, x1, y1):
    """Metal from level low to level high (1 = Metal1, 6 = TopMetal1) over one box, with its cuts."""
    for level in range(low, high + 1):
        box(METALS[level - 1], x0, y0, x1, y1)
        if level < high:
            cuts(CUTS[level - 1], x0, y0, x1, y1)


def place(device, x, y, rotation=0):
    top.add(gdstk.Reference(device, (grid(x), grid(y)), rotation=rotation))


devices = kit.pcells({
    "bias_npn1": ("npn13G2", {"Nx": 1}),
    "bias_npn2": ("npn13G2", {"Nx": 2}),
    "bias_pmos": ("pmosHV", {"w": "50u", "l": "1u", "ng": 1}),
    "bias_rf": ("rppd", {"w": "0.5u", "l": "36u"}),
    "bias_rpd": ("rppd", {"w": "0.5u", "l": "9u"}),
    "bias_cc": ("cmim", {"w": "40u", "l": "40u"}),
    "bias_ptap_row": ("ptap1", {"w": "0.78u", "l": "63u"}),
    "bias_ptap_low": ("ptap1", {"w": "0.78u", "l": "40u"}),
    "bias_ntap": ("ntap1", {"w": "1u", "l": "50u"}),
})

# floor plan: bottom band (rf, rpd, q4, q3), reference row, pmos mirror, trunks, capacitor
row_y = 22.0
row_x = 7.0
core_y = 7.0
q4_x = 47.0
q3_x = 58.0
pmos_x = 6.0
pmos_y = 30.1
vcc_trunk = (69.6, 70.6)
x_trunk = (71.2, 72.2)
cc_x = 73.8
cc_y = 0.6
mirror_bus = (15.0, 15.6)
gnd_bus = (16.2, 17.0)
iref_bus = (26.4, 27.0)
vcc_bus = (27.6, 28.2)
pbias_bus = (28.8, 29.6)
qf_x = row_x + 8 * NPN_PITCH

# substrate taps, on gnd
place(devices["bias_ptap_row"], 5.0, 14.18, rotation=-QUARTER)
place(devices["bias_ptap_low"], 1.0, 1.08, rotation=-QUARTER)

# reference row
for slot, role in enumerate(ROW):
    x = row_x + slot * NPN_PITCH
    place(devices["bias_npn1"], x, row_y)
    if role in ("qa", "qb"):
        box(kit.METAL1, x - 0.975, mirror_bus[0], x - 0.375, row_y - 1.02)
        box(kit.METAL2, x + 0.2, gnd_bus[0], x + 0.925, row_y - 0.785)
        box(kit.METAL1, x - 0.4, row_y + 1.01, x + 0.4, row_y + 2.3)
        cuts(kit.VIA1, x - 0.4, row_y + 1.65, x + 0.4, row_y + 2.3)
        bus = iref_bus if role == "qa" else pbias_bus
        box(kit.METAL2, x - 0.4, row_y + 1.65, x + 0.4, bus[1])
        if role == "qa":
            cuts(kit.VIA2, x - 0.4, bus[0], x + 0.4, bus[1])
    elif role == "dummy":
        # collector, base and emitter all on gnd
        box(kit.METAL1, x + 0.9, row_y - 1.26, x + 1.6, row_y - 1.02)
        box(kit.METAL1, x + 0.9, row_y + 1.01, x + 1.6, row_y + 1.25)
        box(kit.METAL1, x + 1.2, row_y - 1.26, x + 1.6, row_y + 1.25)
        box(kit.METAL1, x - 0.975, gnd_bus[0], x - 0.375, row_y - 1.02)
        cuts(kit.VIA1, x - 0.975, gnd_bus[0], x - 0.375, gnd_bus[1])
        box(kit.METAL2, x + 0.2, gnd_bus[0], x + 0.925, row_y - 0.785)
    else:
        # qf: emitter to mirror, base out to the right and up to iref, collector up to vcc
        box(kit.METAL2, x + 0.2, mirror_bus[0], x + 0.925, row_y - 0.785)
        cuts(kit.VIA1, x + 0.2, mirror_bus[0], x + 0.925, mirror_bus[1])
        box(kit.METAL1, x + 0.9, row_y - 1.26, x + 4.1, row_y - 1.02)
        box(kit.METAL1, x + 3.5, row_y - 1.4, x + 4.1, row_y - 0.6)
        cuts(kit.VIA1, x + 3.5, row_y - 1.4, x + 4.1, row_y - 0.6)
        box(kit.METAL2, x + 3.5, row_y - 1.4, x + 4.1, iref_bus[1])
        cuts(kit.VIA2, x + 3.5, iref_bus[0], x + 4.1, iref_bus[1])
        box(kit.METAL1, x - 0.4, row_y + 1.01, x + 0.4, row_y + 2.3)
        cuts(kit.VIA1, x - 0.4, row_y + 1.65, x + 0.4, row_y + 2.3)
        box(kit.METAL2, x - 0.4, row_y + 1.65, x + 0.4, vcc_bus[1])
        cuts(kit.VIA2, x - 0.4, vcc_bus[0], x + 0.4, vcc_bus[1])

# row buses
box(kit.METAL1, 3.5, mirror_bus[0], qf_x + 0.925, mirror_bus[1])
box(kit.METAL2, 1.0, gnd_bus[0], row_x + 7 * NPN_PITCH + 1.5, gnd_bus[1])
box(kit.METAL3, 0.0, iref_bus[0], qf_x + 4.1, iref_bus[1])
box(kit.METAL3, 0.0, vcc_bus[0], vcc_trunk[1], vcc_bus[1])
cuts(kit.VIA3, vcc_trunk[0], vcc_bus[0], vcc_trunk[1], vcc_bus[1])
for slot in range(len(ROW) - 2):
    x = row_x + (slot + 0.5) * NPN_PITCH
    box(kit.METAL1, x - 0.4, 13.54, x + 0.4, 14.04)
    cuts(kit.VIA1, x - 0.4, 13.54, x + 0.4, 14.04)
    box(kit.METAL2, x - 0.4, 13.54, x + 0.4, gnd_bus[1])

# pmos mirror, one finger a device, gates joined on the left, sources on the right
# the fingers lie along the row with the n-well tap over their whole length, because LU.a allows
# no more than 20 um from any p+ diffusion to a tap
pmos_end = pmos_x + PMOS_WIDTH
for index, finger in enumerate(FINGERS):
    y = pmos_y + index * PMOS_PITCH
    place(devices["bias_pmos"], pmos_x, y + 1.68, rotation=-QUARTER)
    box(kit.GATPOLY, pmos_x - 1.2, y + 0.34, pmos_x, y + 1.34)
    cuts(kit.CONT, pmos_x - 1.14, y + 0.34, pmos_x - 0.7, y + 1.34)
    box(kit.METAL1, pmos_end, y + 1.4, pmos_end + 1.4, y + 1.66)
    box(kit.METAL1, pmos_x, y + 0.02, pmos_end, y + 0.28)
    cuts(kit.VIA1, pmos_x + 0.2, y + 0.02, pmos_end - 0.2, y + 0.28)
    if finger == "A":
        box(kit.METAL2, pmos_x - 1.3, y, pmos_end, y + 0.3)
    else:
        box(kit.METAL2, pmos_x, y, pmos_end + 3.6, y + 0.3)
pmos_top = pmos_y + (len(FINGERS) - 1) * PMOS_PITCH + 1.68
box(kit.NWELL, pmos_x - 1.6, pmos_y - 0.62, pmos_end + 0.62, pmos_top + 2.6)
box(kit.PSD, pmos_x - 0.4, pmos_y - 0.18, pmos_end + 0.4, pmos_top + 0.18)
box(kit.METAL1, pmos_x - 1.3, pmos_y, pmos_x - 0.5, pmos_top)
cuts(kit.VIA1, pmos_x - 1.3, pmos_y, pmos_x - 0.5, pmos_top)
box(kit.METAL2, pmos_x - 1.3, pbias_bus[0], pmos_x - 0.5, pmos_top)
box(kit.METAL2, pmos_x - 1.3, pbias_bus[0], row_x + 7 * NPN_PITCH + 0.4, pbias_bus[1])

# n-well tap and sources to vcc, b drains to x
place(devices["bias_ntap"], pmos_x, pmos_top + 2.2, rotation=-QUARTER)
box(kit.METAL1, pmos_end + 1.28, pmos_y, pmos_end + 2.12, pmos_top + 2.12)
box(kit.METAL1, pmos_x, pmos_top + 1.28, vcc_trunk[1], pmos_top + 2.12)
stack(1, 4, vcc_trunk[0], pmos_top + 1.28, vcc_trunk[1], pmos_top + 2.12)
x_strap = (pmos_y + 1.5 * PMOS_PITCH - 0.25, pmos_y + 1.5 * PMOS_PITCH + 0.55)
box(kit.METAL2, pmos_end + 2.8, pmos_y + PMOS_PITCH, pmos_end + 3.6, pmos_y + 2 * PMOS_PITCH + 0.3)
box(kit.METAL2, pmos_end + 2.8, x_strap[0], x_trunk[1], x_strap[1])
stack(2, 4, x_trunk[0], x_strap[0], x_trunk[1], x_strap[1])

# trunks
box(kit.METAL4, vcc_trunk[0], 11.3, vcc_trunk[1], pmos_top + 2.12)
box(kit.METAL4, x_trunk[0], 2.0, x_trunk[1], x_strap[1])

# rf from mirror down to gnd
place(devices["bias_rf"], 4.0, 4.0, rotation=-QUARTER)
box(kit.METAL1, 3.5, 3.52, 3.9, mirror_bus[1])
box(kit.METAL1, 40.13, 0.44, 40.43, 3.98)
box(kit.METAL2, 1.0, 0.44, 1.8, gnd_bus[1])
box(kit.METAL1, 1.0, 0.44, 1.8, 0.94)
cuts(kit.VIA1, 1.0, 0.44, 1.8, 0.94)

# q4: collector to vcc, base to x, emitter is vb
place(devices["bias_npn2"], q4_x, core_y)
box(kit.METAL1, q4_x - 0.4, core_y + 1.02, q4_x + 0.4, core_y + 2.6)
stack(1, 2, q4_x - 0.4, core_y + 2.0, q4_x + 0.4, core_y + 2.6)
box(kit.METAL2, q4_x - 0.4, core_y + 2.0, q4_x + 0.4, 11.9)
stack(2, 3, q4_x - 0.4, 11.3, q4_x + 0.4, 11.9)
box(kit.METAL3, q4_x - 0.4, 11.3, vcc_trunk[1], 11.9)
cuts(kit.VIA3, vcc_trunk[0], 11.3, vcc_trunk[1], 11.9)
box(kit.METAL1, q4_x - 0.975, 2.0, q4_x - 0.4, core_y - 1.02)
stack(1, 3, q4_x - 0.975, 2.0, q4_x - 0.4, 2.6)
box(kit.METAL3, q4_x - 0.975, 2.0, x_trunk[1], 2.6)
cuts(kit.VIA3, x_trunk[0], 2.0, x_trunk[1], 2.6)
box(kit.METAL2, q4_x + 0.5, 0.0, q4_x + 1.5, core_y - 0.785)

# rpd from vb up to ve
place(devices["bias_rpd"], 42.3, 2.0)
box(kit.METAL1, 42.32, 1.0, 42.78, 1.87)
box(kit.METAL1, 42.32, 1.0, q4_x + 1.5, 1.5)
cuts(kit.VIA1, q4_x + 0.5, 1.0, q4_x + 1.5, 1.5)
stack(1, 3, 42.32, 11.13, 42.78, 11.53)
box(kit.METAL3, 42.3, 0.0, 42.9, 12.4)
stack(3, 5, 42.3, 11.6, 42.9, 12.4)
box(kit.METAL5, 42.3, 11.6, cc_x, 12.4)

# q3: collector to x, base and emitter to their pins
place(devices["bias_npn1"], q3_x, core_y)
box(kit.METAL1, q3_x - 0.4, core_y + 1.01, q3_x + 0.4, core_y + 2.5)
cuts(kit.VIA1, q3_x - 0.4, core_y + 1.9, q3_x + 0.4, core_y + 2.5)
box(kit.METAL2, q3_x - 0.4, core_y + 1.9, x_trunk[1], core_y + 2.5)
stack(2, 4, x_trunk[0], core_y + 1.9, x_trunk[1], core_y + 2.5)
box(kit.METAL1, q3_x - 0.975, 0.0, q3_x - 0.375, core_y - 1.02)
box(kit.METAL2, q3_x + 0.2, 0.0, q3_x + 0.925, core_y - 0.785)

# cc: top plate x through TopMetal1, bottom plate ve in Metal5
place(devices["bias_cc"], cc_x, cc_y)
stack(4, 5, x_trunk[0], 20.0, x_trunk[1], 21.64)
box(kit.METAL5, x_trunk[0] - 0.3, 20.0, x_trunk[1] + 0.3, 21.64)
cuts(kit.TOPVIA1, x_trunk[0] - 0.32, 20.0, x_trunk[1] + 0.32, 21.64)
box(kit.TOPMETAL1, x_trunk[0] - 0.32, 20.0, cc_x + 1.5, 21.64)

# pins
kit.pin(top, kit.METAL2, "gnd", 1.0, 4.0, 1.8, 6.0)
kit.pin(top, kit.METAL3, "iref", 0.0, iref_bus[0], 1.5, iref_bus[1])
kit.pin(top, kit.METAL3, "vcc", 0.0, vcc_bus[0], 1.5, vcc_bus[1])
kit.pin(top, kit.METAL3, "ve", 42.3, 0.0, 42.9, 1.0)
kit.pin(top, kit.METAL2, "vb", q4_x + 0.5, 0.0, q4_x + 1.5, 0.8)
kit.pin(top, kit.METAL1, "base", q3_x - 0.975, 0.0, q3_x - 0.375, 0.8)
kit.pin(top, kit.METAL2, "emitter", q3_x + 0.2, 0.0, q3_x + 0.925, 0.8)

library = gdstk.Library()
library.add(top, *top.dependencies(True))
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
library.write_gds(sys.argv[1])
