# ------------------------------------------------------------------------------
# test_harmonics.py  harmonics predicted from the pulse areas
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import PERIOD, VDD, every_code, level_record, write_table
from samos import spectrum
from samos.__main__ import main
from samos.levels import LSB

LENGTH = 65536
CYCLES = 33
PEAK = 8 * 10 ** (-1 / 20)
DRIVE = 0.475 * PERIOD


def sine():
    return PEAK * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH) - 0.5


def modulated():
    """Codes of a second-order error-feedback quantizer, like the bench modulator's."""
    codes = np.zeros(LENGTH, dtype=int)
    last = before = 0.0
    for index, value in enumerate(sine()):
        wanted = value - 2 * last + before
        codes[index] = int(np.clip(np.round(wanted), -8, 7))
        before, last = last, codes[index] - wanted
    return codes


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_quadratic_gives_its_second_harmonic():
    bend = 1e-3
    found = spectrum.harmonics_dbc(sine() + bend * sine() ** 2, CYCLES)
    assert found[2] == pytest.approx(20 * np.log10(bend * PEAK / 2), abs=0.05)
    assert found[3] < -200


def test_cubic_gives_its_third_harmonic():
    bend = 1e-4
    found = spectrum.harmonics_dbc(sine() + bend * (sine() + 0.5) ** 3, CYCLES)
    fundamental = 1 + 3 * bend * PEAK ** 2 / 4
    assert found[3] == pytest.approx(20 * np.log10(bend * PEAK ** 2 / 4 / fundamental), abs=0.05)


def test_harmonic_beyond_nyquist_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics_dbc(np.sin(2 * np.pi * 30 * np.arange(128) / 128), 30)


@pytest.mark.parametrize("square, cube", [(3e-3, 1e-5), (1e-4, 2e-4)])
def test_areas_predict_the_larger_harmonic(tmp_path, capsys, ideal_level, square, cube):
    unit = LSB * DRIVE

    def bend(code):
        return unit * (square * code ** 2 + cube * code ** 3)

    write_table(tmp_path / "levels.txt", level_record(every_code(), ideal_level, bend))
    np.savetxt(tmp_path / "codes.txt", modulated(), fmt="%d")
    assert main(["levels", str(tmp_path), "--vdd", str(VDD), "--codes", str(tmp_path / "codes.txt")]) == 0
    found = figures(capsys)
    # The tone is centred on code -0.5, so the cube adds 3 (-0.5) cube to the square.
    second = 20 * np.log10(abs(square - 1.5 * cube) * PEAK / 2)
    third = 20 * np.log10(cube * PEAK ** 2 / 4)
    assert found["area_hd2_dbc"] == pytest.approx(second, abs=0.5)
    assert found["area_hd3_dbc"] == pytest.approx(third, abs=0.5)
    assert found["area_hd_dbc"] == pytest.approx(max(second, third), abs=0.5)
    assert found["area_sndr_db"] < -max(second, third) + 1


def test_missing_codes_fail(tmp_path, capsys, ideal_level):
    write_table(tmp_path / "levels.txt", level_record(every_code(), ideal_level))
    assert main(["levels", str(tmp_path), "--vdd", str(VDD), "--codes", str(tmp_path / "codes.txt")]) == 1
    assert "no such file" in capsys.readouterr().out


def test_garbled_codes_fail(tmp_path, capsys, ideal_level):
    write_table(tmp_path / "levels.txt", level_record(every_code(), ideal_level))
    (tmp_path / "codes.txt").write_text("0\n3\nseven\n")
    assert main(["levels", str(tmp_path), "--vdd", str(VDD), "--codes", str(tmp_path / "codes.txt")]) == 1
    assert "codes.txt" in capsys.readouterr().out
