"""Lock time of the controller's RTL closed around the model, at one corner."""

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches.nglib import SimulationError
from model import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMEOUT_US = 40.0
CLK = 10e-9  # ref / 2
TOP = ROOT / "rtl" / "nesko_ctrl.sv"
STATE_NAMES = ("idle", "bias", "search", "neighbour", "trim", "close", "wait", "locked", "fail")
WORST_SETTLING_S = 1.6712e-6  # bias_settle at ss and -40 C (startup bench on 95ba826), the slowest measured

# STAND-IN TABLES
# First-cut figures (schematic, doc/notes-vco.md): top of band 0 at 0.30 V, bottom of band 7 at 0.85 V,
# local gain at vmid, the gain falling toward the window's ends, band steps falling with the code.
STAND_IN = {
    "tt": {"top_hz": 6.421e9, "gain_hz_per_v": -650e6, "steps_hz": (68e6, 52e6)},
    "ss": {"top_hz": 6.402e9, "gain_hz_per_v": -560e6, "steps_hz": (83e6, 63e6)},
    "ff": {"top_hz": 6.413e9, "gain_hz_per_v": -680e6, "steps_hz": (58e6, 44e6)},
}
STAND_IN_VTUNE = [round(0.30 + 0.05 * index, 2) for index in range(12)]
STAND_IN_BEND = 0.4  # local gain at the window's ends against vmid: 1 - 0.4


def stand_in_bands(corner):
    """Eight tuning curves (Hz at STAND_IN_VTUNE) shaped like the first cut's at the corner."""
    figures = STAND_IN[corner]
    vtune = np.array(STAND_IN_VTUNE)
    half = (vtune[-1] - vtune[0]) / 2
    centre = trim.VMID
    x = (vtune - centre) / half
    shape = figures["gain_hz_per_v"] * half * (x - STAND_IN_BEND * x ** 3 / 3)  # f - f(vmid)
    steps = np.linspace(*figures["steps_hz"], 7)
    mid_top = figures["top_hz"] - shape[0]
    mids = mid_top - np.concatenate([[0.0], np.cumsum(steps)])
    return [[float(mid + offset) for offset in shape] for mid in mids]


def write_stand_ins(folder=CASES):
    for corner in STAND_IN:
        data = {
            "generator": "python3 -m benches.controller --write-stand-ins",
            "run": "stand-in, not measured: shaped from the first cut's tuning figures in doc/notes-vco.md "
                   "until benches.vco --cases writes the measured table",
            "corner": corner,
            "vtune_v": STAND_IN_VTUNE,
            "bands_hz": stand_in_bands(corner),
        }
        (Path(folder) / f"ctrl_bands_{corner}.json").write_text(json.dumps(data, indent=1) + "\n")


# RUNS


def tools():
    import shutil
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SimulationError(f"missing tool: {', '.join(missing)}")


def trim_parameters():
    """nesko_ctrl's trim parameters from model/trim.py: Icp = (offset + code) x step, the window in clk
    cycles, and the numerator floor(2K) + 1, so that the smallest n with (2n + 1) d >= numerator is K / d
    rounded (K = trim.trim_constant(), d the count difference)."""
    cycles = round(trim.TRIM_WINDOW / CLK)
    if abs(cycles * CLK - trim.TRIM_WINDOW) > 1e-12 or cycles % 8:
        raise ValueError(f"trim window {trim.TRIM_WINDOW * 1e6:g} us is not a whole multiple of 8 clk cycles")
    return {"TRIM_NUMERATOR": math.floor(2 * trim.trim_constant()) + 1, "TRIM_OFFSET": trim.ICP_OFFSET,
            "TRIM_CYCLES": cycles}


def bias_cycles(path=TOP):
    """The product's bias wait in clk cycles, nesko_ctrl's BIAS_CYCLES default as the flow synthesises it."""
    text = Path(path).read_text()
    found = re.findall(r"^\s*parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)\s*[,)]?\s*(?://.*)?$", text, re.MULTILINE)
    if len(found) != 1 or int(found[0]) <= 0:
        raise ValueError(f"{path}: BIAS_CYCLES default found {len(found)} times, once and positive expected")
    return int(found[0])


def bias_wait_s(path=TOP):
    return bias_cycles(path) * CLK


def build(folder, parameters):
    """Compile the RTL and the harness for cocotb in folder."""
    tools()
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "ctrl_harness.sv")]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl_harness", build_dir=folder, always=True,
                     timescale=("1ns", "1fs"), parameters=parameters, log_file=log)
    except Exception as error:
        raise SimulationError(f"Icarus build in {folder} failed: {error}") from None
    return runner


