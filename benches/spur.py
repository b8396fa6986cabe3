"""Reference spur: vtune's ripple with the PFD, pump and filter in lock, times the oscillator's gain at lock."""

import argparse
import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import nglib, waves
from model import trim

FREF = 200e6
PERIOD = 1 / FREF
EDGE = 50e-12
FIRST = 1e-9  # first reference edge
RELEASE = FIRST + 0.6 * PERIOD  # after the first edges and the PFD's reset
SETTLE_CYCLES = 4  # the filter starts with its nodes equal, and the ripple repeats from the second cycle
READ_CYCLES = 6  # read in two halves, which must agree
STEP = 10e-12  # largest time step: v1 within 2 % of a 5 ps run at tt, where 20 ps is 25 % off
BRACKET = 10e-12  # each side of the guessed static error
HARMONICS = 3
POINTS_PER_PERIOD = 400
REPEAT_TOLERANCE = 0.1  # the two halves' fundamentals, relative, above a 2 uV floor
REPEAT_FLOOR = 2e-6
# Under a mismatch seed, which runs at typical, only the 6.2 GHz mode runs: it has the higher gain at lock
# and the worse spur at typical (5 dB on the schematic core, 12 dB on the extracted one). Both modes would
# add about 400 s of ngspice time to each of the ten samples.
SAMPLE_MODES = (31,)
GUESS = -16e-12  # the static error at code 16, tt; the runs find each sample's own
VECTORS = ["v(vtune)", "i(vcharge)", "v(c1)"]


class SpurError(ValueError):
    pass


# MEASUREMENT
def phasors(time_s, value, start, cycles, period=PERIOD, harmonics=HARMONICS, points=POINTS_PER_PERIOD):
    """Complex amplitudes (peak, cosine reference at start) of value at 1..harmonics times 1/period over
    `cycles` whole periods from start, fitted by least squares together with a drift (a parabola)."""
    time_s, value = np.asarray(time_s, dtype=float), np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < 2:
        raise SpurError("ripple: traces of unequal shape")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))) or np.any(np.diff(time_s) < 0):
        raise SpurError("ripple: garbled trace")
    stop = start + cycles * period
    if cycles < 1 or start < time_s[0] or stop > time_s[-1] * (1 + 1e-12):
        raise SpurError(f"ripple: window {start * 1e9:.2f}-{stop * 1e9:.2f} ns lies outside the trace")
    if np.count_nonzero((time_s >= start) & (time_s <= stop)) < 8 * cycles:
        raise SpurError("ripple: too few samples in the window")
    grid = start + np.arange(cycles * points) * (period / points)
    sampled = np.interp(grid, time_s, value)
    phase = 2 * np.pi * (grid - start) / period
    drift = (grid - start) / (stop - start) - 0.5
    basis = [np.ones_like(drift), drift, drift ** 2]
    for k in range(1, harmonics + 1):
        basis += [np.cos(k * phase), np.sin(k * phase)]
    fitted, *_ = np.linalg.lstsq(np.stack(basis, axis=1), sampled, rcond=None)
    return np.array([fitted[3 + 2 * k] - 1j * fitted[4 + 2 * k] for k in range(harmonics)])


def cycle_charge(time_s, current, start, cycles, period=PERIOD):
    """Mean charge per period of a current over `cycles` whole periods from start (C)."""
    time_s, current = np.asarray(time_s, dtype=float), np.asarray(current, dtype=float)
    if time_s.shape != current.shape or not np.all(np.isfinite(current)):
        raise SpurError("charge: garbled trace")
    stop = start + cycles * period
    if start < time_s[0] or stop > time_s[-1] * (1 + 1e-12):
        raise SpurError("charge: window lies outside the trace")
    inside = (time_s > start) & (time_s < stop)
    grid = np.concatenate(([start], time_s[inside], [stop]))
    values = np.interp(grid, time_s, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / cycles)


