import argparse
import time as clock

import numpy as np

from benches import nglib, waves

COUNT_HZ = 6.5e9
LOCK_HZ = 6.2e9
REF_HZ = 200e6
STAGE2_HZ = COUNT_HZ / 2
MODES = {16: (0, 0, 0, 0), 30: (0, 1, 1, 1), 31: (1, 1, 1, 1)}
STEPS_PER_CYCLE = 50
CML_AMPLITUDE = 0.25
CML_DROP = 0.25
CML_OHMS = 200
TANK_AMPLITUDE = 0.35
TANK_OHMS = 200
FB_WIRE = "10f"
LOGIC_LOAD = "12f"

# Each run powers up from zero (uic) instead of starting from an operating point: with the clock at its
# crossing the dividers are rings with no stable DC state, and the solver's search for one was unreliable.
OPTIONS = ".options method=trap"
RAMP = 0.5e-9
SETTLE = 8e-9


class MeasureError(RuntimeError):
    pass


# MEASUREMENTS

def count_per_period(edges, boundaries, skip=1, minimum=3):
    """Edges counted in each [boundary, next boundary), after skipping the first periods; at least minimum periods."""
    edges, boundaries = np.asarray(edges, float), np.asarray(boundaries, float)
    if edges.ndim != 1 or boundaries.ndim != 1 or np.any(np.diff(edges) <= 0) or np.any(np.diff(boundaries) <= 0):
        raise MeasureError("edge lists must be one-dimensional and strictly increasing")
    used = boundaries[skip:]
    if used.size < minimum + 1:
        raise MeasureError(f"{max(used.size - 1, 0)} periods to count, {minimum} needed")
    if edges.size == 0 or edges[0] > used[0] or edges[-1] < used[-1]:
        raise MeasureError("the counted edges do not cover the periods")
    return [int(np.count_nonzero((edges >= start) & (edges < stop))) for start, stop in zip(used[:-1], used[1:])]


def latest_before(edges, moment):
    """The last edge strictly before moment."""
    edges = np.asarray(edges, float)
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {moment:.4g} s")
    return float(earlier[-1])


def trace_back(end, chain):
    """Walk from an end edge back through edge lists, latest first, each to its last edge before the one after it."""
    moment = float(end)
    for edges in chain:
        moment = latest_before(edges, moment)
    return moment


def loop_delays(launches, retimes, arrivals):
    """Mod-loop delay for each arrival: from the launching clock edge, which is the last one before the retimed
    clock edge that precedes the arrival."""
    if len(arrivals) == 0:
        raise MeasureError("no mod-line transition to time")
    return np.array([arrival - trace_back(arrival, (retimes, launches)) for arrival in arrivals])


def margins(loops):
    """Time left in each loop's period after its slowest delay: ({name: margin}, name of the smallest)."""
    if not loops:
        raise MeasureError("no mod loop to judge")
    left = {}
    for name, (period, delays) in loops.items():
        delays = np.asarray(delays, float)
        if delays.size == 0 or np.any(delays <= 0) or period <= 0:
            raise MeasureError(f"{name}: no positive delay or period")
        left[name] = period - float(delays.max())
    return left, min(left, key=left.get)


JOHNSON = ((0, 0), (0, 1), (1, 1), (1, 0))


def johnson_ok(time, q1, q0, level, clock_edges):
    """True when q1 q0 steps 00, 01, 11, 10 in that order, one bit in each clock period and never two."""
    time, q1, q0 = (np.asarray(array, float) for array in (time, q1, q0))
    clock_edges = np.asarray(clock_edges, float)
    if clock_edges.size < 5:
        raise MeasureError("fewer than four clock periods to judge the Johnson sequence")
    events = sorted([(edge, 0) for rising in (True, False) for edge in waves.crossings(time, q1, level, rising)] +
                    [(edge, 1) for rising in (True, False) for edge in waves.crossings(time, q0, level, rising)])
    if len(events) < 4:
        raise MeasureError("fewer than four q1 q0 steps to judge the Johnson sequence")
    state = [int(q1[0] > level), int(q0[0] > level)]
    steps = [JOHNSON.index(tuple(state))]
    for _, bit in events:
        state[bit] ^= 1
        steps.append(JOHNSON.index(tuple(state)))
    ordered = all((later - earlier) % 4 == 1 for earlier, later in zip(steps[:-1], steps[1:]))
    moments = np.array([moment for moment, _ in events])
    per_period = [np.count_nonzero((moments >= low) & (moments < high))
                  for low, high in zip(clock_edges[:-1], clock_edges[1:])]
    return bool(ordered and all(count == 1 for count in per_period))


