import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "tools"))

import datasheet  # noqa: E402

FIN = 25e9


@pytest.mark.parametrize("entries", [[("ss_hot", 3.9, "dBm"), ("ff_cold", 12.1, "dBm")],
                                     [("ff_cold", 12.1, "dBm"), ("ss_hot", 3.9, "dBm")]])
def test_worst_picks_in_both_orders(entries):
    assert datasheet.worst(entries, "min")[0] == "ss_hot"
    assert datasheet.worst(entries, "max")[0] == "ff_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        datasheet.worst([], "min")


def test_pae():
    # 10 dBm out, 0 dBm in, 90 mW: (10 - 1)/90
    assert datasheet.pae_pct(10.0, 0.0, 90.0) == pytest.approx(10.0)
    assert datasheet.pae_pct(10.0, 0.0, 90.0) > datasheet.pae_pct(10.0, 3.0, 90.0)


def test_spectrum_of_known_tones():
    periods, points = 16, 240
    time = np.arange(periods * points + 1) / (points * FIN)
    values = 0.4 * np.sin(2 * np.pi * 3 * FIN * time) + 0.02 * np.cos(2 * np.pi * 1.5 * FIN * time)
    frequencies, power = datasheet.spectrum_lines(time, values, FIN)
    third = np.argmin(np.abs(frequencies - 3 * FIN))
    half = np.argmin(np.abs(frequencies - 1.5 * FIN))
    assert power[third] == pytest.approx(10 * math.log10(0.4 ** 2 / 100 / 1e-3), abs=0.01)
    assert power[half] == pytest.approx(10 * math.log10(0.02 ** 2 / 100 / 1e-3), abs=0.01)
    assert power[np.argmin(np.abs(frequencies - FIN))] < -100


def test_phase_noise_points():
    noise = {"multiplication_db": 9.54, "floor_dbc_hz": {1e5: -150.0, 1e6: -155.0, 1e7: -160.0}}
    assert datasheet.phase_noise_points(noise) == (9.54, {1e5: -150.0, 1e6: -155.0, 1e7: -160.0})
    with pytest.raises(datasheet.InputError, match="1e\\+07"):
        datasheet.phase_noise_points({"multiplication_db": 9.54, "floor_dbc_hz": {1e5: -150.0, 1e6: -155.0}})
    with pytest.raises(datasheet.InputError, match="make model"):
        datasheet.phase_noise_points({"multiplication_db": 9.54, "floor_dbc_hz": None})
    with pytest.raises(datasheet.InputError):
        datasheet.phase_noise_points(9.54)


def test_run_folder_of_a_sweep_point(tmp_path):
    (tmp_path / "iq" / "ff_cold_temp_125_vdd_2.7").mkdir(parents=True)
    (tmp_path / "chain" / "tt_sample_6").mkdir(parents=True)
    assert datasheet.run_folder(str(tmp_path), "iq", "ff_cold temp=125 vdd=2.7").endswith("ff_cold_temp_125_vdd_2.7")
    assert datasheet.run_folder(str(tmp_path), "chain", "tt sample 6").endswith("tt_sample_6")
    with pytest.raises(datasheet.InputError, match="make signoff"):
        datasheet.run_folder(str(tmp_path), "chain", "ss_hot")


def test_loop_trace(tmp_path):
    path = tmp_path / "loop_driver.txt"
    frequency = np.logspace(6, 11, 20)
    gain = 30 / (1 + 1j * frequency / 1e7)
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))
    read_frequency, read_gain = datasheet.read_loop(str(path))
    assert np.allclose(read_gain, gain)
    path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(datasheet.InputError, match="5 lines"):
        datasheet.read_loop(str(path))


def test_missing_inputs_name_their_target(tmp_path):
    with pytest.raises(datasheet.InputError, match="make signoff"):
        datasheet.read_values(str(tmp_path / "values.csv"))
    with pytest.raises(SystemExit, match="make signoff"):
        datasheet.main([str(tmp_path / "signoff"), str(tmp_path / "iq_sweep"), str(tmp_path)])


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npout,tt,n/a,dBm,schematic\n")
    with pytest.raises(datasheet.InputError, match="not a number"):
        datasheet.read_values(str(path))


