import argparse
import dataclasses
import re
import time

import numpy as np

from benches import nglib, waves

# BENCH CONSTANTS
CODES = 32
FIT_CODES = (0, 1, 2, 4, 8, 16, 31)
MISMATCH_CODES = (0, 16, 31)
MISMATCH_RANGE = (0.30, 0.85)
OUT_NOMINAL = 0.575
SETTLE_AFTER = 0.2e-6
REF_PERIOD = 5e-9
EDGE = 50e-12
LOCK_PASS_PS = 40.0
LOCK_FAIL_PS = 100.0
LARGE_ERROR_PS = 1000.0
RAMP_PS = tuple(range(44, 105, 12))
VARACTOR_COUNT = 166  # the oscillator's varactor cells with their gates on vtune
GAIN_ERRORS_PS = (0.0, 20.0, -20.0, 50.0, -50.0, 100.0, -100.0, 150.0, -150.0, 200.0, -200.0, 0.0)
GAIN_CYCLES = 4  # cycles at each error; the idle branch recovers over the first two, the last two are read
GAIN_READ = 2
GAIN_WARM_UP = 2  # cycles at zero error before the sequence
VTUNE_LOAD = 0.52e-12  # the varactors on vtune at tt, as in the loop
GAIN_STEP = 5e-12  # largest time step; the settling run's is 10 ps
GAIN_VECTORS = ("i(vcharge)", "v(up)", "v(dn)", "v(in)", "v(xcp.idle)", "v(xcp.gpo)", "v(xcp.gpi)", "v(xcp.gno)",
                "v(xcp.gni)", "v(xcp.psum)", "v(xcp.nsum)", "v(xcp.vp)")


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


def settle_errors_mv(time_s, vtune, vset, steps, after=SETTLE_AFTER):
    """|vtune - vset| at each step time plus the settling time, in mV, interpolated."""
    time_s, vtune, vset = (np.asarray(x, dtype=float) for x in (time_s, vtune, vset))
    if not (time_s.shape == vtune.shape == vset.shape) or time_s.size < 2:
        raise ValueError("settle: traces of unequal shape")
    if np.any(np.diff(time_s) <= 0) or not np.all(np.isfinite(vtune)) or not np.all(np.isfinite(vset)):
        raise ValueError("settle: garbled trace")
    errors = []
    for step in steps:
        moment = step + after
        if not time_s[0] <= moment <= time_s[-1]:
            raise ValueError(f"settle: {moment:.3g} s lies outside the trace")
        errors.append(abs(np.interp(moment, time_s, vtune) - np.interp(moment, time_s, vset)) * 1e3)
    return errors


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
    """Width of the one pulse that begins between start and stop."""
    rises = [t for t in edges(time_s, trace, level, True) if start <= t < stop]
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
    """Straight line through the pump current at the measured codes: the current at every code and the worst residual (percent)."""
    if len(measured) < 3 or not all(np.isfinite(value) and value > 0 for value in measured.values()):
        raise ValueError("fit: too few or garbled pump currents")
    code, current = np.array(sorted(measured)), np.array([measured[c] for c in sorted(measured)])
    slope, offset = np.polyfit(code, current, 1)
    residual = float(np.max(np.abs(current - (offset + slope * code)) / current) * 100)
    return [float(offset + slope * c) for c in range(codes)], residual


def psrr_db(gain):
    """Supply rejection in dB from the magnitudes of tap over supply: the worst tap; a tap tied to ground (gain 0) rejects fully."""
    gain = np.abs(np.asarray(gain, dtype=float))
    if gain.size == 0 or not np.all(np.isfinite(gain)) or not np.any(gain > 0):
        raise ValueError("psrr: garbled gain")
    return float(-20 * np.log10(np.max(gain)))


def cycle_charges(time_s, current, starts, period):
    """Charge of a current over each window [start, start + period), trapezoidal, the window's ends interpolated."""
    time_s, current = np.asarray(time_s, dtype=float), np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time_s.ndim != 1 or time_s.shape != current.shape or time_s.size < 2 or starts.ndim != 1 or starts.size == 0:
        raise ValueError("charge: traces of unequal shape or no windows")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current)) and np.all(np.isfinite(starts))):
        raise ValueError("charge: non-finite value")
    if np.any(np.diff(time_s) <= 0) or not period > 0:
        raise ValueError("charge: times must rise and the period be positive")
    if starts.min() < time_s[0] or starts.max() + period > time_s[-1]:
        raise ValueError("charge: a window lies outside the trace")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time_s))))
    return np.interp(starts + period, time_s, cumulative) - np.interp(starts, time_s, cumulative)


