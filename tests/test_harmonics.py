import math
import os

import pytest

from wesmul import harmonics

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIN = 25e9


def tone_dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * 50) / 1e-3)


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name, peaks", [
    ("tone_f1_above.txt", (0.20, 0.05, 0.40)),
    ("tone_f2_above.txt", (0.04, 0.12, 0.40)),
])
def test_known_tones(name, peaks):
    figures = harmonics.measure(case(name), FIN)
    assert figures["pout_dbm"] == pytest.approx(tone_dbm(peaks[2]), abs=0.01)
    assert figures["p1_dbm"] == pytest.approx(tone_dbm(peaks[0]), abs=0.01)
    assert figures["p2_dbm"] == pytest.approx(tone_dbm(peaks[1]), abs=0.01)
    assert figures["rej_f1_db"] == pytest.approx(20 * math.log10(peaks[2] / peaks[0]), abs=0.01)
    assert figures["rej_f2_db"] == pytest.approx(20 * math.log10(peaks[2] / peaks[1]), abs=0.01)


def test_worst_rejection_follows_the_larger_spur():
    first = harmonics.measure(case("tone_f1_above.txt"), FIN)
    second = harmonics.measure(case("tone_f2_above.txt"), FIN)
    assert first["rej_worst_db"] == pytest.approx(first["rej_f1_db"])
    assert second["rej_worst_db"] == pytest.approx(second["rej_f2_db"])
    assert first["rej_worst_db"] == pytest.approx(20 * math.log10(0.40 / 0.20), abs=0.01)
    assert second["rej_worst_db"] == pytest.approx(20 * math.log10(0.40 / 0.12), abs=0.01)


def test_available_power_of_the_source():
    # 0.632456 V peak open circuit behind 50 ohm is 0 dBm available
    figures = harmonics.measure(case("tone_f1_above.txt"), FIN)
    assert figures["pin_avail_dbm"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("name, spur, ghz", [
    ("spur_low_above.txt", 0.030, 37.5),
    ("spur_high_above.txt", 0.030, 112.5),
])
def test_largest_spur_between_the_harmonics(name, spur, ghz):
    figures = harmonics.measure(case(name), FIN)
    assert figures["spur_db"] == pytest.approx(20 * math.log10(0.40 / spur), abs=0.05)
    assert figures["spur_ghz"] == pytest.approx(ghz)
    # the lines at 1.5 fin and 4.5 fin leave the harmonics and rejections as they were
    assert figures["pout_dbm"] == pytest.approx(tone_dbm(0.40), abs=0.01)
    assert figures["rej_f1_db"] == pytest.approx(20 * math.log10(0.40 / 0.20), abs=0.01)
    assert figures["rej_f2_db"] == pytest.approx(20 * math.log10(0.40 / 0.05), abs=0.01)


def test_spur_leaves_out_the_harmonics():
    # fin and 2 fin lie 6 and 18 dB under 3 fin, and are no spur
    figures = harmonics.measure(case("tone_f1_above.txt"), FIN)
    assert figures["spur_db"] > 100


@pytest.mark.parametrize("name, words", [
    ("tone_truncated.txt", "truncated"),
    ("tone_short.txt", "periods"),
    ("tone_garbled.txt", "not numeric"),
    ("no_such_file.txt", "no such"),
])
def test_bad_files_fail(name, words):
    with pytest.raises(harmonics.WaveformError, match=words):
        harmonics.measure(case(name), FIN)


def test_command_line_exits_nonzero_on_a_bad_file(capsys):
    assert harmonics.main([case("tone_truncated.txt"), "--fin", str(FIN)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_command_line_prints_figures(capsys):
    assert harmonics.main([case("tone_f1_above.txt"), "--fin", str(FIN)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pout_dbm"]) == pytest.approx(tone_dbm(0.40), abs=0.01)
