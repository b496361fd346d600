import csv
import os
import sys

import numpy as np
import pytest

from wesmul import ctune, stability

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "tools"))

import ctune_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

CELL = """\
* a core
.subckt cascode_amp1 base emit mid casc cret coll gnd
xq1 mid base emit gnd npn13G2 Nx=5 m=2
xrbypass casc bypass gnd rsil w=4u l=0.5u ; about 3 ohm
xcbypass bypass cret cap_cmim w=25.82u l=25.82u ; 1 pF
.ends cascode_amp1
"""


def load(name):
    return stability.load(os.path.join(CASES, name))


# maximum gain

def test_available_gain_where_unconditionally_stable():
    gain, available, s21 = stability.gain_at(load("gain_available.s2p"), 75e9)
    assert available
    assert gain == pytest.approx(10 * np.log10(4.0), abs=1e-6)
    assert s21 == pytest.approx(20 * np.log10(2.0), abs=1e-6)


def test_stable_gain_where_potentially_unstable():
    gain, available, _ = stability.gain_at(load("gain_stable.s2p"), 25e9)
    assert not available
    assert gain == pytest.approx(10.0, abs=1e-6)


def test_available_gain_agrees_with_scikit_rf():
    network = load("gain_available.s2p")
    gain, _ = stability.max_gain(network.s)
    assert gain == pytest.approx(np.abs(network.max_gain), rel=1e-9)


def test_gain_off_the_sweep_fails():
    with pytest.raises(stability.TouchstoneError, match="no point at 75.5 GHz"):
        stability.gain_at(load("gain_available.s2p"), 75.5e9)


# kit sizes

def test_cap_side_gives_back_its_capacitance():
    for capacitance in (50, 1000, 4000):
        side = ctune.cap_side_um(capacitance)
        assert ctune.cap_ff(side, side) == pytest.approx(capacitance, rel=1e-9)


def test_rsil_sizes():
    assert ctune.rsil_size_um(3.1) == (4.0, 0.5)
    width, length = ctune.rsil_size_um(10)
    assert width == 4.0 and ctune.rsil_ohm(width, length) == pytest.approx(10, abs=0.01)
    width, length = ctune.rsil_size_um(1.5)
    assert width > 4.0 and length == 0.5 and ctune.rsil_ohm(width, length) == pytest.approx(1.5, abs=0.01)


def test_spice_numbers():
    assert ctune.spice_number("5p") == pytest.approx(5e-12)
    assert ctune.spice_number("25.82u") == pytest.approx(25.82e-6)
    assert ctune.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ctune.BenchError):
        ctune.spice_number("{lbase}")


# the swept copy of a cell

def test_bypass_lines_become_parameters():
    text, drawn = ctune.swept_cell(CELL, "cascode_amp1")
    assert drawn == {"cap_w_um": pytest.approx(25.82), "cap_l_um": pytest.approx(25.82),
                     "rsil_w_um": pytest.approx(4.0), "rsil_l_um": pytest.approx(0.5)}
    assert "w=25.82u" not in text and "xrbypass" not in text
    assert "xq1 mid base emit gnd npn13G2 Nx=5 m=2" in text
    assert "xctune bypass cret cap_cmim w={tune_cap_w} l={tune_cap_l}" in text
    assert "rtune casc bypass 1m" in text
    assert text.strip().endswith(".ends cascode_amp1")


def test_an_extracted_bypass_with_no_resistor():
    extracted = """\
.subckt cascode_amp2 base emit mid casc cret coll gnd
X0 casc cret cap_cmim l=25.82u w=25.82u
X1 coll casc mid gnd npn13g2 nx=8
Cw0 cret gnd 1.6e-14
.ends cascode_amp2
"""
    text, drawn = ctune.swept_cell(extracted, "cascode_amp2")
    assert drawn["rsil_l_um"] == 0.0 and drawn["cap_w_um"] == pytest.approx(25.82)
    assert "X0 " not in text and "Cw0 cret gnd 1.6e-14" in text
    assert "xctune tune_plate cret cap_cmim" in text


def test_a_cell_without_a_bypass_fails():
    with pytest.raises(ctune.BenchError, match="needs one cap_cmim on cret, has 0"):
        ctune.swept_cell(CELL.replace("cret cap_cmim", "mid cap_cmim"), "cascode_amp1")
    with pytest.raises(ctune.BenchError, match="needs one rsil from casc to bypass, has 0"):
        ctune.swept_cell(CELL.replace("casc bypass gnd rsil", "mid bypass gnd rsil"), "cascode_amp1")


