"""Crossings of the corners: each block's shortest bench at slow and cold, fast and hot at low supply, and with
the passives against the transistors, on the drawn core's extracted netlist."""

import argparse
import json
import math
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date

import numpy as np

from benches import divider, nglib, outbuf, pump, startup, vco, waves

EXTRACTED = nglib.ROOT / "build/extracted/vco_core_merged.spice"
RESULTS = nglib.ROOT / "build/crossings/results.json"
_SAVING = threading.Lock()


@dataclass(frozen=True)
class Crossing:
    process: str  # MOS and diodes
    res: str
    cap: str
    hbt: str  # the bias block's bipolar reference follows the transistors
    vdd: float
    temp: float


# The passives crossings keep the MOS corner's own supply and temperature.
CROSSINGS = {
    "ss_cold": Crossing("ss", "wcs", "wcs", "wcs", 1.14, -40),
    "ff_hot_low": Crossing("ff", "bcs", "bcs", "bcs", 1.14, 125),
    "ss_bcs_passives": Crossing("ss", "bcs", "bcs", "wcs", 1.14, 125),
    "ff_wcs_passives": Crossing("ff", "wcs", "wcs", "bcs", 1.26, -40),
}


class CrossingError(ValueError):
    pass


# HEADER AND NETLIST

def header_lines(crossing):
    """The kit's corner sections for one crossing, as nglib writes them for a corner."""
    process = crossing.process
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{crossing.res}",
                "CAP": f"cap_{crossing.cap}", "HBT": f"hbt_{crossing.hbt}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    for part, section in sections.items():
        library = nglib.MODELS / f"corner{part}.lib"
        if not library.is_file():
            raise CrossingError(f"no corner library {library}")
        if f".LIB {section}".lower() not in library.read_text().lower():
            raise CrossingError(f"{library.name} has no section {section}")
    lines = [f".lib {nglib.MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    return lines + [f".include {nglib.MODELS}/sg13g2_bondpad.lib", ".option seed=1", f".temp {crossing.temp:g}",
                    f".param vdd={crossing.vdd:g}"]


def cells_text(extracted=EXTRACTED):
    """circuits/*.sp with vco_core's schematic replaced by the extracted core, as the corner benches use it."""
    if not extracted.is_file():
        raise CrossingError(f"no extracted core {extracted}: run make layout")
    parts = []
    for path in sorted((nglib.ROOT / "circuits").glob("*.sp")):
        parts.append(extracted.read_text() if path.name == "vco_core.sp" else path.read_text())
    return "\n".join(parts)


