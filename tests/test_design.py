# ------------------------------------------------------------------------------
# test_design.py  design amplitude of the tone bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table
from samos import design
from samos.__main__ import main


def test_filter_gain_is_minus_two_at_dc():
    assert design.filter_response(0.0) == pytest.approx(-2.0)
    assert abs(design.filter_response(20e3)) < 2.0 * 1.001


def test_design_amplitude_by_hand():
    # 7.13 LSB peak at half duty less the drive window's edges, doubled by the filter
    width = 250e-9 - design.DRIVE_LEAD + design.DRIVE_LAG
    hand = 8 * 10 ** (-1 / 20) * 0.5 / 16 * width / 500e-9 * 2.0
    assert design.tone_amplitude(100.0) == pytest.approx(hand, rel=1e-4)


def tone_record(amplitude, stop_periods=300):
    time = np.arange(0, stop_periods * 500e-9, 2e-9)
    clk = np.where((time % 500e-9) < 250e-9, 1.2, 0.0)
    out = 0.55 + amplitude * np.sin(2 * np.pi * 15.625e3 * time)
    return {"time": time, "clk": clk, "out": out}


@pytest.mark.parametrize("scale, sign", [(1.12, 1), (0.89, -1)])
def test_tone_error_has_the_sign_of_the_amplitude(tmp_path, capsys, scale, sign):
    expected = design.tone_amplitude(15.625e3)
    write_table(tmp_path / "tone.txt", tone_record(scale * expected))
    assert main(["tone", str(tmp_path), "--vdd", "1.2"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["amplitude_error_db"]) == pytest.approx(20 * np.log10(scale), abs=0.01)
    assert np.sign(float(lines["amplitude_error_db"])) == sign


def test_tone_record_without_settling_fails(tmp_path, capsys):
    write_table(tmp_path / "tone.txt", tone_record(0.2, stop_periods=10))
    assert main(["tone", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "16 are needed" in capsys.readouterr().out


def test_tone_record_shorter_than_its_period_fails(tmp_path, capsys):
    write_table(tmp_path / "tone.txt", tone_record(0.2, stop_periods=30))
    assert main(["tone", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "before its tone period ends" in capsys.readouterr().out
