"""Extracted vco_core with its identical parallel fingers merged, for the range deck and the loop benches."""

import argparse
import re
import sys
from pathlib import Path

from benches import nglib

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)((?:\s+\S+=\S+)*)\s*$", re.I)


class NetlistError(ValueError):
    pass


def merge_parallel(text):
    """The netlist with identical parallel MOS devices written once with m=count, in order of first use.

    Magic writes every finger as a device, about 950 for the core, which made a transient 24 times slower
    than the schematic's. Fingers that share all four nets, the model and every parameter are exactly one
    device with m, so the merged netlist simulates as Magic's does. Every other line is kept.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")

    groups, order, kept = {}, [], []
    for line in lines:
        if not re.match(r"^X\S+\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I):
            kept.append(line)
            continue
        match = DEVICE.match(line)
        if not match:
            raise NetlistError(f"unparsed device line: {line}")
        name, *nets, model, rest = match.groups()
        values = dict(word.split("=", 1) for word in rest.split())
        if "m" in {key.lower() for key in values}:
            raise NetlistError(f"{name} already has m")
        key = (model, tuple(nets), tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = [name, 0]
            order.append(key)
            kept.append(key)
        groups[key][1] += 1

    written = []
    for item in kept:
        if isinstance(item, str):
            written.append(item)
            continue
        model, nets, values = item
        name, count = groups[item]
        words = [name, *nets, model, *(f"{key}={value}" for key, value in values)]
        if count > 1:
            words.append(f"m={count}")
        written.append(" ".join(words))
    return "\n".join(written) + "\n"


# GATE FRINGE PER MODEL
# The terms of sg13g2_moslv_parm.lib that pre_layout switches, and the geometry they scale with.
EPSILON_OXIDE = 3.9 * 8.8541878128e-12
KIT = {
    "sg13_lv_nmos": {"tox": 2.2404e-9, "lov": 9e-9, "dlq": 20e-9, "wot": -1e-8, "dwq": -1e-8, "dwq_rf": 4.8062e-7,
                     "cfrw_rf": 3.8525e-17},
    "sg13_lv_pmos": {"tox": 1.9704e-9, "lov": 8.85e-9, "dlq": 30e-9, "wot": 1.5e-8, "dwq": 1.5e-8, "dwq_rf": 4.7599e-7,
                     "cfrw_rf": 1.2382e-16},
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE value with an optional scale letter (2u, 0.13u, 1e-6)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip(), re.I)
    if not found:
        raise NetlistError(f"unreadable value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def fringe_parts(model, values):
    """The kit's terms that pre_layout=0 takes from one device, in F a side (drain or source).

    overlap: the overlap length lov, shortened by pre_layout=0, over the charge width WEcv of every finger.
    outer: the rf cell's outer fringe cfrw over Wcv, once for the device.
    channel: half of the charge length dlq that pre_layout=0 also shortens, at its geometric value.
    """
    if model.lower() not in KIT:
        raise NetlistError(f"no fringe known for {model}")
    kit = KIT[model.lower()]
    width = number(values.get("w", "0"))
    fingers = round(number(values.get("ng", "1")))
    count = round(number(values.get("m", "1")))
    rf = round(number(values.get("rfmode", "0")))
    if width <= 0 or fingers < 1 or count < 1 or rf not in (0, 1):
        raise NetlistError(f"{model}: w, ng, m or rfmode out of range in {values}")
    finger = width / fingers
    charge_width = finger - 2 * kit["wot"] + kit["dwq"] + rf * kit["dwq_rf"]
    fringe_width = finger + kit["dwq"] + rf * kit["dwq_rf"]
    oxide = EPSILON_OXIDE / kit["tox"]
    return {"overlap": count * fingers * oxide * charge_width * kit["lov"],
            "outer": count * rf * kit["cfrw_rf"] * fringe_width / 1e-6,
            "channel": count * fingers * oxide * charge_width * kit["dlq"] / 2}


def fringe_per_side(model, values):
    """The fringe restored on each of drain and source, in F: the overlap and outer parts.

    The dlq part is left out. It moves channel charge, which the model counts at about 70 % in strong inversion
    and hardly at all in depletion, so it is no fixed field to the contacts. Added at its geometric value it
    gave the tank 35-49 fF more than pre_layout=1 on every extracted device.
    """
    parts = fringe_parts(model, values)
    return parts["overlap"] + parts["outer"]


def restore_fringe(text):
    """The netlist with a fixed capacitor from every pre_layout=0 device's gate to its drain and to its source.

    signoff extracts every MOS with pre_layout=0, which takes the gate's fringe to the contacts inside the fingers
    out of the model, and Magic draws only the wiring outside the device, so neither side holds that fringe.
    The capacitors go in just before .ends, one for each pair of nets, and a gate tied to its drain or source
    gets none on that side.
    """
    added = {}
    for line in text.splitlines():
        if not re.match(r"^X\S+\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I):
            continue
        match = DEVICE.match(line)
        if not match:
            raise NetlistError(f"unparsed device line: {line}")
        name, drain, gate, source, _, model, rest = match.groups()
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in rest.split())}
        if number(values.get("pre_layout", "1")) != 0:
            continue
        side = fringe_per_side(model, values)
        for net in (drain, source):
            if net != gate:
                key = tuple(sorted((gate, net)))
                added[key] = added.get(key, 0.0) + side
    if not added:
        return text
    lines = text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    written = ["* gate fringe inside the fingers, dropped by pre_layout=0 and not drawn by Magic"]
    written += [f"Cfringe{index} {first} {second} {value:.5g}" for index, ((first, second), value) in enumerate(added.items())]
    return "\n".join(lines[:end] + written + lines[end:]) + "\n"


def fringe_total(text):
    """Capacitance in F of the restored fringe in a netlist."""
    return sum(number(line.split()[3]) for line in text.splitlines() if line.startswith("Cfringe"))


# TANK CHECK
TANK_TOLERANCE_FF = 5.0  # the wiring's 13 fF a side to bank plates and slices counts in series with them
FRINGE_STATES = {  # finger of the fringe deck: model, w, rfmode, instance of vco_core it stands for
    "pair": ("sg13_lv_nmos", "2u", 1, "XM1, XM2"), "off": ("sg13_lv_nmos", "2u", 0, "XM13-XM15 off"),
    "on": ("sg13_lv_nmos", "2u", 0, "XM13-XM15 on"), "fixed": ("sg13_lv_nmos", "1u", 1, "XM11, XM12"),
    **{f"var{slice}_{end}": ("sg13_lv_nmos", "1u", 1, f"slice {slice} at vtune {level}")
       for slice in (1, 2, 3) for end, level in (("low", "0.30"), ("high", "0.85"))},
}


def wiring_on_tank(text):
    """Magic's wiring between p and n in fF, differential: p to n in full, each side to any other net as to ground."""
    between, sides = 0.0, {"p": 0.0, "n": 0.0}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C") or words[0].startswith("Cfringe"):
            continue
        first, second, value = words[1], words[2], number(words[3]) * 1e15
        if {first, second} == {"p", "n"}:
            between += value
        elif first in sides or second in sides:
            sides[first if first in sides else second] += value
    if between == 0 or min(sides.values()) == 0:
        raise NetlistError("no wiring on p and n")
    return between + sides["p"] * sides["n"] / (sides["p"] + sides["n"])


