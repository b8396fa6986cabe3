import argparse
import dataclasses
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import nglib
from model import loop, trim

# BENCH CONSTANTS
CODES = 32
FIT_CODES = (0, 1, 2, 4, 8, 16, 31)
MISMATCH_CODES = (0, 16, 31)
MISMATCH_RANGE = (0.30, 0.85)
OUT_NOMINAL = 0.575
SETTLE_AFTER = 0.2e-6
FORCE_STEPS = (0.1e-6, 0.6e-6, 1.1e-6, 1.6e-6)  # force, then vlo, vhi and vmid selected
REF_PERIOD = 5e-9
EDGE = 50e-12
LOCK_PASS_PS = 40.0
LOCK_FAIL_PS = 100.0
LARGE_ERROR_PS = 1000.0
RAMP_PS = tuple(range(44, 105, 12))
TRANSFER_ERRORS_PS = (0.0, 5.0, -5.0, 10.0, -10.0, 20.0, -20.0, 50.0, -50.0, 100.0, -100.0, 200.0, -200.0)
TRANSFER_CODE = 16  # the trimmed code at typical, mid-range
SPREAD_CODES = (4, 28)  # a low and a high code for the transfer's spread
SPREAD_ERRORS_PS = (-10.0, 10.0)
TRANSFER_WIDE_PS = 20.0  # the large-signal ratios are taken at errors at least this far from zero
TRANSFER_CYCLES = (2, 3)  # reference cycles whose charge is kept; the idle branch recovers over the first two
TRANSFER_FIRST = 1e-9  # first reference edge
TRANSFER_STEP = 2.5e-12  # largest time step: the wide ratios agree within 0.001 with 1.25 ps, and 5 ps put
# 0.02 on them (doc/bench-times.md, step checks)
VTUNE_LOAD = 0.52e-12  # the varactors on vtune at tt, as in the loop


# MEASUREMENT
def mismatch_max_pct(volts, up, down, span=MISMATCH_RANGE):
    """Largest |Iup - Idn| / mean over the output window, in percent."""
    volts, up, down = (np.asarray(x, dtype=float) for x in (volts, up, down))
    if not (volts.shape == up.shape == down.shape) or volts.ndim != 1:
        raise ValueError("mismatch: sweeps of unequal shape")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("mismatch: non-finite value in a sweep")
    inside = (volts >= span[0] - 1e-9) & (volts <= span[1] + 1e-9)
    if volts[inside].min(initial=np.inf) > span[0] + 0.011 or volts[inside].max(initial=-np.inf) < span[1] - 0.011:
        raise ValueError("mismatch: sweep does not cover the output window")
    mean = 0.5 * (up[inside] + down[inside])
    if np.any(mean <= 0):
        raise ValueError("mismatch: a current is not positive")
    return float(np.max(np.abs(up[inside] - down[inside]) / mean) * 100)


def force_errors_mv(found, steps=len(FORCE_STEPS)):
    """|vtune - vset| in mV after each forced step, from the deck's tuneK and setK measures."""
    names = [f"{kind}{step}" for step in range(steps) for kind in ("tune", "set")]
    missing = [name for name in names if name not in found]
    if missing or not all(math.isfinite(found[name]) for name in names):
        raise ValueError(f"force: no figure for {missing}" if missing else "force: a figure is not a number")
    return [abs(found[f"tune{step}"] - found[f"set{step}"]) * 1e3 for step in range(steps)]


def deck_errors_ps(text):
    """The phase errors that the lock deck echoes (errors_ps e0 e1 ...), in ps."""
    lines = re.findall(r"(?m)^errors_ps\s+(.*)$", text)
    if len(lines) != 1:
        raise ValueError(f"lock: {len(lines)} errors_ps lines in the log")
    try:
        return [float(word) for word in lines[0].split()]
    except ValueError:
        raise ValueError(f"lock: garbled errors_ps line {lines[0]!r}") from None


