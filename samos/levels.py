# ------------------------------------------------------------------------------
# levels.py  held levels, pulse areas and linearity per conversion
# ------------------------------------------------------------------------------
"""Per-conversion figures of the held charge-amplifier output.

A conversion runs from one rising CLK to the next. Its code and parity are read
from the bench's copy of the encoder's input (bits applied3 to applied0 and odd),
which holds through the drive phase of the conversion that it encodes.
"""

import dataclasses

import numpy as np

from . import waveform

LSB = 0.5 / 16
CODES = range(-8, 8)


class LevelsError(Exception):
    """The record lacks a code, or holds one that a figure cannot use."""


@dataclasses.dataclass
class Conversion:
    start: float
    code: int
    odd: bool
    level: float
    area: float


def conversions(table, vdd, settle_before_fall=5e-9):
    """Every whole conversion in the table, with its held level and pulse area.

    The level is HELD just before CLK falls, at the end of the drive. The area is the
    integral of HELD - VCM over the whole period, which is what the filter sees.
    """
    time, threshold = table["time"], vdd / 2
    rises = waveform.crossings(time, table["clk"], threshold, rising=True)
    falls = waveform.crossings(time, table["clk"], threshold, rising=False)
    found = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            raise LevelsError(f"the period from {start:g} s has {len(fall)} falling CLK edges")
        middle = (start + fall[0]) / 2
        bits = [waveform.value_at(time, table[f"applied{bit}"], middle) > threshold for bit in range(4)]
        code = sum(bit << index for index, bit in enumerate(bits))
        code -= 16 * (code >= 8)
        odd = bool(waveform.value_at(time, table["odd"], middle) > threshold)
        level = float(waveform.value_at(time, table["held"], fall[0] - settle_before_fall))
        area = waveform.integral(time, table["held"] - table["vcm"], start, stop)
        found.append(Conversion(start, code, odd, level, area))
    return found


def by_code(found, skip=2):
    """{(code, odd): conversion}, the last of each, leaving out the first conversions."""
    table = {}
    for conversion in found[skip:]:
        table[(conversion.code, conversion.odd)] = conversion
    if missing := [(code, odd) for code in CODES for odd in (False, True) if (code, odd) not in table]:
        raise LevelsError(f"the record has no conversion of code {missing[0][0]} with odd = {missing[0][1]}")
    return table


def once_each(found, skip=2):
    """{code: conversion} of a record that applies every code once, in rising order.

    Zeros also lead and trail the ramp, so code 0 is the conversion that follows code -1.
    """
    table = {}
    previous = None
    for conversion in found[skip:]:
        if conversion.code != 0 or previous == -1:
            if conversion.code in table:
                raise LevelsError(f"code {conversion.code} appears twice in the record")
            table[conversion.code] = conversion
        previous = conversion.code
    if missing := [code for code in CODES if code not in table]:
        raise LevelsError(f"the record has no conversion of code {missing[0]}")
    return table


def each_code(found, skip=2):
    """{code: level} of a record that applies every code once."""
    return {code: conversion.level for code, conversion in once_each(found, skip).items()}


def inl_lsb(levels):
    """Largest endpoint-fit INL of {code: level}, in LSB of the fitted line."""
    step = (levels[7] - levels[-8]) / 15
    if step == 0:
        raise LevelsError("the levels of codes -8 and +7 are equal")
    return max(abs(levels[code] - levels[-8] - (code + 8) * step) / abs(step) for code in CODES)


def level_error_lsb(levels, zero):
    """Largest distance of {code: level} from VCM-relative ideal levels, in nominal LSB.

    The ideal level of code k is the code-0 level minus k LSB, since offset is not bound.
    """
    return max(abs(levels[code] - zero + code * LSB) / LSB for code in CODES)