def gain_line(errors_s, charges):
    """Straight line through the charge per cycle against phase error (fb minus ref): slope (A), its zero (s), the
    slopes of the two halves (error >= 0 and <= 0, A), the worst residual (C), and where the measured points
    themselves cross zero (s, interpolated between the two that bracket it): the loop's static phase error."""
    errors_s, charges = np.asarray(errors_s, dtype=float), np.asarray(charges, dtype=float)
    if errors_s.ndim != 1 or errors_s.shape != charges.shape:
        raise ValueError("gain: errors and charges of unequal shape")
    if not (np.all(np.isfinite(errors_s)) and np.all(np.isfinite(charges))):
        raise ValueError("gain: non-finite value")
    late, early = errors_s >= 0, errors_s <= 0
    if np.unique(errors_s[late]).size < 2 or np.unique(errors_s[early]).size < 2:
        raise ValueError("gain: each sign of the error needs two or more distinct points")
    slope, offset = np.polyfit(errors_s, charges, 1)
    if slope == 0:
        raise ValueError("gain: the charge does not follow the error")
    residual = float(np.max(np.abs(charges - (offset + slope * errors_s))))
    order = np.argsort(errors_s, kind="stable")
    ordered_errors, ordered_charges = errors_s[order], charges[order]
    changes = np.flatnonzero(np.sign(ordered_charges[:-1]) * np.sign(ordered_charges[1:]) <= 0)
    if changes.size == 0:
        raise ValueError("gain: the charge does not cross zero inside the errors")
    a, b = changes[0], changes[0] + 1
    crossing = ordered_errors[a] - ordered_charges[a] * (ordered_errors[b] - ordered_errors[a]) / (
        ordered_charges[b] - ordered_charges[a]) if ordered_charges[b] != ordered_charges[a] else ordered_errors[a]
    return {"slope": float(slope), "zero": float(-offset / slope), "crossing": float(crossing),
            "slope_late": float(np.polyfit(errors_s[late], charges[late], 1)[0]),
            "slope_early": float(np.polyfit(errors_s[early], charges[early], 1)[0]), "residual": residual}


# DECKS
def _supply(where):
    return f"Vdd vdd 0 {where.vdd}\n"


def _bias(en="vdd"):
    return (f"Xbias vdd 0 {en} vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias\n"
            "XLV ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4 ; receiving diodes\n"
            "XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=16u l=1u ng=4\n"
            "XLD ib_div ib_div 0 0 sg13_lv_nmos w=16u l=1u ng=4\n")


def _bits(where, code, names="icp"):
    return "".join(f"V{names}{i} {names}{i} 0 {where.vdd if code >> i & 1 else 0}\n" for i in range(5))


def bias_dc(where):
    deck = nglib.head("bias levels, current, power and supply rejection", where) + f"""
Vdd vdd 0 dc {where.vdd} ac 1
Vs0 vsel0 0 0
Vs1 vsel1 0 0
{_bias()}Vib ib_cp ib_load 0
XLC ib_load ib_load 0 0 sg13_lv_nmos w=16u l=1u ng=4
.control
op
let vlo_v = v(vlo)
let vmid_v = v(vmid)
let vhi_v = v(vhi)
let vvar1_v = v(vvar1)
let vvar2_v = v(vvar2)
let vvar3_v = v(vvar3)
let ib_cp_ua = i(vib) * 1e6
let bias_power_mw = -i(vdd) * {where.vdd} * 1e3
print vlo_v vmid_v vhi_v vvar1_v vvar2_v vvar3_v ib_cp_ua bias_power_mw
ac dec 10 1e3 1e8
wrdata psrr.txt vm(vlo) vm(vmid) vm(vhi) vm(vvar1) vm(vvar2) vm(vvar3)
.endc
.end
"""
    found = nglib.values(nglib.run(deck, "bias_dc", where))
    table = np.loadtxt(where.folder / "psrr.txt")
    frequency, gains = table[:, 0], table[:, 1::2]
    low = gains[np.argmin(np.abs(frequency - 1e3))]
    band = gains[(frequency >= 1e5 * 0.999) & (frequency <= 1e8 * 1.001)]
    found["bias_psrr_db"] = psrr_db(low)
    found["bias_psrr_band_db"] = psrr_db(band)
    return found


