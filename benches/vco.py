"""Oscillator bench: tuning curves of every band, vco_buf levels, power, varactor load and supply pushing."""

import argparse
import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from benches import nglib, waves
from benches.waves import crossings

VTUNE = tuple(round(0.30 + 0.05 * step, 3) for step in range(12))
# The middle bands' curves are smooth between the points that the model and the figures read: the window's
# ends, the chord's ends, the trim's levels and the two around vmid. The end bands set the range rows and keep
# every point.
VTUNE_MIDDLE = (0.30, 0.35, 0.45, 0.55, 0.60, 0.70, 0.80, 0.85)
END_BANDS = (0, 7)
CHORD = (0.35, 0.80)
BANDS = tuple(range(8))
VMID = 0.575
PUSH_DELTA = 0.02  # as in benches/decks/vco_push.sp


MeasureError = waves.WaveError


# WAVEFORMS

def read_columns(path, count):
    """Columns of a wrdata file written with wr_singlescale: time first, then count vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != count + 1:
        raise MeasureError(f"{path}: {table.shape} values, expected {count + 1} columns")
    return table[:, 0], [table[:, index + 1] for index in range(count)]


def frequency(time, value, start, cycles=10, spread=0.05):
    """Mean frequency from rising zero crossings after start, over at least the given number of cycles."""
    edges = crossings(time, value)
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings after {start:.3g} s, need {cycles + 1}")
    periods = np.diff(edges)
    if periods.max() - periods.min() > spread * periods.mean():
        raise MeasureError("periods differ by more than the allowed spread: not a settled oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


# TUNING CURVES

def _curve(points):
    vtune, freq = (np.asarray(column, float) for column in zip(*points)) if len(points) else (np.array([]),) * 2
    if vtune.size < 5 or not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning curve needs at least 5 finite points")
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("tuning points must rise in vtune")
    if vtune[0] > CHORD[0] + 1e-9 or vtune[-1] < CHORD[1] - 1e-9:
        raise MeasureError("tuning points do not cover the chord's ends")
    return vtune, freq


def slopes(points, chord=CHORD):
    """Chord slope over the chord's ends, and central-difference local slopes at the points inside them."""
    vtune, freq = _curve(points)
    low, high = np.interp(chord, vtune, freq)
    chord_slope = (high - low) / (chord[1] - chord[0])
    inside = [index for index in range(1, vtune.size - 1) if chord[0] - 1e-9 <= vtune[index] <= chord[1] + 1e-9]
    if not inside:
        raise MeasureError("no tuning point inside the chord")
    local = np.array([(freq[index + 1] - freq[index - 1]) / (vtune[index + 1] - vtune[index - 1]) for index in inside])
    return chord_slope, vtune[inside], local


def band_step(one, other):
    """Largest frequency difference of two bands at the vtune points that both hold."""
    (vtune_a, freq_a), (vtune_b, freq_b) = one, other
    shared = [(index, int(np.argmin(np.abs(vtune_b - level)))) for index, level in enumerate(vtune_a)
              if np.min(np.abs(vtune_b - level)) < 1e-9]
    if len(shared) < 5:
        raise MeasureError("adjacent bands share fewer than 5 vtune points")
    return max(abs(freq_a[a] - freq_b[b]) for a, b in shared)


def band_figures(bands):
    """Range, overlap, step, span and gain figures from the bands' tuning curves, in code order."""
    if len(bands) < 2:
        raise MeasureError("band figures need at least two bands")
    curves = [_curve(points) for points in bands]
    ends = [(vtune[0], vtune[-1]) for vtune, _ in curves]
    if any(abs(low - ends[0][0]) > 1e-9 or abs(high - ends[0][1]) > 1e-9 for low, high in ends):
        raise MeasureError("all bands must span one vtune window")
    lows = np.array([freq.min() for _, freq in curves])
    highs = np.array([freq.max() for _, freq in curves])
    overlaps = [min(highs[k], highs[k + 1]) - max(lows[k], lows[k + 1]) for k in range(len(curves) - 1)]
    steps = [band_step(curves[k], curves[k + 1]) for k in range(len(curves) - 1)]
    chords, locals_, deviations = [], [], []
    for points in bands:
        chord_slope, _, local = slopes(points)
        chords.append(chord_slope)
        locals_.append(np.min(np.abs(local)))
        deviations.append(np.max(np.abs(local / chord_slope - 1)))
    signs = set(np.sign(chords))
    if len(signs) != 1 or 0 in signs:
        raise MeasureError(f"bands disagree on the sign of the gain: {chords}")
    return {
        "f_low_ghz": lows.min() / 1e9,
        "f_high_ghz": highs.max() / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "band_step_max_mhz": max(steps) / 1e6,
        "band_span_min_mhz": np.min(highs - lows) / 1e6,
        "kvco_local_min_mhz_per_v": min(locals_) / 1e6,
        "kvco_chord_dev_max_pct": 100 * max(deviations),
        "kvco_sign": float(signs.pop()),
    }