def edge_times(time, value, low, high, rising=True):
    """Durations of each full transition from low to high (or high to low when rising is False)."""
    first = waves.crossings(time, value, low if rising else high, rising)
    second = waves.crossings(time, value, high if rising else low, rising)
    durations = [second[second > start][0] - start for start in first if np.any(second > start)]
    if not durations:
        raise MeasureError("no complete edge")
    return np.array(durations)


def average_power(time, current, supply, start, stop):
    """Mean supply power over [start, stop] from a source current (ngspice sign: negative when delivering)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 10:
        raise MeasureError("too short a window for power")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * supply


# DECKS

def _has_cell(where, name):
    return f".subckt {name} " in where.netlist.read_text().lower()


def _drive(where, frequency):
    """Clock into div_chain: through vco_buf and beside out_buf when they exist, else a CML stand-in."""
    if _has_cell(where, "vco_buf"):
        lines = f"""* TANK STAND-IN INTO VCO_BUF
Vtank_p tank_drive_p 0 sin({where.vdd} {TANK_AMPLITUDE} {frequency:.6g} 0 0 0)
Vtank_n tank_drive_n 0 sin({where.vdd} {TANK_AMPLITUDE} {frequency:.6g} 0 0 180)
Rtank_p tank_drive_p tank_p {TANK_OHMS}
Rtank_n tank_drive_n tank_n {TANK_OHMS}
Vbuffer buffer_vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Ibuffer buffer_vdd buffer_bias pwl(0 0 {RAMP:g} 50u)
Xbuffer tank_p tank_n ip in buffer_bias buffer_vdd 0 vco_buf
"""
        source = "vco_buf"
        if _has_cell(where, "out_buf"):
            lines += f"""Voutput output_vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Xoutput ip in clk_out clk_outb output_vdd 0 out_buf
Cclk_out clk_out 0 100f
Cclk_outb clk_outb 0 100f
"""
            source += " and out_buf"
        return lines, source
    lines = f"""* CML STAND-IN FOR VCO_BUF
Vdrive_p drive_p 0 sin({where.vdd - CML_DROP} {CML_AMPLITUDE} {frequency:.6g} 0 0 0)
Vdrive_n drive_n 0 sin({where.vdd - CML_DROP} {CML_AMPLITUDE} {frequency:.6g} 0 0 180)
Rdrive_p drive_p ip {CML_OHMS}
Rdrive_n drive_n in {CML_OHMS}
"""
    return lines, f"{CML_OHMS} ohm CML stand-in"


CHAIN_VECTORS = ("v(ip) v(in) v(fb) v(fb4) v(q0) v(q1) v(xdiv.clock2_p) v(xdiv.clock2_n) v(xdiv.mod2_p) v(xdiv.mod2_n) "
                 "v(xdiv.clock3_p) v(xdiv.clock3_n) v(xdiv.clock3) v(xdiv.mod3) v(xdiv.mod3_p) v(xdiv.mod3_n) "
                 "i(vchain) i(vdiv4)").split()


def chain_run(where, frequency, n, fb_periods, name):
    """div_chain at one mode, fb loaded by the PFD's flip-flop and tspc_div4; returns (time, columns, source)."""
    bits = MODES[n]
    stop = SETTLE + (fb_periods + 1.5) * n / frequency
    step = 1 / frequency / STEPS_PER_CYCLE
    drive, source = _drive(where, frequency)
    controls = "".join(f"Vp{index} p{index} 0 pwl(0 0 {RAMP:g} {where.vdd * bit})\n" for index, bit in enumerate(bits))
    deck = nglib.head(f"divider chain N = {n} at {frequency / 1e9:g} GHz", where, stdcells=True) + f"""{OPTIONS}
Vchain chain_vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Vdiv4 div4_vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Vlogic vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Idiv vdd ib pwl(0 0 {RAMP:g} 50u)
{drive}
* CHAIN
{controls}Xdiv ip in p0 p1 p2 p3 fb ib chain_vdd 0 div_chain

* FB LOADS: PFD FLIP-FLOP AND DIVIDE-BY-4
* The logic's inputs on fb4, q0 and q1 are lumped as pin and wire capacitance: three more kit flip-flops
* would cost the bench half a minute a run.
Xpfd_flop pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
Xdiv4 fb fb4 q0 q1 div4_vdd 0 tspc_div4
Cwire_fb fb 0 {FB_WIRE}
Cload_fb4 fb4 0 {LOGIC_LOAD}
Cload_q0 q0 0 {LOGIC_LOAD}
Cload_q1 q1 0 {LOGIC_LOAD}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g} uic
wrdata {name}.txt {' '.join(CHAIN_VECTORS)}
.endc
.end
"""
    nglib.run(deck, name, where)
    time, columns = waves.read(where.folder / f"{name}.txt", CHAIN_VECTORS)
    return time, columns, source