def bias_start(where, reference):
    """Supply and enable ramp from zero with no initial conditions."""
    deck = nglib.head("bias start-up from a supply ramp", where) + f"""
Vdd vdd 0 pwl(0 0 2u {where.vdd})
Ven en_in 0 pwl(0 0 0.5u 0 2.5u {where.vdd})
Ren en_in en 1k
Vs0 vsel0 0 0
Vs1 vsel1 0 0
{_bias("en")}Vib ib_cp ib_load 0
XLC ib_load ib_load 0 0 sg13_lv_nmos w=16u l=1u ng=4
.options method=trap
.tran 5n 8u
.meas tran ib_end find i(vib) at=8u
.meas tran vmid_end find v(vmid) at=8u
.end
"""
    found = nglib.values(nglib.run(deck, "bias_start", where))
    current_ok = abs(found["ib_end"] * 1e6 / reference["ib_cp_ua"] - 1) < 0.02
    level_ok = abs(found["vmid_end"] - reference["vmid_v"]) < 0.005
    return float(current_ok and level_ok and 30 < reference["ib_cp_ua"] < 70)


def pump_dc(where):
    """Pump current at every code and the up/down sweeps, fed from the bias block's ib_cp."""
    lines = []
    for code in FIT_CODES:
        lines += [f"alter vicp{i} dc={where.vdd if code >> i & 1 else 0}" for i in range(5)]
        lines += [f"alter vup dc={where.vdd}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={where.vdd}", "op",
                  f"let iup_{code} = i(vout) * 1e6", f"print iup_{code}",
                  "alter vup dc=0", f"alter vupb dc={where.vdd}", f"alter vdn dc={where.vdd}", "alter vdnb dc=0", "op",
                  f"let idn_{code} = -i(vout) * 1e6", f"print idn_{code}"]
        if code in MISMATCH_CODES:
            lines += [f"alter vup dc={where.vdd}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={where.vdd}",
                      "dc vout 0.25 0.9 0.01", f"wrdata sweep_up_{code}.txt i(vout)",
                      "alter vup dc=0", f"alter vupb dc={where.vdd}", f"alter vdn dc={where.vdd}", "alter vdnb dc=0",
                      "dc vout 0.25 0.9 0.01", f"wrdata sweep_dn_{code}.txt -i(vout)"]
    lines += [f"alter vout dc={OUT_NOMINAL}", "alter vup dc=0", f"alter vupb dc={where.vdd}", "alter vdn dc=0",
              f"alter vdnb dc={where.vdd}"] + [f"alter vicp{i} dc={where.vdd if 16 >> i & 1 else 0}" for i in range(5)]
    lines += ["op", f"let cp_power_mw = -i(vddcp) * {where.vdd} * 1e3", "print cp_power_mw"]
    control = "\n".join(lines)
    deck = nglib.head("pump current per code, up/down matching and power", where) + f"""
{_supply(where)}Vddcp vddcp 0 {where.vdd}
Vs0 vsel0 0 0
Vs1 vsel1 0 0
{_bias()}Vup up 0 0
Vupb upb 0 {where.vdd}
Vdn dn 0 0
Vdnb dnb 0 {where.vdd}
Vf force 0 0
{_bits(where, 0)}Vout out 0 {OUT_NOMINAL}
Xcp up upb dn dnb out c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vddcp 0 cp
Cc1 c1 0 1p
.control
{control}
.endc
.end
"""
    found = nglib.values(nglib.run(deck, "pump_dc", where))
    measured = {code: 0.5 * (found[f"iup_{code}"] + found[f"idn_{code}"]) for code in FIT_CODES}
    icp, residual = code_fit(measured)
    mismatch = {}
    for code in MISMATCH_CODES:
        up = np.loadtxt(where.folder / f"sweep_up_{code}.txt")
        down = np.loadtxt(where.folder / f"sweep_dn_{code}.txt")
        mismatch[code] = mismatch_max_pct(up[:, 0], up[:, 1], down[:, 1])
    return icp, residual, measured, mismatch, found["cp_power_mw"]


