"""The loop bench: fits the oscillator at the corner, settles the loop around its behavioural oscillator and divider,
compares the model's trajectory, and runs ten reference cycles of the whole transistor loop started in lock."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import nglib, pump, settle, spur, transistor_loop, waves
from benches.settle import bits
from model import decode, step, trim

VMID = trim.VMID
CURVE_VTUNE = (0.30, 0.35, 0.45, 0.70, 0.80, 0.85)  # with vmid from the band runs, the table's seven points
LATENCY_VTUNE = 0.70  # the lower-frequency side: this run is long enough for fb edges, which give the latency
SHORT = (4.5e-9, 6.0e-9)  # saved from, stop: the tank has settled and shows about 9 cycles
LONG = (4.0e-9, 20e-9)
START_OFF = 0.020  # vtune off lock at the start of the settling run
PHASE_STEP = 100e-12  # reference lead at the start
SETTLE_CYCLES = 180  # 130 to settle (about 100 at tt), 50 judged
LEAD = 100e-12  # reference lead, then lag, at the PFD's inputs in the whole-loop runs
WHOLE_CYCLES = 10
TRANSFER_ERRORS = (0.0, 30e-12, -30e-12, 100e-12, -100e-12, 250e-12, -250e-12)
TRANSFER_WARM_UP, TRANSFER_CYCLES, TRANSFER_READ = 2, 4, 2  # the idle branch recovers over the first two


class Timer:
    def __init__(self):
        self.started = time.monotonic()

    def __call__(self):
        return time.monotonic() - self.started


# MEASUREMENTS

def tank_frequency(time_s, tank, start, minimum=8):
    """Frequency from the rising zero crossings of the tank's differential voltage after start."""
    edges = waves.crossings(time_s, tank, 0.0)
    edges = edges[edges >= start]
    if edges.size < minimum:
        raise settle.LoopError(f"{edges.size} tank cycles after {start * 1e9:.2f} ns, {minimum} needed")
    periods = np.diff(edges)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise settle.LoopError(f"tank period still moving ({np.ptp(periods) * 1e12:.2f} ps over the window)")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def divider_latency(time_s, columns, supply):
    """fb's rising edge against the tank edge that launched it, traced back through the retimer's clock
    (stage 2's falling output), stage 1's output and vco_buf, from the last two fb edges."""
    from benches.divider import trace_back

    def rising(name, level=0.0):
        return waves.crossings(time_s, columns[name], level)

    feedback = rising("v(fb)", supply / 2)
    chain = (waves.crossings(time_s, columns["clock3_diff"], 0.0, False), rising("clock2"), rising("input"),
             rising("tank"))
    if feedback.size < 2:
        raise settle.LoopError(f"{feedback.size} fb edges in the latency run, 2 needed")
    latency = [edge - trace_back(edge, chain) for edge in feedback[-2:]]
    # The chain's coupling caps still settle after its power-up (4 ps an fb cycle at ss); as a loop delay
    # of about 0.4 ns against a 5 ns period, 10 ps of it is immaterial.
    if abs(latency[1] - latency[0]) > 10e-12:
        raise settle.LoopError(f"divider latency still moving ({latency[0] * 1e12:.1f}, {latency[1] * 1e12:.1f} ps)")
    return float(latency[1])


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


def transfer_charges(time_s, current, errors=TRANSFER_ERRORS, warm_up=TRANSFER_WARM_UP, cycles=TRANSFER_CYCLES,
                     read=TRANSFER_READ, start=settle.START, period=settle.PERIOD):
    """Charge per reference cycle at each error, the mean of the last `read` of its `cycles`; each window is
    one period centred on a reference edge."""
    edges = start + period * np.arange(warm_up, warm_up + cycles * len(errors))
    charges = cycle_charges(time_s, current, edges - period / 2, period)
    found = []
    for index in range(len(errors)):
        last = cycles * (index + 1)
        found.append(float(np.mean(charges[last - read:last])))
    return np.array(errors, dtype=float), np.array(found)