def ref_run(where, name="divider_ref"):
    """ref_div2 on a 200 MHz ref through a kit buffer, clk loaded by a flip-flop and a wire."""
    period = 1 / REF_HZ
    stop = 11 * period
    deck = nglib.head("ref_div2 on a 200 MHz reference", where, stdcells=True) + f"""{OPTIONS}
Vref_div ref_vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Vlogic vdd 0 pwl(0 0 {RAMP:g} {where.vdd})
Vsource source 0 pulse(0 {where.vdd} {period / 4:.4g} 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})
Xref_buffer ref source vdd 0 sg13g2_buf_2
Xref_div ref clk ref_vdd 0 ref_div2
Xclk_flop clk_q clk_qn clk vdd vdd vdd 0 sg13g2_dfrbp_1
Cwire_clk clk 0 50f
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4g} 0 20p uic
wrdata {name}.txt v(ref) v(clk) i(vref_div)
.endc
.end
"""
    nglib.run(deck, name, where)
    return waves.read(where.folder / f"{name}.txt", ["v(ref)", "v(clk)", "i(vref_div)"])


# FIGURES

def _edges(time, columns, positive, negative=None, level=0.0):
    value = columns[positive] - (columns[negative] if negative else 0.0)
    return waves.crossings(time, value, level, True), waves.crossings(time, value, level, False)


def _launches(time, columns, supply):
    """fb's rising edges after the settling time, and for each the input edge that launched it, traced back
    through stage 3's mod output, clock3, stage 2's and stage 1's outputs."""
    inputs, _ = _edges(time, columns, "v(ip)", "v(in)")
    fo1_rise, _ = _edges(time, columns, "v(xdiv.clock2_p)", "v(xdiv.clock2_n)")
    _, fo2_fall = _edges(time, columns, "v(xdiv.clock3_p)", "v(xdiv.clock3_n)")
    _, clock3_fall = _edges(time, columns, "v(xdiv.clock3)", level=supply / 2)
    mod3_rise, _ = _edges(time, columns, "v(xdiv.mod3)", level=supply / 2)
    fb, _ = _edges(time, columns, "v(fb)", level=supply / 2)
    fb = fb[fb > SETTLE]
    launches = np.array([trace_back(edge, (mod3_rise, clock3_fall, fo2_fall, fo1_rise, inputs)) for edge in fb])
    return inputs, fb, launches


def _counts(time, columns, supply):
    # Counted between launching input edges, not between fb edges: fb's latency can sit within a few ps
    # of a whole number of input cycles, where settling would move an input edge across the boundary.
    inputs, fb, launches = _launches(time, columns, supply)
    return count_per_period(inputs, launches), fb, launches