def lock_decisions(found, cycles, vdd):
    """pherr as 0 or 1 at each cycle's pherr_K measure, against half the supply."""
    names = [f"pherr_{cycle}" for cycle in range(cycles)]
    missing = [name for name in names if name not in found]
    if missing or not all(math.isfinite(found[name]) for name in names):
        raise ValueError(f"lock: no decision for {missing}" if missing else "lock: a decision is not a number")
    return [int(found[name] > vdd / 2) for name in names]


def edges(time_s, trace, level, rising=True):
    """Times at which a trace crosses a level in one direction, interpolated."""
    time_s, trace = np.asarray(time_s, dtype=float), np.asarray(trace, dtype=float)
    if time_s.shape != trace.shape or not np.all(np.isfinite(trace)):
        raise ValueError("edges: garbled trace")
    below = trace < level
    index = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def pulse_width(time_s, trace, level, start, stop):
    """Width of the one pulse that begins between start and stop; 0 where the trace stays under the level there
    (a runt is a failing figure, not a garbled trace)."""
    rises = [t for t in edges(time_s, trace, level, True) if start <= t < stop]
    if not rises:
        inside = (np.asarray(time_s) >= start) & (np.asarray(time_s) < stop)
        if not np.any(inside) or np.any(np.asarray(trace)[inside] >= level):
            raise ValueError("pulse: no rising edge in the window")
        return 0.0
    if len(rises) != 1:
        raise ValueError(f"pulse: {len(rises)} rising edges in the window")
    falls = [t for t in edges(time_s, trace, level, False) if t > rises[0]]
    if not falls:
        raise ValueError("pulse: no falling edge")
    return falls[0] - rises[0]


def lock_threshold_ps(errors_ps, decisions):
    """Error at which pherr switches along a ramp, ascending (0 to 1) or descending (1 to 0): midpoint of the two steps."""
    errors_ps, decisions = np.asarray(errors_ps, dtype=float), np.asarray(decisions)
    steps = np.diff(errors_ps)
    if errors_ps.shape != decisions.shape or errors_ps.size < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("threshold: the ramp must be monotonic")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("threshold: decisions must be 0 or 1")
    expected_first = 0 if steps[0] > 0 else 1
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1 or decisions[0] != expected_first:
        raise ValueError("threshold: pherr does not switch exactly once inside the ramp")
    return float(0.5 * (errors_ps[changes[0]] + errors_ps[changes[0] + 1]))


def _threshold_or_none(errors_ps, decisions):
    """The threshold for the data record; None where pherr does not switch once inside the ramp. The wrong
    decisions at +-40, +-100 ps and +-1 ns are counted apart (lockdet_wrong), so a missing threshold is no pass."""
    try:
        return lock_threshold_ps(errors_ps, decisions)
    except ValueError:
        return None


def wrong_decisions(errors_ps, decisions, passing=LOCK_PASS_PS, failing=LOCK_FAIL_PS):
    """Decisions that contradict the detector's rule: 0 within +-passing, 1 beyond +-failing."""
    errors_ps, decisions = np.abs(np.asarray(errors_ps, dtype=float)), np.asarray(decisions)
    if errors_ps.shape != decisions.shape or not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions: garbled input")
    return int(np.sum((errors_ps <= passing) & (decisions != 0)) + np.sum((errors_ps >= failing) & (decisions != 1)))


def code_fit(measured, codes=CODES):
    """The pump current at every code from its legs: code 0 and each leg alone (codes 1, 2, 4, 8, 16) added by
    the code's bits, as the arrays add them; the worst residual (percent) at the other measured codes, such as
    31, checks the sum. A straight line would spread one mis-sized leg over every code."""
    legs = [1 << bit for bit in range(5)]
    if any(code not in measured for code in [0, *legs]) or len(measured) < 7:
        raise ValueError("fit: needs code 0, each leg alone and a code that sums them")
    if not all(np.isfinite(value) and value > 0 for value in measured.values()):
        raise ValueError("fit: garbled pump currents")
    base = measured[0]
    shares = [measured[leg] - base for leg in legs]
    table = [base + sum(share for bit, share in enumerate(shares) if code >> bit & 1) for code in range(codes)]
    checks = [code for code in measured if code not in (0, *legs)]
    residual = float(max(abs(measured[code] - table[code]) / measured[code] for code in checks) * 100)
    return [float(value) for value in table], residual