def at_zero_charge(errors, charges, ripples):
    """The static error, where the charge per cycle is zero, and the ripple's phasors there, both by straight
    lines through two runs; the zero must lie within the bracket's width of the runs."""
    (early, late), (early_q, late_q) = errors, charges
    if not late > early:
        raise SpurError("lock: needs an earlier and a later error")
    if not (math.isfinite(early_q) and math.isfinite(late_q)) or early_q == late_q:
        raise SpurError("lock: the charge does not move with the error")
    static = early - early_q * (late - early) / (late_q - early_q)
    width = late - early
    if not early - width <= static <= late + width:
        raise SpurError(f"lock: static error {static * 1e12:.1f} ps too far outside "
                        f"{early * 1e12:.1f} to {late * 1e12:.1f} ps")
    fraction = (static - early) / width
    first, second = (np.asarray(ripple, dtype=complex) for ripple in ripples)
    return static, first + fraction * (second - first)


def spur_dbc(kvco_hz_per_v, amplitude_v, harmonic=1, fref=FREF):
    """Each first sideband of narrow-band FM at harmonic x fref: 20 log10(Kvco v / (2 harmonic fref))."""
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v != 0):
        raise SpurError("spur: Kvco must be a finite, non-zero gain")
    if not (math.isfinite(amplitude_v) and amplitude_v > 0):
        raise SpurError("spur: the ripple must be a positive amplitude")
    return 20 * math.log10(abs(kvco_hz_per_v) * amplitude_v / (2 * harmonic * fref))


def worst_mode(spurs):
    """The mode whose spur (dBc) is highest, from {mode: dBc}."""
    if not spurs or not all(math.isfinite(value) for value in spurs.values()):
        raise SpurError("spur: no modes, or a spur that is not a number")
    return max(spurs, key=spurs.get)


# RIPPLE IN THE WHOLE LOOP
WHOLE_COLUMNS = ("v(vtune)", "v(xpll.tank_p)", "v(xpll.tank_n)")


def tank_ripple(time_s, columns, start, cycles, period=PERIOD, points=64):
    """vtune's ripple in the whole loop over `cycles` reference periods from start: (peak amplitude at twice the
    tank's frequency, the mean over the tank's cycles, each cycle read between its own rising zero crossings;
    peak amplitude at the reference)."""
    missing = [name for name in WHOLE_COLUMNS if name not in columns]
    if missing:
        raise SpurError(f"ripple: the whole-loop run wrote no {missing}")
    time_s = np.asarray(time_s, dtype=float)
    vtune = np.asarray(columns["v(vtune)"], dtype=float)
    tank = np.asarray(columns["v(xpll.tank_p)"], dtype=float) - np.asarray(columns["v(xpll.tank_n)"], dtype=float)
    if vtune.shape != time_s.shape or tank.shape != time_s.shape:
        raise SpurError("ripple: columns of unequal length")
    reference = phasors(time_s, vtune, start, cycles, period)[0]
    try:
        edges = waves.crossings(time_s, tank)
    except waves.WaveError as error:
        raise SpurError(f"ripple: {error}") from None
    edges = edges[(edges >= start) & (edges <= start + cycles * period)]
    if edges.size < 10 * cycles:
        raise SpurError(f"ripple: {edges.size} tank cycles in {cycles} reference periods")
    fraction = np.arange(points) / points
    second = []
    for begin, end in zip(edges[:-1], edges[1:]):
        sampled = np.interp(begin + fraction * (end - begin), time_s, vtune)
        second.append(abs(2 * np.mean(sampled * np.exp(-4j * np.pi * fraction))))
    return float(np.mean(second)), float(abs(reference))


# RUNS
def read_run(folder, settle_cycles=SETTLE_CYCLES, read_cycles=READ_CYCLES, harmonics=HARMONICS):
    """The charge per cycle and the ripple's phasors over the read cycles, whose two halves must agree."""
    time_s, columns = waves.read(folder / "spur.txt", VECTORS)
    start = FIRST + settle_cycles * PERIOD - PERIOD / 2  # windows centred between reference edges
    ripple = phasors(time_s, columns["v(vtune)"], start, read_cycles, harmonics=harmonics)
    half = read_cycles // 2
    early = phasors(time_s, columns["v(vtune)"], start, half)[0]
    late = phasors(time_s, columns["v(vtune)"], start + half * PERIOD, half)[0]
    if abs(early - late) > REPEAT_TOLERANCE * abs(late) + REPEAT_FLOOR:
        raise SpurError(f"{folder.name}: the ripple has not settled ({abs(early) * 1e6:.1f} and "
                        f"{abs(late) * 1e6:.1f} uV at 200 MHz)")
    charge = cycle_charge(time_s, columns["i(vcharge)"], start, read_cycles)
    return charge, ripple


