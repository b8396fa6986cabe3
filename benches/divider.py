import argparse
import time as clock

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import nglib, outbuf, waves

COUNT_HZ = 6.5e9
LOCK_HZ = 6.2e9
REF_HZ = 200e6
STAGE2_HZ = COUNT_HZ / 2
MODES = {16: (0, 0, 0, 0), 30: (0, 1, 1, 1), 31: (1, 1, 1, 1)}
STEPS_PER_CYCLE = 50

# Counting starts 8 ns into a sine run: at ss without noise stage 2 takes several ns to leave its
# symmetric state.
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

SINE_RUNS = ((16, COUNT_HZ, 8, "div_count_n16"), (30, COUNT_HZ, 4, "div_count_n30"),
             (31, COUNT_HZ, 4, "div_count_n31"), (31, LOCK_HZ, 4, "div_count_n31_6p2ghz"))
TANK_STEP = 3.4e-12
TANK_STOP = 28e-9
CHAIN_VECTORS = ("v(ip) v(in) v(fb) v(fb4) v(q0) v(q1) v(xdiv.clock2_p) v(xdiv.clock2_n) v(xdiv.mod2_p) v(xdiv.mod2_n) "
                 "v(xdiv.clock3_p) v(xdiv.clock3_n) v(xdiv.clock3) v(xdiv.mod3) v(xdiv.mod3_p) v(xdiv.mod3_n) "
                 "i(vchain) i(vdiv4)").split()


def _bits(n):
    return {f"p{index}": bit for index, bit in enumerate(MODES[n])}


def chain_run(where, deck, params, name):
    """One div_chain deck (div_sine or div_tank); returns (time, columns)."""
    run = nglib.simulate(deck, name, where, params={"vdd": where.vdd} | params)
    return waves.read(run.folder / "chain.txt", CHAIN_VECTORS)


def sine_params(frequency, n, periods, amplitude):
    # ngspice stops with a time step too small when the end is not on a round time: steps in 0.001 ps,
    # the end in 0.1 ns
    step = 1 / frequency / STEPS_PER_CYCLE
    stop = np.ceil((SETTLE + (periods + 1.5) * n / frequency) * 1e10) / 1e10
    return {"frequency": frequency, "amplitude": amplitude, "step": f"{step * 1e12:.3f}p", "stop": f"{stop * 1e9:.1f}n"} | _bits(n)


def tank_params(band):
    return {"vtune": outbuf.TANK_VTUNE, "step": f"{TANK_STEP * 1e12:.3f}p", "stop": f"{TANK_STOP * 1e9:.1f}n"} | outbuf.band_bits(band) | _bits(31)


def ref_run(where, name="divider_ref"):
    """ref_div2 on a 200 MHz ref through a kit buffer, clk loaded by a flip-flop and a wire."""
    run = nglib.simulate("div_ref", name, where, params={"vdd": where.vdd})
    return waves.read(run.folder / "ref.txt", ["v(ref)", "v(clk)", "i(vref_div)"])


# FIGURES

def _edges(time, columns, positive, negative=None, level=0.0):
    value = columns[positive] - (columns[negative] if negative else 0.0)
    return waves.crossings(time, value, level, True), waves.crossings(time, value, level, False)


def _launches(time, columns, supply, settle=SETTLE):
    """fb's rising edges after the settling time, and for each the input edge that launched it, traced back
    through the retimer's clock (stage 2's falling output) and stage 1's output."""
    inputs, _ = _edges(time, columns, "v(ip)", "v(in)")
    fo1_rise, _ = _edges(time, columns, "v(xdiv.clock2_p)", "v(xdiv.clock2_n)")
    _, fo2_fall = _edges(time, columns, "v(xdiv.clock3_p)", "v(xdiv.clock3_n)")
    fb = divided_edges(time, columns, supply)
    fb = fb[fb > settle]
    launches = np.array([trace_back(edge, (fo2_fall, fo1_rise, inputs)) for edge in fb])
    return inputs, fb, launches


