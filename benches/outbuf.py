"""Output buffer bench: clk_out levels, duty, supply delay and power, driven by vco_buf from the tank."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import nglib, waves
from benches.waves import crossings

BANDS = tuple(range(8))
TANK_VTUNE = 0.30
CLOCK_HZ = 6.25e9
SHIFT = 0.02
START = {"outbuf_tank": 5.0e-9, "outbuf_sine": 3.0e-9}
VECTORS = ["v(clk_out)", "v(clk_outb)", "v(op)", "v(on)", "i(vout)"]


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def clock_levels(time, value, supply, start):
    """Lowest high level and highest low level (% of supply) and mean duty (%) over whole cycles after start.

    An output that does not toggle gives its lowest value as the high level, its highest as the low level and
    its time above mid-supply as the duty, so that a stuck or half-swinging clock fails every limit it should.
    """
    if supply <= 0:
        raise MeasureError("supply must be positive")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("clock levels need two matching one-dimensional arrays")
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


def edge_delay(inputs, outputs, minimum=5):
    """Mean time from each input edge to the first output edge after it; nan with fewer than minimum pairs."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.ndim != 1 or outputs.ndim != 1:
        raise MeasureError("edge lists must be one-dimensional")
    pairs = [outputs[outputs > edge][0] - edge for edge in inputs[:-1] if np.any(outputs > edge)]
    return float(np.mean(pairs)) if len(pairs) >= minimum else float("nan")


def delay_per_mv(low, high, shift):
    """Delay change against supply in ps/mV, from delays (s) at supply - shift and supply + shift (V)."""
    if not shift > 0:
        raise MeasureError("the supply shift must be positive")
    return abs(high - low) / (2 * shift * 1e3) * 1e12


def average_power(time, current, supply, start):
    """Mean power from a supply source's current after start (ngspice sign: negative when delivering)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    late = time >= start
    if np.count_nonzero(late) < 10:
        raise MeasureError("too short a window for power")
    return -np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0]) * supply


# DRIVE

def band_bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(3)}


def weakest_of(low_end, vtune=TANK_VTUNE):
    """The band with the smallest tank amplitude among the oscillator bench's points at vtune, one a band in code
    order: {"band", "amplitude_v", "frequency_hz", "amplitudes_v"}."""
    if len(low_end) != len(BANDS) or any(abs(point["vtune"] - vtune) > 1e-9 for point in low_end):
        raise MeasureError(f"the drive needs one point a band at {vtune} V")
    amplitudes = [float(point["amplitude_v"]) for point in low_end]
    if not all(np.isfinite(amplitudes)):
        raise MeasureError("the drive: an amplitude that is not a number")
    code = int(np.argmin(amplitudes))
    if amplitudes[code] < 0.05:
        raise MeasureError(f"band {code}: the tank does not oscillate ({amplitudes[code]:.3f} V)")
    return {"band": code, "amplitude_v": amplitudes[code], "frequency_hz": float(low_end[code]["frequency_hz"]),
            "amplitudes_v": amplitudes}


def weakest_band(where):
    """The band with the smallest tank amplitude at vtune 0.30 V: {"band", "amplitude_v", "frequency_hz"}.

    amplitude_v is the peak of v(p) - v(n), the oscillator bench's tank_amplitude_min_v; a side carries half."""
    def one(code):
        run = nglib.simulate("drive_band", f"drive_band{code}", where,
                             params={"vdd": where.vdd, "vtune": TANK_VTUNE} | band_bits(code))
        if "tank_amplitude" not in run.found or "tank_frequency" not in run.found:
            raise MeasureError(f"band {code}: no tank amplitude in the log")
        return code, run.found["tank_amplitude"], run.found["tank_frequency"]

    with ThreadPoolExecutor(len(BANDS)) as pool:
        bands = list(pool.map(one, BANDS))
    code, amplitude, frequency = min(bands, key=lambda band: band[1])
    if amplitude < 0.05:
        raise MeasureError(f"band {code}: the tank does not oscillate ({amplitude:.3f} V)")
    return {"band": code, "amplitude_v": amplitude, "frequency_hz": frequency,
            "amplitudes_v": [band[1] for band in bands]}


# BENCH

def _runs(where, drive):
    """Tank runs at the weakest band with out_buf's supply at -shift, 0, +shift, and a 6.25 GHz sine run."""
    tank = {"vdd": where.vdd, "vtune": TANK_VTUNE} | band_bits(drive["band"])
    sine = {"vdd": where.vdd, "shift": 0, "amplitude": drive["amplitude_v"] / 2, "frequency": CLOCK_HZ}
    jobs = {("outbuf_tank", label): tank | {"shift": shift} for label, shift in (("low", -SHIFT), ("mid", 0.0),
                                                                                  ("high", SHIFT))}
    jobs[("outbuf_sine", "mid")] = sine

    def one(key):
        deck, label = key
        run = nglib.simulate(deck, f"{deck}_{label}", where, params=jobs[key])
        return key, waves.read(run.folder / "outbuf.txt", VECTORS)

    with ThreadPoolExecutor(len(jobs)) as pool:
        return dict(pool.map(one, jobs))


