"""Noise bench: oscillator ISF and bias-point noise, pump, filter, edge and output noise, then the jitter model."""

import argparse
import json
import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import nglib, pump, vco, waves
from model import noise, trim
from model.loop import FREF

N = 31
VMID = trim.VMID
BANDS = 8
PHASES = 16  # bias points a cycle, as in noise_osc.sp
FSTART, FSTOP = 1e3, 1e10
FLICKER_START, FLICKER_STOP = 1e4, 1e8  # the jitter row's band: the flicker generators are power laws
EDGE_FSTOP = 1e11

# TRANSIENTS
STEP = 1.6e-12  # 100 points a cycle
SCAN_STEP = 3e-12
SHORT_STOP = 6.5e-9
SHORT_RECORD = 4.5e-9
RECORD = 3.5e-9
FIRST_KICK = 5e-9
KICKS = 24
KICK_CYCLES = 8  # cycles between kicks; the AM-to-PM tail (about 3.3 cycles) is fitted, not waited out
KICK_CHARGE = 10e-15  # about 2 % of the tank's charge swing
KICK_CENTRE = 2.5e-12  # from the pulse's start to its middle
PUSH_CURRENT = 5e-6  # at the tail's 50 uA reference
TAU_CYCLES = np.linspace(0.5, 10, 39)
VVAR_STEP = 0.025

# EDGES
BAND_TOP = 100e6  # highest offset of the jitter row, and fref / 2

MeasureError = waves.WaveError


# MEASUREMENT

def rising_edges(time_s, difference, start=0.0):
    edges = waves.crossings(time_s, difference)
    return edges[edges >= start]


def mean_frequency(edges, cycles=8):
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising edges, need {cycles + 1} for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def kick_steps(reference, kicked, kick_times, period, exclude=1.5, taus=TAU_CYCLES):
    """Final timing step (s) that each kick leaves on the kicked run's edges against the reference run's.

    Each kick moves the edges by a prompt step g and a tail h (1 - exp(-t / tau)) from the amplitude's recovery;
    the steps g + h of all kicks and one common tau are fitted by least squares, the edges from 0.15 cycle
    before to `exclude` cycles after a kick left out. Returns (steps, tau in cycles, rms residual in s)."""
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    kick_times = np.asarray(kick_times, float)
    if reference.ndim != 1 or kicked.ndim != 1 or kick_times.ndim != 1 or kick_times.size == 0:
        raise MeasureError("kick steps need edge lists and kick times")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked)) and np.all(np.isfinite(kick_times))):
        raise MeasureError("kick steps: non-finite edge or kick time")
    if abs(reference.size - kicked.size) > 1 or not period > 0:
        raise MeasureError("kick steps: the runs' edge counts differ; a kick moved an edge by a cycle")
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    shift = kicked - reference
    if np.max(np.abs(shift)) > period / 4:
        raise MeasureError("kick steps: the kicked run's edges moved by more than a quarter cycle")
    if np.any(np.diff(kick_times) < 3 * period) or kick_times[0] < reference[0] + period:
        raise MeasureError("kick steps: kicks closer than three cycles or before the first edge")
    after = reference[:, None] - kick_times[None, :]
    # an edge a few ps ahead of a kick is interpolated across the kick's first samples
    settling = np.any((after > -0.15 * period) & (after < exclude * period), axis=1)
    started = after > 0
    if np.any(np.sum(started & ~settling[:, None], axis=0) < 3):
        raise MeasureError("kick steps: fewer than three settled edges after a kick")
    used = ~settling
    best = None
    for tau in taus:
        tail = np.where(started, 1 - np.exp(-np.clip(after, 0, None) / (tau * period)), 0.0)
        matrix = np.hstack([np.ones((count, 1)), started.astype(float), tail])[used]
        solution, *_ = np.linalg.lstsq(matrix, shift[used], rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ solution - shift[used]) ** 2)))
        if best is None or residual < best[2]:
            best = (solution, tau, residual)
    solution, tau, residual = best
    kicks = kick_times.size
    return solution[1:1 + kicks] + solution[1 + kicks:], float(tau), residual


