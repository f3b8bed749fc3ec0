# Finger merge tests

import pytest

from layout import merge

NETLIST = """* ota, extracted by Magic
.subckt ota vdd out in
X0 vdd g out vdd sg13_lv_pmos ad=0.5p pd=2u as=0.7p ps=3u w=4u l=2u pre_layout=0
X1 out g vdd vdd sg13_lv_pmos ad=0.9p pd=4u as=0.3p ps=1u w=4u l=2u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=2u pre_layout=0
X3 out g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4u l=1u pre_layout=0
X4 out g vdd vdd rppd l=10u w=0.5u b=2
Cw0 out g 1.5e-15
.ends ota
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_their_areas_oriented():
    text, fingers, count = merge.merge(NETLIST)
    found = devices(text)
    assert (fingers, count) == (4, 3)
    merged = found["X0"].split()
    assert merged[1:6] == ["out", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert "w=8u" in merged and "ng=2" in merged and "l=2u" in merged and "pre_layout=0" in merged
    # X0 has its drain on vdd, X1 on out; on the merged device out is the drain
    assert "ad=1.6p" in merged and "as=0.8p" in merged
    assert "pd=7u" in merged and "ps=3u" in merged
    assert "X1" not in found


def test_other_gate_length_or_kind_stays_apart():
    text, _, _ = merge.merge(NETLIST)
    found = devices(text)
    assert "w=2u" in found["X2"] and "ng=1" in found["X2"]
    assert "w=4u" in found["X3"] and "l=1u" in found["X3"]
    assert found["X4"] == "X4 out g vdd vdd rppd l=10u w=0.5u b=2"
    assert "Cw0 out g 1.5e-15" in text and text.rstrip().endswith(".ends ota")


def test_a_garbled_or_empty_netlist_fails(tmp_path):
    with pytest.raises(merge.NetlistError, match="subckt"):
        merge.merge("X0 a b c d sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(merge.NetlistError, match="no w"):
        merge.merge(".subckt a x\nX0 a b c d sg13_lv_nmos l=1u\n.ends\n")
    with pytest.raises(merge.NetlistError, match="not a number"):
        merge.merge(".subckt a x\nX0 a b c d sg13_lv_nmos w=wide l=1u\n.ends\n")
    with pytest.raises(SystemExit, match="no such file"):
        merge.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
