import json
import math
import os
import subprocess
import sys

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


def test_gain_moves_the_saturated_output_by_the_output_stage_share(tmp_path):
    # amp75 deep in its flat top loses half of its 4 dB, the driver in the linear part all of its 1 dB
    table = hand_table("tt", driver_gain=21.0, amp_saturates=True, hot={"driver": 13.0, "amp": 13.0})
    tested = write_tables(tmp_path, {"tt": table})
    figures = tested.predict(0.0, 25e9, "tt", 125.0)
    assert figures["p_drv_dbm"] == pytest.approx(20.0, abs=1e-6)
    assert figures["pout_dbm"] == pytest.approx(SATURATED_DBM - 2.0, abs=1e-6)


def test_curves_go_on_by_their_end_slope_for_a_bounded_reach(tmp_path):
    # amp75's steps end at 6 dBm; 24 dB of driver gain puts 9 dBm on it at 0 dBm in
    tested = write_tables(tmp_path, {"tt": hand_table("tt", driver_gain=24.0)})
    assert tested.predict(0.0, 25e9, "tt", 27.0)["pout_dbm"] == pytest.approx(21.0, abs=1e-6)
    with pytest.raises(ValueError, match="amp75 input"):
        tested.predict(0.5, 25e9, "tt", 27.0)


def test_input_power_a_hair_past_the_last_step(tmp_path):
    table = hand_table("tt")
    table["fin"]["2.5e+10"]["pin"][-1] = 9.995
    tested = write_tables(tmp_path, {"tt": table})
    assert tested.predict(10.0, 25e9, "tt", 27.0)["pout_dbm"] == pytest.approx(19.0, abs=0.01)
    with pytest.raises(ValueError, match="input power"):
        tested.predict(10.02, 25e9, "tt", 27.0)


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
    elif how == "text temperature":
        table["temp"] = "warm"
    elif how == "no provenance":
        del table["generated"]
    return table


@pytest.mark.parametrize("how", ["short curve", "text in a curve", "missing frequency", "falling drive",
                                 "other corner", "no current", "text temperature", "no provenance"])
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


def test_floor_from_noise_entries(tmp_path):
    # driver 1e-18 W/Hz and amp75 4e-18 W/Hz at every sideband, offsets written as JSON keys
    table = hand_table("tt")
    for curves in table["fin"].values():
        curves["noise"] = {
            "driver_w_hz": {f"{sign * offset:g}": 1e-18 for offset in model.OFFSETS for sign in (1, -1)},
            "amp75_w_hz": {f"{sign * offset:g}": 4e-18 for offset in model.OFFSETS for sign in (1, -1)},
        }
    figures = write_tables(tmp_path, {"tt": table}).predict(0.0, 25e9, "tt", 27.0)
    p_drv = 1e-3 * 10 ** (12.0 / 10)
    p_out = 1e-3 * 10 ** (9.0 / 10)
    expected = 10 * math.log10(9 * 1e-18 / (2 * p_drv) + 4e-18 / (2 * p_out))
    noise = figures["added_phase_noise"]
    assert noise["multiplication_db"] == pytest.approx(9.542, abs=1e-3)
    for offset in model.OFFSETS:
        assert noise["floor_dbc_hz"][offset] == pytest.approx(expected, abs=1e-6)


def test_noise_entries_without_a_block_fail(tmp_path):
    table = hand_table("tt")
    table["fin"]["2.5e+10"]["noise"] = {"driver_w_hz": {"1e+05": 1e-18}}
    with pytest.raises(model.TableError, match="amp75_w_hz"):
        write_tables(tmp_path, {"tt": table})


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


