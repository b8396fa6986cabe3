"""The blocks bench: every analog block at the corner, then the model's loop rows from what they measured."""

import sys
import time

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


def main():
    where = nglib.setup()
    started = time.monotonic()
    figures = {}

    # MISMATCH SAMPLE: pump matching only
    if where.seed:
        figures |= pump.matching(where)
    else:
        oscillator, vco_data = vco.measure(where)
        chain, _ = divider.measure(where)
        pumps, pump_data = pump.measure(where)
        figures |= oscillator | chain | pumps
        icp_a = [current * 1e-6 for current in pump_data["icp"]]
        figures |= model_figures(vco_data["bands"], icp_a, loop_filter(pump_data, vco_data))

    figures["blocks_wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
