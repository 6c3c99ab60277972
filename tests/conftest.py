# ------------------------------------------------------------------------------
# conftest.py  shared builders for the measurement tests
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from samos.levels import LSB

VDD = 1.2
VCM = 0.4
PERIOD = 500e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def level_record(codes, level_of, area_bend=lambda code: 0.0, step=1e-9):
    """A bench-like record: CLK, applied bits, odd and a return-to-zero HELD.

    level_of(code, odd) is the held level during the first half of a conversion.
    area_bend(code) adds a short pulse after the drive whose area (in V s) bends
    the pulse area without touching the held level.
    """
    time = np.arange(0, (len(codes) + 1) * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(codes) - 1)
    clk = np.where((phase > 0.01) & (phase < 0.51), VDD, 0.0)
    code = np.array(codes)[index]
    odd = index % 2 == 1
    drive = (phase > 0.03) & (phase < 0.505)
    levels = np.array([level_of(c, o) for c, o in zip(code, odd)])
    held = np.where(drive, levels, VCM)
    bend = (phase > 0.6) & (phase < 0.6 + 10e-9 / PERIOD)
    held = held + np.where(bend, np.array([area_bend(c) for c in code]) / 10e-9, 0.0)
    columns = {"time": time, "clk": clk, "held": held, "vcm": np.full_like(time, VCM),
               "odd": np.where(odd, VDD, 0.0)}
    for bit in range(4):
        columns[f"applied{bit}"] = np.where((code % 16 >> bit) & 1, VDD, 0.0)
    return columns


def every_code():
    """Two leading zeros, then each code twice, so that both parities hold every code."""
    return [0, 0] + [code for code in range(-8, 8) for _ in range(2)] + [0]


@pytest.fixture
def ideal_level():
    return lambda code, odd: VCM - code * LSB
