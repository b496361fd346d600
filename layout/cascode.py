"""Draws a cascode core (cascode_driver, cascode_amp1 or cascode_amp2) into the GDS file named on the command line.

Every size comes from design/CELL.sp. The figures go to stdout as name = value lines.
"""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = ["base", "emit", "mid", "casc", "cret", "coll", "gnd"]
MU0 = 4e-7 * math.pi

# largest mean stage current while driven, at tt and the hot corners (datasheet, DC power); the ratings
# hold at 105 C, and the cold corners' larger currents wear the metal far more slowly
STAGE_MA = {"cascode_driver": 24.9, "cascode_amp1": 8.6, "cascode_amp2": 16.2}
# bounds on the mean base currents: q1's at a beta of 100, q2's above the tens of uA that the chain prints
Q1_BETA = 100
Q2_BASE_MA = 0.1

# SG13G2 Process Specification: current ratings (2.15), sheet and via resistances (2.13, 2.14), thicknesses (2.16)
RATING = {"Metal1": 1.0, "Metal2 to Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_RATING = {kit.VIA1: 0.4, kit.VIA2: 0.4, kit.VIA3: 0.4, kit.VIA4: 0.4, kit.TOPVIA1: 1.4, kit.TOPVIA2: 10.0}
METAL5_OHM_SQUARE = 0.088
VIA_OHM = 9.0
METAL1_TO_METAL5_UM = 0.21 + 4 * 0.54 + 3 * 0.49 + 0.245

# placement, in um
SHARED_RING = 0.9
GAP = 0.25
RING_INSET = 0.45
COLLECTOR_CLEAR = 0.93
EMITTER_SHIFT = 0.77
EMITTER_STRAP = 1.6
VIA_REACH = 1.2
MID_CLEAR = 1.0
PAD_HEIGHT = 2.1
PAD_REACH = (3.17, 2.98)
EXIT_WIDTH = 0.5
BASE_WIDTH = 1.5
CASC_WIDTH = 3.0
METAL1_SPACE = 0.3
TOPMETAL1_SPACE = 1.64
TOPMETAL2_SPACE = 2.0
# EXTB.c keeps the resistor's EXTBlock 0.31 um from the rings' pSD
OUTLINE_CLEAR = 0.35
MIM_MARGIN = 0.6
ROW_DEPTH = 1.0
LONG_UM = 20.0

snap = kit.snap


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def cell_devices(name):
    """q1 and q2 as (Nx, m), and the bypass from casc to cret as a list of (model, w, l) in um."""
    ports, elements = None, []
    with open(os.path.join(ROOT, "design", f"{name}.sp")) as deck:
        for line in deck:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and words[1] == name:
                ports = words[2:]
            elif words[0].lower() == ".ends" and ports is not None:
                break
            elif ports is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = {key.lower(): number(value) for key, value in
                              (word.split("=", 1) for word in words[1:] if "=" in word)}
                elements.append((nodes[-1], nodes[:-1], parameters))
    if ports != PORTS:
        raise RuntimeError(f"design/{name}.sp: no subcircuit {name} with the ports {' '.join(PORTS)}")

    transistors = {tuple(nodes[:3]): parameters for model, nodes, parameters in elements if model == "npn13G2"}
    q1, q2 = transistors.get(("mid", "base", "emit")), transistors.get(("coll", "casc", "mid"))
    if q1 is None or q2 is None or len(transistors) != 2:
        raise RuntimeError(f"{name} needs exactly q1 (mid base emit) and q2 (coll casc mid)")

    # series chain from casc to the capacitor, whose bottom plate is on cret
    passives = [element for element in elements if element[0] in ("rsil", "rppd", "cap_cmim")]
    chain, node = [], "casc"
    while node != "cret":
        step = [element for element in passives if node in element[1][:2]]
        if len(step) != 1 or step[0][2].get("m", 1) != 1:
            raise RuntimeError(f"{name}: the bypass is no chain of single devices at node {node}")
        model, nodes, parameters = step[0]
        passives.remove(step[0])
        if model == "cap_cmim" and (nodes[0] != node or passives):
            raise RuntimeError(f"{name}: the bypass must end in one cap_cmim, top plate first, on cret")
        chain.append((model, parameters["w"] * 1e6, parameters["l"] * 1e6))
        node = nodes[1] if nodes[0] == node else nodes[0]
    if chain[-1][0] != "cap_cmim":
        raise RuntimeError(f"{name}: the bypass must end in a cap_cmim on cret")
    return [(int(q["nx"]), int(q.get("m", 1))) for q in (q1, q2)], chain


def turned(bounds):
    # devices are placed a quarter turn counterclockwise, so their terminal bars run up the row
    (x0, y0), (x1, y1) = bounds
    return (-y1, x0), (-y0, x1)


def terminals(device):
    # collector and base Metal1 and emitter Metal2, each found by the PCell's own label
    layers = {"C": kit.METAL1, "B": kit.METAL1, "E": kit.METAL2}
    found = {}
    for label in device.labels:
        for polygon in device.polygons:
            if layers.get(label.text) == (polygon.layer, polygon.datatype) and polygon.contain(label.origin):
                found[label.text] = turned(polygon.bounding_box())
    if sorted(found) != ["B", "C", "E"]:
        raise RuntimeError(f"npn13G2 terminals not found: {sorted(found)}")
    return found


def strap_inductance(length, width):
    """Partial self-inductance in H of a thin flat strap, length along the current and width in um.

    Ruehli's closed form for a rectangular bar of no thickness (Inductance Calculations in a Complex
    Integrated Circuit Environment, IBM Journal of Research and Development, 1972), which holds for
    short wide straps too.
    """
    u = length / width
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.asinh(u) + u * math.asinh(1 / u) + u * u / 3
                                                   + 1 / (3 * u) - (1 + u * u) ** 1.5 / (3 * u))


