"""Bypass sweep of one cascode stage at one corner, the command bench of make ctune.

The stage's own copy of its cell, as the run's netlist holds it (extracted
where the cell is drawn), carries the bypass as parameters: a square cap_cmim
on cret, through an rsil from casc where the resistance is not zero (4 um wide,
wider below 3.1 ohm). Each point runs one S-parameter sweep of the stage alone
and, for amp75's stages, one of the whole amplifier; the other stage of amp75
alone is swept once, for the interstage cut.
"""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

from wesmul import phase_noise, stability

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit values at tt: cmim area and fringe, rsil sheet and end resistance (4.5 ohm um at each end)
CMIM_AREA_FF = 1.5
CMIM_FRINGE_FF = 0.04
RSIL_SHEET = 7.0
RSIL_END = 4.5
RSIL_WIDTH_UM = 4.0
RSIL_SHORTEST_UM = 0.5

SCALES = (0.7, 1.0, 1.4)
SWEEP = "sp lin 150 1e9 150e9"

ANALYSIS = re.compile(r"^Doing analysis at TEMP = ([-+0-9.e]+) ", re.MULTILINE)
FAILED = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)

# with no resistor, a 1 mohm link keeps the resistor's node and the wiring on it
SWEPT_BYPASS = """\
.if (tune_rsil_l > 0)
xrtune casc {node} gnd rsil w={{tune_rsil_w}} l={{tune_rsil_l}}
.else
rtune casc {node} 1m
.endif
xctune {node} cret cap_cmim w={{tune_cap_w}} l={{tune_cap_l}}
"""

BIAS = """\
xref_{name} vcc iref_{name} ref100u
xbias_{name} vcc iref_{name} vb_{name} base_{name} emitter_{name} 0 0 bias_cell
xtrim_{name} vb_{name} base_{name} emitter_{name} 0 0 bias_trim_{name}
cwire_{name} vb_{name} 0 {{cwire_bias}}
"""

# the detect path's tap is part of the driver's input match
DRIVER_PARTS = {"stage": "xdriver port1 port2 vcc vb_driver 0 0 driver\n"
                         "xref_det vcc iref_det ref100u\n"
                         "xdetector port1 vdet vdet_ref vcc iref_det 0 detector\n"
                         "radc_det vdet 0 100k\ncadc_det vdet 0 2p\nradc_ref vdet_ref 0 100k\ncadc_ref vdet_ref 0 2p"}
AMP_PARTS = {
    "amp1": "xstage1 port1 port2 vcc vb_amp1 0 0 amp75_stage1",
    "amp2": "xstage2 port1 port2 vcc vb_amp2 0 0 amp75_stage2",
    "whole": "xamp port1 port2 vcc vb_amp1 0 vb_amp2 0 0 amp75",
}


class BenchError(RuntimeError):
    """A simulation of the sweep failed or gave no figure."""


FIELDS = ["stage", "corner", "scale", "inductance_ph", "capacitance_ff", "resistance_ohm", "cap_w_um",
          "cap_l_um", "rsil_w_um", "rsil_l_um", "drawn", "gain_db", "available", "s21_db", "mu", "mu_freq_ghz",
          "loop_max", "encirclements"]


@dataclass(frozen=True)
class Stage:
    cell: str
    design: str
    inductance: str
    frequency: float
    capacitances_ff: tuple
    resistances: tuple


