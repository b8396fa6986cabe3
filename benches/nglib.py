"""ngspice runs for the NESKO benches, under signoff or by hand at one corner."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    corner: str
    process: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path


def corners():
    """The corners of the locked limits, by name."""
    text = (ROOT / "signoff/nesko.limits.toml").read_text()
    found = {}
    for entry in tomllib.loads(text)["corner"]:
        found[entry["name"]] = {"res": "typ", "cap": "typ", "hbt": "typ"} | entry
    return found


def setup(corner=None, folder=None):
    """Under signoff the header and netlist are given; by hand they are written for one corner."""
    if os.environ.get("SIGNOFF_HEADER") and corner is None:
        return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED", ""),
                     Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    name = corner or os.environ.get("NESKO_CORNER", "tt")
    entry = corners()[name]
    folder = Path(folder or ROOT / "build/dev" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sections = {"MOSlv": f"mos_{entry['process']}", "MOShv": f"mos_{entry['process']}", "RES": f"res_{entry['res']}",
                "CAP": f"cap_{entry['cap']}", "HBT": f"hbt_{entry['hbt']}",
                "DIO": f"dio_{entry['process'] if entry['process'] in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))))
    return Setup(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), "", folder, header, netlist)


def head(title, where, stdcells=False):
    """The first lines of every deck: title, models, kit cells where needed, and the project's cells."""
    lines = [f"* {title}", f".include {where.header}"]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    lines.append(f".include {where.netlist}")
    return "\n".join(lines) + "\n"


def _spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.M | re.I)


def run(deck, name, where, may_fail=()):
    """Run one deck in the corner's folder; return ngspice's output. Any error or unexpected failed measure raises."""
    path = where.folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=_spiceinit(where.folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=where.folder, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (where.folder / f"{name}.log").write_text(text)
    failed = {(one or two).lower() for one, two in FAILED.findall(text)} - {word.lower() for word in may_fail}
    problem = ERRORS.search(text)
    if done.returncode != 0 or problem or failed:
        reason = problem.group(0) if problem else f"failed measures {sorted(failed)}" if failed else f"exit {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {where.folder / (name + '.log')}")
    return text


def values(text):
    """Every 'name = number' line of a log, the last one of each name winning."""
    found = {}
    for key, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\b", text):
        found[key.lower()] = float(number)
    return found
