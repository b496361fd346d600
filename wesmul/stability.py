"""Edwards-Sinsky mu of a two-port from an ngspice Touchstone file.

scikit-rf reads the file and gives Rollet's K; mu is computed here from
the S-matrix. The least mu over the sweep, its frequency, and K and
|delta| at that frequency are reported, and on request the least input
return loss over a band and the drop of S21 that a load on the input
costs.
"""

import argparse
import math
import os
import sys

import numpy as np

MIN_POINTS = 10


class TouchstoneError(ValueError):
    """The Touchstone file cannot be used."""


def check_touchstone(path):
    """Read the file as text first, so a damaged file fails with a clear reason."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such Touchstone file") from None
    except UnicodeDecodeError:
        raise TouchstoneError(f"{path}: not a text Touchstone file") from None

    options = [line for line in lines if line.strip().startswith("#")]
    if len(options) != 1:
        raise TouchstoneError(f"{path}: needs one option line, has {len(options)}")
    data = [line.split() for line in lines if line.strip() and line.strip()[0] not in "!#"]
    frequencies = []
    for number, fields in enumerate(data, start=1):
        if len(fields) != 9:
            raise TouchstoneError(
                f"{path}: data row {number} has {len(fields)} fields, a two-port row has 9 (truncated?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TouchstoneError(f"{path}: data row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{path}: data row {number} holds a value that is not finite")
        frequencies.append(values[0])
    if len(frequencies) < MIN_POINTS:
        raise TouchstoneError(f"{path}: {len(frequencies)} frequencies, need {MIN_POINTS} or more")
    if np.any(np.diff(frequencies) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not increase")


def load(path):
    """A scikit-rf Network from a checked two-port Touchstone file."""
    check_touchstone(path)
    import skrf

    network = skrf.Network(path)
    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports} ports, need 2")
    return network


def mu(s):
    """Edwards-Sinsky mu (load side) of an array of 2x2 S-matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def rollet_k(s):
    """Rollet's K of an array of 2x2 S-matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def max_gain(s):
    """Maximum available gain where K > 1 and |delta| < 1, else maximum stable gain.

    Returns the power gain and a flag that is True where the gain is the
    available one, both as arrays over the frequencies of s.
    """
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    k = rollet_k(s)
    available = (k > 1) & (delta < 1)
    with np.errstate(divide="ignore"):
        stable_gain = np.abs(s21) / np.abs(s12)
    root = np.sqrt(np.where(available, k ** 2 - 1, 0))
    return np.where(available, stable_gain * (k - root), stable_gain), available


def index_at(network, frequency):
    """Index of the sweep point at frequency, which must lie on the sweep."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    step = np.min(np.diff(network.f))
    if abs(network.f[index] - frequency) > 1e-3 * step:
        raise TouchstoneError(f"no point at {frequency / 1e9:g} GHz, nearest {network.f[index] / 1e9:g} GHz")
    return index


def gain_at(network, frequency):
    """(MAG or MSG in dB, True where it is MAG, S21 in dB) at one frequency of the sweep."""
    index = index_at(network, frequency)
    gain, available = max_gain(network.s[index:index + 1])
    s21 = abs(network.s[index, 1, 0])
    return float(10 * np.log10(gain[0])), bool(available[0]), float(20 * np.log10(s21))


def s21_db(network, frequency):
    """S21 in dB at one frequency of the sweep."""
    index = index_at(network, frequency)
    return float(20 * np.log10(abs(network.s[index, 1, 0])))


def input_return_loss(network, start, stop):
    """(least input return loss in dB, its frequency in Hz) from start to stop, both on the sweep."""
    first, last = index_at(network, start), index_at(network, stop)
    if last <= first:
        raise TouchstoneError(f"the band {start / 1e9:g} to {stop / 1e9:g} GHz holds no two points of the sweep")
    reflection = np.abs(network.s[first:last + 1, 0, 0])
    index = int(np.argmax(reflection))
    return float(-20 * np.log10(reflection[index])), float(network.f[first + index])


