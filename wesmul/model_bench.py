"""Command bench of the WESMUL model at one corner."""

import concurrent.futures
import json
import math
import os
import subprocess
import sys

import numpy as np

from wesmul import detector, harmonics, model, phase_noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# source amplitude of chain.sp for 0 dBm available
SOURCE_VOLTS = 0.601

# stepped drive, levels in dBm available, closer where each curve bends
DRIVER_LEVELS = np.array([-7.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0])
AMP_LEVELS = np.array([-21.0, -15.0, -11.0, -8.0, -5.0, -2.0, 1.0, 4.0])
FIRST_PERIODS = 10
STEP_PERIODS = 9
RAMP_PERIODS = 1
MEASURE_PERIODS = 4
SETTLE_PERIODS = 3

# chain window: pout moves under 0.01 dB between a 4 ns, a 6 ns and a 25 ns start
CHAIN_START = 4e-9
CHAIN_PERIODS = 8

SENSE_TEMPS = (-40.0, 0.0, 40.0, 85.0, 125.0)
SENSE_SUPPLIES = (2.3, 2.5, 2.7)
AC_POINTS = 63
AC_START = 23e9
AC_STOP = 85e9
TRIPLER_DRIVE_DBM = 12.0
TRIPLER_PERIODS = 10

# the transceiver's adc input on each detector output
ADC_LOADS = """\
radc_det vdet 0 100k
cadc_det vdet 0 2p
radc_ref vdet_ref 0 100k
cadc_ref vdet_ref 0 2p
"""

# the detect path's tap is part of the driver's input match, so the driver's node rfin carries it
CIRCUIT_DRIVER = """\
xref_driver vcc iref_drv ref100u
xbias_driver vcc iref_drv vb_driver base_driver emitter_driver 0 0 bias_cell
xtrim_driver vb_driver base_driver emitter_driver 0 0 bias_trim_driver
cwire_driver vb_driver 0 {cwire_bias}
xref_det vcc iref_det ref100u
xdetector rfin vdet vdet_ref vcc iref_det 0 detector
""" + ADC_LOADS

CIRCUIT_AMP = """\
xref_{stage}1 vcc iref_{stage}1 ref100u
xref_{stage}2 vcc iref_{stage}2 ref100u
xbias_{stage}1 vcc iref_{stage}1 vb_{stage}1 base_{stage}1 emitter_{stage}1 0 0 bias_cell
xtrim_{stage}1 vb_{stage}1 base_{stage}1 emitter_{stage}1 0 0 bias_trim_amp1
xbias_{stage}2 vcc iref_{stage}2 vb_{stage}2 base_{stage}2 emitter_{stage}2 0 0 bias_cell
xtrim_{stage}2 vb_{stage}2 base_{stage}2 emitter_{stage}2 0 0 bias_trim_amp2
cwire_{stage}1 vb_{stage}1 0 {{cwire_bias}}
cwire_{stage}2 vb_{stage}2 0 {{cwire_bias}}
"""

# the detector's deck, run at 25 GHz, where the transceiver's calibration is made
DETECTOR_DECK = os.path.join(ROOT, "bench", "detector.sp")
DETECTOR_FIN = 25e9

TRAPEZOID = "max(-1, min(1, 1.5*(4*abs(time*{f:.6e} - 0.25 - floor(time*{f:.6e} + 0.25)) - 1)))"


DRIVER_KEYS = ("pin", "pdrv", "p3", "leak1", "leak2")
AMP_KEYS = ("pamp_in", "pamp_out")


class BenchError(RuntimeError):
    """A simulation of the model bench failed or gave no figure."""


def table_header(header, folder, temp, vdd, fin=None, name="table_header.spice"):
    """The corner's header with the table's own temperature and supply in place of the run's, and fin
    too where one is given."""
    with open(header, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    replaced = []
    for line in lines:
        words = line.split()
        squeezed = line.replace(" ", "").lower()
        if words and words[0].lower() == ".temp":
            line = f".temp {temp:g}"
        elif words and words[0].lower() == ".param" and squeezed.startswith(".paramvdd="):
            line = f".param vdd={vdd:g}"
        elif fin is not None and words and words[0].lower() == ".param" and squeezed.startswith(".paramfin="):
            line = f".param fin={fin:g}"
        replaced.append(line)
    if sum(1 for line in replaced if line == f".temp {temp:g}") != 1:
        raise BenchError(f"{header}: needs one .temp line")
    if sum(1 for line in replaced if line == f".param vdd={vdd:g}") != 1:
        raise BenchError(f"{header}: needs one .param vdd line")
    if fin is not None and sum(1 for line in replaced if line == f".param fin={fin:g}") != 1:
        raise BenchError(f"{header}: needs one .param fin line")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(replaced) + "\n")
    return path