STAGES = {
    "driver": Stage("cascode_driver", "driver.sp", "lbase_driver", 25e9,
                    (100, 200, 500, 1000, 2000, 3000, 4000), (0, 1.5, 3.1, 6, 10, 20, 30)),
    "amp1": Stage("cascode_amp1", "amp75.sp", "lbase_amp1", 75e9,
                  (50, 100, 200, 500, 1000, 2000), (0, 1.5, 3.1, 6, 10, 20, 30)),
    "amp2": Stage("cascode_amp2", "amp75.sp", "lbase_amp2", 75e9,
                  (50, 100, 200, 500, 1000, 2000), (0, 1.5, 3.1, 6, 10, 20, 30)),
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cap_ff(width_um, length_um):
    return CMIM_AREA_FF * width_um * length_um + 2 * CMIM_FRINGE_FF * (width_um + length_um)


def cap_side_um(capacitance_ff):
    """Side of the square cap_cmim of this capacitance at tt."""
    fringe = 4 * CMIM_FRINGE_FF
    return (-fringe + math.sqrt(fringe ** 2 + 4 * CMIM_AREA_FF * capacitance_ff)) / (2 * CMIM_AREA_FF)


def rsil_ohm(width_um, length_um):
    return RSIL_SHEET * length_um / (width_um + 0.01) + 2 * RSIL_END / width_um


def rsil_size_um(ohms):
    """Width and length of an rsil of this resistance at tt: 4 um wide, or wider at the shortest length."""
    if rsil_ohm(RSIL_WIDTH_UM, RSIL_SHORTEST_UM) <= 1.01 * ohms:
        length = (ohms - 2 * RSIL_END / RSIL_WIDTH_UM) * (RSIL_WIDTH_UM + 0.01) / RSIL_SHEET
        return RSIL_WIDTH_UM, max(round(length, 2), RSIL_SHORTEST_UM)
    low, high = RSIL_WIDTH_UM, 1000.0
    if rsil_ohm(high, RSIL_SHORTEST_UM) > ohms:
        raise BenchError(f"{ohms:g} ohm is below what an rsil of {high:g} um width gives")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if rsil_ohm(middle, RSIL_SHORTEST_UM) > ohms else (low, middle)
    return round(high, 2), RSIL_SHORTEST_UM


def design_parameter(path, name):
    """Value of a .param line of a design file."""
    with open(path, encoding="ascii") as handle:
        found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", handle.read(), flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{path}: needs one .param {name} line, has {len(found)}")
    return spice_number(found[0])


def device(line):
    """(nodes, model, sizes) of an instance line, or None for any other line."""
    words = line.split(";")[0].split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word.lower() for word in words[1:] if "=" not in word]
    sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return positional[:-1], positional[-1], sizes


def size_um(sizes, key, line):
    if key not in sizes:
        raise BenchError(f"bypass line has no {key}: {line.strip()}")
    return spice_number(sizes[key]) * 1e6


def swept_cell(text, cell):
    """The cell's subcircuit with its bypass made parametric, and the bypass's sizes in um.

    The bypass is the cap_cmim on cret and the rsil, if any, from casc to its
    other plate. Both are found by model, so an extracted cell serves as well
    as the schematic, and the drawn wiring stays around the swept bypass.
    """
    body = []
    for line in text.splitlines():
        if body or re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE):
            body.append(line)
            if line.lower().startswith(".ends"):
                break
    if not body:
        raise BenchError(f"no .subckt {cell}")
    devices = [(number, device(line)) for number, line in enumerate(body) if device(line)]
    caps = [(number, found) for number, found in devices if found[1] == "cap_cmim" and "cret" in found[0]]
    if len(caps) != 1:
        raise BenchError(f"{cell}: needs one cap_cmim on cret, has {len(caps)}")
    number, (nodes, _, sizes) = caps[0]
    plate = [node for node in nodes if node != "cret"][0]
    drawn = {"cap_w_um": size_um(sizes, "w", body[number]), "cap_l_um": size_um(sizes, "l", body[number]),
             "rsil_w_um": 0.0, "rsil_l_um": 0.0}
    removed = {number}
    if plate != "casc":
        resistors = [(index, found) for index, found in devices
                     if found[1] == "rsil" and set(found[0][:2]) == {"casc", plate}]
        if len(resistors) != 1:
            raise BenchError(f"{cell}: needs one rsil from casc to {plate}, has {len(resistors)}")
        index, (_, _, sizes) = resistors[0]
        drawn.update(rsil_w_um=size_um(sizes, "w", body[index]), rsil_l_um=size_um(sizes, "l", body[index]))
        removed.add(index)
    kept = [line for index, line in enumerate(body) if index not in removed]
    node = plate if plate != "casc" else "tune_plate"
    kept[1:1] = SWEPT_BYPASS.format(node=node).splitlines()
    return "\n".join(kept) + "\n", drawn