def kick_phases(reference, kick_times, centre=KICK_CENTRE):
    """Phase in cycles (0 to 1) of each kick's middle after the last rising edge of the reference run."""
    reference = np.asarray(reference, float)
    phases = []
    for moment in np.asarray(kick_times, float) + centre:
        index = np.searchsorted(reference, moment) - 1
        if index < 0 or index + 1 >= reference.size:
            raise MeasureError("kick phases: a kick lies outside the reference run's edges")
        phases.append((moment - reference[index]) / (reference[index + 1] - reference[index]))
    return np.array(phases)


def edge_slew(time_s, trace, level, start=0.0):
    """Mean slope (V/s) of a trace at its rising crossings of level after start."""
    time_s, trace = np.asarray(time_s, float), np.asarray(trace, float)
    edges = waves.crossings(time_s, trace, level)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise MeasureError("no rising edge to take a slew from")
    slopes = np.gradient(trace, time_s)
    slew = np.interp(edges, time_s, slopes)
    if np.any(slew <= 0):
        raise MeasureError("an edge with no positive slope")
    return float(np.mean(slew))


def pulse_widths(time_s, trace, level, start=0.0):
    """Widths (s) of every whole pulse above level after start."""
    rises = waves.crossings(time_s, trace, level)
    falls = waves.crossings(time_s, trace, level, rising=False)
    rises = rises[rises >= start]
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise MeasureError("no whole pulse")
    return np.array(widths)