def block_includes(netlist):
    """The listed cells and the blocks that place them."""
    blocks = ("driver.sp", "amp75.sp", "tripler.sp", "detector.sp", "wesmul.sp")
    lines = [f".include {netlist}", f".include {os.path.join(ROOT, 'bench', 'ref100u.sp')}"]
    return lines + [f".include {os.path.join(ROOT, 'design', name)}" for name in blocks]


def includes(header, netlist, vdd):
    """The cells and blocks, and the header last, because the last .param wins and driver.sp and
    amp75.sp set lbase_scale too."""
    return "\n".join(block_includes(netlist) + [f".include {header}", f"vcc vcc 0 {vdd:g}"]) + "\n"


def stepped_pwl(levels, volts_0dbm, period):
    """Envelope of a stepped drive: the first level holds FIRST_PERIODS, then each one STEP_PERIODS."""
    points = [(0.0, volts_0dbm * 10 ** (levels[0] / 20))]
    time = FIRST_PERIODS * period
    ends = [time]
    for level in levels[1:]:
        points.append((time, points[-1][1]))
        points.append((time + RAMP_PERIODS * period, volts_0dbm * 10 ** (level / 20)))
        time += STEP_PERIODS * period
        ends.append(time)

    # a b-source pwl runs on along its last segment, so the last level is held past the run's end
    points.append((time + period, points[-1][1]))
    return ", ".join(f"{t:.6e}, {v:.6e}" for t, v in points), ends


# a node that follows time, in ns, for the pause below
CLOCK = "bclock clock 0 v = time*1e9"


def pause(stop):
    """The ngspice line that ends a run at stop by pausing it there.

    Reaching tstop, itself a breakpoint, collapsed the last time step to about 1e-24 s at some
    corners, so each run is given two periods more and paused on the clock node, which sets no
    breakpoint. The rows past the pause are extrapolated by linearize, and nothing reads them.
    """
    return f"stop when v(clock) > {stop * 1e9:.6f}"


def through(path, stop):
    """A copy of a waveform file holding the rows up to stop alone, for readers that take its last periods."""
    kept = os.path.splitext(path)[0] + "_kept.txt"
    with open(path, encoding="ascii") as source, open(kept, "w", encoding="ascii") as target:
        target.write(source.readline())
        for line in source:
            fields = line.split()
            if fields and float(fields[0]) <= stop * (1 + 1e-9):
                target.write(line)
    return kept


def blocks_deck(header, netlist, fin, vdd):
    """Driver into the tripler into amp75, and amp75 alone at 3 fin from 50 ohm, both stepped together.

    The tripler's load is amp75's first stage into 50 ohm, because the cascode keeps its input
    independent of what follows, and the second stage would double the run time.
    """
    period = 1.0 / fin
    sine_0dbm = 2.0 * math.sqrt(2.0 * 50.0 * 1e-3)
    driver_pwl, ends = stepped_pwl(DRIVER_LEVELS, SOURCE_VOLTS, period)
    amp_pwl, _ = stepped_pwl(AMP_LEVELS, sine_0dbm, period)
    stop = ends[-1] + 0.25 * period
    vectors = "v(src_drv) v(drive) i(vdrive) v(third) i(vthird) v(src_amp) v(amp_in) i(vamp_in) v(amp_out)"
    deck = f"""wesmul model blocks, stepped drive at {fin:g} Hz
{includes(header, netlist, vdd)}
* b-source envelopes, because a pwl source's breakpoints collapsed the time step at the step edges
benv_drv env_drv 0 v = pwl(time, {driver_pwl})
bdrv src_drv 0 v = v(env_drv)*{TRAPEZOID.format(f=fin)}
rsrc_drv src_drv rfin 50
{CIRCUIT_DRIVER}
xdriver rfin drive vcc vb_driver 0 0 driver
vdrive drive trip_in 0
xtripler trip_in third 0 tripler
vthird third load_in 0
xref_load vcc iref_load ref100u
xbias_load vcc iref_load vb_load base_load emitter_load 0 0 bias_cell
xtrim_load vb_load base_load emitter_load 0 0 bias_trim_amp1
cwire_load vb_load 0 {{cwire_bias}}
xload load_in load_out vcc vb_load 0 0 amp75_stage1
rload load_out 0 50

benv_amp env_amp 0 v = pwl(time, {amp_pwl})
bamp src_amp 0 v = v(env_amp)*sin({2 * math.pi * 3 * fin:.9e}*time)
rsrc_amp src_amp amp_port 50
vamp_in amp_port amp_in 0
{CIRCUIT_AMP.format(stage="amp")}
xamp amp_in amp_out vcc vb_amp1 0 vb_amp2 0 0 amp75
rout amp_out 0 50
{CLOCK}

.control
* gear, because trapezoidal integration collapsed the step in amp75's stage 2 at ff_cold; a looser
* truncation tolerance moved no curve by over 0.06 dB and saves a sixth of the time
option method=gear trtol=10
save {vectors} v(clock)
{pause(stop)}
tran {period / 120:.6e} {stop + 2 * period:.6e} 0 {period / 60:.6e}
linearize {vectors}
set wr_singlescale
set wr_vecnames
wrdata blocks.txt {vectors}
.endc
.end
"""
    return deck, ends