# RUNS

def oscillator_point(where, band, vtune, long=False):
    saved, stop = LONG if long else SHORT
    name = f"oscillator_{band}_{int(round(vtune * 1000))}"
    run = nglib.simulate("loop_oscillator", name, where,
                         params=bits("band", band, 3) | {"vtune": vtune, "tstart": saved, "tstop": stop})
    time_s, columns = waves.read(run.folder / "oscillator.txt", ["tank", "input", "v(fb)", "clock2", "clock3_diff",
                                                                 "v(xdiv.clock3)", "v(xdiv.mod3)"])
    found = {"f": tank_frequency(time_s, columns["tank"], time_s[0]), "c_vtune": run.found["c_vtune"],
             "state": run.folder / "state.txt"}
    if long:
        found["latency"] = divider_latency(time_s, columns, where.vdd)
    return found


def transfer_run(where, code, vhold):
    stop = settle.START + (TRANSFER_WARM_UP + TRANSFER_CYCLES * len(TRANSFER_ERRORS)) * settle.PERIOD
    params = bits("icp", code, 5) | {f"e{index}": f"{error:g}" for index, error in enumerate(TRANSFER_ERRORS)}
    params |= {"vhold": f"{vhold:.6f}", "start": f"{settle.START:g}", "period": f"{settle.PERIOD:g}",
               "gain": f"{settle.GAIN:.6g}", "stop": f"{stop:.6g}"}
    run = nglib.simulate("loop_transfer", "transfer", where, params=params)
    time_s, columns = waves.read(run.folder / "transfer.txt", ["i(vcharge)"])
    return transfer_charges(time_s, columns["i(vcharge)"])


def fit(where, pool):
    """Band at vmid as the band search picks it (reading only the bands that its binary search visits), that
    band's curve as the oscillator table, the trim's code, the filter and the divider's latency, at the corner."""
    filter_job = pool.submit(pump.filter_values, where)
    delay_job = pool.submit(transistor_loop.buffer_delay, where)
    n = decode.ratio(decode.mode_bits(0, 1))
    at_vmid = {}

    def vmid(band):
        if band not in at_vmid:
            at_vmid[band] = oscillator_point(where, band, VMID)
        return at_vmid[band]["f"]

    band = spur.searched_band(vmid, n)

    jobs = {vtune: pool.submit(oscillator_point, where, band, vtune, vtune == LATENCY_VTUNE) for vtune in CURVE_VTUNE}
    points = {vtune: job.result() for vtune, job in jobs.items()} | {VMID: at_vmid[band]}
    table = step.Table([(vtune, point["f"]) for vtune, point in points.items()])
    vlock = table.solve(n * settle.FREF)
    counted = trim.chord_kvco(table, counted=True)
    code, _, clamp = trim.icp_for_kvco(counted)
    ordered = sorted(points)
    c_vtune = float(np.interp(vlock, ordered, [points[v]["c_vtune"] for v in ordered]))
    filter_values = dict(filter_job.result())
    filter_values["c3"] += c_vtune
    slope = float(np.interp(vlock, table.vtune[1:] - np.diff(table.vtune) / 2, np.diff(table.f) / np.diff(table.vtune)))
    nearest = min(points, key=lambda vtune: abs(vtune - vlock))
    return {"n": n, "band": band, "table": table, "vlock": vlock, "code": code,
            "clamp": clamp, "state": points[nearest]["state"], "kvco_counted": counted, "kvco_local": slope,
            "c_vtune": c_vtune, "filter": filter_values, "latency": points[LATENCY_VTUNE]["latency"], "buffer_delay": delay_job.result()}