def test_model_curve_keeps_refusals():
    def predict(pin):
        if pin > 4:
            raise ValueError("outside the fitted drive")
        return {"pout_dbm": 10 + pin}

    values, refused = datasheet.model_curve(predict, np.array([0.0, 2.0, 5.0, 6.0]))
    assert list(values[:2]) == [10.0, 12.0]
    assert np.all(np.isnan(values[2:]))
    assert [x for x, _ in refused] == [5.0, 6.0]
    assert "fitted" in refused[0][1]


def test_bias_currents_outside_the_cell():
    figures = {}
    for stage, device, *_ in datasheet.AMPLIFIER_HBTS:
        for kind in ("vce", "vcb"):
            figures[f"{kind}_{stage}_{device}_peak_v"] = 1.0
        figures[f"ic_{stage}_{device}_peak_ma_per_emitter"] = 1.0
    for diode in ("diode1", "diode2"):
        figures[f"vcb_reverse_{diode}_peak_v"] = 1.0
        figures[f"ic_{diode}_peak_ma_per_emitter"] = 1.0
    for stage in datasheet.STAGES:
        for device in datasheet.BIAS_DEVICES:
            for kind in ("vce", "vcb"):
                figures[f"{kind}_bias_{stage}_{device}_peak_v"] = 1.0
            if device not in datasheet.UNREAD:
                figures[f"ic_bias_{stage}_{device}_peak_ma_per_emitter"] = 0.2
    sheet = object.__new__(datasheet.Datasheet)
    sheet.chain = {corner: figures for corner in datasheet.CORNERS}

    table, driven = sheet.stress()
    assert driven
    rows = {line.split(" | ")[0]: line for line in table.splitlines()}
    assert "not read" in rows["| bias cell Qf"] and "not read" in rows["| bias cell Qb"]
    assert "0.20 (tt, driver)" in rows["| bias cell Q4"]

    del figures["ic_bias_amp1_q3_peak_ma_per_emitter"]
    with pytest.raises(datasheet.InputError, match="ic_bias_amp1_q3"):
        sheet.stress()


# cascode cores: the stab runs at the drawn returns and over the bracket

STAB_PARTS = ("driver", "amp75", "amp75_stage1", "amp75_stage2")
SWEEP = np.linspace(1e9, 150e9, 150)
# least mu of each amplifier where it differs from 1.25, at 14 GHz for the driver and 92 GHz for amp75
LEAST_MU = {
    ("driver", "ff_cold", None): 1.12,
    ("driver", "ff_cold", 0.7): 1.10,
    ("driver", "ss_hot", 1.4): 1.11,
    ("amp75", "ss_hot", None): 1.11,
    ("amp75", "ff_cold", 1.4): 1.06,
}
DIP_GHZ = {"driver": 14, "amp75": 92}


def write_two_port(path, s11, s12, s21, s22):
    with open(path, "w") as handle:
        handle.write("# Hz S RI R 50\n")
        for row in zip(SWEEP, s11, s21, s12, s22):
            values = [row[0]] + [part for value in row[1:] for part in (value.real, value.imag)]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")


def write_stab_run(folder, corner, scale):
    # matched ports: mu = 1/|s12 s21|, and MAG = |s21|^2 while |s12 s21| < 1, else MSG = |s21/s12|
    folder.mkdir(parents=True)
    zero = np.zeros(len(SWEEP), dtype=complex)
    for part in STAB_PARTS:
        if part in DIP_GHZ:
            least_mu = LEAST_MU.get((part, corner, scale), 1.25)
            mu = least_mu + 0.3 * (1 - np.exp(-((SWEEP / 1e9 - DIP_GHZ[part]) / 20) ** 2))
            s21 = 2.0 + zero
            s12 = 1 / (mu * s21)
        else:
            s21 = 3.0 + zero
            s12 = (0.5 if part == "amp75_stage1" else 1.25) / s21
        write_two_port(folder / f"{part}.s2p", zero, s12, s21, zero)


