"""The loop's settling run: transistor pfd, cp, loop_filter, bias and lock_det around a behavioural oscillator and divider."""

import numpy as np

from benches import nglib, waves

FREF = 200e6
PERIOD = 1 / FREF
START = 1e-9  # first reference edge
EDGE = 40e-12  # 10-90 % of the behavioural clocks, before their kit buffers
GAIN = 2.2 / (2 * np.pi * FREF * EDGE)
STEP = 15e-12  # largest time step: within 1.6 ps of a 10 ps run over the whole trajectory at tt, 25 ps moves it 7.8
TABLE_POINTS = 7  # the deck's pwl() reads exactly this many


class LoopError(RuntimeError):
    pass


def bits(name, code, width):
    """Parameters name_0 .. name_(width-1), each 0 or 1, for the decks' control sources."""
    return {f"{name}_{bit}": (code >> bit) & 1 for bit in range(width)}


def params(table, n, icp_code, c_vtune, latency, vstart, dphi, cycles):
    """The settling deck's parameters. The reference's first edge comes at START and fb's dphi later at the
    PFD's inputs; the filter starts at rest at vstart."""
    points = table.points()
    if len(points) != TABLE_POINTS:
        raise LoopError(f"the oscillator table has {len(points)} points, the settling deck reads {TABLE_POINTS}")
    if not latency > 0:
        raise LoopError(f"divider latency {latency!r} s: must be above 0")
    # phase0 puts fb's crossing, before the latency, at START + dphi - latency at the starting frequency
    crossing = START + dphi - latency
    phase0 = -float(table(vstart)) / n * crossing
    found = {f"tv{index}": f"{v:.6f}" for index, (v, _) in enumerate(points)}
    found |= {f"tf{index}": f"{f:.9g}" for index, (_, f) in enumerate(points)}
    found |= bits("icp", icp_code, 5)
    found |= {"n": n, "fref": f"{FREF:g}", "gain": f"{GAIN:.6g}", "phase0": f"{phase0:.12g}", "start": f"{START:g}",
              "cvtune": f"{c_vtune:.6g}", "latency": f"{latency:.6g}", "vstart": f"{vstart:.6f}",
              "stop": f"{START + (cycles + 0.5) * PERIOD:.6g}", "step": f"{STEP:g}"}
    return found


def run(where, table, n, icp_code, c_vtune, latency, vstart, dphi, cycles, name="settle"):
    found = nglib.simulate("settle_run", name, where,
                           params=params(table, n, icp_code, c_vtune, latency, vstart, dphi, cycles))
    time, columns = waves.read(found.folder / "settle.txt", ["v(ref)", "v(fb)", "v(vtune)", "v(pherr)"])
    return errors(time, columns, where.vdd), found


def errors(time, columns, supply):
    """Phase error at each reference edge (fb minus ref), with vtune and pherr read just before the edge."""
    reference = waves.crossings(time, columns["v(ref)"], supply / 2)
    feedback = waves.crossings(time, columns["v(fb)"], supply / 2)
    pairs = waves.phase_errors(reference, feedback, PERIOD)
    before = np.searchsorted(time, pairs[:, 0]) - 1
    if np.any(before < 0):
        raise LoopError("a reference edge before the first sample")
    return {"t_ref": pairs[:, 0], "error": pairs[:, 1], "vtune": columns["v(vtune)"][before],
            "pherr": columns["v(pherr)"][before] > supply / 2}


def judge(trajectory, hold=50, settled=10e-12, threshold=60e-12):
    """Locked when, over the last `hold` cycles, pherr stayed low, the error stayed within `settled` of its final
    value, and that value lies inside the lock detector's threshold. Settling time: last cycle outside `settled`."""
    error = np.asarray(trajectory["error"], float)
    if error.size < 2 * hold:
        raise LoopError(f"{error.size} cycles, {2 * hold} needed to judge lock")
    final = float(np.median(error[-hold // 2:]))
    outside = np.nonzero(np.abs(error - final) > settled)[0]
    last_out = int(outside[-1]) if outside.size else -1
    held = not np.any(trajectory["pherr"][-hold:]) and last_out < error.size - hold and abs(final) < threshold
    # a run still outside at its last cycle counts as settling over the whole run
    settle_time = float(trajectory["t_ref"][min(last_out + 1, error.size - 1)] - trajectory["t_ref"][0])
    return {"locked": int(held), "settle_us": settle_time * 1e6, "final_error_ps": final * 1e12}