def measure(where, drive=None):
    """clk_out figures on the tank's weakest band and on a 6.25 GHz sine at that band's amplitude.

    drive is {"band": code, "amplitude_v": peak of v(p) - v(n)} from the oscillator bench; without it the
    weakest band is found by a short run of each band."""
    started = time.monotonic()
    drive = dict(drive) if drive else weakest_band(where)
    runs = _runs(where, drive)
    figures, data = {}, {"drive": drive, "cases": {}}
    highs, lows, duties, powers = [], [], [], []
    for deck in ("outbuf_tank", "outbuf_sine"):
        time_s, columns = runs[(deck, "mid")]
        start = START[deck]
        case = {}
        for name in ("v(clk_out)", "v(clk_outb)"):
            high, low, duty = clock_levels(time_s, columns[name], where.vdd, start)
            highs.append(high)
            lows.append(low)
            duties.append(duty)
            case[name] = {"high_pct": high, "low_pct": low, "duty_pct": duty}
        inputs = crossings(time_s, columns["v(op)"] - columns["v(on)"])
        late = inputs[inputs >= start]
        case["frequency_hz"] = (late.size - 1) / (late[-1] - late[0]) if late.size > 2 else float("nan")
        case["power_mw"] = average_power(time_s, columns["i(vout)"], where.vdd, start) * 1e3
        powers.append(case["power_mw"])
        data["cases"][deck] = case

    # delay from the tank's buffered edge to clk_out at mid-supply, out_buf's supply moved alone
    delays = {}
    for label, shift in (("low", -SHIFT), ("high", SHIFT)):
        time_s, columns = runs[("outbuf_tank", label)]
        start = START["outbuf_tank"]
        inputs = crossings(time_s, columns["v(op)"] - columns["v(on)"])
        outputs = crossings(time_s, columns["v(clk_out)"], (where.vdd + shift) / 2)
        delays[label] = edge_delay(inputs[inputs >= start], outputs[outputs >= start])
    data["delay_s"] = delays

    figures["clk_out_high_min_pct"] = min(highs)
    figures["clk_out_low_max_pct"] = max(lows)
    figures["clk_out_duty_min_pct"] = min(duties)
    figures["clk_out_duty_max_pct"] = max(duties)
    # a clock that does not toggle at both supplies has no delay: its level rows have failed already
    if all(np.isfinite(delay) for delay in delays.values()):
        figures["out_buf_delay_ps_per_mv"] = delay_per_mv(delays["low"], delays["high"], SHIFT)
    figures["out_buf_power_mw"] = data["cases"]["outbuf_tank"]["power_mw"]
    figures["outbuf_wall_s"] = time.monotonic() - started
    return figures, data


def corner_setup(corner, bench, temp=None, vdd=None):
    """A hand run's setup at a corner, or at a crossing with another temperature or supply on its models."""
    label = corner + (f"_{temp:g}c" if temp is not None else "") + (f"_{vdd:g}v" if vdd is not None else "")
    where = nglib.setup(corner, nglib.ROOT / "build/dev" / bench / label)
    if temp is not None or vdd is not None:
        where.temp = where.temp if temp is None else temp
        where.vdd = where.vdd if vdd is None else vdd
        lines = [line for line in where.header.read_text().splitlines() if not line.startswith((".temp", ".param vdd"))]
        where.header.write_text("\n".join(lines + [f".temp {where.temp:g}", f".param vdd={where.vdd:g}"]) + "\n")
    return where, label


def main():
    parser = argparse.ArgumentParser(description="out_buf bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="crossing runs: another temperature at the corner's models")
    parser.add_argument("--vdd", type=float, help="crossing runs: another supply")
    arguments = parser.parse_args()
    where, label = corner_setup(arguments.corner, "outbuf", arguments.temp, arguments.vdd)
    figures, data = measure(where)
    figures["outbuf_wall_s"] = figures.pop("outbuf_wall_s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    drive = data["drive"]
    print(f"# {label}: {where.temp:g} C, {where.vdd:g} V, band {drive['band']}, tank {drive['amplitude_v']:.3f} V, "
          f"tank run {data['cases']['outbuf_tank']['frequency_hz'] / 1e9:.3f} GHz")


if __name__ == "__main__":
    main()
