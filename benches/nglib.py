"""ngspice runs for the NESKO benches, under signoff or by hand at one corner."""

import fcntl
import os
import re
import shutil
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
# the kit's standard cells as drawn: make stdcells extracts their layouts (pre_layout=0 with each cell's wiring)
STDCELLS = ROOT / "build/extracted/stdcells.spice"
DECKS = ROOT / "benches/decks"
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


EXTRACTED = ROOT / "build/extracted/vco_core_merged.spice"


def use_extracted(where, extracted=EXTRACTED):
    """A by-hand setup's netlist with the drawn core's merged extraction (make layout) in place of the
    schematic vco_core, as signoff gives it to the benches."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise SimulationError(f"no extracted core {extracted}: run make layout")
    text = extracted.read_text()
    if not re.search(r"(?mi)^\.subckt\s+vco_core\s", text):
        raise SimulationError(f"{extracted} holds no vco_core subcircuit")
    parts = [path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp")) if path.name != "vco_core.sp"]
    where.netlist.write_text("\n".join(parts + [text]))
    return where


def _spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    path = folder / ".spiceinit"
    text = "\n".join(lines) + "\n"
    if not path.is_file() or path.read_text() != text:
        temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(text)
        temporary.replace(path)
    return str(folder)


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.M | re.I)


def jobs():
    """ngspice runs at once on this machine: NESKO_JOBS, else one a core."""
    if os.environ.get("NESKO_JOBS"):
        return max(1, int(os.environ["NESKO_JOBS"]))
    return max(1, os.cpu_count() or 1)


SLOTS = ROOT / "build/slots"


class _Slot:
    """count of the jobs() lock files under build/slots, held for one ngspice run (or for the flow's run).

    Every bench process of a signoff run takes its slots from the same folder, so three corners and every
    bench side by side never run more processes than the machine has cores. A process that dies drops its
    locks with it. A run of a higher priority leaves a marker while it waits, and runs of a lower one hold
    back until it has its slots (PRIORITIES)."""

    def __init__(self, priority=0, count=1):
        self.priority = priority
        self.count = min(count, jobs())
        self.handles = []

    def __enter__(self):
        SLOTS.mkdir(parents=True, exist_ok=True)
        marker = None
        if self.priority > 0:
            name = f"{self.priority}.{os.getpid()}.{threading.get_ident()}"
            marker = open(SLOTS / f"new.{name}", "a")
            fcntl.flock(marker, fcntl.LOCK_EX)
            os.replace(SLOTS / f"new.{name}", SLOTS / f"waiting.{name}")
        try:
            while len(self.handles) < self.count:
                if not _waiting_above(self.priority):
                    for index in range(jobs()):
                        handle = open(SLOTS / f"slot{index}", "a")
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            handle.close()
                            continue
                        self.handles.append(handle)
                        if len(self.handles) == self.count:
                            break
                if len(self.handles) < self.count:
                    time.sleep(0.2)
            return self
        finally:
            if marker is not None:
                (SLOTS / f"waiting.{name}").unlink(missing_ok=True)
                marker.close()

    def __exit__(self, *exc):
        for handle in self.handles:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()
        self.handles = []


def slots(count, priority):
    """count slots held together, for a tool that is not ngspice (the flow's two cores)."""
    return _Slot(priority, count)


def _waiting_above(priority):
    """A run of a higher priority is waiting: its marker is locked by the process that waits. A marker that
    nobody holds was left by a process that died, and is removed."""
    for path in SLOTS.glob("waiting.*"):
        if int(path.name.split(".")[1]) <= priority:
            continue
        try:
            with open(path) as marker:
                fcntl.flock(marker, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except FileNotFoundError:
            continue
        except BlockingIOError:
            return True
        path.unlink(missing_ok=True)
    return False


# The loop bench's settling and whole-loop runs set the length of a whole signoff run, so they go first; the
# start-up bench's two runs sit under a short time-out; the mismatch samples fill the cores last.
PRIORITIES = {"loop": 5, "startup": 4, "flow": 3, "calibration": 2, "blocks": 1, "sample": 0}
PRIORITY = 0  # set by each bench from PRIORITIES


def _ngspice(path, folder, name, may_fail, corner_folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=_spiceinit(folder), OMP_NUM_THREADS="1")
    with _Slot(PRIORITY):
        started = time.monotonic()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
        seconds = time.monotonic() - started
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    with open(corner_folder / "ngspice_seconds.csv", "a") as record:
        record.write(f"{name},{seconds:.1f}\n")
    failed = {(one or two).lower() for one, two in FAILED.findall(text)} - {word.lower() for word in may_fail}
    problem = ERRORS.search(text)
    if done.returncode != 0 or problem or failed:
        reason = problem.group(0) if problem else f"failed measures {sorted(failed)}" if failed else f"exit {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {folder / (name + '.log')}")
    return text


@dataclass
class Run:
    name: str
    folder: Path
    text: str
    seconds: float
    found: dict = field(default_factory=dict)


def _link(target, link):
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(target).resolve())


def simulate(deck, name, where, params=None, may_fail=(), extra=()):
    """Run benches/decks/DECK.sp in a folder of its own, named NAME under the corner's folder.

    The deck's .include lines name header.spice, cells.spice and stdcells.spice, linked here to the corner's
    header, the netlist under test and the kit's standard cells as extracted from their layouts, and params.spice, written here from params.
    extra lists more files (path, or (path, name in the folder)) that the deck includes or reads."""
    source = DECKS / f"{deck}.sp"
    if not source.is_file():
        raise SimulationError(f"{name}: no deck {source}")
    folder = where.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    _link(where.header, folder / "header.spice")
    _link(where.netlist, folder / "cells.spice")
    if not STDCELLS.is_file():
        raise SimulationError(f"{name}: no extracted standard cells {STDCELLS}; run make stdcells")
    _link(STDCELLS, folder / "stdcells.spice")
    for item in extra:
        path, local = (item, Path(item).name) if isinstance(item, (str, Path)) else item
        _link(path, folder / local)
    lines = [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    shutil.copyfile(source, folder / source.name)
    started = time.monotonic()
    text = _ngspice(folder / source.name, folder, name, may_fail, where.folder)
    return Run(name, folder, text, time.monotonic() - started, values(text))


def values(text):
    """Every 'name = number' line of a log, the last one of each name winning."""
    found = {}
    for key, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\b", text):
        found[key.lower()] = float(number)
    return found