def own_header(header, folder):
    """The corner's header without the stage's name, which ngspice would read as an expression."""
    with open(header, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not re.match(r"\s*\.param\s+stage\s*=", line, re.IGNORECASE)]
    if len(lines) - len(kept) != 1:
        raise BenchError(f"{header}: needs one .param stage line, has {len(lines) - len(kept)}")
    path = os.path.join(folder, "header.spice")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def own_netlist(netlist, cell):
    """The corner's netlist with the stage's cell swapped for its swept copy, and the drawn bypass."""
    with open(netlist, encoding="ascii") as handle:
        source = handle.read()
    pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(source)
    if len(found) != 1:
        raise BenchError(f"{netlist}: needs one .subckt {cell}, has {len(found)}")
    text, drawn = swept_cell(found[0], cell)
    return pattern.sub(lambda _: text, source), drawn


def grid(stage, drawn):
    """Every bypass of the sweep as kit sizes, the drawn one first."""
    points = [dict(drawn, drawn=1)]
    for capacitance in stage.capacitances_ff:
        side = round(cap_side_um(capacitance), 2)
        for ohms in stage.resistances:
            width, length = rsil_size_um(ohms) if ohms else (0.0, 0.0)
            point = {"cap_w_um": side, "cap_l_um": side, "rsil_w_um": width, "rsil_l_um": length, "drawn": 0}
            same = all(abs(point[key] - drawn[key]) < 0.005 for key in drawn)
            if not same:
                points.append(point)
    for point in points:
        point["capacitance_ff"] = cap_ff(point["cap_w_um"], point["cap_l_um"])
        point["resistance_ohm"] = rsil_ohm(point["rsil_w_um"], point["rsil_l_um"]) if point["rsil_l_um"] else 0.0
    return points