# START-UP

def envelope(time, value, width):
    """Peak-to-peak half-amplitude of value in consecutive windows of the given width: (centres, amplitudes)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or width <= 0:
        raise MeasureError("envelope needs matching arrays and a positive width")
    edges = np.arange(time[0], time[-1], width)
    centres, amplitudes = [], []
    for left in edges[:-1]:
        part = value[(time >= left) & (time < left + width)]
        if part.size >= 2:
            centres.append(left + width / 2)
            amplitudes.append((part.max() - part.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def start_time(time, supply, tank, level, settle=50e-9, tolerance=0.03, minimum=0.1):
    """(started, seconds from the supply at 95 % of level to the tank amplitude at 90 % of its final value)."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    above = np.nonzero(supply >= 0.95 * level)[0]
    if above.size == 0:
        raise MeasureError("the supply never reaches 95 % of its level")
    supply_time = time[above[0]]
    centres, amplitudes = envelope(time, tank, 1e-9)
    tail = amplitudes[centres >= centres[-1] - settle]
    if tail.size < 3:
        raise MeasureError("the run is too short to judge settling")
    final = float(np.mean(tail))
    settled = final >= minimum and np.all(np.abs(tail / final - 1) <= tolerance)
    if not settled:
        return False, float("nan")
    reached = np.nonzero(amplitudes >= 0.9 * final)[0]
    return True, float(centres[reached[0]] - supply_time)


# START-UP LEVELS

def settle_time(time, supply, level, traces, finals, tolerance=5e-3):
    """Seconds from the supply reaching its final level to the last trace staying within tolerance of its final value."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    traces = [np.asarray(trace, float) for trace in traces]
    if time.ndim != 1 or time.size < 2 or supply.shape != time.shape or not traces or len(traces) != len(finals):
        raise MeasureError("settle_time needs matching time, supply, traces and final values")
    if any(trace.shape != time.shape for trace in traces) or not np.all(np.isfinite(finals)):
        raise MeasureError("settle_time: garbled trace or final value")
    full = np.nonzero(supply >= level * (1 - 1e-3))[0]
    if full.size == 0:
        raise MeasureError("the supply never reaches its final level")
    begin = full[0]
    last_out = begin - 1
    for trace, final in zip(traces, finals):
        outside = np.nonzero(np.abs(trace[begin:] - final) > tolerance)[0]
        if outside.size:
            last_out = max(last_out, begin + outside[-1])
    if last_out == time.size - 1:
        raise MeasureError("a bias level has not settled by the end of the run")
    return float(time[last_out + 1] - time[begin])


def moving_average(time, traces, width, step=None):
    """Traces resampled on an even grid and averaged over a sliding window of the given width, which ends at
    each returned time (the first returned time is one width after the start)."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0) or not width > 0:
        raise MeasureError("moving_average needs rising times and a positive width")
    step = max(float(np.min(np.diff(time))) if step is None else step, width / 1000)
    grid = np.arange(time[0], time[-1] + step / 2, step)
    count = int(round(width / step))
    if count < 1 or grid.size <= count:
        raise MeasureError("the run is shorter than the averaging window")
    out = [grid[count:]]
    for trace in traces:
        trace = np.asarray(trace, float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise MeasureError("moving_average: garbled trace")
        total = np.concatenate(([0.0], np.cumsum(np.interp(grid, time, trace))))
        out.append((total[count + 1:] - total[1:-count]) / count)
    return out


def _start_circuit(supply):
    return f"""Vsupply vdd 0 {supply}
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
X1 p n vmid vdd vdd 0 vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
X3 p n op on ib_buf vdd 0 vco_buf
"""


# TUNING AND PUSHING RUNS

def _bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(3)}


def analysis_seconds(text):
    """ngspice's own time of a session, from the 'rusage' line at the end of the deck (elapsed, so it counts
    loading the models and waiting for a core, not the wait for a slot in nglib's pool)."""
    found = re.findall(rf"Total elapsed time \(seconds\) = ({nglib.NUMBER})", text)
    if not found:
        raise MeasureError("no elapsed time in the log")
    return float(found[-1])


def half_swing(value):
    return (float(np.max(value)) - float(np.min(value))) / 2


def levels(code, full=False):
    """The band's vtune points: every point for the end bands, or for every band where full is set."""
    return VTUNE if full or code in END_BANDS else VTUNE_MIDDLE