def tank_capacitance(core, where, name):
    """The tank's differential capacitance in fF at the top and bottom bands, with core as vco_core."""
    run = nglib.simulate("vco_core_tank", name, where, extra=[(ROOT / "circuits/bias.sp", "bias.spice"), (core, "core.spice")])
    missing = {"tank_top_ff", "tank_bottom_ff"} - set(run.found)
    if missing:
        raise nglib.SimulationError(f"{name}: no {sorted(missing)} in {run.folder}")
    return {"top": run.found["tank_top_ff"], "bottom": run.found["tank_bottom_ff"]}


def tank_shortfall(extracted, schematic, wiring, tolerance=TANK_TOLERANCE_FF):
    """Bands where the extracted tank holds less than the schematic's plus the wiring, less tolerance, in fF."""
    if set(extracted) != set(schematic):
        raise ValueError(f"bands differ: {sorted(extracted)} and {sorted(schematic)}")
    return {band: schematic[band] + wiring - tolerance - extracted[band] for band in extracted
            if extracted[band] < schematic[band] + wiring - tolerance}


def fringe_table(where):
    """Each finger's capacitance that pre_layout=0 takes, from the fringe deck and from the kit's terms, in fF a side."""
    run = nglib.simulate("vco_core_fringe", "fringe", where)
    rows = []
    for state, (model, width, rf, stands_for) in FRINGE_STATES.items():
        keys = [f"{part}_{state}" for part in ("gd", "gs", "gb")]
        if any(key not in run.found for key in keys):
            raise nglib.SimulationError(f"fringe: no {state} in {run.folder}")
        parts = fringe_parts(model, {"w": width, "rfmode": str(rf)})
        rows.append({"state": state, "stands_for": stands_for, "deck_drain": run.found[keys[0]],
                     "deck_source": run.found[keys[1]], "deck_body": run.found[keys[2]],
                     "overlap": parts["overlap"] * 1e15, "outer": parts["outer"] * 1e15,
                     "channel": parts["channel"] * 1e15})
    return rows


