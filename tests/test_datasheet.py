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
