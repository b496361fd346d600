"""Harmonic power at the output of the WESMUL chain.

Reads the waveform file that bench/chain.sp writes (a header of vector
names, then time and one column per vector on a uniform time grid, with
lines that start with # passed over) and
gives the power at k fin into the load, the rejections of fin and 2 fin
against 3 fin, the largest line that is no multiple of fin (spur), and the
available power of the source at fin.
"""

import argparse
import math
import os
import sys

import numpy as np

LOAD_OHM = 50.0
SOURCE_OHM = 50.0
POINTS_PER_PERIOD = 512
MIN_PERIODS = 8
SPUR_HIGHEST = 6


class WaveformError(ValueError):
    """The waveform file cannot be measured."""


def read_waveform(path):
    """Return (names, time, columns) from a chain waveform file."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1)
                     if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text waveform file") from None
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too short for a waveform")

    names = lines[0][1]
    width = len(names)
    if width < 2:
        raise WaveformError(f"{path}: header names {width} column, need time and a vector")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, header has {width} (truncated file?)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric: {' '.join(fields)[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise WaveformError(f"{path}: time does not increase")
    step = np.median(steps)
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise WaveformError(f"{path}: time grid is not uniform (linearize before writing)")
    return names, time, {name: data[:, index] for index, name in enumerate(names[1:], start=1)}


def window(time, values, fin, periods=None):
    """Samples of the last whole periods on a uniform grid, and their count of periods."""
    period = 1.0 / fin
    available = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    count = available if periods is None else periods
    if available < MIN_PERIODS or count > available:
        raise WaveformError(
            f"waveform spans {available} periods of {fin:g} Hz, need {max(count, MIN_PERIODS)}")

    # whole samples per period are used as they are, any other grid is resampled
    per_period = period / (time[1] - time[0])
    if abs(per_period - round(per_period)) < 1e-6 * per_period:
        points = int(round(per_period)) * count
        return time[-points:], values[-points:], count
    start = time[-1] - count * period
    grid = start + np.arange(1, count * POINTS_PER_PERIOD + 1) * (period / POINTS_PER_PERIOD)
    return grid, np.interp(grid, time, values), count


def phasors(time, values, fin, harmonics, periods=None):
    """Complex peak amplitude at k fin for each k, over the last whole periods."""
    grid, sampled, _ = window(time, values, fin, periods)
    result = {}
    for k in harmonics:
        kernel = np.exp(-2j * np.pi * k * fin * grid)
        result[k] = 2.0 * np.mean(sampled * kernel)
    return result


def largest_spur(time, values, fin, periods=None, highest=SPUR_HIGHEST):
    """Peak amplitude and frequency of the largest line off the multiples of fin.

    Every bin of fin/N over the N whole periods of the window is a candidate, from
    fin/N up to highest fin; DC and the bins at k fin are left out.
    """
    _, sampled, count = window(time, values, fin, periods)
    spectrum = np.fft.rfft(sampled)
    last = highest * count
    if last >= len(spectrum):
        raise WaveformError(f"{len(sampled) // count} points a period cannot show {highest} fin")
    bins = np.arange(1, last + 1)
    bins = bins[bins % count != 0]
    peaks = 2.0 * np.abs(spectrum[bins]) / len(sampled)
    largest = int(np.argmax(peaks))
    return peaks[largest], bins[largest] * fin / count


def dbm(peak_volts, ohms):
    """Power of a sine of this peak voltage in a resistor, in dBm."""
    watts = abs(peak_volts) ** 2 / (2.0 * ohms)
    return 10.0 * math.log10(max(watts, 1e-30) / 1e-3)


def measure(path, fin, output="v(rfout)", source="v(src)", periods=None):
    """Figures of one chain run as a dict of name to value."""
    names, time, columns = read_waveform(path)
    if output not in columns:
        raise WaveformError(f"{path}: no column {output} (has {', '.join(names[1:])})")
    out = phasors(time, columns[output], fin, (1, 2, 3), periods)
    power = {k: dbm(out[k], LOAD_OHM) for k in out}
    figures = {
        "pout_dbm": power[3],
        "p1_dbm": power[1],
        "p2_dbm": power[2],
        "rej_f1_db": power[3] - power[1],
        "rej_f2_db": power[3] - power[2],
    }
    figures["rej_worst_db"] = min(figures["rej_f1_db"], figures["rej_f2_db"])
    spur_peak, spur_hz = largest_spur(time, columns[output], fin, periods)
    figures["spur_db"] = power[3] - dbm(spur_peak, LOAD_OHM)
    figures["spur_ghz"] = spur_hz / 1e9
    if source in columns:
        open_circuit = phasors(time, columns[source], fin, (1,), periods)[1]
        # available power: half the open-circuit voltage across a matched load
        figures["pin_avail_dbm"] = dbm(open_circuit / 2.0, SOURCE_OHM)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", nargs="?", help="waveform file (default: $SIGNOFF_DIR/chain_wave.txt)")
    parser.add_argument("--fin", type=float, help="input frequency in Hz (default: $SIGNOFF_FIN)")
    parser.add_argument("--periods", type=int, help="whole periods to use, counted from the end")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give a file or set SIGNOFF_DIR")
        path = os.path.join(folder, "chain_wave.txt")
    fin = args.fin if args.fin is not None else float(os.environ.get("SIGNOFF_FIN", "nan"))
    if not math.isfinite(fin) or fin <= 0:
        parser.error("give --fin or set SIGNOFF_FIN")

    try:
        figures = measure(path, fin, periods=args.periods)
    except WaveformError as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