def measure(where):
    figures, data = {}, {"counts": {}}
    supply = where.vdd
    wrong = 0

    for n, frequency, periods, key in ((16, COUNT_HZ, 8, "div_count_n16"), (30, COUNT_HZ, 4, "div_count_n30"),
                                       (31, COUNT_HZ, 4, "div_count_n31"), (31, LOCK_HZ, 4, "div_count_n31_6p2ghz")):
        time, columns, source = chain_run(where, frequency, n, periods, f"divider_n{n}_{frequency / 1e6:.0f}mhz")
        data["source"] = source
        counts, fb, launches = _counts(time, columns, supply)
        data["counts"][key] = counts
        figures[key] = float(np.mean(counts))
        wrong += int(np.sum(np.asarray(counts) != n))

        if n == 16:
            fb4, _ = _edges(time, columns, "v(fb4)", level=supply / 2)
            ratios = count_per_period(fb, fb4[(fb4 > fb[0]) & (fb4 < fb[-1])], skip=0, minimum=1)
            data["div4_counts"] = ratios
            figures["div4_ratio"] = float(np.mean(ratios))
            late = time >= fb[0]
            figures["div4_gray_ok"] = float(johnson_ok(time[late], columns["v(q1)"][late], columns["v(q0)"][late],
                                                       supply / 2, fb))

        if n == 31 and frequency == COUNT_HZ:
            clock1, _ = _edges(time, columns, "v(ip)", "v(in)")
            clock2, fo1_fall = _edges(time, columns, "v(xdiv.clock2_p)", "v(xdiv.clock2_n)")
            _, fo2_fall = _edges(time, columns, "v(xdiv.clock3_p)", "v(xdiv.clock3_n)")
            late = fb[0]
            mod2 = np.concatenate(_edges(time, columns, "v(xdiv.mod2_p)", "v(xdiv.mod2_n)"))
            mod3 = np.concatenate(_edges(time, columns, "v(xdiv.mod3_p)", "v(xdiv.mod3_n)"))
            loops = {"stage23": (1 / STAGE2_HZ, loop_delays(clock2, fo2_fall, np.sort(mod3[mod3 > late]))),
                     "stage12": (1 / COUNT_HZ, loop_delays(clock1, fo1_fall, np.sort(mod2[mod2 > late])))}
            left, worst = margins(loops)
            figures["div_mod_margin_ps"] = left[worst] * 1e12
            figures["div_mod_margin_stage23_ps"] = left["stage23"] * 1e12
            figures["div_mod_margin_stage12_ps"] = left["stage12"] * 1e12
            data["mod_margin_worst"] = worst
            data["mod_loop_delays_s"] = {name: delays.tolist() for name, (_, delays) in loops.items()}

        if n == 31 and frequency == LOCK_HZ:
            used = fb[1:]
            latency = used - launches[1:]
            # The coupling caps settle over the first few fb cycles: the last two edges give the latency.
            if abs(latency[-1] - latency[-2]) > 1e-12:
                raise MeasureError(f"latency still moving by {abs(latency[-1] - latency[-2]) * 1e12:.2f} ps an fb cycle")
            late = time >= used[0]
            rise = edge_times(time[late], columns["v(fb)"][late], 0.1 * supply, 0.9 * supply, True)
            fall = edge_times(time[late], columns["v(fb)"][late], 0.1 * supply, 0.9 * supply, False)
            figures["div_delay_ps"] = float(np.mean(latency[-2:])) * 1e12
            figures["div_fb_rise_ps"] = float(np.mean(rise)) * 1e12
            figures["div_fb_fall_ps"] = float(np.mean(fall)) * 1e12
            start, stop = used[0], used[-1]
            figures["div_power_mw"] = average_power(time, columns["i(vchain)"], supply, start, stop) * 1e3
            figures["div4_power_mw"] = average_power(time, columns["i(vdiv4)"], supply, start, stop) * 1e3
            data["delay_s"] = float(np.mean(latency[-2:]))
            data["delay_by_edge_s"] = latency.tolist()
            data["fb_rise_s"] = float(np.mean(rise))
            data["fb_fall_s"] = float(np.mean(fall))
            _, fb_fall = _edges(time, columns, "v(fb)", level=supply / 2)
            data["fb_high_s"] = float(np.mean([fb_fall[fb_fall > edge][0] - edge for edge in used[:-1]]))
            edge = (time >= used[-1] - 60e-12) & (time <= used[-1] + 60e-12)
            data["fb_edge"] = {"time_s": (time[edge] - used[-1]).tolist(), "fb_v": columns["v(fb)"][edge].tolist()}

    time, columns = ref_run(where)
    ref, _ = _edges(time, columns, "v(ref)", level=supply / 2)
    clk, _ = _edges(time, columns, "v(clk)", level=supply / 2)
    ratios = count_per_period(ref, clk, skip=1, minimum=3)
    data["ref_div2_counts"] = ratios
    figures["ref_div2_ratio"] = float(np.mean(ratios))
    figures["ref_div2_power_mw"] = average_power(time, columns["i(vref_div)"], supply, clk[1], clk[-1]) * 1e3
    figures["div_count_wrong"] = float(wrong)
    return figures, data


def main():
    parser = argparse.ArgumentParser(description="divider benches at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="crossing runs: another temperature at the corner's models")
    parser.add_argument("--vdd", type=float, help="crossing runs: another supply")
    arguments = parser.parse_args()
    label = arguments.corner + (f"_{arguments.temp:g}c" if arguments.temp is not None else "") + \
        (f"_{arguments.vdd:g}v" if arguments.vdd is not None else "")
    where = nglib.setup(arguments.corner, nglib.ROOT / "build/dev/divider" / label)
    if arguments.temp is not None or arguments.vdd is not None:
        where.temp = where.temp if arguments.temp is None else arguments.temp
        where.vdd = where.vdd if arguments.vdd is None else arguments.vdd
        lines = [line for line in where.header.read_text().splitlines() if not line.startswith((".temp", ".param vdd"))]
        where.header.write_text("\n".join(lines + [f".temp {where.temp:g}", f".param vdd={where.vdd:g}"]) + "\n")
    started = clock.time()
    figures, data = measure(where)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# {label}: {where.temp:g} C, {where.vdd:g} V, drive {data['source']}, worst mod loop "
          f"{data['mod_margin_worst']}, fb high {data['fb_high_s'] * 1e12:.0f} ps, wall {clock.time() - started:.0f} s")


if __name__ == "__main__":
    main()
