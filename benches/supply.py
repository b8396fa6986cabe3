"""Supply bench: each path from vdd into clk_out's edges at the corner, then the supply-jitter model."""

import argparse
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import nglib, pump, settle, vco, waves
from model import loop, step, supply

# BENCH CONSTANTS
DSUPPLY = 0.02  # V, the core's supply alone
DVVAR = 0.025  # V, one varactor level alone
DITAIL = 5e-6  # A, into the tail's 50 uA reference
PUSH_STEP = 3e-12  # the direct pushing is 22.0, 22.7 and 29.3 MHz/V at 2, 3 and 4 ps (tt): no coarser
PUSH_STOP = 4.7e-9
PUSH_RECORD = 3.5e-9
SHIFT = 0.02  # V each side of vdd for the delays and the pump
FREF = 200e6
REF_FIRST = 1.25e-9
DELAY_STEP = 4e-12  # 40 steps a cycle: the delays agree with a 3.2 ps step's within 0.3 % at tt
# The delay deck's windows. fb settles from the chain's own start and again from the step through the chain's
# coupling capacitors, tens of nanoseconds at ss and -40 C; supply_fb_drift_ps shows what is left in each window.
JUMP = 60e-9  # the supply step
WINDOW = 12e-9  # two of fb's periods at least (5.17 ns at 6.0 GHz), so that its drift across a window reads
SETTLE = 20e-9  # from the step to the after-window
BEFORE = (JUMP - WINDOW, JUMP - 0.05e-9)
AFTER = (JUMP + SETTLE, JUMP + SETTLE + WINDOW)
DELAY_STOP = AFTER[1]
N = 31
AC_COLUMNS = ("vvar1", "vvar2", "vvar3", "vtune", "vmid", "itail", "core")
LEVEL_COLUMNS = ("vlo", "vhi", "slice1_p", "slice1_n", "slice2_p", "slice2_n", "slice3_p", "slice3_n")
TAPS = ("vlo", "vmid", "vhi", "vvar1", "vvar2", "vvar3")
SLICE_NODES = LEVEL_COLUMNS[2:]
HOLD_BAND = (0.1e6, 20e6)  # where each slice's bias node must hold against vdd
ABOVE_BAND = (20e6, 100e6)  # where the core's series resistors decide
REJECTION_BAND = (0.1e6, 100e6)
REJECTION_LOW = 1e3
DELAY_VECTORS = ["v(drive_p)", "v(drive_n)", "v(ip)", "v(in)", "v(clk_out)", "v(fb)", "v(source)", "v(ref)"]

MeasureError = waves.WaveError


# MEASUREMENT

