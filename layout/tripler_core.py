import math
import os
import sys

import gdstk

import kit

# diode of each instance, left to right; both diodes have their centroid in the middle of the row
ORDER = (1, 2, 2, 1, 1, 2, 2, 1)

WIDTH = 0.8
LEVEL = 1.2
TAP_PITCH = 1.5
SHARED_RING = 0.9
CLEAR = 0.25
PSD_OVER = 0.03


snap = kit.snap
box = kit.box


def turned(bounds):
    # the devices are placed a quarter turn counterclockwise, which shortens the row
    (x0, y0), (x1, y1) = bounds
    return (-y1, x0), (-y0, x1)


def terminals(device):
    # drawn collector and base Metal1 and emitter Metal2, each found by the PCell's own label
    layers = {"C": (8, 0), "B": (8, 0), "E": (10, 0)}
    found = {}
    for label in device.labels:
        for polygon in device.polygons:
            if layers.get(label.text) == (polygon.layer, polygon.datatype) and polygon.contain(label.origin):
                found[label.text] = turned(polygon.bounding_box())
    if sorted(found) != ["B", "C", "E"]:
        raise RuntimeError(f"npn13G2 terminals not found: {sorted(found)}")
    return found


def fingers(device, emitter):
    # extent of the emitter fingers' Metal1, which lies inside the emitter plate
    (left, bottom), (right, top) = emitter
    corners = []
    for polygon in device.polygons:
        if (polygon.layer, polygon.datatype) != kit.METAL1:
            continue
        (x0, y0), (x1, y1) = turned(polygon.bounding_box())
        if left <= x0 and x1 <= right and bottom <= y0 and y1 <= top:
            corners += [(x0, y0), (x1, y1)]
    if not corners:
        raise RuntimeError("npn13G2 emitter fingers not found")
    xs, ys = zip(*corners)
    return (min(xs), min(ys)), (max(xs), max(ys))


def via_stack(cell, x, y, bottom, top):
    metals = (kit.METAL1, kit.METAL2, kit.METAL3)
    cuts = (kit.VIA1, kit.VIA2)
    for level in range(bottom, top):
        for offset in (-0.205, 0.205):
            box(cell, cuts[level - 1], x + offset - 0.095, y - 0.095, x + offset + 0.095, y + 0.095)
    for level in range(bottom, top + 1):
        box(cell, metals[level - 1], x - 0.4, y - 0.175, x + 0.4, y + 0.175)


def length(path):
    return sum(math.dist(a, b) for a, b in zip(path, path[1:]))


def tree(leaves, levels):
    """Paths from the root to every leaf of a binary tree, one level of horizontal wire per entry of levels.

    Each node sits where its two branches are equally long, so every leaf is the same distance from the root.
    """
    nodes = [[[leaf]] for leaf in leaves]
    for level in levels:
        parents = []
        for first in range(0, len(nodes), 2):
            (left, right) = nodes[first:first + 2]
            (x1, y1), (x2, y2) = left[0][0], right[0][0]
            reach1 = abs(level - y1) + length(left[0])
            reach2 = abs(level - y2) + length(right[0])
            x = snap((x1 + x2 + reach2 - reach1) / 2)
            if not x1 <= x <= x2:
                raise RuntimeError(f"no balanced node between {x1} and {x2} um")
            parents.append([[(x, level), (x1, level)] + path for path in left]
                           + [[(x, level), (x2, level)] + path for path in right])
        nodes = parents
    (root,) = nodes
    return root