def synthetic_blocks(path, fin, ends, drift_db=0.0, top_drive_db=12.0):
    """A blocks.txt of pure tones whose powers step with the levels, each into a known resistance."""
    from wesmul import model_bench

    period = 1.0 / fin
    time = np.arange(0.0, ends[-1] + period / 240, period / 120)
    columns = {name: np.zeros_like(time) for name in
               ("v(src_drv)", "v(drive)", "i(vdrive)", "v(third)", "i(vthird)", "v(src_amp)", "v(amp_in)",
                "i(vamp_in)", "v(amp_out)")}
    starts = [0.0] + ends[:-1]
    levels = list(zip(starts, ends, model_bench.DRIVER_LEVELS, model_bench.AMP_LEVELS))
    for step, (start, end, level, amp_level) in enumerate(levels):
        inside = (time >= start) & (time < end)
        gain = top_drive_db if step == len(levels) - 1 else 12.0
        t = time[inside]
        # each power drifts linearly over the step, drift_db from its start to its end
        grow = 10 ** (drift_db * (t - end) / (end - start) / 20)

        def tone(watts, ohms, k):
            return grow * math.sqrt(2 * ohms * watts) * np.cos(2 * np.pi * k * fin * t)

        def watts(dbm):
            return 1e-3 * 10 ** (dbm / 10)

        columns["v(src_drv)"][inside] = 2 * tone(watts(level), 50, 1)
        columns["v(drive)"][inside] = tone(watts(level + gain), 20, 1)
        columns["i(vdrive)"][inside] = tone(watts(level + gain), 20, 1) / 20
        third = tone(watts(level - 3), 50, 3) + tone(watts(level - 20), 50, 1) + tone(watts(level - 10), 50, 2)
        columns["v(third)"][inside] = third
        columns["i(vthird)"][inside] = third / 50
        columns["v(src_amp)"][inside] = 2 * tone(watts(amp_level), 50, 3)
        columns["v(amp_in)"][inside] = tone(watts(amp_level - 1), 30, 3)
        columns["i(vamp_in)"][inside] = tone(watts(amp_level - 1), 30, 3) / 30
        columns["v(amp_out)"][inside] = tone(watts(amp_level + 15), 50, 3)
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([time] + list(columns.values())), header=" ".join(names), comments="")


def test_block_curves_from_known_tones(tmp_path):
    from wesmul import model_bench

    fin = 25e9
    _, ends = model_bench.blocks_deck("header", "netlist", fin, 2.5)
    synthetic_blocks(tmp_path / "blocks.txt", fin, ends)
    curves, settle = model_bench.fit_blocks(str(tmp_path / "blocks.txt"), fin, ends)
    levels = model_bench.DRIVER_LEVELS
    amp_levels = model_bench.AMP_LEVELS
    assert curves["pin"] == pytest.approx(list(levels), abs=0.01)
    assert curves["pdrv"] == pytest.approx(list(levels + 12), abs=0.01)
    assert curves["p3"] == pytest.approx(list(levels - 3), abs=0.01)
    assert curves["leak1"] == pytest.approx(list(levels - 20), abs=0.01)
    assert curves["leak2"] == pytest.approx(list(levels - 10), abs=0.01)
    assert curves["pamp_in"] == pytest.approx(list(amp_levels - 1), abs=0.01)
    assert curves["pamp_out"] == pytest.approx(list(amp_levels + 15), abs=0.01)
    assert settle["driver"] < 0.01 and settle["amp"] < 0.01


def test_drifting_steps_are_reported(tmp_path):
    from wesmul import model_bench

    fin = 25e9
    _, ends = model_bench.blocks_deck("header", "netlist", fin, 2.5)
    synthetic_blocks(tmp_path / "blocks.txt", fin, ends, drift_db=1.0)
    _, settle = model_bench.fit_blocks(str(tmp_path / "blocks.txt"), fin, ends)
    # 1 dB over a step of STEP_PERIODS, seen between windows whose centres lie 3.5 periods apart
    expected = 1.0 * (model_bench.MEASURE_PERIODS + model_bench.SETTLE_PERIODS) / 2 / model_bench.STEP_PERIODS
    assert settle["driver"] == pytest.approx(expected, rel=0.1)
    assert settle["amp"] == pytest.approx(expected, rel=0.1)


def test_table_ends_where_the_drive_stops_rising(tmp_path):
    from wesmul import model_bench

    fin = 25e9
    _, ends = model_bench.blocks_deck("header", "netlist", fin, 2.5)
    step = model_bench.DRIVER_LEVELS[-1] - model_bench.DRIVER_LEVELS[-2]
    synthetic_blocks(tmp_path / "blocks.txt", fin, ends, top_drive_db=12.0 - step - 0.5)
    curves, _ = model_bench.fit_blocks(str(tmp_path / "blocks.txt"), fin, ends)
    count = len(model_bench.DRIVER_LEVELS)
    for key in model_bench.DRIVER_KEYS:
        assert len(curves[key]) == count - 1
    for key in model_bench.AMP_KEYS:
        assert len(curves[key]) == count
    assert curves["pdrv"][-1] == pytest.approx(model_bench.DRIVER_LEVELS[-2] + 12.0, abs=0.01)


