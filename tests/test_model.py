import json
import math
import os
import subprocess
import sys
import types

import numpy as np
import pytest

from wesmul import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PIN = list(np.arange(-10.0, 10.5, 2.0))
AMP_IN = list(np.arange(-24.0, 6.5, 3.0))
SATURATED_DBM = 4.0


def sense_case(temp, vdd, driver=14.0, amp=17.0, conversion=-15.0, iq_amp2=9.0):
    gains = {"driver_f1_db": driver, "amp_f1_db": -20.0, "amp_f2_db": -8.0, "amp_f3_db": amp,
             "tripler_conversion_db": conversion}
    return {"temp": temp, "vdd": vdd, "iq_driver_ma": 17.0, "iq_amp1_ma": 5.0, "iq_amp2_ma": iq_amp2,
            "fin": {f"{fin:g}": dict(gains) for fin in model.TABLE_FINS}}


def hand_table(corner, driver_gain=12.0, amp_saturates=False, hot=None):
    """Driver and amp75 of known gain, tripler of -15 dB with leaks 30 and 20 dB under its drive."""
    conditions = model.CORNERS[corner]
    fins = {}
    for index, fin in enumerate(model.TABLE_FINS):
        gain = driver_gain + (index - 1)
        pdrv = [p + gain for p in PIN]
        if amp_saturates:
            amp_out = [min(p + 12.0, SATURATED_DBM) for p in AMP_IN]
        else:
            amp_out = [p + 12.0 for p in AMP_IN]
        fins[f"{fin:g}"] = {"pin": PIN, "pdrv": pdrv, "p3": [p - 15.0 for p in pdrv],
                            "leak1": [p - 30.0 for p in pdrv], "leak2": [p - 20.0 for p in pdrv],
                            "pamp_in": AMP_IN, "pamp_out": amp_out}
    temp, vdd = conditions["temp"], conditions["vdd"]
    sense = [sense_case(temp, vdd)]
    hot = hot or {}
    sense.append(sense_case(125.0 if temp < 125 else -40.0, vdd, **hot))
    sense += [sense_case(temp, v) for v in (2.3, 2.5, 2.7) if abs(v - vdd) > 1e-6]
    return {"corner": corner, "process": conditions["process"], "temp": temp, "vdd": vdd, "fin": fins,
            "sense": sense, "generated": {"note": "hand-made for tests"}}


def write_tables(folder, tables):
    for corner, table in tables.items():
        with open(os.path.join(folder, f"{corner}.json"), "w", encoding="ascii") as handle:
            json.dump(table, handle)
    return model.Model.from_tables(str(folder), corners=list(tables))


