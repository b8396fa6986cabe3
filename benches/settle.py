"""The loop's settling run: transistor pfd, cp, loop_filter, bias and lock_det around a behavioural oscillator and divider."""

import numpy as np

from benches import nglib, waves

FREF = 200e6
PERIOD = 1 / FREF
START = 1e-9  # first reference edge
EDGE = 40e-12  # 10-90 % of the behavioural clocks, before their kit buffers
STEP = 10e-12


class LoopError(RuntimeError):
    pass


def cubic(points, centre):
    """f(vtune) as f0 + k1 x + k2 x^2 + k3 x^3 about centre, least squares over the measured points."""
    vtune, frequency = (np.asarray(column, float) for column in zip(*points))
    if vtune.size < 6 or np.any(np.diff(vtune) <= 0):
        raise LoopError("a tuning curve needs six or more points in rising vtune")
    coefficients = np.polyfit(vtune - centre, frequency, 3)
    worst = float(np.max(np.abs(np.polyval(coefficients, vtune - centre) - frequency)))
    k3, k2, k1, f0 = coefficients
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "v0": centre, "fit_error_hz": worst}


def bits(name, code, width):
    return "\n".join(f"V{name}{bit} {name}{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(width))


def deck(where, fit, n, icp_code, c_vtune, vstart, dphi, cycles):
    """Reference leads fb by dphi at the start; the filter starts at rest at vstart."""
    stop = START + (cycles + 0.5) * PERIOD
    excess_phase = -(fit["f0"] + fit["k1"] * (vstart - fit["v0"]) + fit["k2"] * (vstart - fit["v0"]) ** 2
                     + fit["k3"] * (vstart - fit["v0"]) ** 3) / n * (START + dphi)
    reference_phase = -FREF * START
    gain = 2.2 / (2 * np.pi * FREF * EDGE)
    return nglib.head("loop settling run, behavioural oscillator and divider", where, stdcells=True) + f"""
.include {nglib.ROOT / 'benches/vco_divider_model.sp'}
.options method=trap
Vsupply vdd 0 {{vdd}}

* CONTROLS
Ven en 0 {{vdd}}
Vforce force 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
{bits('icp', icp_code, 5)}

* REFERENCE, THROUGH A KIT BUFFER
Bref ref_ideal 0 v = {{vdd}}*(0.5 + 0.5*tanh({gain:.6g}*sin(2*pi*({FREF:g}*time + {reference_phase:.12g}))))
Xrefbuf ref ref_ideal vdd 0 sg13g2_buf_1

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5

* PHASE DETECTOR, PUMP, FILTER
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
* up and dn exchanged at the pump, as in nesko_pll, for the negative gain
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Xfilter cpout vtune c1 0 loop_filter

* OSCILLATOR AND DIVIDER, BEHAVIOURAL, FITTED AT THIS CORNER
Xvco vtune fb_ideal vdd 0 vco_divider_model f0={fit['f0']:.12g} k1={fit['k1']:.9g} k2={fit['k2']:.9g}
+ k3={fit['k3']:.9g} v0={fit['v0']:.6g} n={n} fref={FREF:g} phase0={excess_phase:.12g} cvtune={c_vtune:.6g} edge={EDGE:g}
Xfbbuf fb fb_ideal vdd 0 sg13g2_buf_1

* The PFD and lock detector at rest between edges are only a guess for the operating point.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={{vdd}} v(xlock.qa)={{vdd}} v(xlock.qb)={{vdd}}
.ic v(cpout)={vstart:.6f} v(vtune)={vstart:.6f} v(c1)={vstart:.6f} v(xvco.excess)=0
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vtune) v(pherr) i(Vsupply)
tran {STEP:g} {stop:.6g} 0 {STEP:g}
wrdata settle.txt v(ref) v(fb) v(vtune) v(pherr)
.endc
.end
"""


def errors(time, columns, supply):
    """Phase error at each reference edge (fb minus ref), with vtune and pherr read just before the edge."""
    reference = waves.crossings(time, columns["v(ref)"], supply / 2)
    feedback = waves.crossings(time, columns["v(fb)"], supply / 2)
    pairs = waves.phase_errors(reference, feedback, PERIOD)
    before = np.searchsorted(time, pairs[:, 0]) - 1
    return {"t_ref": pairs[:, 0], "error": pairs[:, 1], "vtune": columns["v(vtune)"][before],
            "pherr": columns["v(pherr)"][before] > supply / 2}


def judge(trajectory, hold=100, settled=10e-12, threshold=60e-12):
    """Locked when, over the last `hold` cycles, pherr stayed low, the error stayed within `settled` of its final
    value, and that value lies inside the lock detector's threshold. Settling time: last cycle outside `settled`."""
    error = np.asarray(trajectory["error"], float)
    if error.size < 2 * hold:
        raise LoopError(f"{error.size} cycles, {2 * hold} needed to judge lock")
    final = float(np.median(error[-hold // 2:]))
    outside = np.nonzero(np.abs(error - final) > settled)[0]
    last_out = int(outside[-1]) if outside.size else -1
    held = not np.any(trajectory["pherr"][-hold:]) and last_out < error.size - hold and abs(final) < threshold
    settle_time = float(trajectory["t_ref"][last_out + 1] - trajectory["t_ref"][0]) if last_out >= 0 else 0.0
    return {"locked": int(held), "settle_us": settle_time * 1e6, "final_error_ps": final * 1e12}
