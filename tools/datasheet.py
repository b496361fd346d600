"""python tools/datasheet.py SIGNOFF IQ_SWEEP DOC: the datasheet and its plots from the runs and the model."""

import csv
import hashlib
import json
import math
import os
import re
import sys
import tempfile
import tomllib

import numpy as np

import iq_table

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
sys.path.append(ROOT)

from wesmul import ctune, harmonics, stability  # noqa: E402

GENERATOR = "tools/datasheet.py"
CONFIG = "signoff/wesmul.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FITTED_CORNERS = [("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("ff", 125.0)]
MODEL_CORNERS = ["tt", "ss", "ff"]
STAGES = {"driver": "driver", "amp1": "amp75 stage 1", "amp2": "amp75 stage 2"}
BIAS_DEVICES = ["q3", "q4", "qf", "qa", "qb"]
DRAWN_CELLS = ["cascode_driver", "cascode_amp1", "cascode_amp2", "tripler_core", "bias_cell"]
EXTRACTED = "extracted cascode cores, tripler_core and bias_cell"
SOURCES = {"stab": "extracted cascode cores and bias_cell", "model": "model"}
DETECT_PATH = "schematic of the detect path, with the drawn cells extracted"
DETECTOR_ROWS = ("rl_in",)
DETECTOR_WAVE = ("time", "v(vdet)", "v(vdet_ref)")
CALIBRATION = "wesmul/tables/detector.json"
TRANSISTORS = EXTRACTED
# each cascode stage's amplifier and its own two-port in the stab runs
CASCODES = {"driver": ("driver", "driver"), "amp1": ("amp75", "amp75_stage1"), "amp2": ("amp75", "amp75_stage2")}
BRACKET_PARAMETER = "lbase_scale"
BRACKET_STYLES = ["--", ":", "-."]
STYLE_NAMES = {"--": "dashed", ":": "dotted", "-.": "dash-dotted"}
REFERENCE_TITLE = ("An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain "
                   "With Wide Temperature Operating Range")

# sg13g2 process specification, section 3.1, npn13g2 per 0.07 x 0.9 um emitter
BVCEO = 1.4
BVCBO = 3.8
BVEBO = 1.0
IC_MAX = 3.5

# reference design, measured (table i) and simulated (section iii.c, fig. 10)
REFERENCE = {
    "pout_dbm": 10.9,
    "rejection_db": 33.5,
    "pdc_mw": 137.0,
    "pae_pct": 8.25,
    "band_ghz": (60.0, 90.0),
    "iq_pa_ma": (18.2, 22.2),
    "iq_pa_plain_ma": (4.73, 44.0),
}

# emitters of each device, and what its base sees at dc and in band
AMPLIFIER_HBTS = [
    ("driver", "q1", "driver Q1", 32, "500 ohm choke to the bias follower, and the 50 ohm input match"),
    ("driver", "q2", "driver Q2", 40, "divider of 259 and 607 ohm, and its bypass to cret (Cascode cores)"),
    ("amp1", "q1", "amp75 stage 1 Q1", 10, "1 kohm choke to the bias follower, and the input match"),
    ("amp1", "q2", "amp75 stage 1 Q2", 10, "divider of 1.9 and 4.4 kohm, and its bypass to cret"),
    ("amp2", "q1", "amp75 stage 2 Q1", 16, "1 kohm choke to the bias follower, and the interstage"),
    ("amp2", "q2", "amp75 stage 2 Q2", 16, "divider of 775 ohm and 2.3 kohm, and its bypass to cret"),
]
BIAS_HBTS = {
    "q3": ("Q3", 1, "its base resistor to vb (16 kohm driver and stage 2, 10 kohm stage 1)"),
    "q4": ("Q4", 2, "node x, the pmos mirror output with 2.4 pF to ve"),
    "qf": ("Qf", 1, "node iref, the 100 uA reference held by the Qa and Qf loop"),
    "qa": ("Qa", 1, "Qf's emitter at about 45 uA (about 0.6 kohm), with 19 kohm to ground"),
    "qb": ("Qb", 5, "Qf's emitter, as Qa"),
}

# bias-cell HBTs whose current no element outside the drawn cell carries, so no bench reads it
UNREAD = {
    "qf": "collector on vcc, emitter on an inner net",
    "qb": "collector on an inner net",
}


class InputError(RuntimeError):
    """An input of the datasheet is missing or unreadable."""


def need(path, target):
    if not os.path.exists(path):
        raise InputError(f"{path} is missing; `{target}` makes it")
    return path


# reading the runs

def read_figures(path, target="make signoff"):
    """Every `name = number` line that a run printed."""
    figures = {}
    with open(need(path, target)) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise InputError(f"{path}: {name} is not a number: {value}") from None
    return figures


def read_values(path):
    """values.csv of a sign-off run as {row: [(where, value, unit)]}."""
    rows = {}
    with open(need(path, "make signoff"), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise InputError(f"{path}: not a values table of signoff")
        for entry in reader:
            try:
                value = float(entry["value"])
            except ValueError:
                raise InputError(f"{path}: row {entry['row']} at {entry['where']} is not a number") from None
            rows.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return rows


def read_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", None)
    if included:
        with open(os.path.join(ROOT, included), "rb") as handle:
            limits = tomllib.load(handle)
        for key in ("spec", "corner", "bench"):
            config[key] = limits.get(key, []) + config.get(key, [])
    return config


def run_folder(spec, bench, where):
    """The run folder of one figure, from its `where` in values.csv."""
    name = where.replace(" sample ", "_sample_").replace("=", "_").replace(" ", "_")
    return need(os.path.join(spec, bench, name), "make signoff")


def stab_folder(spec, corner, scale=None):
    """The stab run of one corner, with the bypass returns as drawn or scaled by `scale`."""
    if scale is not None:
        return run_folder(spec, "stab", f"{corner} {BRACKET_PARAMETER}={scale}")
    # signoff run names the drawn returns' folder by the corner alone, signoff sim --at by the scale
    plain = os.path.join(spec, "stab", corner)
    swept = os.path.join(spec, "stab", f"{corner}_{BRACKET_PARAMETER}_1.0")
    if not os.path.isdir(plain) and os.path.isdir(swept):
        return swept
    return need(plain, "make signoff")


def bracket_scales(config):
    """The scales of the bypass returns that the configuration's rows run at, besides the drawn ones."""
    scales = set()
    for spec in config["spec"]:
        values = spec.get("at", {}).get(BRACKET_PARAMETER, [])
        scales.update(values if isinstance(values, list) else [values])
    if not scales:
        raise InputError(f"{CONFIG} has no row at {BRACKET_PARAMETER}, so nothing brackets the bypass returns")
    return sorted(scales)


def bypass(root, stage):
    """The drawn bypass of one cascode stage and its return, from design/ under root.

    The capacitance and series resistance are the kit's at tt for the drawn sizes, as in make ctune.
    """
    setting = ctune.STAGES[stage]
    design = os.path.join(root, "design", setting.design)
    try:
        with open(os.path.join(root, "design", f"{setting.cell}.sp"), encoding="ascii") as handle:
            _, figures = ctune.swept_cell(handle.read(), setting.cell)
        inductance = ctune.design_parameter(design, setting.inductance)
        resistance = ctune.design_parameter(design, setting.inductance.replace("lbase", "rbase", 1))
    except (ctune.BenchError, OSError) as error:
        raise InputError(str(error)) from None
    figures["capacitance_ff"] = ctune.cap_ff(figures["cap_w_um"], figures["cap_l_um"])
    figures["resistance_ohm"] = 0.0
    if figures["rsil_l_um"]:
        figures["resistance_ohm"] = ctune.rsil_ohm(figures["rsil_w_um"], figures["rsil_l_um"])
    figures["inductance_ph"] = inductance * 1e12
    figures["return_ohm"] = resistance
    return figures


def least(entries):
    """(mu, frequency in Hz, label) at the least mu of (label, network) pairs."""
    found = [stability.least_mu(network)[:2] + (label,) for label, network in entries]
    if not found:
        raise ValueError("no networks")
    return min(found, key=lambda entry: entry[0])


def worst(entries, sense):
    """The entry of the least value for a lower bound, of the greatest for an upper bound."""
    if not entries:
        raise ValueError("no values")
    pick = min if sense == "min" else max
    return pick(entries, key=lambda entry: entry[1])


def dbm(value):
    """A power level as the specification writes it, with the sign of a positive one."""
    return f"{value:+g}" if value > 0 else f"{value:g}"


def pae_pct(pout_dbm, pin_dbm, pdc_mw):
    """Power-added efficiency in %, (P_out - P_in)/P_DC."""
    return 100.0 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) / pdc_mw