def test_chain_of_known_blocks(tmp_path):
    figures = write_tables(tmp_path, {"tt": hand_table("tt")}).predict(0.0, 25e9, "tt", 27.0)
    assert figures["p_drv_dbm"] == pytest.approx(12.0, abs=1e-6)
    assert figures["p_third_dbm"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["pout_dbm"] == pytest.approx(9.0, abs=1e-6)
    # fin: leak 12 - 30 dBm through -20 dB; 2 fin: 12 - 20 dBm through -8 dB
    assert figures["rej_f1_db"] == pytest.approx(9.0 - (-18.0 - 20.0), abs=1e-6)
    assert figures["rej_f2_db"] == pytest.approx(9.0 - (-8.0 - 8.0), abs=1e-6)


def test_input_power_goes_through_once(tmp_path):
    tested = write_tables(tmp_path, {"tt": hand_table("tt")})
    low = tested.predict(-4.0, 25e9, "tt", 27.0)["pout_dbm"]
    high = tested.predict(4.0, 25e9, "tt", 27.0)["pout_dbm"]
    assert high - low == pytest.approx(8.0, abs=1e-6)


def test_frequency_between_tables(tmp_path):
    tested = write_tables(tmp_path, {"tt": hand_table("tt")})
    assert tested.predict(0.0, 23e9, "tt", 27.0)["p_drv_dbm"] == pytest.approx(11.0, abs=1e-6)
    assert tested.predict(0.0, 24e9, "tt", 27.0)["p_drv_dbm"] == pytest.approx(11.5, abs=1e-6)
    assert tested.predict(0.0, 27e9, "tt", 27.0)["p_drv_dbm"] == pytest.approx(13.0, abs=1e-6)


def test_gains_against_temperature_move_the_linear_chain(tmp_path):
    hot = {"driver": 13.0, "amp": 13.0, "conversion": -15.5}
    tested = write_tables(tmp_path, {"tt": hand_table("tt", hot=hot)})
    figures = tested.predict(0.0, 25e9, "tt", 125.0)
    assert figures["p_drv_dbm"] == pytest.approx(11.0, abs=1e-6)
    assert figures["p_third_dbm"] == pytest.approx(-4.5, abs=1e-6)
    assert figures["pout_dbm"] == pytest.approx(9.0 - 1.0 - 0.5 - 4.0, abs=1e-6)
    halfway = tested.predict(0.0, 25e9, "tt", 76.0)
    assert halfway["pout_dbm"] == pytest.approx(9.0 - 5.5 * 49.0 / 98.0, abs=1e-6)


def test_current_moves_the_saturated_output(tmp_path):
    # amp75 driven deep into its flat top, where only the quiescent current moves the output, as its square
    table = hand_table("tt", driver_gain=21.0, amp_saturates=True, hot={"iq_amp2": 18.0})
    tested = write_tables(tmp_path, {"tt": table})
    assert tested.predict(0.0, 25e9, "tt", 27.0)["pout_dbm"] == pytest.approx(SATURATED_DBM, abs=1e-6)
    assert tested.predict(0.0, 25e9, "tt", 125.0)["pout_dbm"] == pytest.approx(
        SATURATED_DBM + 20 * math.log10(2.0), abs=1e-6)


def test_two_tables_of_one_process(tmp_path):
    cold = hand_table("ss_cold")
    hot = hand_table("ss_hot", driver_gain=8.0)
    tested = write_tables(tmp_path, {"ss_cold": cold, "ss_hot": hot})
    assert tested.predict(0.0, 25e9, "ss", -40.0)["pout_dbm"] == pytest.approx(9.0, abs=1e-6)
    assert tested.predict(0.0, 25e9, "ss", 125.0)["pout_dbm"] == pytest.approx(5.0, abs=1e-6)
    assert tested.predict(0.0, 25e9, "ss", 42.5)["pout_dbm"] == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "sf"], "unknown corner"),
    (["--temp", "-41"], "temperature"),
    (["--temp", "126"], "temperature"),
    (["--vcc", "2.2"], "supply"),
    (["--vcc", "2.8"], "supply"),
    (["--fin", "22e9"], "frequency"),
    (["--fin", "28e9"], "frequency"),
    (["--pin", "20"], "input power"),
    (["--pin", "-30"], "input power"),
    (["--temp", "hot"], "invalid float"),
])
def test_cli_rejects_bad_input(arguments, message):
    result = subprocess.run([sys.executable, "-m", "wesmul.model"] + arguments, cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("pin, fin, corner, temp, vcc", [
    (0.0, 25e9, "xx", 27.0, None),
    (0.0, 25e9, "tt", 150.0, None),
    (0.0, 25e9, "tt", 27.0, 3.3),
    (0.0, 30e9, "tt", 27.0, None),
    (15.0, 25e9, "tt", 27.0, None),
    (float("nan"), 25e9, "tt", 27.0, None),
])
def test_api_rejects_bad_input(pin, fin, corner, temp, vcc):
    with pytest.raises(ValueError):
        model.predict(pin, fin, corner, temp, vcc)


def damage(table, how):
    if how == "short curve":
        table["fin"]["2.5e+10"]["pamp_out"].pop()
    elif how == "text in a curve":
        table["fin"]["2.5e+10"]["pdrv"][3] = "12,4"
    elif how == "missing frequency":
        del table["fin"]["2.7e+10"]
    elif how == "falling drive":
        table["fin"]["2.5e+10"]["pdrv"][4] = table["fin"]["2.5e+10"]["pdrv"][2]
    elif how == "other corner":
        table["corner"] = "ff_hot"
    elif how == "no current":
        table["sense"][1]["iq_amp2_ma"] = 0.0
    elif how == "no provenance":
        del table["generated"]
    return table


@pytest.mark.parametrize("how", ["short curve", "text in a curve", "missing frequency", "falling drive",
                                 "other corner", "no current", "no provenance"])
def test_damaged_table_fails(tmp_path, how):
    with open(tmp_path / "tt.json", "w", encoding="ascii") as handle:
        json.dump(damage(hand_table("tt"), how), handle)
    with pytest.raises(model.TableError):
        model.Model.from_tables(str(tmp_path), corners=["tt"])


def test_truncated_table_fails(tmp_path):
    text = json.dumps(hand_table("tt"))
    (tmp_path / "tt.json").write_text(text[: len(text) // 2], encoding="ascii")
    with pytest.raises(model.TableError, match="not a readable JSON table"):
        model.Model.from_tables(str(tmp_path), corners=["tt"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.TableError, match="no such table"):
        model.Model.from_tables(str(tmp_path), corners=["tt"])


def test_floor_from_noise_entries(tmp_path, monkeypatch):
    seen = {}

    def added_floor_dbc_hz(noise, p_drv_w, p_out_w):
        seen.update(noise=noise, p_drv_w=p_drv_w, p_out_w=p_out_w)
        return {1e5: -150.0, 1e6: -152.0, 1e7: -153.0}

    monkeypatch.setitem(sys.modules, "wesmul.phase_noise",
                        types.SimpleNamespace(added_floor_dbc_hz=added_floor_dbc_hz))
    table = hand_table("tt")
    for curves in table["fin"].values():
        curves["noise"] = {"marker": 1}
    figures = write_tables(tmp_path, {"tt": table}).predict(0.0, 25e9, "tt", 27.0)
    assert seen["p_drv_w"] == pytest.approx(10 ** (12.0 / 10) * 1e-3)
    assert seen["p_out_w"] == pytest.approx(10 ** (9.0 / 10) * 1e-3)
    noise = figures["added_phase_noise"]
    assert noise["multiplication_db"] == pytest.approx(9.542, abs=1e-3)
    assert noise["floor_dbc_hz"] == {1e5: -150.0, 1e6: -152.0, 1e7: -153.0}


def test_cli_on_committed_tables():
    result = subprocess.run([sys.executable, "-m", "wesmul.model", "--pin", "0", "--fin", "25e9",
                             "--corner", "ff", "--temp", "125"], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stderr
    assert "model" in result.stdout
    lines = {line.split("  ")[0]: line for line in result.stdout.splitlines()}
    pout = float(lines["output power at 3 fin"].split()[-3])
    assert 0.0 < pout < 20.0
    assert "rejection of fin" in lines and "rejection of 2 fin" in lines
    assert "phase noise" in result.stdout


def test_api_on_committed_tables():
    figures = model.predict(0.0, 25e9, "tt", 27.0)
    for key in ("pout_dbm", "rej_f1_db", "rej_f2_db", "p_drv_dbm", "p_third_dbm", "added_phase_noise"):
        assert key in figures
    assert figures["p_drv_dbm"] > figures["p_third_dbm"]