def psrr_db(gain):
    """Supply rejection in dB from the magnitudes of tap over supply: the worst tap; a tap tied to ground (gain 0) rejects fully."""
    gain = np.abs(np.asarray(gain, dtype=float))
    if gain.size == 0 or not np.all(np.isfinite(gain)) or not np.any(gain > 0):
        raise ValueError("psrr: garbled gain")
    return float(-20 * np.log10(np.max(gain)))


def transfer_figures(errors_s, charges, icp, wide=TRANSFER_WIDE_PS * 1e-12):
    """The PFD and pump's transfer against its DC current icp (A), from charge per cycle (C) against phase error
    (fb minus ref, s). static: where the charge falls through zero; slope: -dQ/de of the segment that brackets it;
    ratio_static: slope / icp; ratio_min, ratio_max: Q / (-icp (e - static)) at the points at least `wide` from
    the static error."""
    curve = loop.Transfer(tuple(errors_s), tuple(charges), icp)
    low, high = curve.wide_ratios(wide)
    return {"static_s": curve.static_error(), "slope_a": curve.slope(), "ratio_static": curve.ratio(),
            "ratio_min": low, "ratio_max": high}


def chord_ratio(errors_s, charges, icp):
    """-dQ/de between the two points (s, C), over icp: the ratio at the spread codes."""
    (early, late), (early_q, late_q) = errors_s, charges
    if not late > early or not icp > 0:
        raise ValueError("chord: needs an earlier and a later error and a positive current")
    return float(-(late_q - early_q) / (late - early) / icp)


def transfer_spread_pct(ratios):
    """Largest departure of the transfer's ratios from the typical one in the trim's target (percent)."""
    ratios = [float(ratio) for ratio in ratios]
    if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise ValueError("spread: no ratios, or a ratio that is not a positive number")
    return max(abs(ratio / trim.TRANSFER_RATIO - 1) for ratio in ratios) * 100


def reset_extremes(widths_ps):
    """Shortest and longest PFD reset pulse of those measured (ps); a runt that never reached mid-supply is 0."""
    widths = np.asarray(widths_ps, dtype=float)
    if widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise ValueError("reset: no widths, or a width that is not a number of at least 0")
    return float(widths.min()), float(widths.max())


# DECKS
def _run(deck, name, where, params=None):
    return nglib.simulate(deck, name, where, params={"vdd": where.vdd} | (params or {}))


def bias_dc(where):
    """Levels, ib_cp, power and the unloaded taps' supply rejection."""
    run = _run("bias_dc", "bias_dc", where)
    found = dict(run.found)
    table = np.loadtxt(run.folder / "psrr.txt")
    frequency, gains = table[:, 0], table[:, 1::2]
    low = gains[np.argmin(np.abs(frequency - 1e3))]
    band = gains[(frequency >= 1e5 * 0.999) & (frequency <= 1e8 * 1.001)]
    found["bias_psrr_db"] = psrr_db(low)
    found["bias_psrr_band_db"] = psrr_db(band)
    return found


def bias_start(where, reference):
    """Supply and enable ramp from zero with no initial conditions."""
    found = _run("bias_start", "bias_start", where).found
    current_ok = abs(found["ib_end"] * 1e6 / reference["ib_cp_ua"] - 1) < 0.02
    level_ok = abs(found["vmid_end"] - reference["vmid_v"]) < 0.005
    return float(current_ok and level_ok and 30 < reference["ib_cp_ua"] < 70)


