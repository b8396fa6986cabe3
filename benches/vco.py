"""Oscillator benches: tuning curves, clk_out levels, start-up and supply pushing."""

import argparse
import time
from pathlib import Path

import numpy as np

from benches import nglib, waves
from benches.waves import crossings

VTUNE = tuple(round(0.30 + 0.05 * step, 3) for step in range(12))
CHORD = (0.35, 0.80)
BANDS = tuple(range(8))
VVAR = (0.0, 0.25, 0.45)
VTUNE_SOURCE_OHMS = 100.0
KICK = "pulse(0 2m 0 10p 10p 60p 1)"
SETTLE = 5.5e-9
WINDOW = 2.0e-9
STEP = 3e-12
CLOCK_HZ = 6.25e9
PUSH_DELTA = 0.02
PUSH_VTUNE = 0.575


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


def band_figures(bands):
    """Range, overlap, step, span and gain figures from the bands' tuning curves, in code order."""
    if len(bands) < 2:
        raise MeasureError("band figures need at least two bands")
    curves = [_curve(points) for points in bands]
    grid = curves[0][0]
    if any(vtune.shape != grid.shape or np.any(np.abs(vtune - grid) > 1e-9) for vtune, _ in curves):
        raise MeasureError("all bands must share one vtune grid")
    lows = np.array([freq.min() for _, freq in curves])
    highs = np.array([freq.max() for _, freq in curves])
    overlaps = [min(highs[k], highs[k + 1]) - max(lows[k], lows[k + 1]) for k in range(len(curves) - 1)]
    steps = [np.max(np.abs(curves[k][1] - curves[k + 1][1])) for k in range(len(curves) - 1)]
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


# CLOCK LEVELS AND START-UP

def clock_levels(time, value, supply, start):
    """Lowest high level and highest low level (% of supply) and mean duty (%) over whole cycles after start.

    An output that does not toggle gives its lowest value as the high level, its highest as the low level and
    its time above mid-supply as the duty, so that a stuck or half-swinging clock fails every limit it should.
    """
    if supply <= 0:
        raise MeasureError("supply must be positive")
    time, value = np.asarray(time, float), np.asarray(value, float)
    rises = crossings(time, value, supply / 2)
    falls = crossings(time, value, supply / 2, rising=False)
    rises = rises[rises >= start]
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise MeasureError("no samples after the start")
    if rises.size < 4:
        part = value[late]
        return 100 * part.min() / supply, 100 * part.max() / supply, 100 * float(np.mean(part > supply / 2))
    highs, lows, duties = [], [], []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("each cycle needs exactly one falling edge")
        cycle = (time >= first) & (time <= second)
        highs.append(value[cycle].max())
        lows.append(value[cycle].min())
        duties.append((fall[0] - first) / (second - first))
    return 100 * min(highs) / supply, 100 * max(lows) / supply, 100 * float(np.mean(duties))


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


# DECKS

# vco_buf drives the first 2/3 cell's clock pairs, modelled below, in place of the whole div_chain: with the
# chain one tuning point takes 14 s against 2.7 s (doc/notes-vco.md), and the loop bench runs the real chain.
STAND_IN_DIVIDER = True


def _div_chain_ready():
    return not STAND_IN_DIVIDER


def _bias_levels(where):
    """Varactor levels of circuits/bias.sp with its loads; a level more than 25 mV off the design fails."""
    deck = nglib.head("bias levels for the oscillator", where) + f"""
Vsupply vdd 0 {where.vdd}
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XM1 itail itail 0 0 sg13_lv_nmos w=5u l=1u ng=5
XM2 ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XM3 ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XM4 ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
.control
op
let level1 = v(vvar1)
let level2 = v(vvar2)
let level3 = v(vvar3)
print level1 level2 level3
.endc
.end
"""
    found = nglib.values(nglib.run(deck, "vco_bias_levels", where))
    if any(f"level{k}" not in found for k in (1, 2, 3)):
        raise MeasureError("no varactor levels in the bias block's log")
    levels = [found[f"level{k}"] for k in (1, 2, 3)]
    if any(abs(level - design) > 0.025 for level, design in zip(levels, VVAR)):
        raise MeasureError(f"bias gives varactor levels {levels}, designed {list(VVAR)}")
    return levels


