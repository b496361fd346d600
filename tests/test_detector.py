import json
import os
import shutil
import subprocess
import sys

import pytest

from wesmul import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, CASES)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import detector_cal  # noqa: E402
import make_detector_cases as cases  # noqa: E402

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "2.5",
      "SIGNOFF_FIN": "25000000000.0"}
FF_HOT = {"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "2.7",
          "SIGNOFF_FIN": "25000000000.0"}
PLACEHOLDER_BENCH = "wesmul detector placeholder\n.include ref100u.sp\n.include ../design/detector.sp\n.end\n"


def case(name):
    return os.path.join(CASES, name)


def make_tree(root, package=False):
    """A project tree holding every source of the curve, and the package itself where asked."""
    for name in detector.SOURCES:
        target = os.path.join(root, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        source = os.path.join(ROOT, name)
        if os.path.isfile(source):
            shutil.copyfile(source, target)
        else:
            with open(target, "w", encoding="ascii") as handle:
                handle.write(PLACEHOLDER_BENCH)
    if package:
        shutil.copytree(os.path.join(ROOT, "wesmul"), os.path.join(root, "wesmul"),
                        ignore=shutil.ignore_patterns("__pycache__", "detector.json"))
    return str(root)


def make_run(out, log="det_cal_run.log", deck="det_cal_run.sp", corner="tt"):
    run = os.path.join(out, "spec", "detector", corner)
    os.makedirs(run)
    shutil.copyfile(case(log), os.path.join(run, "run.log"))
    shutil.copyfile(case(deck), os.path.join(run, "run.sp"))
    return str(out)


@pytest.fixture
def tree(tmp_path):
    return make_tree(tmp_path / "tree")


@pytest.fixture
def calibrated(tmp_path, tree):
    """A tree with its calibration table made from the known curve's run."""
    table = detector_cal.make_table(make_run(tmp_path / "cal"), "signoff sim (test)", tree)
    path = os.path.join(tree, "wesmul", "tables", "detector.json")
    detector_cal.write_table(table, path)
    return tree, path


def run_folder(tmp_path, log, wave=False):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(case(log), folder / "run.log")
    if wave:
        cases.write_chain_wave(str(folder / "chain_wave.txt"))
    return str(folder)


def post(folder, environ, table, root, chain=False):
    return detector.main(["--chain"] if chain else [], dict(environ, SIGNOFF_DIR=folder), table, root)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# the curve

def known_curve():
    return detector.Curve(cases.CAL_PIN, cases.CAL_READING, "the known curve")


def test_known_curve_reads_back_its_steps():
    curve = known_curve()
    for pin, reading in zip(cases.CAL_PIN, cases.CAL_READING):
        assert curve.power_dbm(reading) == pytest.approx(pin, abs=1e-9)
        assert curve.reading_mv(pin) == pytest.approx(reading, rel=1e-9)


@pytest.mark.parametrize("pin", [-9.0, -5.0, -1.0, 3.0, 5.0])
def test_known_curve_between_its_steps(pin):
    # a factor of 2 in the reading is 3 dB at the square-law end and more than 2 dB at the top
    curve = known_curve()
    assert curve.power_dbm(cases.curve_mv(pin)) == pytest.approx(pin, abs=0.02)
    assert curve.reading_mv(pin) == pytest.approx(cases.curve_mv(pin), rel=0.005)


@pytest.mark.parametrize("reading, words", [
    (cases.CAL_READING[-1] * 1.01, "outside"),
    (cases.CAL_READING[0] * 0.99, "outside"),
    (-cases.CAL_READING[5], "negative"),
    (float("nan"), "not a number"),
    ("12.4", "not a number"),
])
def test_curve_refuses(reading, words):
    with pytest.raises(detector.DetectorError, match=words):
        known_curve().power_dbm(reading)


def test_curve_must_rise():
    reading = list(cases.CAL_READING)
    reading[3], reading[4] = reading[4], reading[3]
    with pytest.raises(detector.DetectorError, match="monotonic"):
        detector.Curve(cases.CAL_PIN, reading, "a folded curve")


# the bench's figures

@pytest.mark.parametrize("log, worst, level", [
    ("det_worst_low.log", 1.3, "m6"),
    ("det_worst_high.log", 1.6, "p6"),
])
def test_error_is_the_worst_of_three_in_either_order(tmp_path, calibrated, capsys, log, worst, level):
    tree, table = calibrated
    assert post(run_folder(tmp_path, log), FF_HOT, table, tree) == 0
    figures = printed(capsys)
    assert figures["det_err_db"] == pytest.approx(worst, abs=1e-3)
    errors = cases.WORST_LOW if "low" in log else cases.WORST_HIGH
    pin = cases.CAL_PIN[list(cases.LEVELS).index(level)]
    assert figures[f"det_readback_{level}_dbm"] == pytest.approx(pin, abs=1e-3)
    assert max(errors.values(), key=abs) == pytest.approx(worst if errors[level] > 0 else -worst)
    assert "det_table_db" not in figures


def test_table_figure_at_the_curves_own_conditions(tmp_path, calibrated, capsys):
    tree, table = calibrated
    assert post(run_folder(tmp_path, "det_tt_shifted.log"), TT, table, tree) == 0
    figures = printed(capsys)
    assert figures["det_table_db"] == pytest.approx(0.35, abs=1e-3)
    assert figures["det_err_db"] == pytest.approx(0.1, abs=1e-3)


def test_calibration_run_against_its_own_curve(tmp_path, calibrated, capsys):
    tree, table = calibrated
    assert post(run_folder(tmp_path, "det_cal_run.log"), TT, table, tree) == 0
    figures = printed(capsys)
    assert figures["det_table_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["det_err_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("changes", [{"SIGNOFF_TEMP": "80"}, {"SIGNOFF_VDD": "2.3"}, {"SIGNOFF_CORNER": "ss_hot"}])
def test_no_table_figure_off_the_curves_conditions(tmp_path, calibrated, capsys, changes):
    tree, table = calibrated
    assert post(run_folder(tmp_path, "det_tt_shifted.log"), dict(TT, **changes), table, tree) == 0
    assert "det_table_db" not in printed(capsys)


@pytest.mark.parametrize("log, words", [
    ("det_missing_figure.log", "no figure det_read_p2_mv"),
    ("det_garbled_figure.log", "not a number"),
    ("det_above_curve.log", "outside"),
])
def test_bad_run_fails(tmp_path, calibrated, capsys, log, words):
    tree, table = calibrated
    assert post(run_folder(tmp_path, log), FF_HOT, table, tree) == 1
    captured = capsys.readouterr()
    assert words in captured.err
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.out == ""


def test_missing_run_log_fails(tmp_path, calibrated, capsys):
    tree, table = calibrated
    assert post(str(tmp_path), FF_HOT, table, tree) == 1
    assert "no such file" in capsys.readouterr().err


# the committed table

def damaged_table(path, how):
    with open(path, encoding="ascii") as handle:
        table = json.load(handle)
    if how == "folded":
        table["reading_mv"][3], table["reading_mv"][4] = table["reading_mv"][4], table["reading_mv"][3]
    elif how == "text":
        table["zero_mv"] = "812"
    elif how == "hot":
        table["conditions"]["temp"] = 125.0
    elif how == "no provenance":
        del table["generated"]
    elif how == "short source list":
        del table["sources"]["layout/kit.py"]
    with open(path, "w", encoding="ascii") as handle:
        json.dump(table, handle)


@pytest.mark.parametrize("how, words", [
    ("folded", "monotonic"),
    ("text", "not a number"),
    ("hot", "temp"),
    ("no provenance", "generated"),
    ("short source list", "stale"),
])
def test_damaged_table_fails(calibrated, how, words):
    tree, table = calibrated
    damaged_table(table, how)
    with pytest.raises(detector.CalibrationError, match=words) as error:
        detector.load_table(table, tree)
    assert "make detector-cal" in str(error.value)


@pytest.mark.parametrize("name, words", [
    ("det_table_garbled.json", "not a number"),
    ("det_table_truncated.json", "not a readable JSON table"),
    ("no_such_table.json", "no such calibration table"),
])
def test_unreadable_table_fails(tmp_path, tree, capsys, name, words):
    with pytest.raises(detector.CalibrationError, match=words) as error:
        detector.load_table(case(name), tree)
    assert "make detector-cal" in str(error.value)

    assert post(run_folder(tmp_path, "det_cal_run.log"), TT, case(name), tree) == 1
    message = capsys.readouterr().err
    assert "make detector-cal" in message and len(message.strip().splitlines()) == 1


@pytest.mark.parametrize("source", ["design/driver.sp", "bench/detector.sp", "layout/cascode.py"])
def test_stale_table_fails(tmp_path, calibrated, capsys, source):
    tree, table = calibrated
    detector.load_table(table, tree)
    with open(os.path.join(tree, source), "a", encoding="ascii") as handle:
        handle.write("\n")
    with pytest.raises(detector.CalibrationError, match=f"stale: {source}") as error:
        detector.load_table(table, tree)
    assert "make detector-cal" in str(error.value)
    assert post(run_folder(tmp_path, "det_cal_run.log"), TT, table, tree) == 1
    assert "make detector-cal" in capsys.readouterr().err


def test_table_with_a_source_gone_fails(calibrated):
    tree, table = calibrated
    os.remove(os.path.join(tree, "design", "ind_q.sp"))
    with pytest.raises(detector.CalibrationError, match="design/ind_q.sp.*make detector-cal"):
        detector.load_table(table, tree)


# the chain's 0 dBm reading

def test_chain_reading(tmp_path, calibrated, capsys):
    tree, table = calibrated
    folder = run_folder(tmp_path, "det_chain_run.log", wave=True)
    assert post(folder, TT, table, tree, chain=True) == 0
    figures = printed(capsys)
    assert figures["det_err_db"] == pytest.approx(cases.CHAIN_ERROR_DB, abs=2e-3)
    assert figures["det_readback_dbm"] == pytest.approx(cases.CAL_PIN[5], abs=1e-3)


@pytest.mark.parametrize("log, wave, words", [
    ("det_chain_no_reading.log", True, "no figure det_read_mv"),
    ("det_chain_run.log", False, "no such waveform"),
])
def test_chain_without_its_figures_fails(tmp_path, calibrated, capsys, log, wave, words):
    tree, table = calibrated
    assert post(run_folder(tmp_path, log, wave), TT, table, tree, chain=True) == 1
    assert words in capsys.readouterr().err


def test_chain_needs_its_frequency(tmp_path, calibrated, capsys):
    tree, table = calibrated
    folder = run_folder(tmp_path, "det_chain_run.log", wave=True)
    environ = {key: value for key, value in TT.items() if key != "SIGNOFF_FIN"}
    assert post(folder, environ, table, tree, chain=True) == 1
    assert "SIGNOFF_FIN" in capsys.readouterr().err


# the generator

def test_generator_writes_the_run(calibrated):
    tree, path = calibrated
    with open(path, encoding="ascii") as handle:
        table = json.load(handle)
    assert table["generated"]["generator"] == "tools/detector_cal.py"
    assert table["generated"]["corner"] == "tt"
    assert table["generated"]["bench"] == "signoff sim (test)"
    assert table["generated"]["run"].endswith(os.path.join("spec", "detector", "tt"))
    assert table["conditions"] == {"corner": "tt", "process": "tt", "temp": 27.0, "vdd": 2.5}
    assert table["zero_mv"] == pytest.approx(cases.CAL_ZERO_MV, abs=1e-4)
    assert table["reading_mv"] == pytest.approx(cases.CAL_READING, abs=1e-4)
    assert table["pin_dbm"] == pytest.approx(cases.CAL_PIN, abs=1e-6)
    assert sorted(table["sources"]) == sorted(detector.SOURCES)
    assert table["sources"]["design/driver.sp"] == detector.file_hash(os.path.join(tree, "design", "driver.sp"))


@pytest.mark.parametrize("log, deck, corner, words", [
    ("det_hot_run.log", "det_hot_run.sp", "tt", "27 C"),
    ("det_cal_run.log", "det_low_supply_run.sp", "tt", "2.5 V"),
    ("det_cal_run.log", "det_slow_run.sp", "tt", "typical"),
    ("det_cal_run.log", "det_cal_run.sp", "ss_hot", "corner tt alone"),
    ("det_missing_figure.log", "det_cal_run.sp", "tt", "no figure det_read_p2_mv"),
    ("det_failed_measure.log", "det_cal_run.sp", "tt", "failed"),
])
def test_generator_refuses(tmp_path, tree, log, deck, corner, words):
    out = make_run(tmp_path / "cal", log, deck, corner)
    with pytest.raises((detector_cal.RunError, detector.DetectorError), match=words):
        detector_cal.make_table(out, "signoff sim (test)", tree)


def test_generator_refuses_a_second_run(tmp_path, tree):
    out = make_run(tmp_path / "cal")
    make_run(tmp_path / "cal", corner="tt_temp_80")
    with pytest.raises(detector_cal.RunError, match="tt alone"):
        detector_cal.make_table(out, "signoff sim (test)", tree)


def test_generator_refuses_an_unlisted_include(tmp_path, tree):
    with open(os.path.join(tree, "bench", "detector.sp"), "a", encoding="ascii") as handle:
        handle.write(".include ../design/bias_mirror.sp\n")
    with pytest.raises(detector_cal.RunError, match="design/bias_mirror.sp"):
        detector_cal.make_table(make_run(tmp_path / "cal"), "signoff sim (test)", tree)


# the model's command line, on a tree of its own

@pytest.fixture
def project(tmp_path):
    root = make_tree(tmp_path / "project", package=True)
    table = detector_cal.make_table(make_run(tmp_path / "cal"), "signoff sim (test)", root)
    detector_cal.write_table(table, os.path.join(root, "wesmul", "tables", "detector.json"))
    return root


def model_cli(root, *arguments):
    return subprocess.run([sys.executable, "-m", "wesmul.model", *arguments], cwd=root, capture_output=True,
                          text=True, check=False)


def test_cli_reads_back_a_step(project):
    result = model_cli(project, "--vdet", f"{cases.CAL_READING[2]:.6f}")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("input power"))
    assert float(line.split()[2]) == pytest.approx(cases.CAL_PIN[2], abs=0.006)
    assert "read back through the tt calibration" in line


def test_cli_reads_back_between_steps(project):
    result = model_cli(project, "--vdet", f"{cases.curve_mv(1.0):.6f}")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("input power"))
    assert float(line.split()[2]) == pytest.approx(1.0, abs=0.02)


