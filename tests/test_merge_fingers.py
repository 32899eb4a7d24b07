"""Tests of layout/merge_fingers.py: the parallel fingers of Magic's extraction merged into one multi-finger
device, with each diffusion net's area and perimeter summed whichever side a finger has it on; devices that
differ in gate, length or diffusion nets left apart; other lines unchanged; a garbled MOS line must fail."""

import pytest

from conftest import ROOT, load_script

mf = load_script(ROOT / "layout" / "merge_fingers.py", "merge_fingers")

NET = """* jb_x, extracted by Magic
.subckt jb_x a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=1u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
X3 a b b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X5 a g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
Cw0 a b 1.5e-15
.ends jb_x"""


def devices(lines):
    return {l.split()[0]: l for l in lines if l.startswith("X")}


def test_parallel_fingers_become_one_device_with_their_sums():
    out = devices(mf.merge(NET.splitlines()))
    x0 = out["X0"].split()
    assert x0[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    p = dict(kv.split("=") for kv in x0[6:])
    assert p["w"] == "4u" and p["ng"] == "3" and p["l"] == "0.5u"
    # a is X0's and X2's drain and X1's source: 0.2 + 0.1 + 0.7 pF-um^2, 2 + 1 + 7 um; b the rest
    assert mf.value(p["ad"]) == pytest.approx(1.0e-12) and mf.value(p["pd"]) == pytest.approx(10e-6)
    assert mf.value(p["as"]) == pytest.approx(0.9e-12) and mf.value(p["ps"]) == pytest.approx(9e-6)
    assert "X1" not in out and "X2" not in out


def test_other_gate_length_or_nets_stay_apart_and_other_lines_pass():
    lines = mf.merge(NET.splitlines())
    out = devices(lines)
    assert set(out) == {"X0", "X3", "X4", "X5"}
    assert "Cw0 a b 1.5e-15" in lines and lines[0].startswith("* jb_x") and lines[-1] == ".ends jb_x"


@pytest.mark.parametrize("bad", [
    "X9 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p w=1u l=0.5u",     # no ps
    "X9 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1x w=1u l=0.5u",  # a size with a unit it cannot read
    "X9 a g sg13_lv_nmos ad=0.1p",                                       # too few nodes
])
def test_a_garbled_mos_line_fails(bad):
    with pytest.raises(ValueError):
        mf.merge([bad])