def _pwl_bit(where, changes):
    points, level = [(0.0, 0.0)], 0
    for moment, new in changes:
        points += [(moment, level * where.vdd), (moment + 100e-12, new * where.vdd)]
        level = new
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def force_settle(where):
    """Forced steps 0 to vmid, vmid to vlo, vlo to vhi, vhi to vmid; vset from the bias block's select."""
    steps = (0.1e-6, 0.6e-6, 1.1e-6, 1.6e-6)
    deck = nglib.head("forced tuning voltage after each step", where, stdcells=True) + f"""
{_supply(where)}Vsf fs 0 {_pwl_bit(where, [(steps[0], 1)])}
Vs0 s0 0 {_pwl_bit(where, [(steps[1], 1), (steps[2], 0)])}
Vs1 s1 0 {_pwl_bit(where, [(steps[2], 1), (steps[3], 0)])}
Xbf force fs vdd 0 sg13g2_buf_2
Xb0 vsel0 s0 vdd 0 sg13g2_buf_2
Xb1 vsel1 s1 vdd 0 sg13g2_buf_2
{_bias()}Xcp 0 vdd 0 vdd in c1 ib_cp {' '.join(['vdd' if 16 >> i & 1 else '0' for i in range(5)])} force vset vdd 0 cp
Xf in vtune c1 0 loop_filter
XV vbody vtune vbody 0 sg13_lv_nmos w=1u l=0.26u ng=1 m={VARACTOR_COUNT} rfmode=1 ; varactor-like load
Rv vbody vvar2 5k
.ic v(in)=0 v(c1)=0 v(vtune)=0
.options method=trap
.tran 0.5n 1.9u
.control
run
wrdata force.txt v(vtune) v(vset)
.endc
.end
"""
    nglib.run(deck, "force", where)
    table = np.loadtxt(where.folder / "force.txt")
    return settle_errors_mv(table[:, 0], table[:, 1], table[:, 3], steps)


def _pwl_clock(where, offsets):
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        start = (cycle + 1) * REF_PERIOD + offset
        points += [(start, 0), (start + EDGE, where.vdd), (start + REF_PERIOD / 2, where.vdd),
                   (start + REF_PERIOD / 2 + EDGE, 0)]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def lock_sequence():
    """Phase errors, cycle by cycle: each check follows the state in which it is hardest, then both ramps."""
    return [0.0, 0.0, LOCK_PASS_PS, LOCK_FAIL_PS, LARGE_ERROR_PS, LOCK_PASS_PS, 0.0, *RAMP_PS,
            LARGE_ERROR_PS, *reversed(RAMP_PS)]


def lock_ramp(where, sign):
    """PFD and lock detector on ref and fb from kit buffers; fb late by the listed errors (early for sign -1)."""
    errors = lock_sequence()
    late = np.array(errors) * 1e-12
    ref = _pwl_clock(where, np.where(sign > 0, 0, late))
    fb = _pwl_clock(where, np.where(sign > 0, late, 0))
    tag = "p" if sign > 0 else "m"
    deck = nglib.head("pfd and lock detector, phase-error steps and ramps", where, stdcells=True) + f"""
Vdd vdds 0 {where.vdd}
Rdd vdds vdd 0.5 ; supply path
Cdd vdd 0 10p
Vr rs 0 {ref}
Vf fs 0 {fb}
Xbr ref rs vdd 0 sg13g2_buf_2
Xbf fb fs vdd 0 sg13g2_buf_2
Xp ref fb up upb dn dnb vdd 0 pfd
Xl up dn pherr vdd 0 lock_det
XGU gu up vdd vdd 0 sg13g2_nand2_2 ; about the pump's steering gates as loads
XGU2 gu2 up vdd vdd 0 sg13g2_nand2_2
XGUB gub upb 0 vdd 0 sg13g2_nor2_2
XGUB2 gub2 upb 0 vdd 0 sg13g2_nor2_2
XGD gd dnb 0 vdd 0 sg13g2_nor2_2
XGD2 gd2 dnb 0 vdd 0 sg13g2_nor2_2
XGDB gdb dn vdd vdd 0 sg13g2_nand2_2
XGDB2 gdb2 dn vdd vdd 0 sg13g2_nand2_2
.nodeset v(xp.qu)=0 v(xp.qd)=0 v(xp.rstb)={where.vdd} v(xl.qa)={where.vdd} v(xl.qb)={where.vdd}
.options method=trap
.tran 5p {(len(errors) + 1.5) * REF_PERIOD:.4e}
.control
run
wrdata lock_{tag}.txt v(pherr) v(up) v(dn)
.endc
.end
"""
    nglib.run(deck, f"lock_{tag}", where)
    table = np.loadtxt(where.folder / f"lock_{tag}.txt")
    time_s, pherr, up, down = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    decisions = [int(np.interp((cycle + 1.9) * REF_PERIOD, time_s, pherr) > where.vdd / 2) for cycle in range(len(errors))]
    level = where.vdd / 2
    window = (REF_PERIOD, 2 * REF_PERIOD)
    widths = (pulse_width(time_s, up, level, *window) * 1e12, pulse_width(time_s, down, level, *window) * 1e12)
    return errors, decisions, widths