def pump_dc(where):
    """Pump current at every code and the up/down sweeps, fed from the bias block's ib_cp."""
    run = _run("pump_dc", "pump_dc", where, {"out": OUT_NOMINAL})
    found = run.found
    missing = [f"{side}_{code}" for code in FIT_CODES for side in ("iup", "idn") if f"{side}_{code}" not in found]
    if missing or "cp_power_mw" not in found:
        raise nglib.SimulationError(f"pump_dc: no figure for {missing or ['cp_power_mw']}")
    measured = {code: 0.5 * (found[f"iup_{code}"] + found[f"idn_{code}"]) for code in FIT_CODES}
    icp, residual = code_fit(measured)
    mismatch = {}
    for code in MISMATCH_CODES:
        up = np.loadtxt(run.folder / f"sweep_up_{code}.txt")
        down = np.loadtxt(run.folder / f"sweep_dn_{code}.txt")
        mismatch[code] = mismatch_max_pct(up[:, 0], up[:, 1], down[:, 1])
    return icp, residual, measured, mismatch, found["cp_power_mw"]


def force_settle(where):
    """Forced steps 0 to vmid, vmid to vlo, vlo to vhi, vhi to vmid; vset from the bias block's select."""
    params = {f"step{index}": moment for index, moment in enumerate(FORCE_STEPS)} | {"after": SETTLE_AFTER}
    return force_errors_mv(_run("force_settle", "force", where, params).found)


def lock_sequence():
    """Phase errors, cycle by cycle: each check follows the state in which it is hardest, then both ramps."""
    return [0.0, 0.0, LOCK_PASS_PS, LOCK_FAIL_PS, LARGE_ERROR_PS, LOCK_PASS_PS, 0.0, *RAMP_PS,
            LARGE_ERROR_PS, *reversed(RAMP_PS)]


def pulse_height(time_s, trace, start, stop):
    """Highest level of a trace between start and stop (V)."""
    time_s, trace = np.asarray(time_s, dtype=float), np.asarray(trace, dtype=float)
    inside = (time_s >= start) & (time_s < stop)
    if not np.any(inside) or not np.all(np.isfinite(trace[inside])):
        raise ValueError("height: garbled trace in the window")
    return float(trace[inside].max())


def lock_ramp(where, sign):
    """PFD and lock detector driving the pump; fb late by the listed errors (early for sign -1). Returns the
    errors, pherr's decisions, and up's and dn's widths (ps) and heights (V) in the two zero-error cycles
    that open the sequence."""
    tag = "p" if sign > 0 else "m"
    params = {"period": REF_PERIOD, "edge": EDGE, "late_fb": int(sign > 0), "cvtune": VTUNE_LOAD, "vstart": OUT_NOMINAL}
    run = _run("lock_ramp", f"lock_{tag}", where, params)
    errors = deck_errors_ps(run.text)
    if errors != lock_sequence():
        raise nglib.SimulationError(f"lock_{tag}: the deck's errors {errors} are not the bench's {lock_sequence()}")
    decisions = lock_decisions(run.found, len(errors), where.vdd)
    table = np.loadtxt(run.folder / "lock.txt")
    time_s, up, down = table[:, 0], table[:, 3], table[:, 5]
    level = where.vdd / 2
    widths, heights = [], []
    for cycle in (0, 1):
        window = ((cycle + 1) * REF_PERIOD, (cycle + 2) * REF_PERIOD)
        widths += [pulse_width(time_s, trace, level, *window) * 1e12 for trace in (up, down)]
        heights += [pulse_height(time_s, trace, *window) for trace in (up, down)]
    return errors, decisions, widths, heights


