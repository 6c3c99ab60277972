# ------------------------------------------------------------------------------
# waveform.py  reader for ngspice wrdata tables
# ------------------------------------------------------------------------------
"""Tables written by ngspice with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """The table is missing, garbled or lacks a signal that a figure needs."""


def read(path, names):
    """{name: array} for the time column and each named signal, checked for form."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    header = [word.lower() for word in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if missing := [name for name in wanted if name not in header]:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)

    table = np.array(rows)
    time = table[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in wanted}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in the given direction, by linear interpolation."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    first, second = signal[edges], signal[edges + 1]
    return time[edges] + (level - first) / (second - first) * (time[edges + 1] - time[edges])


def value_at(time, signal, when):
    """Signal at the given times, by linear interpolation."""
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise WaveformError("a sample time lies outside the table")
    return np.interp(when, time, signal)


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the table")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points))
