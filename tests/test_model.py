# ------------------------------------------------------------------------------
# test_model.py  model parameters, the model itself and its figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from samos import levels, model, spectrum
from samos.levels import LSB

LENGTH = 65536
CYCLES = 33
REST = 0.45
WIDTH = 240e-9



def tone(spurs=()):
    index = np.arange(LENGTH)
    signal = np.sin(2 * np.pi * CYCLES * index / LENGTH)
    for bin_, dbc in spurs:
        signal = signal + 10 ** (dbc / 20) * np.sin(2 * np.pi * bin_ * index / LENGTH + 0.3)
    return signal


# ------------------------------------------------------------------------------
# Spurs and agreement
# ------------------------------------------------------------------------------
def test_second_harmonic_is_the_largest_tone():
    assert model.largest_tone_dbc(tone([(66, -70.0)]), CYCLES, 0.01) == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("spurs", [[(66, -70.0), (99, -80.0)], [(66, -80.0), (99, -70.0)]])
def test_largest_of_two_spurs_in_either_order(spurs):
    assert model.largest_tone_dbc(tone(spurs), CYCLES, 0.01) == pytest.approx(-70.0, abs=0.01)


def test_spur_of_a_difference_is_measured_against_the_reference_tone():
    reference = tone()
    skewed = tone([(5, -90.0)])
    assert model.largest_tone_dbc(skewed - reference, CYCLES, 0.01, reference=reference) == pytest.approx(-90.0, abs=0.01)


def test_spur_beyond_the_band_is_not_counted():
    assert model.largest_tone_dbc(tone([(66, -70.0), (1000, -40.0)]), CYCLES, 0.01) == pytest.approx(-70.0, abs=0.01)


def test_record_without_a_tone_fails():
    with pytest.raises(model.ModelError):
        model.largest_tone_dbc(np.zeros(LENGTH), CYCLES, 0.01)


def ramp(level_of, area_of=lambda code, level: 0.0):
    """Conversions of the chain's record: two zeros, then every code once, then a zero."""
    codes = [0, 0, 0] + list(levels.CODES) + [0]
    return [levels.Conversion(index * 500e-9, code, index % 2 == 1, level_of(code), area_of(code, level_of(code)))
            for index, code in enumerate(codes)]


@pytest.mark.parametrize("errors", [{-8: 1e-3, 7: 3e-3}, {-8: 3e-3, 7: 1e-3}])
def test_agreement_is_the_worst_code_relative_to_code_0(errors):
    found = ramp(lambda code: REST - code * LSB + errors.get(code, 0.0) + 0.02)
    predicted = [REST - conversion.code * LSB for conversion in found[1:]]
    assert model.agreement_mv(found, predicted) == pytest.approx(3.0, abs=1e-9)


def test_agreement_needs_every_code():
    found = [conversion for conversion in ramp(lambda code: REST - code * LSB) if conversion.code != 5]
    with pytest.raises(model.ModelError):
        model.agreement_mv(found, [conversion.level for conversion in found[1:]])


# ------------------------------------------------------------------------------
# Array capacitances
# ------------------------------------------------------------------------------
NETLIST = """* extracted
.subckt samos_dac VDD VSS SUM HELD
X1 SUM HELD cap_cmim w=9.6u l=9.6u
X2 SUM bp_a0 cap_cmim w=9.6u
+ l=9.6u
{units}
C1 SUM bp_a0 1f
C2 HELD SUM 2f
C3 SUM VSS 5f
C4 bp_a0 VSS 7f
.ends
"""


def write_netlist(path, skip=None):
    names = [f"bp_{side}{index}" for side in "ab" for index in range(16)][1:]
    units = "\n".join(f"X{index + 10} SUM {name} cap_cmim w=9.6u l=9.6u" for index, name in enumerate(names) if name != skip)
    path.write_text(NETLIST.format(units=units))


def test_capacitances_take_the_wires_to_sum(tmp_path, monkeypatch):
    write_netlist(tmp_path / "cells.spice")
    monkeypatch.setattr(model, "mim_capacitance", lambda shapes, place: {shape: 100e-15 for shape in shapes})
    found = model.array_capacitances({"netlist": tmp_path / "cells.spice"})
    assert found["unit_a"][0] == pytest.approx(101e-15)
    assert found["unit_a"][1] == pytest.approx(100e-15)
    assert found["unit_b"][15] == pytest.approx(100e-15)
    assert found["feedback"] == pytest.approx(102e-15)
    assert found["parasitic"] == pytest.approx(5e-15)
    assert found["unit_area_um2"] == pytest.approx(92.16)


def test_missing_unit_fails(tmp_path, monkeypatch):
    write_netlist(tmp_path / "cells.spice", skip="bp_b7")
    monkeypatch.setattr(model, "mim_capacitance", lambda shapes, place: {shape: 100e-15 for shape in shapes})
    with pytest.raises(model.ModelError, match="BP_B7"):
        model.array_capacitances({"netlist": tmp_path / "cells.spice"})


