import pytest

from benches.vco_range import NetlistError, device_count, merge_parallel

HEAD = ".subckt vco_core p n vss\n"
TAIL = ".ends vco_core\n"


def netlist(*lines):
    return HEAD + "".join(line + "\n" for line in lines) + TAIL


def devices(text):
    return [line for line in text.splitlines() if " sg13_" in line]


def test_identical_fingers_become_one_device():
    text = netlist(*(f"X{k} p n p vss sg13_lv_nmos w=1u l=0.13u rfmode=1" for k in range(3)), "C1 p vss 1e-15")
    merged = merge_parallel(text)
    assert devices(merged) == ["X0 p n p vss sg13_lv_nmos l=0.13u rfmode=1 w=1u m=3"]
    assert "C1 p vss 1e-15" in merged
    assert device_count(merged) == device_count(text) == 3


def test_swapped_drain_and_source_stay_apart():
    text = netlist("X0 p n vss vss sg13_lv_nmos w=2u l=0.2u", "X1 vss n p vss sg13_lv_nmos w=2u l=0.2u",
                   "X2 p n vss vss sg13_lv_nmos w=2u l=0.2u")
    merged = devices(merge_parallel(text))
    assert merged == ["X0 p n vss vss sg13_lv_nmos l=0.2u w=2u m=2", "X1 vss n p vss sg13_lv_nmos l=0.2u w=2u"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_areas_stay_apart_in_either_order(order):
    fingers = ["X0 a g a vss sg13_lv_nmos w=1u l=0.26u as=6.4p ps=88u", "X1 a g a vss sg13_lv_nmos w=1u l=0.26u as=0 ps=0"]
    merged = devices(merge_parallel(netlist(*(fingers[k] for k in order), fingers[1])))
    counts = sorted(line.endswith("m=2") for line in merged)
    assert len(merged) == 2 and counts == [False, True]
    assert any("as=6.4p" in line and "m=" not in line for line in merged)


def test_missing_or_garbled_input_fails():
    with pytest.raises(NetlistError):
        merge_parallel("")
    with pytest.raises(NetlistError):
        merge_parallel(netlist("X0 p n sg13_lv_nmos w=1u"))
    with pytest.raises(NetlistError):
        merge_parallel(netlist("X0 p n p vss sg13_lv_nmos w=1u", "+ l=0.13u"))
    with pytest.raises(NetlistError):
        merge_parallel(netlist("X0 p n p vss sg13_lv_nmos w=1u m=4"))