def loading_db(loaded, bare, frequency):
    """S21 of the bare two-port less that of the loaded one at a frequency, in dB.

    It keeps its sign: a load that is part of the two-port's match raises S21, and the figure is then
    negative, which no magnitude would show.
    """
    if loaded.f.shape != bare.f.shape or np.any(loaded.f != bare.f):
        raise TouchstoneError("the two-ports with and without the load were swept over different frequencies")
    return s21_db(bare, frequency) - s21_db(loaded, frequency)


def least_mu(network):
    """(mu, frequency in Hz, K, |delta|) at the frequency of least mu."""
    values = mu(network.s)
    index = int(np.argmin(values))
    s = network.s[index]
    delta = abs(s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0])
    k = float(np.real(network.stability[index]))
    return float(values[index]), float(network.f[index]), k, float(delta)


def encirclements(loop):
    """Times the closed Nyquist curve of a loop ratio encircles +1.

    The sweep covers positive frequencies, and the negative half is its
    mirror image, so the curve is closed through its conjugate.
    """
    closed = np.concatenate([loop, np.conj(loop[::-1]), loop[:1]])
    angle = np.unwrap(np.angle(closed - 1.0))
    turns = (angle[-1] - angle[0]) / (2 * np.pi)
    return int(round(abs(turns)))


def interstage(first, second):
    """Largest |loop| and encirclements of +1 for the loop at a cut.

    first: the part before the cut, its port 2 at the cut.
    second: the part after the cut, its port 1 at the cut.
    """
    if first.f.shape != second.f.shape or np.any(first.f != second.f):
        raise TouchstoneError("the two halves were swept over different frequencies")
    loop = first.s[:, 1, 1] * second.s[:, 0, 0]
    return float(np.max(np.abs(loop))), encirclements(loop)


def report(name, path):
    value, frequency, k, delta = least_mu(load(path))
    return {
        f"mu_{name}": value,
        f"mu_{name}_freq_ghz": frequency / 1e9,
        f"k_{name}": k,
        f"delta_{name}": delta,
    }


def frequencies(parser, option, values):
    try:
        return [float(value) for value in values]
    except ValueError:
        parser.error(f"{option}: {' '.join(values)} holds a frequency that is not a number of Hz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="folder of the Touchstone files (default: $SIGNOFF_DIR)")
    parser.add_argument("--cut", nargs=2, metavar=("FIRST", "SECOND"),
                        help="two halves of a cut amplifier, named like the files")
    parser.add_argument("--input-match", nargs=3, metavar=("NAME", "START", "STOP"),
                        help="print rl_in_db, the least input return loss of NAME from START to STOP Hz")
    parser.add_argument("--loading", nargs=3, metavar=("LOADED", "BARE", "FREQUENCY"),
                        help="print det_loading_db, S21 of BARE less that of LOADED at FREQUENCY Hz, in dB with its sign")
    parser.add_argument("names", nargs="+", help="two-ports, read from NAME.s2p")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    band = frequencies(parser, "--input-match", args.input_match[1:]) if args.input_match else None
    point = frequencies(parser, "--loading", args.loading[2:])[0] if args.loading else None

    def two_port(name):
        return load(os.path.join(folder, f"{name}.s2p"))

    try:
        figures = {}
        for name in args.names:
            figures.update(report(name, os.path.join(folder, f"{name}.s2p")))
        if args.cut:
            largest, turns = interstage(*[two_port(name) for name in args.cut])
            figures["interstage_loop_max"] = largest
            figures["interstage_encirclements"] = turns
        if band:
            loss, frequency = input_return_loss(two_port(args.input_match[0]), *band)
            figures["rl_in_db"] = loss
            figures["rl_in_freq_ghz"] = frequency / 1e9
        if args.loading:
            figures["det_loading_db"] = loading_db(two_port(args.loading[0]), two_port(args.loading[1]), point)
    except (TouchstoneError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
