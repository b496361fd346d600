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