def setup(name, crossing, folder=None, extracted=EXTRACTED):
    """A run folder with this crossing's header and the extracted netlist."""
    folder = (folder or nglib.ROOT / "build/crossings" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {name}", *header_lines(crossing)]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells_text(extracted))
    return nglib.Setup(name, crossing.process, float(crossing.vdd), float(crossing.temp), "", folder, header, netlist)


# BLOCK BENCHES, CHEAPEST FIRST

def bias(where):
    levels = pump.bias_dc(where)
    started, _ = startup.bias_start(where)
    figures = {name: levels[name] for name in ("vlo_v", "vmid_v", "vhi_v", "ib_cp_ua", "bias_psrr_db")}
    return figures | started


def charge_pump(where):
    _, _, measured, mismatch, _ = pump.pump_dc(where)
    errors_mv = pump.force_settle(where)
    return {"icp_code16_ua": measured[16], "icp_mismatch_max_pct": max(mismatch.values()),
            "force_settle_err_mv": max(errors_mv)}


def drive(where):
    found = outbuf.weakest_band(where)
    return {"weakest_band": found["band"], "tank_amplitude_min_v": found["amplitude_v"]}


def chain(where, band):
    """N = 31 on the tank's weakest band, from the chain's power-up, as the drive bench counts it."""
    time_s, columns = divider.chain_run(where, "div_tank", divider.tank_params(band), "divider_div_count_n31_tank")
    start = divider.first_edge(time_s, columns, where.vdd)
    figures = {"div_first_edge_ns": start * 1e9}
    if not np.isfinite(start):
        return figures | {"div_count_n31_tank": 0.0, "div_count_wrong": 1.0}
    counts, _, _ = divider._counts(time_s, columns, where.vdd, settle=start - 1e-12, skip=1, minimum=2)
    return figures | {"div_count_n31_tank": float(np.mean(counts)),
                      "div_count_wrong": float(np.sum(np.asarray(counts) != 31))}


def output_buffer(where, band):
    """clk_out levels and duty on the tank's weakest band at out_buf's own supply."""
    params = {"vdd": where.vdd, "vtune": outbuf.TANK_VTUNE, "shift": 0.0} | outbuf.band_bits(band)
    run = nglib.simulate("outbuf_tank", "outbuf_tank_mid", where, params=params)
    time_s, columns = waves.read(run.folder / "outbuf.txt", outbuf.VECTORS)
    highs, lows, duties = [], [], []
    for name in ("v(clk_out)", "v(clk_outb)"):
        high, low, duty = outbuf.clock_levels(time_s, columns[name], where.vdd, outbuf.START["outbuf_tank"])
        highs.append(high)
        lows.append(low)
        duties.append(duty)
    return {"clk_out_high_min_pct": min(highs), "clk_out_low_max_pct": max(lows),
            "clk_out_duty_min_pct": min(duties), "clk_out_duty_max_pct": max(duties)}


def oscillator(where):
    """Top of band 0 and bottom of band 7, with vco_buf's swing within 50 MHz of the top."""
    with ThreadPoolExecutor(2) as pool:
        top, bottom = pool.map(lambda code: vco.tuning_run(where, code)[0], (0, vco.BANDS[-1]))
    highest = max(point["f"] for point in top)
    near_top = [point for point in top if point["f"] >= highest - 50e6]
    return {"f_high_ghz": highest / 1e9, "f_low_ghz": min(point["f"] for point in bottom) / 1e9,
            "tank_amplitude_top_v": min(point["amplitude"] for point in near_top),
            "vco_buf_amplitude_min_v": min(min(point["buf"]) for point in near_top)}


def pfd(where):
    """Reset pulse and the lock detector's decisions on both ramps, as the blocks bench takes them."""
    with ThreadPoolExecutor(2) as pool:
        ramps = dict(zip("pm", pool.map(lambda sign: pump.lock_ramp(where, sign), (+1, -1))))
    widths, heights, wrong, figures = [], [], 0, {}
    for tag, (errors, decisions, width, height) in ramps.items():
        widths += width
        heights += height
        wrong += pump.wrong_decisions(errors, decisions)
        figures[f"lockdet_pherr_{tag}100"] = float(min(d for e, d in zip(errors, decisions) if e == pump.LOCK_FAIL_PS))
        figures[f"lockdet_pherr_{tag}40"] = float(max(d for e, d in zip(errors, decisions) if e == pump.LOCK_PASS_PS))
    figures["pfd_reset_min_ps"], figures["pfd_reset_max_ps"] = pump.reset_extremes(widths)
    figures["pfd_height_min_pct"] = min(heights) / where.vdd * 100
    figures["lockdet_wrong"] = float(wrong)
    return figures


def start(where):
    figures, _ = startup.vco_start(where)
    return figures


STAGES = ("bias", "pump", "drive", "divider", "out_buf", "oscillator", "pfd", "start")


# LIMITS: (block, bench, figure, low, high, source); a None side is open
CHECKS = (
    ("bias", "bias", "bias_start_ok", 1, None, "row bias_start"),
    ("bias", "bias", "bias_settle_ns", None, 500, "row bias_settle"),
    ("bias", "bias", "bias_psrr_db", 40, None, "row bias_rejection"),
    ("bias", "bias", "vlo_v", None, None, "recorded"),
    ("bias", "bias", "vmid_v", None, None, "recorded"),
    ("bias", "bias", "vhi_v", None, None, "recorded"),
    ("cp", "pump", "icp_code16_ua", None, None, "recorded"),
    ("cp", "pump", "icp_mismatch_max_pct", None, 2, "row icp_mismatch"),
    ("cp", "pump", "force_settle_err_mv", None, 2, "row force_settle"),
    ("vco_core", "drive", "tank_amplitude_min_v", 0.05, None, "oscillates on every band at 0.30 V"),
    ("div_chain", "divider", "div_count_wrong", None, 0, "row div_counts (tank run only)"),
    ("div_chain", "divider", "div_first_edge_ns", None, 12, "row div_first_edge"),
    ("out_buf", "out_buf", "clk_out_high_min_pct", 90, None, "row clk_out_high"),
    ("out_buf", "out_buf", "clk_out_low_max_pct", None, 10, "row clk_out_low"),
    ("out_buf", "out_buf", "clk_out_duty_min_pct", 45, None, "row clk_out_duty_low"),
    ("out_buf", "out_buf", "clk_out_duty_max_pct", None, 55, "row clk_out_duty_high"),
    ("vco_core", "oscillator", "f_high_ghz", 6.25, None, "output range row (top)"),
    ("vco_core", "oscillator", "f_low_ghz", None, 5.95, "output range row (bottom)"),
    ("vco_buf", "oscillator", "vco_buf_amplitude_min_v", 0.25, None, "budget"),
    ("pfd", "pfd", "pfd_reset_min_ps", 150, None, "row pfd_reset_short"),
    ("pfd", "pfd", "pfd_reset_max_ps", None, 250, "row pfd_reset_long"),
    ("pfd", "pfd", "pfd_height_min_pct", 95, None, "row pfd_height"),
    ("lock_det", "pfd", "lockdet_wrong", None, 0, "row lockdet_wrong"),
    ("vco_core", "start", "vco_start_ok", 1, None, "row vco_start"),
    ("vco_core", "start", "vco_start_ns", None, None, "recorded"),
)


def judge(value, low, high):
    """'met', 'not met' or 'recorded' (no limit); a missing or non-finite figure is never met."""
    if low is None and high is None:
        return "recorded"
    if value is None or not math.isfinite(value):
        return "not met"
    return "met" if (low is None or value >= low) and (high is None or value <= high) else "not met"


def limit_text(low, high):
    if low is None and high is None:
        return "none"
    if low is None:
        return f"<= {high:g}"
    if high is None:
        return f">= {low:g}"
    return f"{low:g} to {high:g}"


# RUNS

def run_crossing(name, stages, record):
    """One crossing's stages in order; a stage whose simulation fails is recorded with its reason."""
    where = setup(name, CROSSINGS[name])
    entry = record.setdefault(name, {})
    band = entry.get("drive", {}).get("figures", {}).get("weakest_band")
    benches = {"bias": bias, "pump": charge_pump, "drive": drive, "oscillator": oscillator, "pfd": pfd, "start": start,
               "divider": lambda where: chain(where, int(band)), "out_buf": lambda where: output_buffer(where, int(band))}
    for stage in stages:
        if stage in ("divider", "out_buf") and band is None:
            entry[stage] = {"error": "no weakest band: the drive stage did not run", "seconds": 0.0}
            continue
        started = time.monotonic()
        try:
            figures = benches[stage](where)
            entry[stage] = {"figures": {key: float(value) for key, value in figures.items()}}
        # a failed simulation, or a measurement that cannot read its waveform (a PFD whose pulses never reach
        # mid-supply), is recorded and the crossing goes on
        except (nglib.SimulationError, ValueError, RuntimeError) as error:
            entry[stage] = {"error": str(error).splitlines()[0][:300]}
        entry[stage]["seconds"] = time.monotonic() - started
        entry[stage]["commit"] = commit()
        entry[stage]["date"] = date.today().isoformat()
        if stage == "drive":
            band = entry[stage].get("figures", {}).get("weakest_band")
        save(record)
        print(f"# {name} {stage}: {entry[stage].get('error') or entry[stage]['figures']} "
              f"({entry[stage]['seconds']:.0f} s)", flush=True)


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=nglib.ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def load():
    return json.loads(RESULTS.read_text()) if RESULTS.is_file() else {}


def save(record):
    with _SAVING:
        RESULTS.parent.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps(record, indent=1, sort_keys=True))


