# ------------------------------------------------------------------------------
# fingers.py  parallel fingers of an extracted netlist merged
# ------------------------------------------------------------------------------
"""python3 -m samos.fingers EXTRACTED MERGED: one MOSFET for each set of fingers.

Magic writes every finger of a multi-finger transistor as a device of its own, which
doubles the transistor count of the drawn array and the time of every whole-circuit
run. Fingers that share gate, bulk, model, length and the pair of diffusion nets are
written back as one device with ng fingers, the widths added, and each diffusion's
area and perimeter added on the net that it touches. A finger whose drain and source
are one net (a charge-cancelling dummy) keeps its own line. Every other line is copied
unchanged, so each wiring capacitor stays as extracted.
"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GEOMETRY = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    """The netlist holds a transistor line that cannot be read."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def transistor(words):
    """(drain, gate, source, bulk, model, {parameter: text}) of a kit MOSFET line."""
    drain, gate, source, bulk, model = words[1:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: parameter without a value: {word}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if missing := [key for key in ("l",) + GEOMETRY if key not in parameters]:
        raise NetlistError(f"{words[0]}: no {missing[0]}")
    if "ng" in parameters and number(parameters["ng"]) != 1:
        raise NetlistError(f"{words[0]}: already has {parameters['ng']} fingers")
    return drain, gate, source, bulk, model, parameters


def merge(text):
    """The netlist text with parallel fingers merged."""
    kept, groups = [], {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or not words[5].startswith("sg13_"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model, parameters = transistor(words)
        if drain == source:
            kept.append(line)
            continue
        key = (frozenset((drain, source)), gate, bulk, model, parameters["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                           "w": 0.0, "drain_area": 0.0, "source_area": 0.0,
                           "drain_perimeter": 0.0, "source_perimeter": 0.0, "rest": parameters}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += number(parameters["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            side = "drain" if net == group["drain"] else "source"
            group[f"{side}_area"] += number(parameters[area])
            group[f"{side}_perimeter"] += number(parameters[perimeter])

    lines = []
    for item in kept:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        extra = " ".join(f"{key}={value}" for key, value in group["rest"].items() if key not in GEOMETRY + ("l",))
        lines.append(f"{group['name']} {group['drain']} {item[1]} {group['source']} {item[2]} {item[3]}"
                     f" w={group['w']:.6g} l={item[4]} ng={group['fingers']}"
                     f" ad={group['drain_area']:.6g} as={group['source_area']:.6g}"
                     f" pd={group['drain_perimeter']:.6g} ps={group['source_perimeter']:.6g} {extra}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m samos.fingers EXTRACTED MERGED")
        return 2
    source = Path(argv[0])
    if not source.is_file():
        print(f"error: {source}: no such netlist")
        return 1
    try:
        merged = merge(source.read_text())
    except NetlistError as error:
        print(f"error: {source}: {error}")
        return 1
    Path(argv[1]).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