def complex_columns(path, count):
    """(frequency, complex columns) of a wrdata file of an ac run written with wr_singlescale."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 1 + 2 * count:
        raise MeasureError(f"{path}: {table.shape} values, expected {1 + 2 * count} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]


def pushing_gains(frequency, transfer, sensitivity, kvco):
    """The oscillator's frequency per volt of vdd (Hz/V, complex) at each ripple frequency.

    The direct path (the core on vdd, every bias held) is static; each bias output adds its measured AC
    transfer from vdd times the frequency's static sensitivity to it, a varactor level taken at its slice's
    channel (behind the core's series resistors), where the tank's common mode reaches it as well; the tail
    reference's ripple passes the core's own filter, taken as its measured response over its value at the
    lowest frequency; vtune's ripple acts through the local gain."""
    tail = transfer["tail_filter"] / transfer["tail_filter"][0]
    gains = sensitivity["supply"] + kvco * transfer["vtune"] + sensitivity["itail"] * transfer["itail"] * tail
    for slice_number in (1, 2, 3):
        gains = gains + sensitivity[f"vvar{slice_number}"] * transfer[f"slice{slice_number}"]
    return supply.Pushing(tuple(float(f) for f in frequency), tuple(complex(k) for k in gains))


def _in_band(frequency, band):
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    if frequency.ndim != 1 or frequency.size < 2 or frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the ac run does not cover {low:g}-{high:g} Hz")
    return (frequency >= low * 0.999) & (frequency <= high * 1.001)


def worst_transfer(frequency, transfer, names, band):
    """Largest magnitude of vdd's transfer to any of the named nodes over the band, and that node's name."""
    inside = _in_band(frequency, band)
    worst, where = -1.0, None
    for name in names:
        magnitude = np.abs(np.asarray(transfer[name])[inside])
        if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
            raise MeasureError(f"{name}: no finite transfer in the band")
        if magnitude.max() > worst:
            worst, where = float(magnitude.max()), name
    return worst, where


def transfer_at(frequency, transfer, names, at):
    """Each named node's transfer magnitude at the frequency point nearest `at`, which must lie within 1 %."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 0.01 * at:
        raise MeasureError(f"the ac run has no point at {at:g} Hz")
    return [abs(complex(transfer[name][index])) for name in names]


def bias_figures(frequency, transfer):
    """The bias block's figures on the loaded deck: each slice's bias node and each tap against vdd, and the
    taps' supply rejection at 1 kHz and over the band."""
    figures = {}
    figures["bias_slice_transfer_max"], worst = worst_transfer(frequency, transfer, SLICE_NODES, HOLD_BAND)
    print(f"# bias: worst slice node over {HOLD_BAND[0] / 1e6:g}-{HOLD_BAND[1] / 1e6:g} MHz is {worst}")
    for slice_number in (1, 2, 3):
        figures[f"bias_slice{slice_number}_transfer_max"], _ = worst_transfer(
            frequency, transfer, (f"slice{slice_number}_p", f"slice{slice_number}_n"), HOLD_BAND)
    figures["bias_slice_transfer_above_max"], _ = worst_transfer(frequency, transfer, SLICE_NODES, ABOVE_BAND)
    figures["bias_tap_transfer_max"], _ = worst_transfer(frequency, transfer, ("vvar1", "vvar2", "vvar3"), HOLD_BAND)
    band, worst = worst_transfer(frequency, transfer, TAPS, REJECTION_BAND)
    print(f"# bias: worst tap over {REJECTION_BAND[0] / 1e6:g}-{REJECTION_BAND[1] / 1e6:g} MHz is {worst}")
    try:
        figures["bias_psrr_loaded_db"] = pump.psrr_db(transfer_at(frequency, transfer, TAPS, REJECTION_LOW))
        figures["bias_psrr_band_loaded_db"] = pump.psrr_db([band])
    except ValueError as error:
        raise MeasureError(str(error)) from None
    return figures


def wrapped(shift, period):
    """A time difference folded into (-period / 2, period / 2]."""
    return shift - period * np.round(shift / period)


def phase_delay(edges, origin, period, window):
    """Mean of the edges' times after origin, modulo period, over the edges inside the window (s). A clock that
    misses an edge a period there, or whose edges wander by an eighth of a period, has no delay."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    expected = (window[1] - window[0]) / period
    if inside.size == 0 or inside.size < np.floor(expected) or inside.size > np.ceil(expected):
        raise MeasureError(f"{inside.size} edges between {window[0]:.3g} and {window[1]:.3g} s, "
                           f"{expected:.1f} periods: the clock does not toggle once a period")
    folded = np.mod(inside - origin, period)
    centre = folded[0]
    spread = wrapped(folded - centre, period)
    if np.ptp(spread) > period / 8:
        raise MeasureError(f"edges between {window[0]:.3g} and {window[1]:.3g} s wander by {np.ptp(spread):.3g} s")
    return float(centre + np.mean(spread))


def phase_drift(edges, origin, period, window):
    """Move of a clock's edges against the grid across the window, its last edge less its first (s). A window
    with fewer than two edges has no drift."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} edges between {window[0]:.3g} and {window[1]:.3g} s: no drift to read")
    folded = np.mod(inside - origin, period)
    return float(wrapped(folded[-1] - folded[0], period))


def step_shift(edges_before, edges_after, origin, period, before=BEFORE, after=AFTER):
    """Change of an edge's delay across the supply step (s), its two windows read against the same grid."""
    low = phase_delay(edges_before, origin, period, before)
    high = phase_delay(edges_after, origin, period, after)
    return float(wrapped(high - low, period))