def sense_cases(temp, vdd):
    temps = sorted(set(SENSE_TEMPS) | {temp})
    return [(t, vdd) for t in temps] + [(temp, v) for v in SENSE_SUPPLIES if abs(v - vdd) > 1e-6]


def sense_deck(header, netlist, temp, vdd):
    """Quiescent currents from a transient, then small-signal gains, at each temperature and supply."""
    cases = sense_cases(temp, vdd)
    # each stage's current from both branches of its emitter inductor, outside the drawn core
    inductors = {"driver": "xdriver.xlemit", "amp1": "xamp.xstage1.xle", "amp2": "xamp.xstage2.xle"}
    lines = ["wesmul model sensitivities",
             includes(header, netlist, vdd).replace(f"vcc vcc 0 {vdd:g}", "vcc vcc 0 {vsupply}"),
             f".param vsupply = {vdd:g}",
             "vport_drv port_drv 0 dc 0 ac 1", "rport_drv port_drv rfin 50", CIRCUIT_DRIVER,
             "xdriver rfin drv_out vcc vb_driver 0 0 driver", "rdrv_out drv_out 0 50",
             "vport_amp port_amp 0 dc 0 ac 1", "rport_amp port_amp amp_in 50", CIRCUIT_AMP.format(stage="amp"),
             "xamp amp_in amp_out vcc vb_amp1 0 vb_amp2 0 0 amp75", "ramp_out amp_out 0 50",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (case_temp, case_vdd) in enumerate(cases):
        lines += [f"alterparam vsupply = {case_vdd:g}", "reset", f"option temp={case_temp:g}",
                  "save " + " ".join(f"@r.{name}.rseries[i] @r.{name}.rshunt[i]" for name in inductors.values())
                  + " v(drv_out) v(amp_out) v(amp_in)",
                  "tran 20p 2n"]
        for stage, name in inductors.items():
            lines += [f"let emitter = 1000*(@r.{name}.rseries[i] + @r.{name}.rshunt[i])",
                      f"meas tran iq_{stage}_{index} avg emitter from=1n to=2n",
                      f"echo \"case{index}.iq_{stage}_ma = $&iq_{stage}_{index}\""]
        lines += [f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}", f"wrdata ac{index}.txt v(drv_out) v(amp_out) v(amp_in)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), cases


