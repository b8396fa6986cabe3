"""Supply bench: each path from vdd into clk_out's edges at the corner, then the supply-jitter model."""

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import nglib, pump, vco, waves
from model import supply

# BENCH CONSTANTS
DSUPPLY = 0.02  # V, the core's supply alone
DVVAR = 0.025  # V, one varactor level alone
DITAIL = 5e-6  # A, into the tail's 50 uA reference
PUSH_STEP = 3e-12
PUSH_STOP = 4.7e-9
PUSH_RECORD = 3.5e-9
SHIFT = 0.02  # V each side of vdd for the delays and the pump
LOCK_HZ = 6.2e9
REF_PERIOD = 5e-9
REF_FIRST = 1.25e-9
JUMP = 14e-9  # the delay deck's supply step; the chain has settled 6 ns before it
DELAY_STOP = 22.5e-9
DELAY_STEP = 3.2e-12
BEFORE = (8e-9, JUMP - 0.05e-9)
AFTER = (JUMP + 3e-9, DELAY_STOP)
N = 31
AC_COLUMNS = ("vvar1", "vvar2", "vvar3", "vtune", "vmid", "itail", "core")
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
    transfer from vdd times the frequency's static sensitivity to it; the tail reference's ripple passes the
    core's own filter, taken as its measured response over its value at the lowest frequency; vtune's ripple
    acts through the local gain."""
    tail = transfer["tail_filter"] / transfer["tail_filter"][0]
    gains = sensitivity["supply"] + kvco * transfer["vtune"] + sensitivity["itail"] * transfer["itail"] * tail
    for level in ("vvar1", "vvar2", "vvar3"):
        gains = gains + sensitivity[level] * transfer[level]
    return supply.Pushing(tuple(float(f) for f in frequency), tuple(complex(k) for k in gains))


def wrapped(shift, period):
    """A time difference folded into (-period / 2, period / 2]."""
    return shift - period * np.round(shift / period)


def phase_delay(edges, origin, period, window):
    """Mean of the edges' times after origin, modulo period, over the edges inside the window (s)."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size == 0:
        raise MeasureError(f"no edge between {window[0]:.3g} and {window[1]:.3g} s")
    folded = np.mod(inside - origin, period)
    centre = folded[0]
    return float(centre + np.mean(wrapped(folded - centre, period)))


def step_shift(edges_before, edges_after, origin, period, before=BEFORE, after=AFTER):
    """Change of an edge's delay across the supply step (s), its two windows read against the same grid."""
    low = phase_delay(edges_before, origin, period, before)
    high = phase_delay(edges_after, origin, period, after)
    return float(wrapped(high - low, period))


def delay_sensitivities(time_s, columns, vdd, shift, frequency, before=BEFORE, after=AFTER):
    """Supply sensitivity (s/V, later positive) of vco_buf, the chain to fb, out_buf and the reference's buffer,
    from one run with the supply stepped from vdd - shift to vdd + shift."""
    period = 1 / frequency
    low, high = (vdd - shift) / 2, (vdd + shift) / 2
    differential = columns["v(ip)"] - columns["v(in)"]
    buffered = waves.crossings(time_s, differential)
    buffer_shift = step_shift(buffered, buffered, 0.0, period, before, after)
    clock = step_shift(waves.crossings(time_s, columns["v(clk_out)"], low),
                       waves.crossings(time_s, columns["v(clk_out)"], high), 0.0, period, before, after)
    fb = step_shift(waves.crossings(time_s, columns["v(fb)"], low), waves.crossings(time_s, columns["v(fb)"], high),
                    0.0, N * period, before, after)
    reference = step_shift(waves.crossings(time_s, columns["v(ref)"], low),
                           waves.crossings(time_s, columns["v(ref)"], high), REF_FIRST, REF_PERIOD, before, after)
    span = 2 * shift
    return {"vco_buf": buffer_shift / span, "divider": (fb - buffer_shift) / span,
            "out_buf": (clock - buffer_shift) / span, "reference": reference / span}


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


def bias_transfer(where, band, code, vlock):
    """vdd to each varactor level, vtune, vmid and the tail reference's current, and the core's own tail filter."""
    run = nglib.simulate("supply_bias_ac", "supply_bias_ac", where,
                         params={"vdd": where.vdd, "vlock": vlock} | _bits(band) | _code(code))
    frequency, columns = complex_columns(run.folder / "supply_ac.txt", len(AC_COLUMNS))
    tail_frequency, (tail,) = complex_columns(run.folder / "supply_tail.txt", 1)
    if tail_frequency.shape != frequency.shape or np.any(np.abs(tail_frequency - frequency) > 1e-6 * frequency):
        raise MeasureError("the two ac runs disagree on their frequencies")
    found = dict(zip(AC_COLUMNS, columns)) | {"tail_filter": tail}
    return frequency, found, vco.analysis_seconds(run.text)