def _sources():
    """The bias block feeds the oscillator's tail, the buffers and the varactor slices."""
    return """* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
"""


def _divider_load():
    if _div_chain_ready():
        return """* DIVIDER, N = 31
Xdiv op on vdd vdd vdd vdd fb ib_div vdd 0 div_chain
"""
    return """* DIVIDER INPUT STAND-IN: the clock pairs of the first 2/3 cell's two latches, 12 um a side each
XD1 dvdd_a op dtail_a 0 sg13_lv_nmos w=12u l=0.13u ng=6
XD2 dvdd_b on dtail_a 0 sg13_lv_nmos w=12u l=0.13u ng=6
XD3 dvdd_c op dtail_b 0 sg13_lv_nmos w=12u l=0.13u ng=6
XD4 dvdd_d on dtail_b 0 sg13_lv_nmos w=12u l=0.13u ng=6
XR1 vdd dvdd_a 0 rppd w=1u l=1.5u
XR2 vdd dvdd_b 0 rppd w=1u l=1.5u
XR3 vdd dvdd_c 0 rppd w=1u l=1.5u
XR4 vdd dvdd_d 0 rppd w=1u l=1.5u
XD5 dtail_a ib_div 0 0 sg13_lv_nmos w=30u l=0.26u ng=15
XD6 dtail_b ib_div 0 0 sg13_lv_nmos w=30u l=0.26u ng=15
XD7 ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
"""


def _oscillator(where, vdd=None):
    vdd = where.vdd if vdd is None else vdd
    return f"""{_sources()}
* SUPPLIES: one source a block, for its power
Vsupply vdd 0 {vdd}
Vcore vdd core_vdd 0
Vbuf vdd buf_vdd 0
Vout vdd out_vdd 0

* OSCILLATOR
X1 p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail core_vdd 0 vco_core
X2 p n core_vdd coil
X3 p n op on ib_buf buf_vdd 0 vco_buf
{_divider_load()}
* OUTPUT BUFFER, INTO 100 FF A SIDE
X4 op on clk_out clk_outb out_vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* TUNING VOLTAGE AND BAND
Vtune tune_source 0 dc {PUSH_VTUNE} ac 1
Rtune tune_source vtune {VTUNE_SOURCE_OHMS:g}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* KICK
Ikick p n {KICK}
"""


def _point_deck(title, where, code, vtune, name, vdd=None):
    """One tuning point in its own ngspice run: a later tran in the same session starts from a wrong state."""
    vdd = where.vdd if vdd is None else vdd
    bits = [vdd * ((code >> k) & 1) for k in range(3)]
    deck = _deck_head(title, where) + _oscillator(where, vdd) + f"""
.control
set wr_singlescale
save v(p) v(n) v(op) v(on) i(Vcore) i(Vbuf) i(Vout)
alter Vb0 dc = {bits[0]}
alter Vb1 dc = {bits[1]}
alter Vb2 dc = {bits[2]}
alter Vtune dc = {vtune}
tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE - 0.2e-9:g} {STEP:g}
wrdata {name}.txt v(p) v(n) v(op) v(on) i(Vcore) i(Vbuf) i(Vout)
.endc
.end
"""
    nglib.run(deck, name, where)
    return read_columns(where.folder / f"{name}.txt", 7)


def _deck_head(title, where):
    return nglib.head(title, where, stdcells=_div_chain_ready()) + ".options method=trap\n"


def varactor_capacitance(where):
    """Small-signal capacitance that vtune sees at mid-range, from an ac run at the operating point."""
    deck = _deck_head("vco varactor load on vtune", where) + _oscillator(where) + f"""
.control
alter Vtune dc = {PUSH_VTUNE}
op
ac lin 1 1meg 1meg
let c_vtune = abs(imag(i(Vtune)))/(2*pi*1e6)
print c_vtune
.endc
.end
"""
    found = nglib.values(nglib.run(deck, "vco_vtune_load", where))
    if "c_vtune" not in found:
        raise MeasureError("no varactor capacitance in the log")
    return found["c_vtune"]


