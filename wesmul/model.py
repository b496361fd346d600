"""Behavioural model of the WESMUL chain, fitted per corner from block simulations.

    P_drv = AMAM_drv(P_in)            driver, into the tripler
    P_3   = P_drv + C_trip(P_drv)     tripler's conversion to 3 fin, into amp75
    P_out = AMAM_amp(P_3)             amp75 at 3 fin, into 50 ohm

P_in is the available power of the 50 ohm source, and P_drv and P_3 are the powers that the next
stage takes, which is what its own curve is drawn against. Away from a table's own temperature and
supply each stage moves by its small-signal gain and its quiescent current, both simulated against
temperature and supply:

    AMAM(P; T, V) = AMAM_fit(P + dG - dS) + dS
    dG = G(T, V) - G(T0, V0)            gain of the block at its operating point, in dB
    dS = 20 log10(Iq(T, V) / Iq(T0, V0)) + k dG

so the linear part follows the gain and the saturated level follows the output stage, whose power
goes with the square of its quiescent current and with its own share k of the gain. k is 1 for the
one-stage driver and 1/2 for amp75, whose two stages lose about equal gain as fT falls. The tripler's
conversion moves by its own change at a fixed drive. The output at fin and 2 fin is the tripler's
leak, the voltage at amp75's input at that frequency, times amp75's small-signal voltage gain there.

The LO detector's reading (vdet - vdet_ref less its zero reading, in mV) is a curve of the available
input power at 25 GHz, from the detector bench at each table's own temperature and supply. No
sensitivity record moves it. Between the two tables of ss or ff the reading is weighted in dB by
temperature, as the other figures are. tt has its 27 C table alone, so at any other temperature the
27 C curve is used unchanged and the printout says so; in the same way a table's own supply stands
for any other supply, and the 25 GHz curve for any other fin. --vdet reads an input power back
through the transceiver's one calibration curve, wesmul/tables/detector.json, made at tt, 27 C and
2.5 V, and not through the model's curves.
"""

import argparse
import json
import math
import os
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from wesmul import detector, phase_noise

TABLE_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
TABLE_FINS = (23e9, 25e9, 27e9)
OFFSETS = (1e5, 1e6, 1e7)
OFFSET_NAMES = {1e5: "100 kHz", 1e6: "1 MHz", 1e7: "10 MHz"}

CORNERS = {
    "tt": {"process": "tt", "temp": 27.0, "vdd": 2.5},
    "ss_cold": {"process": "ss", "temp": -40.0, "vdd": 2.3},
    "ss_hot": {"process": "ss", "temp": 125.0, "vdd": 2.3},
    "ff_cold": {"process": "ff", "temp": -40.0, "vdd": 2.7},
    "ff_hot": {"process": "ff", "temp": 125.0, "vdd": 2.7},
}
PROCESS_SUPPLY = {"tt": 2.5, "ss": 2.3, "ff": 2.7}
TEMP_RANGE = (-40.0, 125.0)
SUPPLY_RANGE = (2.3, 2.7)

# a table's steps land within a few thousandths of a dB of their nominal levels
EDGE_DB = 0.01
# temperature and supply move each stage off its fitted steps, so its curve goes on with its end
# slope this far, and no further; the input power itself must lie within the table
REACH_DB = 3.0

CURVES = ("pin", "pdrv", "p3", "leak1", "leak2", "pamp_in", "pamp_out")
GAINS = ("driver_f1_db", "amp_f1_db", "amp_f2_db", "amp_f3_db", "tripler_conversion_db")
CURRENTS = ("iq_driver_ma", "iq_amp1_ma", "iq_amp2_ma")
OUTPUT_SHARE = {"driver": 1.0, "amp75": 0.5}
MULTIPLICATION_DB = 20 * math.log10(3)


class TableError(ValueError):
    """A model table is missing, damaged or does not fit its corner."""