def transfer_point(where, code, error_ps):
    """Charge into the filter per reference cycle with fb late by error_ps (early where negative): the mean of
    TRANSFER_CYCLES, which must agree; and the PFD's up and dn widths in the last cycle (ps)."""
    params = {"vdd": where.vdd, "first": TRANSFER_FIRST, "edge": EDGE, "period": REF_PERIOD, "error": error_ps * 1e-12,
              "cvtune": VTUNE_LOAD, "vstart": OUT_NOMINAL, "tstep": TRANSFER_STEP}
    params |= {f"bit{i}": code >> i & 1 for i in range(5)}
    found = nglib.simulate("transfer_point", f"transfer_{code}_{error_ps:+g}", where, params=params).found
    kept = np.array([found[f"q{cycle}"] for cycle in TRANSFER_CYCLES])
    if np.ptp(kept) > 0.5e-15 + 0.03 * np.max(np.abs(kept)):
        raise nglib.SimulationError(f"transfer: the charge at code {code}, {error_ps:g} ps did not settle ({kept * 1e15} fC)")
    widths = ((found["up_fall"] - found["up_rise"]) * 1e12, (found["dn_fall"] - found["dn_rise"]) * 1e12)
    return float(np.mean(kept)), widths


def transfer(where, code, errors_ps=TRANSFER_ERRORS_PS):
    """The charge-against-error curve at one code, the errors run side by side: (errors s, charges C, widths ps)."""
    with ThreadPoolExecutor(len(errors_ps)) as pool:
        results = list(pool.map(lambda error: transfer_point(where, code, error), errors_ps))
    order = np.argsort(errors_ps)
    return ([float(errors_ps[i]) * 1e-12 for i in order], [results[i][0] for i in order],
            {float(errors_ps[i]): results[i][1] for i in order})


def filter_values(where):
    """R1 and R3 from DC, the three capacitors from a 1 MHz AC run with equal drive on every port."""
    found = nglib.simulate("filter_values", "filter", where).found
    return {name: found[name] for name in ("r1", "c1", "c2", "r3", "c3")}


# MODEL AT THIS CORNER
FIRST_CUT = {  # chord and local slope at vmid (MHz/V), band step (MHz): the first cut's tuning figures
    "tt": (650.0, 650.0, 74.0), "ss": (610.0, 620.0, 84.0), "ff": (720.0, 680.0, 64.0)}
BAND_TABLES = nglib.ROOT / "tests/cases"


def first_cut_bands(corner, top=6.28e9, asymmetry=0.6):
    """Stand-in tuning tables shaped from the first cut's figures: eight bands falling with vtune and code,
    the chord over vlo-vhi and the local slope at vmid as given, the slope about 16 % off the chord at the ends."""
    chord, local, step = (value * 1e6 for value in FIRST_CUT[corner])
    half = (trim.VHI - trim.VLO) / 2
    bend = (1 - local / chord) * 3 / half ** 2
    vtune = np.round(np.arange(0.30, 0.851, 0.05), 3)
    x = vtune - trim.VMID
    shape = x + asymmetry * x ** 2 / 2 + bend * (x ** 3 / 3 - half ** 2 * x / 3)
    return [list(zip(vtune.tolist(), (top - band * step - chord * shape).tolist())) for band in range(trim.BANDS)]


def band_tables(corner, path=None):
    """Tuning tables from a JSON file (vtune_v and bands_hz, eight bands), else the first cut's stand-in."""
    path = Path(path) if path else BAND_TABLES / f"bands_{corner}.json"
    if not path.is_file():
        return first_cut_bands(corner), "stand-in from the first cut's tuning figures"
    table = json.loads(path.read_text())
    return [list(zip(table["vtune_v"], band)) for band in table["bands_hz"]], str(path)