def stacks_inductance(count, pitch, depth, height):
    """Partial inductance in H of count equal via stacks in a line, each a strap of depth by height in um,
    with the mutual inductance of parallel filaments between them."""
    def mutual(distance):
        return MU0 * 1e-6 / (2 * math.pi) * (height * math.asinh(height / distance)
                                             - math.hypot(height, distance) + distance)

    own = strap_inductance(height, depth)
    total = sum(own if first == second else mutual(abs(first - second) * pitch)
                for first in range(count) for second in range(count))
    return total / count ** 2


def connection_inductance(routes, width, first=(), last=()):
    """Partial inductance in H of routes in parallel, each segment weighted by the square of its share
    of the current; first and last give the widths of the end segments, width those of the others."""
    segments = {}
    for route in routes:
        pieces = list(zip(route, route[1:]))
        for index, (start, end) in enumerate(pieces):
            key = tuple(sorted((tuple(round(value, 3) for value in start), tuple(round(value, 3) for value in end))))
            from_end = len(pieces) - 1 - index
            if from_end < len(last):
                piece_width = last[len(last) - 1 - from_end]
            else:
                piece_width = first[index] if index < len(first) else width
            share = segments.get(key, (0.0, 0.0))[0] + 1 / len(routes)
            segments[key] = (share, piece_width)
    return sum(share ** 2 * strap_inductance(abs(x1 - x0) + abs(y1 - y0), piece_width)
               for ((x0, y0), (x1, y1)), (share, piece_width) in segments.items() if abs(x1 - x0) + abs(y1 - y0) > 1e-3)