def write_stab_runs(spec, sim=False):
    """The stab folders as signoff run names them, or as signoff sim --at lbase_scale=0.7,1,1.4 does."""
    for corner in datasheet.CORNERS:
        write_stab_run(spec / "stab" / (f"{corner}_lbase_scale_1.0" if sim else corner), corner, None)
        for scale in (0.7, 1.4):
            write_stab_run(spec / "stab" / f"{corner}_lbase_scale_{scale}", corner, scale)


def write_design(root):
    design = root / "design"
    design.mkdir()
    for cell, capacitor, resistor in (("cascode_driver", "w=20u l=20u", None),
                                      ("cascode_amp1", "w=10u l=10u", "w=2u l=1u"),
                                      ("cascode_amp2", "w=10u l=12u", "w=4u l=0.5u")):
        lines = [f"* {cell}", f".subckt {cell} base emit mid casc cret coll gnd",
                 "xq1 mid base emit gnd npn13G2 Nx=5 m=2"]
        if resistor:
            lines += [f"xrbypass casc bypass gnd rsil {resistor}", f"xcbypass bypass cret cap_cmim {capacitor}"]
        else:
            lines += [f"xcbypass casc cret cap_cmim {capacitor}"]
        (design / f"{cell}.sp").write_text("\n".join(lines + [f".ends {cell}", ""]))
    (design / "driver.sp").write_text(".param lbase_scale = 1\n.param lbase_driver = 9p\n.param rbase_driver = 0.4\n")
    (design / "amp75.sp").write_text(".param lbase_scale = 1\n.param lbase_amp1 = 4.0p\n.param rbase_amp1 = 0.3\n"
                                     ".param lbase_amp2 = 6p\n.param rbase_amp2 = 0.35\n")


