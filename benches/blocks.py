"""The blocks bench: every analog block at the corner, then the model's loop rows from what they measured."""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import controller, divider, nglib, noise, outbuf, pump, spur, startup, supply, vco
from model import noise as noise_model
from model import loop, trim

JITTER_CORNERS = ("tt",)  # the jitter rows are stated at typical
LOCK_POINT = ("band_n{n}", "icp_code_n{n}", "vtune_n{n}_v", "kvco_local_n{n}_mhz_per_v", "kpd_n{n}_ua")
PLOT_INPUTS = ("c_vtune_ff", "kvco_sign")  # with icp_code16_ua, what benches.plot_supply reads besides the runs


def crossing(corner, temp, vdd, locked):
    """True where the run is not a corner of the locked limits as they stand. A row's at moves a corner's
    temperature or supply and signoff keeps the corner's name, so the name alone does not tell."""
    entry = locked.get(corner)
    if entry is None:
        return True
    return not (math.isclose(temp, float(entry["temp"]), abs_tol=1e-6)
                and math.isclose(vdd, float(entry["vdd"]), abs_tol=1e-6))


def model_figures(bands, icp_table, filter_values, transfer, ratios=None, latency=0.0):
    result = trim.rows(bands, icp_table, filter_values, transfer=transfer, ratios=ratios, extra_delay=latency)
    figures = {name: result[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "peaking_max_db",
                                               "icp_code_margin_min", "icp_code_margin_bands_min")}
    for n, point in result["modes"].items():
        figures |= {
            f"band_n{n}": point["band"],
            f"vtune_n{n}_v": point["vtune"],
            f"kvco_local_n{n}_mhz_per_v": abs(point["kvco_local"]) / 1e6,
            f"kvco_chord_n{n}_mhz_per_v": abs(point["kvco_chord"]) / 1e6,
            f"icp_code_n{n}": point["code"],
            f"icp_n{n}_ua": point["icp"] * 1e6,
            f"kpd_n{n}_ua": point["kpd"] * 1e6,
            f"transfer_ratio_n{n}": point["transfer_ratio"],
            f"icp_clamp_n{n}": point["clamp"],
            f"bw_n{n}_mhz": point["bw_mhz"],
            f"pm_n{n}_deg": point["pm_deg"],
            f"gain_n{n}": point["gain"],
        }

    # LOOP-GAIN BUDGET, TERM BY TERM
    for name, budget, actual in trim.budget_table(result):
        key = name.replace(" ", "_")
        figures[f"budget_{key}_pct"] = budget * 100
        for n, value in actual.items():
            figures[f"budget_{key}_n{n}_pct"] = value * 100
    return figures, result


def model_inputs(vco_data, pump_data):
    """The pump's current table (A), the loop's filter, the transfer's ratios over the codes and its curve at
    its own code, as the model takes them."""
    icp_a = [current * 1e-6 for current in pump_data["icp"]]
    errors_s, charges = pump_data["transfer"]
    transfer = loop.Transfer(tuple(errors_s), tuple(charges), icp_a[pump_data["transfer_code"]])
    return icp_a, loop_filter(pump_data, vco_data), pump_data["transfer_ratios"], transfer


def loop_filter(pump_data, vco_data):
    """The filter as the loop sees it: the varactors' load on vtune is part of C3."""
    values = dict(pump_data["filter"])
    values["c3"] += vco_data["c_vtune_f"]
    return values


def bias_start_s(bias_figures):
    """The plant's bias start, the levels' measured settling (the whole start-up run where they did not settle
    in it), and the controller's fixed wait less that settling in ns, None where there is no settling to
    subtract."""
    settled = bias_figures.get("bias_settle_ns")
    if settled is None:
        print(f"# bias: levels not settled within the {startup.BIAS_STOP * 1e6:g} us start-up run, "
              f"so bias_wait_margin_ns has no figure")
        return startup.BIAS_STOP, None
    return settled * 1e-9, (controller.bias_wait_s() - settled * 1e-9) * 1e9


