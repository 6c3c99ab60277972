# ------------------------------------------------------------------------------
# areas.py  pulse-area split by charge on the summing node
# ------------------------------------------------------------------------------
"""The area of HELD - VCM while the reset is open, split into its charge terms.

With the reset open the charge on SUM is conserved, so HELD follows each bottom
plate through Cu/CF and SUM through (Csum + CF)/CF. What these leave is charge
that SUM does not hold linearly, mostly the input pair's gate.
"""

import dataclasses
from pathlib import Path

import numpy as np

from . import levels, model, waveform

PLATES = [f"bp_{side}{unit}" for side in "ab" for unit in range(16)]
LEVELS = ["clk", "held", "vcm", "odd"] + [f"applied{bit}" for bit in range(4)] + ["ph_zero"]
SPLIT = ["sum", "vrefm", "gate"] + PLATES

UP_STEP = model.VREFP - model.VREFM
DOWN_STEP = model.VREFM - model.VREFN

# A plate is driven once it leaves VREFM by a quarter of its reference step.
# Its float ends when it has moved a tenth of the way.
DRIVEN = 0.25
FLOAT_END = 0.10

# SUM's level once the reset has let go: its gate's edge injects charge while
# PH_ZERO crosses mid-supply, and the mid gates, the next edge, follow 3 ns later.
QUIET = 2e-9


class AreasError(Exception):
    """The record or the netlist cannot give the split."""


@dataclasses.dataclass
class Split:
    """One conversion's area terms in V s, and the areas of its driven plates."""
    code: int
    odd: bool
    total: float
    driven: float
    idle: float
    summing: float
    gate: float
    up: list
    down: list
    floating: float

    @property
    def rest(self):
        return self.total - self.driven - self.idle - self.summing


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read(folder):
    """The level record and the plate record of one run, on one time axis."""
    folder = Path(folder)
    table = waveform.read(folder / "levels.txt", LEVELS)
    plates = waveform.read(folder / "plates.txt", SPLIT)
    if not np.array_equal(table["time"], plates["time"]):
        raise AreasError(f"{folder}: levels.txt and plates.txt have different time points")
    table.update(plates)
    return table


def capacitances(folder):
    """The array's capacitances at the run's corner, from its own deck and netlist.

    The lines of the run's deck ahead of its netlist are the corner's models and
    options, so the MIM capacitors are simulated with them.
    """
    folder = Path(folder).resolve()
    deck, netlist = folder / "run.sp", folder / "cells.spice"
    for path in (deck, netlist):
        if not path.is_file():
            raise AreasError(f"{path}: no such file")
    lines = deck.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".include", "cells.spice"]]
    if not ends:
        raise AreasError(f"{deck}: no line includes cells.spice")
    header = folder / "corner.spice"
    header.write_text("\n".join(lines[:ends[0]]) + "\n")
    return model.array_capacitances({"header": header, "netlist": netlist, "folder": folder})


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def float_area(time, offset, start, stop, level):
    """Integral of a plate's offset from VREFM from start until it first passes level.

    level carries the sign of the plate's way.
    """
    way = np.sign(level)
    if way * waveform.value_at(time, offset, start) >= abs(level):
        raise AreasError(f"a plate is already {abs(level) * 1e3:.0f} mV from VREFM when CLK rises at {start:g} s")
    passed = waveform.crossings(time, way * offset, abs(level), rising=True)
    passed = passed[(passed > start) & (passed < stop)]
    if not len(passed):
        raise AreasError(f"a driven plate never passes {abs(level) * 1e3:.0f} mV after {start:g} s")
    return waveform.integral(time, offset, start, passed[0])


def split(table, vdd, capacitances):
    """{code: Split} of a record that applies every code once.

    Each conversion is integrated from the reset's opening to its closing, and
    the driven units are the plates that leave VREFM, not the code's bits.
    """
    time, threshold = table["time"], vdd / 2
    found = levels.conversions(table, vdd)
    rises = waveform.crossings(time, table["clk"], threshold, rising=True)
    stops = {conversion.start: stop for conversion, stop in zip(found, rises[1:])}
    opens = waveform.crossings(time, table["ph_zero"], threshold, rising=False)
    closes = waveform.crossings(time, table["ph_zero"], threshold, rising=True)

    units = np.concatenate([capacitances["unit_a"], capacitances["unit_b"]])
    feedback = capacitances["feedback"]
    linear = units.sum() + capacitances["parasitic"] + feedback

    splits = {}
    for code, conversion in levels.once_each(found).items():
        start, stop = conversion.start, stops[conversion.start]
        opening = opens[(opens > start) & (opens < stop)]
        closing = closes[(closes > start) & (closes < stop)]
        if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
            raise AreasError(f"the conversion from {start:g} s has {len(opening)} reset openings "
                             f"and {len(closing)} closings, or closes the reset before opening it")
        window = (opening[0], closing[0])
        inside = (time >= window[0]) & (time <= window[1])

        # SUM on the linear capacitance
        gate = abs(float(waveform.value_at(time, table["gate"], window[0])))
        rest_level = waveform.value_at(time, table["sum"], window[0] + QUIET)
        summing = (linear + gate) / feedback * waveform.integral(time, table["sum"] - rest_level, *window)

        # bottom plates
        driven = idle = floating = 0.0
        up, down = [], []
        for index, name in enumerate(PLATES):
            offset = table[name] - table["vrefm"]
            area = waveform.integral(time, offset, *window)
            share = units[index] / feedback
            peak = offset[inside][np.argmax(np.abs(offset[inside]))]
            way, step = (1, UP_STEP) if peak > 0 else (-1, DOWN_STEP)
            if abs(peak) <= DRIVEN * step:
                idle -= share * area
                continue
            driven -= share * area
            (up if way > 0 else down).append(way * area)
            floating = max(floating, abs(float_area(time, offset, start, window[1], way * FLOAT_END * step)))

        total = waveform.integral(time, table["held"] - table["vcm"], *window)
        splits[code] = Split(code, conversion.odd, total, driven, idle, summing, gate, up, down, floating)
    return splits


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(splits):
    """{name: value} of the area-budget figures, in V ns, mV ns, % and FS."""
    up = [area for found in splits.values() for area in found.up]
    down = [area for found in splits.values() for area in found.down]
    if not up or not down:
        raise AreasError(f"the record drives {len(up)} up and {len(down)} down units; both are needed")
    area_up, area_down = float(np.mean(up)), float(np.mean(down))

    def term(value):
        return {(found.code, found.odd): value(found) for found in splits.values()}

    total = term(lambda found: found.total)
    rest = term(lambda found: found.rest)
    return {
        "area_up_vns": area_up * 1e9,
        "area_down_vns": area_down * 1e9,
        "area_updown_pct": 100 * abs(area_up - area_down) / ((area_up + area_down) / 2),
        "float_mvns": max(found.floating for found in splits.values()) * 1e12,
        "area_even_fs": levels.area_deviation_fs(term(lambda found: found.driven + found.idle + found.rest), total),
        "area_sum_fs": levels.area_deviation_fs(term(lambda found: found.summing), total),
        "area_driven_fs": levels.area_deviation_fs(term(lambda found: found.driven), total),
        "area_idle_fs": levels.area_deviation_fs(term(lambda found: found.idle), total),
        "area_rest_fs": levels.area_deviation_fs(rest, total),
        "area_rest_slope_pct": 100 * abs(levels.area_line(rest)[2][0] / levels.area_line(total)[2][0]),
        "pair_gate_pf": float(np.mean([found.gate for found in splits.values()])) * 1e12,
    }
