"""Small-signal start-up margin of vco_core at its weakest point, with groups of its wiring bypassed."""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

from benches import nglib
from benches.rc_paths import net_of

ROOT = Path(__file__).resolve().parents[1]
LOADS = ["coil", "vco_buf", "out_buf", "bias"]
BYPASS_OHM = 1e-3


class MeasureError(ValueError):
    pass


# DEVICES

def devices(text):
    """Every X line of the core's netlist as (nodes, model)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word.startswith(("sg13_", "cap_", "rppd"))), None)
        if model is None or words.index(model) < 3:
            raise MeasureError(f"unparsed device: {line}")
        found.append((words[1:words.index(model)], model))
    if not found:
        raise MeasureError("no devices in the netlist")
    return found


def groups(text):
    """Node sets that a variant joins: each set is tied to its first node by BYPASS_OHM."""
    found = {"rails": [], "pair gates": [], "fixed gates": [], "fixed channels": [], "plates": [],
             "varactor gates": [], "bank": [], "tail": [], "capacitor ports": []}
    plates, varactor_channels, vtune = {}, {}, {}
    for nodes, model in devices(text):
        nets = [net_of(node) for node in nodes]
        if model == "sg13_lv_nmos":
            drain, gate, source = nodes[:3]
            if nets[1] in ("p", "n") and "tail" in (nets[0], nets[2]):
                # a pair finger, drawn either way round: one end on the rail, the other on the tail
                rail, tail = (drain, source) if nets[2] == "tail" else (source, drain)
                found["rails"].append((net_of(rail), rail))
                found["pair gates"].append((nets[1], gate))
                found["tail"].append(("tail", tail))
            elif nets[0] == "fixed_channel" and nets[1] in ("p", "n"):
                found["fixed gates"].append((nets[1], gate))
                found["capacitor ports"].append((nets[1], gate))
                found["fixed channels"] += [("fixed_channel", drain), ("fixed_channel", source)]
            elif nets[0].startswith("var") and nets[1] == "vtune":
                varactor_channels.setdefault(nets[0], []).append(drain)
                vtune.setdefault(nets[0][:4], []).append(gate)
            elif nets[1] == "tail_gate":
                found["tail"].append(("tail", drain if nets[0] == "tail" else source))
            elif nets[1] in ("b0", "b1", "b2"):
                found["bank"] += [(nets[0], drain), (nets[2], source)]
        elif model == "cap_cmim" and nets[0] in ("p", "n") and nets[1].startswith("var"):
            found["plates"].append((nets[0], nodes[0]))
            found["capacitor ports"].append((nets[0], nodes[0]))
            plates.setdefault(nets[1], []).append(nodes[1])
        elif model == "cap_cmim" and nets[0] in ("p", "n") and nets[1].startswith("bank"):
            found["bank"] += [(nets[0], nodes[0]), (nets[1], nodes[1])]
            found["capacitor ports"].append((nets[0], nodes[0]))
    sets = {}
    for name, pairs in found.items():
        by_net = {}
        for net, node in pairs:
            by_net.setdefault(net, []).append(node)
        # a rail's pieces join its port, a bias net's pieces join one another
        sets[name] = [[net] + nodes if net in ("p", "n") else nodes for net, nodes in by_net.items()]
    sets["plates"] += [plates[net] + varactor_channels.get(net, []) for net in sorted(plates)]
    sets["varactor gates"] = [["vtune"] + nodes for _, nodes in sorted(vtune.items())]
    for name, node_sets in sets.items():
        if not any(len(set(nodes)) > 1 for nodes in node_sets):
            raise MeasureError(f"group {name}: nothing to join")
    return sets


def bypassed(text, node_sets):
    """The netlist with each node set tied to its first node, before the core's .ends."""
    lines = []
    for nodes in node_sets:
        for node in sorted(set(nodes[1:]) - {nodes[0]}):
            lines.append(f"Rbypass{len(lines)} {nodes[0]} {node} {BYPASS_OHM}")
    marker = re.search(r"(?m)^\.ends vco_core", text)
    if marker is None:
        raise MeasureError("no .ends vco_core")
    return text[:marker.start()] + "\n".join(lines) + "\n" + text[marker.start():]


# MARGIN

def margin(found):
    """Start-up ratio: the core's negative conductance over the coil's loss at the resonance."""
    try:
        core, coil, ghz = found["core_g_ms"], found["coil_g_ms"], found["resonance_ghz"]
    except KeyError as missing:
        raise MeasureError(f"no {missing.args[0]} in the run") from None
    if coil <= 0:
        raise MeasureError(f"coil conductance {coil} mS is not a loss")
    return {"resonance_ghz": ghz, "core_g_ms": core, "coil_g_ms": coil, "start_ratio": -core / coil}


def run(corner, name, text):
    where = nglib.setup(corner, ROOT / "build/rc_admittance" / corner)
    netlist = where.folder / f"{name}.cells.spice"
    parts = [(ROOT / "circuits" / f"{cell}.sp").read_text() for cell in LOADS]
    netlist.write_text("\n".join(parts + [text]))
    where = replace(where, netlist=netlist)
    result = nglib.simulate("vco_core_admittance", name, where)
    return margin(result.found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/rc/vco_core.spice")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--variants", default="", help="comma-separated groups to bypass one at a time, or all")
    arguments = parser.parse_args()
    path = Path(arguments.netlist)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    text = path.read_text()
    variants = [("as extracted", [])]
    if arguments.variants:
        sets = groups(text)
        names = list(sets) if arguments.variants == "all" else arguments.variants.split(",")
        unknown = [name for name in names if name not in sets]
        if unknown:
            raise MeasureError(f"no group {', '.join(unknown)}; groups: {', '.join(sets)}")
        variants += [(name, sets[name]) for name in names]
        variants.append(("every group", [nodes for name in names for nodes in sets[name]]))
    print(f"{'variant':<16} {'GHz':>7} {'core mS':>8} {'coil mS':>8} {'ratio':>6}")
    for label, node_sets in variants:
        figures = run(arguments.corner, re.sub(r"\W+", "_", label), bypassed(text, node_sets))
        print(f"{label:<16} {figures['resonance_ghz']:7.4f} {figures['core_g_ms']:8.3f} {figures['coil_g_ms']:8.3f} "
              f"{figures['start_ratio']:6.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
