import os

import numpy as np
import pytest

from wesmul import stability

CASES = os.path.join(os.path.dirname(__file__), "cases")


def load(name):
    return stability.load(os.path.join(CASES, name))


def test_least_mu_at_the_low_end():
    value, frequency, k, delta = stability.least_mu(load("mu_low_end.s2p"))
    # matched ports: mu = 1/|s12 s21| = 1/0.8, K = (1 + 0.8^2)/(2 * 0.8)
    assert value == pytest.approx(1.25, rel=1e-6)
    assert frequency == pytest.approx(1e9)
    assert k == pytest.approx(1.025, rel=1e-6)
    assert delta == pytest.approx(0.8, rel=1e-6)


def test_least_mu_at_the_high_end():
    value, frequency, k, _ = stability.least_mu(load("mu_high_end.s2p"))
    assert value == pytest.approx(1 / 0.9, rel=1e-6)
    assert frequency == pytest.approx(150e9)
    assert k == pytest.approx((1 + 0.81) / 1.8, rel=1e-6)


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    network = load("mu_unilateral.s2p")
    expected = 1 / np.abs(network.s[:, 1, 1])
    assert stability.mu(network.s) == pytest.approx(expected, rel=1e-9)


def test_mu_is_below_one_for_a_potentially_unstable_two_port():
    s = np.array([[[0.5, 0.3], [3.0, 0.5]]], dtype=complex)
    assert stability.mu(s)[0] < 1


@pytest.mark.parametrize("name, words", [
    ("s2p_truncated.s2p", "truncated"),
    ("s2p_short.s2p", "need 10"),
    ("s2p_garbled.s2p", "not numeric"),
    ("no_such_file.s2p", "no such"),
])
def test_bad_files_fail(name, words):
    with pytest.raises(stability.TouchstoneError, match=words):
        load(name)


def test_interstage_loop_that_turns_round_plus_one():
    largest, turns = stability.interstage(load("cut_first_unstable.s2p"), load("cut_second_unstable.s2p"))
    assert largest == pytest.approx(1.2, rel=1e-6)
    assert turns == 2


def test_interstage_loop_inside_the_unit_circle():
    largest, turns = stability.interstage(load("cut_first_stable.s2p"), load("cut_second_unstable.s2p"))
    assert largest == pytest.approx(0.5, rel=1e-6)
    assert turns == 0


def test_command_line_exits_nonzero_on_a_bad_file(capsys):
    assert stability.main(["--dir", CASES, "s2p_garbled"]) == 1
    assert "not numeric" in capsys.readouterr().err


# input match and loading of the driver by the detect path

@pytest.mark.parametrize("name, loss, frequency", [
    ("match_worst_low.s2p", -20 * np.log10(0.25), 23e9),
    ("match_worst_high.s2p", -20 * np.log10(0.3), 27e9),
])
def test_least_return_loss_in_band_at_either_edge(name, loss, frequency):
    # |s11| is 0.8 just outside 23 to 27 GHz, so a band read wider would give 1.9 dB
    value, where = stability.input_return_loss(load(name), 23e9, 27e9)
    assert value == pytest.approx(loss, rel=1e-6)
    assert where == pytest.approx(frequency)


def test_return_loss_band_must_lie_on_the_sweep():
    with pytest.raises(stability.TouchstoneError, match="no point at 23.5 GHz"):
        stability.input_return_loss(load("match_worst_low.s2p"), 23.5e9, 27e9)
    with pytest.raises(stability.TouchstoneError, match="no two points"):
        stability.input_return_loss(load("match_worst_low.s2p"), 27e9, 23e9)


# match_worst_low has |s21| of 4.0 at 25 GHz and match_worst_high 3.8
@pytest.mark.parametrize("loaded, bare, sign", [("match_worst_high.s2p", "match_worst_low.s2p", 1),
                                                ("match_worst_low.s2p", "match_worst_high.s2p", -1)])
def test_loading_keeps_its_sign_in_both_orders(loaded, bare, sign):
    expected = sign * 20 * np.log10(4.0 / 3.8)
    assert stability.loading_db(load(loaded), load(bare), 25e9) == pytest.approx(expected, rel=1e-6)


def test_loading_needs_one_sweep():
    with pytest.raises(stability.TouchstoneError, match="different frequencies"):
        stability.loading_db(load("match_worst_low.s2p"), load("match_worst_high.s2p")["10-40ghz"], 25e9)


def test_command_line_prints_the_match_and_the_loading(capsys):
    assert stability.main(["--dir", CASES, "--input-match", "match_worst_high", "23e9", "27e9",
                           "--loading", "match_worst_high", "match_worst_low", "25e9", "mu_low_end"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rl_in_db"]) == pytest.approx(10.4576, abs=1e-4)
    assert float(printed["rl_in_freq_ghz"]) == pytest.approx(27.0)
    assert float(printed["det_loading_db"]) == pytest.approx(0.4455, abs=1e-4)
    assert float(printed["mu_mu_low_end"]) == pytest.approx(1.25, rel=1e-4)


@pytest.mark.parametrize("option, words", [
    (["--input-match", "s2p_garbled", "23e9", "27e9"], "not numeric"),
    (["--input-match", "no_such_file", "23e9", "27e9"], "no such"),
    (["--loading", "match_worst_high", "no_such_file", "25e9"], "no such"),
    (["--loading", "s2p_truncated", "match_worst_low", "25e9"], "truncated"),
])
def test_command_line_fails_on_a_bad_match_or_loading_file(capsys, option, words):
    assert stability.main(["--dir", CASES, *option, "mu_low_end"]) == 1
    captured = capsys.readouterr()
    assert words in captured.err
    assert "rl_in_db" not in captured.out and "det_loading_db" not in captured.out


def test_command_line_refuses_a_frequency_that_is_no_number(capsys):
    with pytest.raises(SystemExit) as stop:
        stability.main(["--dir", CASES, "--loading", "match_worst_high", "match_worst_low", "25GHz", "mu_low_end"])
    assert stop.value.code == 2
    assert "not a number" in capsys.readouterr().err
