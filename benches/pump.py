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
REF_PERIOD = 5e-9
EDGE = 50e-12
LOCK_PASS_PS = 40.0
LOCK_FAIL_PS = 100.0
LARGE_ERROR_PS = 1000.0
RAMP_PS = tuple(range(44, 105, 12))
VARACTOR_COUNT = 166  # the oscillator's varactor cells with their gates on vtune
TRANSFER_ERRORS_PS = (0.0, 5.0, -5.0, 10.0, -10.0, 20.0, -20.0, 50.0, -50.0, 100.0, -100.0, 200.0, -200.0)
TRANSFER_CODE = 16  # the trimmed code at typical, mid-range
SPREAD_CODES = (4, 28)  # a low and a high code for the transfer's spread
SPREAD_ERRORS_PS = (-10.0, 10.0)
TRANSFER_WIDE_PS = 20.0  # the large-signal ratios are taken at errors at least this far from zero
TRANSFER_CYCLES = (2, 3)  # reference cycles whose charge is kept; the idle branch recovers over the first two
TRANSFER_FIRST = 1e-9  # first reference edge
TRANSFER_STEP = 5e-12  # largest time step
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
    """Shortest and longest PFD reset pulse of those measured (ps)."""
    widths = np.asarray(widths_ps, dtype=float)
    if widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise ValueError("reset: no widths, or a width that is not a positive number")
    return float(widths.min()), float(widths.max())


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


def measure(where):
    figures, data = {}, {}

    # DECKS, side by side through the runner's slots
    with ThreadPoolExecutor(8) as pool:
        jobs = {"bias": pool.submit(_bias_levels, where), "dc": pool.submit(pump_dc, where),
                "force": pool.submit(force_settle, where), "lock_p": pool.submit(lock_ramp, where, +1),
                "lock_m": pool.submit(lock_ramp, where, -1), "filter": pool.submit(filter_values, where),
                "transfer": pool.submit(transfer, where, TRANSFER_CODE)}
        for code in SPREAD_CODES:
            jobs[code] = pool.submit(transfer, where, code, SPREAD_ERRORS_PS)
        done = {name: job.result() for name, job in jobs.items()}

    levels, started = done["bias"]
    for name in ("vlo_v", "vmid_v", "vhi_v", "vvar2_v", "vvar3_v", "ib_cp_ua", "bias_power_mw"):
        figures[name] = levels[name]
    # the rejection rows take the supply bench's loaded deck; these are the taps unloaded, for comparison
    figures["bias_psrr_unloaded_db"] = levels["bias_psrr_db"]
    figures["bias_psrr_band_unloaded_db"] = levels["bias_psrr_band_db"]
    data["bias"] = {name: levels[name] for name in ("vvar1_v", "vvar2_v", "vvar3_v")}
    figures["bias_start_ok"] = started

    icp, residual, measured, mismatch, power = done["dc"]
    for code in MISMATCH_CODES:
        figures[f"icp_code{code}_ua"] = measured[code]
    figures["icp_mismatch_max_pct"] = max(mismatch.values())
    figures["cp_power_mw"] = power
    data["icp"] = icp
    data["icp_measured"] = measured
    data["icp_fit_residual_pct"] = residual
    data["icp_mismatch_pct"] = mismatch

    errors_mv = done["force"]
    figures["force_settle_err_mv"] = max(errors_mv)
    data["force_errors_mv"] = [float(error) for error in errors_mv]

    wrong, thresholds, widths = 0, {}, []
    rise = len(lock_sequence()) - 2 * len(RAMP_PS) - 2
    for sign, tag in ((+1, "p"), (-1, "m")):
        errors, decisions, width = done[f"lock_{tag}"]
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
    figures["pfd_reset_min_ps"], figures["pfd_reset_max_ps"] = reset_extremes(widths)
    data["ld_threshold_ps"] = thresholds
    data["pfd_widths_ps"] = [float(width) for width in widths]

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
