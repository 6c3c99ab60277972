# ------------------------------------------------------------------------------
# noise.py  in-band output noise grouped by block
# ------------------------------------------------------------------------------
"""Groups the per-device noise densities of a .noise run by instance path.

The densities come from the noise1 plot (ngspice's summary per frequency point),
written as a binary raw file. The integrated per-device totals in noise2 are not
used, because ngspice 45 files its OSDI devices' totals against the wrong names.
Each group is integrated from 20 Hz to 20 kHz the way ngspice integrates,
with a power law between frequency points.

Usage: python3 -m samos.noise DENSITY.raw NETLIST [NETLIST ...]
"""

import re
import sys

import numpy as np

BAND = (20.0, 20e3)
CHARGE_AMP = "xsamos.xamp"
CHARGE_AMP_CELL = "samos_charge_amp"
PAIR_GATES = {"sum", "vcm"}
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")

# Figure, instance path; the pair and the rest of the charge amplifier are split
# by the gate nets of its transistors.
GROUPS = [
    ("vn_pair_uv",             CHARGE_AMP),
    ("vn_charge_amp_rest_uv",  CHARGE_AMP),
    ("vn_filter_resistors_uv", "xsamos.xfilter.xnetwork"),
    ("vn_filter_amp_uv",       "xsamos.xfilter.xamp"),
    ("vn_bias_uv",             "xsamos.xbias"),
    ("vn_reset_uv",            "xsamos.xreset"),
]
OTHER = "vn_other_uv"


class BreakdownError(Exception):
    """The inputs cannot give the breakdown."""


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------
def read_raw(path):
    """Names and a points-by-variables array from an ngspice binary raw file."""
    with open(path, "rb") as stream:
        data = stream.read()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise BreakdownError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").split("\n")
    count = points = None
    complex_values = False
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Flags:"):
            complex_values = "complex" in line
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise BreakdownError(f"{path} gives no variable count")
            names = [row.split("\t")[2] for row in lines[number + 1:number + 1 + count]]
    if not names or points is None:
        raise BreakdownError(f"{path} has no variables or no point count")
    width = 2 if complex_values else 1
    values = np.frombuffer(body, dtype="<f8")
    if values.size < count * points * width:
        raise BreakdownError(f"{path} holds {values.size} values, fewer than {count * points * width}")
    values = values[:count * points * width].reshape(points, count * width)
    return names, values[:, ::width]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_subcircuits(paths):
    """Subcircuit name -> (ports, [(instance, nodes, model)]), names in lower case."""
    cells = {}
    current = None
    for path in paths:
        with open(path) as stream:
            text = stream.read().lower()
        text = re.sub(r"\n\+", " ", text)
        for line in text.split("\n"):
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                cells[current][1].append((words[0], plain[:-1], plain[-1]))
    return cells


def gate_paths(cells, cell, gates, prefix=""):
    """Instance paths of the transistors in cell whose gate is one of the given nets."""
    if cell not in cells:
        raise BreakdownError(f"subcircuit {cell} is not in the netlist")
    found = []
    for instance, nodes, model in cells[cell][1]:
        path = f"{prefix}{instance}"
        if MOS.search(model) and len(nodes) == 4 and nodes[1] in gates:
            found.append(path)
        elif model in cells:
            ports = cells[model][0]
            inner = {port for port, node in zip(ports, nodes) if node in gates}
            if inner:
                found += gate_paths(cells, model, inner, path + ".")
    return found


# ------------------------------------------------------------------------------
# Grouping and integration
# ------------------------------------------------------------------------------
def device_columns(names):
    """Column of each device's total density, keyed by the device's instance path.

    A device's total is the vector onoise_NAME that has source vectors
    onoise_NAME_SOURCE beside it. NAME begins with the device letter, which is
    dropped from the path.
    """
    totals = {}
    ordered = sorted(set(names))
    for position, name in enumerate(ordered):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        following = ordered[position + 1] if position + 1 < len(ordered) else ""
        if not following.startswith(name + "_"):
            continue
        path = name[len("onoise_"):]
        if "." in path:
            path = path.split(".", 1)[1]
        totals[path] = names.index(name)
    return totals


def integrate(frequency, density):
    """Integral of a power density over frequency, a power law between points."""
    total = 0.0
    for low, high, first, second in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if first <= 0 or second <= 0:
            total += 0.5 * (first + second) * (high - low)
            continue
        exponent = np.log(second / first) / np.log(high / low)
        if abs(exponent + 1) < 1e-9:
            total += first * low * np.log(high / low)
        else:
            total += first * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return total


def inside(path, prefix):
    return path == prefix or path.startswith(prefix + ".")


def breakdown(names, values, cells):
    """Figures in uV, the integrated total, per-device figures and the errors."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BreakdownError("the raw file holds no noise spectrum")
    frequency = values[:, names.index("frequency")]
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise BreakdownError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the audio band")
    devices = device_columns(names)
    if not devices:
        raise BreakdownError("the raw file holds no per-device densities (ptspersum missing)")

    pair = {f"{CHARGE_AMP}.{path}" for path in gate_paths(cells, CHARGE_AMP_CELL, PAIR_GATES)}
    members = {figure: [] for figure, _ in GROUPS}
    members[OTHER] = []
    for path in devices:
        owner = next((p for p in pair if inside(path, p)), None)
        if owner:
            members["vn_pair_uv"].append(path)
            continue
        figure = next((figure for figure, prefix in GROUPS[1:] if inside(path, prefix)), OTHER)
        members[figure].append(path)

    power = {path: integrate(frequency, values[:, column] ** 2) for path, column in devices.items()}
    figures, errors = {}, []
    for figure, paths in members.items():
        if not paths and figure != OTHER:
            errors.append(f"no device found for {figure} under {dict(GROUPS)[figure]}")
            continue
        figures[figure] = 1e6 * np.sqrt(sum(power[path] for path in paths))
    total = 1e6 * np.sqrt(integrate(frequency, values[:, names.index("onoise_spectrum")] ** 2))
    return figures, total, power, errors


def main(arguments):
    if len(arguments) < 2:
        print("Error: usage: python3 -m samos.noise DENSITY.raw NETLIST [NETLIST ...]")
        return 1
    try:
        names, values = read_raw(arguments[0])
        figures, total, power, errors = breakdown(names, values, read_subcircuits(arguments[1:]))
    except (OSError, BreakdownError, ValueError, IndexError) as error:
        print(f"Error: {error}")
        for figure, _ in GROUPS:
            print(f"{figure} = failed")
        return 1

    for message in errors:
        print(f"Error: {message}")
    for figure, _ in GROUPS + [(OTHER, "")]:
        print(f"{figure} = {figures[figure]:.4g}" if figure in figures else f"{figure} = failed")
    grouped = np.sqrt(sum(value ** 2 for value in figures.values()))
    print(f"vn_grouped_uv = {grouped:.4g}")
    if not errors and abs(grouped - total) > 1e-3 * total:
        print(f"Error: the groups add up to {grouped:.4g} uV against {total:.4g} uV in all")
        errors.append("sum")

    print("largest devices (uV at OUT):")
    for path, value in sorted(power.items(), key=lambda item: -item[1])[:20]:
        print(f"  {1e6 * np.sqrt(value):8.3f}  {path}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
