# ------------------------------------------------------------------------------
# test_levels.py  held levels, INL and pulse areas
# ------------------------------------------------------------------------------
import pytest

from conftest import VCM, VDD, every_code, level_record, write_table
from samos import levels
from samos.__main__ import main
from samos.levels import LSB


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_ideal_record_has_no_error(tmp_path, capsys, ideal_level):
    write_table(tmp_path / "levels.txt", level_record(every_code(), ideal_level))
    assert main(["levels", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["level_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["area_deviation_fs"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("odd_is_bad", [False, True])
def test_worst_parity_is_taken(tmp_path, capsys, odd_is_bad):
    def level(code, odd):
        bad = odd == odd_is_bad
        return VCM - code * LSB + (0.2 if bad else 0.05) * LSB * (code == 3)
    write_table(tmp_path / "levels.txt", level_record(every_code(), level))
    main(["levels", str(tmp_path), "--vdd", str(VDD)])
    found = figures(capsys)
    assert found["inl_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert found[f"inl_{'odd' if odd_is_bad else 'even'}_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert found[f"inl_{'even' if odd_is_bad else 'odd'}_lsb"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("gain", [1.02, 0.98])
def test_level_error_sees_gain_of_either_sign(gain):
    found = {code: VCM - gain * code * LSB for code in levels.CODES}
    assert levels.level_error_lsb(found, VCM) == pytest.approx(8 * 0.02, abs=1e-9)
    assert levels.inl_lsb(found) == pytest.approx(0, abs=1e-9)


def test_inl_takes_the_larger_of_two_bends_in_either_order():
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        found = {code: -code * LSB for code in levels.CODES}
        found[-3] += first * LSB
        found[4] -= second * LSB
        assert levels.inl_lsb(found) == pytest.approx(0.3, abs=1e-9)


def test_area_bend_is_a_fraction_of_full_scale(tmp_path, capsys, ideal_level):
    full_scale = 16 * LSB * (0.48 * 500e-9)
    bend = 2e-4 * full_scale
    write_table(tmp_path / "levels.txt", level_record(every_code(), ideal_level, lambda code: bend * (code == 5)))
    main(["levels", str(tmp_path), "--vdd", str(VDD)])
    found = figures(capsys)
    assert 1.5e-4 < found["area_deviation_fs"] < 2.2e-4
    assert found["level_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_missing_code_fails(tmp_path, capsys, ideal_level):
    write_table(tmp_path / "levels.txt", level_record([0, 0] + [code for code in range(-8, 7) for _ in range(2)] + [0], ideal_level))
    assert main(["levels", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "no conversion of code 7" in capsys.readouterr().out


def test_missing_column_fails(tmp_path, capsys, ideal_level):
    record = level_record(every_code(), ideal_level)
    del record["odd"]
    write_table(tmp_path / "levels.txt", record)
    assert main(["levels", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "no column odd" in capsys.readouterr().out


def once():
    """Two leading zeros, the ramp -8 to +7 once, two trailing zeros, as the inl bench applies it."""
    return [0, 0, 0, 0] + list(range(-8, 8)) + [0, 0, 0]


@pytest.mark.parametrize("bent", [-5, 6])
def test_inl_of_codes_applied_once(bent):
    def level(code, odd):
        return VCM - code * LSB + 0.1 * LSB * (code == bent)
    found = levels.conversions(level_record(once(), level), VDD)
    assert levels.inl_lsb(levels.each_code(found)) == pytest.approx(0.1, abs=1e-3)


def test_inl_refuses_a_code_applied_twice(ideal_level):
    found = levels.conversions(level_record(once()[:10] + [3] + once()[10:], ideal_level), VDD)
    with pytest.raises(levels.LevelsError, match="appears twice"):
        levels.each_code(found)