def model_rows(data, bands, varactor_load=VTUNE_LOAD):
    """The model's loop rows on this corner's pump table, filter and measured transfer."""
    filter_values = dict(data["filter"])
    filter_values["c3"] += varactor_load
    icp_a = [current * 1e-6 for current in data["icp"]]
    errors_s, charges = data["transfer"]
    curve = loop.Transfer(tuple(errors_s), tuple(charges), icp_a[data["transfer_code"]])
    result = trim.rows(bands, icp_a, filter_values, transfer=curve)
    figures = {name: result[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "peaking_max_db",
                                               "icp_code_margin_min", "icp_code_margin_bands_min")}
    for n, point in result["modes"].items():
        figures |= {f"band_n{n}": point["band"], f"vtune_n{n}_v": point["vtune"],
                    f"kvco_local_n{n}_mhz_per_v": abs(point["kvco_local"]) / 1e6,
                    f"kvco_chord_n{n}_mhz_per_v": abs(point["kvco_chord"]) / 1e6, f"icp_code_n{n}": point["code"],
                    f"icp_n{n}_ua": point["icp"] * 1e6, f"kpd_n{n}_ua": point["kpd"] * 1e6,
                    f"bw_n{n}_mhz": point["bw_mhz"], f"pm_n{n}_deg": point["pm_deg"], f"gain_n{n}": point["gain"]}
    return figures, trim.budget_table(result)


def print_budget(table):
    names = sorted(table[0][2])
    print("# loop-gain budget after trim, worst-case sum (%): term, budget, " + ", ".join(f"N = {n}" for n in names))
    for name, budget, actual in table:
        print(f"# {name:26s} {budget * 100:6.1f} " + " ".join(f"{actual[n] * 100:+7.2f}" for n in names))


# BENCH
def _bias_levels(where):
    levels = bias_dc(where)
    return levels, bias_start(where, levels)


def loop_point(where):
    """The decks that the model's loop and the supply paths need: the DC current table (with its up/down
    sweeps), the filter, and the transfer at TRANSFER_CODE and at the spread codes."""
    figures, data = {}, {}

    # DECKS, side by side through the runner's slots
    with ThreadPoolExecutor(3 + len(SPREAD_CODES)) as pool:
        jobs = {"dc": pool.submit(pump_dc, where), "filter": pool.submit(filter_values, where),
                "transfer": pool.submit(transfer, where, TRANSFER_CODE)}
        for code in SPREAD_CODES:
            jobs[code] = pool.submit(transfer, where, code, SPREAD_ERRORS_PS)
        done = {name: job.result() for name, job in jobs.items()}

    icp, residual, measured, mismatch, power = done["dc"]
    for code in MISMATCH_CODES:
        figures[f"icp_code{code}_ua"] = measured[code]
    figures["icp_mismatch_max_pct"] = max(mismatch.values())
    figures["cp_power_mw"] = power
    data["icp"] = icp
    data["icp_measured"] = measured
    data["icp_fit_residual_pct"] = residual
    data["icp_mismatch_pct"] = mismatch

    # TRANSFER at the mid-range code and its spread over the codes
    errors_s, charges, transfer_widths = done["transfer"]
    line = transfer_figures(errors_s, charges, icp[TRANSFER_CODE] * 1e-6)
    figures["transfer_ratio_static"] = line["ratio_static"]
    figures["transfer_ratio_min"] = line["ratio_min"]
    figures["transfer_ratio_max"] = line["ratio_max"]
    figures["transfer_static_ps"] = line["static_s"] * 1e12
    ratios = {TRANSFER_CODE: line["ratio_static"]}
    for code in SPREAD_CODES:
        spread_errors, spread_charges, _ = done[code]
        ratios[code] = chord_ratio(spread_errors, spread_charges, icp[code] * 1e-6)
    for code in sorted(ratios):
        figures[f"transfer_ratio_code{code}"] = ratios[code]
    figures["transfer_spread_pct"] = transfer_spread_pct(ratios.values())
    data["transfer"] = (errors_s, charges)
    data["transfer_code"] = TRANSFER_CODE
    data["transfer_ratio_static"] = line["ratio_static"]
    data["transfer_ratios"] = ratios
    data["transfer_widths_ps"] = transfer_widths

    data["filter"] = done["filter"]
    return figures, data


