from pathlib import Path

import pytest

from benches import nglib, vco_range
from benches.vco_range import (NetlistError, device_count, fringe_per_side, fringe_table, merge_parallel,
                               restore_fringe, tank_capacitance, tank_shortfall, wiring_on_tank)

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


# GATE FRINGE
CASES = Path(__file__).parent / "cases/vco_range"


def fringe_caps(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Cfringe"):
            _, first, second, value = line.split()
            found[frozenset((first, second))] = float(value)
    return found


def test_fringe_on_a_small_extraction():
    text = restore_fringe(merge_parallel((CASES / "magic_small.spice").read_text()))
    caps = fringe_caps(text)
    # per side: Cox 15.41 fF/um2 x 9 nm x WEcv, plus the rf cell's 38.5 aF/um x Wcv
    expected = {("b0", "bank_p"): 0.8365e-15, ("b0", "bank_n"): 0.8365e-15, ("n", "p"): 1.3220e-15,
                ("n", "tail"): 0.8813e-15, ("p", "tail"): 0.4407e-15, ("var_p", "vtune"): 0.5269e-15,
                ("tail", "vss"): 0.1401e-15}
    assert set(caps) == {frozenset(pair) for pair in expected}
    for pair, value in expected.items():
        assert caps[frozenset(pair)] == pytest.approx(value, rel=1e-3)
    assert text.index("Cfringe") < text.index(".ends")
    assert "Cw3 p bank_p 4e-15" in text


def test_fringe_only_where_pre_layout_is_zero():
    line = "X0 bank_p b0 bank_n vss sg13_lv_nmos l=0.13u w=2u"
    assert fringe_caps(restore_fringe(netlist(line))) == {}
    assert fringe_caps(restore_fringe(netlist(line + " pre_layout=1"))) == {}
    assert len(fringe_caps(restore_fringe(netlist(line + " pre_layout=0")))) == 2


def test_fringe_scales_with_fingers_and_m():
    one = fringe_per_side("sg13_lv_nmos", {"w": "2u", "rfmode": "0"})
    assert fringe_per_side("sg13_lv_nmos", {"w": "2u", "m": "12"}) == pytest.approx(12 * one)
    assert fringe_per_side("sg13_lv_nmos", {"w": "24u", "ng": "12"}) == pytest.approx(12 * one)
    rf = fringe_per_side("sg13_lv_nmos", {"w": "1u", "rfmode": "1"})
    assert rf == pytest.approx(0.2634e-15, rel=1e-3)


def test_unknown_device_or_garbled_line_fails():
    with pytest.raises(NetlistError):
        restore_fringe(netlist("X0 p n vss vss sg13_hv_nmos w=1u l=0.45u pre_layout=0"))
    with pytest.raises(NetlistError):
        restore_fringe(netlist("X0 p n sg13_lv_nmos w=1u pre_layout=0"))
    with pytest.raises(NetlistError):
        restore_fringe(netlist("X0 p n vss vss sg13_lv_nmos w=2x l=0.13u pre_layout=0"))
    with pytest.raises(NetlistError):
        restore_fringe(netlist("X0 p n vss vss sg13_lv_nmos l=0.13u pre_layout=0"))


# TANK CHECK
def test_wiring_on_tank():
    text = restore_fringe(merge_parallel((CASES / "magic_small.spice").read_text()))
    # p to n in full, then 44 fF on p in series with 20 fF on n
    assert wiring_on_tank(text) == pytest.approx(12 + 44 * 20 / 64)
    with pytest.raises(NetlistError):
        wiring_on_tank(netlist("Cw0 p vss 4e-14"))


@pytest.mark.parametrize("order", [0, 1])
def test_tank_shortfall_in_either_order(order):
    light = {"top": 581.1, "bottom": 738.3}
    heavy = {"top": 674.4, "bottom": 824.2}
    extracted, schematic = (heavy, light) if order == 0 else (light, heavy)
    short = tank_shortfall(extracted, schematic, 51.7, tolerance=5)
    if order == 0:
        assert short == {}
    else:
        assert short == pytest.approx({"top": 674.4 + 51.7 - 5 - 581.1, "bottom": 824.2 + 51.7 - 5 - 738.3})


def test_tank_shortfall_per_band_and_tolerance():
    schematic = {"top": 586.6, "bottom": 765.4}
    assert tank_shortfall({"top": 640.0, "bottom": 800.0}, schematic, 51.7, tolerance=5) == pytest.approx({"bottom": 12.1})
    assert tank_shortfall({"top": 640.0, "bottom": 800.0}, schematic, 51.7, tolerance=20) == {}
    with pytest.raises(ValueError):
        tank_shortfall({"top": 640.0}, schematic, 51.7)


def test_a_run_without_its_figures_fails(monkeypatch, tmp_path):
    def simulate(deck, name, where, params=None, may_fail=(), extra=()):
        return nglib.Run(name, tmp_path, "", 0.0, {"tank_top_ff": 600.0, "gd_pair": 0.5})

    monkeypatch.setattr(nglib, "simulate", simulate)
    with pytest.raises(nglib.SimulationError):
        tank_capacitance(tmp_path / "core.spice", None, "tank")
    with pytest.raises(nglib.SimulationError):
        fringe_table(None)


def test_garbled_wiring_value_fails():
    with pytest.raises(NetlistError):
        wiring_on_tank(netlist("Cw0 p n 1.2e-14", "Cw1 p vss 4e-1x4", "Cw2 n vss 2e-14"))


@pytest.mark.parametrize("short", [{"bottom": 12.1}, None])
def test_make_layout_keeps_no_netlist_that_fails_the_check(monkeypatch, tmp_path, short):
    def check_tank(core, text, folder):
        if short is None:
            raise nglib.SimulationError("tank_extracted: exit 1")
        return {"top": 640.0, "bottom": 800.0}, {"top": 586.6, "bottom": 765.4}, 51.7, short

    source, target = tmp_path / "magic.spice", tmp_path / "merged.spice"
    source.write_text((CASES / "magic_small.spice").read_text())
    monkeypatch.setattr(vco_range, "check_tank", check_tank)
    monkeypatch.setattr("sys.argv", ["vco_range", str(source), str(target)])
    with pytest.raises(SystemExit) as stop:
        vco_range.main()
    assert stop.value.code != 0 and not target.exists()