def test_cli_model_reading_reads_back_to_its_input(project):
    # the tt table's curve set to the calibration's own, so a model reading at 27 C reads back exactly
    path = os.path.join(project, "wesmul", "tables", "tt.json")
    with open(path, encoding="ascii") as handle:
        table = json.load(handle)
    table["detector"] = {"fin": 25e9, "zero_mv": cases.CAL_ZERO_MV, "pin_dbm": cases.CAL_PIN,
                         "reading_mv": cases.CAL_READING}
    with open(path, "w", encoding="ascii") as handle:
        json.dump(table, handle)
    result = model_cli(project, "--pin", "-3", "--corner", "tt")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("detector reading"))
    assert "model" in line
    reading = line.split()[2]
    assert float(reading) == pytest.approx(cases.curve_mv(-3.0), rel=0.01)
    back = model_cli(project, "--vdet", reading)
    assert back.returncode == 0, back.stderr
    line = next(line for line in back.stdout.splitlines() if line.startswith("input power"))
    assert float(line.split()[2]) == pytest.approx(-3.0, abs=0.02)


@pytest.mark.parametrize("reading, words", [
    (f"{cases.CAL_READING[-1] * 1.2:.4f}", "outside"),
    (f"{cases.CAL_READING[0] * 0.5:.4f}", "outside"),
    ("abc", "not a number"),
    ("nan", "not a number"),
    ("-5", "negative"),
])
def test_cli_refuses_a_reading(project, reading, words):
    result = model_cli(project, "--vdet", reading)
    assert result.returncode == 2
    assert words in result.stderr
    assert result.stdout == ""


def test_cli_without_a_table(project):
    os.remove(os.path.join(project, "wesmul", "tables", "detector.json"))
    result = model_cli(project, "--vdet", "20")
    assert result.returncode == 1
    assert "make detector-cal" in result.stderr
    assert result.stdout == ""


def test_cli_with_a_stale_table(project):
    with open(os.path.join(project, "design", "detector.sp"), "a", encoding="ascii") as handle:
        handle.write("* edited\n")
    result = model_cli(project, "--vdet", "20")
    assert result.returncode == 1
    assert "stale" in result.stderr and "make detector-cal" in result.stderr