def test_truncated_block_run_fails(tmp_path):
    from wesmul import harmonics, model_bench

    fin = 25e9
    _, ends = model_bench.blocks_deck("header", "netlist", fin, 2.5)
    synthetic_blocks(tmp_path / "blocks.txt", fin, ends)
    lines = (tmp_path / "blocks.txt").read_text().splitlines()
    (tmp_path / "blocks.txt").write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(harmonics.WaveformError):
        model_bench.fit_blocks(str(tmp_path / "blocks.txt"), fin, ends)


DETECTOR_PIN = list(np.arange(-10.0, 6.5, 2.0))
CASES = os.path.join(ROOT, "tests", "cases")


def detector_curve(gain_db=0.0):
    """A square-law detector reading 20 mV at 0 dBm, gain_db above that."""
    return {"fin": 25e9, "zero_mv": 800.0, "pin_dbm": DETECTOR_PIN,
            "reading_mv": [20.0 * 10 ** ((pin + gain_db) / 10) for pin in DETECTOR_PIN]}


def with_detector(table, gain_db=0.0):
    table["detector"] = detector_curve(gain_db)
    return table


def test_detector_reading_at_the_tables_own_point(tmp_path):
    tested = write_tables(tmp_path, {"tt": with_detector(hand_table("tt"))})
    reading = tested.predict(0.0, 25e9, "tt", 27.0)["detector"]
    assert reading["reading_mv"] == pytest.approx(20.0, rel=1e-9)
    assert reading["note"] == "the tt curve at 27 C, 2.5 V, 25 GHz"
    between = tested.predict(-3.0, 25e9, "tt", 27.0)["detector"]["reading_mv"]
    assert between == pytest.approx(20.0 * 10 ** -0.3, rel=1e-6)


def test_detector_at_tt_away_from_27_c_uses_the_27_c_curve(tmp_path):
    tested = write_tables(tmp_path, {"tt": with_detector(hand_table("tt"))})
    reading = tested.predict(0.0, 25e9, "tt", 80.0)["detector"]
    assert reading["reading_mv"] == pytest.approx(20.0, rel=1e-9)
    assert "no table at 80 C, so the 27 C curve is used unchanged" in reading["note"]


def test_detector_between_the_cold_and_hot_tables(tmp_path):
    tables = {"ss_cold": with_detector(hand_table("ss_cold")), "ss_hot": with_detector(hand_table("ss_hot"), -3.0)}
    tested = write_tables(tmp_path, tables)
    assert tested.predict(0.0, 25e9, "ss", -40.0)["detector"]["reading_mv"] == pytest.approx(20.0, rel=1e-9)
    assert tested.predict(0.0, 25e9, "ss", 125.0)["detector"]["reading_mv"] == pytest.approx(
        20.0 * 10 ** -0.3, rel=1e-9)
    # weighted in dB: 1.5 dB under the cold curve halfway
    halfway = tested.predict(0.0, 25e9, "ss", 42.5)["detector"]
    assert halfway["reading_mv"] == pytest.approx(20.0 * 10 ** -0.15, rel=1e-9)
    assert "ss_cold and ss_hot curves" in halfway["note"]


def test_detector_notes_another_supply_and_frequency(tmp_path):
    tested = write_tables(tmp_path, {"tt": with_detector(hand_table("tt"))})
    reading = tested.predict(0.0, 24e9, "tt", 27.0, 2.7)["detector"]
    assert reading["reading_mv"] == pytest.approx(20.0, rel=1e-9)
    assert "the 2.5 V curve is used unchanged at 2.7 V" in reading["note"]
    assert "the 25 GHz curve is used unchanged at 24 GHz" in reading["note"]


def test_detector_outside_its_curve_gives_no_figure(tmp_path):
    tested = write_tables(tmp_path, {"tt": with_detector(hand_table("tt"))})
    figures = tested.predict(7.0, 25e9, "tt", 27.0)
    assert figures["pout_dbm"] == pytest.approx(16.0, abs=1e-6)
    assert figures["detector"]["reading_mv"] is None
    assert "outside the detector curve" in figures["detector"]["note"]


def test_table_without_a_detector_curve(tmp_path):
    reading = write_tables(tmp_path, {"tt": hand_table("tt")}).predict(0.0, 25e9, "tt", 27.0)["detector"]
    assert reading["reading_mv"] is None
    assert "holds no detector curve" in reading["note"]


