# ------------------------------------------------------------------------------
# test_fingers.py  merging the fingers of an extracted netlist
# ------------------------------------------------------------------------------
import pytest

from samos import fingers

NETLIST = """.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X2 Y B VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.13u pre_layout=0
X3 B A B VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.13u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.5u pre_layout=0
C0 Y VSS 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(words):
    return {key: fingers.number(value) for key, value in (word.split("=") for word in words[6:]) if key != "pre_layout"}


def test_fingers_of_either_orientation_merge_with_areas_on_their_nets():
    merged = devices(fingers.merge(NETLIST))
    assert "X1" not in merged
    first = merged["X0"]
    assert first[1:6] == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    found = parameters(first)
    assert found["w"] == pytest.approx(4e-6)
    assert found["ng"] == 2
    # X1 has its drain on VSS, so its drain area joins the merged source
    assert found["ad"] == pytest.approx(0.5e-12 + 0.3e-12)
    assert found["as"] == pytest.approx(1e-12 + 0.2e-12)
    assert found["pd"] == pytest.approx(3e-6 + 2e-6)
    assert found["ps"] == pytest.approx(6e-6 + 1e-6)


def test_other_gate_length_and_dummy_stay_apart():
    merged = devices(fingers.merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X3"][1] == merged["X3"][3] == "B"
    assert parameters(merged["X4"])["ng"] == 1


def test_capacitors_and_subcircuit_lines_are_kept():
    merged = fingers.merge(NETLIST)
    assert "C0 Y VSS 1.5e-15" in merged
    assert merged.splitlines()[0] == ".subckt cell A B Y VDD VSS"
    assert merged.splitlines()[-1] == ".ends cell"


def test_line_without_width_fails():
    with pytest.raises(fingers.NetlistError, match="no w"):
        fingers.merge(NETLIST.replace(" w=2u l=0.5u", " l=0.5u"))


def test_garbled_number_fails():
    with pytest.raises(fingers.NetlistError, match="not a number"):
        fingers.merge(NETLIST.replace("as=0.3p", "as=0.3q"))


def test_missing_netlist_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().out