def _numbers(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise TableError(f"{where}: not a list of numbers")
    try:
        array = np.array([float(value) for value in values])
    except (TypeError, ValueError):
        raise TableError(f"{where}: holds a value that is not a number") from None
    if not np.all(np.isfinite(array)):
        raise TableError(f"{where}: holds a value that is not finite")
    if length is not None and len(array) != length:
        raise TableError(f"{where}: {len(array)} points, the other curves have {length}")
    return array


def noise_entries(noise, where):
    """The .noise results with their offsets as numbers again."""
    if not isinstance(noise, dict):
        raise TableError(f"{where}: not an object")
    result = dict(noise)
    for key in ("driver_w_hz", "amp75_w_hz"):
        entry = noise.get(key)
        if not isinstance(entry, dict) or not entry:
            raise TableError(f"{where}: no {key}")
        try:
            result[key] = {float(offset): float(value) for offset, value in entry.items()}
        except (TypeError, ValueError):
            raise TableError(f"{where}: {key} holds a value that is not a number") from None
    return result


def check_table(table, corner):
    """The table as arrays, or TableError naming what is wrong with it."""
    if not isinstance(table, dict):
        raise TableError(f"{corner}: the table is not a JSON object")
    for key in ("corner", "process", "temp", "vdd", "fin", "sense"):
        if key not in table:
            raise TableError(f"{corner}: the table has no {key!r}")
    if table["corner"] != corner:
        raise TableError(f"{corner}: the table is for corner {table['corner']!r}")
    expected = CORNERS[corner]
    temp = _numbers([table["temp"]], f"{corner} temp")[0]
    vdd = _numbers([table["vdd"]], f"{corner} vdd")[0]
    if (table["process"] != expected["process"] or abs(temp - expected["temp"]) > 1e-6
            or abs(vdd - expected["vdd"]) > 1e-6):
        raise TableError(f"{corner}: fitted at {table['process']}, {table['temp']} C, {table['vdd']} V, "
                         f"not at the corner's own conditions")

    checked = {"corner": corner, "temp": temp, "vdd": vdd, "fin": {}}
    for fin in TABLE_FINS:
        key = f"{fin:g}"
        curves = table["fin"].get(key) if isinstance(table["fin"], dict) else None
        if not isinstance(curves, dict):
            raise TableError(f"{corner}: no curves at {key} Hz")
        arrays = {}
        for group in (CURVES[:5], CURVES[5:]):
            length = None
            for name in group:
                arrays[name] = _numbers(curves.get(name), f"{corner} {key} Hz {name}", length)
                length = len(arrays[name])
            if length < 4:
                raise TableError(f"{corner} {key} Hz: {length} steps, need 4 or more")
        for name in ("pin", "pdrv", "pamp_in"):
            if np.any(np.diff(arrays[name]) <= 0):
                raise TableError(f"{corner} {key} Hz: {name} does not rise from step to step")
        if "noise" in curves:
            arrays["noise"] = noise_entries(curves["noise"], f"{corner} {key} Hz noise")
        checked["fin"][fin] = arrays

    sense = table["sense"]
    if not isinstance(sense, list) or len(sense) < 2:
        raise TableError(f"{corner}: the sensitivity table needs two or more cases")
    cases = []
    for number, entry in enumerate(sense):
        where = f"{corner} sensitivity case {number}"
        if not isinstance(entry, dict):
            raise TableError(f"{where}: not an object")
        case = {}
        for key in ("temp", "vdd") + CURRENTS:
            case[key] = _numbers([entry.get(key)], f"{where} {key}")[0]
        for key in CURRENTS:
            if case[key] <= 0:
                raise TableError(f"{where}: {key} is not positive")
        case["fin"] = {}
        for fin in TABLE_FINS:
            gains = entry.get("fin", {}).get(f"{fin:g}") if isinstance(entry.get("fin"), dict) else None
            if not isinstance(gains, dict):
                raise TableError(f"{where}: no gains at {fin:g} Hz")
            case["fin"][fin] = {key: _numbers([gains.get(key)], f"{where} {fin:g} Hz {key}")[0] for key in GAINS}
        cases.append(case)
    checked["sense"] = cases
    checked["detector"] = detector_entry(table.get("detector"), corner)
    return checked


def detector_entry(entry, corner):
    """The detector's curve of a table, or None for a table made before it was fitted."""
    if entry is None:
        return None
    if not isinstance(entry, dict):
        raise TableError(f"{corner}: the detector entry is not an object")
    fin = _numbers([entry.get("fin")], f"{corner} detector fin")[0]
    try:
        curve = detector.Curve(entry.get("pin_dbm"), entry.get("reading_mv"), f"the {corner} detector curve")
    except detector.DetectorError as error:
        raise TableError(f"{corner}: {error}") from None
    return {"fin": fin, "curve": curve}


def load_table(corner, folder=TABLE_DIR):
    path = os.path.join(folder, f"{corner}.json")
    try:
        with open(path, encoding="ascii") as handle:
            table = json.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such table (make model writes it)") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not a readable JSON table ({error})") from None
    if not isinstance(table, dict) or "generated" not in table:
        raise TableError(f"{path}: does not say how it was generated")
    return check_table(table, corner)