def gain_sequence(errors_ps=GAIN_ERRORS_PS, cycles=GAIN_CYCLES, warm_up=GAIN_WARM_UP):
    """Phase error of every reference cycle, in ps: zero for the warm-up, then each error held for `cycles`."""
    return [0.0] * warm_up + [float(error) for error in errors_ps for _ in range(cycles)]


def pump_gain(where, code, errors_ps=GAIN_ERRORS_PS, cycles=GAIN_CYCLES, hold="source"):
    """Charge into the filter per reference cycle against phase error, through the PFD and pump as the loop has them.

    ref and fb come from kit buffers; fb is late by each error (early where negative) for `cycles` cycles, and the
    charge is read over the last GAIN_READ of them, through a 0 V source in series with the pump's output.
    hold "source" holds out and c1 at vmid: near lock the filter moves by well under a millivolt a cycle, and a
    held error would otherwise walk the filter's input by tens of millivolts over the run, which changes the
    charge through the idle branch's charge sharing. hold "filter" drives the loop filter and the varactors' load
    from rest at vmid instead, as in the first cycles of a settling run."""
    sequence = gain_sequence(errors_ps, cycles)
    late = np.array(sequence) * 1e-12
    ref = _pwl_clock(where, np.zeros_like(late))
    fb = _pwl_clock(where, late)
    stop = (len(sequence) + 1.5) * REF_PERIOD
    if hold == "filter":
        load = f"Xfilter in vtune c1 0 loop_filter\nCvtune vtune 0 {VTUNE_LOAD:g}"
    elif hold == "source":
        load = f"Vhold in 0 {OUT_NOMINAL}\nVholdc1 c1 0 {OUT_NOMINAL}"
    else:
        raise ValueError(f"gain: hold {hold!r} is neither filter nor source")
    deck = nglib.head("pfd and pump charge per cycle against phase error", where, stdcells=True) + f"""
.options method=trap
Vsupply vdd 0 {where.vdd}

* CONTROLS
Ven en 0 {where.vdd}
Vforce force 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
{_bits(where, code)}
* REFERENCE AND FEEDBACK, THROUGH KIT BUFFERS
Vrs rs 0 {ref}
Vfs fs 0 {fb}
Xrefbuf ref rs vdd 0 sg13g2_buf_1
Xfbbuf fb fs vdd 0 sg13g2_buf_1

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5

* PHASE DETECTOR, PUMP, FILTER
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
* up and dn exchanged at the pump, as in the loop, for the negative gain
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Vcharge cpout in 0
{load}

.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={where.vdd}
{".ic v(in)=" + str(OUT_NOMINAL) + " v(vtune)=" + str(OUT_NOMINAL) + " v(c1)=" + str(OUT_NOMINAL) if hold == "filter" else ""}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(GAIN_VECTORS)}
tran {GAIN_STEP:g} {stop:.6e} 0 {GAIN_STEP:g}
wrdata gain_{code}_{hold}.txt {' '.join(GAIN_VECTORS)}
.endc
.end
"""
    nglib.run(deck, f"gain_{code}_{hold}", where)
    time_s, columns = waves.read(where.folder / f"gain_{code}_{hold}.txt", ["i(vcharge)"])
    current = columns["i(vcharge)"]
    starts = (np.arange(len(sequence)) + 0.5) * REF_PERIOD  # each window holds one reference edge at its middle
    charges = cycle_charges(time_s, current, starts, REF_PERIOD)
    errors, kept = [], []
    for group, error in enumerate(errors_ps):
        first = GAIN_WARM_UP + group * cycles
        used = charges[first + cycles - GAIN_READ:first + cycles]
        if np.ptp(used) > 0.5e-15 + 0.03 * np.max(np.abs(used)):
            raise ValueError(f"gain: the charge at {error:g} ps did not settle ({used * 1e15} fC)")
        errors.append(error * 1e-12)
        kept.append(float(np.mean(used)))
    line = gain_line(errors, kept)
    if line["slope"] >= 0:
        raise ValueError("gain: charge rises with the error; up and dn reach the pump the wrong way round")
    return {"errors_ps": [e * 1e12 for e in errors], "charge_fc": [q * 1e15 for q in kept],
            "icp_eff_ua": -line["slope"] * 1e6, "icp_late_ua": -line["slope_late"] * 1e6,
            "icp_early_ua": -line["slope_early"] * 1e6, "offset_ps": line["crossing"] * 1e12,
            "line_zero_ps": line["zero"] * 1e12,
            "residual_fc": line["residual"] * 1e15}