def spectrum_lines(time, values, fin):
    """Frequency and power into 50 ohm of every bin of fin/N over the last whole periods."""
    _, sampled, count = harmonics.window(time, values, fin)
    peaks = 2.0 * np.abs(np.fft.rfft(sampled)) / len(sampled)
    peaks[0] /= 2.0
    frequencies = np.arange(len(peaks)) * fin / count
    return frequencies, np.array([harmonics.dbm(peak, harmonics.LOAD_OHM) for peak in peaks])


def read_columns(path, width, target="make signoff"):
    """A wrdata file as an array of `width` columns."""
    try:
        data = np.loadtxt(need(path, target), ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if data.shape[1] != width or len(data) < 10:
        raise InputError(f"{path}: {data.shape[1]} columns and {len(data)} lines, expected {width} columns")
    return data


def read_loop(path):
    """Frequency and complex loop gain from the wrdata file of bench/loop.sp."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_detector_wave(path):
    """Time, the reading vdet - vdet_ref in mV, and the source envelope's name and values."""
    try:
        with open(need(path, "make signoff"), encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text waveform file") from None
    if len(lines) < 11:
        raise InputError(f"{path}: {len(lines)} lines, too short for a waveform")
    names = lines[0]
    missing = [name for name in DETECTOR_WAVE if name not in names]
    others = [name for name in names if name not in DETECTOR_WAVE]
    if missing or len(others) != 1:
        raise InputError(f"{path}: columns {' '.join(names)}, expected {', '.join(DETECTOR_WAVE)} and the source "
                         "envelope")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:] if len(fields) == len(names)])
    except ValueError:
        raise InputError(f"{path}: holds a line that is not numeric") from None
    if len(data) != len(lines) - 1:
        raise InputError(f"{path}: a line has not {len(names)} fields (truncated file?)")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds a value that is not finite")
    column = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(column["time"]) <= 0):
        raise InputError(f"{path}: time does not increase")
    reading = 1000.0 * (column["v(vdet)"] - column["v(vdet_ref)"])
    return column["time"], reading, others[0], column[others[0]]


def phase_noise_points(noise, offsets=(1e5, 1e6, 1e7)):
    """Multiplication in dB and the additive floor in dBc/Hz at each offset, from the model's figures."""
    if not isinstance(noise, dict) or "multiplication_db" not in noise or "floor_dbc_hz" not in noise:
        raise InputError("the model's added_phase_noise has no multiplication_db and floor_dbc_hz")
    floor = noise["floor_dbc_hz"]
    if floor is None:
        raise InputError("the model's tables hold no .noise results; `make model` fits them")
    points = {}
    for offset in offsets:
        keys = [key for key in floor if math.isclose(float(key), offset, rel_tol=1e-6)]
        if not keys:
            raise InputError(f"the model gives no additive floor at {offset:g} Hz")
        points[offset] = float(floor[keys[0]])
    return float(noise["multiplication_db"]), points


def model_curve(predict, points):
    """Output power at each point, NaN where the model refuses one, and the refusals with their reasons."""
    values, refused = [], []
    for x in points:
        try:
            values.append(predict(x)["pout_dbm"])
        except ValueError as error:
            values.append(math.nan)
            refused.append((float(x), str(error)))
    return np.array(values), refused


# the datasheet

def pyplot():
    # loaded only to plot, on Agg because CI has no display
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