def tuning(where):
    """Eight tuning curves, one ngspice run a point, with the buffers' outputs and the block currents."""
    bands, amplitudes, levels, powers = [], [], [], []
    for code in BANDS:
        points = []
        for vtune in VTUNE:
            name = f"vco_tune_{code}_{int(round(vtune * 1000))}"
            time, (p, n, op, on, core, buf, out) = _point_deck("vco tuning point", where, code, vtune, name)
            start = time[0] + 0.2e-9
            points.append((vtune, frequency(time, p - n, start)))
            late = time >= start
            amplitudes.append((p - n)[late].max() / 2 - (p - n)[late].min() / 2)
            levels.append(((op[late].max() - op[late].min()) / 2, (on[late].max() - on[late].min()) / 2,
                           np.mean(op[late] + on[late]) / 2, points[-1][1]))
            powers.append((core[late].mean(), buf[late].mean(), out[late].mean()))
        bands.append(points)
    return bands, np.array(amplitudes), np.array(levels), np.array(powers), varactor_capacitance(where)


def clock_out(where):
    """vco_buf and out_buf driven at 6.25 GHz like the tank: clk_out levels, duty and out_buf's supply delay.

    The delay is given only where clk_out toggles at all three supplies; its row is at typical, and where it
    is missing the levels' rows have already failed."""
    swing = 0.35
    runs = {}
    for label, shift in (("low", -PUSH_DELTA), ("mid", 0.0), ("high", PUSH_DELTA)):
        deck = _deck_head("vco clk_out levels", where) + f"""{_sources()}
Vsupply vdd 0 {where.vdd}
Vout_supply out_vdd 0 {where.vdd + shift}
Vbuf vdd buf_vdd 0
XMosc itail itail 0 0 sg13_lv_nmos w=5u l=1u ng=5

* TANK STAND-IN: the tank's swing through its 200 ohm per side
Vp drive_p 0 sin({where.vdd} {swing} {CLOCK_HZ:g} 0 0 0)
Vn drive_n 0 sin({where.vdd} {swing} {CLOCK_HZ:g} 0 0 180)
Rp drive_p p 200
Rn drive_n n 200
X3 p n op on ib_buf buf_vdd 0 vco_buf
X4 op on clk_out clk_outb out_vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f
{_divider_load()}
.control
set wr_singlescale
tran 2p 5n 0 2p
wrdata vco_clock_{label}.txt v(clk_out) v(clk_outb) v(op) v(on) i(Vout_supply)
.endc
.end
"""
        nglib.run(deck, f"vco_clock_{label}", where)
        runs[label] = read_columns(where.folder / f"vco_clock_{label}.txt", 5)
    time, (out, outb, op, on, current) = runs["mid"]
    start = 2.5e-9
    high_out, low_out, duty_out = clock_levels(time, out, where.vdd, start)
    high_outb, low_outb, duty_outb = clock_levels(time, outb, where.vdd, start)
    delays = {}
    for label, shift in (("low", -PUSH_DELTA), ("high", PUSH_DELTA)):
        time_s, (out_s, _, op_s, on_s, _) = runs[label]
        inputs = crossings(time_s, op_s - on_s)
        outputs = crossings(time_s, out_s, (where.vdd + shift) / 2)
        inputs = inputs[inputs >= start]
        pairs = [outputs[outputs > edge][0] - edge for edge in inputs[:-1] if np.any(outputs > edge)]
        delays[label] = float(np.mean(pairs)) if len(pairs) >= 5 else float("nan")
    late = time >= start
    return {
        "clk_out_high_min_pct": min(high_out, high_outb),
        "clk_out_low_max_pct": max(low_out, low_outb),
        "clk_out_duty_min_pct": min(duty_out, duty_outb),
        "clk_out_duty_max_pct": max(duty_out, duty_outb),
        "out_buf_power_mw": -float(np.mean(current[late])) * where.vdd * 1e3,
    } | ({"out_buf_delay_ps_per_mv": abs(delays["high"] - delays["low"]) / (2 * PUSH_DELTA * 1e3) * 1e12}
         if all(np.isfinite(delay) for delay in delays.values()) else {})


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


RIPPLE_WINDOW = 2e-9  # about 12 tank cycles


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