def delay_sensitivities(time_s, columns, vdd, shift, frequency, before=BEFORE, after=AFTER):
    """Supply sensitivity (s/V, later positive) of vco_buf, the chain to fb, out_buf and the reference's buffer,
    from one run with the supply stepped from vdd - shift to vdd + shift, and fb's larger drift against the
    drive across either window (s), which a settled chain keeps near zero. The reference runs at fb's period."""
    period = 1 / frequency
    low, high = (vdd - shift) / 2, (vdd + shift) / 2
    differential = columns["v(ip)"] - columns["v(in)"]
    buffered = waves.crossings(time_s, differential)
    buffer_shift = step_shift(buffered, buffered, 0.0, period, before, after)
    # clk_out that does not toggle on this drive (out_buf at ss) leaves out_buf's path unmeasured
    try:
        clock = step_shift(waves.crossings(time_s, columns["v(clk_out)"], low),
                           waves.crossings(time_s, columns["v(clk_out)"], high), 0.0, period, before, after)
    except MeasureError:
        clock = None
    fb_low, fb_high = (waves.crossings(time_s, columns["v(fb)"], level) for level in (low, high))
    fb = step_shift(fb_low, fb_high, 0.0, N * period, before, after)
    drift = max(abs(phase_drift(fb_low, 0.0, N * period, before)), abs(phase_drift(fb_high, 0.0, N * period, after)))
    reference = step_shift(waves.crossings(time_s, columns["v(ref)"], low),
                           waves.crossings(time_s, columns["v(ref)"], high), REF_FIRST, N * period, before, after)
    span = 2 * shift
    return {"vco_buf": buffer_shift / span, "divider": (fb - buffer_shift) / span,
            "out_buf": None if clock is None else (clock - buffer_shift) / span, "reference": reference / span,
            "fb_drift": drift}


def pump_sensitivity(nominal, moved, slope, shift):
    """The PFD and pump's equivalent phase error per volt (s/V, fb late positive) from the charge per cycle at
    vdd and at vdd + shift with the same edges, and the PFD's own part, from its up and dn edges.

    A charge offset dq needs an error dq / slope to cancel, and a ref edge that reaches up later by d acts as
    a ref later by d, so the loop settles with fb later by both."""
    for name in ("q", "up_rise", "dn_rise"):
        if not (np.isfinite(nominal.get(name, np.nan)) and np.isfinite(moved.get(name, np.nan))):
            raise MeasureError(f"pump sensitivity: no {name} at both supplies")
    if not slope > 0 or not shift > 0:
        raise MeasureError("pump sensitivity needs a positive slope and shift")
    total = (moved["q"] - nominal["q"]) / slope / shift
    pfd = ((moved["up_rise"] - nominal["up_rise"]) - (moved["dn_rise"] - nominal["dn_rise"])) / shift
    return total, pfd


# DECKS

def _bits(band):
    return {f"b{k}": (band >> k) & 1 for k in range(3)}


def _code(code):
    return {f"bit{k}": (code >> k) & 1 for k in range(5)}


def bias_transfer(where, band, code, vlock, n):
    """vdd to each bias level, each varactor slice's bias node, vtune and the tail reference's current, and the
    core's own tail filter."""
    run = nglib.simulate("supply_bias_ac", f"supply_bias_ac_n{n}", where,
                         params={"vdd": where.vdd, "vlock": vlock} | _bits(band) | _code(code))
    return (*bias_transfer_from(run.folder), vco.analysis_seconds(run.text))


def bias_transfer_from(folder):
    frequency, columns = complex_columns(folder / "supply_ac.txt", len(AC_COLUMNS))
    tail_frequency, (tail,) = complex_columns(folder / "supply_tail.txt", 1)
    level_frequency, levels = complex_columns(folder / "supply_levels.txt", len(LEVEL_COLUMNS))
    for other in (tail_frequency, level_frequency):
        if other.shape != frequency.shape or np.any(np.abs(other - frequency) > 1e-6 * frequency):
            raise MeasureError("the ac runs disagree on their frequencies")
    found = dict(zip(AC_COLUMNS, columns)) | dict(zip(LEVEL_COLUMNS, levels)) | {"tail_filter": tail}
    for slice_number in (1, 2, 3):
        found[f"slice{slice_number}"] = (found[f"slice{slice_number}_p"] + found[f"slice{slice_number}_n"]) / 2
    return frequency, found