def params(where, code, band, vhold, error, cycles, kvco):
    """The deck's parameters; kvco is not used by the deck but kept with the run for the plot."""
    found = {"vdd": where.vdd, "first": FIRST, "edge": EDGE, "period": PERIOD, "error": f"{error:.6g}",
             "vhold": f"{vhold:.6f}", "release": RELEASE, "stop": f"{FIRST + cycles * PERIOD:.6g}", "tstep": STEP,
             "kvco": f"{kvco:.6g}"}
    found |= {f"bit{i}": code >> i & 1 for i in range(5)}
    found |= {f"band{i}": band >> i & 1 for i in range(3)}
    return found


def run_point(where, name, code, band, vhold, error, kvco):
    cycles = SETTLE_CYCLES + READ_CYCLES + 1
    result = nglib.simulate("spur", name, where, params=params(where, code, band, vhold, error, cycles, kvco))
    return read_run(result.folder), result.seconds


def refine(runs):
    """From (error, charge, ripple) runs, the last one and the earlier one nearest to it with a charge of the
    other sign (else the nearest), ordered by error: the narrowest pair around the static error."""
    last = runs[-1]
    others = sorted(runs[:-1], key=lambda run: abs(run[0] - last[0]))
    opposite = [run for run in others if run[1] * last[1] < 0]
    pair = sorted([last, (opposite or others)[0]], key=lambda run: run[0])
    return tuple(run[0] for run in pair), tuple(run[1] for run in pair), tuple(run[2] for run in pair)


def mode_spur(where, n, point, guess):
    """One mode in lock: two runs either side of the guessed static error, a third where a straight line
    through their charges crosses zero, and the ripple at zero charge between it and its neighbour. The charge
    bends enough over the bracket that the ripple, which is a few times smaller at lock than at its ends,
    needs the third run."""
    def one(index, error):
        (charge, ripple), seconds = run_point(where, f"spur_n{n}_{index}", point["code"], point["band"],
                                              point["vtune"], error, point["kvco"])
        return error, charge, ripple, seconds

    errors = (guess - BRACKET, guess + BRACKET)
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda item: one(*item), enumerate(errors)))
    first, _ = at_zero_charge(errors, tuple(run[1] for run in runs), tuple(run[2] for run in runs))
    runs.append(one(2, first))
    static, ripple = at_zero_charge(*refine([run[:3] for run in runs]))
    amplitudes = np.abs(ripple)
    return {"static": static, "amplitudes": amplitudes, "kvco": point["kvco"], "residual": runs[-1][1],
            "dbc": [spur_dbc(point["kvco"], amplitude, k + 1) for k, amplitude in enumerate(amplitudes)],
            "seconds": runs[0][3] + runs[2][3]}


