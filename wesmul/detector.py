"""Input power read back from the LO detector through its calibration curve.

The detector's reading is vdet - vdet_ref in mV. The transceiver takes a zero reading with its LO
off and reads the input power back from the reading less the zero reading, through one curve made
at tt, 27 C and 2.5 V (wesmul/tables/detector.json, written by make detector-cal). The curve is
interpolated as a monotone cubic of input power against the logarithm of the reading, which is a
straight line where the detector is square-law.

As the detector bench's post script, this reads $SIGNOFF_DIR/run.log and prints det_err_db, the
largest read-back error at -6, 0 and +6 dBm, and at the curve's own conditions det_table_db, the
committed curve against this run's own over all nine steps. With --chain it reads chain.sp's zero
and 0 dBm readings and the available input power of chain_wave.txt, and prints det_err_db there.
"""

import argparse
import hashlib
import json
import math
import os
import re
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from wesmul import harmonics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE_PATH = os.path.join(ROOT, "wesmul", "tables", "detector.json")
REMAKE = "make detector-cal"

# every file that the detector bench's circuit comes from, relative to the project's root
SOURCES = (
    "bench/detector.sp",
    "bench/ref100u.sp",
    "design/detector.sp",
    "design/driver.sp",
    "design/cascode_driver.sp",
    "design/bias_cell.sp",
    "design/wesmul.sp",
    "design/tripler.sp",
    "design/tripler_core.sp",
    "design/amp75.sp",
    "design/cascode_amp1.sp",
    "design/cascode_amp2.sp",
    "design/ind_q.sp",
    "layout/cascode.py",
    "layout/bias_cell.py",
    "layout/tripler_core.py",
    "layout/kit.py",
)

LEVELS = {"m10": -10.0, "m8": -8.0, "m6": -6.0, "m4": -4.0, "m2": -2.0, "0": 0.0, "p2": 2.0, "p4": 4.0,
          "p6": 6.0}
ACCURACY_LEVELS = ("m6", "0", "p6")
CONDITIONS = {"corner": "tt", "process": "tt", "temp": 27.0, "vdd": 2.5}

_VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?(det_\w+)\s*=\s*(\S*)(.*)", re.I)


class DetectorError(ValueError):
    """A reading, a run or a curve that cannot give an input power."""


class CalibrationError(DetectorError):
    """The committed calibration curve is missing, damaged or stale."""


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Curve:
    """Input power against the reading less the zero reading, both rising step by step."""

    def __init__(self, pin_dbm, reading_mv, where):
        self.where = where
        if not isinstance(pin_dbm, (list, tuple, np.ndarray)) or not isinstance(reading_mv, (list, tuple, np.ndarray)):
            raise DetectorError(f"{where}: not two lists of numbers")
        if not all(isinstance(value, (int, float, np.number)) and not isinstance(value, bool)
                   for value in list(pin_dbm) + list(reading_mv)):
            raise DetectorError(f"{where}: holds a value that is not a number")
        pin = np.array(pin_dbm, dtype=float)
        reading = np.array(reading_mv, dtype=float)
        if len(pin) != len(reading) or len(pin) < 4:
            raise DetectorError(f"{where}: {len(pin)} powers and {len(reading)} readings, need 4 or more of each")
        if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(reading))):
            raise DetectorError(f"{where}: holds a value that is not finite")
        if np.any(np.diff(pin) <= 0):
            raise DetectorError(f"{where}: input power does not rise from step to step")
        if np.any(np.diff(reading) <= 0):
            raise DetectorError(f"{where}: the reading does not rise with input power, so the curve is not monotonic")
        if reading[0] <= 0:
            raise DetectorError(f"{where}: the reading at {pin[0]:g} dBm is {reading[0]:g} mV, "
                                f"not above the zero reading")
        self.pin = pin
        self.reading = reading
        self._power = PchipInterpolator(np.log10(reading), pin, extrapolate=False)
        self._reading = PchipInterpolator(pin, np.log10(reading), extrapolate=False)

    def power_dbm(self, reading_mv):
        """Input power for a reading less the zero reading; DetectorError outside the curve."""
        if not is_number(reading_mv):
            raise DetectorError(f"reading {reading_mv!r} is not a number of mV")
        if reading_mv < 0:
            raise DetectorError(f"reading {reading_mv:g} mV is negative, and a reading less the zero reading "
                                f"is zero or more")
        low, high = self.reading[0], self.reading[-1]
        if not low * (1 - 1e-9) <= reading_mv <= high * (1 + 1e-9):
            raise DetectorError(f"reading {reading_mv:g} mV is outside {self.where}, {low:.3f} to {high:.3f} mV "
                                f"({self.pin[0]:g} to {self.pin[-1]:g} dBm)")
        point = min(max(math.log10(reading_mv), math.log10(low)), math.log10(high))
        return float(self._power(point))

    def reading_mv(self, pin_dbm):
        """Reading less the zero reading at an input power; DetectorError outside the curve."""
        if not is_number(pin_dbm):
            raise DetectorError(f"input power {pin_dbm!r} is not a number of dBm")
        first, last = self.pin[0], self.pin[-1]
        if not first - 1e-9 <= pin_dbm <= last + 1e-9:
            raise DetectorError(f"input power {pin_dbm:g} dBm is outside {self.where}, {first:g} to {last:g} dBm")
        return float(10 ** self._reading(min(max(pin_dbm, first), last)))


