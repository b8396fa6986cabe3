import pytest

from benches import rc_admittance

CORE = """.subckt vco_core p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail vdd vss
X0 p__d1 n__g1 tail__s1 vss sg13_lv_nmos w=2u l=0.2u rfmode=1
X1 tail__s2 p__g1 n__d1 vss sg13_lv_nmos w=2u l=0.2u rfmode=1
X2 fixed_channel__c1 p__f1 fixed_channel__c1 vss sg13_lv_nmos w=1u l=0.13u rfmode=1
X3 fixed_channel__c2 p__f2 fixed_channel__c2 vss sg13_lv_nmos w=1u l=0.13u rfmode=1
X4 p__t1 var1_p__b1 cap_cmim w=21u l=21u
X5 var1_p__v1 vtune__g1 var1_p__v1 vss sg13_lv_nmos w=1u l=0.26u rfmode=1
X6 p__t2 bank2_p__b1 cap_cmim w=10u l=10u
X7 bank2_p__s1 b2 bank2_n__s1 vss sg13_lv_nmos w=2u l=0.13u
Rw0 p p__f1 0.5
.ends vco_core
"""


def test_margin_known_answer_and_sign():
    # 3 mS of negative conductance against 2.5 mS of coil loss starts with a ratio of 1.2
    found = {"core_g_ms": -3.0, "coil_g_ms": 2.5, "resonance_ghz": 5.77}
    assert rc_admittance.margin(found)["start_ratio"] == pytest.approx(1.2)
    # a core that loses energy has a negative ratio, not the same one
    assert rc_admittance.margin(found | {"core_g_ms": 3.0})["start_ratio"] == pytest.approx(-1.2)
    # half the coil's loss doubles the ratio
    assert rc_admittance.margin(found | {"coil_g_ms": 1.25})["start_ratio"] == pytest.approx(2.4)


def test_margin_rejects_missing_or_wrong_figures():
    with pytest.raises(rc_admittance.MeasureError):
        rc_admittance.margin({"core_g_ms": -3.0, "resonance_ghz": 5.77})
    with pytest.raises(rc_admittance.MeasureError):
        rc_admittance.margin({"core_g_ms": -3.0, "coil_g_ms": -2.5, "resonance_ghz": 5.77})


def test_groups_join_each_capacitor_to_its_port():
    sets = rc_admittance.groups(CORE)
    assert sets["fixed gates"] == [["p", "p__f1", "p__f2"]]
    assert sets["pair gates"] == [["n", "n__g1"], ["p", "p__g1"]]
    # the second finger is drawn with its source on the rail
    assert sets["rails"] == [["p", "p__d1"], ["n", "n__d1"]]
    assert sets["tail"] == [["tail__s1", "tail__s2"]]
    assert ["p", "p__t1"] in sets["plates"] and ["var1_p__b1", "var1_p__v1"] in sets["plates"]
    assert sets["capacitor ports"] == [["p", "p__f1", "p__f2", "p__t1", "p__t2"]]


def test_bypassed_ties_every_node_before_ends():
    text = rc_admittance.bypassed(CORE, [["p", "p__f1", "p__f2"]])
    body = text[:text.index(".ends vco_core")]
    assert "Rbypass0 p p__f1 0.001" in body and "Rbypass1 p p__f2 0.001" in body
    with pytest.raises(rc_admittance.MeasureError):
        rc_admittance.bypassed(CORE.replace(".ends vco_core", ".ends"), [["p", "p__f1"]])


def test_garbled_netlist_fails():
    with pytest.raises(rc_admittance.MeasureError):
        rc_admittance.devices("* nothing here\n")
    with pytest.raises(rc_admittance.MeasureError):
        rc_admittance.devices("X0 p n\n")
    # a core without its fixed capacitor leaves a group with nothing to join
    with pytest.raises(rc_admittance.MeasureError):
        rc_admittance.groups("\n".join(line for line in CORE.splitlines() if "fixed_channel" not in line))