def test_netlist_without_the_array_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(model.ModelError):
        model.array_elements(tmp_path / "cells.spice")


@pytest.mark.parametrize("text, value", [("9.6u", 9.6e-6), ("1.5e-14", 1.5e-14), ("2meg", 2e6), ("3fF", 3e-15)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(model.ModelError):
        model.spice_number("u9.6")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "transfer.txt").write_text("0.1 0.2\n0.3 nonsense\n")
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "transfer.txt", 2)


def test_transfer_that_folds_back_fails():
    with pytest.raises(model.ModelError):
        model.evenly(np.array([0.1, 0.2, 0.15, 0.3]), np.zeros(4), 0.1, 0.3)


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------
def ideal_capacitances(unit=100e-15):
    return {"unit_a": np.full(16, unit), "unit_b": np.full(16, unit), "feedback": 16 * unit,
            "parasitic": 0.0, "unit_area_um2": 92.16}


def write(path, widths, rest_area=0.0, capacitances=None, noise=0.0):
    grid = np.array([0.0, 1.0])
    model.write_parameters(path, capacitances or ideal_capacitances(), (grid, np.zeros(2)), (grid, grid),
                           widths, rest_area, 400e-9, noise)


def test_levels_are_the_charge_over_cf(tmp_path):
    write(tmp_path / "ideal.txt", np.full(16, WIDTH))
    data = model.run_model(tmp_path, "ramp", tmp_path / "ideal.txt", list(levels.CODES) * 2)
    assert np.allclose(data[:, 2], REST - data[:, 0] * LSB, atol=1e-12)
    assert np.allclose(data[:, 3], WIDTH * (data[:, 2] - REST), atol=1e-18)


def test_quadratic_area_gives_its_second_harmonic(tmp_path):
    bend = 2e-4 * WIDTH * LSB
    found = ramp(lambda code: REST - code * LSB, lambda code, level: WIDTH * (level - REST) + bend * code ** 2)
    predicted = np.array([conversion.level for conversion in found[1:]])
    widths, rest_area = model.pulse_widths(found, predicted)
    write(tmp_path / "bent.txt", widths, rest_area)
    output = model.run_model(tmp_path, "bent", tmp_path / "bent.txt")[:, 4]

    # A sine of P codes peak through a + b k^2 puts b P^2 / 2 at twice its frequency
    peak = 8 * 10 ** (-1 / 20)
    expected = 20 * np.log10(bend * peak ** 2 / 2 / (WIDTH * LSB * peak))
    assert spectrum.harmonics_dbc(output, CYCLES)[2] == pytest.approx(expected, abs=0.3)


def test_sub_array_mismatch_is_moved_out_of_band(tmp_path):
    write(tmp_path / "ideal.txt", np.full(16, WIDTH))
    skewed = ideal_capacitances()
    skewed["unit_b"] = skewed["unit_b"] * 1.01
    write(tmp_path / "skewed.txt", np.full(16, WIDTH), capacitances=skewed)
    ideal = model.run_model(tmp_path, "ideal", tmp_path / "ideal.txt")[:, 4]
    output = model.run_model(tmp_path, "skewed", tmp_path / "skewed.txt")[:, 4]
    assert spectrum.inband_ratio_db(ideal, CYCLES, 0.01) > 90
    assert model.largest_tone_dbc(output - ideal, CYCLES, 0.01, reference=ideal) < -85


def test_model_command_prints_the_agreement_of_its_own_chain(tmp_path, monkeypatch, capsys):
    found = ramp(lambda code: REST - code * LSB + 2.5e-3 * (code == -8), lambda code, level: WIDTH * (level - REST))
    for index, conversion in enumerate(found):
        conversion.odd = index % 2 == 0
    grid = np.array([0.0, 1.0])
    monkeypatch.setattr(model, "corner", lambda: {"folder": tmp_path, "vdd": 1.2, "temp": 27.0})
    monkeypatch.setattr(model, "array_capacitances", lambda place: ideal_capacitances())
    monkeypatch.setattr(model, "amplifier_transfer", lambda place: (grid, np.zeros(2)))
    monkeypatch.setattr(model, "chain_record", lambda place: ({}, found))
    monkeypatch.setattr(model, "filter_transfer", lambda place: (grid, grid))
    monkeypatch.setattr(model, "sampled_noise", lambda place, capacitances: (0.0, 3.2e-12))
    monkeypatch.setattr(model, "hold_time", lambda table, vdd: 400e-9)
    assert model.main(["model"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_error_mv"]) == pytest.approx(2.5, abs=1e-6)
    assert "sndr_db" in printed


def test_agree_command_is_gone():
    with pytest.raises(SystemExit):
        model.main(["agree"])


def test_garbled_parameters_fail(tmp_path):
    write(tmp_path / "ideal.txt", np.full(16, WIDTH))
    text = (tmp_path / "ideal.txt").read_text().replace("hold_time", "hold_tme")
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, "garbled", tmp_path / "garbled.txt")
