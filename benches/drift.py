"""Temperature drift that the locked loop holds without recalibration: the lock bands' tuning curves at -40, 27
and 125 C at typical process and supply, calibrated at each temperature as the controller does."""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date

import numpy as np

from benches import crossings, nglib, pump, vco
from model import trim
from model.loop import FREF, Filter, Loop

TEMPERATURES = (-40.0, 27.0, 125.0)
MODES = trim.MODES
WINDOW = (trim.VLO, trim.VHI)  # the lock detector's and filter's levels vlo and vhi
COMPLIANCE = trim.WINDOW  # the pump's output range at 1.14 V, where the loop loses lock outright
STEP_C = 0.5
BANDWIDTH_MHZ = (3.0, 5.0)
MARGIN_DEG = 55.0
RECORD = nglib.ROOT / "build/drift/measured.json"


class DriftError(ValueError):
    pass


# MEASUREMENT AT ONE TEMPERATURE

def setup(temp):
    crossing = crossings.Crossing("tt", "typ", "typ", "typ", 1.2, temp)
    return crossings.setup(f"tt_{temp:g}c", crossing, folder=nglib.ROOT / "build/drift" / f"tt_{temp:g}c")


def measure(where):
    """Every band's tuning points, the varactors' load on vtune, the pump's current by code and the filter."""
    with ThreadPoolExecutor(3) as pool:
        curves = pool.submit(vco.tuning_curves, where)
        currents = pool.submit(pump.pump_dc, where)
        values = pool.submit(pump.filter_values, where)
        bands, c_vtune = curves.result()
        icp_ua, *_ = currents.result()
        filter_values = values.result()
    return {"temp": where.temp, "bands": bands, "c_vtune_f": c_vtune, "icp_ua": list(icp_ua), "filter": filter_values}


# TEMPERATURE INTERPOLATION

def through(temps, values, temp):
    """The polynomial through every measured temperature (a parabola through three), at temp; values may be arrays
    with temperature as their first axis."""
    temps = np.asarray(temps, float)
    values = np.asarray(values, float)
    if temps.ndim != 1 or temps.size < 2 or values.shape[0] != temps.size or np.unique(temps).size != temps.size:
        raise DriftError("interpolation needs distinct temperatures and one value set for each")
    if not np.all(np.isfinite(values)):
        raise DriftError("interpolation needs finite values")
    weights = []
    for index, own in enumerate(temps):
        others = np.delete(temps, index)
        weights.append(np.prod((temp - others) / (own - others)))
    return np.tensordot(np.array(weights), values, axes=1)


def state_at(measured, temp):
    """Tuning points, pump table and filter at temp, each interpolated through the measured temperatures."""
    temps = [entry["temp"] for entry in measured]
    grid = np.array([v for v, _ in measured[0]["bands"][0]])
    for entry in measured:
        if any(not np.allclose([v for v, _ in points], grid) for points in entry["bands"]):
            raise DriftError("every band at every temperature must share one vtune grid")
    frequencies = through(temps, [[[f for _, f in points] for points in entry["bands"]] for entry in measured], temp)
    bands = [list(zip(grid.tolist(), row.tolist())) for row in frequencies]
    icp_a = through(temps, [entry["icp_ua"] for entry in measured], temp) * 1e-6
    names = ("r1", "c1", "c2", "r3", "c3")
    values = through(temps, [[entry["filter"][name] for name in names] for entry in measured], temp)
    load = through(temps, [entry["c_vtune_f"] for entry in measured], temp)
    filter_values = dict(zip(names, values.tolist()))
    filter_values["c3"] += float(load)
    return {"bands": bands, "icp_a": icp_a.tolist(), "filter": filter_values}


# CALIBRATION AND HOLD

def calibrate(state, n):
    """Band search at vmid and trim, as the controller does, at one temperature's curves."""
    point = trim.operating_point(state["bands"], n, state["icp_a"], state["filter"])
    return {"band": point["band"], "code": point["code"], "vtune_cal": point["vtune"], "clamp": point["clamp"]}


def lock_at(state, calibration, n):
    """Lock vtune and the loop's figures with the calibrated band and code held: vtune nan where the band no longer
    reaches N x fref."""
    curve = trim.Curve(state["bands"][calibration["band"]], f"band {calibration['band']}")
    try:
        vtune = curve.solve(n * FREF)
    except ValueError:
        return {"vtune": float("nan"), "bw_mhz": float("nan"), "pm_deg": float("nan")}
    icp = state["icp_a"][calibration["code"]] * trim.TRANSFER_RATIO
    loop = Loop(icp=icp, kvco=abs(float(curve.slope(vtune))), n=n, filter=Filter.of(state["filter"]), fref=FREF)
    figures = loop.figures()
    return {"vtune": vtune, "bw_mhz": figures["bw_mhz"], "pm_deg": figures["pm_deg"]}


def held_span(temps, holds, start):
    """Lowest and highest temperature of the unbroken run of True in holds that contains start; nan, nan when the
    loop does not hold at start itself."""
    temps, holds = np.asarray(temps, float), np.asarray(holds, bool)
    if temps.shape != holds.shape or temps.size == 0 or np.any(np.diff(temps) <= 0):
        raise DriftError("held_span needs rising temperatures and one decision each")
    index = int(np.argmin(np.abs(temps - start)))
    if not holds[index]:
        return float("nan"), float("nan")
    low = index
    while low > 0 and holds[low - 1]:
        low -= 1
    high = index
    while high < temps.size - 1 and holds[high + 1]:
        high += 1
    return float(temps[low]), float(temps[high])


