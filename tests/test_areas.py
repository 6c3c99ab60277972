# ------------------------------------------------------------------------------
# test_areas.py  pulse-area split of the inl record
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import VCM, VDD, write_table
from samos import areas, levels, model
from samos.__main__ import main

# Every edge lies on the 1 ns grid, so the trapezoidal integrals are exact.
PERIOD_NS = 500
UNIT = 100e-15
FEEDBACK = 16 * UNIT
PARASITIC = 50e-15
GATE = 400e-15
SUM_REST = VCM + 0.002
SHARE = UNIT / FEEDBACK
SUM_GAIN = (32 * UNIT + PARASITIC + GATE + FEEDBACK) / FEEDBACK

CLK = ([0, 4, 6, 254, 256], [0, 0, VDD, VDD, 0])
PH_ZERO = ([0, 7, 9, 379, 381], [VDD, VDD, 0, 0, VDD])
DIP = ([0, 9, 10, 13, 15], [0, 0, 1, 1, 0])
IDLE = ([0, 20, 30, 40], [0, 0, 1, 0])
SUM = ([0, 15, 25, 45], [0, 0, 1, 0])
REST = ([0, 300, 305, 310], [0, 0, 1, 0])
KICK = ([0, 7, 8, 9], [0, 0, 1, 0])      # the reset gate's charge while PH_ZERO falls
OPENING_NS = 8


def pulse(end):
    """A driven plate's unit pulse, rising after the float and falling at end."""
    return [0, 13, 15, end, end + 2], [0, 0, 1, 1, 0]


def polyline_area(shape, stop=None):
    """Exact area of a piecewise-linear shape in ns, up to stop."""
    times, values = (np.array(part, dtype=float) for part in shape)
    if stop is not None:
        keep = times < stop
        times, values = np.append(times[keep], stop), np.append(values[keep], np.interp(stop, *shape))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