def edge_entry(frequency, output, inputs, slew_in, slew_out, band_top=BAND_TOP):
    """Timing noise of one edge from .noise at its threshold: densities (V^2/Hz) at the output and referred to
    the input. Up to band_top the input-referred density over the input slew is the edge's timing spectrum.
    Up to the cell's unity-gain frequency its noise acts as a shift of the threshold (input-referred, over the
    input slew), above it within the edge (at the output, over the output slew); both are wideband jitter
    that the edge rate folds white into its Nyquist band."""
    frequency, output, inputs = (np.asarray(x, float) for x in (frequency, output, inputs))
    if frequency.ndim != 1 or frequency.shape != output.shape or frequency.shape != inputs.shape:
        raise MeasureError("edge noise: frequency and densities of unequal shape")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(inputs))) or np.any(output < 0) or np.any(inputs <= 0):
        raise MeasureError("edge noise: garbled density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > 10e3 or frequency[-1] < 10 * band_top:
        raise MeasureError("edge noise: the sweep must rise from 10 kHz or below to ten times band_top")
    if not (slew_in > 0 and slew_out > 0):
        raise MeasureError("edge noise: slews must be above 0")
    above = np.flatnonzero((frequency >= band_top) & (output <= inputs))
    if above.size == 0:
        raise MeasureError("edge noise: the cell's gain stays above 1 over the whole sweep")
    unity = frequency[above[0]]
    middle = (frequency >= band_top) & (frequency <= unity)
    top = frequency >= unity
    white = np.trapezoid(inputs[middle], frequency[middle]) / slew_in ** 2 + \
        np.trapezoid(output[top], frequency[top]) / slew_out ** 2
    low = frequency <= 2 * band_top
    return {"frequency": frequency[low].tolist(), "psd": (inputs[low] / slew_in ** 2).tolist(),
            "white_s": float(math.sqrt(white))}


def _edge_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise MeasureError(f"no noise file {path}")
    lines = path.read_text().splitlines()
    header = 1 if lines and lines[0].split() and lines[0].split()[0].isalpha() else 0
    try:
        table = np.loadtxt(lines[header:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 10:
        raise MeasureError(f"{path}: expected frequency, output and input noise columns")
    return table[:, 0], table[:, 1] ** 2, table[:, 2] ** 2


def spectrum_blocks(table, blocks):
    """Frequency column and one density column a block from a wrdata file appended block after block."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] % blocks:
        raise MeasureError(f"noise table of shape {table.shape} is not {blocks} blocks of (frequency, density)")
    parts = table.reshape(blocks, -1, 2)
    if np.any(np.abs(parts[:, :, 0] / parts[0, :, 0] - 1) > 1e-9):
        raise MeasureError("noise blocks disagree on their frequencies")
    return parts[0, :, 0], parts[:, :, 1] ** 2


def raw_plots(path):
    """The plots of an ngspice ASCII raw file written block after block: (names, values of shape points x
    names) for each, names as ngspice gives them, repeats included."""
    if not path.is_file():
        raise MeasureError(f"no noise file {path}")
    plots, lines, index = [], path.read_text().splitlines(), 0
    try:
        while index < len(lines):
            if not lines[index].startswith("Title:"):
                index += 1
                continue
            header = {}
            while not lines[index].startswith("Variables:"):
                key, _, value = lines[index].partition(":")
                header[key.strip()] = value.strip()
                index += 1
            count, points = int(header["No. Variables"]), int(header["No. Points"])
            names = [lines[index + 1 + k].split()[1] for k in range(count)]
            index += count + 1
            if lines[index] != "Values:":
                raise ValueError(f"line {index + 1}: Values: expected")
            end = index + 1
            while end < len(lines) and not lines[end].startswith("Title:"):
                end += 1
            words = " ".join(lines[index + 1:end]).split()
            if len(words) != points * (count + 1):
                raise ValueError(f"plot {len(plots) + 1}: {len(words)} numbers for {points} points of {count}")
            table = np.array(words, dtype=float).reshape(points, count + 1)
            if np.any(table[:, 0] != np.arange(points)):
                raise ValueError(f"plot {len(plots) + 1}: point indices out of order")
            plots.append((names, table[:, 1:]))
            index = end
    except (KeyError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: unparsed raw file ({error})") from None
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def pair_devices(netlist):
    """Instance names of the core pair in vco_core's netlist, by side: the devices whose gate is one tank
    node and whose channel joins the other to the tail (Magic's netlist splits a device and may swap its
    drain and source)."""
    devices, inside = {"xm1": [], "xm2": []}, False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "vco_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] == "sg13_lv_nmos":
            drain, gate, source = words[1:4]
            for side, (own, other) in (("xm1", ("n", "p")), ("xm2", ("p", "n"))):
                if gate == own and {drain, source} == {other, "tail"}:
                    devices[side].append(words[0].lower())
    if not all(devices.values()):
        raise MeasureError(f"the pair's devices were not found in vco_core's netlist ({devices})")
    return devices


def pair_flicker(plots, devices, instance="x1"):
    """Each pair device's flicker density (A^2/Hz into the held tank) at each bias point, its fingers summed."""
    frequency, found = None, {side: [] for side in devices}
    for names, table in plots:
        lowered = [name.lower() for name in names]
        if lowered[0] != "frequency":
            raise MeasureError("a device-noise plot without its frequency")
        if frequency is None:
            frequency = table[:, 0]
        elif table.shape[0] != frequency.size or np.any(np.abs(table[:, 0] / frequency - 1) > 1e-9):
            raise MeasureError("device-noise plots disagree on their frequencies")
        for side, members in devices.items():
            prefixes = [f"onoise_n.{instance}.{member}." for member in members]
            columns = [k for k, name in enumerate(lowered)
                       if name.endswith("_flicker") and any(name.startswith(prefix) for prefix in prefixes)]
            if not columns:
                raise MeasureError(f"no flicker of the pair's {side} among the device-noise vectors")
            found[side].append((table[:, columns] ** 2).sum(axis=1).tolist())
    return {"frequency": frequency.tolist(), "devices": found}


def _spectrum(folder, name):
    path = folder / name
    if not path.is_file():
        raise MeasureError(f"no noise file {path}")
    table = np.loadtxt(path, ndmin=2)
    frequency, density = spectrum_blocks(table, 1)
    return {"frequency": frequency.tolist(), "psd": density[0].tolist()}


# DECKS

def _oscillator(where, band, vtune, **extra):
    bits = {f"b{k}": where.vdd * ((band >> k) & 1) for k in range(3)}
    return {"vdd": where.vdd, "vtune": vtune, **bits, "itail_extra": 0.0, "dvvar1": 0.0, "dvvar2": 0.0, "dvvar3": 0.0,
            "kick_charge": 0.0, "kick_start": 1.0,
            "kick_spacing": 1.0, "step": STEP, "stop": SHORT_STOP, "record": SHORT_RECORD} | extra


def _short(where, name, band, vtune, step=SCAN_STEP, **extra):
    run = nglib.simulate("isf_osc", name, where, _oscillator(where, band, vtune, step=step, **extra))
    time_s, (p, n, core, *_) = vco.read_columns(run.folder / "isf_osc.txt", 5)
    edges = rising_edges(time_s, p - n, SHORT_RECORD + 0.2e-9)
    return mean_frequency(edges), float(np.mean(core))


def band_scan(where, pool):
    """Each band at vmid; the band nearest N x fref is the one that the band search keeps."""
    jobs = [pool.submit(_short, where, f"noise_band{band}", band, VMID) for band in range(BANDS)]
    frequencies = [job.result()[0] for job in jobs]
    return nearest_band(frequencies, N * FREF), frequencies


def nearest_band(frequencies, target):
    """Code of the band whose frequency at vmid lies nearest the target."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("band frequencies: garbled or empty")
    return int(np.argmin(np.abs(frequencies - target)))


def operating_point(where, band, pool):
    """Chord and local gain in the band, and the trim code the controller would set, from the pump's table."""
    points = (trim.VLO, VMID - 0.025, VMID + 0.025, trim.VHI)
    jobs = [pool.submit(_short, where, f"noise_gain{k}", band, v) for k, v in enumerate(points)]
    table, *_ = pump.pump_dc(where)
    f = [job.result()[0] for job in jobs]
    local = (f[2] - f[1]) / (points[2] - points[1])
    chord = (f[3] - f[0]) / (points[3] - points[0])
    counted = (trim.count(f[3], trim.TRIM_WINDOW) - trim.count(f[0], trim.TRIM_WINDOW)) * trim.CAL_DIVIDE / \
        trim.TRIM_WINDOW / (points[3] - points[0])
    code, icp, clamp = trim.icp_for_kvco(counted, [value * 1e-6 for value in table])
    return {"kvco_local": local, "kvco_chord": chord, "code": code, "icp": icp, "clamp": clamp}


def pushing(where, band):
    """Frequency against the tail current, the tail's reference moved by +-PUSH_CURRENT."""
    runs = {sign: _short(where, f"noise_push_{'up' if sign > 0 else 'down'}", band, VMID, STEP,
                         itail_extra=sign * PUSH_CURRENT) for sign in (-1, 1)}
    (f_low, i_low), (f_high, i_high) = runs[-1], runs[1]
    if abs(i_high - i_low) < 1e-6:
        raise MeasureError("the tail current did not follow its reference")
    return (f_high - f_low) / (i_high - i_low), 0.5 * (f_low + f_high)


def vvar_gains(where, band, pool):
    """df/dvvar of each varactor level, each moved by +-VVAR_STEP alone."""
    jobs = {(level, sign): pool.submit(_short, where, f"noise_vvar{level}_{'up' if sign > 0 else 'down'}", band, VMID,
                                       **{f"dvvar{level}": sign * VVAR_STEP})
            for level in (1, 2, 3) for sign in (-1, 1)}
    return {f"vvar{level}": (jobs[level, 1].result()[0] - jobs[level, -1].result()[0]) / (2 * VVAR_STEP)
            for level in (1, 2, 3)}


def isf_runs(where, band, f0, pool):
    """Reference and kicked transients side by side: (their jobs, the kicks' spacing)."""
    period = 1 / f0
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    stop = FIRST_KICK + (KICKS - 1) * spacing + (KICK_CYCLES - 0.5) * period
    common = dict(kick_start=FIRST_KICK, kick_spacing=spacing, stop=stop, record=RECORD)
    jobs = {name: pool.submit(nglib.simulate, "isf_osc", f"noise_isf_{name}", where,
                              _oscillator(where, band, VMID, kick_charge=charge, **common))
            for name, charge in (("reference", 0.0), ("kicked", KICK_CHARGE))}
    return jobs, spacing


def isf(where, jobs, spacing):
    """The ISF from the steps that the kicks leave, with the reference run's frequency, power and slews."""
    runs = {name: job.result() for name, job in jobs.items()}
    time_s, (p, n, core, _, first) = vco.read_columns(runs["reference"].folder / "isf_osc.txt", 5)
    kicked_time, (kp, kn, *_) = vco.read_columns(runs["kicked"].folder / "isf_osc.txt", 5)
    reference = rising_edges(time_s, p - n, RECORD + 0.1e-9)
    kicked = rising_edges(kicked_time, kp - kn, RECORD + 0.1e-9)
    measured_f0 = mean_frequency(reference[reference < FIRST_KICK + spacing * KICKS])
    kick_times = FIRST_KICK + spacing * np.arange(KICKS)
    steps, tau, residual = kick_steps(reference, kicked, kick_times, 1 / measured_f0)
    phases = kick_phases(reference, kick_times)
    sensitivity = -2 * np.pi * measured_f0 * steps / KICK_CHARGE
    late = time_s >= RECORD + 0.5e-9
    return {
        "f0": measured_f0,
        "oscillator_power_w": float(np.mean(core[late])) * where.vdd,
        "tank_amplitude_v": float(np.ptp((p - n)[late]) / 2),
        "isf": {"phase": phases.tolist(), "sensitivity": sensitivity.tolist()},
        "isf_tau_cycles": tau,
        "isf_residual_s": residual,
        "first_slew_v_per_s": edge_slew(time_s, first, float(np.mean(first[late])), RECORD + 0.5e-9),
        "waveform": (time_s, p, n, reference),
    }


def tank_noise(where, band, waveform, f0):
    """Differential Norton current of the held tank at PHASES points of the last whole reference cycle."""
    time_s, p, n, edges = waveform
    start, period = edges[-2], edges[-1] - edges[-2]
    params = _oscillator(where, band, VMID)
    for k in range(PHASES):
        moment = start + k * period / PHASES
        params[f"vp{k}"] = float(np.interp(moment, time_s, p))
        params[f"vn{k}"] = float(np.interp(moment, time_s, n))
    with ThreadPoolExecutor(2) as pool:
        tank = pool.submit(nglib.simulate, "noise_osc", "noise_osc", where,
                           params | {"fstart": FSTART, "fstop": FSTOP})
        pair = pool.submit(nglib.simulate, "noise_pair", "noise_pair", where,
                           params | {"fstart": FLICKER_START, "fstop": FLICKER_STOP})
        run, pair_run = tank.result(), pair.result()
    table = np.loadtxt(run.folder / "noise_osc.txt", ndmin=2)
    frequency, density = spectrum_blocks(table, PHASES)
    white = [float(noise.Spectrum(frequency, row, f"phase {k}")(f0)) for k, row in enumerate(density)]
    plots = raw_plots(pair_run.folder / "noise_pair.raw")
    if len(plots) != PHASES:
        raise MeasureError(f"{len(plots)} device-noise plots for {PHASES} bias points")
    devices = pair_devices((pair_run.folder / "cells.spice").read_text())
    return {"phase": [k / PHASES for k in range(PHASES)], "psd": white, "pair_flicker": pair_flicker(plots, devices)}


def tail_noise(where, band):
    run = nglib.simulate("noise_tail", "noise_tail", where,
                         _oscillator(where, band, VMID) | {"fstart": FSTART, "fstop": 1e9})
    tail = _spectrum(run.folder, "noise_tail.txt")
    levels = {f"vvar{k}": _spectrum(run.folder, f"noise_vvar{k}.txt") for k in (1, 2, 3)}
    levels["vvar2-vvar3"] = _spectrum(run.folder, "noise_vvar23.txt")
    return tail, levels


def _code_bits(where, code):
    return {f"icp{k}": where.vdd * ((code >> k) & 1) for k in range(5)}


def pump_noise(where, code, vlock=VMID):
    run = nglib.simulate("noise_cp", "noise_cp", where, {"vdd": where.vdd, "vlock": vlock, "fstart": FSTART,
                                                          "fstop": FSTOP} | _code_bits(where, code))
    return _spectrum(run.folder, "noise_cp.txt")


def pump_duty(where, code, vlock=VMID):
    """Share of the reference period in which both pump switches conduct at zero phase error."""
    run = nglib.simulate("noise_pfd", "noise_pfd", where, {"vdd": where.vdd, "vlock": vlock} | _code_bits(where, code))
    time_s, columns = waves.read(run.folder / "noise_pfd.txt", ["v(up)", "v(dn)"])
    widths = [pulse_widths(time_s, columns[name], where.vdd / 2, 5.5e-9) for name in ("v(up)", "v(dn)")]
    width = float(np.mean(np.concatenate(widths)))
    return width / (1 / FREF), width


def filter_noise(where, vlock=VMID):
    run = nglib.simulate("noise_filter", "noise_filter", where, {"vlock": vlock, "fstart": FSTART, "fstop": FSTOP})
    r1 = _spectrum(run.folder, "noise_filter_r1.txt")
    r3 = _spectrum(run.folder, "noise_filter_r3.txt")
    return {"frequency": r1["frequency"], "r1": r1["psd"], "r3": r3["psd"]}


def edge_noise(where):
    """Timing noise of each counted reference-path edge, from .noise at its threshold and its slews."""
    run = nglib.simulate("noise_edges", "noise_edges", where, {"vdd": where.vdd, "fstart": FSTART, "fstop": EDGE_FSTOP})
    names = ["v(ref_in)", "v(ref)", "v(delay_in)", "v(delay1)", "v(delay2)", "v(convert_p)", "v(convert_n)",
             "v(convert)"]
    time_s, columns = waves.read(run.folder / "noise_edges.txt", names)
    level = where.vdd / 2
    slew = {name: edge_slew(time_s, columns[f"v({name})"], level) for name in
            ("ref_in", "ref", "delay_in", "delay1", "delay2", "convert")}
    # the deck's source drives half the differential input
    slew["convert_in"] = edge_slew(time_s, columns["v(convert_p)"] - columns["v(convert_n)"], 0.0) / 2
    slews = {"ref": (slew["ref_in"], slew["ref"]), "first": (slew["delay_in"], slew["delay1"]),
             "second": (slew["delay1"], slew["delay2"]), "convert": (slew["convert_in"], slew["convert"])}
    entries = {name: edge_entry(*_edge_file(run.folder, f"noise_edge_{name}.txt"), *slews[name]) for name in slews}
    return {"ref_buffer": entries["ref"], "fb_buffer": entries["ref"],
            "pfd_delay1_up": entries["first"], "pfd_delay2_up": entries["second"],
            "pfd_delay1_dn": entries["first"], "pfd_delay2_dn": entries["second"],
            "divider_converter": entries["convert"]}


def out_buf_noise(where, first_slew):
    """clk_out's timing noise: the noise at out_buf's first stage, at its trip point, over that node's slew."""
    run = nglib.simulate("noise_out_buf", "noise_out_buf", where,
                         {"vdd": where.vdd, "tank_dc": where.vdd, "fstart": FSTART, "fstop": EDGE_FSTOP})
    frequency, output, _ = _edge_file(run.folder, "noise_edge_out.txt")
    return edge_entry(frequency, output, output, first_slew, first_slew)


# BENCH

def measure(where, band=None, code=None):
    """Device noise at the corner: the data that model.noise.jitter takes, and the operating point it came from."""
    started = time.monotonic()
    data = {}
    with ThreadPoolExecutor(16) as pool:
        if band is None:
            band, data["band_f_vmid"] = band_scan(where, pool)

        # the pushing runs come first and the ISF pair next: the kicks' spacing waits for their frequency,
        # and the pair is the longest part
        push_job = pool.submit(pushing, where, band)
        tail_job = pool.submit(tail_noise, where, band)
        side = {"filter": pool.submit(filter_noise, where)}
        data["tail_pushing_hz_per_a"], f_estimate = push_job.result()
        isf_jobs, spacing = isf_runs(where, band, f_estimate, pool)
        side["edges"] = pool.submit(edge_noise, where)
        gain_job = pool.submit(vvar_gains, where, band, pool)
        point = operating_point(where, band, pool) if code is None else {"code": code}
        pump_jobs = {"noise": pool.submit(pump_noise, where, point["code"]),
                     "duty": pool.submit(pump_duty, where, point["code"])}
        oscillator = isf(where, isf_jobs, spacing)
        out_job = pool.submit(out_buf_noise, where, oscillator["first_slew_v_per_s"])
        data["tank_noise"] = tank_noise(where, band, oscillator.pop("waveform"), oscillator["f0"])
        data["tail_noise"], data["vvar_noise"] = tail_job.result()
        data["pump_noise"] = pump_jobs["noise"].result()
        data["pump_duty"], data["pump_on_s"] = pump_jobs["duty"].result()
        data["filter_noise"] = side["filter"].result()
        data["edge_noise"] = side["edges"].result()
        data["vvar_gain_hz_per_v"] = gain_job.result()
        data["out_buf_noise"] = out_job.result()
    data |= oscillator
    data["band"] = band
    data["operating_point"] = point
    data["noise_measure_s"] = time.monotonic() - started
    return data


def main():
    parser = argparse.ArgumentParser(description="noise bench and jitter model at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="band code (default: the band nearest N x fref at vmid)")
    parser.add_argument("--power-mw", type=float, default=17.27,
                        help="whole loop's power for the jitter FoM (default: the loop bench at tt, commit 92ab2c2)")
    parser.add_argument("--ratio", type=float, default=1.0, help="PFD and pump transfer over Icp")
    parser.add_argument("--plot", help="write L(f) by source to this PNG")
    arguments = parser.parse_args()
    started = time.monotonic()
    where = nglib.setup(arguments.corner, nglib.ROOT / "build/dev/noise" / arguments.corner)
    measured = measure(where, arguments.band)
    point = measured["operating_point"]
    filter_values = pump.filter_values(where)
    filter_values["c3"] += vco.varactor_capacitance(where)[0]
    parameters = {"icp": point["icp"], "kvco": point["kvco_local"], "n": N, "filter": filter_values,
                  "ratio": arguments.ratio, "power_w": arguments.power_mw * 1e-3}
    figures = noise.jitter(measured, parameters)
    figures |= {"noise_band": measured["band"], "noise_icp_code": point["code"], "noise_icp_ua": point["icp"] * 1e6,
                "noise_kvco_local_mhz_per_v": point["kvco_local"] / 1e6, "vco_f0_ghz": measured["f0"] / 1e9,
                "vco_power_mw": measured["oscillator_power_w"] * 1e3, "pump_duty_pct": 100 * measured["pump_duty"],
                "isf_tau_cycles": measured["isf_tau_cycles"], "isf_residual_fs": measured["isf_residual_s"] * 1e15,
                "noise_wall_s": time.monotonic() - started}
    (where.folder / "noise_measured.json").write_text(json.dumps({"measured": measured, "parameters": parameters}))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    if arguments.ratio == 1.0:
        print("# transfer ratio: Icp x 1, the PFD and pump's measured transfer not yet given")
    print(f"# power for jitter_fom_db: {arguments.power_mw} mW (parameter)")
    if arguments.plot:
        from benches import plot_noise
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=nglib.ROOT, capture_output=True,
                                text=True).stdout.strip() or "no commit"
        title = (f"L(f) by source at the output, model from .noise and the ISF (an estimate), "
                 f"jitter {figures['jitter_rms_ps']:.2f} ps rms\nbenches/plot_noise.py on the data of python3 -m "
                 f"benches.noise --corner {arguments.corner}, commit {commit}, {time.strftime('%Y-%m-%d')}")
        plot_noise.plot(measured, parameters, arguments.plot, title)


if __name__ == "__main__":
    main()
