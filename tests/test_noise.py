# ------------------------------------------------------------------------------
# test_noise.py  grouping and integration of the noise breakdown
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from samos import noise as breakdown

NETLIST = """
.subckt samos_charge_amp VDD VSS IBIAS VCM SUM HELD
XMTAIL TAIL IBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMLEFT FOLD VCM TAIL TAIL sg13_lv_pmos w=10u l=1u ng=2
+ as=1p ad=1p ps=1u pd=1u
xhalf TAIL SUM OUTER half_pair
XMOUT HELD FOLD VSS VSS sg13_lv_nmos w=10u l=1u ng=2  ; output
.ends samos_charge_amp

.subckt half_pair SOURCE GATE DRAIN
XMRIGHT DRAIN GATE SOURCE SOURCE sg13_lv_pmos w=10u l=1u ng=2
.ends half_pair
"""

DEVICES = {
    "n.xsamos.xamp.xmleft.nsg13_lv_pmos": 3.0,
    "n.xsamos.xamp.xhalf.xmright.nsg13_lv_pmos": 4.0,
    "n.xsamos.xamp.xmtail.nsg13_lv_pmos": 1.0,
    "n.xsamos.xamp.xmout.nsg13_lv_nmos": 2.0,
    "n.xsamos.xfilter.xnetwork.xr3a.nr1": 5.0,
    "n.xsamos.xfilter.xamp.xminn1.nsg13_lv_pmos": 6.0,
    "n.xsamos.xbias.xm1.nsg13_lv_nmos": 0.5,
    "n.xsamos.xreset.xmn.nsg13_lv_nmos": 0.25,
    "rload": 0.125,
}


def write_raw(path, frequency, columns):
    names = list(columns)
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def flat_record(tmp_path, devices=DEVICES, reverse=False):
    """Each device white at the given uV over the band, with one source column each."""
    frequency = np.logspace(np.log10(20), np.log10(20e3), 151)
    band = 20e3 - 20
    columns = {"frequency": frequency}
    items = list(devices.items())[::-1] if reverse else list(devices.items())
    total = np.zeros_like(frequency)
    for name, microvolts in items:
        density = np.full_like(frequency, microvolts * 1e-6 / np.sqrt(band))
        columns[f"onoise_{name}"] = density
        columns[f"onoise_{name}_thermal"] = density
        total += density ** 2
    columns["onoise_spectrum"] = np.sqrt(total)
    raw = tmp_path / "density.raw"
    write_raw(raw, frequency, columns)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return raw, netlist


@pytest.mark.parametrize("reverse", [False, True])
def test_groups_by_path_and_gate(tmp_path, capsys, reverse):
    raw, netlist = flat_record(tmp_path, reverse=reverse)
    assert breakdown.main([str(raw), str(netlist)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["vn_pair_uv"]) == pytest.approx(5.0, rel=1e-3)
    assert float(figures["vn_charge_amp_rest_uv"]) == pytest.approx(np.sqrt(5.0), rel=1e-3)
    assert float(figures["vn_filter_resistors_uv"]) == pytest.approx(5.0, rel=1e-3)
    assert float(figures["vn_filter_amp_uv"]) == pytest.approx(6.0, rel=1e-3)
    assert float(figures["vn_bias_uv"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["vn_reset_uv"]) == pytest.approx(0.25, rel=1e-3)
    assert float(figures["vn_other_uv"]) == pytest.approx(0.125, rel=1e-3)


def test_flicker_integrates_as_a_logarithm():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 31)
    power = breakdown.integrate(frequency, 1e-12 / frequency)
    assert power == pytest.approx(1e-12 * np.log(1000), rel=1e-9)


def test_missing_group_is_an_error(tmp_path, capsys):
    devices = {name: value for name, value in DEVICES.items() if "xbias" not in name}
    raw, netlist = flat_record(tmp_path, devices)
    assert breakdown.main([str(raw), str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "Error: no device found for vn_bias_uv" in out
    assert "vn_bias_uv = failed" in out


def test_pair_needs_the_charge_amplifier_netlist(tmp_path, capsys):
    raw, netlist = flat_record(tmp_path)
    netlist.write_text(".subckt other A B\n.ends other\n")
    assert breakdown.main([str(raw), str(netlist)]) == 1
    assert "vn_pair_uv = failed" in capsys.readouterr().out


def test_garbled_raw_fails(tmp_path, capsys):
    raw, netlist = flat_record(tmp_path)
    raw.write_bytes(raw.read_bytes()[:400])
    assert breakdown.main([str(raw), str(netlist)]) == 1
    assert "Error:" in capsys.readouterr().out