def divided_edges(time, columns, supply):
    """fb's rising edges from stage 3's first mod output on. The retimer's latches power up in either state,
    so an fb edge before the chain has divided once is their start, not a count."""
    mod3_rise, _ = _edges(time, columns, "v(xdiv.mod3)", level=supply / 2)
    fb, _ = _edges(time, columns, "v(fb)", level=supply / 2)
    if mod3_rise.size == 0:
        return fb[:0]
    return fb[fb > mod3_rise[0]]


def _counts(time, columns, supply, settle=SETTLE, skip=1, minimum=3):
    # Counted between launching input edges, not between fb edges: fb's latency can sit within a few ps
    # of a whole number of input cycles, where settling would move an input edge across the boundary.
    inputs, fb, launches = _launches(time, columns, supply, settle)
    return count_per_period(inputs, launches, skip, minimum), fb, launches


def counts_or_missing(inputs, launches, expected, skip=1):
    """Counts between launching edges, and how many of the expected periods have no count at all (a chain
    that stops dividing leaves them missing)."""
    used = np.asarray(launches, float)[skip:]
    if used.size < 2:
        return [], expected
    counts = count_per_period(inputs, launches, skip, minimum=1)
    return counts, max(0, expected - len(counts))


def first_edge(time, columns, supply):
    """Time of fb's first divided rising edge at mid-supply; nan when the chain never divides."""
    edges = divided_edges(time, columns, supply)
    return float(edges[0]) if edges.size else float("nan")


def _runs(where, drive):
    amplitude = drive["amplitude_v"] / 2
    jobs = {key: ("div_sine", sine_params(frequency, n, periods, amplitude))
            for n, frequency, periods, key in SINE_RUNS}
    jobs["div_count_n31_tank"] = ("div_tank", tank_params(drive["band"]))

    def one(key):
        if key == "ref":
            return key, ref_run(where)
        deck, params = jobs[key]
        return key, chain_run(where, deck, params, f"divider_{key}")

    # the tank run is the longest, so it starts first
    keys = ["div_count_n31_tank", *[key for *_, key in SINE_RUNS], "ref"]
    with ThreadPoolExecutor(len(keys)) as pool:
        return dict(pool.map(one, keys))


def _mode_figures(time, columns, supply, n, frequency, fb, data):
    """The divide-by-4 figures at N = 16 and the mod-loop margins at N = 31 and 6.5 GHz."""
    figures = {}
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
    return figures