def sensitivities(where, band, vtune, n):
    """Static sensitivity of the oscillator's frequency to its own supply (Hz/V), each varactor level (Hz/V) and
    its tail reference (Hz/A), at the lock point, each moved alone from one base run."""
    params = {"vdd": where.vdd, "vtune": vtune, "step": PUSH_STEP, "stop": PUSH_STOP, "record": PUSH_RECORD,
              "dsupply": DSUPPLY, "dvvar": DVVAR, "ditail": DITAIL} | _bits(band)
    run = nglib.simulate("supply_push", f"supply_push_n{n}", where, params=params)
    return sensitivities_from(run.folder), vco.analysis_seconds(run.text)


def sensitivities_from(folder):
    found = {}
    for name in ("base", "supply", "vvar1", "vvar2", "vvar3", "itail"):
        time_s, (p, n) = vco.read_columns(folder / f"push_{name}", 2)
        found[name] = vco.frequency(time_s, p - n, time_s[0], cycles=5)
    steps = {"supply": DSUPPLY, "vvar1": DVVAR, "vvar2": DVVAR, "vvar3": DVVAR, "itail": DITAIL}
    gains = {name: (found[name] - found["base"]) / step for name, step in steps.items()}
    return gains | {"f0": found["base"]}


def delays(where, amplitude, n):
    """The edges' supply sensitivities from the stepped run, driven by a sine at the mode's frequency and the
    tank's amplitude in its band."""
    params = {"vdd": where.vdd, "shift": SHIFT, "amplitude": amplitude, "frequency": n * FREF, "first": REF_FIRST,
              "period": N / (n * FREF), "jump": JUMP, "step": f"{DELAY_STEP * 1e12:.2f}p", "stop": f"{DELAY_STOP * 1e9:.2f}n"}
    run = nglib.simulate("supply_delay", f"supply_delay_n{n}", where, params=params)
    return delays_from(run.folder, where.vdd, n), vco.analysis_seconds(run.text)


def delays_from(folder, vdd, n):
    time_s, columns = waves.read(folder / "delay.txt", DELAY_VECTORS)
    return delay_sensitivities(time_s, columns, vdd, SHIFT, n * FREF)


def _transfer_found(found):
    missing = [name for name in ("q2", "q3", "up_rise", "dn_rise") if name not in found]
    if missing:
        raise MeasureError(f"pump run without {missing}")
    kept = [found[f"q{cycle}"] for cycle in pump.TRANSFER_CYCLES]
    return {"q": float(np.mean(kept)), "up_rise": found["up_rise"], "dn_rise": found["dn_rise"]}


def pump_point(where, transfer):
    """The pump bench's run at its transfer code and zero error, repeated at vdd + SHIFT: the pump's and the
    PFD's equivalent error per volt (s/V)."""
    nominal_log(where.folder)
    params = {"vdd": where.vdd, "shift": SHIFT, "first": pump.TRANSFER_FIRST, "edge": pump.EDGE,
              "period": pump.REF_PERIOD, "error": 0.0, "cvtune": pump.VTUNE_LOAD, "vstart": pump.OUT_NOMINAL,
              "tstep": pump.TRANSFER_STEP} | _code(pump.TRANSFER_CODE)
    run = nglib.simulate("supply_pump", "supply_pump", where, params=params)
    return pump_from(where.folder, run.folder, transfer), vco.analysis_seconds(run.text)


def nominal_log(folder):
    name = f"transfer_{pump.TRANSFER_CODE}_+0"
    log = folder / name / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"no pump run {log}: the pump bench runs first")
    return log