def main(name, path):
    devices, bypass = cell_devices(name)
    (q1_nx, count), (q2_nx, q2_count) = devices
    if q2_count != count or count < 2 or count & (count - 1):
        raise RuntimeError(f"{name}: q1 and q2 need the same number of instances, a power of two from 2")
    levels = int(math.log2(count))
    resistors, (_, mim_w, mim_l) = bypass[:-1], bypass[-1]
    each = STAGE_MA[name] / count

    parts = kit.pcells({f"{name}_q1": ("npn13G2", {"Nx": q1_nx}), f"{name}_q2": ("npn13G2", {"Nx": q2_nx})})
    parts = {key: parts[f"{name}_{key}"] for key in ("q1", "q2")}
    cell = gdstk.Cell(name)

    # instance geometry, turned; q1 and q2 differ only in length
    pins = {key: terminals(parts[key]) for key in ("q1", "q2")}
    outline = {key: turned(parts[key].bounding_box()) for key in ("q1", "q2")}
    (left, _), (right, _) = outline["q1"]
    collector, base, emitter = pins["q1"]["C"], pins["q1"]["B"], pins["q1"]["E"]
    emitter_bar = (emitter[0][0], emitter[1][0])
    base_exit = (base[0][0], base[0][0] + EXIT_WIDTH)
    pitch = snap(right - left - SHARED_RING)
    centres = [snap((index - (count - 1) / 2) * pitch) for index in range(count)]

    # q2's collector strap rises away from the emitter and both emitter straps start at the bar's middle,
    # because q2's collector-to-emitter capacitance costs the amplifier its mu; q1's collector strap
    # lies over its bar, as mid to emit costs nothing
    collector_straps = {"q1": (left + RING_INSET, collector[1][0]),
                        "q2": (left + RING_INSET, emitter_bar[0] - COLLECTOR_CLEAR)}
    emitter_strap = (emitter_bar[0] + EMITTER_SHIFT, emitter_bar[0] + EMITTER_SHIFT + EMITTER_STRAP)
    emitter_pad_x = (emitter_bar[0], emitter_bar[0] + PAD_REACH[0])
    collector_pad_x = (collector[1][0] - PAD_REACH[1], collector[1][0])
    collector_x = {key: sum(strip) / 2 for key, strip in collector_straps.items()}
    emitter_x, base_x = sum(emitter_strap) / 2, sum(base_exit) / 2

    # each strap takes as many levels as the hot stage current needs
    rating = RATING["Metal2 to Metal5"]
    collector_top = {key: 1 + math.ceil(each / rating / (strip[1] - strip[0]) - 1e-9)
                     for key, strip in collector_straps.items()}
    emitter_top = 2 + max(1, math.ceil((each / rating - (emitter_bar[1] - emitter_bar[0])) / EMITTER_STRAP - 1e-9))
    if max(collector_top.values()) > 5 or emitter_top > 5:
        raise RuntimeError(f"{name}: {each:.1f} mA an instance needs more than Metal5 on its straps")

    # rows: q1 at the bottom, q2 above sharing its substrate ring
    q2_origin = snap(outline["q1"][1][1] - SHARED_RING - outline["q2"][0][1])
    ends = {key: (origin + min(pins[key]["C"][0][1], pins[key]["E"][0][1]),
                  origin + max(pins[key]["C"][1][1], pins[key]["E"][1][1]))
            for key, origin in (("q1", 0.0), ("q2", q2_origin))}
    (q1_low, q1_high), (q2_low, q2_high) = ends["q1"], ends["q2"]
    q1_base_low, q2_base_high = pins["q1"]["B"][0][1], q2_origin + pins["q2"]["B"][1][1]
    q1_bottom, q2_top = outline["q1"][0][1], q2_origin + outline["q2"][1][1]

    # the bypass's parts, and substrate taps as long as both rows
    recipes = {"mim": ("cmim", {"w": f"{mim_w:g}u", "l": f"{mim_l:g}u"}),
               "tap": ("ptap1", {"w": "0.78u", "l": f"{snap(q2_top - q1_bottom):g}u"})}
    recipes.update({f"r{index}": (model, {"w": f"{width:g}u", "l": f"{length:g}u"})
                    for index, (model, width, length) in enumerate(resistors)})
    more = kit.pcells({f"{name}_{key}": recipe for key, recipe in recipes.items()})
    parts.update({key: more[f"{name}_{key}"] for key in recipes})

    # straps along each bar
    for x in centres:
        for key, origin in (("q1", 0.0), ("q2", q2_origin)):
            low, high = ends[key]
            strip = collector_straps[key]
            cell.add(gdstk.Reference(parts[key], (x, origin), rotation=math.pi / 2))
            if key == "q1":
                kit.cuts(cell, kit.VIA1, x + collector[0][0], low, x + collector[1][0], high)
            else:
                kit.box(cell, kit.METAL1, x + collector[1][0] - VIA_REACH, low, x + collector[1][0], high)
                kit.cuts(cell, kit.VIA1, x + collector[1][0] - VIA_REACH, low, x + strip[1], high)
            kit.stack(cell, 2, collector_top[key], x + strip[0], low, x + strip[1], high)
            kit.cuts(cell, kit.VIA2, x + emitter_strap[0], low, x + emitter_bar[1], high)
            kit.stack(cell, 3, emitter_top, x + emitter_strap[0], low, x + emitter_strap[1], high)

    def join(x, strip, first, last, low, high):
        for level in range(first, last + 1):
            kit.box(cell, kit.METALS[level - 1], x + strip[0], low, x + strip[1], high)

    # mid: one block between the rows, clear of the bar ends that are not mid
    mid_low, mid_high = q1_high + MID_CLEAR, q2_low - MID_CLEAR
    kit.stack(cell, 2, max(collector_top["q1"], emitter_top), centres[0] + collector_straps["q1"][0], mid_low,
              centres[-1] + emitter_strap[1], mid_high)
    for x in centres:
        join(x, collector_straps["q1"], 2, collector_top["q1"], q1_high, mid_low)
        join(x, emitter_strap, 3, emitter_top, mid_high, q2_low)
        join(x, emitter_bar, 2, 2, mid_high, q2_low)
    mid_y = (mid_low + mid_high) / 2
    mid_routes = [[(x + collector_x["q1"], q1_high), (x + collector_x["q1"], mid_y), (x + emitter_x, mid_y),
                   (x + emitter_x, q2_low)] for x in centres]

    # emitter pads below q1 up to TopMetal1, collector pads above q2 up to TopMetal2
    emitter_pad_y = (q1_low - GAP - PAD_HEIGHT, q1_low - GAP)
    collector_pad_y = (q2_high + GAP, q2_high + GAP + PAD_HEIGHT)
    for x in centres:
        emit_cuts = kit.stack(cell, 2, 6, x + emitter_pad_x[0], emitter_pad_y[0], x + emitter_pad_x[1],
                              emitter_pad_y[1])
        join(x, emitter_bar, 2, 2, emitter_pad_y[1], q1_low)
        join(x, emitter_strap, 3, emitter_top, emitter_pad_y[1], q1_low)
        coll_cuts = kit.stack(cell, 2, 7, x + collector_pad_x[0], collector_pad_y[0], x + collector_pad_x[1],
                              collector_pad_y[1])
        join(x, collector_straps["q2"], 2, collector_top["q2"], q2_high, collector_pad_y[0])
    for level, number_of_cuts in list(enumerate(emit_cuts, 2)) + list(enumerate(coll_cuts, 2)):
        if number_of_cuts * CUT_RATING[kit.CUTS[level - 1]] < each:
            raise RuntimeError(f"{name}: {number_of_cuts} cuts above level {level} carry less than {each:.1f} mA")

    # emit tree on TopMetal1 and coll tree on TopMetal2, as wide as the hot stage current needs;
    # a tree of one level runs straight between the pads, a deeper one starts clear of them
    def thick_tree(level, metal, minimum, space, pads, leaf_x, direction):
        width = max(minimum, math.ceil(STAGE_MA[name] / RATING[metal] * 10) / 10)
        centre, edge = sum(pads) / 2, pads[direction > 0]
        first = edge + direction * (space + width / 2)
        tree_levels = [first + direction * (width + space) * step for step in range(levels)]
        if levels == 1:
            tree_levels = [centre]
        paths = kit.tree([(x + leaf_x, centre) for x in centres], tree_levels)
        for tree_path in paths:
            kit.wire(cell, kit.METALS[level - 1], tree_path, width)
        return paths, width

    emit_paths, emit_tree_width = thick_tree(6, "TopMetal1", 1.64, TOPMETAL1_SPACE, emitter_pad_y,
                                        sum(emitter_pad_x) / 2, -1)
    coll_paths, coll_tree_width = thick_tree(7, "TopMetal2", 2.0, TOPMETAL2_SPACE, collector_pad_y,
                                        sum(collector_pad_x) / 2, 1)
    emit_routes = [[(x + emitter_x, q1_low), (x + emitter_x, sum(emitter_pad_y) / 2)] + tree_path[::-1]
                   for x, tree_path in zip(centres, emit_paths)]
    coll_routes = [[(x + collector_x["q2"], q2_high), (x + collector_x["q2"], sum(collector_pad_y) / 2)]
                   + tree_path[::-1] for x, tree_path in zip(centres, coll_paths)]

    # base and casc trees on Metal1 under the pads; each leaf leaves its bar on a narrow exit
    def metal1_tree(leaf_y, direction, width):
        first = (q1_low - GAP - width / 2) if direction < 0 else (q2_high + GAP + width / 2)
        tree_levels = [first + direction * (width + METAL1_SPACE) * step for step in range(levels)]
        paths = kit.tree([(x + base_x, leaf_y) for x in centres], tree_levels)
        for tree_path in paths:
            kit.wire(cell, kit.METAL1, tree_path[:-1], width)
            (_, end_y), (leaf_x, _) = tree_path[-2], tree_path[-1]
            kit.box(cell, kit.METAL1, leaf_x - EXIT_WIDTH / 2, min(leaf_y, end_y), leaf_x + EXIT_WIDTH / 2,
                    max(leaf_y, end_y))
        return paths

    base_paths = metal1_tree(q1_base_low, -1, BASE_WIDTH)
    casc_paths = metal1_tree(q2_base_high, 1, CASC_WIDTH)
    (base_root_x, base_root_y), (x_root, y_root) = base_paths[0][0], casc_paths[0][0]
    base_pin_y = emitter_pad_y[0] - 1.0
    kit.wire(cell, kit.METAL1, [(base_root_x, base_root_y), (base_root_x, base_pin_y)], BASE_WIDTH)
    base_routes = [[(x + base_x, q1_base_low)] + tree_path[::-1] + [(base_root_x, base_pin_y)]
                   for x, tree_path in zip(centres, base_paths)]

    # bypass resistors in series above the casc root, clear of q2's substrate ring
    half = CASC_WIDTH / 2
    chain_y = max(y_root + half + METAL1_SPACE, q2_top + OUTLINE_CLEAR)
    reach, casc_end, terminal = y_root, [], (x_root - 2.0, y_root, x_root + 2.0, y_root)
    for index in range(len(resistors)):
        part = parts[f"r{index}"]
        (part_left, part_bottom), (part_right, _) = part.bounding_box()
        origin = (snap(x_root - (part_left + part_right) / 2), snap(chain_y - part_bottom))
        cell.add(gdstk.Reference(part, origin))
        bars = sorted((polygon.bounding_box() for polygon in part.polygons
                       if (polygon.layer, polygon.datatype) == kit.METAL1), key=lambda bounds: bounds[0][1])
        low_bar, high_bar = bars[0], bars[-1]
        kit.box(cell, kit.METAL1, x_root - half, reach, x_root + half, origin[1] + low_bar[1][1])
        casc_end = casc_end or [(x_root, origin[1] + (low_bar[0][1] + low_bar[1][1]) / 2)]
        terminal = (origin[0] + high_bar[0][0], origin[1] + high_bar[0][1],
                    origin[0] + high_bar[1][0], origin[1] + high_bar[1][1])
        reach, chain_y = terminal[1], terminal[3] + 0.6

    # stack from the last resistor, or the casc root itself, up to TopMetal1 clear of the collector pads
    x0, _, x1, _ = terminal
    stack_low = max(terminal[1], collector_pad_y[1] + 0.3)
    kit.box(cell, kit.METAL1, x_root - half, terminal[1], x_root + half, stack_low + 0.5)
    top_low = max(stack_low, collector_pad_y[1] + TOPMETAL1_SPACE)
    stack_high = max(stack_low + 1.0, top_low + 1.26)
    kit.stack(cell, 1, 5, x0, stack_low, x1, stack_high)
    kit.cuts(cell, kit.TOPVIA1, x0, top_low, x1, stack_high)

    # capacitor above, its top plate reached on TopMetal1 across its lower edge
    mim_x, mim_y = snap(x_root - mim_w / 2), snap(stack_high + 2 * MIM_MARGIN)
    cell.add(gdstk.Reference(parts["mim"], (mim_x, mim_y)))
    kit.box(cell, kit.TOPMETAL1, x0, top_low, x1, mim_y + 1.5)
    casc_end = casc_end or [(x_root, stack_low), (x_root, mim_y)]
    casc_routes = [[(x + base_x, q2_base_high)] + tree_path[::-1] + casc_end
                   for x, tree_path in zip(centres, casc_paths)]
    bypass_route = [((x0 + x1) / 2, (terminal[1] + terminal[3]) / 2), ((x0 + x1) / 2, mim_y)]

    # return: the bottom plate's Metal5 runs on over a row of stacks down to Metal1, the pin cret
    row_low = mim_y + mim_l + MIM_MARGIN
    row = (mim_x - MIM_MARGIN, row_low, mim_x + mim_w + MIM_MARGIN, row_low + ROW_DEPTH)
    kit.box(cell, kit.METAL5, row[0], mim_y + mim_l, row[2], row[3])
    row_cuts = kit.stack(cell, 1, 5, *row)[0]
    size, space, _, margin = kit.CUT_RULES[kit.VIA1]
    rows = int((ROW_DEPTH - 2 * margin + space + 1e-9) // (size + space))
    stacks = row_cuts // rows
    kit.pin(cell, kit.METAL1, "cret", row[0], row[1], row[0] + 2.0, row[3])

    # substrate taps beside the rows, joined below the emitter tree
    tap = parts["tap"]
    tap_width = tap.bounding_box()[1][0] - tap.bounding_box()[0][0] - 0.06
    sides = (centres[0] + left - 0.03 - tap_width, centres[-1] + right + 0.03)
    gnd_y = min([emitter_pad_y[0]] + [y - emit_tree_width / 2 for tree_path in emit_paths for _, y in tree_path]) - 1.0
    for side in sides:
        cell.add(gdstk.Reference(tap, (side, q1_bottom)))
        kit.box(cell, kit.METAL1, side + 0.14, gnd_y - 0.4, side + 0.64, q1_bottom + 1.0)
        kit.stack(cell, 1, 2, side - 0.01, gnd_y - 0.4, side + 0.79, gnd_y + 0.4)
    kit.box(cell, kit.METAL2, sides[0] - 0.01, gnd_y - 0.4, sides[1] + 0.79, gnd_y + 0.4)

    # pins
    kit.pin(cell, kit.METAL2, "gnd", sides[0] - 0.01, gnd_y - 0.4, sides[0] + 1.5, gnd_y + 0.4)
    kit.pin(cell, kit.METAL1, "base", base_root_x - BASE_WIDTH / 2, base_pin_y - 0.75,
            base_root_x + BASE_WIDTH / 2, base_pin_y + 0.75)
    for port, layer, (x, y), width in (("emit", kit.TOPMETAL1, emit_paths[0][0], emit_tree_width),
                                       ("coll", kit.TOPMETAL2, coll_paths[0][0], coll_tree_width)):
        kit.pin(cell, layer, port, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    mid_x = centres[0] + collector_straps["q1"][0]
    kit.pin(cell, kit.METAL2, "mid", mid_x, mid_low, mid_x + 1.5, mid_high)
    kit.pin(cell, kit.METAL1, "casc", x_root - half, y_root - half, x_root + half, y_root + half)

    library = gdstk.Library(name)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)

    # return: strap from the capacitor's centre to the middle of the row, then the row's stacks
    strap_length = (row[1] + row[3]) / 2 - (mim_y + mim_l / 2)
    strap_width = row[2] - row[0]
    strap = strap_inductance(strap_length, strap_width)
    row_stacks = stacks_inductance(stacks, (strap_width - 2 * margin + space) / stacks, ROW_DEPTH - 2 * margin,
                                   METAL1_TO_METAL5_UM)
    print(f"return_length_um = {strap_length:.2f}")
    print(f"return_width_um = {strap_width:.2f}")
    print(f"return_strap_ph = {strap * 1e12:.2f}")
    print(f"return_stacks = {stacks}")
    print(f"return_stacks_ph = {row_stacks * 1e12:.2f}")
    print(f"return_ph = {(strap + row_stacks) * 1e12:.2f}")
    print(f"return_mohm = {(METAL5_OHM_SQUARE * strap_length / strap_width + 4 * VIA_OHM / row_cuts) * 1e3:.0f}")

    # every connection's length, instance by instance, and its inductance, which extraction leaves out
    routes = {"base": base_routes, "emit": emit_routes, "mid": mid_routes, "casc": casc_routes, "coll": coll_routes}
    roles = {"base": [("q1", "base")], "emit": [("q1", "emitter")], "mid": [("q1", "collector"), ("q2", "emitter")],
             "casc": [("q2", "base")], "coll": [("q2", "collector")]}
    lengths = {}
    for port, port_routes in routes.items():
        values = [kit.path_length(route) for route in port_routes]
        lengths[port] = max(values)
        for owner, role in roles[port]:
            for index, value in enumerate(values, 1):
                print(f"{owner}_{role}_{index}_um = {value:.2f}")
    if resistors:
        lengths["bypass"] = kit.path_length(bypass_route)
    for port, value in lengths.items():
        print(f"{port}_um = {value:.2f}")
    print(f"over_{LONG_UM:.0f}_um = {' '.join(port for port, value in lengths.items() if value > LONG_UM) or 'none'}")

    q1_strap = collector_straps["q1"][1] - collector_straps["q1"][0]
    inductances = {
        "base": connection_inductance(base_routes, BASE_WIDTH, first=[EXIT_WIDTH]),
        "emit": connection_inductance(emit_routes, emit_tree_width,
                                      first=[emitter_pad_x[1] - emitter_pad_x[0]] * 2),
        "mid": connection_inductance(mid_routes, q1_strap, first=[q1_strap, mid_high - mid_low, EMITTER_STRAP]),
        "casc": connection_inductance(casc_routes, CASC_WIDTH, last=() if resistors else (CASC_WIDTH, x1 - x0)),
        "coll": connection_inductance(coll_routes, coll_tree_width,
                                      first=[collector_pad_x[1] - collector_pad_x[0]] * 2),
    }
    if resistors:
        inductances["bypass"] = connection_inductance([bypass_route], x1 - x0)
    for port, value in inductances.items():
        print(f"{port}_ph = {value * 1e12:.2f}")
    loop = strap + row_stacks + inductances["casc"] + inductances.get("bypass", 0.0)
    print(f"bypass_loop_ph = {loop * 1e12:.2f}")

    # mean current per um of width at each connection's most loaded part
    collector_strap_widths = {key: (collector_top[key] - 1) * (strip[1] - strip[0])
                        for key, strip in collector_straps.items()}
    emitter_strap_width = (emitter_bar[1] - emitter_bar[0]) + (emitter_top - 2) * EMITTER_STRAP
    stage = STAGE_MA[name]
    loads = {
        "base": [(stage / Q1_BETA, BASE_WIDTH, "Metal1"), (each / Q1_BETA, EXIT_WIDTH, "Metal1")],
        "emit": [(each, emitter_strap_width, "Metal2 to Metal5"), (stage, emit_tree_width, "TopMetal1")],
        "mid": [(each, collector_strap_widths["q1"], "Metal2 to Metal5"),
                (each, emitter_strap_width, "Metal2 to Metal5")],
        "casc": [(Q2_BASE_MA, CASC_WIDTH, "Metal1"), (Q2_BASE_MA / count, EXIT_WIDTH, "Metal1")],
        "coll": [(each, collector_strap_widths["q2"], "Metal2 to Metal5"), (stage, coll_tree_width, "TopMetal2")],
        "return": [(0.0, strap_width, "Metal2 to Metal5")],
    }
    print(f"stage_ma = {stage:.1f}")
    print("current_rating = SG13G2 Process Specification, section 2.15 (Maximum Current Densities)")
    for port, port_loads in loads.items():
        current, width, metal = max(port_loads, key=lambda load: load[0] / load[1] / RATING[load[2]])
        print(f"{port}_ma = {current:.2f}")
        print(f"{port}_ma_per_um = {current / width:.2f}")
        print(f"{port}_rating_ma_per_um = {RATING[metal]:.1f}")
        print(f"{port}_metal = {metal}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cascode.py CELL GDS")
    main(sys.argv[1], sys.argv[2])