def draw(cell, paths):
    half = WIDTH / 2
    for path in paths:
        for (x0, y0), (x1, y1) in zip(path, path[1:]):
            box(cell, kit.METAL3, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def effective(paths, diodes, diode):
    # drawn length weighted by the square of each segment's share of one diode's current
    share = {}
    count = diodes.count(diode)
    for path, owner in zip(paths, diodes):
        if owner != diode:
            continue
        for segment in zip(path, path[1:]):
            share[segment] = share.get(segment, 0) + 1 / count
    return sum(math.dist(*segment) * part ** 2 for segment, part in share.items())


def taps(cell, tap, x0, y0, x1, y1):
    # ptap1 cells from (x0, y0) to (x1, y1), which bound their diffusion
    (left, bottom), (right, top) = tap.bounding_box()
    size = right - left - 2 * PSD_OVER
    horizontal = x1 - x0 > y1 - y0
    span = (x1 - x0) if horizontal else (y1 - y0)
    count = int((span - size) // TAP_PITCH) + 2
    step = (span - size) / (count - 1)
    for index in range(count):
        offset = snap(index * step)
        cell.add(gdstk.Reference(tap, (x0 + offset, y0) if horizontal else (x0, y0 + offset)))


def main(path):
    device = kit.pcells({"tripler_npn": ("npn13G2", {"Nx": 2})})["tripler_npn"]
    tap = kit.fixed_cell("ptap1")
    pins = terminals(device)
    (left, bottom), (right, top) = turned(device.bounding_box())
    (collector, base, emitter) = (pins["C"], pins["B"], pins["E"])
    cell = gdstk.Cell("tripler_core")

    # devices in one row, all turned alike; neighbours share the devices' own substrate ring
    pitch = snap(right - left - SHARED_RING)
    centres = [snap((index - (len(ORDER) - 1) / 2) * pitch) for index in range(len(ORDER))]

    # a Metal1 strap ties base to emitter at one end of the emitter plate, under the emitter's via
    # stack, and the collector bar reaches its own via stack through a tab beyond the other end
    emitter_up = emitter[1][1] - 0.145
    emitter_down = emitter[0][1] + 0.145
    collector_up = emitter[1][1] + 0.45
    collector_down = emitter[0][1] - 0.45

    # keep straps and vias CLEAR of the emitter fingers, because a near-touching strap once gave
    # Magic an infinite coupling capacitance and the extraction timed out
    (_, finger_bottom), (_, finger_top) = fingers(device, emitter)
    if min(emitter_up - 0.175 - finger_top, finger_bottom - emitter_down - 0.175) < CLEAR:
        raise RuntimeError("base-emitter strap too near the emitter fingers")

    x_leaves, gnd_leaves = [], []
    for centre, diode in zip(centres, ORDER):
        cell.add(gdstk.Reference(device, (centre, 0), rotation=math.pi / 2))

        # diode one reaches x from its base and emitter and gnd from its collector, diode two the other way round
        if diode == 1:
            (strap_y, collector_y) = (emitter_up, collector_down)
            riser = (collector_down, collector[0][1] + 0.3)
        else:
            (strap_y, collector_y) = (emitter_down, collector_up)
            riser = (collector[1][1] - 0.3, collector_up)

        box(cell, kit.METAL1, centre - 0.4, strap_y - 0.175, centre + base[1][0], strap_y + 0.175)
        via_stack(cell, centre, strap_y, 1, 3)
        box(cell, kit.METAL1, centre + collector[0][0], collector_y - 0.225, centre + 0.4, collector_y + 0.225)
        box(cell, kit.METAL1, centre + collector[0][0], riser[0], centre + collector[1][0], riser[1])
        via_stack(cell, centre, collector_y, 1, 3)

        ends = [(centre, strap_y), (centre, collector_y)]
        if diode == 2:
            ends.reverse()
        x_leaves.append(ends[0])
        gnd_leaves.append(ends[1])

    # equal-length trees on Metal3, x above the row and gnd below
    highest = max(y for _, y in x_leaves)
    lowest = min(y for _, y in gnd_leaves)
    x_paths = tree(x_leaves, [highest + 0.6 + LEVEL * step for step in range(3)])
    gnd_paths = tree(gnd_leaves, [lowest - 0.6 - LEVEL * step for step in range(3)])
    draw(cell, x_paths)
    draw(cell, gnd_paths)

    # ptap1 ring, its diffusion abutting the devices' substrate rings
    (tap_left, tap_bottom), (tap_right, tap_top) = tap.bounding_box()
    size = tap_right - tap_left - 2 * PSD_OVER
    ring_left = centres[0] + left - PSD_OVER - size
    ring_right = centres[-1] + right + PSD_OVER + size
    ring_bottom = bottom - PSD_OVER - size
    ring_top = top + PSD_OVER + size
    sides = ((ring_left, ring_top - size, ring_right, ring_top),
             (ring_left, ring_bottom, ring_right, ring_bottom + size),
             (ring_left, ring_bottom, ring_left + size, ring_top),
             (ring_right - size, ring_bottom, ring_right, ring_top))
    for index, (x0, y0, x1, y1) in enumerate(sides):
        inset = 0 if index < 2 else size + 0.3
        taps(cell, tap, x0, y0 + inset, x1, y1 - inset)
        box(cell, kit.METAL1, x0 + 0.14, y0 + 0.14, x1 - 0.14, y1 - 0.14)
        box(cell, kit.PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)

    # pins at the roots; gnd also meets the ring there
    (x_root, gnd_root) = (x_paths[0][0], gnd_paths[0][0])
    kit.pin(cell, kit.METAL3, "x", x_root[0] - 0.8, x_root[1] - 0.4, x_root[0] + 0.8, x_root[1] + 1.2)
    via_stack(cell, gnd_root[0], ring_bottom + size / 2, 1, 3)
    kit.pin(cell, kit.METAL3, "gnd", gnd_root[0] - 0.8, gnd_root[1] - 0.4, gnd_root[0] + 0.8,
            ring_bottom + size / 2 + 0.175)

    library = gdstk.Library("tripler_core")
    library.add(cell, device, tap)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)

    # mean over each diode's four instances, which the trees make equal
    diodes = list(ORDER)
    for name, paths in (("x", x_paths), ("gnd", gnd_paths)):
        for diode in (1, 2):
            lengths = [length(path) for path, owner in zip(paths, diodes) if owner == diode]
            print(f"diode{diode}_{name}_um = {sum(lengths) / len(lengths):.2f}")
    for name, paths in (("x", x_paths), ("gnd", gnd_paths)):
        print(f"{name}_effective_um = {max(effective(paths, diodes, diode) for diode in (1, 2)):.2f}")


if __name__ == "__main__":
    main(sys.argv[1])
