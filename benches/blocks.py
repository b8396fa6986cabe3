"""The blocks bench: every analog block at the corner, then the model's loop rows from what they measured."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import divider, nglib, pump, vco
from model import trim


def model_figures(bands, icp_table, filter_values):
    rows = trim.rows(bands, icp_table, filter_values)
    figures = {name: rows[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "peaking_max_db")}
    for n, point in rows["modes"].items():
        figures |= {
            f"band_n{n}": point["band"],
            f"vtune_n{n}_v": point["vtune"],
            f"kvco_local_n{n}_mhz_per_v": point["kvco_local"] / 1e6,
            f"kvco_chord_n{n}_mhz_per_v": point["kvco_chord"] / 1e6,
            f"icp_code_n{n}": point["code"],
            f"icp_n{n}_ua": point["icp"] * 1e6,
            f"icp_clamp_n{n}": point["clamp"],
            f"bw_n{n}_mhz": point["bw_mhz"],
            f"pm_n{n}_deg": point["pm_deg"],
            f"gain_n{n}": point["gain"],
        }
    return figures


def loop_filter(pump_data, vco_data):
    """The filter as the loop sees it: the varactors' load on vtune is part of C3."""
    values = dict(pump_data["filter"])
    values["c3"] += vco_data["c_vtune_f"]
    return values


def timed(function, *arguments):
    started = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - started


def main():
    where = nglib.setup()
    started = time.monotonic()
    figures = {}

    # MISMATCH SAMPLE: pump matching only
    if where.seed:
        figures |= pump.matching(where)
        figures["blocks_wall_s"] = time.monotonic() - started
        for name, value in figures.items():
            print(f"{name} = {float(value):.6g}")
        return 0

    # BLOCK DECKS: each part runs its decks through nglib's pool, the parts side by side
    parts = {"vco": vco.measure, "divider": divider.measure, "pump": pump.measure}
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = {name: pool.submit(timed, function, where) for name, function in parts.items()}
        results = {name: job.result() for name, job in jobs.items()}
    (oscillator, vco_data), vco_s = results["vco"]
    (chain, _), divider_s = results["divider"]
    (pumps, pump_data), pump_s = results["pump"]
    figures |= oscillator | chain | pumps
    figures |= {"vco_wall_s": vco_s, "divider_wall_s": divider_s, "pump_wall_s": pump_s}

    # MODEL AT THIS CORNER
    icp_a = [current * 1e-6 for current in pump_data["icp"]]
    figures |= model_figures(vco_data["bands"], icp_a, loop_filter(pump_data, vco_data))

    figures["blocks_wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