def table_rows(record):
    """Markdown rows: block, bench, crossing, figure, limit, result, run; stages that failed or did not run too."""
    rows = []
    for name in CROSSINGS:
        entry = record.get(name, {})
        for stage in STAGES:
            result = entry.get(stage)
            checks = [check for check in CHECKS if check[1] == stage]
            if result is None:
                blocks = ", ".join(sorted({check[0] for check in checks}))
                rows.append(f"| {blocks} | {stage} | {name} | not run | | not run | |")
                continue
            run = f"{result.get('commit', '?')}, {result.get('date', '?')}"
            if "error" in result:
                blocks = ", ".join(sorted({check[0] for check in checks}))
                rows.append(f"| {blocks} | {stage} | {name} | failed: {result['error']} | | not met | {run} |")
                continue
            for block, _, figure, low, high, source in checks:
                value = result["figures"].get(figure)
                shown = "missing" if value is None else f"{value:.4g}"
                rows.append(f"| {block} | {stage} | {name} | {figure} = {shown} | {limit_text(low, high)} ({source}) "
                            f"| {judge(value, low, high)} | {run} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the four crossings")
    parser.add_argument("--crossing", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--stage", nargs="+", choices=STAGES, default=list(STAGES))
    parser.add_argument("--table", action="store_true", help="print the recorded results as a table, run nothing")
    arguments = parser.parse_args()
    record = load()
    for name in CROSSINGS:
        record.setdefault(name, {})
    if arguments.table:
        print("| block | bench | crossing | figure | limit | result | run |\n|---|---|---|---|---|---|---|")
        print("\n".join(table_rows(record)))
        return 0

    started = time.monotonic()
    # each crossing's stages in order, cheapest first, the crossings side by side so that a stage that runs
    # long at one crossing holds up no other
    stages = [stage for stage in STAGES if stage in arguments.stage]
    with ThreadPoolExecutor(len(arguments.crossing)) as pool:
        list(pool.map(lambda name: run_crossing(name, stages, record), arguments.crossing))
    failed = 0
    for name in arguments.crossing:
        for stage in arguments.stage:
            result = record.get(name, {}).get(stage, {})
            failed += "error" in result
            for key, value in result.get("figures", {}).items():
                print(f"{name}_{stage}_{key} = {value:.6g}")
    print(f"crossings_wall_s = {time.monotonic() - started:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