# figures of a run

def figures_of(text):
    """Every det_ figure that a log prints, as name to the list of its printed words."""
    figures = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            figures.setdefault(match[1].lower(), []).append(match[2])
    return figures


def read_figures(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            return figures_of(handle.read())
    except FileNotFoundError:
        raise DetectorError(f"{path}: no such file") from None


def figure(figures, name, where):
    """One figure as a finite number; a missing, unparsed or disagreeing one fails."""
    if name not in figures:
        raise DetectorError(f"{where}: no figure {name}")
    values = []
    for word in figures[name]:
        try:
            value = float(word)
        except ValueError:
            raise DetectorError(f"{where}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise DetectorError(f"{where}: {name} = {word} is not a finite number")
        values.append(value)
    if max(values) - min(values) > 1e-6 * max(1.0, max(abs(value) for value in values)):
        raise DetectorError(f"{where}: {name} is printed {len(values)} times with different values")
    return values[-1]


def bench_steps(figures, where):
    """Zero reading, and each step's true input power and reading less the zero reading."""
    zero = figure(figures, "det_zero_mv", where)
    pin = [figure(figures, f"det_pin_{level}_dbm", where) for level in LEVELS]
    reading = [figure(figures, f"det_read_{level}_mv", where) - zero for level in LEVELS]
    return zero, pin, reading


def read_back_errors(curve, pin, reading, levels):
    """Read-back minus true input power at each named step."""
    names = list(LEVELS)
    return {level: curve.power_dbm(reading[names.index(level)]) - pin[names.index(level)] for level in levels}


# the committed curve

def file_hash(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def source_hashes(root=ROOT):
    """sha256 of each source in the tree; a missing one fails."""
    hashes = {}
    for name in SOURCES:
        path = os.path.join(root, name)
        if not os.path.isfile(path):
            raise DetectorError(f"{name}: no such file, so the curve cannot name its sources")
        hashes[name] = file_hash(path)
    return hashes


class Calibration:
    def __init__(self, table, where):
        self.generated = table["generated"]
        self.zero_mv = table["zero_mv"]
        self.curve = Curve(table["pin_dbm"], table["reading_mv"], "the tt calibration curve")
        self.where = where


def _shown(path):
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


def load_table(path=TABLE_PATH, root=ROOT):
    """The committed calibration curve, or CalibrationError naming make detector-cal."""
    shown = _shown(path)

    def fail(reason):
        return CalibrationError(f"{shown}: {reason}; {REMAKE} writes it")

    try:
        with open(path, encoding="ascii") as handle:
            table = json.load(handle)
    except FileNotFoundError:
        raise fail("no such calibration table") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise fail(f"not a readable JSON table ({error})") from None
    if not isinstance(table, dict):
        raise fail("not a JSON object")
    for key in ("generated", "conditions", "zero_mv", "pin_dbm", "reading_mv", "sources"):
        if key not in table:
            raise fail(f"has no {key!r}")
    if not isinstance(table["generated"], dict) or "generator" not in table["generated"]:
        raise fail("does not say how it was generated")

    conditions = table["conditions"]
    if not isinstance(conditions, dict) or any(key not in conditions for key in CONDITIONS):
        raise fail("does not give its corner, process, temperature and supply")
    for key in ("temp", "vdd"):
        if not is_number(conditions[key]) or abs(conditions[key] - CONDITIONS[key]) > 1e-6:
            raise fail(f"made at {key} {conditions[key]!r}, not at {CONDITIONS[key]:g}")
    for key in ("corner", "process"):
        if conditions[key] != CONDITIONS[key]:
            raise fail(f"made at {key} {conditions[key]!r}, not at {CONDITIONS[key]}")
    if not is_number(table["zero_mv"]):
        raise fail("its zero reading is not a number")
    try:
        calibration = Calibration(table, shown)
    except DetectorError as error:
        raise fail(str(error)) from None

    sources = table["sources"]
    if not isinstance(sources, dict) or sorted(sources) != sorted(SOURCES):
        raise fail("is stale: its sources are not the files that the detector bench's circuit comes from now")
    for name in SOURCES:
        file = os.path.join(root, name)
        if not os.path.isfile(file):
            raise fail(f"is stale: it was made from {name}, which is no longer in the tree")
        if file_hash(file) != sources[name]:
            raise fail(f"is stale: {name} has changed since it was made")
    return calibration


# post script

def at_table_conditions(environ):
    """Whether the run is at the curve's own corner, temperature and supply."""
    try:
        corner = environ["SIGNOFF_CORNER"]
        temp = float(environ["SIGNOFF_TEMP"])
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise DetectorError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise DetectorError(f"a run condition is not a number ({error})") from None
    process = environ.get("SIGNOFF_PROCESS", CONDITIONS["process"])
    return (corner == CONDITIONS["corner"] and process == CONDITIONS["process"]
            and abs(temp - CONDITIONS["temp"]) < 1e-6 and abs(vdd - CONDITIONS["vdd"]) < 1e-6)


def bench_figures(folder, environ, calibration):
    log = os.path.join(folder, "run.log")
    _, pin, reading = bench_steps(read_figures(log), log)
    errors = read_back_errors(calibration.curve, pin, reading, ACCURACY_LEVELS)
    figures = {f"det_readback_{level}_dbm": pin[list(LEVELS).index(level)] + error for level, error in errors.items()}
    figures["det_err_db"] = max(abs(error) for error in errors.values())
    if at_table_conditions(environ):
        every = read_back_errors(calibration.curve, pin, reading, LEVELS)
        figures["det_table_db"] = max(abs(error) for error in every.values())
    return figures


def chain_figures(folder, environ, calibration):
    log = os.path.join(folder, "run.log")
    figures = read_figures(log)
    reading = figure(figures, "det_read_mv", log) - figure(figures, "det_zero_mv", log)
    try:
        fin = float(environ["SIGNOFF_FIN"])
    except KeyError:
        raise DetectorError("SIGNOFF_FIN is not set") from None
    except ValueError:
        raise DetectorError(f"SIGNOFF_FIN = {environ['SIGNOFF_FIN']!r} is not a number") from None
    wave = os.path.join(folder, "chain_wave.txt")
    try:
        chain = harmonics.measure(wave, fin)
    except harmonics.WaveformError as error:
        raise DetectorError(str(error)) from None
    if "pin_avail_dbm" not in chain:
        raise DetectorError(f"{wave}: no source column, so no available input power")
    readback = calibration.curve.power_dbm(reading)
    return {"det_readback_dbm": readback, "det_err_db": abs(readback - chain["pin_avail_dbm"])}


def main(argv=None, environ=None, table=TABLE_PATH, root=ROOT):
    parser = argparse.ArgumentParser(prog="python3 -m wesmul.detector",
                                     description="input power read back through the detector's tt calibration curve")
    parser.add_argument("--chain", action="store_true", help="chain.sp's zero and 0 dBm readings")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise DetectorError("SIGNOFF_DIR is not set")
        calibration = load_table(table, root)
        figures = (chain_figures if args.chain else bench_figures)(folder, environ, calibration)
    except DetectorError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
