import pytest

from benches import rc_paths

# port p, 10 ohm to a branch point, 20 and 60 ohm on to two drains; a separate 5 ohm piece of n
NETWORK = [("p", "p__a", 10.0), ("p__a", "p__d1", 20.0), ("p__a", "p__d2", 60.0), ("n", "n__d1", 5.0)]


def test_joined_known_answer():
    # 10 + 20 || 60 = 25 ohm to both drains at once; 30 ohm to the first alone
    assert rc_paths.joined(NETWORK, "p", ["p__d1", "p__d2"]) == pytest.approx(25.0)
    assert rc_paths.joined(NETWORK, "p", ["p__d1"]) == pytest.approx(30.0)
    assert rc_paths.joined(NETWORK, "p", ["p__d2"]) == pytest.approx(70.0)



def test_joined_from_several_ports():
    # p__a and p__b joined as the port: 20 || 40 to p__c, then 10 to p__d1
    network = [("p__a", "p__c", 20.0), ("p__b", "p__c", 40.0), ("p__c", "p__d1", 10.0)]
    assert rc_paths.joined(network, ["p__a", "p__b"], ["p__d1"]) == pytest.approx(20 * 40 / 60 + 10)
    assert rc_paths.joined(network, ["p__b"], ["p__d1"]) == pytest.approx(50.0)
    assert rc_paths.joined(network, ["p__a"], ["p__d1"]) == pytest.approx(30.0)

def test_joined_in_either_order():
    forward = rc_paths.joined(NETWORK, "p", ["p__d1", "p__d2"])
    backward = rc_paths.joined(list(reversed(NETWORK)), "p", ["p__d2", "p__d1"])
    assert forward == pytest.approx(backward)


def test_joined_rejects_garbled_input():
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.joined(NETWORK, "p", [])                        # nothing to reach
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.joined(NETWORK, "p", ["p__elsewhere"])          # not on the net
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.joined(NETWORK + [("p__x", "p__y", 1.0)], "p", ["p__y"])  # no path from the port
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.joined(NETWORK + [("p__a", "p__d3", 0.0)], "p", ["p__d1"])


def test_terminals_of_the_pair():
    devices = [("p__d1", "n__g1", "tail__s1", "vss__b1"), ("tail__s2", "p__g2", "n__d2", "vss__b2"),
               ("vss__s3", "tail_gate__g3", "tail__d3", "vss__b3")]
    assert rc_paths.terminals(devices, {"n"}, "p") == ["p__d1"]
    assert rc_paths.terminals(devices, {"p"}, "n") == ["n__d2"]
    assert rc_paths.terminals(devices, {"tail_gate"}, "vss") == ["vss__s3"]


def test_read_rejects_a_missing_or_unresisted_netlist(tmp_path):
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.read(tmp_path / "none.spice")
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt x p n\nC0 p n 1f\n.ends\n")
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.read(plain)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("Rw0 p p__a ten\n")
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.read(garbled)


def test_plates_reached_from_their_rail(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("X0 p__t1 bank2_p__b1 cap_cmim w=10u l=10u\nX1 p__d1 n__g tail__s vss sg13_lv_nmos w=2u\n"
                       "X2 p__t2 n__b2 cap_cmim w=4u l=4u\n")
    plates = rc_paths.capacitors(netlist)
    assert plates == [("p__t1", "bank2_p__b1"), ("p__t2", "n__b2")]
    # 0.1 + 0.3 ohm to the bank plate, 0.1 + 0.2 to the one across p and n
    resistors = [("p", "p__a", 0.1), ("p__a", "p__t1", 0.3), ("p__a", "p__t2", 0.2)]
    found = rc_paths.plate_paths(resistors, plates)
    assert found == {"p_to_bank2_p_plate_ohm": pytest.approx(0.4), "p_to_n_plate_ohm": pytest.approx(0.3)}
    with pytest.raises(rc_paths.MeasureError):
        rc_paths.plate_paths(resistors, [("p__t3", "bank1_p__b1")])
