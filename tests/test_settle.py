# ------------------------------------------------------------------------------
# test_settle.py  settling time from the drive edge
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import PERIOD, VCM, VDD, write_table
from samos.__main__ import main
from samos.areas import PLATES
from samos.levels import LSB


VREFM = 0.5


def step_record(codes, tau_of, step=0.5e-9, zero_shift=lambda previous: 0.0, plate_shift=lambda code: 0.0):
    """HELD settles exponentially from VCM after DRV rises 10 ns into each conversion.

    zero_shift(previous code) moves the held level of a code-0 conversion, and
    plate_shift(code) leaves bottom plate bp_b5 off VREFM in the zero phase of a
    conversion of that code.
    """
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
    previous = np.array([0] + list(codes))[index]
    shift = np.array([zero_shift(p) for p in previous]) * (code == 0)
    held = held + np.where(drive, shift, 0.0)
    columns = {"time": time, "clk": clk, "held": held, "drv": drv, "vcm": np.full_like(time, VCM),
               "vrefm": np.full_like(time, VREFM), "odd": np.where(index % 2, VDD, 0.0)}
    for plate in PLATES:
        columns[plate] = np.full_like(time, VREFM)
    # the zero phase runs on past the period boundary until CLK rises 5 ns later
    late = np.array(codes)[np.clip(((time - 5e-9) // PERIOD).astype(int), 0, len(codes) - 1)]
    zero = (phase > 260e-9) | (phase < 5e-9)
    columns["bp_b5"] = VREFM + np.where(zero, np.array([plate_shift(c) for c in late]), 0.0)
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


@pytest.mark.parametrize("after_up, after_down", [(0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)])
def test_code0_residue_is_the_difference_after_either_step(tmp_path, capsys, after_up, after_down):
    shifts = {7: after_up, -8: -after_down}
    write_table(tmp_path / "settle.txt", step_record([0, 0, 0, 7, 0, -8, 0, 0], lambda c: 10e-9,
                                                     zero_shift=lambda previous: shifts.get(previous, 0.0)))
    assert main(["settle", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    assert found["residue_code0_mv"] == pytest.approx((after_up + after_down) * 1e3, abs=1e-3)
    assert found["residue_plate_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("worse", [7, -8])
def test_plate_residue_takes_the_worse_step(tmp_path, capsys, worse):
    shifts = {worse: -0.7e-3, (-8 if worse == 7 else 7): 0.2e-3}
    write_table(tmp_path / "settle.txt", step_record([0, 0, 0, 7, 0, -8, 0, 0], lambda c: 10e-9,
                                                     plate_shift=lambda code: shifts.get(code, 0.0)))
    assert main(["settle", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert figures(capsys)["residue_plate_mv"] == pytest.approx(0.7, abs=1e-3)


def test_missing_plate_fails(tmp_path, capsys):
    record = step_record([0, 0, 0, 7, 0, -8, 0, 0], lambda c: 10e-9)
    del record["bp_a7"]
    write_table(tmp_path / "settle.txt", record)
    assert main(["settle", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "no column bp_a7" in capsys.readouterr().out