def pump_from(corner_folder, folder, transfer):
    nominal = _transfer_found(nglib.values(nominal_log(corner_folder).read_text()))
    log = folder / "supply_pump.log"
    if not log.is_file():
        raise MeasureError(f"no pump run {log}")
    moved = _transfer_found(nglib.values(log.read_text()))
    return pump_sensitivity(nominal, moved, transfer.slope(), SHIFT)


# MODEL AT THE CORNER

def paths_of(frequency, ac, gains, edges, pumped, kvco):
    """The model's paths; an out_buf that did not toggle counts as no path, and the caller says so."""
    pump_total, pfd = pumped
    out_buf = 0.0 if edges["out_buf"] is None else edges["out_buf"]
    return supply.Paths(
        f0=gains["f0"], pushing=pushing_gains(frequency, ac, gains, kvco), vco_buf=edges["vco_buf"],
        divider=edges["divider"], reference=edges["reference"], pfd=pfd, pump=pump_total, out_buf=out_buf)


def paths_from(folder, vdd, kvco, transfer, n):
    """One mode's paths again from a corner's run folders, without simulating: for the plot."""
    frequency, ac = bias_transfer_from(folder / f"supply_bias_ac_n{n}")
    return paths_of(frequency, ac, sensitivities_from(folder / f"supply_push_n{n}"),
                    delays_from(folder / f"supply_delay_n{n}", vdd, n), pump_from(folder, folder / "supply_pump", transfer),
                    kvco)


def measure(where, points, amplitudes, transfer):
    """Every path at the lock point of each mode (points: {N: band, code, vtune, local gain, the model's loop};
    amplitudes: {N: the tank's in that band}) and the pump's transfer at its own code. The figures are the
    worse mode's, picked by its figure, with each mode's total beside them; the bias block's rows take the
    worse of the two modes' loaded decks."""
    started = time.monotonic()
    seconds, per_mode, bias = 0.0, {}, {}
    with ThreadPoolExecutor(2 + 3 * len(points)) as pool:
        pump_job = pool.submit(pump_point, where, transfer)
        jobs = {n: (pool.submit(bias_transfer, where, point["band"], point["code"], point["vtune"], n),
                    pool.submit(sensitivities, where, point["band"], point["vtune"], n),
                    pool.submit(delays, where, amplitudes[n], n)) for n, point in points.items()}
        pumped, seconds = pump_job.result()
        for n, (ac_job, push_job, delay_job) in jobs.items():
            frequency, ac, ac_s = ac_job.result()
            gains, push_s = push_job.result()
            edges, delay_s = delay_job.result()
            seconds += ac_s + push_s + delay_s
            per_mode[n], _ = corner_figures(points[n], frequency, ac, gains, edges, pumped)
            bias[n] = bias_figures(frequency, ac)
    figures = mode_figures(per_mode) | worse_bias(bias)
    figures |= {"supply_ngspice_s": seconds, "supply_wall_s": time.monotonic() - started}
    return figures


def worst_mode(per_mode, name="supply_jitter_pp_ps"):
    """The mode with the larger figure; a mode without it (clk_out dead there) counts as the worse."""
    if not per_mode:
        raise MeasureError("no mode to pick from")
    return max(per_mode, key=lambda n: per_mode[n].get(name, math.inf))


def mode_figures(per_mode):
    """The worse mode's figures under the row's names, each mode's own total, and fb's larger drift of the two."""
    worst = worst_mode(per_mode)
    figures = dict(per_mode[worst])
    drifts = {n: found["supply_fb_drift_ps"] for n, found in per_mode.items() if "supply_fb_drift_ps" in found}
    figures.pop("supply_fb_drift_ps", None)
    if len(drifts) == len(per_mode):  # a mode without its drift leaves the row without a figure
        figures["supply_fb_drift_ps"] = max(drifts.values())
    for n, found in per_mode.items():
        if n in drifts:
            figures[f"supply_fb_drift_n{n}_ps"] = drifts[n]
        for name in ("supply_jitter_pp_ps", "supply_jitter_no_out_buf_pp_ps"):
            if name in found:
                figures[name.replace("supply_jitter_", f"supply_jitter_n{n}_")] = found[name]
    if "supply_jitter_pp_ps" not in figures:
        print(f"# supply: mode N = {worst} has no figure, so supply_jitter_pp_ps is left out")
    return figures