def sensitivities(where, band, vtune):
    """Static sensitivity of the oscillator's frequency to its own supply (Hz/V), each varactor level (Hz/V) and
    its tail reference (Hz/A), at the lock point, each moved alone from one base run."""
    params = {"vdd": where.vdd, "vtune": vtune, "step": PUSH_STEP, "stop": PUSH_STOP, "record": PUSH_RECORD,
              "dsupply": DSUPPLY, "dvvar": DVVAR, "ditail": DITAIL} | _bits(band)
    run = nglib.simulate("supply_push", "supply_push", where, params=params)
    found = {}
    for name in ("base", "supply", "vvar1", "vvar2", "vvar3", "itail"):
        time_s, (p, n) = vco.read_columns(run.folder / f"push_{name}", 2)
        found[name] = vco.frequency(time_s, p - n, time_s[0], cycles=5)
    steps = {"supply": DSUPPLY, "vvar1": DVVAR, "vvar2": DVVAR, "vvar3": DVVAR, "itail": DITAIL}
    gains = {name: (found[name] - found["base"]) / step for name, step in steps.items()}
    return gains | {"f0": found["base"]}, vco.analysis_seconds(run.text)


def delays(where, amplitude):
    """The edges' supply sensitivities from the stepped run, driven by a 6.2 GHz sine at the tank's amplitude."""
    params = {"vdd": where.vdd, "shift": SHIFT, "amplitude": amplitude, "frequency": LOCK_HZ, "first": REF_FIRST,
              "jump": JUMP, "step": f"{DELAY_STEP * 1e12:.2f}p", "stop": f"{DELAY_STOP * 1e9:.2f}n"}
    run = nglib.simulate("supply_delay", "supply_delay", where, params=params)
    time_s, columns = waves.read(run.folder / "delay.txt", DELAY_VECTORS)
    return delay_sensitivities(time_s, columns, where.vdd, SHIFT, LOCK_HZ), vco.analysis_seconds(run.text)


def _transfer_found(found):
    kept = [found[f"q{cycle}"] for cycle in pump.TRANSFER_CYCLES]
    return {"q": float(np.mean(kept)), "up_rise": found["up_rise"], "dn_rise": found["dn_rise"]}


def pump_point(where, transfer):
    """The pump bench's run at its transfer code and zero error, repeated at vdd + SHIFT: the pump's and the
    PFD's equivalent error per volt (s/V)."""
    name = f"transfer_{pump.TRANSFER_CODE}_+0"
    log = where.folder / name / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"no pump run {log}: the pump bench runs first")
    nominal = _transfer_found(nglib.values(log.read_text()))
    params = {"vdd": where.vdd, "shift": SHIFT, "first": pump.TRANSFER_FIRST, "edge": pump.EDGE,
              "period": pump.REF_PERIOD, "error": 0.0, "cvtune": pump.VTUNE_LOAD, "vstart": pump.OUT_NOMINAL,
              "tstep": pump.TRANSFER_STEP} | _code(pump.TRANSFER_CODE)
    run = nglib.simulate("supply_pump", "supply_pump", where, params=params)
    moved = _transfer_found(run.found)
    return pump_sensitivity(nominal, moved, transfer.slope(), SHIFT), vco.analysis_seconds(run.text)


# MODEL AT THE CORNER

def measure(where, point, amplitude, transfer):
    """Every path at the lock point of one mode (band, code, vtune, local gain, the model's loop) and the pump's
    transfer at its own code; figures and the paths for the plot."""
    started = time.monotonic()
    with ThreadPoolExecutor(4) as pool:
        ac_job = pool.submit(bias_transfer, where, point["band"], point["code"], point["vtune"])
        push_job = pool.submit(sensitivities, where, point["band"], point["vtune"])
        delay_job = pool.submit(delays, where, amplitude)
        pump_job = pool.submit(pump_point, where, transfer)
        frequency, ac, ac_s = ac_job.result()
        gains, push_s = push_job.result()
        edges, delay_s = delay_job.result()
        (pump_total, pfd), pump_s = pump_job.result()
    paths = supply.Paths(
        f0=gains["f0"], pushing=pushing_gains(frequency, ac, gains, point["kvco_local"]),
        vco_buf=edges["vco_buf"], divider=edges["divider"], reference=edges["reference"], pfd=pfd, pump=pump_total,
        out_buf=edges["out_buf"])
    figures = supply.jitter(paths, point["loop"])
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
        "supply_pfd_ps_per_mv": pfd * 1e9,
        "supply_pump_ps_per_mv": (pump_total - pfd) * 1e9,
        "supply_out_buf_ps_per_mv": edges["out_buf"] * 1e9,
        "supply_ngspice_s": ac_s + push_s + delay_s + pump_s,
        "supply_wall_s": time.monotonic() - started,
    }
    return figures, paths


def worst_point(rows):
    """The mode of the larger local gain: its varactor levels move the oscillator most."""
    return max(rows["modes"].values(), key=lambda point: abs(point["kvco_local"]))