def filter_values(where):
    """R1 and R3 from DC, the three capacitors from a 1 MHz AC run with equal drive on every port."""
    found = nglib.simulate("filter_values", "filter", where).found
    return {name: found[name] for name in ("r1", "c1", "c2", "r3", "c3")}


# BENCH
def measure(where):
    figures, data = {}, {}

    levels = bias_dc(where)
    for name in ("vlo_v", "vmid_v", "vhi_v", "ib_cp_ua", "bias_power_mw", "bias_psrr_db", "bias_psrr_band_db"):
        figures[name] = levels[name]
    data["bias"] = {name: levels[name] for name in ("vvar1_v", "vvar2_v", "vvar3_v")}
    figures["bias_start_ok"] = bias_start(where, levels)

    icp, residual, measured, mismatch, power = pump_dc(where)
    for code in MISMATCH_CODES:
        figures[f"icp_code{code}_ua"] = measured[code]
    figures["icp_mismatch_max_pct"] = max(mismatch.values())
    figures["cp_power_mw"] = power
    data["icp"] = icp
    data["icp_measured"] = measured
    data["icp_fit_residual_pct"] = residual
    data["icp_mismatch_pct"] = mismatch

    errors_mv = force_settle(where)
    figures["force_settle_err_mv"] = max(errors_mv)
    data["force_errors_mv"] = [float(error) for error in errors_mv]

    wrong, thresholds, widths = 0, {}, []
    rise = len(lock_sequence()) - 2 * len(RAMP_PS) - 2
    for sign, tag in ((+1, "p"), (-1, "m")):
        errors, decisions, width = lock_ramp(where, sign)
        widths += width
        wrong += wrong_decisions(errors, decisions)
        for error, worst in ((LOCK_PASS_PS, max), (LOCK_FAIL_PS, min), (LARGE_ERROR_PS, min)):
            figures[f"lockdet_pherr_{tag}{int(error)}"] = float(worst(d for e, d in zip(errors, decisions) if e == error))
        ascending = rise + 1, rise + 1 + len(RAMP_PS)
        descending = ascending[1] + 1, ascending[1] + 1 + len(RAMP_PS)
        thresholds["positive" if sign > 0 else "negative"] = {
            "from_lock": _threshold_or_none(errors[rise:ascending[1]], decisions[rise:ascending[1]]),
            "from_error": _threshold_or_none(errors[descending[0] - 1:descending[1]], decisions[descending[0] - 1:descending[1]])}
    figures["lockdet_wrong"] = float(wrong)
    figures["pfd_reset_ps"] = float(np.mean(widths))
    data["ld_threshold_ps"] = thresholds
    data["pfd_widths_ps"] = [float(width) for width in widths]

    data["filter"] = filter_values(where)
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
    parser.add_argument("--gain", type=int, nargs="+", metavar="CODE",
                        help="only the PFD and pump's charge per cycle against phase error at these codes")
    parser.add_argument("--folder", help="run folder (default build/dev/pump/CORNER)")
    arguments = parser.parse_args()
    folder = nglib.ROOT / "build/dev/pump" / arguments.corner
    if arguments.temp is not None or arguments.vdd is not None:
        folder = folder.with_name(f"{arguments.corner}_{arguments.temp}_{arguments.vdd}")
    if arguments.folder:
        folder = nglib.ROOT / arguments.folder
    where = crossing(nglib.setup(arguments.corner, folder), arguments.temp, arguments.vdd)
    started = time.time()
    if arguments.gain:
        _, _, measured, _, _ = pump_dc(where)
        icp, _ = code_fit(measured)
        for code in arguments.gain:
            gain = pump_gain(where, code)
            print(f"icp_dc_code{code}_ua = {icp[code]:.6g}")
            for name in ("icp_eff_ua", "icp_late_ua", "icp_early_ua", "offset_ps", "line_zero_ps", "residual_fc"):
                print(f"gain_code{code}_{name} = {gain[name]:.6g}")
            print(f"# code {code}: error_ps charge_fc")
            for error, charge in zip(gain["errors_ps"], gain["charge_fc"]):
                print(f"# {error:8.1f} {charge:10.3f}")
        print(f"# wall time {time.time() - started:.0f} s")
        return
    figures, data = measure(where)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in data.items():
        print(f"# {name}: {value}")
    print(f"# wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
