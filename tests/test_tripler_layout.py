import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOLERANCE_UM = 0.5


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tripler_core.gds"
    run = subprocess.run([sys.executable, os.path.join("layout", "tripler_core.py"), str(gds)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
    values = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("port", ["x", "gnd"])
def test_diodes_have_equal_series_connections(figures, port):
    one = figures[f"diode1_{port}_um"]
    two = figures[f"diode2_{port}_um"]
    assert one > 0 and two > 0
    difference = abs(one - two)
    assert difference <= TOLERANCE_UM, \
        f"series connections to {port} differ by {difference:.2f} um ({one:.2f} and {two:.2f} um)"
