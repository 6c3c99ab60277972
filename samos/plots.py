# ------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
"""python3 -m samos.plots RUN_FOLDER OUTPUT_FOLDER [RUN]: draw the datasheet's PNG plots.

RUN_FOLDER is a sign-off run's spec folder (build/signoff/samos/spec) and RUN names
that run on every plot, beside the view that was simulated. A plot whose input is
missing is reported as such, the others are still drawn, and the exit status is 1.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import design, levels, noise, spectrum, waveform  # noqa: E402

CORNERS       = ("typ", "slow_hot", "slow_cold", "fast_cold")
LEVEL_NAMES   = ["clk", "held", "vcm", "odd"] + [f"applied{bit}" for bit in range(4)]
VDD           = 1.2
TONE_PERIOD   = 128
MODEL_CORNER  = "slow_hot"
MODEL_CYCLES  = 33
MODEL_LENGTH  = 65536
SIZE          = (6, 3)
DPI           = 90


class MissingInput(Exception):
    """A plot's input file is not in the run folder."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def need(path):
    if not path.is_file():
        raise MissingInput(path)
    return path


def corner_files(run, bench, name):
    """{corner: file} over every corner folder of the bench that holds the file."""
    def order(path):
        corner = path.parent.name
        return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)

    paths = sorted(run.glob(f"{bench}/*/{name}"), key=order)
    if not paths:
        raise MissingInput(run / bench / "*" / name)
    return {path.parent.name: path for path in paths}


def view(path):
    """The view of the array that the bench beside path simulated."""
    cells = path.parent / "cells.spice"
    if not cells.is_file():
        return "view not recorded"
    with open(cells) as stream:
        head = stream.read(400)
    return "extracted array" if "extracted by the project" in head else "schematic"


def conversions(path):
    return levels.conversions(waveform.read(path, LEVEL_NAMES), VDD)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def inl_per_code(held):
    """Endpoint-fit INL of {code: level} per code, in LSB of the fitted line.

    The step keeps its sign, so INL is positive where a level lies beyond the line
    in the direction of rising code, although HELD falls as the code rises.
    """
    step = (held[7] - held[-8]) / 15
    return np.array([(held[code] - held[-8] - (code + 8) * step) / step for code in levels.CODES])


def area_residuals_fs(areas):
    """Deviation of {(code, odd): area} from its least-squares line per key, over full scale.

    The fit is that of levels.area_deviation_fs, whose figure is the largest magnitude here.
    """
    codes = np.array([code for code, _ in areas], dtype=float)
    values = np.array(list(areas.values()))
    slope, offset = np.polyfit(codes, values, 1)
    return dict(zip(areas, (values - offset - slope * codes) / (16 * slope)))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def figure(title, label, seen):
    drawing, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    drawing.text(0.99, 0.01, f"{label}, {seen}", ha="right", va="bottom", fontsize=6, color="0.4")
    return drawing, axis


def save(drawing, axis, output, xlabel, ylabel):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=6)
    drawing.tight_layout(rect=(0, 0.03, 1, 1))
    drawing.savefig(output)
    plt.close(drawing)


def inl(run, output, label):
    files = corner_files(run, "inl", "levels.txt")
    found = {corner: levels.each_code(conversions(path)) for corner, path in files.items()}
    drawing, axis = figure("static INL per code at HELD, endpoint fit", label, view(next(iter(files.values()))))
    samples = [corner for corner in found if "_sample_" in corner]
    for corner, held in found.items():
        if corner in samples:
            axis.plot(levels.CODES, inl_per_code(held), color="0.75", linewidth=0.6, zorder=1)
        else:
            axis.plot(levels.CODES, inl_per_code(held), marker="o", markersize=3, linewidth=1,
                      label=f"{corner}, worst {levels.inl_lsb(held):.2g} LSB")
    if samples:
        worst = max(levels.inl_lsb(found[corner]) for corner in samples)
        axis.plot([], [], color="0.75", label=f"{len(samples)} mismatch samples, worst {worst:.2g} LSB")
    save(drawing, axis, output, "code", "INL (LSB)")