def vtune_ripple(waveforms, first):
    """vtune's ripple at twice the tank's frequency and at the reference over the last half of the ten cycles,
    the larger of the runs (mV peak)."""
    found = [spur.tank_ripple(time_s, columns, first + WHOLE_CYCLES // 2 * transistor_loop.PERIOD, WHOLE_CYCLES // 2)
             for time_s, columns in waveforms]
    return {"vtune_ripple_2f0_mv": max(tank for tank, _ in found) * 1e3,
            "vtune_ripple_ref_mv": max(reference for _, reference in found) * 1e3}


def no_lock(time_s, columns, supply, reason):
    """Figures of a whole loop that did not make its ten cycles: count 0, no correction, power at its end."""
    print(f"# whole loop: {reason}")
    late = time_s >= time_s[-1] - transistor_loop.PERIOD
    power = -float(np.mean(columns["i(vsupply)"][late])) * supply * 1e3
    return {"whole_count_min": 0, "whole_count_max": 0, "whole_correction_ok": 0, "power_mw": power}


def first_pass(where, fitted):
    """The whole loop held at its start: the blocks at the operating point of the fit's run nearest lock, the
    pump at its own at the trimmed code, the filter at the lock voltage; the first two fb edges."""
    include = decode.write_include(where.folder, 0, 1)
    state = where.folder / "start_state.inc"
    pump_state = transistor_loop.pump_state(where, fitted["code"], fitted["vlock"])
    state.write_text(transistor_loop.start_state(fitted["state"].read_text(), pump_state))
    start = {"band": fitted["band"], "icp_code": fitted["code"], "vstart": fitted["vlock"], "state": state}
    stop = transistor_loop.FIRST_WINDOW + transistor_loop.PERIOD + 0.3e-9
    time_s, columns, _ = transistor_loop.run(where, "whole_first_edges", include, stop=stop, **start)
    return include, start, time_s, columns


def whole_loop(where, fitted, pool, static_error_job, passed):
    """From the first pass's two fb edges, the two runs repeat that start, let the filter go between them, and
    place the reference at the second edge less the static error, leading, then lagging, by LEAD."""
    include, start, time_s, columns = passed
    try:
        edges = transistor_loop.start_edges(time_s, columns, where.vdd)
    except (transistor_loop.LoopError, waves.WaveError) as error:
        return no_lock(time_s, columns, where.vdd, error)
    if edges is None:
        return no_lock(time_s, columns, where.vdd,
                       f"no two fb edges within {transistor_loop.FIRST_WINDOW * 1e9:g} ns of the start")
    clearing, first, dn_set = edges
    static_error = static_error_job.result()
    stop = first + (WHOLE_CYCLES + 0.5) * transistor_loop.PERIOD
    runs = {}
    for name, shift in (("lead", -LEAD), ("lag", LEAD)):
        # the source's 50 % point comes 25 ps into its edge, and the kit buffer's delay before the PFD
        source = first - static_error + shift - fitted["buffer_delay"] - 25e-12
        runs[name] = pool.submit(transistor_loop.run, where, f"whole_loop_{name}", include, stop=stop,
                                 release=clearing + transistor_loop.RELEASE * transistor_loop.PERIOD, first=source,
                                 count=WHOLE_CYCLES + 1, fix=clearing + transistor_loop.FIX if dn_set else 1.0,
                                 **start)
    judged, waveforms = {}, []
    for name, job in runs.items():
        time_s, columns, _ = job.result()
        waveforms.append((time_s, columns))
        if not transistor_loop.idle_before(time_s, columns, where.vdd,
                                            clearing + transistor_loop.RELEASE * transistor_loop.PERIOD):
            return no_lock(time_s, columns, where.vdd, f"reference {name}ing: the PFD is not at rest at the release")
        try:
            judged[name] = transistor_loop.judge(time_s, columns, where.vdd, first, WHOLE_CYCLES)
        except (transistor_loop.LoopError, waves.WaveError) as error:
            return no_lock(time_s, columns, where.vdd, f"reference {name}ing: {error}")
    figures = transistor_loop.merge(judged["lead"], judged["lag"], fitted["table"].sign)
    try:
        figures |= vtune_ripple(waveforms, first)
    except spur.SpurError as error:
        print(f"# vtune ripple: {error}")
    return figures | {"whole_first_edge_ns": first * 1e9, "whole_clearing_edge_ns": clearing * 1e9}


# BENCH

def main():
    where = nglib.setup()
    nglib.PRIORITY = nglib.PRIORITIES["loop"]
    clock = Timer()
    figures = {}
    with ThreadPoolExecutor(12) as pool:
        # FIT AT THE CORNER
        fitted = fit(where, pool)
        figures |= {"loop_band": fitted["band"], "loop_icp_code": fitted["code"], "loop_icp_clamp": fitted["clamp"],
                    "loop_vlock_v": fitted["vlock"], "loop_kvco_local_mhz_per_v": fitted["kvco_local"] / 1e6,
                    "loop_kvco_counted_mhz_per_v": fitted["kvco_counted"] / 1e6,
                    "loop_c_vtune_ff": fitted["c_vtune"] * 1e15, "loop_latency_ps": fitted["latency"] * 1e12,
                    "ref_buffer_delay_ps": fitted["buffer_delay"] * 1e12}
        fit_wall = clock()

        # WHOLE LOOP'S FIRST PASS: where it finds no operating point, the bench stops before the long runs
        whole_clock = Timer()
        passed = first_pass(where, fitted)

        # SETTLING RUN BESIDE THE PUMP'S TRANSFER AND THE WHOLE LOOP
        settle_clock = Timer()
        settling = pool.submit(settle.run, where, fitted["table"], fitted["n"], fitted["code"], fitted["c_vtune"],
                               fitted["latency"], fitted["vlock"] + START_OFF, PHASE_STEP, SETTLE_CYCLES)
        transfer = pool.submit(transfer_run, where, fitted["code"], fitted["vlock"])
        static_error = pool.submit(lambda: step.Transfer(*transfer.result()).zero())
        whole = whole_loop(where, fitted, pool, static_error, passed)
        whole_wall = whole_clock()
        trajectory, _ = settling.result()
        settle_wall = settle_clock()
        errors, charges = transfer.result()

    figures |= whole
    lock = settle.judge(trajectory)
    figures |= {"settle_locked": lock["locked"], "settle_us": lock["settle_us"],
                "static_error_ps": lock["final_error_ps"]}

    # MODEL FROM THE SAME START, ON THE SAME TABLE AND THE MEASURED TRANSFER
    curve = step.Transfer(errors, charges)
    icp = abs(charges[-2] - charges[-1]) / abs(errors[-2] - errors[-1])
    predicted = step.settle(fitted["table"], icp, fitted["n"], fitted["filter"], START_OFF, PHASE_STEP,
                            len(trajectory["error"]), extra_delay=fitted["latency"], transfer=curve)
    zero = int(np.argmin(np.abs(errors)))
    figures |= {"loop_icp_ua": icp * 1e6, "transfer_static_error_ps": curve.zero() * 1e12,
                "transfer_charge_zero_fc": charges[zero] * 1e15,
                "model_static_error_ps": float(np.mean(predicted["error"][-20:])) * 1e12,
                "step_mismatch_pct": step.mismatch_pct(predicted["error"], trajectory["error"], PHASE_STEP)}

    whole_ok = (figures["whole_count_min"] == figures["whole_count_max"] == fitted["n"]
                and figures["whole_correction_ok"] == 1)
    figures["locked"] = int(lock["locked"] == 1 and whole_ok)
    figures |= {"fit_wall_s": fit_wall, "settle_wall_s": settle_wall, "whole_wall_s": whole_wall,
                "loop_wall_s": clock()}
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    print(f"# oscillator table, band {fitted['band']}: "
          + " ".join(f"{v:.3f} V {f / 1e9:.5f} GHz," for v, f in fitted["table"].points()))
    print("# pump transfer: " + " ".join(f"{e * 1e12:g} ps {q * 1e15:.3f} fC," for e, q in zip(errors, charges)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