def drift(measured, step=STEP_C):
    """For each mode and calibration temperature: the calibrated band and code, the lock vtune over -40 to 125 C,
    and the spans over which vtune stays inside vlo-vhi and the loop meets the bandwidth and margin rows."""
    temps = np.union1d(np.arange(TEMPERATURES[0], TEMPERATURES[-1] + step / 2, step), TEMPERATURES)
    states = {float(temp): state_at(measured, temp) for temp in temps}
    results = []
    for n in MODES:
        for calibrated in TEMPERATURES:
            try:
                calibration = calibrate(states[float(calibrated)], n)
            except trim.CalibrationError as error:
                results.append({"n": n, "calibrated_c": calibrated, "error": str(error)})
                continue
            points = [lock_at(states[float(temp)], calibration, n) for temp in temps]
            vtune = np.array([point["vtune"] for point in points])
            bandwidth = np.array([point["bw_mhz"] for point in points])
            margin = np.array([point["pm_deg"] for point in points])
            inside = (vtune >= WINDOW[0]) & (vtune <= WINDOW[1])
            pumped = (vtune >= COMPLIANCE[0]) & (vtune <= COMPLIANCE[1])
            rows = pumped & (bandwidth >= BANDWIDTH_MHZ[0]) & (bandwidth <= BANDWIDTH_MHZ[1]) & (margin >= MARGIN_DEG)
            results.append({"n": n, "calibrated_c": calibrated, **calibration, "temps": temps.tolist(),
                            "vtune": vtune.tolist(), "bw_mhz": bandwidth.tolist(), "pm_deg": margin.tolist(),
                            "margin_v": float(np.nanmin(np.minimum(vtune - WINDOW[0], WINDOW[1] - vtune))),
                            "bw_range_mhz": (float(np.nanmin(bandwidth)), float(np.nanmax(bandwidth))),
                            "pm_min_deg": float(np.nanmin(margin)),
                            "window_c": held_span(temps, inside, calibrated),
                            "compliance_c": held_span(temps, pumped, calibrated),
                            "rows_c": held_span(temps, rows, calibrated)})
    return results


# RECORD AND PLOT

def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=nglib.ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, n in zip(axes, MODES):
        for result in (result for result in results if result["n"] == n and "error" not in result):
            axis.plot(result["temps"], result["vtune"],
                      label=f"cal. {result['calibrated_c']:g} C, band {result['band']}, code {result['code']}")
        for level in WINDOW:
            axis.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"N = {n} ({n * FREF / 1e9:.1f} GHz)", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.legend(fontsize=6)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("lock vtune (V)")
    figure.suptitle("lock vtune after calibration, extracted core, tt 1.2 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="temperature drift held without recalibration, tt 1.2 V")
    parser.add_argument("--again", action="store_true", help="the model only, on the last measured record")
    parser.add_argument("--plot", help="write the lock vtune against temperature to this PNG")
    arguments = parser.parse_args()
    started = time.monotonic()
    if arguments.again:
        if not RECORD.is_file():
            raise DriftError(f"no record {RECORD}: run without --again first")
        record = json.loads(RECORD.read_text())
    else:
        with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
            measured = list(pool.map(lambda temp: measure(setup(temp)), TEMPERATURES))
        record = {"run": f"{commit()} {date.today().isoformat()}", "measured": measured}
        RECORD.parent.mkdir(parents=True, exist_ok=True)
        RECORD.write_text(json.dumps(record))
    results = drift(record["measured"])
    print(f"# measured on {record['run']}, extracted core, tt, 1.2 V")
    for result in results:
        tag = f"n{result['n']}_cal{result['calibrated_c']:g}c".replace("-", "m")
        if "error" in result:
            print(f"drift_{tag}_calibrated = 0")
            print(f"# N = {result['n']}, calibrated at {result['calibrated_c']:g} C: {result['error']}")
            continue
        print(f"drift_{tag}_calibrated = 1")
        print(f"drift_{tag}_band = {result['band']}")
        print(f"drift_{tag}_code = {result['code']}")
        print(f"drift_{tag}_vtune_v = {result['vtune_cal']:.4f}")
        print(f"drift_{tag}_window_low_c = {result['window_c'][0]:g}")
        print(f"drift_{tag}_window_high_c = {result['window_c'][1]:g}")
        print(f"drift_{tag}_compliance_low_c = {result['compliance_c'][0]:g}")
        print(f"drift_{tag}_compliance_high_c = {result['compliance_c'][1]:g}")
        print(f"drift_{tag}_window_margin_v = {result['margin_v']:.4f}")
        print(f"drift_{tag}_bw_min_mhz = {result['bw_range_mhz'][0]:.4f}")
        print(f"drift_{tag}_bw_max_mhz = {result['bw_range_mhz'][1]:.4f}")
        print(f"drift_{tag}_pm_min_deg = {result['pm_min_deg']:.3f}")
        print(f"drift_{tag}_rows_low_c = {result['rows_c'][0]:g}")
        print(f"drift_{tag}_rows_high_c = {result['rows_c'][1]:g}")
        ends = [result["vtune"][0], result["vtune"][-1]]
        print(f"# N = {result['n']}, calibrated at {result['calibrated_c']:g} C: band {result['band']}, code "
              f"{result['code']}, vtune {ends[0]:.3f} V at -40 C and {ends[1]:.3f} V at 125 C; inside vlo-vhi "
              f"{result['window_c'][0]:g} to {result['window_c'][1]:g} C; inside 0.30-0.85 V "
              f"{result['compliance_c'][0]:g} to {result['compliance_c'][1]:g} C; bandwidth and margin rows "
              f"{result['rows_c'][0]:g} to {result['rows_c'][1]:g} C")
    if arguments.plot:
        plot(results, arguments.plot)
    print(f"drift_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
