"""Ten reference cycles of the whole transistor loop (nesko_pll), started in lock."""

import re

import numpy as np

from benches import nglib, waves
from benches.settle import bits

# The top level is not a listed cell, so that the drawn core's extracted netlist stands in it.
TOP_LEVEL = nglib.ROOT / "circuits" / "nesko_pll.sp"
FREF = 200e6
PERIOD = 1 / FREF
VECTORS = ["v(ref)", "v(fb)", "v(vtune)", "v(xpll.c1)", "v(xpll.tank_p)", "v(xpll.tank_n)", "v(pherr)", "i(vsupply)",
           "v(xpll.up)", "v(xpll.dn)"]
# The PFD answers an edge about 0.9 ns late at ss, and its reset lasts as long: the start allows for both.
CLEAR = 0.3e-9  # first of the two clearing reference edges; the second follows 3 ns later
CLEARED = CLEAR + 3e-9 + 1.2e-9  # the PFD has taken both clearing edges
READ = 1.5e-9  # after the first fb edge: the PFD's state is read here
FIX = 1.6e-9  # after the first fb edge: a reference edge that clears dn where that edge set it
RELEASE = 0.8  # periods after the first fb edge: the filter is let go
FIRST_WINDOW = 12e-9  # the chain's start and one whole count at ss
STEP = 4e-12  # 40 steps a cycle at 6.2 GHz: counts and the sign of a correction, not jitter
STATE_END = 1e-9  # the held start state is let go; the internal nodes have charged well before
STATE_BLOCKS = ("xbias.", "xcore.", "xbuf.", "xout.", "xcoil.")
STATE_NETS = ("tank_p", "tank_n", "vco_p", "vco_n", "ib_vco", "ib_buf", "ib_div", "ib_cp", "vvar1", "vvar2", "vvar3",
              "vlo", "vmid", "vhi", "vset")
CHAIN_COUPLING = ("xdiv.x1.clock_high", "xdiv.x1.clock_low", "xdiv.x2.clock_high", "xdiv.x2.clock_low",
                  "xdiv.x7.clock_high", "xdiv.x7.clock_low")


class LoopError(RuntimeError):
    pass


def printed_nodes(printed, wanted):
    """Node voltages of a `print all` listing whose names `wanted` accepts; devices' internal nodes
    (name#node) and branch currents are left out, since .ic does not reach them."""
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\S+) = (\S+)\s*$", printed)
            if "#" not in name and wanted(name)}


def start_state(printed, pump_printed):
    """The whole loop's start: every node of the bias block, oscillator and buffers that the oscillator deck's
    operating point printed, the pump's own nodes from its operating point at rest, and the chain's coupling
    nodes at ib_div, each held by a switch until STATE_END, with the same values as .ic."""
    held = printed_nodes(printed, lambda name: name.startswith(STATE_BLOCKS) or name in STATE_NETS)
    missing = [name for name in STATE_NETS if name not in held]
    if missing or not any(name.startswith("xbias.") for name in held):
        raise LoopError(f"start state: the operating point lacks {missing or 'the bias block'}")
    pump = printed_nodes(pump_printed, lambda name: name.startswith("xcp."))
    if not pump:
        raise LoopError("start state: the pump's operating point lists no node of the pump")
    held |= pump
    if not all(np.isfinite(value) for value in held.values()):
        raise LoopError("start state: a node's operating point is not finite")
    held |= {name: held["ib_div"] for name in CHAIN_COUPLING}
    lines = []
    for index, (name, value) in enumerate(held.items()):
        lines += [f"Vstate{index} state{index} 0 {value:.10g}",
                  f"Sstate{index} xpll.{name} state{index} state_control 0 hold_switch"]
    lines += [f".ic v(xpll.{name})={value:.10g}" for name, value in held.items()]
    return "\n".join(lines) + "\n"


def pump_state(where, icp_code, vstart):
    """The pump's operating point at rest at the trimmed code, its output and C1 at vstart."""
    run = nglib.simulate("loop_pump_state", "pump_state", where,
                         params=bits("icp", icp_code, 5) | {"vstart": f"{vstart:.6f}"})
    return (run.folder / "state.txt").read_text()


def params(where, band, icp_code, vstart, stop, release=1.0, first=1.0, count=1, fix=1.0):
    """The whole-loop deck's parameters: the filter held at vstart until `release`, a clearing edge at `fix`,
    the reference proper from `first` for `count` edges (the defaults keep it held and silent)."""
    return bits("band", band, 3) | bits("icp", icp_code, 5) | {
        "vstart": f"{vstart:.6f}", "clear": f"{CLEAR:g}", "first": f"{first:.12g}", "period": f"{PERIOD:g}",
        "count": int(count), "release": f"{release:.12g}", "stop": f"{stop:.12g}", "step": f"{STEP:g}",
        "fix": f"{fix:.12g}", "state_end": f"{STATE_END:g}"}


def run(where, name, decode_include, state, **settings):
    found = nglib.simulate("whole_loop", name, where, params=params(where, **settings),
                           extra=(decode_include, TOP_LEVEL, (state, "start_state.inc")))
    time, columns = waves.read(found.folder / "whole.txt", VECTORS)
    return time, columns, found