def measure(where, drive=None):
    """Divider figures at the corner: counts on 6.5 and 6.2 GHz sines through vco_buf at the tank's amplitude
    and on the tank's weakest band, the mod-loop margin, the first fb edge, latency and power on the tank.

    drive is {"band": code, "amplitude_v": peak of v(p) - v(n)} from the oscillator bench; without it the
    weakest band is found by a short run of each band."""
    started = clock.time()
    drive = dict(drive) if drive else outbuf.weakest_band(where)
    runs = _runs(where, drive)
    figures, data = {}, {"counts": {}, "drive": drive}
    supply = where.vdd
    wrong = 0

    for n, frequency, periods, key in SINE_RUNS:
        time, columns = runs[key]
        inputs, fb, launches = _launches(time, columns, supply)
        counts, missing = counts_or_missing(inputs, launches, periods - 1)
        data["counts"][key] = counts
        data.setdefault("missing_periods", {})[key] = missing
        figures[key] = float(np.mean(counts)) if counts else 0.0
        wrong += int(np.sum(np.asarray(counts) != n)) + missing
        if fb.size < 2:
            continue

        # a chain that stops dividing may leave these figures out, and their rows then fail as not measured
        try:
            figures |= _mode_figures(time, columns, supply, n, frequency, fb, data)
        except MeasureError as error:
            data.setdefault("not_measured", {})[key] = str(error)

    # TANK: N = 31 on the weakest band, from the chain's power-up
    time, columns = runs["div_count_n31_tank"]
    start = first_edge(time, columns, supply)
    figures["div_first_edge_ns"] = start * 1e9
    if np.isfinite(start):
        # The first period still carries the chain's start (33 at ss), so counting starts at the second fb
        # edge; the first period's count is kept in data.
        counts, fb, launches = _counts(time, columns, supply, settle=start - 1e-12, skip=1, minimum=2)
        data["counts"]["div_count_n31_tank"] = counts
        data["first_period_count"] = count_per_period(_edges(time, columns, "v(ip)", "v(in)")[0], launches[:2],
                                                      skip=0, minimum=1)[0]
        figures["div_count_n31_tank"] = float(np.mean(counts))
        wrong += int(np.sum(np.asarray(counts) != 31))
        inputs, _ = _edges(time, columns, "v(ip)", "v(in)")
        late_inputs = inputs[inputs > fb[1]]
        data["tank_frequency_hz"] = (late_inputs.size - 1) / (late_inputs[-1] - late_inputs[0])
        used = fb[1:]
        latency = used - launches[1:]
        data["latency_by_edge_s"] = latency.tolist()
        figures["div_latency_ps"] = float(np.mean(latency[-2:])) * 1e12
        late = time >= used[0]
        rise = edge_times(time[late], columns["v(fb)"][late], 0.1 * supply, 0.9 * supply, True)
        fall = edge_times(time[late], columns["v(fb)"][late], 0.1 * supply, 0.9 * supply, False)
        figures["div_fb_rise_ps"] = float(np.mean(rise)) * 1e12
        figures["div_fb_fall_ps"] = float(np.mean(fall)) * 1e12
        figures["div_power_mw"] = average_power(time, columns["i(vchain)"], supply, used[0], used[-1]) * 1e3
        figures["div4_power_mw"] = average_power(time, columns["i(vdiv4)"], supply, used[0], used[-1]) * 1e3
        _, fb_fall = _edges(time, columns, "v(fb)", level=supply / 2)
        data["fb_high_s"] = float(np.mean([fb_fall[fb_fall > edge][0] - edge for edge in used[:-1]]))
    else:
        # no fb edge at all on the tank: every count of that run is wrong
        figures["div_count_n31_tank"] = 0.0
        wrong += 1

    time, columns = runs["ref"]
    ref, _ = _edges(time, columns, "v(ref)", level=supply / 2)
    clk, _ = _edges(time, columns, "v(clk)", level=supply / 2)
    ratios = count_per_period(ref, clk, skip=1, minimum=3)
    data["ref_div2_counts"] = ratios
    figures["ref_div2_ratio"] = float(np.mean(ratios))
    figures["ref_div2_power_mw"] = average_power(time, columns["i(vref_div)"], supply, clk[1], clk[-1]) * 1e3
    figures["div_count_wrong"] = float(wrong)
    figures["divider_wall_s"] = clock.time() - started
    return figures, data


def main():
    parser = argparse.ArgumentParser(description="divider benches at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="crossing runs: another temperature at the corner's models")
    parser.add_argument("--vdd", type=float, help="crossing runs: another supply")
    arguments = parser.parse_args()
    where, label = outbuf.corner_setup(arguments.corner, "divider", arguments.temp, arguments.vdd)
    figures, data = measure(where)
    figures["divider_wall_s"] = figures.pop("divider_wall_s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    drive = data["drive"]
    print(f"# {label}: {where.temp:g} C, {where.vdd:g} V, band {drive['band']}, tank {drive['amplitude_v']:.3f} V, "
          f"tank run {data.get('tank_frequency_hz', float('nan')) / 1e9:.3f} GHz, worst mod loop "
          f"{data.get('mod_margin_worst', 'not measured')}, fb high {data.get('fb_high_s', float('nan')) * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