def measure(where):
    # DECKS, the loop point's beside the bias, forcing and lock decks
    with ThreadPoolExecutor(5) as pool:
        jobs = {"loop": pool.submit(loop_point, where), "bias": pool.submit(_bias_levels, where),
                "force": pool.submit(force_settle, where), "lock_p": pool.submit(lock_ramp, where, +1),
                "lock_m": pool.submit(lock_ramp, where, -1)}
        done = {name: job.result() for name, job in jobs.items()}
    figures, data = done["loop"]

    levels, started = done["bias"]
    for name in ("vlo_v", "vmid_v", "vhi_v", "vvar2_v", "vvar3_v", "ib_cp_ua", "bias_power_mw"):
        figures[name] = levels[name]
    # the rejection rows take the supply bench's loaded deck; these are the taps unloaded, for comparison
    figures["bias_psrr_unloaded_db"] = levels["bias_psrr_db"]
    figures["bias_psrr_band_unloaded_db"] = levels["bias_psrr_band_db"]
    data["bias"] = {name: levels[name] for name in ("vvar1_v", "vvar2_v", "vvar3_v")}
    figures["bias_start_ok"] = started

    errors_mv = done["force"]
    figures["force_settle_err_mv"] = max(errors_mv)
    data["force_errors_mv"] = [float(error) for error in errors_mv]

    wrong, thresholds, widths, heights = 0, {}, [], []
    rise = len(lock_sequence()) - 2 * len(RAMP_PS) - 2
    for sign, tag in ((+1, "p"), (-1, "m")):
        errors, decisions, width, height = done[f"lock_{tag}"]
        widths += width
        heights += height
        wrong += wrong_decisions(errors, decisions)
        for error, worst in ((LOCK_PASS_PS, max), (LOCK_FAIL_PS, min), (LARGE_ERROR_PS, min)):
            figures[f"lockdet_pherr_{tag}{int(error)}"] = float(worst(d for e, d in zip(errors, decisions) if e == error))
        ascending = rise + 1, rise + 1 + len(RAMP_PS)
        descending = ascending[1] + 1, ascending[1] + 1 + len(RAMP_PS)
        thresholds["positive" if sign > 0 else "negative"] = {
            "from_lock": _threshold_or_none(errors[rise:ascending[1]], decisions[rise:ascending[1]]),
            "from_error": _threshold_or_none(errors[descending[0] - 1:descending[1]], decisions[descending[0] - 1:descending[1]])}
    figures["lockdet_wrong"] = float(wrong)
    figures["pfd_reset_min_ps"], figures["pfd_reset_max_ps"] = reset_extremes(widths)
    figures["pfd_height_min_pct"] = min(heights) / where.vdd * 100
    data["ld_threshold_ps"] = thresholds
    data["pfd_widths_ps"] = [float(width) for width in widths]
    return figures, data


def matching(where):
    """Under a mismatch seed: the pump's current and its up/down mismatch, which the mismatch spur row needs."""
    _, _, measured, mismatch, _ = pump_dc(where)
    return {"icp_code16_ua": measured[16], "icp_mismatch_max_pct": max(mismatch.values())}


def crossing(where, temp=None, vdd=None):
    """The same corner at another temperature or supply, for the crossings."""
    if temp is None and vdd is None:
        return where
    text = where.header.read_text()
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    if vdd is not None:
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    header = where.folder / "header_crossing.spice"
    header.write_text(text)
    return dataclasses.replace(where, header=header, temp=float(temp if temp is not None else where.temp),
                               vdd=float(vdd if vdd is not None else where.vdd))


