"""Extracted vco_core with its identical parallel fingers merged, for the range deck and the loop benches."""

import argparse
import re
import sys
from pathlib import Path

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


def device_count(text):
    """Transistors in a netlist, counting m."""
    total = 0
    for line in text.splitlines():
        if re.match(r"^X\S+\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I):
            found = re.search(r"\bm=(\d+)\b", line)
            total += int(found.group(1)) if found else 1
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    if not arguments.source.is_file():
        sys.exit(f"no netlist {arguments.source}")
    text = arguments.source.read_text()
    merged = merge_parallel(text)
    if device_count(merged) != device_count(text):
        sys.exit("merged netlist lost transistors")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(merged)
    print(f"{arguments.target}: {device_count(text)} transistors in {merged.count(' sg13_')} lines, from {arguments.source}")


if __name__ == "__main__":
    main()
