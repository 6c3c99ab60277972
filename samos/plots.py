# ------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
"""python3 -m samos.plots RUN_FOLDER OUTPUT_FOLDER: draw the datasheet's PNG plots.

RUN_FOLDER is a sign-off run's spec folder (build/signoff/samos/spec). The plots
are generated files; each names the run and says that it is a schematic figure.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import levels, waveform  # noqa: E402


def tone(run, output, label):
    table = waveform.read(run / "tone" / "typ" / "tone.txt", ["clk", "out"])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=90)
    axis.plot(table["time"] * 1e6, table["out"], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title(f"-1 dBFS tone at fs/128, typ, schematic ({label})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "tone_typ.png")


def held(run, output, label):
    names = ["clk", "held", "vcm", "odd"] + [f"applied{bit}" for bit in range(4)]
    table = waveform.read(run / "inl" / "typ" / "levels.txt", names)
    found = levels.by_code(levels.conversions(table, 1.2))
    figure, axis = plt.subplots(figsize=(6, 3), dpi=90)
    for odd, marker in ((False, "o"), (True, "x")):
        codes = np.array(list(levels.CODES))
        values = [found[(code, odd)].level for code in codes]
        axis.plot(codes, values, marker, label="odd" if odd else "even")
    axis.set_xlabel("code")
    axis.set_ylabel("HELD at end of drive (V)")
    axis.set_title(f"held level per code, typ, schematic ({label})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "held_typ.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run, output = Path(argv[0]), Path(argv[1])
    label = argv[2] if len(argv) > 2 else "sign-off run"
    output.mkdir(parents=True, exist_ok=True)
    tone(run, output, label)
    held(run, output, label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