def run_params(folder):
    """The .param values that a run was given, from its params.spice."""
    path = folder / "params.spice"
    if not path.is_file():
        raise SpurError(f"no parameters in {folder}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) != 2 or words[0] != ".param" or "=" not in words[1]:
            raise SpurError(f"{path}: unparsed line {line!r}")
        key, value = words[1].split("=", 1)
        found[key.strip()] = value.strip()
    return found


def mode_spectrum(folder, n, harmonics=HARMONICS):
    """A mode's three runs in a corner's folder read again: (static error, phasors at lock, Kvco)."""
    runs, kvco = [], None
    for index in range(3):
        run = folder / f"spur_n{n}_{index}"
        given = run_params(run)
        charge, ripple = read_run(run, harmonics=harmonics)
        runs.append((float(given["error"]), charge, ripple))
        kvco = float(given["kvco"])
    static, ripple = at_zero_charge(*refine(runs))
    return static, ripple, kvco


def measure(where, modes, guess=GUESS):
    """modes: {N: {code, band, vtune, kvco}} at lock. Both modes side by side; the worse one is the figure."""
    started = time.monotonic()
    with ThreadPoolExecutor(len(modes)) as pool:
        jobs = {n: pool.submit(mode_spur, where, n, point, guess) for n, point in modes.items()}
        found = {n: job.result() for n, job in jobs.items()}
    worst = worst_mode({n: result["dbc"][0] for n, result in found.items()})
    figures = {"ref_spur_dbc": found[worst]["dbc"][0], "ref_spur_v1_uv": found[worst]["amplitudes"][0] * 1e6,
               "ref_spur_worst_n": worst}
    for n, result in found.items():
        figures[f"ref_spur_n{n}_dbc"] = result["dbc"][0]
        figures |= {f"ref_spur_n{n}_band": modes[n]["band"], f"ref_spur_n{n}_code": modes[n]["code"],
                    f"ref_spur_n{n}_vtune_v": modes[n]["vtune"]}
        figures[f"ref_spur_n{n}_kvco_mhz_per_v"] = abs(result["kvco"]) / 1e6
        figures[f"ref_spur_n{n}_static_ps"] = result["static"] * 1e12
        figures[f"ref_spur_n{n}_residual_fc"] = result["residual"] * 1e15
        for k, (amplitude, dbc) in enumerate(zip(result["amplitudes"], result["dbc"]), start=1):
            figures[f"ref_spur_n{n}_h{k}_uv"] = amplitude * 1e6
            if k > 1:
                figures[f"ref_spur_n{n}_h{k}_dbc"] = dbc
    figures["ref_spur_run_s"] = max(result["seconds"] for result in found.values())
    figures["ref_spur_wall_s"] = time.monotonic() - started
    return figures


# LOCK POINT UNDER A MISMATCH SEED
def segment_lock(points, target, window=trim.WINDOW):
    """vtune where straight lines through (vtune, f) points reach target, and the slope of that segment; the
    end segments are carried on to the tuning window's ends. None where the target lies beyond them."""
    vtune, freq = (np.array(column, dtype=float) for column in zip(*sorted(points)))
    if vtune.size < 2 or not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))) or np.any(np.diff(vtune) <= 0):
        raise SpurError("lock point: needs two or more finite (vtune, f) points at distinct vtune")
    for index in range(vtune.size - 1):
        slope = (freq[index + 1] - freq[index]) / (vtune[index + 1] - vtune[index])
        if slope == 0:
            continue
        level = vtune[index] + (target - freq[index]) / slope
        low = window[0] if index == 0 else vtune[index]
        high = window[1] if index == vtune.size - 2 else vtune[index + 1]
        if low - 1e-12 <= level <= high + 1e-12:
            return float(level), float(slope)
    return None


def counted_kvco(f_low, f_high):
    """The trim's Kvco from its two counts at TRIM_LOW and TRIM_HIGH, as the controller sees it."""
    low, high = trim.count(f_low, trim.TRIM_WINDOW), trim.count(f_high, trim.TRIM_WINDOW)
    return (high - low) * trim.CAL_DIVIDE / trim.TRIM_WINDOW / (trim.TRIM_HIGH - trim.TRIM_LOW)


def searched_band(at_vmid, n):
    """The band that trim.band_search keeps, reading at vmid only the bands that its binary search and its
    neighbour check visit (four of the eight at most). The frequency falls as the band code rises."""
    target = round(n * FREF * trim.SEARCH_WINDOW / trim.CAL_DIVIDE)

    def counted(band):
        return trim.count(float(at_vmid(band)), trim.SEARCH_WINDOW)

    def order(index):  # search index 0 is the slowest band
        return trim.BANDS - 1 - index

    index = 0
    for bit in (4, 2, 1):
        if counted(order(index | bit)) <= target:
            index |= bit
    kept = order(index)
    if counted(kept) < target and index < trim.BANDS - 1:
        neighbour = order(index + 1)
        if abs(counted(neighbour) - target) < abs(counted(kept) - target):
            kept = neighbour
    return kept


