import math
import os
import shutil

import pytest

from wesmul import phase_noise
from wesmul.phase_noise import NoiseError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIN = 25e9
BOLTZMANN = 1.380649e-23


def case(name):
    return os.path.join(CASES, name)


def flat(density):
    return {signed: density for offset in phase_noise.OFFSETS for signed in (-offset, offset)}


# additive floor

def test_floor_of_the_driver_alone_carries_nine():
    # 9 x 1e-19 / (2 x 10 mW) = 4.5e-17, so -163.468 dBc/Hz
    noise = {"driver_w_hz": flat(1e-19), "amp75_w_hz": flat(0.0)}
    floor = phase_noise.added_floor_dbc_hz(noise, 10e-3, 20e-3)
    for offset in phase_noise.OFFSETS:
        assert floor[offset] == pytest.approx(-163.4679, abs=0.001)


def test_floor_of_amp75_alone_is_half_its_density():
    # 4e-19 / (2 x 20 mW) = 1e-17, so -170 dBc/Hz
    noise = {"driver_w_hz": flat(0.0), "amp75_w_hz": flat(4e-19)}
    floor = phase_noise.added_floor_dbc_hz(noise, 10e-3, 20e-3)
    for offset in phase_noise.OFFSETS:
        assert floor[offset] == pytest.approx(-170.0, abs=0.001)


def test_floor_sums_both_blocks_and_averages_the_sidebands():
    # driver sidebands 0.5e-19 and 1.5e-19 average 1e-19: 4.5e-17 + 1e-17 = 5.5e-17, -162.596 dBc/Hz
    driver = {}
    for offset in phase_noise.OFFSETS:
        driver[-offset] = 0.5e-19
        driver[offset] = 1.5e-19
    noise = {"driver_w_hz": driver, "amp75_w_hz": flat(4e-19)}
    floor = phase_noise.added_floor_dbc_hz(noise, 10e-3, 20e-3)
    for offset in phase_noise.OFFSETS:
        assert floor[offset] == pytest.approx(-162.5964, abs=0.001)


def test_floor_follows_each_offset():
    driver = {}
    for offset, density in zip(phase_noise.OFFSETS, (4e-19, 2e-19, 1e-19)):
        driver[-offset] = driver[offset] = density
    noise = {"driver_w_hz": driver, "amp75_w_hz": flat(0.0)}
    floor = phase_noise.added_floor_dbc_hz(noise, 9e-3, 10e-3)
    # 9 x 4e-19 / 18 mW = 2e-16, halved at each step
    assert floor[100e3] == pytest.approx(-156.9897, abs=0.001)
    assert floor[1e6] == pytest.approx(-160.0000, abs=0.001)
    assert floor[10e6] == pytest.approx(-163.0103, abs=0.001)


@pytest.mark.parametrize("driver, amplifier, p_drv, p_out", [
    (flat(-1e-19), flat(1e-19), 1e-2, 1e-2),
    (flat(float("nan")), flat(1e-19), 1e-2, 1e-2),
    ({100e3: 1e-19}, flat(1e-19), 1e-2, 1e-2),
    (flat(1e-19), flat(1e-19), 0.0, 1e-2),
    (flat(1e-19), flat(1e-19), 1e-2, -1e-3),
    (flat(0.0), flat(0.0), 1e-2, 1e-2),
])
def test_floor_refuses_what_is_not_a_density_or_power(driver, amplifier, p_drv, p_out):
    with pytest.raises(NoiseError):
        phase_noise.added_floor_dbc_hz({"driver_w_hz": driver, "amp75_w_hz": amplifier}, p_drv, p_out)


# output phase noise

def test_output_is_the_input_raised_by_twenty_log_three():
    # a floor 60 dB under the multiplied input moves it by 4e-6 dB
    output = phase_noise.output_phase_noise_dbc_hz({1e6: -140.0}, {1e6: -190.0})
    assert output[1e6] == pytest.approx(-130.4576, abs=0.001)


