"""Calibration bench: the band search and the pump trim of both modes from the fewest oscillator runs, the
pump's DC current at the trimmed code, and the model's bandwidth and margin there."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import nglib, pump, spur
from model import trim
from model.loop import Filter, Loop


def mode_figures(n, point, icp_table, filter_values):
    """One mode's lock point, trimmed current and loop figures; the varactors' load at the kept band joins C3."""
    values = dict(filter_values)
    values["c3"] += point["c_vtune"]
    icp = icp_table[point["code"]]
    figures = Loop(icp=icp, kvco=abs(point["kvco"]), n=n, filter=Filter.of(values), fref=spur.FREF).figures()
    return {f"band_n{n}": point["band"], f"code_n{n}": point["code"], f"clamp_n{n}": point["clamp"],
            f"vtune_n{n}_v": point["vtune"], f"kvco_n{n}_mhz_per_v": abs(point["kvco"]) / 1e6,
            f"icp_n{n}_ua": icp * 1e6, f"bw_n{n}_mhz": figures["bw_mhz"], f"pm_n{n}_deg": figures["pm_deg"]}


def measure(where):
    with ThreadPoolExecutor(3) as pool:
        currents = pool.submit(pump.pump_dc, where)
        filtered = pool.submit(pump.filter_values, where)
        modes = spur.lock_modes(where, trim.MODES)
        icp_ua, *_ = currents.result()
        filter_values = filtered.result()
    icp_table = [current * 1e-6 for current in icp_ua]
    figures = {f"locked_n{n}": int(point is not None) for n, point in modes.items()}
    found = {n: mode_figures(n, point, icp_table, filter_values) for n, point in modes.items() if point is not None}
    for one in found.values():
        figures |= one
    if len(found) < len(modes):
        print("# calibration: a mode finds no lock point in the tuning window; the loop figures are left out")
        return figures
    bandwidths = [found[n][f"bw_n{n}_mhz"] for n in found]
    figures |= {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths),
                "pm_min_deg": min(found[n][f"pm_n{n}_deg"] for n in found)}
    return figures


def main():
    where = nglib.setup()
    nglib.PRIORITY = nglib.PRIORITIES["calibration"]
    started = time.monotonic()
    figures = measure(where)
    figures["calibration_wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