def pulse_area(run, output, label):
    files = corner_files(run, "full", "levels.txt")
    drawing, axis = figure("HELD - VCM pulse area from its straight line (solid even, dashed odd)",
                           label, view(next(iter(files.values()))))
    for corner, path in files.items():
        areas = {key: conversion.area for key, conversion in levels.by_code(conversions(path)).items()}
        residual = area_residuals_fs(areas)
        even, = axis.plot(levels.CODES, [residual[(code, False)] for code in levels.CODES], marker="o", markersize=3,
                          linewidth=1, label=f"{corner}, worst {levels.area_deviation_fs(areas):.2g} FS")
        axis.plot(levels.CODES, [residual[(code, True)] for code in levels.CODES], marker="x", markersize=3,
                  linewidth=1, linestyle="--", color=even.get_color())
    axis.ticklabel_format(axis="y", style="sci", scilimits=(-2, 2))
    axis.yaxis.get_offset_text().set_fontsize(7)
    save(drawing, axis, output, "code", "area residual (FS)")


def model_spectrum(run, output, label):
    path = run / "model" / MODEL_CORNER / "model_output.txt"
    if not path.is_file():
        path = next(iter(corner_files(run, "model", "model_output.txt").values()))
    samples = np.loadtxt(path, comments="#", ndmin=1)
    if len(samples) != MODEL_LENGTH:
        raise spectrum.SpectrumError(f"{path}: {len(samples)} samples, not {MODEL_LENGTH}")

    sndr = spectrum.inband_ratio_db(samples, MODEL_CYCLES, noise.BAND[1] / design.CLOCK_HZ)
    magnitude = np.abs(np.fft.rfft(samples))
    relative = 20 * np.log10(np.maximum(magnitude, np.finfo(float).tiny) / magnitude[MODEL_CYCLES])
    frequency = np.arange(len(magnitude)) * design.CLOCK_HZ / len(samples)

    title = f"model output spectrum, {path.parent.name}, SNDR {sndr:.1f} dB in 20 Hz to 20 kHz"
    drawing, axis = figure(title, label, "model")
    axis.semilogx(frequency[1:], relative[1:], linewidth=0.4)
    axis.axvline(noise.BAND[1], color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_ylim(max(relative[1:].min(), -200) - 5, 5)
    save(drawing, axis, output, "frequency (Hz)", "dB relative to the tone")


def noise_density(run, output, label):
    files = corner_files(run, "noise", "noise_density.raw")
    drawing, axis = figure("noise density at OUT", label, view(next(iter(files.values()))))
    for corner, path in files.items():
        names, values = noise.read_raw(path)
        if "onoise_spectrum" not in names:
            raise noise.BreakdownError(f"{path} holds no output noise spectrum")
        frequency = values[:, names.index("frequency")]
        density = values[:, names.index("onoise_spectrum")]
        total = 1e6 * np.sqrt(noise.integrate(frequency, density ** 2))
        axis.loglog(frequency, density, linewidth=1, label=f"{corner}, {total:.3g} uV in band")
    axis.axvspan(*noise.BAND, color="tab:green", alpha=0.08)
    axis.set_xlim(noise.BAND[0] / 2, noise.BAND[1] * 2)
    save(drawing, axis, output, "frequency (Hz)", "V/sqrt(Hz)")


def tone(run, output, label):
    path = need(run / "tone" / "typ" / "tone.txt")
    table = waveform.read(path, ["clk", "out"])
    drawing, axis = figure(f"-1 dBFS tone at fs/{TONE_PERIOD} at OUT, typ", label, view(path))
    axis.plot(table["time"] * 1e6, table["out"], linewidth=0.8)
    save(drawing, axis, output, "time (us)", "OUT (V)")


PLOTS = [
    ("inl_corners.png",     inl),
    ("pulse_area.png",      pulse_area),
    ("model_spectrum.png",  model_spectrum),
    ("noise_density.png",   noise_density),
    ("tone_typ.png",        tone),
]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m samos.plots RUN_FOLDER OUTPUT_FOLDER [RUN]")
        return 2
    run, output = Path(argv[0]), Path(argv[1])
    label = argv[2] if len(argv) > 2 and argv[2] else "sign-off run"
    output.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, draw in PLOTS:
        try:
            draw(run, output / name, label)
        except MissingInput as error:
            print(f"missing: {name} ({error})")
            status = 1
        except (levels.LevelsError, waveform.WaveformError, spectrum.SpectrumError, noise.BreakdownError,
                ValueError) as error:
            plt.close("all")
            print(f"error: {name}: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