class Record:
    """A synthetic inl record whose split is known term by term.

    A positive code drives units 0 to k - 1 of the up sub-array (A on even
    conversions) to VREFP, a negative code those of the other to VREFN.
    """

    def __init__(self, up_end=252, down_end=252, dip=-0.013, idle=lambda code: 0.0,
                 summing=lambda code: -0.01 * code, rest=lambda code: 0.0, kick=lambda code: 0.0, stuck=None):
        self.codes = [0, 0, 0, 0] + list(levels.CODES) + [0, 0, 0]
        self.up, self.down, self.dip = pulse(up_end), pulse(down_end), dip
        self.idle, self.summing, self.rest, self.kick, self.stuck = idle, summing, rest, kick, stuck

    def table(self):
        nanoseconds = np.arange((len(self.codes) + 1) * PERIOD_NS + 1)
        local = nanoseconds % PERIOD_NS
        index = np.minimum(nanoseconds // PERIOD_NS, len(self.codes) - 1)
        code = np.array(self.codes)[index]
        odd = index % 2 == 1

        def shape(points, amplitude):
            return np.interp(local, *points) * amplitude

        table = {"time": nanoseconds * 1e-9, "clk": shape(CLK, 1), "ph_zero": shape(PH_ZERO, 1),
                 "vcm": np.full(len(local), VCM), "vrefm": np.full(len(local), model.VREFM),
                 "odd": np.where(odd, VDD, 0.0), "gate": np.full(len(local), GATE)}
        for bit in range(4):
            table[f"applied{bit}"] = np.where((code % 16 >> bit) & 1, VDD, 0.0)
        summing = shape(SUM, np.array([self.summing(value) for value in code]))
        summing = summing + shape(KICK, np.array([self.kick(value) for value in code]))
        table["sum"] = SUM_REST + summing
        held = VCM + SUM_GAIN * summing + shape(REST, np.array([self.rest(value) for value in code]) / 5e-9)
        idle = shape(IDLE, np.array([self.idle(value) for value in code]))
        for side in "ab":
            up_side = odd if side == "b" else ~odd
            for unit in range(16):
                name = f"bp_{side}{unit}"
                up = up_side & (code > unit)
                down = ~up_side & (-code > unit)
                if self.stuck == name:
                    up &= index != self.codes.index(7)
                offset = np.where(up, shape(self.up, 0.5), np.where(down, shape(self.down, -0.5), idle))
                offset = offset + np.where(up | down, shape(DIP, self.dip), 0.0)
                table[name] = model.VREFM + offset
                held = held - SHARE * offset
        table["held"] = held
        return table

    def expected(self, code):
        """(driven, idle, summing, rest) of one code in V s."""
        up, down = polyline_area(self.up) * 0.5, polyline_area(self.down) * -0.5
        dip = polyline_area(DIP) * self.dip
        driven = -SHARE * (max(code, 0) * (up + dip) + max(-code, 0) * (down + dip))
        idle = -SHARE * (32 - abs(code)) * polyline_area(IDLE) * self.idle(code)
        kick = (polyline_area(KICK) - polyline_area(KICK, OPENING_NS)) * self.kick(code)
        summing = SUM_GAIN * (polyline_area(SUM) * self.summing(code) + kick)
        return tuple(value * 1e-9 for value in (driven, idle, summing)) + (self.rest(code),)

    def float_mvns(self):
        """Largest float area of an up or a down plate from CLK's rise at 5 ns, in mV ns."""
        worst = 0.0
        for shape, level in ((self.up, 0.5), (self.down, -0.5)):
            times = np.array(sorted(set(DIP[0]) | set(shape[0])), dtype=float)
            values = np.interp(times, *DIP) * self.dip + np.interp(times, *shape) * level
            away = values * np.sign(level)
            beyond = np.flatnonzero(away >= 0.05)[0]
            stop = np.interp(0.05, away[beyond - 1:beyond + 1], times[beyond - 1:beyond + 1])
            worst = max(worst, abs(polyline_area((times, values), stop)))
        return worst * 1e3


def capacitances():
    return {"unit_a": np.full(16, UNIT), "unit_b": np.full(16, UNIT), "feedback": FEEDBACK, "parasitic": PARASITIC}


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def test_each_term_is_recovered():
    record = Record(idle=lambda code: 0.002 * abs(code), summing=lambda code: -0.01 * code + 1e-3 * code ** 2,
                    rest=lambda code: 2e-12 * code ** 2)
    found = areas.split(record.table(), VDD, capacitances())
    for code in levels.CODES:
        driven, idle, summing, rest = record.expected(code)
        assert found[code].driven == pytest.approx(driven, rel=1e-9, abs=1e-21)
        assert found[code].idle == pytest.approx(idle, rel=1e-9, abs=1e-21)
        assert found[code].summing == pytest.approx(summing, rel=1e-9, abs=1e-21)
        assert found[code].rest == pytest.approx(rest, rel=1e-6, abs=1e-19)
        assert found[code].gate == pytest.approx(GATE)


def test_sum_is_referred_to_its_level_after_the_reset_has_let_go():
    record = Record(kick=lambda code: 1e-3 * (code % 3))
    found = areas.split(record.table(), VDD, capacitances())
    for code in levels.CODES:
        assert found[code].summing == pytest.approx(record.expected(code)[2], rel=1e-9, abs=1e-21)


def test_the_plates_drive_held_down_for_a_positive_code():
    found = areas.split(Record().table(), VDD, capacitances())
    assert found[7].driven < 0 < found[-8].driven
    assert found[7].total == pytest.approx(found[7].driven + found[7].summing, rel=1e-9)


def test_a_unit_that_fails_to_move_is_left_out_of_the_driven_term():
    record = Record(stuck="bp_b6")
    found = areas.split(record.table(), VDD, capacitances())
    assert len(found[7].up) == 6
    assert found[7].driven == pytest.approx(record.expected(7)[0] * 6 / 7, rel=1e-9)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("up_end, down_end", [(252, 250), (250, 252)])
def test_up_and_down_areas_in_either_order(up_end, down_end):
    record = Record(up_end=up_end, down_end=down_end)
    found = areas.figures(areas.split(record.table(), VDD, capacitances()))
    up = (polyline_area(record.up) + polyline_area(DIP) * -0.026) * 0.5
    down = (polyline_area(record.down) + polyline_area(DIP) * 0.026) * 0.5
    assert found["area_up_vns"] == pytest.approx(up, rel=1e-9)
    assert found["area_down_vns"] == pytest.approx(down, rel=1e-9)
    assert found["area_updown_pct"] == pytest.approx(100 * abs(up - down) / ((up + down) / 2), rel=1e-9)
    assert found["area_updown_pct"] > 0.3


@pytest.mark.parametrize("dip", [-0.013, 0.013])
def test_float_takes_the_worse_of_up_and_down(dip):
    record = Record(dip=dip)
    found = areas.figures(areas.split(record.table(), VDD, capacitances()))
    assert found["float_mvns"] == pytest.approx(record.float_mvns(), rel=1e-9)
    assert found["float_mvns"] > 40


@pytest.mark.parametrize("end", [-8, 7])
def test_worst_code_at_either_end(end):
    bend = 1e-3 * 16 * levels.LSB * 240e-9
    record = Record(dip=0.0, rest=lambda code: bend * (code == end))
    found = areas.figures(areas.split(record.table(), VDD, capacitances()))
    codes = np.array(list(levels.CODES), dtype=float)
    rest = np.where(codes == end, bend, 0.0)
    deviation = np.max(np.abs(rest - np.polyval(np.polyfit(codes, rest, 1), codes)))
    totals = [sum(record.expected(code)) for code in levels.CODES]
    scale = 16 * abs(np.polyfit(codes, totals, 1)[0])
    assert found["area_rest_fs"] == pytest.approx(deviation / scale, rel=1e-6)
    assert found["area_even_fs"] == pytest.approx(deviation / scale, rel=1e-3)
    assert found["area_sum_fs"] == pytest.approx(0, abs=1e-9)


def test_even_terms_add_with_their_signs():
    bend = 2e-12
    cancelled = Record(dip=0.0, idle=lambda code: bend * code ** 2 / (-SHARE * (32 - abs(code)) * 10e-9),
                       rest=lambda code: -bend * code ** 2)
    found = areas.figures(areas.split(cancelled.table(), VDD, capacitances()))
    assert found["area_idle_fs"] > 1e-4
    assert found["area_rest_fs"] == pytest.approx(found["area_idle_fs"], rel=1e-6)
    assert found["area_even_fs"] < 1e-3 * found["area_idle_fs"]


def test_a_record_without_down_units_fails():
    record = Record()
    record.down = ([0, 13, 15, 252, 254], [0, 0, 0.2, 0.2, 0])
    with pytest.raises(areas.AreasError, match="0 down"):
        areas.figures(areas.split(record.table(), VDD, capacitances()))


def test_a_reset_that_never_opens_fails():
    table = Record().table()
    table["ph_zero"] = np.full(len(table["time"]), VDD)
    with pytest.raises(areas.AreasError, match="0 reset openings"):
        areas.split(table, VDD, capacitances())


# ------------------------------------------------------------------------------
# The post on a run folder
# ------------------------------------------------------------------------------
NETLIST = """* extracted
.subckt samos_dac VDD VSS SUM HELD
{units}
C1 SUM VSS 50f
.ends
"""


def write_run(folder, record):
    table = record.table()
    write_table(folder / "levels.txt", {name: table[name] for name in ["time"] + areas.LEVELS})
    write_table(folder / "plates.txt", {name: table[name] for name in ["time"] + areas.SPLIT})
    units = [f"X{index} SUM HELD cap_cmim w=9.6u l=9.6u" for index in range(16)]
    units += [f"X{index + 16} SUM {name} cap_cmim w=9.6u l=9.6u" for index, name in enumerate(areas.PLATES)]
    (folder / "cells.spice").write_text(NETLIST.format(units="\n".join(units)))
    (folder / "run.sp").write_text("* run at tt\n.temp 27\n.include cells.spice\n.end\n")


@pytest.fixture
def unit_mim(monkeypatch):
    monkeypatch.setattr(model, "mim_capacitance", lambda shapes, place: {shape: UNIT for shape in shapes})


def test_post_prints_inl_and_the_split(tmp_path, capsys, unit_mim):
    record = Record(up_end=251, summing=lambda code: -0.01 * code + 1e-3 * code ** 2)
    write_run(tmp_path, record)
    assert main(["inl", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    assert found["inl_lsb"] < 0.01
    assert found["area_updown_pct"] > 0.1
    assert found["area_sum_fs"] > 1e-4
    assert found["pair_gate_pf"] == pytest.approx(GATE * 1e12, rel=1e-6)
    assert (tmp_path / "corner.spice").read_text() == "* run at tt\n.temp 27\n"


def test_missing_plate_fails(tmp_path, capsys, unit_mim):
    write_run(tmp_path, Record())
    table = np.loadtxt(tmp_path / "plates.txt", skiprows=1)
    names = ["time"] + areas.SPLIT
    write_table(tmp_path / "plates.txt", {name: table[:, index] for index, name in enumerate(names) if name != "bp_b7"})
    assert main(["inl", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "no column bp_b7" in capsys.readouterr().out


def test_garbled_plate_record_fails(tmp_path, capsys, unit_mim):
    write_run(tmp_path, Record())
    lines = (tmp_path / "plates.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-01", "e-0x", 1)
    (tmp_path / "plates.txt").write_text("\n".join(lines) + "\n")
    assert main(["inl", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "not a number" in capsys.readouterr().out


def test_records_on_other_time_points_fail(tmp_path, capsys, unit_mim):
    write_run(tmp_path, Record())
    lines = (tmp_path / "plates.txt").read_text().splitlines()
    (tmp_path / "plates.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert main(["inl", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "different time points" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys, unit_mim):
    write_run(tmp_path, Record())
    (tmp_path / "cells.spice").unlink()
    assert main(["inl", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "cells.spice: no such file" in capsys.readouterr().out


def test_a_split_that_cannot_be_made_keeps_the_inl_and_names_its_cause(tmp_path, capsys, unit_mim):
    write_run(tmp_path, Record())
    table = np.loadtxt(tmp_path / "plates.txt", skiprows=1)
    columns = {name: table[:, index] for index, name in enumerate(["time"] + areas.SPLIT)}
    columns["bp_a0"] = columns["bp_a0"] + 0.1
    write_table(tmp_path / "plates.txt", columns)
    assert main(["inl", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr()
    printed = [line.split(" = ")[0] for line in out.out.splitlines()]
    assert printed == ["inl_lsb"]
    assert "already 50 mV from VREFM when CLK rises" in out.err