def main():
    parser = argparse.ArgumentParser(description="pump, PFD, lock detector, filter and bias bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--transfer", type=int, nargs="+", metavar="CODE",
                        help="only the PFD and pump's charge per cycle against phase error at these codes")
    parser.add_argument("--lock", action="store_true",
                        help="only the PFD and lock detector's ramps, both signs: decisions, widths and heights")
    parser.add_argument("--folder", help="run folder (default build/dev/pump/CORNER)")
    parser.add_argument("--model", action="store_true", help="then the model's loop rows on what was measured")
    parser.add_argument("--bands", help="tuning tables (JSON: vtune_v, bands_hz), default the oscillator's cases")
    parser.add_argument("--again", action="store_true",
                        help="the model only, on the figures and data that the last run left in the folder")
    arguments = parser.parse_args()
    folder = nglib.ROOT / "build/dev/pump" / arguments.corner
    if arguments.temp is not None or arguments.vdd is not None:
        folder = folder.with_name(f"{arguments.corner}_{arguments.temp}_{arguments.vdd}")
    if arguments.folder:
        folder = nglib.ROOT / arguments.folder
    where = crossing(nglib.setup(arguments.corner, folder), arguments.temp, arguments.vdd)
    started = time.monotonic()
    if arguments.transfer:
        icp, *_ = pump_dc(where)
        for code in arguments.transfer:
            errors_s, charges, widths = transfer(where, code)
            line = transfer_figures(errors_s, charges, icp[code] * 1e-6)
            print(f"icp_code{code}_ua = {icp[code]:.6g}")
            for name, value in line.items():
                print(f"transfer_code{code}_{name} = {value:.6g}")
            print(f"# code {code}: error_ps charge_fc icp_x_error_fc up_ps dn_ps")
            for error, charge in zip(errors_s, charges):
                up, down = widths[error * 1e12]
                print(f"# {error * 1e12:8.1f} {charge * 1e15:10.3f} {-icp[code] * error * 1e9:10.3f} {up:7.1f} {down:7.1f}")
        print(f"pump_wall_s = {time.monotonic() - started:.1f}")
        return
    if arguments.lock:
        with ThreadPoolExecutor(2) as pool:
            ramps = dict(zip("pm", pool.map(lambda sign: lock_ramp(where, sign), (+1, -1))))
        widths, heights = [], []
        for tag, (errors, decisions, width, height) in ramps.items():
            widths += width
            heights += height
            print(f"lockdet_wrong_{tag} = {wrong_decisions(errors, decisions)}")
            print(f"# fb {'late' if tag == 'p' else 'early'} by (ps): " + " ".join(f"{error:g}" for error in errors))
            print("# pherr:              " + " ".join(str(decision) for decision in decisions))
        print(f"pfd_reset_min_ps = {min(widths):.4g}")
        print(f"pfd_reset_max_ps = {max(widths):.4g}")
        print(f"pfd_height_min_pct = {min(heights) / where.vdd * 100:.4g}")
        print(f"pump_wall_s = {time.monotonic() - started:.1f}")
        return
    record = where.folder / "pump_record.json"
    if arguments.again:
        saved = json.loads(record.read_text())
        figures, data = saved["figures"], saved["data"]
        data["icp_measured"] = {int(code): value for code, value in data["icp_measured"].items()}
        data["icp"], data["icp_fit_residual_pct"] = code_fit(data["icp_measured"])
        line = transfer_figures(*data["transfer"], data["icp"][data["transfer_code"]] * 1e-6)
        figures |= {"transfer_ratio_static": line["ratio_static"], "transfer_ratio_min": line["ratio_min"],
                    "transfer_ratio_max": line["ratio_max"], "transfer_static_ps": line["static_s"] * 1e12,
                    f"transfer_ratio_code{data['transfer_code']}": line["ratio_static"]}
        data["transfer_ratios"][str(data["transfer_code"])] = line["ratio_static"]
        figures["transfer_spread_pct"] = transfer_spread_pct(data["transfer_ratios"].values())
    else:
        figures, data = measure(where)
        figures["pump_wall_s"] = time.monotonic() - started
        record.write_text(json.dumps({"figures": figures, "data": data}, default=str))
    if arguments.model:
        bands, source = band_tables(where.corner, arguments.bands)
        print(f"# tuning tables: {source}")
        rows, table = model_rows(data, bands)
        figures |= rows
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in data.items():
        print(f"# {name}: {value}")
    if arguments.model:
        print_budget(table)


if __name__ == "__main__":
    main()
