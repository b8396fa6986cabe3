"""Resistance of the budgeted paths in Magic's netlist of vco_core extracted with resistance."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# NETLIST

def read(path):
    """Wire resistors [(a, b, ohms)] and MOS lines [(drain, gate, source, body)] of an RC netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    resistors, devices = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("Rw"):
            try:
                resistors.append((words[1], words[2], float(words[3])))
            except (IndexError, ValueError):
                raise MeasureError(f"unparsed resistor: {line}") from None
        elif line.startswith("X") and "sg13_lv_nmos" in words:
            devices.append(tuple(words[1:5]))
    if not resistors:
        raise MeasureError(f"{path}: no wire resistors (extracted without resistance?)")
    return resistors, devices


def capacitors(path):
    """MIM capacitors [(top, bottom)] of an RC netlist."""
    return [tuple(line.split()[1:3]) for line in Path(path).read_text().splitlines()
            if line.startswith("X") and "cap_cmim" in line.split()]


def net_of(node):
    """Magic names a net's pieces NET__..."""
    return node.split("__")[0]


# RESISTANCE

def joined(resistors, port, targets):
    """Resistance from port to every target node joined together, through the resistors of port's net.
    port may also be a list of nodes, joined as well."""
    ports = sorted({port} if isinstance(port, str) else set(port))
    net = net_of(ports[0]) if ports else ""
    pieces = [(a, b, ohms) for a, b, ohms in resistors if net_of(a) == net and net_of(b) == net]
    if any(ohms <= 0 for *_, ohms in pieces):
        raise MeasureError(f"{net}: a resistor of zero or negative value")
    nodes = sorted({node for a, b, _ in pieces for node in (a, b)})
    targets = sorted(set(targets))
    if not ports or any(node not in nodes for node in ports) or not targets or any(target not in nodes for target in targets):
        raise MeasureError(f"{net}: the port or a target is not on the net's resistors")
    if set(ports) & set(targets):
        return 0.0
    # the targets are one node, the ports another, which is ground; 1 A into the targets
    others = [node for node in nodes if node not in targets and node not in ports]
    index = {node: position + 2 for position, node in enumerate(others)} | {node: 0 for node in targets} \
        | {node: 1 for node in ports}
    size = len(others) + 2
    conductance = np.zeros((size, size))
    for a, b, ohms in pieces:
        i, j = index[a], index[b]
        if i != j:
            conductance[i, i] += 1 / ohms
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms
    keep = [position for position in range(size) if position != 1]
    reduced = conductance[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(0)] = 1.0
    try:
        voltages = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise MeasureError(f"{net}: a target is not reached from the port") from None
    return float(voltages[keep.index(0)])


def terminals(devices, gate_nets, net):
    """Drain and source pieces on net of the devices whose gate lies on one of gate_nets."""
    return [node for drain, gate, source, _ in devices if net_of(gate) in gate_nets
            for node in (drain, source) if net_of(node) == net]


def paths(resistors, devices, plates=()):
    """The tank rails from their ports to the pair's drains, and vss and the tail's common node to the tail
    devices' terminals."""
    found = {}
    for rail, other in (("p", "n"), ("n", "p")):
        found[f"{rail}_to_pair_ohm"] = joined(resistors, rail, terminals(devices, {other}, rail))
    found["vss_to_tail_ohm"] = joined(resistors, "vss", terminals(devices, {"tail_gate"}, "vss"))
    # the tail's drains and the pair's sources each joined, as the drawing's table counts them
    tail_drains = terminals(devices, {"tail_gate"}, "tail")
    found["tail_to_pair_ohm"] = joined(resistors, tail_drains, terminals(devices, {"p", "n"}, "tail"))
    for half, gate in (("p", "n"), ("n", "p")):
        found[f"tail_to_pair_{half}_ohm"] = joined(resistors, tail_drains, terminals(devices, {gate}, "tail"))

    # capacitor returns across the centre line: the fixed capacitor's channels and each slice's varactor gates
    found["fixed_p_to_n_ohm"] = joined(resistors, terminals(devices, {"p"}, "fixed_channel"),
                                       terminals(devices, {"n"}, "fixed_channel"))
    for number in (1, 2, 3):
        gates = {side: [gate for drain, gate, source, _ in devices if net_of(gate) == "vtune"
                        and net_of(drain) == f"var{number}_{side}"] for side in ("p", "n")}
        found[f"vtune_var{number}_p_to_n_ohm"] = joined(resistors, gates["p"], gates["n"])

    # each rail's port to the fixed capacitor's gates
    for rail in ("p", "n"):
        gates = [gate for drain, gate, *_ in devices if net_of(gate) == rail and net_of(drain) == "fixed_channel"]
        found[f"{rail}_to_fixed_gate_ohm"] = joined(resistors, rail, gates)

    # each rail's port to the gates of the pair device that it drives
    for rail in ("p", "n"):
        gates = [gate for drain, gate, source, _ in devices if net_of(gate) == rail and net_of(source) == "tail"
                 or net_of(gate) == rail and net_of(drain) == "tail"]
        found[f"{rail}_to_pair_gate_ohm"] = joined(resistors, rail, gates)
    return found | plate_paths(resistors, plates)


def plate_paths(resistors, plates):
    """Each rail's port to the top plate of every MIM capacitor on it, the bands' share of the rail."""
    return {f"{net_of(top)}_to_{net_of(bottom)}_plate_ohm": joined(resistors, net_of(top), [top])
            for top, bottom in plates if net_of(top) in ("p", "n") and net_of(bottom) != net_of(top)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/rc/vco_core.spice")
    arguments = parser.parse_args()
    for name, ohms in paths(*read(arguments.netlist), capacitors(arguments.netlist)).items():
        print(f"{name} = {ohms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