def deck(name, stage, header, netlist, vdd, points, inductance):
    """The corner's deck: the other stage alone once, then each point at each scale, part by part."""
    if name == "driver":
        parts, biased = DRIVER_PARTS, ["driver"]
        fixed, swept = [], ["stage"]
    else:
        parts, biased = AMP_PARTS, ["amp1", "amp2"]
        other = "amp2" if name == "amp1" else "amp1"
        fixed, swept = [other], [name, "whole"]
    order = list(parts)
    lines = [
        f"wesmul bypass sweep of {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'bench', 'ref100u.sp')}",
        f".include {os.path.join(ROOT, 'design', stage.design)}",
        f".include {os.path.join(ROOT, 'design', 'detector.sp')}",
        f".include {os.path.join(ROOT, 'design', 'wesmul.sp')}",
        "",
        ".param part = 0",
        ".param tune_cap_w = 10u tune_cap_l = 10u tune_rsil_w = 4u tune_rsil_l = 0",
        f"vcc vcc 0 {vdd:g}",
    ]
    lines += [BIAS.format(name=block).rstrip("\n") for block in biased]
    lines += ["vport1 port1 0 dc 0 ac 1 portnum 1 z0 50", "vport2 port2 0 dc 0 ac 1 portnum 2 z0 50", ""]
    for number, part in enumerate(order):
        lines.append(f"{'.if' if number == 0 else '.elseif'} (part == {number})")
        lines.append(parts[part])
    lines += [".endif", "", ".control", "set num_threads=1"]

    def analysis(part, filename):
        lines.extend([f"alterparam part = {order.index(part)}", "reset", SWEEP, "let Rbase = 50",
                      f"wrs2p {filename}"])

    files = {}
    for part in fixed:
        files[part] = f"{part}.s2p"
        analysis(part, files[part])
    for number, point in enumerate(points):
        for scale in SCALES:
            lines.append(f"alterparam {stage.inductance} = {scale * inductance:.6e}")
            for key in ("cap_w", "cap_l", "rsil_w", "rsil_l"):
                lines.append(f"alterparam tune_{key} = {point[key + '_um'] * 1e-6:.6e}")
            for part in swept:
                files[(number, scale, part)] = f"point{number:03d}_{scale:g}_{part}.s2p"
                analysis(part, files[(number, scale, part)])
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def run(folder, text, analyses, temp):
    """Run the deck; an error, a missed analysis or one at another temperature fails."""
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write(phase_noise.spiceinit())
    with open(os.path.join(folder, "ctune.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "ctune.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ctune.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    failed = FAILED.search(log)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise BenchError(f"{folder}/ctune.sp: {reason}, see ctune.log")
    temps = [float(value) for value in ANALYSIS.findall(result.stdout)]
    if len(temps) != analyses:
        raise BenchError(f"{folder}/ctune.sp: {len(temps)} analyses of {analyses}, see ctune.log")
    if any(abs(value - temp) > 1e-6 for value in temps):
        raise BenchError(f"{folder}/ctune.sp: analyses at {sorted(set(temps))} C, expected {temp:g} C")


def measure(name, stage, folder, points, files, inductance, corner):
    """One record for each point and scale, from the Touchstone files of the run."""
    def load(key):
        return stability.load(os.path.join(folder, files[key]))

    other = None
    if name != "driver":
        other = load("amp2" if name == "amp1" else "amp1")
    records = []
    for number, point in enumerate(points):
        for scale in SCALES:
            record = {key: point[key] for key in ("capacitance_ff", "resistance_ohm", "cap_w_um", "cap_l_um",
                                                  "rsil_w_um", "rsil_l_um", "drawn")}
            record.update(stage=name, corner=corner, scale=scale, inductance_ph=scale * inductance * 1e12)
            alone = load((number, scale, "stage" if name == "driver" else name))
            whole = alone if name == "driver" else load((number, scale, "whole"))
            record["gain_db"], record["available"], _ = stability.gain_at(alone, stage.frequency)
            record["available"] = int(record["available"])
            record["s21_db"] = stability.gain_at(whole, stage.frequency)[2]
            record["mu"], frequency, _, _ = stability.least_mu(whole)
            record["mu_freq_ghz"] = frequency / 1e9
            if other is None:
                record["loop_max"], record["encirclements"] = "", ""
            else:
                halves = (alone, other) if name == "amp1" else (other, alone)
                record["loop_max"], record["encirclements"] = stability.interstage(*halves)
            records.append(record)
    return records


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        name = os.environ["SIGNOFF_STAGE"]
    except KeyError as missing:
        print(f"ctune: {missing.args[0]} is not set (make ctune STAGE=driver|amp1|amp2 sets the stage)",
              file=sys.stderr)
        return 2
    if name not in STAGES:
        print(f"ctune: stage '{name}' is none of {', '.join(STAGES)}", file=sys.stderr)
        return 2
    stage = STAGES[name]

    try:
        inductance = design_parameter(os.path.join(ROOT, "design", stage.design), stage.inductance)
        text, drawn = own_netlist(netlist, stage.cell)
        points = grid(stage, drawn)
        work = os.path.join(folder, "points")
        os.makedirs(work, exist_ok=True)
        swept_netlist = os.path.join(work, "cells.spice")
        with open(swept_netlist, "w", encoding="ascii") as handle:
            handle.write(text)
        deck_text, files = deck(name, stage, own_header(header, work), swept_netlist, vdd, points, inductance)
        run(work, deck_text, len(files), temp)
        records = measure(name, stage, work, points, files, inductance, corner)
    except (BenchError, phase_noise.NoiseError, stability.TouchstoneError, OSError, ValueError) as error:
        print(f"ctune: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "ctune.csv"), "w", newline="", encoding="ascii") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(records)

    drawn_records = [record for record in records if record["drawn"]]
    nominal = next(record for record in drawn_records if record["scale"] == 1.0)
    print(f"points = {len(records)}")
    print(f"mu_drawn = {nominal['mu']:.4f}")
    print(f"mu_drawn_bracket = {min(record['mu'] for record in drawn_records):.4f}")
    print(f"gain_drawn_db = {nominal['gain_db']:.4f}")
    print(f"s21_drawn_db = {nominal['s21_db']:.4f}")
    if name != "driver":
        print(f"encirclements_drawn_bracket = {max(record['encirclements'] for record in drawn_records)}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