def check_tank(core, source_text, folder):
    """The corrected core against the bare schematic at tt; returns the figures and the bands that fall short."""
    where = nglib.setup("tt", folder)
    extracted = tank_capacitance(core, where, "tank_extracted")
    schematic = tank_capacitance(ROOT / "circuits/vco_core.sp", where, "tank_schematic")
    wiring = wiring_on_tank(source_text)
    return extracted, schematic, wiring, tank_shortfall(extracted, schematic, wiring)


def device_count(text):
    """Transistors in a netlist, counting m."""
    total = 0
    for line in text.splitlines():
        if re.match(r"^X\S+\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I):
            found = re.search(r"\bm=(\d+)\b", line)
            total += int(found.group(1)) if found else 1
    return total


def print_fringe(corner):
    rows = fringe_table(nglib.setup(corner, ROOT / "build/fringe" / corner))
    print(f"fF a side, one finger, {corner}: deck is pre_layout=1 less 0; overlap, outer and channel from the kit's terms")
    print("| finger | in vco_core | deck, drain | deck, source | deck, body | overlap | outer | overlap + outer | channel |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['state']} | {row['stands_for']} | {row['deck_drain']:.3f} | {row['deck_source']:.3f} | "
              f"{row['deck_body']:.3f} | {row['overlap']:.3f} | {row['outer']:.3f} | "
              f"{row['overlap'] + row['outer']:.3f} | {row['channel']:.3f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, nargs="?")
    parser.add_argument("target", type=Path, nargs="?")
    parser.add_argument("--fringe", metavar="CORNER", help="print each finger's fringe, deck against the kit's terms")
    arguments = parser.parse_args()
    if arguments.fringe:
        print_fringe(arguments.fringe)
        return
    if arguments.source is None or arguments.target is None:
        parser.error("source and target are needed")
    if not arguments.source.is_file():
        sys.exit(f"no netlist {arguments.source}")
    text = arguments.source.read_text()
    merged = merge_parallel(text)
    if device_count(merged) != device_count(text):
        sys.exit("merged netlist lost transistors")
    corrected = restore_fringe(merged)
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(corrected)
    print(f"{arguments.target}: {device_count(text)} transistors in {merged.count(' sg13_')} lines, "
          f"{fringe_total(corrected) * 1e15:.1f} fF of gate fringe restored, from {arguments.source}")

    # The netlist is removed when it falls short or the check can't run, so that no bench simulates a tank
    # lighter than its devices.
    try:
        extracted, schematic, wiring, short = check_tank(arguments.target, text, arguments.target.parent / "tank")
    except (nglib.SimulationError, NetlistError) as error:
        arguments.target.unlink()
        sys.exit(f"tank check: {error}")
    for band in ("top", "bottom"):
        print(f"tank at the {band} band, tt: extracted {extracted[band]:.1f} fF, schematic {schematic[band]:.1f} fF, "
              f"wiring on p and n {wiring:.1f} fF, tolerance {TANK_TOLERANCE_FF:.0f} fF")
    if short:
        arguments.target.unlink()
        sys.exit("extracted tank under the schematic's plus its wiring by "
                 + ", ".join(f"{value:.1f} fF at the {band} band" for band, value in short.items()))


if __name__ == "__main__":
    main()