def tripler_deck(header, netlist, temp, vdd, fins):
    """The tripler alone from 50 ohm at a fixed drive, at each temperature of the sensitivity table."""
    temps = sorted(set(SENSE_TEMPS) | {temp})
    sine_volts = 2.0 * math.sqrt(2.0 * 50.0 * 10 ** (TRIPLER_DRIVE_DBM / 10) * 1e-3)
    lines = ["wesmul model tripler conversion against temperature", includes(header, netlist, vdd)]
    for n, fin in enumerate(fins):
        lines += [f"btrip{n} trip_src{n} 0 v = {sine_volts:.6e}*sin({2 * math.pi * fin:.9e}*time)",
                  f"rtrip_src{n} trip_src{n} trip_in{n} 50",
                  f"xtripler{n} trip_in{n} trip_out{n} 0 tripler",
                  f"rtrip_out{n} trip_out{n} 0 50"]
    vectors = " ".join(f"v(trip_src{n}) v(trip_in{n}) v(trip_out{n})" for n in range(len(fins)))
    stop = TRIPLER_PERIODS / min(fins)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, case_temp in enumerate(temps):
        lines += ["reset", f"option temp={case_temp:g}", f"save {vectors}",
                  f"tran {1 / (3 * max(fins)) / 80:.6e} {stop:.6e} 0 {1 / (3 * max(fins)) / 40:.6e}",
                  f"linearize {vectors}", f"wrdata tripler{index}.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), temps


def chain_deck(header, netlist, fin, vdd):
    """chain.sp's circuit and source at 0 dBm, a short window for output power alone."""
    period = 1.0 / fin
    stop = CHAIN_START + (CHAIN_PERIODS + 0.25) * period
    return f"""wesmul model chain at {fin:g} Hz
{includes(header, netlist, vdd)}
bsrc src 0 v = {SOURCE_VOLTS}*{TRAPEZOID.format(f=fin)}
rsrc src rfin 50
rload rfout 0 50
xref_driver vcc iref_drv ref100u
xref_amp1 vcc iref_amp1 ref100u
xref_amp2 vcc iref_amp2 ref100u
xref_det vcc iref_det ref100u
xdut rfin rfout vcc iref_drv iref_amp1 iref_amp2 iref_det vdet vdet_ref 0 wesmul
{ADC_LOADS}{CLOCK}

.control
* the default reltol of 1e-3, where chain.sp runs at 1e-4: the output power moved 0.005 dB between
* the two at tt, and only the output power is compared
save v(src) v(rfout) v(clock)
{pause(stop)}
tran {period / 120:.6e} {stop + 2 * period:.6e} {CHAIN_START:.6e} {period / 60:.6e}
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt v(src) v(rfout)
.endc
.end
"""


def detector_deck(header, netlist, path=DETECTOR_DECK):
    """bench/detector.sp on the model bench's cells, with its own includes taken out.

    The header goes in just before .end, because the last .param wins over any default that the
    deck holds for a run by hand.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the detector bench ({error})") from None
    if not lines or not lines[0].strip():
        raise BenchError(f"{path}: no title line")
    body = []
    ended = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".end":
            ended = True
            break
        if keyword not in (".include", ".inc", ".lib"):
            body.append(line)
    if not ended:
        raise BenchError(f"{path}: no .end line")
    if not any(line.strip().lower() == ".control" for line in body):
        raise BenchError(f"{path}: no .control section")
    return "\n".join([lines[0]] + block_includes(netlist) + body + [f".include {header}", ".end", ""])


def detector_curve(log_text, where):
    """The detector's curve from its deck's printed figures, as a table entry."""
    figures = detector.figures_of(log_text)
    try:
        zero, pin, reading = detector.bench_steps(figures, where)
        detector.Curve(pin, reading, f"{where}, detector curve")
    except detector.DetectorError as error:
        raise BenchError(str(error)) from None
    return {"fin": DETECTOR_FIN, "zero_mv": round(zero, 5), "pin_dbm": [round(value, 5) for value in pin],
            "reading_mv": [round(value, 5) for value in reading]}


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write(phase_noise.spiceinit() + "set norefvalue\n")


def run_deck(folder, name, text, temps, cpu=None):
    """Run one deck in its own folder; any ngspice error, or an analysis at another temperature, fails.
    Its CPU-seconds go into cpu[name] where a dict is given."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(os.path.join(folder, f"{name}.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="ascii") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if cpu is not None:
        cpu[name] = usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, f"{name}.log"), encoding="ascii", errors="replace") as handle:
        text = handle.read()
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line or "simulation(s) aborted" in line]
    if process.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {process.returncode}"
        raise BenchError(f"{folder}/{name}.sp: {reason}")
    seen = {float(line.split("TEMP =")[1].split()[0]) for line in text.splitlines()
            if line.startswith("Doing analysis at TEMP =")}
    if not seen or any(min(abs(t - s) for s in temps) > 1e-6 for t in seen):
        raise BenchError(f"{folder}/{name}.sp: analyses at {sorted(seen)} C, expected {sorted(temps)} C")
    return text