@pytest.mark.parametrize("how", ["folded", "text", "no fin", "short"])
def test_damaged_detector_curve_fails(tmp_path, how):
    table = with_detector(hand_table("tt"))
    curve = table["detector"]
    if how == "folded":
        curve["reading_mv"][2], curve["reading_mv"][3] = curve["reading_mv"][3], curve["reading_mv"][2]
    elif how == "text":
        curve["reading_mv"][2] = "12,4"
    elif how == "no fin":
        del curve["fin"]
    elif how == "short":
        curve["pin_dbm"] = curve["pin_dbm"][:-1]
    with pytest.raises(model.TableError):
        write_tables(tmp_path, {"tt": table})


def test_cli_prints_the_detector_line():
    result = subprocess.run([sys.executable, "-m", "wesmul.model", "--corner", "ss", "--temp", "80"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "detector reading" in result.stdout


def test_detector_deck_from_the_bench(tmp_path):
    from wesmul import model_bench

    deck = model_bench.detector_deck("/run/detector_header.spice", "/run/cells.spice",
                                     os.path.join(CASES, "det_bench_deck.sp"))
    lines = deck.splitlines()
    assert lines[0] == "wesmul detector bench, a short stand-in for the include handling"
    assert lines[1] == ".include /run/cells.spice"
    includes = [line for line in lines if line.lower().startswith((".include", ".lib"))]
    assert all(os.path.isabs(line.split()[1]) for line in includes)
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert lines[-2:] == [".include /run/detector_header.spice", ".end"]
    assert ".param amp = 0.601" in lines and ".control" in lines and ".endc" in lines


def test_detector_deck_needs_its_end():
    from wesmul import model_bench

    with pytest.raises(model_bench.BenchError, match="no .end"):
        model_bench.detector_deck("header", "netlist", os.path.join(CASES, "det_bench_deck_unended.sp"))
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.detector_deck("header", "netlist", os.path.join(CASES, "no_such_deck.sp"))


def test_detector_curve_from_the_bench_log():
    from wesmul import model_bench

    with open(os.path.join(CASES, "det_cal_run.log"), encoding="ascii") as handle:
        entry = model_bench.detector_curve(handle.read(), "det_cal_run.log")
    sys.path.insert(0, CASES)
    import make_detector_cases as cases

    assert entry["fin"] == 25e9
    assert entry["zero_mv"] == pytest.approx(cases.CAL_ZERO_MV, abs=1e-4)
    assert entry["reading_mv"] == pytest.approx(cases.CAL_READING, abs=1e-4)
    assert entry["pin_dbm"] == pytest.approx(cases.CAL_PIN, abs=1e-5)
    with open(os.path.join(CASES, "det_missing_figure.log"), encoding="ascii") as handle:
        with pytest.raises(model_bench.BenchError, match="det_read_p2_mv"):
            model_bench.detector_curve(handle.read(), "det_missing_figure.log")


@pytest.mark.parametrize("corner, fin, temp, vdd, expected", [
    ("tt", 25e9, 27.0, 2.5, True),
    ("tt", 23e9, 27.0, 2.5, False),
    ("tt", 25e9, 80.0, 2.5, False),
    ("ff_cold", 25e9, -40.0, 2.7, True),
    ("ff_cold", 25e9, -40.0, 2.5, False),
])
def test_detector_runs_at_the_corners_own_point(corner, fin, temp, vdd, expected):
    from wesmul import model_bench

    assert model_bench.at_own_point(corner, fin, temp, vdd) is expected


def model_run(folder, leave_out=None):
    for corner in model.CORNERS:
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        table = hand_table(corner)
        if corner != leave_out:
            with_detector(table)
        del table["generated"]
        with open(run / f"table_{corner}.json", "w", encoding="ascii") as handle:
            json.dump(table, handle)
    return str(folder)


def test_model_tables_keep_the_detector_curve(tmp_path, capsys):
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import model_tables

    out = model_run(tmp_path / "run")
    assert model_tables.main([out, str(tmp_path / "tables"), "make model (test)"]) == 0
    with open(tmp_path / "tables" / "ff_hot.json", encoding="ascii") as handle:
        table = json.load(handle)
    assert table["detector"]["reading_mv"] == pytest.approx(detector_curve()["reading_mv"])
    assert model.Model.from_tables(str(tmp_path / "tables")).predict(
        0.0, 25e9, "ff", 125.0)["detector"]["reading_mv"] == pytest.approx(20.0, rel=1e-9)


def test_model_tables_refuse_a_run_without_the_detector_curve(tmp_path, capsys):
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import model_tables

    out = model_run(tmp_path / "run", leave_out="ss_hot")
    assert model_tables.main([out, str(tmp_path / "tables"), "make model (test)"]) == 1
    assert "ss_hot: the run fitted no detector curve" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()