def start_up(where):
    """vdd and en ramp from zero into bias and the oscillator, from the operating point at vdd = 0."""
    ramp, stop = 50e-9, 2.0e-6
    levels = ("vmid", "vvar1", "vvar2", "vvar3")
    final = nglib.head("vco start-up, final bias levels", where) + _start_circuit(where.vdd) + f"""
.control
op
{chr(10).join(f"let final_{name} = v({name})" for name in levels)}
print {" ".join(f"final_{name}" for name in levels)}
.endc
.end
"""
    found = nglib.values(nglib.run(final, "vco_start_final", where))
    if any(f"final_{name}" not in found for name in levels):
        raise MeasureError("no final bias levels in the operating point log")
    deck = nglib.head("vco start-up", where) + ".options method=trap\n" + _start_circuit(f"pwl(0 0 {ramp:g} {where.vdd})") + f"""
.control
set wr_singlescale
tran 8p {stop:g} 0 8p
wrdata vco_start.txt v(vdd) v(p) v(n) {" ".join(f"v({name})" for name in levels)}
.endc
.end
"""
    nglib.run(deck, "vco_start", where)
    time, (supply, p, n, *traces) = read_columns(where.folder / "vco_start.txt", 3 + len(levels))
    started, seconds = start_time(time, supply, p - n, where.vdd)
    figures = {"vco_start_ok": float(started)}
    if started:
        figures["vco_start_ns"] = seconds * 1e9
    finals = [found[f"final_{name}"] for name in levels]
    # vtune sits on vmid in this deck, so the tank's ripple reaches the levels: they are judged as averages
    time, supply, *traces = moving_average(time, [supply, *traces], RIPPLE_WINDOW)
    figures["bias_level_end_error_mv"] = max(abs(trace[-1] - final) for trace, final in zip(traces, finals)) * 1e3
    # a level still off at the end has no settling time: its row then fails as not measured
    if figures["bias_level_end_error_mv"] <= 5:
        figures["bias_settle_ns"] = settle_time(time, supply, where.vdd, traces, finals) * 1e9
    return figures


def pushing(where):
    """df/dvdd at vtune mid-range in every band, everything on the supply moved by +-20 mV."""
    result = []
    for code in BANDS:
        freq = {}
        for sign in (-1, 1):
            name = f"vco_push_{code}_{'up' if sign > 0 else 'down'}"
            time, (p, n, *_) = _point_deck("vco supply pushing", where, code, PUSH_VTUNE, name,
                                           where.vdd + sign * PUSH_DELTA)
            freq[sign] = frequency(time, p - n, time[0] + 0.2e-9)
        result.append((freq[1] - freq[-1]) / (2 * PUSH_DELTA))
    return result


def tuning_curves(where):
    """The eight bands' (vtune, f_hz) points and the varactors' load on vtune, for the loop's fit."""
    _bias_levels(where)
    bands, _, _, _, c_vtune = tuning(where)
    return [[(vtune, f) for vtune, f in points] for points in bands], c_vtune


def measure(where):
    """Every oscillator figure at the corner of `where`; data holds the curves and levels the model needs."""
    started = time.time()
    levels = _bias_levels(where)
    bands, amplitudes, outputs, powers, c_vtune = tuning(where)
    figures = band_figures(bands)
    vdd = where.vdd
    top = outputs[:, 3] >= np.max(outputs[:, 3]) - 50e6
    figures.update({
        "vco_power_mw": float(np.mean(powers[:, 0])) * vdd * 1e3,
        "vco_buf_power_mw": float(np.mean(powers[:, 1])) * vdd * 1e3,
        "tank_amplitude_min_v": float(np.min(amplitudes)),
        "vco_buf_amplitude_min_v": float(np.min(outputs[top, :2])),
        "vco_buf_cm_drop_v": vdd - float(np.mean(outputs[:, 2])),
        "c_vtune_ff": c_vtune * 1e15,
    })
    figures.update(clock_out(where))
    shifts = pushing(where)
    figures["pushing_mhz_per_v"] = max(abs(shift) for shift in shifts) / 1e6
    figures["vco_bench_s"] = time.time() - started
    data = {
        "bands": [[(vtune, f) for vtune, f in points] for points in bands],
        "c_vtune_f": c_vtune,
        "vvar": list(levels),
        "kvco_sign": figures["kvco_sign"],
        "pushing_hz_per_v": shifts,
    }
    return figures, data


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
    arguments = parser.parse_args()
    where = nglib.setup(arguments.corner, nglib.ROOT / "build/dev/vco" / arguments.corner)
    figures, data = measure(where)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(data, arguments.plot, arguments.corner)


if __name__ == "__main__":
    main()