def worse_bias(per_mode):
    """The bias block's figures over the modes: the larger transfer, the smaller rejection."""
    names = set.intersection(*(set(found) for found in per_mode.values()))
    return {name: (min if name.endswith("_db") else max)(found[name] for found in per_mode.values())
            for name in sorted(names)}


def corner_figures(point, frequency, ac, gains, edges, pumped):
    """The model's figures at one mode from the measured paths, and the paths."""
    pump_total, pfd = pumped
    paths = paths_of(frequency, ac, gains, edges, pumped, point["kvco_local"])
    figures = supply.jitter(paths, point["loop"])
    if edges["out_buf"] is None:
        # the row's figure stays missing, so that it fails, and the paths that were measured are printed
        print("# supply: clk_out does not toggle once a period on the lock band's drive: out_buf's path is not measured")
        figures = {name.replace("supply_jitter_", "supply_jitter_no_out_buf_"): value for name, value in figures.items()
                   if name != "supply_jitter_out_buf_pp_ps"}
    else:
        figures["supply_out_buf_ps_per_mv"] = edges["out_buf"] * 1e9
    figures |= {
        "supply_jitter_n": point["n"],
        "supply_push_direct_mhz_per_v": gains["supply"] / 1e6,
        "supply_push_vvar1_mhz_per_v": gains["vvar1"] / 1e6,
        "supply_push_vvar2_mhz_per_v": gains["vvar2"] / 1e6,
        "supply_push_vvar3_mhz_per_v": gains["vvar3"] / 1e6,
        "supply_push_itail_mhz_per_ua": gains["itail"] / 1e12,
        "supply_push_peak_mhz_per_v": float(np.max(np.abs(paths.pushing.gains))) / 1e6,
        "supply_vco_buf_ps_per_mv": edges["vco_buf"] * 1e9,
        "supply_divider_ps_per_mv": edges["divider"] * 1e9,
        "supply_reference_ps_per_mv": edges["reference"] * 1e9,
        "supply_fb_drift_ps": edges["fb_drift"] * 1e12,
        "supply_pfd_ps_per_mv": pfd * 1e9,
        "supply_pump_ps_per_mv": (pump_total - pfd) * 1e9,
    }
    return figures, paths



# TRANSIENT CHECK

CHECK_CYCLES = 240
CHECK_FROM = 0.45e-6  # the loop's response to the sine's start has decayed by then


def loop_log(path):
    """The loop bench's fit at its corner, from its printed figures and its oscillator table line."""
    text = Path(path).read_text()
    found = nglib.values(text)
    table = re.search(r"^# oscillator table, band \d+: (.*)$", text, re.M)
    if table is None:
        raise MeasureError(f"{path}: no oscillator table")
    points = [(float(v), float(f) * 1e9) for v, f in re.findall(rf"({nglib.NUMBER}) V ({nglib.NUMBER}) GHz", table.group(1))]
    names = ("loop_icp_code", "loop_vlock_v", "loop_c_vtune_ff", "loop_latency_ps", "static_error_ps", "loop_icp_ua",
             "loop_kvco_local_mhz_per_v")
    missing = [name for name in names if name not in found]
    if missing or len(points) != settle.TABLE_POINTS:
        raise MeasureError(f"{path}: missing {missing} or {len(points)} table points")
    return {"table": step.Table(points), "code": int(found["loop_icp_code"]), "vlock": found["loop_vlock_v"],
            "c_vtune": found["loop_c_vtune_ff"] * 1e-15, "latency": found["loop_latency_ps"] * 1e-12,
            "static": found["static_error_ps"] * 1e-12, "icp": found["loop_icp_ua"] * 1e-6,
            "kvco": found["loop_kvco_local_mhz_per_v"] * 1e6}


