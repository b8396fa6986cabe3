import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* two pair fingers, one drawn the other way round, a third on other nets, and wiring
.subckt cell p n tail vss
X0 p n tail vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.2u pre_layout=0
X1 tail n p vss sg13_lv_nmos ad=0.6p pd=3u as=0 ps=0 w=2u l=0.2u
+ pre_layout=0
X2 n p tail vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.2u pre_layout=0 m=3
X3 p n cap_cmim l=5u w=5u
Cw0 p vss 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def field(line, key):
    return next(item.split("=")[1] for item in line.split() if item.startswith(key + "="))


def test_parallel_fingers_become_one_device_with_their_mean_diffusion():
    merged, fingers, count = merge_fingers.merge(NETLIST)
    found = devices(merged)
    assert (fingers, count) == (5, 2)
    pair = found["X0"]
    assert pair.split()[1:5] == ["p", "n", "tail", "vss"]
    assert field(pair, "m") == "2"
    # X1's source is p: its drain area goes to the source side of the merged device
    assert float(field(pair, "as")) == pytest.approx((0.2e-12 + 0.6e-12) / 2)
    assert float(field(pair, "ad")) == pytest.approx((0.4e-12 + 0.0) / 2)
    assert float(field(found["X2"], "m")) == 3
    assert "X1" not in found


def test_other_elements_pass_unchanged():
    merged, _, _ = merge_fingers.merge(NETLIST)
    assert "X3 p n cap_cmim l=5u w=5u" in merged
    assert "Cw0 p vss 1.5e-15" in merged


def test_group_without_diffusion_keeps_a_negligible_area():
    text = ".subckt c a b vss\nX0 a b a vss sg13_lv_nmos ad=0 as=0 pd=0 ps=0 w=1u l=0.13u\n.ends\n"
    merged, _, _ = merge_fingers.merge(text)
    line = devices(merged)["X0"]
    assert float(field(line, "as")) == merge_fingers.NO_AREA
    assert float(field(line, "ad")) == merge_fingers.NO_AREA


def test_garbled_device_line_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt c a b vss\nX0 a b a vss sg13_lv_nmos w=1u l 0.13u\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt c a b vss\nX0 a b a vss sg13_lv_nmos ad=1x w=1u l=0.13u\n.ends\n")


def test_missing_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")])
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
