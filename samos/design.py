# ------------------------------------------------------------------------------
# design.py  nominal design values of Samos
# ------------------------------------------------------------------------------
"""Nominal values from which the tone bench's design amplitude is computed.

Nothing here is read from a simulation of the whole circuit. The filter values are
the nominal components of samos_filter, and the drive window comes from the phase
generator's designed delays at the typical corner.
"""

import math

from .levels import LSB

CLOCK_HZ = 2.0e6
PERIOD = 1 / CLOCK_HZ

# Drive window: the drivers turn on DRIVE_LEAD after CLK rises and the mid gates
# return the units DRIVE_LAG after CLK falls.
DRIVE_LEAD = 15.2e-9
DRIVE_LAG = 5.6e-9

# Filter: R1 input, R2 feedback, R3 to the op-amp input, C1 to VSS, C2 feedback.
# Each resistor is built from 6.06 kOhm rsil units (R3 is two in parallel) and
# each capacitor from 7.15 pF cap_cmim units. The rest-level resistor and CN sit
# on the virtual ground, so they carry no signal.
RESISTOR_UNIT = 6.06e3
CAPACITOR_UNIT = 7.15e-12
FILTER = {"R1": 2 * RESISTOR_UNIT, "R2": 4 * RESISTOR_UNIT, "R3": RESISTOR_UNIT / 2,
          "C1": 52 * CAPACITOR_UNIT, "C2": 7 * CAPACITOR_UNIT}


def pulse_width():
    return PERIOD / 2 - DRIVE_LEAD + DRIVE_LAG


def filter_response(frequency, values=FILTER):
    """Complex gain of the multiple-feedback section from HELD to OUT."""
    s = 2j * math.pi * frequency
    r1, r2, r3, c1, c2 = (values[name] for name in ("R1", "R2", "R3", "C1", "C2"))
    conductance = 1 / r1 + 1 / r2 + 1 / r3
    return -(1 / r1) / (1 / r2 + s * c2 * r3 * conductance + s * s * c1 * c2 * r3)


def tone_amplitude(frequency, level_dbfs=-1.0):
    """Peak tone amplitude at OUT for a tone of level_dbfs, 0 dBFS being 8 LSB peak.

    HELD carries return-to-zero pulses of the pulse width, so the tone reaches the
    filter scaled by the duty cycle and by the pulse's sinc.
    """
    peak = 8 * 10 ** (level_dbfs / 20) * LSB
    width = pulse_width()
    argument = math.pi * frequency * width
    duty = width / PERIOD * (math.sin(argument) / argument if argument else 1.0)
    return peak * duty * abs(filter_response(frequency))