class Sensitivity:
    """A quantity against temperature at the table's supply and against supply at its temperature."""

    def __init__(self, cases, temp0, vdd0, value):
        at_supply = sorted((c["temp"], value(c)) for c in cases if abs(c["vdd"] - vdd0) < 1e-6)
        at_temp = sorted((c["vdd"], value(c)) for c in cases if abs(c["temp"] - temp0) < 1e-6)
        if len(at_supply) < 2 or len(at_temp) < 2:
            raise TableError("the sensitivity table needs two temperatures and two supplies")
        self.temps, self.by_temp = map(np.array, zip(*at_supply))
        self.supplies, self.by_supply = map(np.array, zip(*at_temp))
        self.temp0, self.vdd0 = temp0, vdd0
        self.reference = self.at_temp(temp0)

    def at_temp(self, temp):
        return float(np.interp(temp, self.temps, self.by_temp))

    def shift(self, temp, vdd):
        """Change from the table's own conditions, temperature and supply taken apart."""
        by_supply = float(np.interp(vdd, self.supplies, self.by_supply)) - float(
            np.interp(self.vdd0, self.supplies, self.by_supply))
        return self.at_temp(temp) - self.reference + by_supply

    def value(self, temp, vdd):
        return self.reference + self.shift(temp, vdd)


def _curve(x, y, where, reach=0.0):
    """Monotone cubic through the steps, extended by its end slope for up to reach dB."""
    function = PchipInterpolator(x, y, extrapolate=False)
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])

    def evaluate(point):
        if point < x[0] - reach - EDGE_DB or point > x[-1] + reach + EDGE_DB:
            raise ValueError(f"{where}: {point:.2f} dBm is outside the fitted {x[0]:.2f} to {x[-1]:.2f} dBm")
        if point < x[0]:
            return float(y[0] + low_slope * (point - x[0]))
        if point > x[-1]:
            return float(y[-1] + high_slope * (point - x[-1]))
        return float(function(point))

    return evaluate


class TableAtFin:
    """One corner's fit at one of the table frequencies."""

    def __init__(self, checked, fin):
        curves = checked["fin"][fin]
        where = f"{checked['corner']} at {fin / 1e9:g} GHz"
        self.fin = fin
        self.pin_range = (curves["pin"][0], curves["pin"][-1])
        self.driver = _curve(curves["pin"], curves["pdrv"], f"{where}, driver input", REACH_DB)
        self.conversion = _curve(curves["pdrv"], curves["p3"] - curves["pdrv"], f"{where}, tripler drive", REACH_DB)
        self.leak1 = _curve(curves["pdrv"], curves["leak1"], f"{where}, tripler drive", REACH_DB)
        self.leak2 = _curve(curves["pdrv"], curves["leak2"], f"{where}, tripler drive", REACH_DB)
        self.amp = _curve(curves["pamp_in"], curves["pamp_out"], f"{where}, amp75 input", REACH_DB)
        self.noise = curves.get("noise")

        cases, temp0, vdd0 = checked["sense"], checked["temp"], checked["vdd"]

        def sens(key):
            return Sensitivity(cases, temp0, vdd0, lambda c: c["fin"][fin][key])

        def current(key):
            return Sensitivity(cases, temp0, vdd0, lambda c: 20 * math.log10(c[key]))

        self.gain_driver = sens("driver_f1_db")
        self.gain_amp = sens("amp_f3_db")
        self.gain_amp_f1 = sens("amp_f1_db")
        self.gain_amp_f2 = sens("amp_f2_db")
        self.conversion_shift = sens("tripler_conversion_db")
        self.current_driver = current("iq_driver_ma")
        self.current_amp = current("iq_amp2_ma")

    def evaluate(self, pin, temp, vdd):
        gain_driver = self.gain_driver.shift(temp, vdd)
        saturation_driver = self.current_driver.shift(temp, vdd) + OUTPUT_SHARE["driver"] * gain_driver
        p_drv = self.driver(pin + gain_driver - saturation_driver) + saturation_driver

        p_third = p_drv + self.conversion(p_drv) + self.conversion_shift.shift(temp, vdd)

        gain_amp = self.gain_amp.shift(temp, vdd)
        saturation_amp = self.current_amp.shift(temp, vdd) + OUTPUT_SHARE["amp75"] * gain_amp
        p_out = self.amp(p_third + gain_amp - saturation_amp) + saturation_amp

        out_f1 = self.leak1(p_drv) + self.gain_amp_f1.value(temp, vdd)
        out_f2 = self.leak2(p_drv) + self.gain_amp_f2.value(temp, vdd)
        return {"pout_dbm": p_out, "rej_f1_db": p_out - out_f1, "rej_f2_db": p_out - out_f2,
                "p_drv_dbm": p_drv, "p_third_dbm": p_third}


