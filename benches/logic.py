"""The logic bench: nesko_ctrl through Yosys, its reset test in Icarus and its cocotb bench closed around
the model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from benches import controller
from benches.controller import ROOT, SimulationError

sys.path.insert(0, str(ROOT / "tb"))
from ctrl_cases import CASE_COUNT  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_FIGURES = ("reset_checks", "reset_wrong_values", "unknown_outputs")


def run(command, folder, name, env=None):
    """A tool run whose output is kept in folder/name.log; a missing tool or a crash raises."""
    if shutil.which(command[0]) is None:
        raise SimulationError(f"missing tool: {command[0]}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{' '.join(command[:2])} exited {done.returncode}; see {folder}/{name}.log")
    return done.stdout


# YOSYS
def parse_cells(text):
    """Cell count of the last 'stat' table in a Yosys log."""
    found = re.findall(r"^\s*(\d+)\s+cells\s*$", text, re.MULTILINE)
    if not found:
        found = re.findall(r"Number of cells:\s+(\d+)", text)
    if not found:
        raise SimulationError("Yosys printed no cell count")
    return int(found[-1])


def synthesis(folder):
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {' '.join(str(path) for path in RTL)} --top nesko_ctrl; synth -top nesko_ctrl; stat"
    return parse_cells(run(["yosys", "-p", script], folder, "yosys", env))


# RESET TEST
def parse_reset(text):
    """reset_checks, reset_wrong_values and unknown_outputs from the reset test's output."""
    figures = {}
    for name in RESET_FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"reset test: {name} printed {len(found)} times, once expected")
        figures[name] = int(found[0])
    if figures["reset_checks"] == 0:
        raise SimulationError("reset test made no checks")
    return figures


def reset_test(folder):
    image = Path(folder) / "ctrl_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in RTL] + [str(ROOT / "tb" / "ctrl_reset_tb.sv")],
        folder, "reset_build")
    return parse_reset(run(["vvp", "-n", str(image)], folder, "reset"))


# COCOTB BENCH
def parse_results(path, expected):
    """(cases, misses) from a cocotb results XML; misses are (name, message). A missing file, a file that
    does not parse or fewer cases than expected raise."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SimulationError(f"{path} does not parse: {error}") from None
    cases, misses = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"{path}: a test case without a name")
        cases.append(name)
        for tag in ("failure", "error"):
            for found in case.findall(tag):
                lines = (found.get("message") or found.text or tag).strip().splitlines()
                misses.append((name, lines[0] if lines else tag))
        if case.find("skipped") is not None:
            misses.append((name, "skipped"))
    if len(cases) != expected or len(set(cases)) != len(cases):
        raise SimulationError(f"{path}: {len(cases)} cases ({len(set(cases))} distinct), {expected} expected")
    return cases, misses


def settings():
    tables, measured = {}, []
    for corner in ("tt", "ss", "ff"):
        path, is_measured = controller.corner_table(corner)
        tables[corner] = str(path)
        measured.append(is_measured)
    parameters = controller.trim_parameters()
    return {"bands": tables, "trim_numerator": parameters["TRIM_NUMERATOR"],
            "trim_offset": parameters["TRIM_OFFSET"], "trim_cycles": parameters["TRIM_CYCLES"],
            "bias_start": controller.WORST_SETTLING_S}, \
        parameters, sum(measured)


def bench(folder, test_filter=None, expected=CASE_COUNT):
    found, parameters, measured = settings()
    runner = controller.build(folder, parameters)
    results = controller.simulate(runner, folder, "test_ctrl", found, test_filter)
    return parse_results(results, expected), measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--filter", help="run only the cocotb cases matching this regular expression")
    parser.add_argument("--expect", type=int, default=CASE_COUNT, help="cases that the filter leaves")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    cells = synthesis(folder)
    reset = reset_test(folder)
    (cases, misses), measured = bench(folder / "cocotb", arguments.filter, arguments.expect)

    for name, message in misses:
        print(f"miss: {name}: {message}")
    print(f"band_tables_measured = {measured}")
    print(f"synth_cells = {cells}")
    print(f"logic_cases = {len(cases)}")
    print(f"reset_wrong_values = {reset['reset_wrong_values']}")
    print(f"failures = {len(misses) + reset['reset_wrong_values']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"logic_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, FileNotFoundError, ValueError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(2)