def area_line(areas):
    """Codes, areas and the least-squares (slope, offset) of {(code, odd): area}."""
    codes = np.array([code for code, _ in areas], dtype=float)
    values = np.array(list(areas.values()), dtype=float)
    if len(set(codes)) < 2:
        raise LevelsError("a line needs the areas of two codes or more")
    return codes, values, np.polyfit(codes, values, 1)


def area_deviation_fs(areas, reference=None):
    """Largest deviation of {(code, odd): area} from its least-squares line, over full scale.

    Full scale is the fitted area of 16 LSB, the whole code range, of reference,
    which defaults to areas itself.
    """
    codes, values, (slope, offset) = area_line(areas)
    scale = slope if reference is None else area_line(reference)[2][0]
    if scale == 0:
        raise LevelsError("the areas do not change with the code")
    return float(np.max(np.abs(values - (offset + slope * codes))) / abs(16 * scale))


def residues(table, vdd, plates, before_rise=2e-9):
    """Residue figures of the step pattern 0, +7, 0, -8, 0, in volts.

    code0: the largest difference between the code-0 level after a +7 and the one
    after the -8 of the same round. plate: the largest distance of any bottom plate
    from VREFM at the end of the zero phase of a +7 or -8 conversion.
    """
    found = conversions(table, vdd)[2:]
    after = {7: [], -8: []}
    plate = []
    for previous, conversion in zip(found[:-1], found[1:]):
        if previous.code not in after:
            continue
        if conversion.code != 0:
            raise LevelsError(f"the conversion from {conversion.start:g} s follows code {previous.code} with code {conversion.code}, not 0")
        after[previous.code].append(conversion.level)
        end = conversion.start - before_rise
        reference = waveform.value_at(table["time"], table["vrefm"], end)
        plate.append(max(abs(waveform.value_at(table["time"], table[name], end) - reference) for name in plates))
    rounds = min(len(after[7]), len(after[-8]))
    if rounds == 0:
        raise LevelsError("the record has no code-0 conversion after both +7 and -8")
    code0 = max(abs(up - down) for up, down in zip(after[7][:rounds], after[-8][:rounds]))
    return float(code0), float(max(plate))


def area_sequence(codes, areas):
    """The pulse area of each conversion of a code stream, parities alternating from even.

    The encoder swaps the sub-arrays on every conversion, so conversion n has odd
    parity when n is odd.
    """
    try:
        return np.array([areas[(int(code), index % 2 == 1)] for index, code in enumerate(codes)])
    except KeyError as error:
        raise LevelsError(f"no area for code {error.args[0][0]} with odd = {error.args[0][1]}") from None


def settling(table, vdd, codes=(7, -8), band=0.5e-3, before_fall=2e-9):
    """{code: longest settling time} from the drive edge until HELD stays within band.

    The final level is HELD just before CLK falls. The drive edge is the rising DRV
    line of the phase generator in that conversion.
    """
    time, threshold = table["time"], vdd / 2
    drive_edges = waveform.crossings(time, table["drv"], threshold, rising=True)
    falls = waveform.crossings(time, table["clk"], threshold, rising=False)
    worst = {}
    for conversion in conversions(table, vdd)[2:]:
        if conversion.code not in codes:
            continue
        fall = falls[falls > conversion.start][0]
        edges = drive_edges[(drive_edges > conversion.start) & (drive_edges < fall)]
        if len(edges) != 1:
            raise LevelsError(f"the conversion from {conversion.start:g} s has {len(edges)} drive edges")
        stop = fall - before_fall
        inside = (time >= edges[0]) & (time <= stop)
        final = waveform.value_at(time, table["held"], stop)
        away = np.flatnonzero(np.abs(table["held"][inside] - final) > band)
        last = time[inside][away[-1]] if len(away) else edges[0]
        worst[conversion.code] = max(worst.get(conversion.code, 0.0), last - edges[0])
    if missing := [code for code in codes if code not in worst]:
        raise LevelsError(f"the record has no conversion of code {missing[0]}")
    return worst
