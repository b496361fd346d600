import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

ALLOWED_RESISTORS = {"rsil", "rppd"}
ALLOWED_CAPACITORS = {"cap_cmim"}

# the kit's libraries that hold its resistors and capacitors
RESISTOR_LIBRARIES = ["resistors_mod.lib"]
CAPACITOR_LIBRARIES = ["capacitors_mod.lib", "sg13g2_svaricaphv_mod.lib"]

# the substrate and well ties sit in the resistor library but are contacts, not resistors
TIES = {"ptap1", "ntap1"}


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's device libraries cannot be read"
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    libraries = sorted(glob.glob(os.path.join(folder, "*.lib")))
    assert libraries, f"no ngspice libraries under {folder}"
    devices, models = {}, {}
    for path in libraries:
        library = os.path.basename(path)
        with open(path, errors="replace") as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    devices.setdefault(words[1].lower(), library)
                elif len(words) >= 2 and words[0].lower() == ".model":
                    models.setdefault(words[1].lower(), library)
    for library in RESISTOR_LIBRARIES + CAPACITOR_LIBRARIES:
        assert library in devices.values(), f"the kit has no {library} with subcircuits in {folder}"
    return devices, models


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split(";", 1)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                assert lines, f"{path}:{number}: continuation with no line before it"
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def subcircuit_name(words, where):
    # the name is the last word before the first parameter
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    assert len(positional) >= 2, f"{where}: instance with no nodes or no subcircuit: {' '.join(words)}"
    return positional[-1].lower()


def faults(paths, devices, models):
    own = set()
    parsed = []
    for path in paths:
        lines = logical_lines(path)
        parsed.append((path, lines))
        for _, text in lines:
            words = text.split()
            if words[0].lower() == ".subckt":
                own.add(words[1].lower())

    found = []
    for path, lines in parsed:
        name = os.path.relpath(path, ROOT)
        for number, text in lines:
            words = re.sub(r"\s*=\s*", "=", text).split()
            element = words[0].lower()
            where = f"{name}:{number} {words[0]}"
            if element.startswith("."):
                continue

            if element.startswith("x"):
                device = subcircuit_name(words, where)
                if device in own:
                    continue
                library = devices.get(device)
                if library is None:
                    found.append(f"{where}: {device} is neither a subcircuit of the design nor a kit device")
                elif library in RESISTOR_LIBRARIES and device not in TIES | ALLOWED_RESISTORS:
                    found.append(f"{where}: kit resistor {device}, where only rsil and rppd are allowed")
                elif library in CAPACITOR_LIBRARIES and device not in ALLOWED_CAPACITORS:
                    found.append(f"{where}: kit capacitor {device}, where only cap_cmim is allowed")
                continue

            # a primitive that names one of the kit's resistor or capacitor models bypasses its subcircuit
            for word in words[1:]:
                library = models.get(word.lower())
                if library in RESISTOR_LIBRARIES + CAPACITOR_LIBRARIES:
                    found.append(f"{where}: kit model {word.lower()} used directly, outside its subcircuit")

            # plain capacitors are estimated wire loads only
            if element.startswith("c") and not element.startswith("cwire"):
                found.append(f"{where}: plain capacitor that is not an estimated wire load (cwire)")
    return found


@pytest.fixture(scope="module")
def kit():
    return kit_models()


def test_design_uses_only_the_allowed_resistors_and_capacitors(kit):
    paths = sorted(glob.glob(os.path.join(ROOT, "design", "*.sp")))
    assert paths, "no netlists in design/"
    found = faults(paths, *kit)
    assert not found, "\n".join(found)


@pytest.mark.parametrize("case, expected", [
    ("devices_rhigh.sp", "kit resistor rhigh"),
    ("devices_rfcmim.sp", "kit capacitor cap_rfcmim"),
    ("devices_varicap.sp", "kit capacitor sg13_hv_svaricap"),
    ("devices_plain_capacitor.sp", "plain capacitor"),
    ("devices_raw_model.sp", "kit model rmod_rhigh"),
    ("devices_unknown.sp", "neither a subcircuit of the design nor a kit device"),
])
def test_a_wrong_device_is_named(kit, case, expected):
    found = faults([os.path.join(CASES, case)], *kit)
    assert len(found) == 1 and expected in found[0], found


def test_allowed_devices_pass(kit):
    assert faults([os.path.join(CASES, "devices_allowed.sp")], *kit) == []


def test_a_missing_netlist_fails(kit):
    with pytest.raises(FileNotFoundError):
        faults([os.path.join(CASES, "devices_missing.sp")], *kit)


def test_a_garbled_netlist_fails(kit):
    with pytest.raises(AssertionError, match="continuation"):
        faults([os.path.join(CASES, "devices_garbled.sp")], *kit)
