"""Write the detector's calibration curve from a make detector-cal run of the detector bench at tt."""

import glob
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from wesmul import detector  # noqa: E402

BENCH = "detector"
SECTIONS = ("mos_tt", "res_typ", "cap_typ", "hbt_typ")
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!\s*$|=\s*failed\s*$")


class RunError(ValueError):
    """A run that cannot make the calibration curve."""


def run_folder(out):
    runs = sorted(path for path in glob.glob(os.path.join(out, "spec", BENCH, "*")) if os.path.isdir(path))
    names = [os.path.basename(path) for path in runs]
    if names != [detector.CONDITIONS["corner"]]:
        raise RunError(f"{out}: the curve needs one run of bench {BENCH} at corner tt alone, "
                       f"and the folder holds {', '.join(names) or 'none'}")
    return runs[0]


def run_conditions(run):
    """The run's process, temperature and supply from its deck and log; a run off tt, 27 C, 2.5 V fails."""
    deck = os.path.join(run, "run.sp")
    try:
        with open(deck, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RunError(f"{deck}: no such deck") from None
    temps, supplies, sections = [], [], set()
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        squeezed = line.replace(" ", "").lower()
        try:
            if keyword == ".temp":
                temps.append(float(words[1]))
            elif keyword == ".param" and squeezed.startswith(".paramvdd="):
                supplies.append(float(squeezed.split("=", 1)[1]))
            elif keyword == ".lib" and len(words) == 3:
                sections.add(words[2].lower())
        except (IndexError, ValueError):
            raise RunError(f"{deck}: cannot read the line {line.strip()[:60]!r}") from None

    expected = detector.CONDITIONS
    if not temps or any(abs(temp - expected["temp"]) > 1e-6 for temp in temps):
        raise RunError(f"{deck}: run at {temps or 'no'} C, the curve is made at {expected['temp']:g} C alone")
    # the last .param wins
    if not supplies or abs(supplies[-1] - expected["vdd"]) > 1e-6:
        raise RunError(f"{deck}: run at {supplies[-1] if supplies else 'no'} V, the curve is made at "
                       f"{expected['vdd']:g} V alone")
    missing = [section for section in SECTIONS if section not in sections]
    if missing:
        raise RunError(f"{deck}: the models are not the typical ones (no {', '.join(missing)}), "
                       f"the curve is made at tt alone")
    return dict(expected)


def check_includes(root):
    """Every file that the bench includes is one whose hash the curve keeps."""
    bench = os.path.join(root, "bench", "detector.sp")
    try:
        with open(bench, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RunError(f"{bench}: no such bench") from None
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc") and len(words) > 1:
            name = os.path.relpath(os.path.normpath(os.path.join(root, "bench", words[1].strip("\"'"))), root)
            if name not in detector.SOURCES:
                raise RunError(f"bench/detector.sp includes {name}, which wesmul.detector.SOURCES does not list")


def make_table(out, command, root=detector.ROOT):
    run = run_folder(out)
    conditions = run_conditions(run)
    log = os.path.join(run, "run.log")
    try:
        with open(log, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise RunError(f"{log}: no such log") from None
    failed = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if failed:
        raise RunError(f"{log}: {failed[0][:120]}")
    seen = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not seen or any(abs(temp - conditions["temp"]) > 1e-6 for temp in seen):
        raise RunError(f"{log}: analyses at {sorted(seen)} C, the curve is made at {conditions['temp']:g} C")

    zero, pin, reading = detector.bench_steps(detector.figures_of(text), log)
    detector.Curve(pin, reading, f"the curve of {log}")
    check_includes(root)
    return {
        "generated": {
            "note": "generated file, do not edit",
            "command": "make detector-cal",
            "bench": command,
            "generator": "tools/detector_cal.py",
            "run": run,
            "corner": conditions["corner"],
        },
        "conditions": conditions,
        "zero_mv": zero,
        "levels": list(detector.LEVELS),
        "pin_dbm": pin,
        "reading_mv": reading,
        "sources": detector.source_hashes(root),
    }


def write_table(table, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        json.dump(table, handle, indent=1)
        handle.write("\n")


def main(argv):
    if len(argv) != 3:
        print("usage: detector_cal.py RUN_FOLDER TABLE 'COMMAND THAT MADE THE RUN'", file=sys.stderr)
        return 2
    out, path, command = argv
    try:
        table = make_table(out, command)
        write_table(table, path)
        detector.load_table(path)
    except (RunError, detector.DetectorError) as error:
        print(f"detector_cal: {error}", file=sys.stderr)
        return 1
    print(f"{path} from {table['generated']['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
