"""python tools/iq_table.py BUILD [CORNERS SUPPLIES]: quiescent current of `make iq-sweep`, cell and mirror."""

import os
import re
import sys

COLUMNS = ["cell_driver", "cell_amp1", "cell_amp2", "mirror_driver", "mirror_amp1", "mirror_amp2"]
STAGES = ["driver", "amp1", "amp2"]
NETWORKS = {"cell": "compensated cell", "mirror": "resistor-fed mirror"}
TEMPERATURES = [-40.0, -15.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0]
CORNERS = ["tt", "ss_cold", "ff_cold"]
SUPPLIES = [2.3, 2.5, 2.7]
REFERENCE = ("tt", 2.5, 27.0)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SweepError(ValueError):
    """A run of the sweep is missing or incomplete."""


def read_run(log):
    """Supply and, for each temperature, every figure that the run printed."""
    if not os.path.isfile(log):
        raise SweepError(f"{log}: no such log")
    table, supplies, temperature = {}, set(), None
    with open(log) as handle:
        for line in handle:
            # figures are echoed as "name = value"; meas reports pad the sign and go on past the value
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise SweepError(f"{log}: {name} is not a number: {value.strip()}") from None
            if name == "temp_c":
                temperature = number
                table[temperature] = {}
            elif name == "vdd_v":
                supplies.add(round(number, 3))
            elif temperature is not None and (name.startswith(("iq_", "vce_", "vcb_", "ic_"))):
                table[temperature][name] = number
    if len(supplies) != 1:
        raise SweepError(f"{log}: printed {len(supplies)} supplies, expected one")
    if sorted(table) != TEMPERATURES:
        raise SweepError(f"{log}: temperatures {sorted(table)}, expected {TEMPERATURES}")
    for temperature, row in table.items():
        missing = [column for column in COLUMNS if f"iq_{column}_ma" not in row]
        if missing:
            raise SweepError(f"{log}: no {', '.join(missing)} at {temperature:g} C")
    return supplies.pop(), table


def read_sweep(build, corners=CORNERS, supplies=SUPPLIES):
    """Every run of the sweep as {(corner, vdd): {temp: {name: value}}}."""
    sweep = {}
    for corner in corners:
        for vdd in supplies:
            log = os.path.join(build, "spec", "iq_sweep", f"{corner}_vdd_{vdd:g}", "run.log")
            printed, table = read_run(log)
            if abs(printed - vdd) > 1e-6:
                raise SweepError(f"{log}: ran at {printed:g} V, expected {vdd:g} V")
            sweep[(corner, vdd)] = table
    return sweep


def current(sweep, column, corner, vdd, temperature):
    return sweep[(corner, vdd)][temperature][f"iq_{column}_ma"]


def drift(sweep, column, reference=REFERENCE):
    """Largest drift in % off the reference point, and the (corner, vdd, temp) where it lies."""
    if reference[:2] not in sweep:
        raise SweepError(f"the sweep has no run at {reference[0]}, {reference[1]:g} V")
    nominal = current(sweep, column, *reference)
    worst, where = None, None
    for (corner, vdd), table in sorted(sweep.items()):
        for temperature in sorted(table):
            value = 100.0 * abs(current(sweep, column, corner, vdd, temperature) / nominal - 1.0)
            if worst is None or value > worst:
                worst, where = value, (corner, vdd, temperature)
    return worst, where


def span(sweep, column):
    values = [current(sweep, column, corner, vdd, temperature)
              for (corner, vdd), table in sweep.items() for temperature in table]
    return min(values), max(values)


def comparison(sweep):
    """One row for each stage: reference current, range and drift of the cell and the mirror."""
    rows = []
    for stage in STAGES:
        row = {"stage": stage}
        for network in NETWORKS:
            column = f"{network}_{stage}"
            worst, where = drift(sweep, column)
            row[network] = {"nominal": current(sweep, column, *REFERENCE), "span": span(sweep, column),
                            "drift": worst, "where": where}
        rows.append(row)
    return rows


def place(where):
    corner, vdd, temperature = where
    return f"{corner} {vdd:g} V {temperature:g} C"


def main(argv):
    if len(argv) not in (1, 3):
        raise SystemExit("usage: iq_table.py BUILD [CORNERS SUPPLIES]")
    corners = argv[1].split(",") if len(argv) == 3 else CORNERS
    supplies = [float(value) for value in argv[2].split(",")] if len(argv) == 3 else SUPPLIES
    try:
        sweep = read_sweep(argv[0], corners, supplies)
        rows = comparison(sweep)
    except SweepError as error:
        raise SystemExit(f"iq_table: {error}")

    for (corner, vdd), table in sweep.items():
        print(f"quiescent current in mA, {corner} at {vdd:g} V")
        print("temp_c " + " ".join(f"{name:>13}" for name in COLUMNS))
        for temperature in sorted(table):
            print(f"{temperature:6.0f} " + " ".join(f"{table[temperature][f'iq_{name}_ma']:13.3f}" for name in COLUMNS))
        print()

    reference = f"{REFERENCE[0]}, {REFERENCE[1]:g} V, {REFERENCE[2]:g} C"
    print(f"largest drift off each network's own current at {reference}, over {', '.join(corners)}, "
          f"{min(supplies):g} to {max(supplies):g} V, {min(TEMPERATURES):g} to {max(TEMPERATURES):g} C")
    header = f"{'stage':8}"
    for network in NETWORKS:
        header += f" | {network + ' mA':>9} {'range mA':>13} {'drift %':>8} {'at':<22}"
    print(header)
    for row in rows:
        line = f"{row['stage']:8}"
        for network in NETWORKS:
            entry = row[network]
            low, high = entry["span"]
            line += (f" | {entry['nominal']:9.2f} {low:6.2f}-{high:<6.2f} {entry['drift']:8.1f} "
                     f"{place(entry['where']):<22}")
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
