"""Added phase noise of WESMUL, estimated from the small-signal noise of its amplifiers.

ngspice has no periodic noise analysis, so the output's phase noise is the
input's raised by 20 log10(3), power-summed with an additive floor. The
floor comes from .noise of the driver and of amp75 at their quiescent
operating points. Each block is fed from a noisy 50 ohm source, so its
density is that of its noise figure, and drives a noiseless load.

A block's output noise voltage v (V/sqrt(Hz), one-sided) becomes the
density it delivers into its load as v^2 Re(Y), with Y the load's
admittance at the carrier, taken from an .ac of the same deck through a
0 V probe at the block's output. For amp75 the load is 50 ohm. For the
driver it is the tripler's input with its diodes unbiased, a complex load
whose real part alone takes power.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from wesmul import harmonics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = {name: os.path.join(ROOT, "bench", name) for name in ("noise.sp", "noise_resistors.sp")}
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

OFFSETS = (100e3, 1e6, 10e6)
OFFSET_NAMES = {100e3: "100k", 1e6: "1meg", 10e6: "10meg"}
SPAN = 10e6
STEP = 100e3
MATCH_HZ = 1e3
MULTIPLE = {"driver": 1, "amp75": 3}
RESISTORS = ("rppd", "plain_rppd", "rsil", "plain_rsil")
RATIO_TOLERANCE = 0.05
LEAST_STAGE_A = 1e-3


class NoiseError(RuntimeError):
    """A noise run failed or its output cannot be used."""


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NoiseError("PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", name + ".osdi")
        if not os.path.isfile(path):
            raise NoiseError(f"{path}: no such OSDI model")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def header_temperature(header):
    """The corner's temperature in C from the .temp line of the header file."""
    try:
        with open(header, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise NoiseError(f"{header}: no such header file") from None
    found = re.findall(r"^\s*\.temp\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise NoiseError(f"{header}: needs one .temp line, has {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise NoiseError(f"{header}: .temp {found[0]} is not a number") from None


def fill(name, values):
    with open(TEMPLATES[name], encoding="ascii") as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise NoiseError(f"{TEMPLATES[name]}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def placeholders(header, netlist, fin):
    values = {
        "HEADER": os.path.abspath(header),
        "NETLIST": os.path.abspath(netlist),
        "ROOT": ROOT,
        "POINTS": str(int(round(2 * SPAN / STEP)) + 1),
        "DRIVER_CARRIER": f"{fin:.9e}",
        "AMP_CARRIER": f"{3 * fin:.9e}",
        "CHECK_STOP": f"{fin + STEP:.9e}",
    }
    for block, tag in (("driver", "DRIVER"), ("amp75", "AMP")):
        carrier = MULTIPLE[block] * fin
        values[f"{tag}_START"] = f"{carrier - SPAN:.9e}"
        values[f"{tag}_STOP"] = f"{carrier + SPAN:.9e}"
    return values


def run_deck(workdir, name, text):
    """Run one filled deck in workdir and return its log, or raise on any sign of failure."""
    deck = os.path.join(workdir, name)
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise NoiseError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    logname = os.path.splitext(deck)[0] + ".log"
    with open(logname, "w", encoding="utf-8") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise NoiseError(f"{deck}: ngspice exited with {result.returncode}, see {logname}")
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, flags=re.IGNORECASE)]
    if errors:
        raise NoiseError(f"{deck}: ngspice reported '{errors[0].strip()}', see {logname}")
    if "Using KLU" in log:
        raise NoiseError(f"{deck}: ngspice used KLU, whose noise analysis is broken")
    return log


def read_figures(text, names):
    """The named figures that ngspice's print wrote as 'name = number', each once."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in figures:
            raise NoiseError(f"ngspice printed {name} twice")
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"ngspice printed {name} = {field}, which is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"ngspice printed {name} = {field}, which is not finite")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise NoiseError(f"ngspice printed no {', '.join(missing)} (analysis missing or failed)")
    return figures


def read_spectrum(path):
    """Frequency and output noise in V/sqrt(Hz) from a wrdata file of onoise_spectrum."""
    # wrdata writes a lin sweep as it writes the chain's waveform, so that reader serves
    try:
        names, frequency, columns = harmonics.read_waveform(path)
    except harmonics.WaveformError as error:
        raise NoiseError(f"noise spectrum, {error}") from None
    if names != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: header is '{' '.join(names)}', not 'frequency onoise_spectrum'")
    voltage = columns["onoise_spectrum"]
    if np.any(voltage < 0):
        raise NoiseError(f"{path}: holds a negative noise density")
    return frequency, voltage


def sidebands(frequency, voltage, carrier, path):
    """Squared output noise in V^2/Hz at the carrier plus and minus each offset."""
    densities = {}
    for offset in OFFSETS:
        for signed in (-offset, offset):
            nearest = int(np.argmin(np.abs(frequency - (carrier + signed))))
            if abs(frequency[nearest] - (carrier + signed)) > MATCH_HZ:
                raise NoiseError(f"{path}: no point at {carrier + signed:.6e} Hz")
            densities[signed] = float(voltage[nearest]) ** 2
    return densities


def run_noise(workdir, header, netlist, fin):
    """Output noise of the driver and of amp75 into their loads around fin, and the resistor check.

    Returns a dict:
      driver_w_hz, amp75_w_hz: {signed offset in Hz: one-sided density in W/Hz into the block's
        load at carrier plus offset}, the carrier being fin for the driver and 3 fin for amp75
      driver_load_s, amp75_load_s: real part of each load's admittance at its carrier
      resistor_ratio: {rppd, plain_rppd, rsil, plain_rsil: open-circuit noise over 4kTR}
      stage_a: quiescent current of each stage, from its emitter inductor
      temp_c, fin_hz
    """
    if not (math.isfinite(fin) and fin > 2 * SPAN):
        raise NoiseError(f"fin = {fin!r} Hz cannot carry sidebands {SPAN:g} Hz either side")
    os.makedirs(workdir, exist_ok=True)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise NoiseError(f"{path}: no such file")
    temp_c = header_temperature(header)
    values = placeholders(header, netlist, fin)

    with open(os.path.join(workdir, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write(spiceinit())
    for name in ("noise_driver.txt", "noise_amp75.txt"):
        path = os.path.join(workdir, name)
        if os.path.exists(path):
            os.remove(path)

    # resistor check first, because the floor means nothing with a silent resistor
    log = run_deck(workdir, "noise_resistors.sp", fill("noise_resistors.sp", values))
    names = [f"{part}_ohm" for part in RESISTORS] + [f"{part}_v2_hz" for part in RESISTORS]
    ratios = resistor_ratio(read_figures(log, names), temp_c)

    log = run_deck(workdir, "noise.sp", fill("noise.sp", values))
    noise = measure(workdir, log, fin)
    noise.update({"temp_c": temp_c, "resistor_ratio": ratios})
    return noise


def measure(workdir, log, fin):
    """Densities into each block's load from the log and the two spectra of the block deck."""
    names = ["iq_driver_a", "iq_amp1_a", "iq_amp2_a", "driver_load_s", "amp75_load_s",
             "driver_carrier_hz", "amp75_carrier_hz"]
    figures = read_figures(log, names)
    for block in ("driver", "amp75"):
        carrier = MULTIPLE[block] * fin
        if abs(figures[f"{block}_carrier_hz"] - carrier) > MATCH_HZ:
            raise NoiseError(f"the .ac took {block}'s load at {figures[f'{block}_carrier_hz']:.6e} Hz, "
                             f"not at its carrier {carrier:.6e} Hz")

    # a collapsed operating point makes a quiet but meaningless floor
    stage_a = {stage: figures[f"iq_{stage}_a"] for stage in ("driver", "amp1", "amp2")}
    for stage, current in stage_a.items():
        if current < LEAST_STAGE_A:
            raise NoiseError(f"{stage} draws {current * 1e3:.3f} mA at the operating point, which is dead")

    noise = {"fin_hz": fin, "stage_a": stage_a}
    for block in ("driver", "amp75"):
        conductance = figures[f"{block}_load_s"]
        if conductance <= 0:
            raise NoiseError(f"{block}'s load has a real admittance of {conductance:g} S, which takes no power")
        path = os.path.join(workdir, f"noise_{block}.txt")
        frequency, voltage = read_spectrum(path)
        squared = sidebands(frequency, voltage, MULTIPLE[block] * fin, path)
        if min(squared.values()) <= 0:
            raise NoiseError(f"{path}: the output is silent at a sideband")
        noise[f"{block}_load_s"] = conductance
        noise[f"{block}_w_hz"] = {offset: value * conductance for offset, value in squared.items()}
    return noise


def resistor_ratio(figures, temp_c):
    """Open-circuit noise of each resistor over 4kT Re(Z), which is 1 for a resistor that is not silent."""
    kelvin = temp_c + KELVIN
    ratios = {}
    for part in RESISTORS:
        resistance = figures[f"{part}_ohm"]
        density = figures[f"{part}_v2_hz"]
        if resistance <= 0:
            raise NoiseError(f"{part} shows {resistance:g} ohm, so its thermal noise cannot be judged")
        if density < 0:
            raise NoiseError(f"{part} shows a negative noise density of {density:g} V^2/Hz")
        ratios[part] = density / (4 * BOLTZMANN * kelvin * resistance)

    # the floor leans on every resistor of both blocks, so a silent kit resistor stops it
    for part, ratio in ratios.items():
        if abs(ratio - 1) > RATIO_TOLERANCE:
            raise NoiseError(f"{part} makes {ratio:.3f} of its thermal noise 4kTR at {temp_c:g} C, "
                             "so the floor would leave out its noise")
    return ratios


def sideband_mean(densities, offset):
    if offset not in densities or -offset not in densities:
        raise NoiseError(f"no density at both sidebands of {offset:g} Hz")
    lower, upper = densities[-offset], densities[offset]
    for value in (lower, upper):
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"density {value!r} W/Hz at {offset:g} Hz is not a density")
    return (lower + upper) / 2


def added_floor_dbc_hz(noise, p_drv_w, p_out_w):
    """Additive phase-noise floor at WESMUL's output in dBc/Hz at each offset.

    The driver's additive noise is multiplied by 9 (20 log10(3)) in the tripler, and only half of
    any additive noise is phase modulation.
    """
    for name, power in (("p_drv_w", p_drv_w), ("p_out_w", p_out_w)):
        if not (math.isfinite(power) and power > 0):
            raise NoiseError(f"{name} = {power!r} is not a positive power")
    floor = {}
    for offset in OFFSETS:
        driver = sideband_mean(noise["driver_w_hz"], offset)
        amplifier = sideband_mean(noise["amp75_w_hz"], offset)
        total = 9 * driver / (2 * p_drv_w) + amplifier / (2 * p_out_w)
        if total <= 0:
            raise NoiseError(f"the floor at {offset:g} Hz is {total:g}, so both blocks are silent")
        floor[offset] = 10 * math.log10(total)
    return floor


def output_phase_noise_dbc_hz(input_dbc_hz, floor):
    """Input phase noise raised by 20 log10(3) and power-summed with the floor, offset by offset."""
    if set(input_dbc_hz) != set(floor):
        raise NoiseError(f"input offsets {sorted(input_dbc_hz)} differ from floor offsets {sorted(floor)}")
    output = {}
    for offset in sorted(floor):
        multiplied = input_dbc_hz[offset] + 20 * math.log10(3)
        output[offset] = 10 * math.log10(10 ** (multiplied / 10) + 10 ** (floor[offset] / 10))
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-noise floor of WESMUL at one corner")
    parser.add_argument("--fin", type=float, default=None, help="input frequency in Hz (default SIGNOFF_FIN)")
    parser.add_argument("--p-drv-dbm", type=float, default=9.0)
    parser.add_argument("--p-out-dbm", type=float, default=10.0)
    args = parser.parse_args(argv)

    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        fin = args.fin if args.fin is not None else float(os.environ["SIGNOFF_FIN"])
    except KeyError as missing:
        print(f"phase_noise: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        noise = run_noise(workdir, header, netlist, fin)
        floor = added_floor_dbc_hz(noise, 1e-3 * 10 ** (args.p_drv_dbm / 10), 1e-3 * 10 ** (args.p_out_dbm / 10))
    except NoiseError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    # figures
    for part, ratio in noise["resistor_ratio"].items():
        print(f"noise_ratio_{part} = {ratio:.5f}")
    for block in ("driver", "amp75"):
        print(f"{block}_load_ms = {1e3 * noise[f'{block}_load_s']:.4f}")
        for offset in OFFSETS:
            for side, signed in (("lower", -offset), ("upper", offset)):
                density = noise[f"{block}_w_hz"][signed]
                print(f"{block}_{side}_{OFFSET_NAMES[offset]}_dbm_hz = {10 * math.log10(density / 1e-3):.3f}")
    for offset, value in floor.items():
        print(f"floor_{OFFSET_NAMES[offset]}_dbc_hz = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
