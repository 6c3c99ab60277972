# ------------------------------------------------------------------------------
# test_settle.py  settling time from the drive edge
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import PERIOD, VCM, VDD, write_table
from samos.__main__ import main
from samos.levels import LSB


def step_record(codes, tau_of, step=0.5e-9):
    """HELD settles exponentially from VCM after DRV rises 10 ns into each conversion."""
    time = np.arange(0, (len(codes) + 1) * PERIOD, step)
    phase = time % PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(codes) - 1)
    code = np.array(codes)[index]
    clk = np.where((phase > 5e-9) & (phase < 255e-9), VDD, 0.0)
    drv = np.where((phase > 10e-9) & (phase < 250e-9), VDD, 0.0)
    tau = np.array([tau_of(c) for c in code])
    since = np.clip(phase - 10e-9, 0, None)
    drive = (phase > 10e-9) & (phase < 255e-9)
    held = np.where(drive, VCM - code * LSB * (1 - np.exp(-since / tau)), VCM)
    columns = {"time": time, "clk": clk, "held": held, "drv": drv, "vcm": np.full_like(time, VCM),
               "odd": np.where(index % 2, VDD, 0.0)}
    for bit in range(4):
        columns[f"applied{bit}"] = np.where((code % 16 >> bit) & 1, VDD, 0.0)
    return columns


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("slow_code", [7, -8])
def test_worst_direction_is_taken(tmp_path, capsys, slow_code):
    taus = {slow_code: 20e-9}
    write_table(tmp_path / "settle.txt", step_record([0, 0, 0, 7, 0, -8, 0, 0], lambda c: taus.get(c, 10e-9)))
    assert main(["settle", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    slow = 20e-9 * np.log(abs(slow_code) * LSB / 0.5e-3) * 1e9
    assert found["settle_ns"] == pytest.approx(slow, abs=1.0)
    fast_code = -8 if slow_code == 7 else 7
    fast = 10e-9 * np.log(abs(fast_code) * LSB / 0.5e-3) * 1e9
    assert found["settle_up_ns" if fast_code == 7 else "settle_down_ns"] == pytest.approx(fast, abs=1.0)


def test_missing_step_fails(tmp_path, capsys):
    write_table(tmp_path / "settle.txt", step_record([0, 0, 0, 7, 0, 7, 0, 0], lambda c: 10e-9))
    assert main(["settle", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "no conversion of code -8" in capsys.readouterr().out