def stab_sheet(tmp_path, monkeypatch, sim=False):
    signoff = tmp_path / "signoff"
    write_stab_runs(signoff / "wesmul" / "spec", sim)
    write_design(tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", str(tmp_path))
    sheet = object.__new__(datasheet.Datasheet)
    sheet.signoff = str(signoff)
    sheet.spec = str(signoff / "wesmul" / "spec")
    sheet.corners = {corner: {"process": corner[:2], "vdd": 2.5, "temp": 27, "params": {"fin": FIN}}
                     for corner in datasheet.CORNERS}
    sheet.bracket = [0.7, 1.4]
    sheet.networks = {}
    sheet.sources = []
    sheet.staging = str(tmp_path)
    return sheet


def test_stab_folders_of_both_layouts(tmp_path):
    run, sim = tmp_path / "run", tmp_path / "sim"
    for folder in ("stab/tt", "stab/tt_lbase_scale_0.7", "stab/tt_lbase_scale_1.4"):
        (run / folder).mkdir(parents=True)
    for folder in ("stab/tt_lbase_scale_0.7", "stab/tt_lbase_scale_1.0", "stab/tt_lbase_scale_1.4"):
        (sim / folder).mkdir(parents=True)
    assert datasheet.stab_folder(str(run), "tt") == str(run / "stab" / "tt")
    assert datasheet.stab_folder(str(run), "tt", 0.7) == str(run / "stab" / "tt_lbase_scale_0.7")
    assert datasheet.stab_folder(str(sim), "tt") == str(sim / "stab" / "tt_lbase_scale_1.0")
    assert datasheet.stab_folder(str(sim), "tt", 1.4) == str(sim / "stab" / "tt_lbase_scale_1.4")
    with pytest.raises(datasheet.InputError, match="stab/ss_hot is missing.*make signoff"):
        datasheet.stab_folder(str(run), "ss_hot")
    with pytest.raises(datasheet.InputError, match="tt_lbase_scale_2.*make signoff"):
        datasheet.stab_folder(str(run), "tt", 2)


def test_bracket_scales():
    config = datasheet.read_config(os.path.join(datasheet.ROOT, datasheet.CONFIG))
    assert datasheet.bracket_scales(config) == [0.7, 1.4]
    assert datasheet.bracket_scales({"spec": [{"name": "a", "at": {"lbase_scale": 1.2}},
                                              {"name": "b", "at": {"lbase_scale": [0.5, 1.2]}}]}) == [0.5, 1.2]
    with pytest.raises(datasheet.InputError, match="lbase_scale"):
        datasheet.bracket_scales({"spec": [{"name": "a", "at": {"fin": [23e9]}}]})


def test_bypass_as_drawn(tmp_path):
    write_design(tmp_path)
    # cmim 1.5 fF/um2 and 0.04 fF/um of edge; rsil 7 ohm/sq over (w + 0.01 um) and 4.5 ohm um at each end
    driver = datasheet.bypass(str(tmp_path), "driver")
    assert driver["capacitance_ff"] == pytest.approx(1.5 * 400 + 0.04 * 80)
    assert driver["resistance_ohm"] == 0
    assert driver["inductance_ph"] == pytest.approx(9.0)
    assert driver["return_ohm"] == pytest.approx(0.4)
    amp1 = datasheet.bypass(str(tmp_path), "amp1")
    assert amp1["capacitance_ff"] == pytest.approx(1.5 * 100 + 0.04 * 40)
    assert amp1["resistance_ohm"] == pytest.approx(7 * 1 / 2.01 + 2 * 4.5 / 2)
    assert (amp1["cap_w_um"], amp1["rsil_w_um"], amp1["rsil_l_um"]) == (10, 2, 1)
    amp2 = datasheet.bypass(str(tmp_path), "amp2")
    assert amp2["inductance_ph"] == pytest.approx(6.0)
    assert amp2["return_ohm"] == pytest.approx(0.35)

    amp75 = tmp_path / "design" / "amp75.sp"
    amp75.write_text(amp75.read_text().replace(".param rbase_amp2 = 0.35\n", ""))
    with pytest.raises(datasheet.InputError, match="rbase_amp2"):
        datasheet.bypass(str(tmp_path), "amp2")
    (tmp_path / "design" / "cascode_amp1.sp").write_text(".subckt cascode_amp1 a b\n.ends\n")
    with pytest.raises(datasheet.InputError, match="cap_cmim on cret"):
        datasheet.bypass(str(tmp_path), "amp1")


@pytest.mark.parametrize("sim", [False, True])
def test_cascode_table(tmp_path, monkeypatch, sim):
    sheet = stab_sheet(tmp_path, monkeypatch, sim)
    table = sheet.cascodes()
    header, _, driver, amp1, amp2 = table.splitlines()
    assert "least mu, 0.7 to 1.4 times" in header
    cells = [cell.strip() for cell in driver.split("|")[1:-1]]
    assert cells[:6] == ["driver", "cap_cmim 20 x 20 um", "603", "0.00", "9.0", "0.40"]
    assert cells[6:] == ["1.120 (ff_cold, 14 GHz)", "1.100 (ff_cold, 0.7 times, 14 GHz)",
                         "6.0 (driver at 25 GHz)", "MAG 6.0"]
    cells = [cell.strip() for cell in amp1.split("|")[1:-1]]
    assert cells[1] == "cap_cmim 10 x 10 um, rsil 2 x 1 um"
    assert cells[6:] == ["1.110 (ss_hot, 92 GHz)", "1.060 (ff_cold, 1.4 times, 92 GHz)",
                         "6.0 (amp75 at 75 GHz)", "MAG 9.5"]
    # |s12 s21| = 1.25 leaves |delta| above 1, so stage 2 has MSG = 9/1.25
    assert amp2.split("|")[-2].strip() == f"MSG {10 * math.log10(9 / 1.25):.1f}"
    bracket = [source for source in sheet.sources if "lbase_scale_0.7" in source or "lbase_scale_1.4" in source]
    assert len(bracket) == 10


def test_mu_plot_shows_the_bracket(tmp_path, monkeypatch):
    sheet = stab_sheet(tmp_path, monkeypatch)
    caption = sheet.plot_mu()
    assert (tmp_path / "mu.png").stat().st_size > 0
    assert "ff_cold for the driver" in caption
    assert "ss_hot and ff_cold for amp75" in caption
    assert "dashed at 0.7 times and dotted at 1.4 times" in caption
    assert "extracted cascode cores and bias_cell" in caption
    assert "wesmul/spec/stab/ff_cold_lbase_scale_1.4" in sheet.sources


def test_missing_bracket_run_stops_the_datasheet(tmp_path, monkeypatch):
    sheet = stab_sheet(tmp_path, monkeypatch)
    (tmp_path / "signoff" / "wesmul" / "spec" / "stab" / "ss_cold_lbase_scale_1.4" / "amp75.s2p").unlink()
    with pytest.raises(datasheet.InputError, match="ss_cold_lbase_scale_1.4/amp75.s2p is missing.*make signoff"):
        sheet.plot_mu()
    sheet.networks = {}
    with pytest.raises(datasheet.InputError, match="make signoff"):
        sheet.cascodes()


def test_datasheet_names_the_drawn_cells(tmp_path, monkeypatch):
    sheet = stab_sheet(tmp_path, monkeypatch)
    for name in ("plot_spectrum", "plot_pout", "plot_iq", "plot_loop", "plot_startup", "model_records",
                 "electrical", "power", "noise", "detect_path"):
        setattr(sheet, name, lambda name=name: f"{name}\n")
    sheet.stress = lambda: ("stress\n", True)
    sheet.comparison = lambda: ("comparison\n", 8.0)
    sheet.changed_inputs = lambda: []
    sheet.model_tables = lambda: ["- wesmul/tables/tt.json"]
    sheet.report = {"verdict": "PASS"}
    sheet.calibration_digest = "0123456789ab"
    sheet.sweep, sheet.sweep_folder = {}, "iq_sweep"
    monkeypatch.setattr(datasheet.iq_table, "comparison", lambda sweep: [])

    sheet.compose()
    text = (tmp_path / "datasheet.md").read_text()
    assert "## Cascode cores" in text and "doc/ctune.md" in text
    assert "at 0.7 and 1.4 times their drawn inductance" in text
    assert "| amp75 stage 2 | cap_cmim 10 x 12 um, rsil 4 x 0.5 um |" in text
    for cell in datasheet.DRAWN_CELLS:
        assert f"![{cell}]({cell}.png)" in text
    assert "schematic driver" not in text and "extracted core," not in text
    assert "wesmul/spec/stab/tt_lbase_scale_0.7" in text
    assert "## Detect path\n\ndetect_path\n" in text
    assert "| vdet_ref | output |" in text
    assert "wesmul/tables/detector.json (0123456789ab)" in text


# detect path: the detector runs at the five corners, stab's loading and match, and the committed curve

from wesmul import detector  # noqa: E402

# a square-law reading of 10 mV at 0 dBm at tt, scaled at each corner, so each read-back error is
# 10 log10 of the scale wherever the reading lies on the tt curve
DETECTOR_SCALE = {"tt": 1.0, "ss_cold": 1.2, "ss_hot": 0.8, "ff_cold": 1.1, "ff_hot": 0.9}
DETECTOR_LEVELS = dict(detector.LEVELS)


def write_detector_run(folder, corner, wave=True):
    folder.mkdir(parents=True)
    scale = DETECTOR_SCALE[corner]
    zero = 0.25 if corner == "ss_hot" else -0.5
    lines = [f"det_zero_mv = {zero:g}"]
    for level, pin in DETECTOR_LEVELS.items():
        lines += [f"det_read_{level}_mv = {zero + scale * 10 * 10 ** (pin / 10):.15g}", f"det_pin_{level}_dbm = {pin:g}"]
    lines += [f"det_step_mv = {scale * 10 * (10 ** -0.8 - 10 ** -1):.6g}", "det_settle_ns = 6.5",
              f"det_idd_ma = {1.2 + scale / 10:g}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    accuracy = abs(10 * math.log10(scale))
    post = [f"det_err_db = {accuracy:.4f}"] + (["det_table_db = 0.0000"] if corner == "tt" else [])
    (folder / "post.log").write_text("\n".join(post) + "\n")
    if wave:
        time = np.linspace(0, 60e-9, 121)
        envelope = np.where(time < 20e-9, -10.0, 0.0)
        vdet = 0.9 + 1e-3 * np.where(time < 20e-9, 1.0, 10.0 - 9.0 * np.exp(-(time - 20e-9) / 2e-9))
        rows = ["time v(vdet) v(vdet_ref) v(envelope)"] + [f"{t:.6e} {v:.9e} 0.9 {e:g}"
                                                          for t, v, e in zip(time, vdet, envelope)]
        (folder / "detector_wave.txt").write_text("\n".join(rows) + "\n")


class StubCalibration:
    def __init__(self):
        pins = list(DETECTOR_LEVELS.values())
        self.curve = detector.Curve(pins, [10 * 10 ** (pin / 10) for pin in pins], "the test curve")


def detector_sheet(tmp_path, monkeypatch):
    sheet = stab_sheet(tmp_path, monkeypatch)
    spec = tmp_path / "signoff" / "wesmul" / "spec"
    for corner in datasheet.CORNERS:
        write_detector_run(spec / "detector" / corner, corner, wave=corner == "tt")
        loading = 0.05 + 0.01 * datasheet.CORNERS.index(corner)
        (spec / "stab" / corner / "post.log").write_text(f"mu_driver = 1.1\nrl_in_db = {11.5 - loading:.4f}\n"
                                                         f"det_loading_db = {loading:.4f}\n")
    (tmp_path / "wesmul" / "tables").mkdir(parents=True)
    (tmp_path / "wesmul" / "tables" / "detector.json").write_text("{}\n")
    sheet.detector = detector
    sheet.detector_runs = {}
    sheet.calibration = StubCalibration
    return sheet


def test_detector_wave(tmp_path):
    write_detector_run(tmp_path / "tt", "tt")
    time, reading, name, envelope = datasheet.read_detector_wave(str(tmp_path / "tt" / "detector_wave.txt"))
    assert name == "v(envelope)"
    assert reading[0] == pytest.approx(1.0) and reading[-1] == pytest.approx(10.0, abs=1e-3)
    assert set(envelope) == {-10.0, 0.0}
    path = tmp_path / "tt" / "detector_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(datasheet.InputError, match="truncated"):
        datasheet.read_detector_wave(str(path))
    path.write_text("\n".join([lines[0].replace("v(vdet_ref)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(datasheet.InputError, match="expected time, v\\(vdet\\), v\\(vdet_ref\\)"):
        datasheet.read_detector_wave(str(path))
    with pytest.raises(datasheet.InputError, match="missing.*make signoff"):
        datasheet.read_detector_wave(str(tmp_path / "ss_hot" / "detector_wave.txt"))


def test_detect_path_section(tmp_path, monkeypatch):
    sheet = detector_sheet(tmp_path, monkeypatch)
    text = sheet.detect_path()
    assert (tmp_path / "detector_curve.png").stat().st_size > 0
    assert (tmp_path / "detector_step.png").stat().st_size > 0
    assert "| iref | iref_det | input |" in text
    rows = {line.split(" | ")[0]: line for line in text.splitlines() if line.startswith("| ")}
    # per corner: zero, least step, det_err_db, settling, current, loading, return loss
    cells = [cell.strip() for cell in rows["| ss_hot"].split("|")[1:-1]]
    assert cells == ["ss_hot", "2.5", "27", "0.250", f"{0.8 * 10 * (10 ** -0.8 - 10 ** -1):.2f}", "0.97", "6.5",
                     "1.280", "0.070", "11.4"]
    # read-back errors: 10 log10(1.2) at ss_cold, and +8 dBm reads above the tt curve there
    errors = [line for line in text.split("### Read-back error")[1].splitlines() if line.startswith("| 0 |")][0]
    assert [cell.strip() for cell in errors.split("|")[1:-1]] == ["0", "+0.00", "+0.79", "-0.97", "+0.41", "-0.46"]
    assert "no input power at -12 dBm at ss_hot, -12 dBm at ff_hot, +8 dBm at ss_cold, +8 dBm at ff_cold." in text
    assert "| 8 | +0.00 | outside the curve |" in text
    assert "| 6 | +0.00 | +0.79 | -0.97 | +0.41 | -0.46 |" in text
    assert "steps at -6, 0 and +6 dBm" in text
    # readings less the zero reading, so the zero offset drops out
    readings = [line for line in text.split("### Detector curve")[1].split("###")[0].splitlines()
                if line.startswith("| 0 |")][0]
    assert "| 10.00 | 12.00 | 8.00 | 11.00 | 9.00 |" in readings
    assert "within 0.00 dB at every corner" in text
    assert "within 0.00 dB over every step (det_table_db)" in text
    assert "6.5 ns after the step from -10 to 0 dBm" in text
    assert text.count(datasheet.DETECT_PATH) >= 3
    for corner in datasheet.CORNERS:
        assert f"wesmul/spec/detector/{corner}" in sheet.sources
    assert "wesmul/spec/stab/ss_hot" in sheet.sources


@pytest.mark.parametrize("missing, words", [
    ("detector/ff_cold/run.log", "ff_cold/run.log is missing.*make signoff"),
    ("detector/tt/detector_wave.txt", "detector_wave.txt is missing.*make signoff"),
    ("detector/ss_cold", "detector/ss_cold is missing.*make signoff"),
])
def test_missing_detector_run_names_its_target(tmp_path, monkeypatch, missing, words):
    sheet = detector_sheet(tmp_path, monkeypatch)
    path = tmp_path / "signoff" / "wesmul" / "spec" / missing
    if path.is_dir():
        for child in path.iterdir():
            child.unlink()
        path.rmdir()
    else:
        path.unlink()
    with pytest.raises(datasheet.InputError, match=words):
        sheet.detect_path()


def test_detector_figures_that_are_not_printed_fail(tmp_path, monkeypatch):
    sheet = detector_sheet(tmp_path, monkeypatch)
    stab = tmp_path / "signoff" / "wesmul" / "spec" / "stab" / "ff_hot" / "post.log"
    stab.write_text("mu_driver = 1.1\nrl_in_db = 11.0\n")
    with pytest.raises(datasheet.InputError, match="stab at ff_hot printed no det_loading_db.*make signoff"):
        sheet.detect_path()
    sheet.detector_runs = {}
    log = tmp_path / "signoff" / "wesmul" / "spec" / "detector" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("det_pin_m4_dbm = -4\n", ""))
    with pytest.raises(datasheet.InputError, match="det_pin_m4_dbm.*make signoff"):
        sheet.detect_path()


def test_run_read_through_another_curve_fails(tmp_path, monkeypatch):
    sheet = detector_sheet(tmp_path, monkeypatch)
    post = tmp_path / "signoff" / "wesmul" / "spec" / "detector" / "ss_hot" / "post.log"
    post.write_text("det_err_db = 0.1000\n")
    with pytest.raises(datasheet.InputError, match="ss_hot printed det_err_db = 0.1.*make signoff"):
        sheet.detect_path()


def test_missing_or_damaged_curve_names_make_detector_cal(tmp_path, monkeypatch):
    sheet = detector_sheet(tmp_path, monkeypatch)
    del sheet.calibration
    with pytest.raises(datasheet.InputError, match="wesmul/tables/detector.json.*make detector-cal"):
        sheet.detect_path()
    (tmp_path / "wesmul" / "tables" / "detector.json").unlink()
    with pytest.raises(datasheet.InputError, match="wesmul/tables/detector.json.*make detector-cal"):
        sheet.detect_path()


def test_read_back_that_the_post_script_refused_is_shown_with_its_reason(tmp_path, monkeypatch):
    sheet = detector_sheet(tmp_path, monkeypatch)
    post = tmp_path / "signoff" / "wesmul" / "spec" / "detector" / "ss_cold" / "post.log"
    post.write_text("detector: reading 47.77 mV is outside the tt calibration curve, 1 to 39.81 mV\n")
    text = sheet.detect_path()
    assert "| ss_cold | 2.5 | 27 | -0.500 | 0.70 | none | 6.5 |" in text
    assert ("The post script gave no det_err_db at ss_cold (detector: reading 47.77 mV is outside the tt "
            "calibration curve, 1 to 39.81 mV).") in text
    post.write_text("")
    sheet.detector_runs = {}
    assert "no det_err_db at ss_cold (its post.log gives no reason)" in sheet.detect_path()
    (post.parent.parent / "tt" / "post.log").write_text("detector: no figure det_read_p6_mv\n")
    sheet.detector_runs = {}
    text = sheet.detect_path()
    assert "At tt the committed curve is not compared with the run's own. The post script gave no det_err_db at tt" in text
    assert "no det_table_db at tt (detector: no figure det_read_p6_mv)" in text