def level(time, columns, name, moment, supply):
    return bool(np.interp(moment, time, columns[name]) > supply / 2)


def start_edges(time, columns, supply):
    """The first two fb edges after the PFD's clearing, and whether the first left dn set (then a reference
    edge FIX after it clears dn); None where the loop has not made two edges in time. An fb edge during the
    clearing only changes which flip-flop the first edge after it finds set."""
    feedback = waves.crossings(time, columns["v(fb)"], supply / 2)
    feedback = feedback[(feedback >= CLEARED) & (feedback <= FIRST_WINDOW + PERIOD)]
    if feedback.size < 2 or feedback[0] > FIRST_WINDOW:
        return None
    first, second = float(feedback[0]), float(feedback[1])
    after = first + READ
    if level(time, columns, "v(xpll.up)", after, supply):
        raise LoopError("the PFD's up output is still set after the first fb edge")
    return first, second, level(time, columns, "v(xpll.dn)", after, supply)


def idle_before(time, columns, supply, moment):
    """The PFD has neither output set at moment."""
    return not (level(time, columns, "v(xpll.up)", moment, supply) or level(time, columns, "v(xpll.dn)", moment, supply))


def buffer_delay(where):
    """Delay of the reference's kit buffer into the PFD's ref input, rising, at the corner: the whole-loop runs
    place the source's edge this much before the instant at which the PFD is to see it."""
    found = nglib.simulate("loop_buffer_delay", "buffer_delay", where)
    time, columns = waves.read(found.folder / "buffer_delay.txt", ["v(ref_ideal)", "v(ref)"])
    source = waves.crossings(time, columns["v(ref_ideal)"], where.vdd / 2)
    buffered = waves.crossings(time, columns["v(ref)"], where.vdd / 2)
    if source.size != 2 or buffered.size != 2:
        raise LoopError(f"buffer delay: {source.size} source and {buffered.size} buffered edges, 2 each expected")
    return float(np.mean(buffered - source))


def judge(time, columns, supply, first_edge, cycles):
    """Oscillator cycles in each fb period, C1's change, the phase errors and the power over the last half.
    A loop that makes too few fb edges counts 0 in the periods it lacks."""
    half = supply / 2
    feedback = waves.crossings(time, columns["v(fb)"], half)
    feedback = feedback[feedback >= first_edge - PERIOD / 4]
    if feedback.size == 0:
        raise LoopError("no fb edge from the first one on")
    reference = waves.crossings(time, columns["v(ref)"], half)
    tank = waves.crossings(time, columns["v(xpll.tank_p)"] - columns["v(xpll.tank_n)"], 0.0)
    counts = [int(np.count_nonzero((tank >= start) & (tank < stop)))
              for start, stop in zip(feedback[:cycles], feedback[1:cycles + 1])]
    counts += [0] * (cycles - len(counts))
    end = feedback[min(cycles, feedback.size - 1)]
    errors = waves.phase_errors(reference[reference >= first_edge - PERIOD / 2], feedback, PERIOD)[:, 1]
    c1 = columns["v(xpll.c1)"]
    change = float(np.interp(end, time, c1) - np.interp(feedback[0], time, c1))
    late = (time >= first_edge + cycles * PERIOD / 2) & (time <= first_edge + cycles * PERIOD)
    if np.count_nonzero(late) < 2:
        raise LoopError("the run ends before the ten cycles' second half")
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
    if gain_sign not in (-1, 1):
        raise ValueError(f"gain sign {gain_sign!r}: must be -1 or +1")
    difference = lead_change - lag_change
    if not np.isfinite(difference):
        raise ValueError("C1 changes must be finite")
    return int(difference != 0 and np.sign(difference) == gain_sign)


def merge(lead, lag, gain_sign):
    """The two runs' figures as the bench prints them: the worst count of either, the correction from both."""
    for name, run in (("lead", lead), ("lag", lag)):
        missing = {"count_min", "count_max", "c1_change_mv", "error_first_ps", "error_last_ps", "pherr_high",
                   "power_mw"} - set(run)
        if missing:
            raise ValueError(f"{name} run lacks {sorted(missing)}")
    return {
        "whole_count_min": min(lead["count_min"], lag["count_min"]),
        "whole_count_max": max(lead["count_max"], lag["count_max"]),
        "whole_c1_change_lead_mv": lead["c1_change_mv"],
        "whole_c1_change_lag_mv": lag["c1_change_mv"],
        "whole_correction_ok": correction_ok(lead["c1_change_mv"], lag["c1_change_mv"], gain_sign),
        "whole_error_first_lead_ps": lead["error_first_ps"],
        "whole_error_first_lag_ps": lag["error_first_ps"],
        "whole_error_last_lead_ps": lead["error_last_ps"],
        "whole_error_last_lag_ps": lag["error_last_ps"],
        "whole_pherr_high": max(lead["pherr_high"], lag["pherr_high"]),
        "power_mw": lead["power_mw"],
    }
