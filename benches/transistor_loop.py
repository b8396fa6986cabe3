"""Ten reference cycles of the whole transistor loop (nesko_pll), started in lock."""

import re

import numpy as np

from benches import nglib, waves

FREF = 200e6
PERIOD = 1 / FREF
VECTORS = ["v(ref)", "v(fb)", "v(vtune)", "v(xpll.c1)", "v(xpll.tank_p)", "v(xpll.tank_n)", "v(pherr)", "i(vsupply)"]


class LoopError(RuntimeError):
    pass


def bits(name, code, width):
    return "\n".join(f"V{name}{bit} {name}{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(width))


def operating_guess(where):
    """Node voltages of the bias block and the oscillator core at rest, from their own operating point
    (vco.start_up's circuit), renamed into nesko_pll: the whole loop's operating-point search starts there."""
    from benches import vco

    deck = nglib.head("operating point of bias and oscillator core, for the whole loop's guess", where)
    deck += vco._start_circuit(where.vdd) + """
.control
op
print all
.endc
.end
"""
    text = nglib.run(deck, "whole_guess", where)
    renamed = {"p": "xpll.tank_p", "n": "xpll.tank_n", "itail": "xpll.ib_vco"}
    guess = {}
    for name, value in re.findall(rf"(?m)^\s*([a-z0-9_.]+) = ({nglib.NUMBER})\s*$", text):
        if name in renamed:
            guess[renamed[name]] = float(value)
        elif re.fullmatch(r"xbias\.[a-z0-9_]+", name):
            guess["xpll." + name] = float(value)
        elif re.fullmatch(r"x1\.[a-z0-9_]+", name):
            guess["xpll.xcore." + name[3:]] = float(value)
    if not any(name.startswith("xpll.xbias.") for name in guess) or "xpll.tank_p" not in guess:
        raise LoopError("no bias or tank voltages in the operating-point guess")
    return guess


def deck(where, band, icp_code, decode_include, vstart, stop, reference=None, step=2e-12, guess=None):
    """The loop from preset codes with the filter at vstart; reference = (first edge, count) or None for no edges.

    The tank starts from a current kick, which moves no DC level, and everything else from the operating point."""
    if reference is None:
        source = "Vsource ref_ideal 0 0"
    else:
        first, count = reference
        width = PERIOD / 2 - 50e-12
        source = f"Vsource ref_ideal 0 pulse(0 {{vdd}} {first - 25e-12:.12g} 50p 50p {width:.6g} {PERIOD:g} {count})"
    guesses = "".join(f".nodeset v({name})={value:.6g}\n" for name, value in sorted((guess or {}).items()))
    return nglib.head("whole transistor loop, ten reference cycles", where, stdcells=True) + f"""
.include {decode_include}
.options method=trap
Vsupply vdd 0 {{vdd}}

* CONTROLS
Ven en 0 {{vdd}}
Vforce force 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
{bits('b', band, 3)}
{bits('icp', icp_code, 5)}
Vp0 p0 0 {{p0}}
Vp1 p1 0 {{p1}}
Vp2 p2 0 {{p2}}
Vp3 p3 0 {{p3}}

* REFERENCE, THROUGH A KIT BUFFER
{source}
Xrefbuf ref ref_ideal vdd 0 sg13g2_buf_1

* THE PLL, ITS OUTPUT LOADED BY 100 FF A SIDE, ITS LOGIC OUTPUTS BY WIRE AND FLIP-FLOP PINS
Xpll ref clk_out clk_outb fb fb4 q0 q1 clk pherr vtune en b0 b1 b2 icp0 icp1 icp2 icp3 icp4
+ p0 p1 p2 p3 force vsel0 vsel1 vdd 0 nesko_pll
Cout clk_out 0 100f
Coutb clk_outb 0 100f
Cfb4 fb4 0 12f
Cq0 q0 0 12f
Cq1 q1 0 12f
Cclk clk 0 12f
Cpherr pherr 0 12f

* START-UP KICK: 2 mA for 70 ps between the tank nodes
Ikick xpll.tank_p xpll.tank_n pulse(0 2m 0.1n 10p 10p 60p 1)

* The PFD and lock detector at rest between edges, and the bias block and oscillator core at their own
* operating point, are only a guess for the op search, which fails without them.
.nodeset v(xpll.xpfd.qu)=0 v(xpll.xpfd.qd)=0 v(xpll.xpfd.rstb)={{vdd}} v(xpll.xlock.qa)={{vdd}} v(xpll.xlock.qb)={{vdd}}
{guesses}
.ic v(xpll.cpout)={vstart:.6f} v(vtune)={vstart:.6f} v(xpll.c1)={vstart:.6f}
.control
* where the usual op steps fail, a transient op with the supplies ramped over 0.5 us finds the state
optran 1 1 1 1n 2u 0.5u
set wr_singlescale
set wr_vecnames
save {' '.join(VECTORS)}
tran {step:g} {stop:.6g} 0 {step:g}
wrdata whole_loop.txt {' '.join(VECTORS)}
.endc
.end
"""


def buffer_delay(where):
    """Delay of the reference's kit buffer into the PFD's ref input, rising, at the corner: the whole-loop runs
    place the source's edge this much before the instant at which the PFD is to see it."""
    deck = nglib.head("reference buffer delay into the pfd", where, stdcells=True) + f"""
.options method=trap
Vsupply vdd 0 {{vdd}}
Vsource ref_ideal 0 pulse(0 {{vdd}} 1n 50p 50p 2.45n 5n 2)
Xrefbuf ref ref_ideal vdd 0 sg13g2_buf_1
Vfb fb 0 0
Xpfd ref fb up upb dn dnb vdd 0 pfd
.control
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 1p
wrdata buffer_delay.txt v(ref_ideal) v(ref)
.endc
.end
"""
    nglib.run(deck, "buffer_delay", where)
    time, columns = waves.read(where.folder / "buffer_delay.txt", ["v(ref_ideal)", "v(ref)"])
    source = waves.crossings(time, columns["v(ref_ideal)"], where.vdd / 2)
    buffered = waves.crossings(time, columns["v(ref)"], where.vdd / 2)
    if source.size != 2 or buffered.size != 2:
        raise LoopError(f"buffer delay: {source.size} source and {buffered.size} buffered edges, 2 each expected")
    return float(np.mean(buffered - source))


def judge(time, columns, supply, first_edge, cycles):
    """Oscillator cycles in each fb period, C1's change, the phase errors and the power over the last half."""
    half = supply / 2
    feedback = waves.crossings(time, columns["v(fb)"], half)
    feedback = feedback[feedback >= first_edge - PERIOD / 4]
    reference = waves.crossings(time, columns["v(ref)"], half)
    tank = waves.crossings(time, columns["v(xpll.tank_p)"] - columns["v(xpll.tank_n)"], 0.0)
    if feedback.size < cycles + 1:
        raise LoopError(f"{feedback.size} fb edges after the first, {cycles + 1} needed")
    counts = [int(np.count_nonzero((tank >= start) & (tank < stop))) for start, stop in zip(feedback[:cycles], feedback[1:cycles + 1])]
    errors = waves.phase_errors(reference, feedback, PERIOD)[:, 1]
    c1 = columns["v(xpll.c1)"]
    change = float(np.interp(feedback[cycles], time, c1) - np.interp(feedback[0], time, c1))
    late = (time >= feedback[cycles // 2]) & (time <= feedback[cycles])
    power = -float(np.trapezoid(columns["i(vsupply)"][late], time[late]) / (time[late][-1] - time[late][0])) * supply
    return {
        "count_min": min(counts),
        "count_max": max(counts),
        "c1_change_mv": change * 1e3,
        "error_first_ps": float(errors[0]) * 1e12,
        "error_last_ps": float(errors[-1]) * 1e12,
        "pherr_high": int(np.count_nonzero(columns["v(pherr)"][late] > half) > 0),
        "power_mw": power * 1e3,
    }


def correction_ok(lead_change, lag_change, gain_sign):
    """A reference lead must move C1 the way that raises the frequency, against the same start with the
    reference lagging: the difference cancels the start's own drift (frequency offset, static offset)."""
    difference = lead_change - lag_change
    return int(difference != 0 and np.sign(difference) == gain_sign)