def lock_threshold_s(pump_data):
    """The lock detector's smallest measured threshold, either sign, from lock or from an error."""
    found = [value for side in pump_data["ld_threshold_ps"].values() for value in side.values() if value is not None]
    if not found:
        raise nglib.SimulationError("no lock-detector threshold was measured")
    return min(found) * 1e-12


def lock_points(rows):
    """Band, trimmed code, lock vtune and local Kvco of each mode, for the spur bench."""
    return {n: {"band": point["band"], "code": point["code"], "vtune": point["vtune"], "kvco": point["kvco_local"]}
            for n, point in rows["modes"].items()}


def spur_figures(job):
    """The spur bench's figures; where its measurement cannot judge the runs, the reason is printed and
    ref_spur_dbc is missing, so that only its rows fail."""
    try:
        return job.result()
    except spur.SpurError as error:
        print(f"# spur: {error}")
        return {}


def supply_points(rows, filter_values):
    """Each mode's lock point with its loop, which the model's rows leave out: the trimmed code's current times
    the transfer's ratio, the local gain at lock and the corner's filter."""
    if not rows["modes"]:
        raise ValueError("no mode to take the supply paths at")
    points = {}
    for n, mode in rows["modes"].items():
        point = dict(mode)
        point["loop"] = loop.Loop(icp=point["kpd"], kvco=abs(point["kvco_local"]), n=point["n"],
                                  filter=loop.Filter.of(filter_values))
        points[n] = point
    return points


def supply_inputs(rows, filter_values, vco_data):
    """The supply paths' lock points and the tank's amplitude in each mode's band."""
    points = supply_points(rows, filter_values)
    return points, {n: vco_data["amplitude_v"][point["band"]] for n, point in points.items()}


def supply_figures(job):
    """The supply model's figures; where its measurement cannot read the runs, the reason is printed and
    supply_jitter_pp_ps is missing, so that only its row fails."""
    try:
        return job.result()
    except supply.MeasureError as error:
        print(f"# supply: {error}")
        return {}


def divider_latency_s(chain):
    """The divider's latency from its bench on the tank, for the model's loop gain, or None where the chain
    gave no fb edge there (the loop rows are then left out, so that they fail)."""
    if "div_latency_ps" not in chain:
        print("# model: the divider gave no latency on the tank, so the loop rows are left out")
        return None
    return chain["div_latency_ps"] * 1e-12


def timed(function, *arguments):
    started = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - started


def supply_crossing(where):
    """The supply row alone, for a corner moved by a row's at: the oscillator's curves, the pump's loop point,
    the model's lock points and the supply paths there."""
    figures = {}

    # OSCILLATOR AND PUMP
    with ThreadPoolExecutor(2) as pool:
        oscillator_job = pool.submit(timed, vco.measure, where)
        pump_job = pool.submit(timed, pump.loop_point, where)
        (oscillator, vco_data), vco_s = oscillator_job.result()
        (pumps, pump_data), pump_s = pump_job.result()
    figures |= {"vco_ngspice_s": oscillator["vco_ngspice_s"], "vco_wall_s": vco_s, "pump_wall_s": pump_s}
    figures |= {name: oscillator[name] for name in PLOT_INPUTS} | {"icp_code16_ua": pumps["icp_code16_ua"]}

    # LOCK POINTS
    icp_a, filter_values, ratios, transfer = model_inputs(vco_data, pump_data)
    lock, rows = model_figures(vco_data["bands"], icp_a, filter_values, transfer, ratios)
    figures |= {name.format(n=n): lock[name.format(n=n)] for n in rows["modes"] for name in LOCK_POINT}

    # SUPPLY PATHS
    points, amplitudes = supply_inputs(rows, filter_values, vco_data)
    with ThreadPoolExecutor(1) as pool:
        figures |= supply_figures(pool.submit(supply.measure, where, points, amplitudes, transfer))
    return figures