def tuning_run(where, code, full=False):
    """One band, one transient a vtune point in one ngspice session, each read 3.5-4.7 ns after its kick."""
    points = levels(code, full)
    run = nglib.simulate("vco_tune", f"vco_tune_{code}", where, params=_bits(code) | {"middle": int(points == VTUNE_MIDDLE)})
    return [tuning_point(run.folder / f"tune_{level:g}", level) for level in points], analysis_seconds(run.text)


def tuning_point(path, level):
    """Frequency, differential tank amplitude, amplitude a side, vco_buf's two amplitudes and common mode, and
    the core and vco_buf currents of one point's waveform file."""
    time, (p, n, op, on, core, buf, vtune) = read_columns(path, 7)
    # vtune carries the tank's ripple through the varactor gates: its mean is the level
    if abs(np.mean(vtune) - level) > 2e-3:
        raise MeasureError(f"{path}: vtune is not at {level} V")
    return {
        "vtune": level,
        "f": frequency(time, p - n, time[0], cycles=5),
        "amplitude": half_swing(p - n),
        "side": (half_swing(p) + half_swing(n)) / 2,
        "buf": (half_swing(op), half_swing(on)),
        "buf_cm": float(np.mean(op + on)) / 2,
        "core_a": float(np.mean(core)),
        "buf_a": float(np.mean(buf)),
    }


def pushing_run(where, code):
    """One band at vtune VMID with every supply moved by -PUSH_DELTA, then +PUSH_DELTA, each from its own
    operating point: the two frequencies."""
    run = nglib.simulate("vco_push", f"vco_push_{code}", where, params=_bits(code))
    found = []
    for name in ("push_down", "push_up"):
        time, (p, n) = read_columns(run.folder / name, 2)
        found.append(frequency(time, p - n, time[0], cycles=5))
    return found, analysis_seconds(run.text)


def varactor_capacitance(where):
    """Small-signal capacitance that vtune sees at VMID, from an ac run at the operating point."""
    run = nglib.simulate("vco_vtune_load", "vco_vtune_load", where)
    if "c_vtune" not in run.found:
        raise MeasureError("no varactor capacitance in the log")
    return run.found["c_vtune"], analysis_seconds(run.text)


# FIGURES

def vmid_slopes(bands, vmid=VMID):
    """Local slope at vmid (the two grid points around it) and its ratio to the chord, each band in code order."""
    found = []
    for points in bands:
        vtune, freq = _curve(points)
        upper = int(np.searchsorted(vtune, vmid + 1e-9))
        if upper == 0 or upper == vtune.size:
            raise MeasureError(f"vmid {vmid} V is outside the tuning points")
        local = (freq[upper] - freq[upper - 1]) / (vtune[upper] - vtune[upper - 1])
        chord, _, _ = slopes(points)
        found.append((local, local / chord))
    return found


def amplitudes_at(bands_side, vmid=VMID):
    """Amplitude at vmid of each band, interpolated between its grid points, and the band code of the smallest."""
    found = []
    for points in bands_side:
        vtune, value = (np.asarray(column, float) for column in zip(*points))
        if not vtune[0] <= vmid <= vtune[-1] or np.any(np.diff(vtune) <= 0) or not np.all(np.isfinite(value)):
            raise MeasureError("amplitudes need rising vtune points around vmid")
        found.append(float(np.interp(vmid, vtune, value)))
    return found, int(np.argmin(found))


def pushing_figure(down, up, delta=PUSH_DELTA):
    """Static pushing of each band in Hz/V from its frequency at the supply moved by -delta and +delta."""
    down, up = np.asarray(down, float), np.asarray(up, float)
    if down.shape != up.shape or down.size == 0 or not (np.all(np.isfinite(down)) and np.all(np.isfinite(up))):
        raise MeasureError("pushing needs one finite frequency per band at each supply")
    return [float(shift) for shift in (up - down) / (2 * delta)]


def tuning(where, full=False):
    """Every band's tuning run, the pushing runs and the varactor load, side by side in nglib's pool."""
    with ThreadPoolExecutor(2 * len(BANDS) + 1) as pool:
        bands = [pool.submit(tuning_run, where, code, full) for code in BANDS]
        push = [pool.submit(pushing_run, where, code) for code in BANDS]
        load = pool.submit(varactor_capacitance, where)
        jobs = [*bands, *push, load]
        seconds = sum(job.result()[1] for job in jobs)
        return [job.result()[0] for job in bands], [job.result()[0] for job in push], load.result()[0], seconds


def tuning_curves(where, full=False):
    """The eight bands' (vtune, f_hz) points and the varactors' load on vtune, for the loop's fit."""
    with ThreadPoolExecutor(len(BANDS) + 1) as pool:
        bands = [pool.submit(tuning_run, where, code, full) for code in BANDS]
        load = pool.submit(varactor_capacitance, where)
        return [[(point["vtune"], point["f"]) for point in job.result()[0]] for job in bands], load.result()[0]


