# ------------------------------------------------------------------------------
# __main__.py  command line of the Samos measurements
# ------------------------------------------------------------------------------
"""python3 -m samos tone|levels|inl|settle|sqnr ...: print figures as 'name = value'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import areas, design, levels, model, spectrum, waveform

TONE_PERIOD = 128
SETTLING = 16
BAND = 20e3


def tone(arguments):
    table = waveform.read(Path(arguments.folder) / "tone.txt", ["clk", "out"])
    rises = waveform.crossings(table["time"], table["clk"], arguments.vdd / 2)
    if len(rises) < SETTLING + 1:
        raise spectrum.SpectrumError(f"only {len(rises)} clock periods, {SETTLING} are needed to settle")
    start = rises[SETTLING]
    stop = start + TONE_PERIOD * design.PERIOD
    if table["time"][-1] < stop:
        raise spectrum.SpectrumError(f"the record ends at {table['time'][-1]:g} s, before its tone period ends at {stop:g} s")
    frequency = design.CLOCK_HZ / TONE_PERIOD
    measured = spectrum.tone_amplitude(table["time"], table["out"], frequency, start, stop)
    expected = design.tone_amplitude(frequency)
    print(f"amplitude_mv = {measured * 1e3:.6g}")
    print(f"design_mv = {expected * 1e3:.6g}")
    print(f"amplitude_error_db = {spectrum.error_db(measured, expected):.6g}")


def held_levels(arguments):
    names = ["clk", "held", "vcm", "odd"] + [f"applied{bit}" for bit in range(4)]
    table = waveform.read(Path(arguments.folder) / "levels.txt", names)
    found = levels.by_code(levels.conversions(table, arguments.vdd))
    for odd in (False, True):
        word = "odd" if odd else "even"
        print(f"inl_{word}_lsb = {levels.inl_lsb({code: found[(code, odd)].level for code in levels.CODES}):.6g}")
    zero = np.mean([found[(0, odd)].level for odd in (False, True)])
    worst_inl = max(levels.inl_lsb({code: found[(code, odd)].level for code in levels.CODES}) for odd in (False, True))
    worst_level = max(levels.level_error_lsb({code: found[(code, odd)].level for code in levels.CODES}, zero) for odd in (False, True))
    print(f"inl_lsb = {worst_inl:.6g}")
    print(f"level_error_lsb = {worst_level:.6g}")
    areas = {key: value.area for key, value in found.items()}
    print(f"area_deviation_fs = {levels.area_deviation_fs(areas):.6g}")
    if arguments.codes:
        predicted = levels.area_sequence(read_codes(arguments.codes), areas)
        harmonics = spectrum.harmonics_dbc(predicted, arguments.cycles)
        print(f"area_hd2_dbc = {harmonics[2]:.6g}")
        print(f"area_hd3_dbc = {harmonics[3]:.6g}")
        print(f"area_hd_dbc = {max(harmonics.values()):.6g}")
        print(f"area_sndr_db = {spectrum.inband_ratio_db(predicted, arguments.cycles, BAND / design.CLOCK_HZ):.6g}")


def inl(arguments):
    """The INL and the area split. A record or a netlist that cannot be read
    fails the whole command; a circuit whose plates do not move as the split
    expects (a planted fault, say) keeps its INL, and the area figures are left
    out, so that their rows are not measured, with the cause on stderr."""
    folder = Path(arguments.folder)
    table = areas.read(folder)
    capacitances = areas.capacitances(folder)
    print(f"inl_lsb = {levels.inl_lsb(levels.each_code(levels.conversions(table, arguments.vdd))):.6g}")
    try:
        found = areas.figures(areas.split(table, arguments.vdd, capacitances))
    except areas.AreasError as error:
        print(f"no area split, so the area figures are left out: {error}", file=sys.stderr)
        return
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def settle(arguments):
    names = ["clk", "held", "drv", "vcm", "vrefm", "odd"] + [f"applied{bit}" for bit in range(4)] + areas.PLATES
    table = waveform.read(Path(arguments.folder) / "settle.txt", names)
    worst = levels.settling(table, arguments.vdd)
    print(f"settle_up_ns = {worst[7] * 1e9:.6g}")
    print(f"settle_down_ns = {worst[-8] * 1e9:.6g}")
    print(f"settle_ns = {max(worst.values()) * 1e9:.6g}")
    code0, plate = levels.residues(table, arguments.vdd, areas.PLATES)
    print(f"residue_code0_mv = {code0 * 1e3:.6g}")
    print(f"residue_plate_mv = {plate * 1e3:.6g}")


def read_codes(name):
    path = Path(name)
    if not path.is_file():
        raise spectrum.SpectrumError(f"{path}: no such file")
    try:
        codes = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise spectrum.SpectrumError(f"{path}: {error}") from None
    if codes.ndim != 1 or np.any(codes != np.round(codes)) or np.any((codes < -8) | (codes > 7)):
        raise spectrum.SpectrumError(f"{path}: every line must hold one code from -8 to +7")
    return codes.astype(int)


def sqnr(arguments):
    codes = read_codes(arguments.codes)
    print(f"sqnr_db = {spectrum.inband_ratio_db(codes, arguments.cycles, BAND / design.CLOCK_HZ):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samos")
    commands = parser.add_subparsers(dest="command", required=True)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name, function in (("tone", tone), ("levels", held_levels), ("inl", inl), ("settle", settle)):
        command = commands.add_parser(name)
        command.add_argument("folder")
        command.add_argument("--vdd", type=float, default=supply)
        command.set_defaults(function=function)
    commands.choices["levels"].add_argument("--codes", help="modulator codes whose pulse areas give the predicted harmonics")
    commands.choices["levels"].add_argument("--cycles", type=int, default=33)
    command = commands.add_parser("sqnr")
    command.add_argument("codes")
    command.add_argument("--cycles", type=int, default=33)
    command.set_defaults(function=sqnr)
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (waveform.WaveformError, spectrum.SpectrumError, levels.LevelsError, areas.AreasError,
            model.ModelError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