def _phase_noise(table, figures):
    """Additive floor at each offset from the .noise results in the table, or None if it holds none."""
    if table.noise is None:
        return None
    try:
        floor = phase_noise.added_floor_dbc_hz(table.noise, 1e-3 * 10 ** (figures["p_drv_dbm"] / 10),
                                               1e-3 * 10 ** (figures["pout_dbm"] / 10))
    except phase_noise.NoiseError as error:
        raise TableError(f"noise entries at {table.fin / 1e9:g} GHz: {error}") from None
    return {float(offset): float(value) for offset, value in floor.items()}


def check_point(pin_dbm, fin, process, temp, vdd):
    """The supply to use, or ValueError for a point outside the model's ranges."""
    if process not in PROCESS_SUPPLY:
        raise ValueError(f"unknown corner {process!r} (tt, ss or ff)")
    vdd = PROCESS_SUPPLY[process] if vdd is None else vdd
    for name, value in (("input power", pin_dbm), ("frequency", fin), ("temperature", temp), ("supply", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise ValueError(f"temperature {temp:g} C is outside -40 to 125 C")
    if not SUPPLY_RANGE[0] - 1e-9 <= vdd <= SUPPLY_RANGE[1] + 1e-9:
        raise ValueError(f"supply {vdd:g} V is outside 2.3 to 2.7 V")
    if not TABLE_FINS[0] - 1e-3 <= fin <= TABLE_FINS[-1] + 1e-3:
        raise ValueError(f"frequency {fin:g} Hz is outside the tables' 23 to 27 GHz")
    return vdd


def temperature_weight(names, temp):
    """Share of the hotter of two tables of one process, 0 for a single table."""
    if len(names) == 1:
        return 0.0
    t_cold, t_hot = CORNERS[names[0]]["temp"], CORNERS[names[-1]]["temp"]
    return min(max((temp - t_cold) / (t_hot - t_cold), 0.0), 1.0)


def _blend(first, second, weight):
    """Figures, and the floor where both have one, weighted in dB."""
    result = {key: (1 - weight) * first[key] + weight * second[key] for key in first if key != "floor"}
    floors = [first["floor"], second["floor"]]
    result["floor"] = None if None in floors else {
        offset: (1 - weight) * floors[0][offset] + weight * floors[1][offset] for offset in floors[0]}
    return result


class Model:
    def __init__(self, checked_tables):
        self.tables = {corner: {fin: TableAtFin(checked, fin) for fin in TABLE_FINS}
                       for corner, checked in checked_tables.items()}
        self.conditions = {corner: checked_tables[corner] for corner in checked_tables}

    @classmethod
    def from_tables(cls, folder=TABLE_DIR, corners=None):
        return cls({corner: load_table(corner, folder) for corner in (corners or CORNERS)})

    def _at_corner(self, corner, pin, fin, temp, vdd):
        tables = self.tables[corner]
        low = max(f for f in TABLE_FINS if f <= fin + 1e-3)
        high = min(f for f in TABLE_FINS if f >= fin - 1e-3)
        for f in {low, high}:
            first, last = tables[f].pin_range
            if pin < first - EDGE_DB or pin > last + EDGE_DB:
                raise ValueError(f"input power {pin:g} dBm is outside the table's {first:.1f} to {last:.1f} dBm")
        results = {f: tables[f].evaluate(pin, temp, vdd) for f in {low, high}}
        for f in results:
            results[f]["floor"] = _phase_noise(tables[f], results[f])
        if low == high:
            return results[low]
        return _blend(results[low], results[high], (fin - low) / (high - low))

    def predict(self, pin_dbm, fin, process, temp, vdd=None, tables=None):
        """Model figures at one point; ValueError for a point that the tables do not cover."""
        vdd = check_point(pin_dbm, fin, process, temp, vdd)
        names = tables or [c for c in CORNERS if CORNERS[c]["process"] == process]
        names = [c for c in names if c in self.tables]
        if not names:
            raise ValueError(f"no table of process {process}")
        names.sort(key=lambda c: CORNERS[c]["temp"])
        weight = temperature_weight(names, temp)
        if weight == 0.0:
            result = self._at_corner(names[0], pin_dbm, fin, temp, vdd)
        elif weight == 1.0:
            result = self._at_corner(names[-1], pin_dbm, fin, temp, vdd)
        else:
            # two tables of one process: each is moved to the temperature, then weighted by distance
            result = _blend(self._at_corner(names[0], pin_dbm, fin, temp, vdd),
                            self._at_corner(names[-1], pin_dbm, fin, temp, vdd), weight)
        result["detector"] = self.detector_reading(pin_dbm, fin, names, temp, vdd)
        return self._finish(result)

    def detector_reading(self, pin_dbm, fin, names, temp, vdd):
        """The detector's reading less zero in mV, or None, with what the figure rests on."""
        weight = temperature_weight(names, temp)
        shares = (1.0,) if len(names) == 1 else (1 - weight, weight)
        used = [(name, self.conditions[name]["detector"]) for name, share in zip(names, shares) if share > 0]
        missing = [name for name, entry in used if entry is None]
        if missing:
            return {"reading_mv": None, "note": f"the {' and '.join(missing)} table{'s' * (len(missing) > 1)} "
                                                f"hold{'s' * (len(missing) == 1)} no detector curve"}
        first = max(entry["curve"].pin[0] for _, entry in used)
        last = min(entry["curve"].pin[-1] for _, entry in used)
        if not first - EDGE_DB <= pin_dbm <= last + EDGE_DB:
            return {"reading_mv": None,
                    "note": f"{pin_dbm:g} dBm is outside the detector curve's {first:.1f} to {last:.1f} dBm"}
        point = min(max(pin_dbm, first), last)
        logs = [math.log10(entry["curve"].reading_mv(point)) for _, entry in used]
        reading = 10 ** logs[0] if len(used) == 1 else 10 ** ((1 - weight) * logs[0] + weight * logs[1])

        temps = [self.conditions[name]["temp"] for name, _ in used]
        supply = self.conditions[used[0][0]]["vdd"]
        curve_fin = used[0][1]["fin"]
        if len(used) == 2:
            notes = [f"the {used[0][0]} and {used[1][0]} curves at {temps[0]:g} and {temps[1]:g} C, weighted in dB "
                     f"by temperature"]
        else:
            notes = [f"the {used[0][0]} curve at {temps[0]:g} C"]
            if abs(temp - temps[0]) > 1e-6:
                notes.append(f"no table at {temp:g} C, so the {temps[0]:g} C curve is used unchanged")
        notes.append(f"{supply:g} V" if abs(vdd - supply) < 1e-6
                     else f"the {supply:g} V curve is used unchanged at {vdd:g} V")
        notes.append(f"{curve_fin / 1e9:g} GHz" if abs(fin - curve_fin) < 1e-3
                     else f"the {curve_fin / 1e9:g} GHz curve is used unchanged at {fin / 1e9:g} GHz")
        return {"reading_mv": reading, "note": ", ".join(notes)}

    @staticmethod
    def _finish(result):
        floor = result.pop("floor")
        result["added_phase_noise"] = {
            "multiplication_db": MULTIPLICATION_DB,
            "floor_dbc_hz": floor,
            "floor_source": "estimate from .noise at the operating points (ngspice has no periodic noise)",
        }
        return result


_CACHE = {}


def predict(pin_dbm, fin, corner, temp, vcc=None):
    """Model output power, rejections, stage powers and added phase noise at one point."""
    check_point(pin_dbm, fin, corner, temp, vcc)
    if "model" not in _CACHE:
        _CACHE["model"] = Model.from_tables()
    return _CACHE["model"].predict(pin_dbm, fin, corner, temp, vcc)


def report(figures, pin, fin, corner, temp, vdd):
    lines = [
        f"WESMUL model at {pin:g} dBm in, {fin / 1e9:g} GHz, corner {corner}, {temp:g} C, {vdd:g} V",
        "every figure below is the model's (wesmul/tables), not a simulation",
        f"output power at 3 fin   {figures['pout_dbm']:7.2f} dBm (model)",
        f"rejection of fin        {figures['rej_f1_db']:7.2f} dB (model)",
        f"rejection of 2 fin      {figures['rej_f2_db']:7.2f} dB (model)",
        f"driver output at fin    {figures['p_drv_dbm']:7.2f} dBm (model)",
        f"tripler output at 3 fin {figures['p_third_dbm']:7.2f} dBm (model)",
    ]
    reading = figures["detector"]
    if reading["reading_mv"] is None:
        lines.append(f"detector reading: no figure, {reading['note']}")
    else:
        lines.append(f"detector reading        {reading['reading_mv']:7.2f} mV "
                     f"(model, vdet - vdet_ref less the zero reading)")
        lines.append(f"  from {reading['note']}")
    lines += [
        f"added phase noise: the input's plus {MULTIPLICATION_DB:.2f} dB (multiplication by 3, model)",
    ]
    floor = figures["added_phase_noise"]["floor_dbc_hz"]
    if floor is None:
        lines.append("additive floor: not in the tables, which hold no .noise results")
    else:
        lines.append("additive floor, an estimate from .noise (ngspice has no periodic noise analysis), model:")
        for offset in OFFSETS:
            lines.append(f"  {OFFSET_NAMES[offset]:>7} offset  {floor[offset]:7.1f} dBc/Hz")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wesmul.model",
                                     description="WESMUL behavioural model, per-corner tables from block simulations")
    parser.add_argument("--pin", type=float, default=0.0, help="available input power in dBm (default 0)")
    parser.add_argument("--fin", type=float, default=25e9, help="input frequency in Hz (default 25e9)")
    parser.add_argument("--corner", default="tt", help="process corner: tt, ss or ff (default tt)")
    parser.add_argument("--temp", type=float, help="temperature in C (default 27)")
    parser.add_argument("--vcc", type=float, help="supply in V (default tt 2.5, ss 2.3, ff 2.7)")
    parser.add_argument("--vdet", metavar="MV",
                        help="read an input power back from a detector reading less the zero reading, in mV, "
                             "through the tt calibration curve (wesmul/tables/detector.json)")
    args = parser.parse_args(argv)

    if args.vdet is not None:
        return read_back(parser, args.vdet)
    temp = 27.0 if args.temp is None else args.temp
    try:
        vdd = check_point(args.pin, args.fin, args.corner, temp, args.vcc)
        figures = predict(args.pin, args.fin, args.corner, temp, vdd)
    except TableError as error:
        parser.exit(1, f"{parser.prog}: table error: {error}\n")
    except ValueError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    print(report(figures, args.pin, args.fin, args.corner, temp, vdd))
    return 0


def read_back(parser, text):
    try:
        reading = float(text)
    except ValueError:
        reading = math.nan
    if not math.isfinite(reading):
        parser.exit(2, f"{parser.prog}: error: --vdet {text!r} is not a number of mV\n")
    if reading < 0:
        parser.exit(2, f"{parser.prog}: error: --vdet {reading:g} mV is negative, and a reading less the zero "
                       f"reading is zero or more\n")
    try:
        calibration = detector.load_table()
    except detector.CalibrationError as error:
        parser.exit(1, f"{parser.prog}: table error: {error}\n")
    try:
        power = calibration.curve.power_dbm(reading)
    except detector.DetectorError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    print("\n".join([
        f"WESMUL detector read-back of {reading:g} mV, vdet - vdet_ref less the zero reading",
        f"input power             {power:7.2f} dBm (read back through the tt calibration at 27 C and 2.5 V)",
        f"  curve {calibration.where}, from {calibration.generated.get('run', 'an unnamed run')}",
    ]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