def measure(where, full=False):
    """Every oscillator figure at the corner of `where`; data holds the curves and levels the model and the
    divider and out_buf benches need. full puts every vtune point on every band (the band tables)."""
    started = time.monotonic()
    runs, push, c_vtune, seconds = tuning(where, full)
    figures, data = oscillator_figures(runs, push, c_vtune, where.vdd)
    figures["vco_ngspice_s"] = seconds
    figures["vco_wall_s"] = time.monotonic() - started
    return figures, data


def oscillator_figures(runs, push, c_vtune, vdd):
    """The bench's figures and data from the tuning points, the pushing frequencies and the varactor load."""
    bands = [[(point["vtune"], point["f"]) for point in points] for points in runs]
    figures = band_figures(bands)
    everything = [point for points in runs for point in points]
    freq = np.array([point["f"] for point in everything])
    top = freq >= freq.max() - 50e6
    figures.update({
        "vco_power_mw": float(np.mean([point["core_a"] for point in everything])) * vdd * 1e3,
        "vco_buf_power_mw": float(np.mean([point["buf_a"] for point in everything])) * vdd * 1e3,
        "tank_amplitude_min_v": min(point["amplitude"] for point in everything),
        "vco_buf_amplitude_min_v": min(min(point["buf"]) for point, high in zip(everything, top) if high),
        "vco_buf_cm_drop_v": vdd - float(np.mean([point["buf_cm"] for point in everything])),
        "c_vtune_ff": c_vtune * 1e15,
    })
    side, weakest = amplitudes_at([[(point["vtune"], point["side"]) for point in points] for points in runs])
    figures["tank_side_vmid_min_v"] = min(side)
    figures["weakest_band"] = weakest
    for code, (local, ratio) in enumerate(vmid_slopes(bands)):
        figures[f"kvco_vmid_b{code}_mhz_per_v"] = local / 1e6
        figures[f"kvco_vmid_chord_ratio_b{code}"] = ratio
    shifts = pushing_figure([down for down, _ in push], [up for _, up in push])
    figures["pushing_mhz_per_v"] = max(abs(shift) for shift in shifts) / 1e6
    data = {
        "bands": bands,
        "low_end": [{"vtune": points[0]["vtune"], "amplitude_v": points[0]["amplitude"], "frequency_hz": points[0]["f"]}
                    for points in runs],
        "c_vtune_f": c_vtune,
        "kvco_sign": figures["kvco_sign"],
        "pushing_hz_per_v": shifts,
        "amplitude_v": side,
        "weakest_band": weakest,
    }
    return figures, data


# BAND TABLES

def band_table(bands, corner, root=nglib.ROOT):
    """The controller testbench's band table: each band's frequency at every vtune point, with its generator."""
    grid = [vtune for vtune, _ in bands[0]]
    if any([vtune for vtune, _ in points] != grid for points in bands) or len(bands) != len(BANDS):
        raise MeasureError("a band table needs every band on one vtune grid")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise MeasureError("no commit to name the run by")
    return {
        "generator": f"python3 -m benches.vco --corner {corner} --cases",
        "run": f"{commit.stdout.strip()} {date.today().isoformat()}",
        "corner": corner,
        "vtune_v": grid,
        "bands_hz": [[int(round(f)) for _, f in points] for points in bands],
    }


def table_text(table):
    """JSON with one line a band, so that a change of the table reads as a change of its bands."""
    lines = [f' "{key}": {json.dumps(table[key])},' for key in ("generator", "run", "corner", "vtune_v")]
    rows = ",\n".join(f"  {json.dumps(row)}" for row in table["bands_hz"])
    return "{\n" + "\n".join(lines) + '\n "bands_hz": [\n' + rows + "\n ]\n}\n"


def plot(data, path, corner):
    """Tuning curves of all bands, as a small PNG for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for code, points in enumerate(data["bands"]):
        vtune, freq = zip(*points)
        axes.plot(vtune, np.array(freq) / 1e9, marker=".", label=f"band {code}")
    axes.axhspan(5.95, 6.25, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco_core tuning curves, schematic, {corner}")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--cases", action="store_true", help="write tests/cases/bands_CORNER.json")
    parser.add_argument("--extracted", action="store_true",
                        help="bench the drawn core's merged extraction (make layout), not its schematic")
    arguments = parser.parse_args()
    where = nglib.setup(arguments.corner, nglib.ROOT / "build/dev/vco" / arguments.corner)
    if arguments.extracted:
        nglib.use_extracted(where)
    figures, data = measure(where, full=arguments.cases)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(data, arguments.plot, arguments.corner)
    if arguments.cases:
        path = nglib.ROOT / "tests/cases" / f"bands_{arguments.corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(table_text(band_table(data["bands"], arguments.corner)))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
