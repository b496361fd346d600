import os
import re
import subprocess
import sys
from collections import defaultdict

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOLERANCE_UM = 0.5

# the schematic's return inductance for each cell: its file and parameter
RETURNS = {
    "cascode_driver": ("driver.sp", "lbase_driver"),
    "cascode_amp1": ("amp75.sp", "lbase_amp1"),
    "cascode_amp2": ("amp75.sp", "lbase_amp2"),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@pytest.fixture(scope="module", params=sorted(RETURNS))
def drawn(request, tmp_path_factory):
    cell = request.param
    gds = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
    run = subprocess.run([sys.executable, os.path.join("layout", "cascode.py"), cell, str(gds)], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
    values = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return cell, values


def schematic_henry(file_name, parameter):
    with open(os.path.join(ROOT, "design", file_name)) as deck:
        for line in deck:
            found = re.match(rf"\s*\.param\s+{parameter}\s*=\s*([0-9.eE+-]+)([a-zA-Z]?)\s*$", line)
            if found:
                return float(found.group(1)) * SCALE.get(found.group(2).lower(), 1.0)
    raise AssertionError(f"design/{file_name} sets no {parameter}")


def test_copies_have_equal_connections(drawn):
    cell, values = drawn
    copies = defaultdict(list)
    for name, value in values.items():
        found = re.fullmatch(r"(q[12])_(base|emitter|collector)_\d+_um", name)
        if found:
            copies[found.groups()].append(value)
    assert sorted(copies) == [(device, terminal) for device in ("q1", "q2")
                              for terminal in ("base", "collector", "emitter")], f"{cell}: printed {sorted(copies)}"
    for (device, terminal), lengths in copies.items():
        assert min(lengths) > 0
        spread = max(lengths) - min(lengths)
        assert spread <= TOLERANCE_UM, (f"{cell}: {device}'s {terminal} connections differ by {spread:.2f} um "
                                        f"({min(lengths):.2f} to {max(lengths):.2f} um)")


# the schematic's return stands for the whole bypass loop, casc wiring and capacitor return alike
def test_return_within_schematic(drawn):
    cell, values = drawn
    file_name, parameter = RETURNS[cell]
    assumed = schematic_henry(file_name, parameter) * 1e12
    drawn_ph = values["bypass_loop_ph"]
    assert values["return_ph"] > 0 and drawn_ph >= values["return_ph"]
    assert drawn_ph <= assumed, \
        f"{cell}: the drawn bypass loop is {drawn_ph:.2f} pH, above the {assumed:g} pH of {parameter} in design/{file_name}"