def read_columns(path):
    names, time, columns = harmonics.read_waveform(path)
    return time, columns


def phasor(time, values, frequency, start, stop):
    inside = (time >= start - 1e-16) & (time < stop - 1e-16)
    if np.count_nonzero(inside) < 40:
        raise BenchError(f"{np.count_nonzero(inside)} samples between {start:g} and {stop:g} s")
    return 2.0 * np.mean(values[inside] * np.exp(-2j * np.pi * frequency * time[inside]))


def dbm(watts):
    return 10.0 * math.log10(max(watts, 1e-30) / 1e-3)


def step_figures(time, columns, fin, start, stop):
    def tone(name, k):
        return phasor(time, columns[name], k * fin, start, stop)

    def delivered(node, current, k):
        return dbm(0.5 * np.real(tone(node, k) * np.conj(tone(current, k))))

    return {
        "pin": dbm(abs(tone("v(src_drv)", 1) / 2) ** 2 / 100),
        "pdrv": delivered("v(drive)", "i(vdrive)", 1),
        "p3": delivered("v(third)", "i(vthird)", 3),
        # amp75's first stage sends some 2 fin back out of its input, so a leak is its voltage there
        "leak1": dbm(abs(tone("v(third)", 1)) ** 2 / 100),
        "leak2": dbm(abs(tone("v(third)", 2)) ** 2 / 100),
        "pamp_in": delivered("v(amp_in)", "i(vamp_in)", 3),
        "pamp_out": dbm(abs(tone("v(amp_out)", 3)) ** 2 / 100),
    }


def fit_blocks(path, fin, ends):
    """AM-AM and tripler curves from the last periods of each step, and how far each step still moved.

    The movement is the change from the periods before to the last ones, taken where the chain
    works: driver steps from -6 to +6 dBm, amp75 steps from -15 dBm up.
    """
    time, columns = read_columns(path)
    period = 1.0 / fin
    steps = []
    settle = {"driver": 0.0, "amp": 0.0}
    for end, driver_level, amp_level in zip(ends, DRIVER_LEVELS, AMP_LEVELS):
        last = step_figures(time, columns, fin, end - MEASURE_PERIODS * period, end)
        before = step_figures(time, columns, fin, end - (MEASURE_PERIODS + SETTLE_PERIODS) * period,
                              end - MEASURE_PERIODS * period)
        if -6.0 <= driver_level <= 6.0:
            settle["driver"] = max(settle["driver"], abs(last["pdrv"] - before["pdrv"]), abs(last["p3"] - before["p3"]))
        if amp_level >= -15.0:
            settle["amp"] = max(settle["amp"], abs(last["pamp_out"] - before["pamp_out"]))
        steps.append(last)

    # a hard-driven corner can take less from the driver at its top step, and the tripler's curves
    # are drawn against that drive, so the table ends where the drive stops rising
    kept = 1
    while kept < len(steps) and steps[kept]["pdrv"] > steps[kept - 1]["pdrv"]:
        kept += 1
    curves = {key: [round(step[key], 4) for step in steps[:kept]] for key in DRIVER_KEYS}
    curves.update({key: [round(step[key], 4) for step in steps] for key in AMP_KEYS})
    return curves, settle


def tripler_conversion(path, fins):
    time, columns = read_columns(path)
    stop = TRIPLER_PERIODS / min(fins)
    result = {}
    for n, fin in enumerate(fins):
        start = stop - MEASURE_PERIODS / fin
        source = phasor(time, columns[f"v(trip_src{n})"], fin, start, stop)
        node = phasor(time, columns[f"v(trip_in{n})"], fin, start, stop)
        delivered = 0.5 * np.real(node * np.conj((source - node) / 50.0))
        third = phasor(time, columns[f"v(trip_out{n})"], 3 * fin, start, stop)
        result[fin] = dbm(abs(third) ** 2 / 100) - dbm(delivered)
    return result


