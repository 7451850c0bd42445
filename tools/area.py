"""Device area of a block's schematic: gate area of every MOS, plate area of every cap_cmim, and
body area of every rhigh, through its own subcircuits and their parameters.

    python3 -m tools.area circuits/ferdet_demod.sp ferdet_demod

Prints device_area_um2 = value. Wire loads (cparasitic) have no area. An unknown device or an
unreadable size stops it with an error.
"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
AREA_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh"}
NO_AREA = {"cparasitic"}
NUMBER = re.compile(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([munp]?)$", re.I)


class NetlistError(Exception):
    pass


def number(text, values):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in values:
            raise NetlistError(f"unknown parameter {name}")
        return values[name]
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def read(text):
    """{subcircuit: (default parameters, [instance lines])}."""
    circuits, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = circuits[words[1]] = (defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            current[1].append(words)
    return circuits


def area(circuits, name, overrides=None):
    """Device area in m^2 of one subcircuit, with its parameters set."""
    if name not in circuits:
        raise NetlistError(f"no subcircuit {name}")
    defaults, instances = circuits[name]
    values = {key: number(value, {}) for key, value in defaults.items()}
    values.update(overrides or {})
    total = 0.0
    for words in instances:
        settings = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in AREA_DEVICES:
            total += number(settings["w"], values) * number(settings["l"], values)
        elif model in NO_AREA:
            continue
        elif model in circuits:
            total += area(circuits, model, {key: number(value, values) for key, value in settings.items()})
        else:
            raise NetlistError(f"{name}: unknown device {model} in {words[0]}")
    return total


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m tools.area SCHEMATIC SUBCIRCUIT", file=sys.stderr)
        return 2
    try:
        circuits = read(Path(sys.argv[1]).read_text())
        print(f"device_area_um2 = {area(circuits, sys.argv[2]) * 1e12:.1f}")
    except (OSError, NetlistError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