def simulate(runner, folder, test_module, settings, test_filter=None):
    """Run a cocotb module on the built harness; returns the results XML path."""
    folder = Path(folder).resolve()
    config = folder / "settings.json"
    config.write_text(json.dumps(settings))
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=test_module, hdl_toplevel="ctrl_harness", build_dir=folder, test_dir=folder,
                    results_xml=str(results), extra_env={"NESKO_CTRL_CONFIG": str(config)},
                    test_filter=test_filter, log_file=folder / "sim.log")
    except Exception as error:
        raise SimulationError(f"cocotb run in {folder} failed: {error}") from None
    if not results.is_file():
        raise SimulationError(f"cocotb wrote no results in {folder} (simulator crash?)")
    return results


def band_table(path):
    """A band table file: 8 lists of (vtune, f_hz)."""
    data = json.loads(Path(path).read_text())
    vtune, bands = data["vtune_v"], data["bands_hz"]
    if len(bands) != 8 or any(len(band) != len(vtune) for band in bands):
        raise ValueError(f"{path}: needs 8 bands of {len(vtune)} frequencies")
    return [[(float(v), float(f)) for v, f in zip(vtune, band)] for band in bands]


def corner_table(corner):
    """The corner's measured band table if committed, else the stand-in; (path, measured)."""
    measured = CASES / f"bands_{corner}.json"
    if measured.is_file():
        return measured, True
    return CASES / f"ctrl_bands_{corner}.json", False


# LOCK TIME FOR THE BLOCKS BENCH
def lock_figures(bands, params, folder=None):
    """Lock time of the RTL closed around the model with one corner's measured parameters, both modes.

    bands: 8 lists of (vtune, f_hz), index = band code (vco.measure's data["bands"]).
    params: "icp_table" (32 currents in A, or None for the nominal code table), "filter" (r1 c1 c2 r3 c3,
    the loop's filter with the varactors' load), "bias_start_s" (the plant's bias and oscillator start,
    while the RTL waits its own BIAS_CYCLES), optional
    "kvco_hz_per_v" (only its sign is checked against the table) and "threshold_s" (lock_det).
    Returns {"lock_time_us": worst of both modes from reset release to lock (the time-out where a mode
    does not lock), "modes_locked": modes that locked}."""
    started = time.monotonic()
    curves = trim.tuning_curves(bands)
    kvco = params.get("kvco_hz_per_v")
    if kvco is not None and (kvco > 0) != (curves[0].sign > 0):
        raise ValueError(f"Kvco {kvco:.3g} Hz/V and the band table disagree in sign")
    bias_start = float(params.get("bias_start_s", WORST_SETTLING_S))
    folder = Path(folder).resolve() if folder else ROOT / "build" / "controller" / f"run_{os.getpid()}_{time.time_ns()}"
    parameters = trim_parameters()
    runner = build(folder, parameters)
    settings = {
        "trim_numerator": parameters["TRIM_NUMERATOR"], "trim_offset": parameters["TRIM_OFFSET"],
        "trim_cycles": parameters["TRIM_CYCLES"],
        "lock": {"bands": [[list(point) for point in band] for band in bands],
                 "icp_table": params.get("icp_table"), "filter": params.get("filter"),
                 "bias_start": bias_start, "threshold": params.get("threshold_s"),
                 "timeout_us": TIMEOUT_US, "figures": str(folder / "lock.json")},
    }
    figures_path = folder / "lock.json"
    figures_path.unlink(missing_ok=True)
    results = simulate(runner, folder, "test_lock", settings)
    if not figures_path.is_file():
        raise SimulationError(f"{results}: the lock run wrote no figures")
    found = json.loads(figures_path.read_text())
    if sorted(found) != ["0", "1"]:
        raise SimulationError(f"{figures_path}: figures for modes {sorted(found)}, both expected")
    times = [found[mode]["lock_time_us"] for mode in ("0", "1")]
    locked = sum(time_us is not None for time_us in times)
    worst = max(TIMEOUT_US if time_us is None else time_us for time_us in times)
    return {"lock_time_us": worst, "modes_locked": locked, "controller_wall_s": time.monotonic() - started}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(STAND_IN))
    parser.add_argument("--folder", help="run folder (default build/controller/CORNER)")
    parser.add_argument("--write-stand-ins", action="store_true",
                        help="write tests/cases/ctrl_bands_*.json and stop")
    arguments = parser.parse_args()
    if arguments.write_stand_ins:
        write_stand_ins()
        return 0
    path, measured = corner_table(arguments.corner)
    print(f"band table {path.relative_to(ROOT)} ({'measured' if measured else 'stand-in'})")
    print(f"bias wait {bias_cycles()} clk cycles, the plant's bias settling {WORST_SETTLING_S * 1e6:g} us")
    folder = Path(arguments.folder or ROOT / "build" / "controller" / arguments.corner).resolve()
    figures = lock_figures(band_table(path), {"icp_table": None, "filter": None, "bias_start_s": WORST_SETTLING_S},
                           folder)
    found = json.loads((folder / "lock.json").read_text())
    for mode, n in (("0", 30), ("1", 31)):
        print(f"N {n}: band {found[mode]['band']}, icp {found[mode]['icp']}, states from release (us): "
              + ", ".join(f"{STATE_NAMES[code]} {start:.3f}" for code, start in found[mode]["states"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