def fit_sense(folder, cases, log_text, tripler_folder, tripler_temps, fins):
    """Currents and gains for each case of the sensitivity deck, with the tripler's conversion."""
    figures = {}
    for line in log_text.splitlines():
        if line.startswith("case") and " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    conversion = {temp: tripler_conversion(os.path.join(tripler_folder, f"tripler{index}.txt"), fins)
                  for index, temp in enumerate(tripler_temps)}
    result = []
    for index, (temp, vdd) in enumerate(cases):
        entry = {"temp": temp, "vdd": vdd}
        for stage in ("driver", "amp1", "amp2"):
            key = f"case{index}.iq_{stage}_ma"
            if key not in figures or not math.isfinite(figures[key]) or figures[key] <= 0:
                raise BenchError(f"no quiescent current of {stage} at {temp:g} C, {vdd:g} V")
            entry[f"iq_{stage}_ma"] = round(figures[key], 4)

        ac = np.loadtxt(os.path.join(folder, f"ac{index}.txt"), skiprows=1)
        if ac.ndim != 2 or ac.shape != (AC_POINTS, 7):
            raise BenchError(f"ac{index}.txt: {ac.shape} values, expected {AC_POINTS} rows of 7")
        frequency = ac[:, 0]
        driver_gain = 20 * np.log10(2 * np.hypot(ac[:, 1], ac[:, 2]))
        amp_out = ac[:, 3] + 1j * ac[:, 4]
        amp_in = ac[:, 5] + 1j * ac[:, 6]
        # amp75's operating power gain at 3 fin, from the power it takes to the power in its load
        power_gain = 10 * np.log10(4 * np.abs(amp_out) ** 2 / (1 - np.abs(2 * amp_in - 1) ** 2))
        # and its voltage gain from its input node at fin and 2 fin, which carries the leaks
        voltage_gain = 20 * np.log10(np.abs(amp_out / amp_in))
        entry["fin"] = {}
        for fin in fins:
            entry["fin"][f"{fin:g}"] = {
                "driver_f1_db": round(float(np.interp(fin, frequency, driver_gain)), 4),
                "amp_f1_db": round(float(np.interp(fin, frequency, voltage_gain)), 4),
                "amp_f2_db": round(float(np.interp(2 * fin, frequency, voltage_gain)), 4),
                "amp_f3_db": round(float(np.interp(3 * fin, frequency, power_gain)), 4),
                "tripler_conversion_db": round(conversion[temp][fin], 4),
            }
        result.append(entry)
    return result


def corner_of(name):
    if name not in model.CORNERS:
        raise BenchError(f"corner {name!r} has no table (known: {', '.join(model.CORNERS)})")
    return model.CORNERS[name]


def jsonable_noise(noise):
    """run_noise's results with numeric offsets written as JSON keys."""
    def key(name):
        return f"{name:g}" if isinstance(name, (int, float)) else name

    return {name: ({key(inner): value for inner, value in entry.items()} if isinstance(entry, dict) else entry)
            for name, entry in noise.items()}


def fit_corner(folder, header, netlist, corner, chain_job=None, with_detector=True, cpu=None):
    """Every block simulation of one corner at its table's temperature and supply, and the fitted table."""
    conditions = corner_of(corner)
    temp, vdd = conditions["temp"], conditions["vdd"]
    detector_text = None
    if with_detector:
        detector_header = table_header(header, folder, temp, vdd, DETECTOR_FIN, "detector_header.spice")
        detector_text = detector_deck(detector_header, netlist)
    header = table_header(header, folder, temp, vdd)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        if chain_job is not None:
            jobs["chain"] = pool.submit(*chain_job)
        # the detector's run is the longest, so it starts first
        if with_detector:
            jobs["detector"] = pool.submit(run_deck, os.path.join(folder, "detector"), "detector", detector_text,
                                           [temp], cpu)
        ends = {}
        for fin in model.TABLE_FINS:
            deck, ends[fin] = blocks_deck(header, netlist, fin, vdd)
            jobs[fin] = pool.submit(run_deck, os.path.join(folder, f"blocks_{fin / 1e9:g}ghz"), "blocks", deck,
                                   [temp])
        deck, cases = sense_deck(header, netlist, temp, vdd)
        jobs["sense"] = pool.submit(run_deck, os.path.join(folder, "sense"), "sense", deck,
                                    [case[0] for case in cases])
        deck, tripler_temps = tripler_deck(header, netlist, temp, vdd, model.TABLE_FINS)
        jobs["tripler"] = pool.submit(run_deck, os.path.join(folder, "tripler"), "tripler", deck, tripler_temps)
        for fin in model.TABLE_FINS:
            jobs[("noise", fin)] = pool.submit(phase_noise.run_noise, os.path.join(folder, f"noise_{fin / 1e9:g}ghz"),
                                               header, netlist, fin)
        done = {key: job.result() for key, job in jobs.items()}

    table = {"corner": corner, "process": conditions["process"], "temp": temp, "vdd": vdd, "fin": {}}
    settle = {"driver": 0.0, "amp": 0.0}
    for fin in model.TABLE_FINS:
        curves, moved = fit_blocks(os.path.join(folder, f"blocks_{fin / 1e9:g}ghz", "blocks.txt"), fin, ends[fin])
        settle = {key: max(settle[key], moved[key]) for key in settle}
        curves["noise"] = jsonable_noise(done[("noise", fin)])
        table["fin"][f"{fin:g}"] = curves
    table["sense"] = fit_sense(os.path.join(folder, "sense"), cases, done["sense"],
                               os.path.join(folder, "tripler"), tripler_temps, model.TABLE_FINS)
    if with_detector:
        table["detector"] = detector_curve(done["detector"], os.path.join(folder, "detector", "detector.log"))
    return table, settle, done.get("chain")