def report(figures, started):
    figures["blocks_wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def main():
    where = nglib.setup()
    started = time.monotonic()
    figures = {}

    # MISMATCH SAMPLE: pump matching and the spur with the gain at lock that it needs
    nglib.PRIORITY = nglib.PRIORITIES["sample" if where.seed else "blocks"]
    if where.seed:
        with ThreadPoolExecutor(2) as pool:
            matching = pool.submit(pump.matching, where)
            spurs = pool.submit(spur.sample_figures, where)
            figures |= matching.result()
            figures |= spur_figures(spurs)
        report(figures, started)
        return 0

    # CROSSING: only the supply row is judged where a row's at moves the corner
    if crossing(where.corner, where.temp, where.vdd, nglib.corners()):
        report(supply_crossing(where), started)
        return 0

    # BLOCK DECKS: each part runs its decks through nglib's pool, the parts side by side
    with ThreadPoolExecutor(3) as pool:
        oscillator_job = pool.submit(timed, vco.measure, where)
        pump_job = pool.submit(timed, pump.measure, where)
        bias_job = pool.submit(startup.bias_start, where)
        (oscillator, vco_data), vco_s = oscillator_job.result()
        (pumps, pump_data), pump_s = pump_job.result()
        bias_figures, _ = bias_job.result()
    figures |= oscillator | pumps
    figures |= {"vco_wall_s": vco_s, "pump_wall_s": pump_s}

    # MODEL AT THIS CORNER, ON THE MEASURED PUMP TRANSFER
    # The lock points come first, for the benches below; the loop rows are taken again once the divider has
    # given its latency, which moves the phase and none of the lock points.
    icp_a, filter_values, ratios, transfer = model_inputs(vco_data, pump_data)
    _, rows = model_figures(vco_data["bands"], icp_a, filter_values, transfer, ratios)

    # CONTROLLER AROUND THE MODEL, SPUR IN LOCK, SUPPLY PATHS, THE DIVIDER AND OUT_BUF ON THE TANK'S WEAKEST
    # BAND AT THE WINDOW'S LOW END, AND JITTER AT TYPICAL
    jobs = {}
    drive = outbuf.weakest_of(vco_data["low_end"])
    with ThreadPoolExecutor(6) as pool:
        jobs["divider"] = pool.submit(timed, divider.measure, where, drive)
        jobs["outbuf"] = pool.submit(timed, outbuf.measure, where, drive)
        jobs["spur"] = pool.submit(spur.measure, where, lock_points(rows), figures["transfer_static_ps"] * 1e-12)
        points, amplitudes = supply_inputs(rows, filter_values, vco_data)
        jobs["supply"] = pool.submit(supply.measure, where, points, amplitudes, transfer)
        settling_s, bias_margin_ns = bias_start_s(bias_figures)
        jobs["controller"] = pool.submit(
            timed, controller.lock_figures, vco_data["bands"],
            {"icp_table": icp_a, "filter": filter_values, "bias_start_s": settling_s,
             "kvco_hz_per_v": rows["modes"][31]["kvco_local"], "threshold_s": lock_threshold_s(pump_data)},
            where.folder / "controller")
        if where.corner in JITTER_CORNERS:
            point = rows["modes"][31]
            jobs["noise"] = pool.submit(timed, noise.measure, where, point["band"], point["code"])
        (lock, controller_s) = jobs["controller"].result()
        figures |= lock | {"controller_wall_s": controller_s}
        if bias_margin_ns is not None:
            figures["bias_wait_margin_ns"] = bias_margin_ns
        figures |= spur_figures(jobs["spur"])
        figures |= supply_figures(jobs["supply"])
        (chain, _), divider_s = jobs["divider"].result()
        (output, _), outbuf_s = jobs["outbuf"].result()
        figures |= chain | output | {"divider_wall_s": divider_s, "outbuf_wall_s": outbuf_s}
        latency = divider_latency_s(chain)
        if latency is not None:
            loop_rows, rows = model_figures(vco_data["bands"], icp_a, filter_values, transfer, ratios, latency)
            figures |= loop_rows
        if "noise" in jobs and latency is not None:
            measured, noise_s = jobs["noise"].result()
            point = rows["modes"][31]
            figures |= noise_model.jitter(measured, {
                "icp": point["icp"], "kvco": point["kvco_local"], "n": 31, "filter": filter_values,
                "ratio": point["transfer_ratio"], "delay": latency})
            figures["noise_wall_s"] = noise_s

    report(figures, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