def lock_modes(where, modes=trim.MODES):
    """Band, trimmed code, lock vtune and Kvco at lock of both modes from the fewest oscillator runs: the bands
    that the band search reads at vmid, the kept band at the trim's two levels, and straight lines between them. Where
    the lock point lies outside the trim's levels, the segment that holds it is read from one more run at the
    window's end on that side. A mode whose band does not reach its frequency inside the window is None."""
    from benches import loop

    loads = {}

    def frequency(band, level):
        point = loop.oscillator_point(where, band, level)
        loads[band, level] = point["c_vtune"]
        return point["f"]

    at_vmid = {}

    def vmid(band):
        if band not in at_vmid:
            at_vmid[band] = frequency(band, trim.VMID)
        return at_vmid[band]

    with ThreadPoolExecutor(trim.BANDS) as pool:
        kept = {n: searched_band(vmid, n) for n in modes}
        wanted = {(band, level) for band in kept.values() for level in (trim.TRIM_LOW, trim.TRIM_HIGH)}
        found = dict(zip(wanted, pool.map(lambda key: frequency(*key), wanted)))
        found |= {(band, trim.VMID): at_vmid[band] for band in kept.values()}

        modes, ends = {}, {}
        for n, band in kept.items():
            points = [(level, f) for (code, level), f in found.items() if code == band]
            point = segment_lock(points, n * FREF, (trim.TRIM_LOW, trim.TRIM_HIGH))
            if point is None:
                (_, lowest), *_, (_, highest) = sorted(points)
                end = trim.WINDOW[0] if abs(n * FREF - lowest) < abs(n * FREF - highest) else trim.WINDOW[1]
                ends[n] = end, pool.submit(frequency, band, end)
            modes[n] = point
        for n, (end, job) in ends.items():
            points = [(level, f) for (code, level), f in found.items() if code == kept[n]] + [(end, job.result())]
            modes[n] = segment_lock(points, n * FREF)

    result = {}
    for n, band in kept.items():
        if modes[n] is None:
            result[n] = None
            continue
        vtune, kvco = modes[n]
        code, _, clamp = trim.icp_for_kvco(counted_kvco(found[band, trim.TRIM_LOW], found[band, trim.TRIM_HIGH]))
        result[n] = {"band": band, "code": code, "vtune": vtune, "kvco": kvco, "clamp": clamp,
                     "c_vtune": loads[band, trim.VMID]}
    return result


def sample_figures(where, modes=SAMPLE_MODES):
    """Under a mismatch seed: the lock points and the spur. A mode that finds no lock point prints locked 0,
    and the spur figure is then left out, so that its row fails."""
    started = time.monotonic()
    modes = lock_modes(where, modes)
    figures = {"ref_spur_lock_wall_s": time.monotonic() - started}
    figures |= {f"ref_spur_n{n}_locked": int(point is not None) for n, point in modes.items()}
    figures |= {f"ref_spur_n{n}_clamp": point["clamp"] for n, point in modes.items() if point is not None}
    locked = {n: point for n, point in modes.items() if point is not None}
    if not locked:
        print("# spur: no mode finds its lock point in the tuning window")
        return figures
    figures |= measure(where, locked)
    if len(locked) < len(modes):
        print("# spur: a mode finds no lock point in the tuning window; ref_spur_dbc is left out")
        for name in ("ref_spur_dbc", "ref_spur_v1_uv", "ref_spur_worst_n"):
            figures.pop(name)
    return figures


def main():
    parser = argparse.ArgumentParser(description="reference spur at one corner, from given lock points")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/dev/spur/CORNER)")
    parser.add_argument("--mode", nargs=5, action="append", metavar=("N", "CODE", "BAND", "VTUNE", "KVCO_MHZ"),
                        help="a lock point, for example 31 6 0 0.6214 -694.7; repeat for both modes")
    parser.add_argument("--static-ps", type=float, default=GUESS * 1e12, help="guessed static error")
    parser.add_argument("--sample", action="store_true", help="find the lock points as a mismatch sample does")
    arguments = parser.parse_args()
    folder = nglib.ROOT / (arguments.folder or f"build/dev/spur/{arguments.corner}")
    where = nglib.setup(arguments.corner, folder)
    started = time.monotonic()
    if arguments.sample:
        figures = sample_figures(where)
    else:
        if not arguments.mode:
            parser.error("give --mode for each lock point, or --sample")
        modes = {int(n): {"code": int(code), "band": int(band), "vtune": float(vtune), "kvco": float(kvco) * 1e6}
                 for n, code, band, vtune, kvco in arguments.mode}
        figures = measure(where, modes, arguments.static_ps * 1e-12)
    figures["spur_wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