def at_own_point(corner, fin, temp, vdd):
    """Whether a run stands at its corner's table conditions and at the detector's fin."""
    conditions = corner_of(corner)
    return (abs(fin - DETECTOR_FIN) < 1e-3 and abs(temp - conditions["temp"]) < 1e-6
            and abs(vdd - conditions["vdd"]) < 1e-6)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        fin = float(os.environ["SIGNOFF_FIN"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        chain_folder = os.path.join(folder, "chain")
        chain_job = (run_deck, chain_folder, "chain", chain_deck(header, netlist, fin, vdd), [temp])
        # the band and temperature runs would fit the same detector curve as the corner's own run
        with_detector = at_own_point(corner, fin, temp, vdd)
        cpu = {}
        table, settle, _ = fit_corner(folder, header, netlist, corner, chain_job, with_detector, cpu)
        with open(os.path.join(folder, f"table_{corner}.json"), "w", encoding="ascii") as handle:
            json.dump(table, handle, indent=1)
        process = model.CORNERS[corner]["process"]
        fresh = model.Model({corner: model.check_table(table, corner)})
        figures = fresh.predict(0.0, fin, process, temp, vdd, tables=[corner])
        stop = CHAIN_START + (CHAIN_PERIODS + 0.25) / fin
        chain = harmonics.measure(through(os.path.join(chain_folder, "chain_wave.txt"), stop), fin,
                                  periods=CHAIN_PERIODS)
        detector_mv = None
        if with_detector:
            curve = fresh.conditions[corner]["detector"]["curve"]
            detector_mv = curve.reading_mv(0.0)
    except (BenchError, phase_noise.NoiseError, harmonics.WaveformError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"pout_model_dbm = {figures['pout_dbm']:.4f}")
    print(f"pout_transistor_dbm = {chain['pout_dbm']:.4f}")
    print(f"err_db = {abs(figures['pout_dbm'] - chain['pout_dbm']):.4f}")
    print(f"rej_f1_model_db = {figures['rej_f1_db']:.4f}")
    print(f"rej_f1_transistor_db = {chain['rej_f1_db']:.4f}")
    print(f"rej_f2_model_db = {figures['rej_f2_db']:.4f}")
    print(f"rej_f2_transistor_db = {chain['rej_f2_db']:.4f}")
    print(f"p_drv_model_dbm = {figures['p_drv_dbm']:.4f}")
    print(f"p_third_model_dbm = {figures['p_third_dbm']:.4f}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")
    print(f"step_settle_driver_db = {settle['driver']:.4f}")
    print(f"step_settle_amp_db = {settle['amp']:.4f}")
    if detector_mv is not None:
        print(f"det_model_mv = {detector_mv:.4f}")
        print(f"detector_cpu_s = {cpu['detector']:.1f}")

    # the committed table last, so that a missing one still leaves the fresh figures printed
    try:
        committed = model.Model.from_tables(corners=[corner]).predict(0.0, fin, process, temp, vdd,
                                                                      tables=[corner])
    except ValueError as error:
        print(f"model_bench: committed table: {error}", file=sys.stderr)
        return 1
    print(f"pout_committed_dbm = {committed['pout_dbm']:.4f}")
    print(f"table_shift_db = {abs(committed['pout_dbm'] - figures['pout_dbm']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
