# ------------------------------------------------------------------------------
# test_modulator.py  the bench modulator on the cases in tests/cases
# ------------------------------------------------------------------------------
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from samos.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["bench/hdl/samos_tone.sv", "bench/hdl/samos_modulator.sv", "bench/hdl/samos_modulator_tb.sv"]
CASES = sorted((ROOT / "tests/cases").glob("modulator_*.toml"))


@pytest.fixture(scope="module")
def modulator(tmp_path_factory):
    image = tmp_path_factory.mktemp("modulator") / "modulator.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / name) for name in SOURCES)], check=True)
    return image


def run(image, folder, plusargs):
    codes = folder / "codes.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+codes={codes}", *plusargs], capture_output=True, text=True, check=True)
    overloads = re.search(r"^overloads = (\d+)$", done.stdout, re.M)
    assert overloads, done.stdout
    return int(overloads[1]), codes


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(modulator, tmp_path, case):
    settings = tomllib.loads(case.read_text())
    overloads, _ = run(modulator, tmp_path, settings["plusargs"])
    assert overloads >= settings["least_overloads"]


def test_centred_tone_is_counted_and_measured(modulator, tmp_path, capsys):
    overloads, codes = run(modulator, tmp_path, ["+centre=-0.5"])
    assert main(["sqnr", str(codes)]) == 0
    sqnr = float(capsys.readouterr().out.split(" = ")[1])
    assert sqnr > 90
    assert overloads < 0.05 * 65536


def test_sqnr_refuses_codes_out_of_range(tmp_path, capsys):
    (tmp_path / "codes.txt").write_text("\n".join(["9"] + ["0"] * 100))
    assert main(["sqnr", str(tmp_path / "codes.txt")]) == 1
    assert "from -8 to +7" in capsys.readouterr().out