def test_output_power_sums_an_equal_floor():
    # -150 + 9.5424 = -140.4576, and an equal floor adds 3.0103 dB
    input_dbc_hz = {100e3: -150.0, 1e6: -160.0, 10e6: -170.0}
    floor = {100e3: -140.4576, 1e6: -150.4576, 10e6: -160.4576}
    output = phase_noise.output_phase_noise_dbc_hz(input_dbc_hz, floor)
    assert output[100e3] == pytest.approx(-137.4473, abs=0.001)
    assert output[1e6] == pytest.approx(-147.4473, abs=0.001)
    assert output[10e6] == pytest.approx(-157.4473, abs=0.001)


def test_output_is_held_by_a_floor_far_above_the_input():
    # the multiplied input at -170.458 lies 20.458 dB under the floor and adds 0.039 dB
    output = phase_noise.output_phase_noise_dbc_hz({10e6: -180.0}, {10e6: -150.0})
    assert output[10e6] == pytest.approx(-149.9609, abs=0.001)


def test_output_needs_the_same_offsets():
    with pytest.raises(NoiseError):
        phase_noise.output_phase_noise_dbc_hz({1e6: -150.0}, {1e6: -160.0, 10e6: -160.0})


# ngspice output

def test_spectrum_is_read():
    frequency, volts = phase_noise.read_spectrum(case("noise_driver_good.txt"))
    assert len(frequency) == 201
    assert frequency[0] == pytest.approx(FIN - 10e6)
    assert volts[0] == pytest.approx(2.0e-9)
    assert volts[-1] == pytest.approx(2.2e-9)


@pytest.mark.parametrize("name", [
    "noise_spectrum_truncated.txt",
    "noise_spectrum_garbled.txt",
    "noise_spectrum_nan.txt",
    "noise_spectrum_negative.txt",
    "no_such_spectrum.txt",
])
def test_damaged_spectrum_fails(name):
    with pytest.raises(NoiseError):
        phase_noise.read_spectrum(case(name))


def test_sidebands_are_picked_at_each_offset():
    frequency, volts = phase_noise.read_spectrum(case("noise_driver_good.txt"))
    squared = phase_noise.sidebands(frequency, volts, FIN, "noise_driver_good.txt")
    # the density rises by 0.2 nV over 20 MHz
    for offset in phase_noise.OFFSETS:
        assert squared[-offset] == pytest.approx((2.1e-9 - 0.2e-9 * offset / 20e6) ** 2, rel=1e-6)
        assert squared[offset] == pytest.approx((2.1e-9 + 0.2e-9 * offset / 20e6) ** 2, rel=1e-6)


def test_sideband_off_the_grid_fails():
    frequency, volts = phase_noise.read_spectrum(case("noise_driver_good.txt"))
    with pytest.raises(NoiseError):
        phase_noise.sidebands(frequency, volts, FIN + 50e3, "noise_driver_good.txt")


def run_folder(tmp_path, log="noise_log_good.txt"):
    shutil.copy(case("noise_driver_good.txt"), tmp_path / "noise_driver.txt")
    shutil.copy(case("noise_amp75_good.txt"), tmp_path / "noise_amp75.txt")
    with open(case(log)) as handle:
        return handle.read()


def test_densities_into_each_load(tmp_path):
    noise = phase_noise.measure(str(tmp_path), run_folder(tmp_path), FIN)
    # v^2 Re(Y): (2.1 nV)^2 x 10 mS at the driver's carrier, (5 nV)^2 x 20 mS at amp75's
    assert noise["driver_w_hz"][-1e6] == pytest.approx((2.1e-9 - 0.01e-9) ** 2 * 0.01, rel=1e-6)
    assert noise["driver_w_hz"][1e6] == pytest.approx((2.1e-9 + 0.01e-9) ** 2 * 0.01, rel=1e-6)
    for offset in phase_noise.OFFSETS:
        assert noise["amp75_w_hz"][offset] == pytest.approx(5e-19, rel=1e-6)
        assert noise["amp75_w_hz"][-offset] == pytest.approx(5e-19, rel=1e-6)
    assert noise["stage_a"]["amp2"] == pytest.approx(8.7362530787e-3)