class Datasheet:
    def __init__(self, signoff, sweep, doc):
        self.signoff = signoff
        self.spec = os.path.join(signoff, "wesmul", "spec")
        self.sweep_folder = sweep
        self.doc = doc
        self.config = read_config(os.path.join(ROOT, CONFIG))
        self.corners = {corner["name"]: corner for corner in self.config["corner"]}
        self.values = read_values(os.path.join(self.spec, "values.csv"))
        report = os.path.join(signoff, "wesmul", "report.json")
        with open(need(report, "make signoff")) as handle:
            self.report = json.load(handle)
        self.chain = {corner: read_figures(os.path.join(self.spec, "chain", corner, "run.log"))
                      for corner in CORNERS}
        try:
            self.sweep = iq_table.read_sweep(need(sweep, "make iq-sweep"))
        except iq_table.SweepError as error:
            raise InputError(f"{error}; `make iq-sweep` makes the sweep") from None
        for cell in DRAWN_CELLS:
            need(os.path.join(doc, f"{cell}.png"), "make layout")
        try:
            from wesmul import model
        except ImportError as error:
            raise InputError(f"wesmul.model cannot be imported ({error}); it is the package's model, "
                             "whose tables `make model` fits") from None
        self.model = model
        try:
            from wesmul import detector
        except ImportError as error:
            raise InputError(f"wesmul.detector cannot be imported ({error}); it reads the detector back through "
                             "the curve that `make detector-cal` writes") from None
        self.detector = detector
        self.detector_runs = {}
        self.bracket = bracket_scales(self.config)
        self.networks = {}
        self.sources = []

    def fin(self, corner):
        return float(self.corners[corner]["params"]["fin"])

    def stab_network(self, corner, scale, name):
        """One two-port of the stab run at a corner, the returns as drawn (scale None) or scaled."""
        key = (corner, scale, name)
        if key not in self.networks:
            folder = stab_folder(self.spec, corner, scale)
            try:
                self.networks[key] = stability.load(need(os.path.join(folder, f"{name}.s2p"), "make signoff"))
            except stability.TouchstoneError as error:
                raise InputError(str(error)) from None
            self.source(folder)
        return self.networks[key]

    def source(self, path):
        relative = os.path.relpath(path, self.signoff)
        if relative not in self.sources:
            self.sources.append(relative)
        return relative

    # plots

    def save(self, figure, name, caption):
        path = os.path.join(self.staging, name)
        figure.tight_layout()
        figure.savefig(path, dpi=90, metadata={"Software": f"generated by {GENERATOR}", "Description": caption})
        pyplot().close(figure)
        if os.path.getsize(path) > 60_000:
            raise InputError(f"{path} is {os.path.getsize(path)} bytes, over 60 kB")
        return f"![{caption}]({name})\n\n*{caption}*\n"

    def figure(self, panels=1, height=2.8):
        figure, axes = pyplot().subplots(1, panels, figsize=(3.4 * panels if panels > 1 else 5.6, height))
        return figure, np.atleast_1d(axes)

    def plot_spectrum(self):
        folder = os.path.join(self.spec, "chain", "tt")
        path = os.path.join(folder, "chain_wave.txt")
        try:
            names, time, columns = harmonics.read_waveform(need(path, "make signoff"))
        except harmonics.WaveformError as error:
            raise InputError(str(error)) from None
        fin = self.fin("tt")
        frequencies, power = spectrum_lines(time, columns["v(rfout)"], fin)
        shown = (frequencies > 0) & (frequencies <= 6.01 * fin)
        figure, axes = self.figure()
        axis = axes[0]
        floor = -120.0
        axis.vlines(frequencies[shown] / 1e9, floor, np.maximum(power[shown], floor), linewidth=0.8)
        axis.set_ylim(floor, 20)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("power into 50 ohm (dBm)")
        axis.grid(alpha=0.3)
        caption = (f"Output spectrum at tt, 0 dBm at {fin / 1e9:g} GHz in, every bin of fin/N over the last "
                   f"whole periods (chain, {self.source(folder)}, {EXTRACTED}).")
        return self.save(figure, "spectrum_tt.png", caption)

    def plot_pout(self):
        figure, axes = self.figure(2)
        for corner in CORNERS:
            value = dict((where, value) for where, value, _ in self.values["pout"])[corner]
            axes[0].plot(self.corners[corner]["temp"], value, "o")
            axes[0].annotate(corner, (self.corners[corner]["temp"], value), fontsize=7,
                             textcoords="offset points", xytext=(4, 3))
        axes[0].set_xlabel("temperature (C)")
        axes[0].set_ylabel("output power at 3 fin (dBm)")
        band = [(float(where.split("fin=")[1]), value) for where, value, _ in self.values["pout_band"]]
        band.append((self.fin("tt"), dict((w, v) for w, v, _ in self.values["function_tt"])["tt"]))
        band.sort()
        axes[1].plot([3 * frequency / 1e9 for frequency, _ in band], [value for _, value in band], "o-")
        axes[1].set_xlabel("output frequency (GHz)")
        axes[1].set_ylabel("output power at tt (dBm)")
        for axis in axes:
            axis.axhline(0, color="grey", linewidth=0.8, linestyle="--")
            axis.grid(alpha=0.3)
        for corner in CORNERS:
            self.source(os.path.join(self.spec, "chain", corner))
        caption = ("Output power at 0 dBm in, against temperature at the five corners and against frequency at "
                   f"tt (chain, {EXTRACTED}); the dashed line is the specification's 0 dBm.")
        return self.save(figure, "pout_transistors.png", caption)

    def plot_iq(self):
        figure, axes = self.figure(3, height=2.6)
        temperatures = iq_table.TEMPERATURES
        for axis, stage in zip(axes, iq_table.STAGES):
            for network, style in (("cell", "C0"), ("mirror", "C3")):
                column = f"{network}_{stage}"
                runs = np.array([[table[temperature][f"iq_{column}_ma"] for temperature in temperatures]
                                 for table in self.sweep.values()])
                nominal = [self.sweep[iq_table.REFERENCE[:2]][temperature][f"iq_{column}_ma"]
                           for temperature in temperatures]
                axis.fill_between(temperatures, runs.min(axis=0), runs.max(axis=0), color=style, alpha=0.2)
                axis.plot(temperatures, nominal, color=style, label=iq_table.NETWORKS[network])
            axis.set_title(STAGES[stage], fontsize=9)
            axis.set_xlabel("temperature (C)")
            axis.grid(alpha=0.3)
        axes[0].set_ylabel("quiescent current (mA)")
        axes[0].legend(fontsize=7)
        caption = ("Quiescent current of each stage against temperature, compensated cell and resistor-fed mirror. "
                   "Lines are at tt and 2.5 V, and bands cover tt, ss and ff at 2.3 to 2.7 V "
                   f"(iq_sweep, every run of the sweep, {EXTRACTED}).")
        return self.save(figure, "iq_sweep.png", caption)

    def plot_mu(self):
        figure, axes = self.figure(2)
        styles = [BRACKET_STYLES[index % len(BRACKET_STYLES)] for index in range(len(self.bracket))]
        shown = []
        for axis, block in zip(axes, ("driver", "amp75")):
            # the bracket at every corner would crowd the plot, so it is drawn where mu is least
            drawn = least((corner, self.stab_network(corner, None, block)) for corner in CORNERS)[2]
            scaled = least(((corner, scale), self.stab_network(corner, scale, block))
                           for corner in CORNERS for scale in self.bracket)[2][0]
            corners = list(dict.fromkeys([drawn, scaled]))
            shown.append(f"{' and '.join(corners)} for {'the ' * (block == 'driver')}{block}")
            for color, corner in enumerate(CORNERS):
                network = self.stab_network(corner, None, block)
                axis.plot(network.f / 1e9, stability.mu(network.s), color=f"C{color}", linewidth=0.9,
                          label=corner if block == "driver" else None)
                if corner not in corners:
                    continue
                for scale, style in zip(self.bracket, styles):
                    network = self.stab_network(corner, scale, block)
                    axis.plot(network.f / 1e9, stability.mu(network.s), color=f"C{color}", linestyle=style,
                              linewidth=0.8)
            axis.axhline(1.05, color="grey", linewidth=1.2)
            axis.set_title(block, fontsize=9)
            axis.set_xlabel("frequency (GHz)")
            axis.set_ylim(0.9, 1.6)
            axis.grid(alpha=0.3)
        axes[0].legend(fontsize=6)
        axes[1].plot([], [], color="black", linewidth=0.9, label="drawn returns")
        for scale, style in zip(self.bracket, styles):
            axes[1].plot([], [], color="black", linestyle=style, linewidth=0.8, label=f"{scale:g} times")
        axes[1].legend(fontsize=6, loc="lower right", ncol=len(self.bracket) + 1)
        axes[0].set_ylabel("mu")
        bracket = " and ".join(f"{STYLE_NAMES[style]} at {scale:g} times" for scale, style in zip(self.bracket, styles))
        caption = (f"Edwards-Sinsky mu of the driver and of amp75 from 1 to 150 GHz at the five corners with every "
                   f"bypass return as drawn (solid), and {bracket} that inductance at the corners of least mu, "
                   f"{', and '.join(shown)} (stab, {SOURCES['stab']}); the grey line is 1.05.")
        return self.save(figure, "mu.png", caption)

    def plot_loop(self):
        figure, axes = self.figure(2)
        folder = os.path.join(self.spec, "loop", "tt")
        for stage in STAGES:
            frequency, gain = read_loop(os.path.join(folder, f"loop_{stage}.txt"))
            axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=STAGES[stage])
            axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=STAGES[stage])
        axes[0].set_ylabel("loop gain (dB)")
        axes[1].set_ylabel("loop phase (deg)")
        for axis in axes:
            axis.set_xlabel("frequency (Hz)")
            axis.grid(alpha=0.3)
        axes[0].legend(fontsize=7)
        caption = (f"Return ratio of the three bias loops at tt, Tian probe at each Q3 base "
                   f"(loop, {self.source(folder)}, {EXTRACTED}).")
        return self.save(figure, "bias_loop.png", caption)

    def plot_startup(self):
        folder = os.path.join(self.spec, "startup", "ss_cold")
        data = read_columns(os.path.join(folder, "startup.txt"), 6)
        figure, axes = self.figure()
        for index, stage in enumerate(STAGES):
            axes[0].plot(data[:, 2 * index] * 1e6, data[:, 2 * index + 1], label=STAGES[stage])
        axes[0].axvline(2.0, color="grey", linewidth=0.8, linestyle="--")
        axes[0].set_xlabel("time (us)")
        axes[0].set_ylabel("stage current (mA)")
        axes[0].legend(fontsize=7)
        axes[0].grid(alpha=0.3)
        caption = (f"Stage currents after a 1 us supply ramp at ss_cold; the row reads them at 2 us "
                   f"(startup, {self.source(folder)}, {EXTRACTED}).")
        return self.save(figure, "startup.png", caption)

    def model_records(self):
        # input power and fin at each of the five corners, at its own temperature; temperature by process
        sweeps = {
            "pin": (np.arange(-6.0, 6.01, 0.5), lambda pin, corner: (pin, 25e9) + corner, "input powers", "dBm",
                    FITTED_CORNERS),
            "fin": (np.linspace(23e9, 27e9, 17), lambda fin, corner: (0.0, fin) + corner, "input frequencies", "GHz",
                    FITTED_CORNERS),
            "temp": (np.linspace(-40.0, 125.0, 34), lambda temp, corner: (0.0, 25e9, corner[0], temp), "temperatures",
                     "C", [(process, None) for process in MODEL_CORNERS]),
        }
        figure, axes = self.figure(3, height=2.6)
        gaps = []
        for axis, (kind, (points, point, quantity, unit, corners)) in zip(axes, sweeps.items()):
            for corner in corners:
                name = corner[0] if corner[1] is None else f"{corner[0]} {corner[1]:g} C"
                values, refused = model_curve(lambda x: self.model.predict(*point(float(x), corner)), points)
                if not np.any(np.isfinite(values)):
                    raise InputError(f"the model refuses every point of its {kind} sweep at {name}: {refused[0][1]}")
                scale = 3e-9 if kind == "fin" else 1.0
                axis.plot(points * scale, values, label=name)
                if refused:
                    shown = [x * 1e-9 if kind == "fin" else x for x, _ in refused]
                    gaps.append(f"At {name} the model refuses {quantity} of {min(shown):g} to {max(shown):g} "
                                f"{unit} ({refused[0][1]}), so those points are missing from the plot.")
        axes[0].set_xlabel("input power at 25 GHz (dBm)")
        axes[1].set_xlabel("output frequency (GHz)")
        axes[2].set_xlabel("temperature (C)")
        axes[0].set_ylabel("model output power (dBm)")
        for axis in axes:
            axis.grid(alpha=0.3)
        axes[0].legend(fontsize=6)
        axes[2].legend(fontsize=6)
        figure.suptitle("model (wesmul.model), not transistors", fontsize=9)
        caption = ("Model: output power against input power at 25 GHz and against output frequency at 0 dBm, "
                   "at each of the five corners at its own temperature and supply, and against temperature at "
                   "0 dBm and 25 GHz for tt, ss and ff at their own supply.")
        return self.save(figure, "model_pout.png", caption) + "".join(f"\n{gap}\n" for gap in gaps)

    def plot_detector_curve(self, records):
        figure, axes = self.figure(2)
        for color, corner in enumerate(CORNERS):
            pin, reading, errors = records[corner]
            label = f"{corner}, {self.corners[corner]['temp']:g} C"
            axes[0].semilogy(pin, reading, "o-", color=f"C{color}", markersize=3, label=label)
            shown = [(power, error) for power, error in zip(pin, errors.values()) if error is not None]
            axes[1].plot([power for power, _ in shown], [error for _, error in shown], "o-", color=f"C{color}",
                         markersize=3)
        axes[0].set_ylabel("reading less zero (mV)")
        axes[1].set_ylabel("read-back error (dB)")
        for bound in (-2, 2):
            axes[1].axhline(bound, color="grey", linewidth=1.2)
        for axis in axes:
            axis.set_xlabel("available input power at 25 GHz (dBm)")
            axis.grid(alpha=0.3)
        axes[0].legend(fontsize=6)
        for corner in CORNERS:
            self.detector_run(corner)
        runs = os.path.relpath(os.path.join(self.spec, "detector", "CORNER"), self.signoff)
        caption = ("Detector reading less its zero reading against available input power, and the input power read "
                   f"back through the committed tt curve less the true one, at the five corners (detector, {runs}, "
                   f"{DETECT_PATH}); the grey lines are 2 dB either side.")
        return self.save(figure, "detector_curve.png", caption)

    def plot_detector_step(self):
        folder = self.detector_run("tt")[2]
        time, reading, envelope_name, envelope = read_detector_wave(os.path.join(folder, "detector_wave.txt"))
        figure, axes = self.figure()
        axis = axes[0]
        axis.plot(time * 1e9, reading, color="C0", linewidth=0.9, label="vdet - vdet_ref")
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("reading (mV)")
        axis.grid(alpha=0.3)
        source = axis.twinx()
        source.plot(time * 1e9, envelope, color="C3", linewidth=0.8, linestyle="--")
        source.set_ylabel(f"source envelope, {envelope_name}", color="C3")
        settle = self.detector_figure("tt", "det_settle_ns")
        caption = (f"Detector reading at tt as the LO steps (dashed, the source envelope {envelope_name}); it is "
                   f"within 10 % of its final value {settle:.1f} ns after the step from -10 to 0 dBm (detector, "
                   f"{self.source(folder)}, {DETECT_PATH}).")
        return self.save(figure, "detector_step.png", caption)

    # detect path

    def detector_run(self, corner):
        """(run.log figures, post.log figures, folder) of the detector run at a corner."""
        if corner not in self.detector_runs:
            folder = need(os.path.join(self.spec, "detector", corner), "make signoff")
            run = read_figures(os.path.join(folder, "run.log"))
            post = read_figures(os.path.join(folder, "post.log"))
            self.source(folder)
            self.detector_runs[corner] = (run, post, folder)
        return self.detector_runs[corner]

    def detector_figure(self, corner, name, log="run"):
        run, post, _ = self.detector_run(corner)
        figures = run if log == "run" else post
        if name not in figures:
            raise InputError(f"detector at {corner} printed no {name} in its {log}.log; `make signoff` reruns it")
        return figures[name]

    def post_figure(self, corner, name, refused):
        """A figure of the detector's post script to two decimals, or "none" with the script's reason kept."""
        post = self.detector_run(corner)[1]
        if name in post:
            return f"{post[name]:.2f}"
        path = os.path.join(self.detector_run(corner)[2], "post.log")
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not FIGURE.match(line.strip())]
        refused.append((corner, name, lines[0].rstrip(".") if lines else "its post.log gives no reason"))
        return "none"

    def stab_figure(self, corner, name):
        folder = stab_folder(self.spec, corner)
        figures = read_figures(os.path.join(folder, "post.log"))
        if name not in figures:
            raise InputError(f"stab at {corner} printed no {name}; `make signoff` reruns it")
        self.source(folder)
        return figures[name]

    def calibration(self):
        """The committed tt curve, through the detector's own reader, which refuses a stale one."""
        try:
            return self.detector.load_table(os.path.join(ROOT, CALIBRATION), ROOT)
        except self.detector.DetectorError as error:
            message = str(error)
            if "make detector-cal" not in message:
                message += "; `make detector-cal` writes the curve"
            raise InputError(message) from None

    def read_back(self, curve, corner):
        """Available input power, reading less zero and read-back error of each step at a corner.

        The error is None where the reading lies outside the curve, which the transceiver cannot read back.
        """
        folder = self.detector_run(corner)[2]
        log = os.path.join(folder, "run.log")
        try:
            _, pin, reading = self.detector.bench_steps(self.detector.read_figures(log), log)
        except self.detector.DetectorError as error:
            raise InputError(f"{error}; `make signoff` reruns the detector bench") from None
        errors = {}
        for level in self.detector.LEVELS:
            try:
                errors[level] = self.detector.read_back_errors(curve, pin, reading, [level])[level]
            except self.detector.DetectorError:
                errors[level] = None
        return pin, reading, errors

    def detect_path(self):
        calibration = self.calibration()
        levels = list(self.detector.LEVELS)
        nominal = dict(self.detector.LEVELS)
        records = {corner: self.read_back(calibration.curve, corner) for corner in CORNERS}
        judged = list(self.detector.ACCURACY_LEVELS)
        for corner in CORNERS:
            errors = records[corner][2]
            printed = self.detector_runs[corner][1].get("det_err_db")
            if printed is None or any(errors[level] is None for level in judged):
                continue
            if abs(max(abs(errors[level]) for level in judged) - printed) > 0.01:
                raise InputError(f"detector at {corner} printed det_err_db = {printed:g}, but its steps read back "
                                 "through the committed curve give another figure, so the curve has changed since "
                                 "the run; `make signoff` reruns it")
        curve_plot = self.plot_detector_curve(records)
        step_plot = self.plot_detector_step()

        heading = " | ".join(f"{corner}, {self.corners[corner]['temp']:g} C" for corner in CORNERS)
        rule = "|---|" + "---|" * len(CORNERS)
        readings = [f"| step (dBm) | {heading} |", rule]
        errors = [f"| step (dBm) | {heading} |", rule]
        outside = []
        for index, level in enumerate(levels):
            readings.append(f"| {nominal[level]:g} | " +
                            " | ".join(f"{records[corner][1][index]:.2f}" for corner in CORNERS) + " |")
            cells = []
            for corner in CORNERS:
                error = records[corner][2][level]
                if error is None:
                    cells.append("outside the curve")
                    outside.append(f"{dbm(nominal[level])} dBm at {corner}")
                else:
                    cells.append(f"{round(error, 2) + 0.0:+.2f}")
            errors.append(f"| {nominal[level]:g} | " + " | ".join(cells) + " |")
        offset = max(abs(records[corner][0][index] - nominal[level])
                     for corner in CORNERS for index, level in enumerate(levels))

        figures = ["| corner | supply (V) | temperature (C) | zero reading (mV) | least rise of a 2 dB step (mV) | "
                   "read-back error at -6, 0 and +6 dBm (dB) | settling (ns) | current from vcc (mA) | "
                   "driver S21 lost to the path (dB) | input return loss, 23 to 27 GHz (dB) |",
                   "|---|---|---|---|---|---|---|---|---|---|"]
        refused = []
        for corner in CORNERS:
            setting = self.corners[corner]
            figures.append(f"| {corner} | {setting['vdd']:g} | {setting['temp']:g} | "
                           f"{self.detector_figure(corner, 'det_zero_mv'):.3f} | "
                           f"{self.detector_figure(corner, 'det_step_mv'):.2f} | "
                           f"{self.post_figure(corner, 'det_err_db', refused)} | "
                           f"{self.detector_figure(corner, 'det_settle_ns'):.1f} | "
                           f"{self.detector_figure(corner, 'det_idd_ma'):.3f} | "
                           f"{self.stab_figure(corner, 'det_loading_db'):.3f} | "
                           f"{self.stab_figure(corner, 'rl_in_db'):.1f} |")
        table = self.post_figure("tt", "det_table_db", refused)
        with open(os.path.join(ROOT, CALIBRATION), "rb") as handle:
            self.calibration_digest = hashlib.sha256(handle.read()).hexdigest()[:12]
        detector_folders = os.path.relpath(os.path.join(self.spec, "detector", "CORNER"), self.signoff)
        stab_folders = os.path.relpath(os.path.join(stab_folder(self.spec, "tt"), os.pardir, "CORNER"), self.signoff)
        agreement = "At tt the committed curve is not compared with the run's own."
        if table != "none":
            agreement = f"At tt the committed curve agrees with the run's own within {table} dB over every step (det_table_db)."
        refusals = "".join(f" The post script gave no {name} at {corner} ({reason})."
                           for corner, name, reason in refused)
        note = ""
        if outside:
            note = ("\nA reading outside the curve cannot be read back, so the transceiver gets no input power at "
                    f"{', '.join(outside)}.")

        return f"""The detect path samples the 25 GHz input at rfin and gives a DC voltage that rises with the input
power. A matched reference, biased alike with no RF, gives vdet_ref, so the reading, vdet - vdet_ref
in mV, cancels the base-emitter drop. The transceiver takes a zero reading with its LO off and reads
the input power back from the reading less the zero reading, through one curve made at tt, 27 C and
2.5 V ({CALIBRATION}, written by `make detector-cal`). Each output drives an ADC input of
2 pF in parallel with 100 kohm.

| pin | top-level net | direction | function |
|---|---|---|---|
| rfin | rfin | input | the LO at the driver's input, tapped lightly |
| vdet | vdet | output | detector output, into its ADC input |
| vdet_ref | vdet_ref | output | reference output, biased as vdet with no RF, into its own ADC input |
| vcc | vcc | supply | 2.3 to 2.7 V |
| iref | iref_det | input | 100 uA reference current, flat in temperature, sunk into the path |
| gnd | gnd | ground | every return and the substrate |

The detector bench starts with the LO off for the zero reading, then steps the input from -12 to
+8 dBm at 25 GHz in 2 dB steps from 50 ohm, with the driver, its bias cell and the tripler behind
rfin, and the rows judge -10 to +6 dBm. The stab bench gives the loss of the driver's S21 at 25 GHz
to the path and the input return loss with the path attached. The path's tap is the shunt arm of the
driver's input match, so a negative loss is a gain that the path brings. Every figure of this
section comes from the detector runs {detector_folders} and the stab runs {stab_folders}, on the
{DETECT_PATH}.

{chr(10).join(figures)}

{agreement}{refusals}

### Detector curve

{curve_plot}
The reading less the zero reading at each step, in mV. The available input power of each step is its
nominal level within {offset:.2f} dB at every corner (det_pin_LEVEL_dbm).

{chr(10).join(readings)}

### Read-back error

The input power read back through the committed curve ({CALIBRATION}, {self.calibration_digest}) by the
detector's own reader (wesmul.detector), less the available input power, in dB. The row det_err
judges the steps at {", ".join(dbm(nominal[level]) for level in judged[:-1])} and {dbm(nominal[judged[-1]])} dBm.{note}

{chr(10).join(errors)}

### LO step

{step_plot}"""

    # tables

    def electrical(self):
        specs = self.config["spec"]
        items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        notes = self.report["checks"]["spec"].get("notes", [])
        lines = ["| row | parameter | min | typ | max | limit | unit | status | source | worst run |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for spec in specs:
            name = spec["name"]
            bench = spec["figure"].split(".")[0]
            sense = "min" if "min" in spec else "max"
            limit = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
            entries = self.values.get(name, [])
            if name in items:
                item = items[name]
                status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
                if item.get("pending"):
                    status = f"pending: {item['pending']}"
            else:
                stretch = [note for note in notes if note.startswith(f"stretch row {name},")]
                if not stretch:
                    raise InputError(f"the sign-off report has no verdict for row {name}; `make signoff` renews it")
                status = "stretch, " + stretch[0].split(",", 1)[1].split()[0]
            source = SOURCES.get(bench, TRANSISTORS)
            if name.startswith("det_") or name in DETECTOR_ROWS:
                source = DETECT_PATH
            if entries:
                values = [value for _, value, _ in entries]
                typical = [value for where, value, _ in entries if where in ("tt", "tt temp=27 vdd=2.5")]
                where, _, _ = worst(entries, sense)
                run = self.source(run_folder(self.spec, bench, where))
                cells = [f"{min(values):.4g}", f"{typical[0]:.4g}" if typical else "",
                         f"{max(values):.4g}"]
            else:
                run = "none"
                cells = ["", "", ""]
            lines.append(f"| {name} | {spec.get('about', '')} | " + " | ".join(cells) +
                         f" | {limit} | {spec.get('unit', '')} | {status} | {source} | {run} |")
        return "\n".join(lines) + "\n"

    def power(self):
        lines = ["| corner | process | supply (V) | temperature (C) | supply current (mA) | DC power (mW) | "
                 "quiescent driver, stage 1, stage 2 (mA) | driven (mA) |",
                 "|---|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            figures = self.chain[corner]
            setting = self.corners[corner]
            quiescent = ", ".join(f"{figures[f'iq_{stage}_quiescent_ma']:.1f}" for stage in STAGES)
            driven = ", ".join(f"{figures[f'iq_{stage}_driven_ma']:.1f}" for stage in STAGES)
            lines.append(f"| {corner} | {setting['process']} | {setting['vdd']:g} | {setting['temp']:g} | "
                         f"{figures['supply_driven_ma']:.1f} | {figures['pdc_mw']:.1f} | {quiescent} | {driven} |")
        return "\n".join(lines) + "\n"

    def cascodes(self):
        fin = self.fin("tt")
        frequencies = {"driver": fin, "amp75": 3 * fin}
        scales = [None] + self.bracket
        span = [1.0] + [float(scale) for scale in self.bracket]

        def scaled(label):
            corner, scale = label
            return f"{corner}, " + ("drawn" if scale is None else f"{scale:g} times")

        lines = ["| stage | bypass as drawn | capacitance (fF) | series resistance (ohm) | return inductance (pH) | "
                 f"return resistance (ohm) | least mu, drawn returns | least mu, {min(span):g} to {max(span):g} "
                 "times | amplifier S21 at tt (dB) | stage gain at tt (dB) |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for stage, (block, part) in CASCODES.items():
            figures = bypass(ROOT, stage)
            drawn = least((corner, self.stab_network(corner, None, block)) for corner in CORNERS)
            bracket = least(((corner, scale), self.stab_network(corner, scale, block))
                            for corner in CORNERS for scale in scales)
            frequency = frequencies[block]
            try:
                s21 = stability.gain_at(self.stab_network("tt", None, block), frequency)[2]
                gain, available, _ = stability.gain_at(self.stab_network("tt", None, part), frequency)
            except stability.TouchstoneError as error:
                raise InputError(f"stab at tt, {part}: {error}") from None
            drawing = f"cap_cmim {figures['cap_w_um']:g} x {figures['cap_l_um']:g} um"
            if figures["rsil_l_um"]:
                drawing += f", rsil {figures['rsil_w_um']:g} x {figures['rsil_l_um']:g} um"
            lines.append(f"| {STAGES[stage]} | {drawing} | {figures['capacitance_ff']:.0f} | "
                         f"{figures['resistance_ohm']:.2f} | {figures['inductance_ph']:.1f} | "
                         f"{figures['return_ohm']:.2f} | {drawn[0]:.3f} ({drawn[2]}, {drawn[1] / 1e9:.0f} GHz) | "
                         f"{bracket[0]:.3f} ({scaled(bracket[2])}, {bracket[1] / 1e9:.0f} GHz) | "
                         f"{s21:.1f} ({block} at {frequency / 1e9:g} GHz) | "
                         f"{'MAG' if available else 'MSG'} {gain:.1f} |")
        return "\n".join(lines) + "\n"

    def chain_worst(self, name):
        entries = []
        for corner in CORNERS:
            if name not in self.chain[corner]:
                raise InputError(f"chain at {corner} printed no {name}; `make signoff` reruns it")
            entries.append((corner, self.chain[corner][name], ""))
        return worst(entries, "max")

    def stress(self):
        def mark(value, bound):
            return f"**{value:.2f}**" if value > bound else f"{value:.2f}"

        lines = ["| HBT | emitters | peak Vce (V) | peak Vcb (V) | reverse Veb (V) | peak current per emitter (mA) | "
                 "base driven from | run |",
                 "|---|---|---|---|---|---|---|---|"]
        for stage, device, label, emitters, base in AMPLIFIER_HBTS:
            vce = self.chain_worst(f"vce_{stage}_{device}_peak_v")
            vcb = self.chain_worst(f"vcb_{stage}_{device}_peak_v")
            current = self.chain_worst(f"ic_{stage}_{device}_peak_ma_per_emitter")
            lines.append(f"| {label} | {emitters} | {mark(vce[1], BVCEO)} ({vce[0]}) | {mark(vcb[1], BVCBO)} "
                         f"({vcb[0]}) | | {mark(current[1], IC_MAX)} ({current[0]}) | {base} | chain, driven |")
        # base and emitter are tied, so the reverse drop is both vce and vcb, and veb is zero
        for diode in ("diode1", "diode2"):
            vcb = self.chain_worst(f"vcb_reverse_{diode}_peak_v")
            current = self.chain_worst(f"ic_{diode}_peak_ma_per_emitter")
            lines.append(f"| tripler {diode.replace('diode', 'diode ')} | 8 | {mark(vcb[1], BVCEO)} ({vcb[0]}) | "
                         f"{mark(vcb[1], BVCBO)} ({vcb[0]}) | 0 | {mark(current[1], IC_MAX)} ({current[0]}) | "
                         f"its own emitter | chain, driven |")

        driven = all("vce_bias_driver_q3_peak_v" in self.chain[corner] for corner in CORNERS)
        for device in BIAS_DEVICES:
            label, emitters, base = BIAS_HBTS[device]
            if driven:
                vce = max((self.chain_worst(f"vce_bias_{stage}_{device}_peak_v") + (stage,) for stage in STAGES),
                          key=lambda entry: entry[1])
                vcb = max((self.chain_worst(f"vcb_bias_{stage}_{device}_peak_v") + (stage,) for stage in STAGES),
                          key=lambda entry: entry[1])
                run = "chain, driven"
            else:
                vce = self.sweep_worst(f"vce_bias_{{}}_{device}_quiescent_v")
                vcb = self.sweep_worst(f"vcb_bias_{{}}_{device}_quiescent_v")
                run = "iq_sweep, quiescent"
            if device in UNREAD:
                current_text = f"not read ({UNREAD[device]})"
            elif driven:
                current = max((self.chain_worst(f"ic_bias_{stage}_{device}_peak_ma_per_emitter") + (stage,)
                               for stage in STAGES), key=lambda entry: entry[1])
                current_text = f"{mark(current[1], IC_MAX)} ({current[0]}, {STAGES[current[3]]})"
            else:
                current = self.sweep_worst(f"ic_bias_{{}}_{device}_quiescent_ma_per_emitter")
                current_text = f"{mark(current[1], IC_MAX)} ({current[0]}, {STAGES[current[3]]})"
            lines.append(f"| bias cell {label} | {emitters} | {mark(vce[1], BVCEO)} ({vce[0]}, {STAGES[vce[3]]}) | "
                         f"{mark(vcb[1], BVCBO)} ({vcb[0]}, {STAGES[vcb[3]]}) | | {current_text} | {base} | {run} |")
        return "\n".join(lines) + "\n", driven

    def sweep_worst(self, pattern):
        entries = []
        for (corner, vdd), table in self.sweep.items():
            for temperature, row in table.items():
                for stage in STAGES:
                    name = pattern.format(stage)
                    if name not in row:
                        raise InputError(f"iq_sweep at {corner}, {vdd:g} V printed no {name}; "
                                         "`make iq-sweep` reruns it")
                    entries.append((f"{corner} {vdd:g} V {temperature:g} C", row[name], "", stage))
        return max(entries, key=lambda entry: entry[1])

    def changed_inputs(self):
        """Committed files that the sign-off run read and that differ from this version's."""
        changed = []
        for name, digest in sorted(self.report.get("inputs", {}).items()):
            relative = os.path.normpath(name)
            if relative.startswith("build" + os.sep):
                continue
            path = os.path.join(ROOT, relative)
            if not os.path.isfile(path):
                changed.append(f"{relative} (no longer present)")
                continue
            with open(path, "rb") as handle:
                if hashlib.sha256(handle.read()).hexdigest() != digest:
                    changed.append(relative)
        return sorted(set(changed))

    def model_tables(self):
        folder = getattr(self.model, "TABLE_DIR", None)
        if folder is None or not os.path.isdir(folder):
            raise InputError("the model names no folder of tables; `make model` fits them")
        lines = []
        for name in sorted(os.listdir(folder)):
            if name.endswith(".json") and os.path.join("wesmul", "tables", name) != os.path.normpath(CALIBRATION):
                with open(os.path.join(folder, name), "rb") as handle:
                    digest = hashlib.sha256(handle.read()).hexdigest()[:12]
                lines.append(f"- {os.path.relpath(os.path.join(folder, name), ROOT)} ({digest})")
        if not lines:
            raise InputError(f"{folder} holds no table; `make model` fits them")
        return lines

    def predict(self, pin, fin, corner, temp):
        try:
            return self.model.predict(float(pin), float(fin), corner, float(temp))
        except ValueError as error:
            raise InputError(f"the model fails at {pin:g} dBm, {fin / 1e9:g} GHz, {corner}, {temp:g} C: "
                             f"{error}") from None

    def noise(self):
        lines = ["| corner | multiplication (dB) | floor at 100 kHz (dBc/Hz) | floor at 1 MHz (dBc/Hz) | "
                 "floor at 10 MHz (dBc/Hz) |", "|---|---|---|---|---|"]
        for corner in MODEL_CORNERS:
            multiplication, floor = phase_noise_points(self.predict(0.0, 25e9, corner, 27.0)["added_phase_noise"])
            lines.append(f"| {corner} | {multiplication:.2f} | " +
                         " | ".join(f"{floor[offset]:.1f}" for offset in sorted(floor)) + " |")
        return "\n".join(lines) + "\n"

    def comparison(self):
        tt = self.chain["tt"]
        post = read_figures(os.path.join(self.spec, "chain", "tt", "post.log"))
        pout = {where: value for where, value, _ in self.values["pout"]}
        rejection = min(value for row in ("rej_f1", "rej_f2") for _, value, _ in self.values[row])
        rejection_where = worst([entry for row in ("rej_f1", "rej_f2") for entry in self.values[row]], "min")[0]
        pae = pae_pct(pout["tt"], post["pin_avail_dbm"], tt["pdc_mw"])
        band = sorted(3 * float(where.split("fin=")[1]) / 1e9 for where, _, _ in self.values["pout_band"])
        stage2 = [row for row in iq_table.comparison(self.sweep) if row["stage"] == "amp2"][0]
        low, high = stage2["cell"]["span"]
        mirror_low, mirror_high = stage2["mirror"]["span"]
        nominal = self.sweep[iq_table.REFERENCE[:2]]
        cell_tt = [row["iq_cell_amp2_ma"] for row in nominal.values()]
        mirror_tt = [row["iq_mirror_amp2_ma"] for row in nominal.values()]
        band_power = min(value for _, value, _ in self.values["pout_band"])
        table = f"{REFERENCE_TITLE}, Table I"
        lines = ["| figure | WESMUL | source | reference design | source |", "|---|---|---|---|---|",
                 f"| output power | {pout['tt']:.1f} dBm at 75 GHz, tt ({min(pout.values()):.1f} dBm at "
                 f"{min(pout, key=pout.get)}) | chain, simulated, {EXTRACTED} | {REFERENCE['pout_dbm']:g} dBm "
                 f"at 77 GHz | {table}, measured |",
                 f"| output band | {band_power:.1f} dBm or more at {band[0]:g} and {band[-1]:g} GHz, tt (nothing "
                 f"simulated beyond) | chain, simulated | {REFERENCE['band_ghz'][0]:g} to "
                 f"{REFERENCE['band_ghz'][1]:g} GHz | {table}, measured |",
                 f"| rejection of fin and 2 fin | {rejection:.1f} dB or more ({rejection_where}) | chain, "
                 f"simulated, five corners | more than {REFERENCE['rejection_db']:g} dBc within the 3 dB band | "
                 f"{table}, measured |",
                 f"| DC power | {tt['pdc_mw']:.1f} mW at tt | chain, simulated | {REFERENCE['pdc_mw']:g} mW | "
                 f"{table}, measured |",
                 f"| PAE, (P_out - P_in)/P_DC | {pae:.2f} % at tt, 0 dBm in | chain, simulated | "
                 f"{REFERENCE['pae_pct']:g} % | {table}, measured |",
                 f"| quiescent current of the output stage, compensated, -40 to 125 C | {min(cell_tt):.2f} to "
                 f"{max(cell_tt):.2f} mA at tt and 2.5 V, {low:.2f} to {high:.2f} mA over 2.3 to 2.7 V and "
                 f"process too | iq_sweep, simulated | {REFERENCE['iq_pa_ma'][0]:g} to {REFERENCE['iq_pa_ma'][1]:g} "
                 f"mA (Table I has no entry) | {REFERENCE_TITLE}, section III.C, simulated |",
                 f"| quiescent current of the output stage, uncompensated, -40 to 125 C | {min(mirror_tt):.2f} to "
                 f"{max(mirror_tt):.2f} mA at tt and 2.5 V, {mirror_low:.2f} to {mirror_high:.2f} mA over 2.3 to "
                 f"2.7 V and process too (resistor-fed mirror) | iq_sweep, simulated | "
                 f"{REFERENCE['iq_pa_plain_ma'][0]:g} to {REFERENCE['iq_pa_plain_ma'][1]:g} mA | "
                 f"{REFERENCE_TITLE}, section III.C, simulated |"]
        return "\n".join(lines) + "\n", pae

    # document

    def write(self):
        # every file is made in a scratch folder first, so a failed input leaves doc/ as it was
        with tempfile.TemporaryDirectory(dir=self.doc) as staging:
            self.staging = staging
            self.compose()
            for name in sorted(os.listdir(staging)):
                os.replace(os.path.join(staging, name), os.path.join(self.doc, name))

    def compose(self):
        spectrum = self.plot_spectrum()
        pout = self.plot_pout()
        iq = self.plot_iq()
        mu = self.plot_mu()
        loop = self.plot_loop()
        startup = self.plot_startup()
        model = self.model_records()
        electrical = self.electrical()
        power = self.power()
        stress, driven = self.stress()
        cascodes = self.cascodes()
        detect_path = self.detect_path()
        noise = self.noise()
        comparison, _ = self.comparison()
        rows = iq_table.comparison(self.sweep)
        verdict = self.report.get("verdict", "unknown")
        changed = self.changed_inputs()
        if changed:
            inputs = ("These files read by the sign-off run differ from the ones of this version, so its figures "
                      "may be stale: " + ", ".join(changed) + ".")
        else:
            inputs = ("Every design file, bench and fault patch that the sign-off run read equals the one of this "
                      "version (the drawn cells' GDS is rebuilt by `make layout` and not compared).")

        corners = ["| corner | process | supply (V) | temperature (C) | res, cap, hbt |", "|---|---|---|---|---|"]
        for name in CORNERS:
            corner = self.corners[name]
            passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
            corners.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")

        drift = ["| stage | cell at tt, 2.5 V, 27 C (mA) | cell range (mA) | cell drift (%) | "
                 "mirror at tt, 2.5 V, 27 C (mA) | mirror range (mA) | mirror drift (%) |",
                 "|---|---|---|---|---|---|---|"]
        for row in rows:
            cell, mirror = row["cell"], row["mirror"]
            drift.append(f"| {STAGES[row['stage']]} | {cell['nominal']:.2f} | {cell['span'][0]:.2f} to "
                         f"{cell['span'][1]:.2f} | {cell['drift']:.1f} | {mirror['nominal']:.2f} | "
                         f"{mirror['span'][0]:.2f} to {mirror['span'][1]:.2f} | {mirror['drift']:.1f} |")

        if driven:
            bias_note = ("The bias cells' figures are the chain's driven peaks too. Every bias-cell HBT sits above "
                         "BVCEO at 2.7 V. Each base but Q3's is held by a feedback loop or a follower, and Q3's "
                         "collector-base voltage stays under 0.9 V, while the quiescent-current rows, which would "
                         "show an avalanche-driven bias, hold at ff, 2.7 V and 125 C.")
        else:
            bias_note = ("The bias cells' voltages and currents are quiescent, the largest of the iq_sweep runs "
                         "over temperature, supply and process, because the chain of this sign-off run prints no "
                         "driven peaks of the bias cells. Their driven peaks are not measured yet.")

        text = f"""# WESMUL datasheet

This file and its plots are written by `make datasheet` ({GENERATOR}) from the sign-off run in
{self.signoff}, the quiescent-current sweep in {self.sweep_folder} and the model (wesmul.model).
The runs are listed under Sources. Do not edit it by hand.

WESMUL multiplies a 25 GHz local oscillator by three for an E-band transceiver on IHP SG13G2. A 25 GHz
cascode driver feeds a passive tripler of anti-parallel npn13G2 collector-base diodes, and a two-stage 75 GHz
cascode amplifier restores the level into 50 ohm. Each amplifier stage is biased by a
temperature-compensated cell, in which a bias HBT (Q3) shares the stage's emitter return and an emitter
follower (Q4) supplies both base currents. Each cell takes a 100 uA reference that is flat in
temperature. A detect path on rfin gives the transceiver a DC reading of the LO's level.

## Block diagram

```
           iref_drv            iref_amp1          iref_amp2          100 uA each
              |                    |                  |
         [bias_cell]          [bias_cell]        [bias_cell]
              | vb                 | vb1              | vb2
 rfin -+-> [driver] ---> [tripler] -------------> [amp75] ---> rfout
 50 ohm |   25 GHz     low-pass, diodes,          75 GHz       50 ohm
        |              high-pass T
   [detector] ---> vdet, vdet_ref
        |
     iref_det
```

## Pins

| pin | direction | function |
|---|---|---|
| rfin | input | 25 GHz drive from 50 ohm, 0 dBm, AC-coupled |
| rfout | output | 75 GHz into 50 ohm, AC-coupled |
| vcc | supply | 2.3 to 2.7 V |
| iref_drv | input | 100 uA reference current of the driver's bias cell, sunk into the cell |
| iref_amp1 | input | 100 uA reference current of amp75 stage 1's bias cell |
| iref_amp2 | input | 100 uA reference current of amp75 stage 2's bias cell |
| iref_det | input | 100 uA reference current of the detect path |
| vdet | output | the detector's DC output, into the transceiver's ADC |
| vdet_ref | output | the detector's matched reference output, into the transceiver's ADC |
| gnd | ground | every emitter return and the substrate |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 2.3 | 2.5 | 2.7 | V |
| ambient temperature | -40 | 27 | 125 | C |
| input frequency | 23 | 25 | 27 | GHz |
| input power, available from 50 ohm | | 0 | | dBm |
| reference current, each | | 100 | | uA |
| voltage across each reference source | 0.2 | | | V |
| load | | 50 | | ohm |

Each reference node sits two base-emitter drops above ground. The specification asks for at least
0.3 V between it and the supply at 2.3 V and -40 C (row headroom below).

Every figure below is simulated at these corners, each with the kit's process, resistor, capacitor
and HBT corner:

{chr(10).join(corners)}

## Electrical characteristics

Every transistor figure simulates the extracted netlists of the five drawn cells (the cascode cores
cascode_driver, cascode_amp1 and cascode_amp2, tripler_core and bias_cell, capacitance only) with the
schematics of the matching networks, inductors, bypass returns and top level. The stab bench holds the
amplifiers alone, without tripler_core. The model row compares the model with the transistors. Min and max are taken over every corner, supply, temperature and sample that the row
names, typ is the tt value at 2.5 V and 27 C, and the worst run is the folder of the figure nearest its
limit. The status is that of the sign-off run, which ended SIGNOFF {verdict}.

{electrical}
## DC power

The chain draws this from vcc while driven with 0 dBm, the four references and the detect path
included. The specification bounds DC power at tt alone.

{power}
## Device stress

Each HBT's peaks while driven, the largest over the five corners (the corner in parentheses), against
the SG13G2 Process Specification, section 3.1: BVCEO {BVCEO:g} V, BVCBO {BVCBO:g} V and BVEBO {BVEBO:.1f} V
minimum, and {IC_MAX:g} mA per emitter. Bold figures exceed their bound. BVCEO holds with the base open,
so a device above it is acceptable only with a low base impedance, which the last column gives. Each
tripler diode is a collector-base junction with its base tied to its emitter, and its reverse drop,
the forward drop of its twin, falls on that junction. {bias_note}

{stress}
## Bias networks compared

`make iq-sweep` simulates the chain on the compensated cells beside the same chain on the usual
resistor-fed mirror (design/bias_mirror.sp), at tt, ss and ff, at 2.3, 2.5 and 2.7 V, from -40 to
125 C. The drift is the largest departure from each network's own current at tt, 2.5 V and 27 C. The
sign-off rows iq_driver, iq_amp1 and iq_amp2 instead take the same process at 27 C and 2.5 V as their
reference.

{chr(10).join(drift)}

## Cascode cores

Q1 and Q2 of each cascode stage and the bypass of Q2's base are drawn as one cell (cascode_driver,
cascode_amp1 and cascode_amp2, layout/cascode.py). The bypass is a cap_cmim in series with an rsil,
from casc to the pin cret inside the cell. Extraction gives capacitance only, so the return from cret
to the ground frame stands outside the cell, in design/driver.sp and design/amp75.sp, as a plain
inductor with the resistance of its metal and vias (lreturn and rreturn). Both are set from the
drawn loop that layout/cascode.py prints (bypass_loop_ph and return_mohm). The rows
mu_driver_lbase, mu_amp75_lbase and interstage_amp75_lbase run stab at every corner with all three
returns at {" and ".join(f"{scale:g}" for scale in self.bracket)} times their drawn inductance
({BRACKET_PARAMETER}), the tolerance of that estimate.

The capacitance and resistance are the kit's values at tt for the drawn sizes, from the cmim density
and the rsil sheet and end resistance. The two stages of amp75 share one mu, that of the whole
amplifier, and every return moves with the same scale. The stage gain is that of the stage alone
between 50 ohm ports at its frequency at tt, MAG where it is unconditionally stable there and MSG
elsewhere. `make ctune` sweeps each stage's bypass over capacitance, series resistance and return
inductance at tt and ff_cold, and doc/ctune.md (Cascode base bypass sweep) gives the sweeps behind
these choices.

{cascodes}
## Detect path

{detect_path}
## Typical characteristics

### Output spectrum

{spectrum}
### Output power

{pout}
### Quiescent current

{iq}
### Stability

{mu}
### Bias loops

{loop}
### Start-up

{startup}
## Drawn core

![tripler_core](tripler_core.png)

*tripler_core, the anti-parallel diode pair with its symmetric series connections (drawn by
layout/tripler_core.py, pictured by `make layout`).*

![bias_cell](bias_cell.png)

*bias_cell, one compensated bias cell (drawn by layout/bias_cell.py, pictured by `make layout`).*

![cascode_driver](cascode_driver.png)

*cascode_driver, the driver's Q1 and Q2, four instances each in two rows, under the bypass capacitor
of Q2's base and its rsil (drawn by layout/cascode.py, pictured by `make layout`).*

![cascode_amp1](cascode_amp1.png)

*cascode_amp1, Q1 and Q2 of amp75's stage 1, two instances each, drawn in the same way.*

![cascode_amp2](cascode_amp2.png)

*cascode_amp2, Q1 and Q2 of amp75's stage 2, two instances each, drawn in the same way.*

## Model records

These records are too long for the transistor benches and come from the model alone, which is fitted
per corner from block simulations. The model row above gives its agreement with the transistors.

{model}
Added phase noise at 0 dBm and 25 GHz, 27 C, from the model. The output carries the input's phase
noise raised by the multiplication by three, plus the chain's additive floor. The floor is an
estimate from .noise at the operating points, because ngspice has no periodic noise analysis.

{noise}
## Comparison with the reference design

The reference design is that of "{REFERENCE_TITLE}". Its figures are measured on silicon unless
marked, and WESMUL's are simulated.

{comparison}
## Sources

Runs of the sign-off run in {self.signoff} read for the figures above:

{chr(10).join(f"- {source}" for source in sorted(self.sources))}

{inputs}

The quiescent-current sweep: every run under {os.path.join(self.sweep_folder, "spec", "iq_sweep")}.

The model's tables, with the first 12 digits of each file's SHA-256:

{chr(10).join(self.model_tables())}

The detector's calibration curve, read through wesmul.detector: {CALIBRATION} ({self.calibration_digest}).
"""
        with open(os.path.join(self.staging, "datasheet.md"), "w") as handle:
            handle.write(text)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: datasheet.py SIGNOFF IQ_SWEEP DOC")
    try:
        Datasheet(*argv).write()
    except InputError as error:
        raise SystemExit(f"datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