def ripple_fit(edges, period, frequency, start):
    """Peak-to-peak of the edges' deviation from a uniform grid at the ripple frequency (s): a least-squares fit of
    an offset, a drift and the sine over the edges after start."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= start]
    if edges.size < 20 or (edges[-1] - edges[0]) * frequency < 1.5:
        raise MeasureError("the check needs at least one and a half ripple periods of edges")
    count = np.round((edges - edges[0]) / period)
    deviation = edges - edges[0] - count * period
    if np.ptp(deviation) > period / 4:
        raise MeasureError("an edge is missing or doubled: the deviations span a quarter period")
    phase = 2 * np.pi * frequency * edges
    basis = np.column_stack([np.ones_like(edges), edges - edges[0], np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return 2 * float(np.hypot(solution[2], solution[3]))


def check(where, fitted, push_hz_per_v, frequency, ripple=supply.RIPPLE, cycles=CHECK_CYCLES):
    """The settling run in lock with a sine on vdd: the peak-to-peak shift of the oscillator's own edges (s)."""
    n = fitted["n"]
    params = settle.params(fitted["table"], n, fitted["code"], fitted["c_vtune"], fitted["latency"], fitted["vlock"],
                           fitted["static"], cycles)
    params |= {"ripple": ripple, "fripple": frequency, "push": push_hz_per_v}
    run = nglib.simulate("supply_settle", "supply_settle", where, params=params)
    return check_from(run.folder, frequency), vco.analysis_seconds(run.text)


def check_from(folder, frequency):
    time_s, columns = waves.read(folder / "settle.txt", ["v(fb_ideal)", "v(vdd)"])
    edges = waves.crossings(time_s, columns["v(fb_ideal)"] - columns["v(vdd)"] / 2)
    return ripple_fit(edges, settle.PERIOD, frequency, CHECK_FROM)


def main():
    parser = argparse.ArgumentParser(description="The transient check: the settling run with a sine on vdd, "
                                                 "against the model for the paths that run carries.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--loop-log", required=True, help="the loop bench's command.log at the corner")
    parser.add_argument("--blocks", required=True, help="the blocks bench's corner folder")
    parser.add_argument("--runs", help="the folder of the supply runs, where not the blocks folder")
    parser.add_argument("--frequency", type=float, required=True, help="ripple frequency (Hz)")
    parser.add_argument("--cycles", type=int, default=CHECK_CYCLES, help="reference cycles of the run")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    from benches.plot_supply import corner_loop

    started = time.monotonic()
    where = nglib.setup(arguments.corner, arguments.folder)
    blocks = Path(arguments.blocks)
    runs = Path(arguments.runs) if arguments.runs else blocks
    fitted = loop_log(arguments.loop_log) | {"n": N}
    _, model, _, transfer = corner_loop(blocks)
    push = sensitivities_from(runs / f"supply_push_n{N}")["supply"]
    pump_total, pfd = pump_from(blocks, runs / "supply_pump", transfer)

    # MODEL OF THE SAME PATHS: direct pushing, PFD and pump
    loop_model = loop.Loop(icp=fitted["icp"], kvco=abs(fitted["kvco"]), n=N, filter=model.filter,
                           extra_delay=fitted["latency"])
    paths = supply.Paths(f0=N * settle.FREF, pushing=supply.Pushing.static(push), vco_buf=0.0, divider=0.0,
                         reference=0.0, pfd=pfd, pump=pump_total, out_buf=0.0)
    shifts = supply.edge_shifts(paths, loop_model, np.array([arguments.frequency]))
    predicted = 2 * abs(sum(shift[0] for shift in shifts.values()))

    measured, seconds = check(where, fitted, push, arguments.frequency, cycles=arguments.cycles)
    print(f"supply_check_frequency_mhz = {arguments.frequency / 1e6:.6g}")
    print(f"supply_check_push_mhz_per_v = {push / 1e6:.6g}")
    print(f"supply_check_pp_ps = {measured * 1e12:.6g}")
    print(f"supply_check_model_pp_ps = {predicted * 1e12:.6g}")
    print(f"supply_check_ngspice_s = {seconds:.6g}")
    print(f"supply_check_wall_s = {time.monotonic() - started:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