def test_floor_from_the_synthetic_run(tmp_path):
    noise = phase_noise.measure(str(tmp_path), run_folder(tmp_path), FIN)
    floor = phase_noise.added_floor_dbc_hz(noise, 10e-3, 10e-3)
    # at 1 MHz: 9 x 4.41e-20 / 20 mW + 5e-19 / 20 mW = 4.4845e-17
    assert floor[1e6] == pytest.approx(10 * math.log10(4.4845e-17), abs=0.001)


@pytest.mark.parametrize("log", ["noise_log_missing.txt", "noise_log_nan.txt"])
def test_damaged_log_fails(tmp_path, log):
    with pytest.raises(NoiseError):
        phase_noise.measure(str(tmp_path), run_folder(tmp_path, log), FIN)


def test_missing_spectrum_fails(tmp_path):
    log = run_folder(tmp_path)
    os.remove(tmp_path / "noise_amp75.txt")
    with pytest.raises(NoiseError):
        phase_noise.measure(str(tmp_path), log, FIN)


def test_carrier_of_another_fin_fails(tmp_path):
    with pytest.raises(NoiseError):
        phase_noise.measure(str(tmp_path), run_folder(tmp_path), 27e9)


def test_figure_printed_twice_fails():
    with pytest.raises(NoiseError):
        phase_noise.read_figures("gain = 1.0\ngain = 2.0\n", ["gain"])


# resistor check

def resistor_figures(temp_c, share):
    figures = {}
    for part, ohm in (("rppd", 493.8), ("plain_rppd", 500.0), ("rsil", 77.6), ("plain_rsil", 77.0)):
        figures[f"{part}_ohm"] = ohm
        figures[f"{part}_v2_hz"] = share.get(part, 1.0) * 4 * BOLTZMANN * (temp_c + 273.15) * ohm
    return figures


def test_resistors_at_4ktr():
    ratios = phase_noise.resistor_ratio(resistor_figures(125.0, {}), 125.0)
    assert ratios == pytest.approx({"rppd": 1.0, "plain_rppd": 1.0, "rsil": 1.0, "plain_rsil": 1.0}, rel=1e-9)


@pytest.mark.parametrize("share", [{"rppd": 0.0}, {"rsil": 0.5}, {"plain_rppd": 2.0}])
def test_silent_or_loud_resistor_fails(share):
    with pytest.raises(NoiseError):
        phase_noise.resistor_ratio(resistor_figures(27.0, share), 27.0)


def test_resistors_judged_at_the_wrong_temperature_fail():
    # 4kTR at -40 C read against 125 C is 0.59 of it
    with pytest.raises(NoiseError):
        phase_noise.resistor_ratio(resistor_figures(-40.0, {}), 125.0)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib hbt_wcs\n.temp 125\n.param vdd=2.3\n")
    assert phase_noise.header_temperature(str(header)) == 125.0
    header.write_text(".lib models.lib hbt_wcs\n.param vdd=2.3\n")
    with pytest.raises(NoiseError):
        phase_noise.header_temperature(str(header))


def test_silent_output_fails(tmp_path):
    log = run_folder(tmp_path)
    lines = (tmp_path / "noise_amp75.txt").read_text().splitlines()
    silent = lines[:2] + [f" {line.split()[0]}  0.0000000000e+00 " for line in lines[2:]]
    (tmp_path / "noise_amp75.txt").write_text("\n".join(silent) + "\n")
    with pytest.raises(NoiseError):
        phase_noise.measure(str(tmp_path), log, FIN)
