"""The loop bench: fits the oscillator at the corner, settles the loop around its behavioural oscillator and divider,
compares the model's trajectory, then runs ten reference cycles of the whole transistor loop started in lock."""

import sys
import time

import numpy as np

from benches import nglib, pump, settle, transistor_loop, vco, waves
from model import decode, step, trim

VMID = 0.575
START_OFF = 0.020  # vtune off lock at the start of the settling run
PHASE_STEP = 100e-12  # reference lead at the start
SETTLE_CYCLES = 220  # 200 judged: 100 to settle, 100 held
LEAD = 100e-12  # reference lead, then lag, at the PFD's inputs in the whole-loop runs
WHOLE_CYCLES = 10


def fit(where):
    """Tuning curves, pump currents and filter at the corner; band and code as the calibration would set them."""
    bands, c_vtune = vco.tuning_curves(where)
    icp_ua, *_ = pump.pump_dc(where)
    table = [value * 1e-6 for value in icp_ua]
    filter_values = pump.filter_values(where)
    filter_values["c3"] += c_vtune
    cal, mode = 0, 1
    bits = decode.mode_bits(cal, mode)
    n = decode.ratio(bits)
    point = trim.operating_point(bands, n, table, filter_values)
    return {"bands": bands, "c_vtune": c_vtune, "icp": table, "filter": filter_values, "n": n, "cal": cal,
            "mode": mode, "band": point["band"], "code": point["code"], "vlock": point["vtune"],
            "curve": settle.cubic(bands[point["band"]], VMID)}


def settling_run(where, fitted):
    deck = settle.deck(where, fitted["curve"], fitted["n"], fitted["code"], fitted["c_vtune"],
                       fitted["vlock"] + START_OFF, PHASE_STEP, SETTLE_CYCLES)
    nglib.run(deck, "settle", where)
    time_s, columns = waves.read(where.folder / "settle.txt", ["v(ref)", "v(fb)", "v(vtune)", "v(pherr)"])
    return settle.errors(time_s, columns, where.vdd)


def model_run(fitted, cycles):
    return step.settle(fitted["bands"][fitted["band"]], fitted["icp"][fitted["code"]], fitted["n"], fitted["filter"],
                       START_OFF, PHASE_STEP, cycles)


def whole_loop(where, fitted, vstart):
    """Pass 1 finds the first fb edge with no reference; passes 2 and 3 repeat the start with the reference
    leading, then lagging, fb by LEAD at the PFD's inputs."""
    include = decode.write_include(where.folder, fitted["cal"], fitted["mode"])
    guess = transistor_loop.operating_guess(where)
    first = transistor_loop.deck(where, fitted["band"], fitted["code"], include, vstart, 8e-9, guess=guess)
    nglib.run(first, "whole_first_edge", where)
    time_s, columns = waves.read(where.folder / "whole_loop.txt", transistor_loop.VECTORS)
    edges = waves.crossings(time_s, columns["v(fb)"], where.vdd / 2)
    if edges.size == 0:
        raise transistor_loop.LoopError("no fb edge within 8 ns of the start")
    first_edge = float(edges[0])
    delay = transistor_loop.buffer_delay(where)
    stop = first_edge + (WHOLE_CYCLES + 0.5) * transistor_loop.PERIOD
    runs = {}
    for name, shift in (("lead", -LEAD), ("lag", LEAD)):
        deck = transistor_loop.deck(where, fitted["band"], fitted["code"], include, vstart, stop,
                                    reference=(first_edge + shift - delay, WHOLE_CYCLES + 1), guess=guess)
        nglib.run(deck, f"whole_loop_{name}", where)
        time_s, columns = waves.read(where.folder / "whole_loop.txt", transistor_loop.VECTORS)
        (where.folder / "whole_loop.txt").rename(where.folder / f"whole_loop_{name}.txt")
        runs[name] = transistor_loop.judge(time_s, columns, where.vdd, first_edge, WHOLE_CYCLES)
    gain_sign = 1 if fitted["curve"]["k1"] > 0 else -1
    lead, lag = runs["lead"], runs["lag"]
    return {
        "whole_count_min": min(lead["count_min"], lag["count_min"]),
        "whole_count_max": max(lead["count_max"], lag["count_max"]),
        "whole_c1_change_lead_mv": lead["c1_change_mv"],
        "whole_c1_change_lag_mv": lag["c1_change_mv"],
        "whole_correction_ok": transistor_loop.correction_ok(lead["c1_change_mv"], lag["c1_change_mv"], gain_sign),
        "whole_error_first_lead_ps": lead["error_first_ps"],
        "whole_error_first_lag_ps": lag["error_first_ps"],
        "whole_error_last_lead_ps": lead["error_last_ps"],
        "whole_error_last_lag_ps": lag["error_last_ps"],
        "whole_pherr_high": max(lead["pherr_high"], lag["pherr_high"]),
        "ref_buffer_delay_ps": delay * 1e12,
        "power_mw": lead["power_mw"],
    }


def main():
    where = nglib.setup()
    started = time.monotonic()
    figures = {}

    # FIT AT THE CORNER
    fitted = fit(where)
    figures |= {"loop_band": fitted["band"], "loop_icp_code": fitted["code"], "loop_vlock_v": fitted["vlock"],
                "loop_fit_error_mhz": fitted["curve"]["fit_error_hz"] / 1e6}
    fitted_at = time.monotonic()

    # SETTLING RUN: transistor pfd, cp, loop_filter, bias, lock_det; behavioural oscillator and divider
    trajectory = settling_run(where, fitted)
    lock = settle.judge(trajectory)
    figures |= {"locked": lock["locked"], "settle_us": lock["settle_us"], "static_error_ps": lock["final_error_ps"]}
    settled_at = time.monotonic()

    # MODEL FROM THE SAME START
    predicted = model_run(fitted, len(trajectory["error"]))
    figures["step_mismatch_pct"] = step.mismatch_pct(predicted["error"], trajectory["error"], PHASE_STEP)

    # TEN CYCLES OF THE WHOLE TRANSISTOR LOOP, FROM THE SETTLED TUNING VOLTAGE
    whole = whole_loop(where, fitted, float(np.mean(trajectory["vtune"][-20:])))
    figures |= whole
    done = time.monotonic()

    figures |= {"fit_wall_s": fitted_at - started, "settle_wall_s": settled_at - fitted_at,
                "whole_wall_s": done - settled_at, "loop_wall_s": done - started}
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