def test_netlist_gets_the_swept_cell_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias_cell a b\nr1 a b 1\n.ends bias_cell\n" + CELL.split("\n", 1)[1])
    replaced, drawn = ctune.own_netlist(str(netlist), "cascode_amp1")
    assert ".subckt bias_cell a b\nr1 a b 1\n.ends bias_cell" in replaced
    assert "xctune" in replaced and "xcbypass" not in replaced
    assert drawn["rsil_w_um"] == pytest.approx(4.0)


def test_header_loses_the_stage_name(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=2.5\n.param stage=amp1\n")
    folder = tmp_path / "run"
    folder.mkdir()
    text = open(ctune.own_header(str(header), str(folder))).read()
    assert ".param stage" not in text and ".param vdd=2.5" in text


def test_grid_starts_with_the_drawn_bypass_once():
    stage = ctune.Stage("cascode_amp1", "amp75.sp", "lbase_amp1", 75e9, (50, 1000), (0, 3.1))
    side = round(ctune.cap_side_um(1000), 2)
    drawn = {"cap_w_um": side, "cap_l_um": side, "rsil_w_um": 4.0, "rsil_l_um": 0.5}
    points = ctune.grid(stage, drawn)
    assert points[0]["drawn"] == 1 and len(points) == 4
    assert points[0]["resistance_ohm"] == pytest.approx(3.12, abs=0.01)
    small = [point["resistance_ohm"] for point in points if point["capacitance_ff"] < 100]
    assert small == [0.0, pytest.approx(3.12, abs=0.01)]


# the table

def write_corner(build, stage, corner, mu=1.1, drop=False):
    folder = build / "spec" / "ctune" / f"{corner}_stage_{stage}"
    folder.mkdir(parents=True)
    with open(folder / "ctune.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=ctune.FIELDS)
        writer.writeheader()
        for drawn, capacitance in ((1, 1000.0), (0, 50.0)):
            for scale in ctune.SCALES:
                if drop and not drawn and scale == 1.4:
                    continue
                writer.writerow({"stage": stage, "corner": corner, "scale": scale, "inductance_ph": 5 * scale,
                                 "capacitance_ff": capacitance, "resistance_ohm": 3.12, "cap_w_um": 25.8,
                                 "cap_l_um": 25.8, "rsil_w_um": 4.0, "rsil_l_um": 0.5, "drawn": drawn,
                                 "gain_db": 9.0, "available": 1, "s21_db": 17.5, "mu": mu, "mu_freq_ghz": 36,
                                 "loop_max": 0.9, "encirclements": 0})
    (folder / "command.log").write_text("points = 6\ncpu_s = 42.0\n")


def test_table_of_one_stage_keeps_the_others(tmp_path):
    doc = tmp_path / "ctune.md"
    for stage in ("amp1", "amp2"):
        build = tmp_path / stage
        for corner in ctune_table.CORNERS:
            write_corner(build, stage, corner, mu=1.2 if stage == "amp1" else 1.3)
        ctune_table.main(["ctune_table.py", str(build), stage, str(doc)])
    text = doc.read_text()
    assert text.startswith("# Cascode base bypass sweep")
    assert "Not swept yet (`make ctune STAGE=driver`)" in text
    assert "1.200 (36)" in text and "1.300 (36)" in text
    assert text.index("## amp75 stage 1") < text.index("## amp75 stage 2")
    assert "| 1000, drawn | 3.1 | 3.50 |" in text
    assert "42 CPU-seconds at tt" in text


def test_table_fails_without_a_corner(tmp_path):
    write_corner(tmp_path, "amp2", "tt")
    with pytest.raises(ctune_table.TableError, match="no sweep at ff_cold"):
        ctune_table.section(str(tmp_path), "amp2")


def test_table_fails_on_a_missing_point(tmp_path):
    write_corner(tmp_path, "amp2", "tt")
    write_corner(tmp_path, "amp2", "ff_cold", drop=True)
    with pytest.raises(ctune_table.TableError, match="different points"):
        ctune_table.section(str(tmp_path), "amp2")


def test_table_fails_on_a_figure_that_is_not_a_number(tmp_path):
    write_corner(tmp_path, "driver", "tt")
    write_corner(tmp_path, "driver", "ff_cold")
    path = tmp_path / "spec" / "ctune" / "tt_stage_driver" / "ctune.csv"
    path.write_text(path.read_text().replace(",1.1,36,", ",nan,36,", 1))
    with pytest.raises(ctune_table.TableError, match="mu is not finite"):
        ctune_table.section(str(tmp_path), "driver")
