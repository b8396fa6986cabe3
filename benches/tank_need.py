"""Smallest tank amplitude at which the divider chain still counts right behind vco_buf, at one corner."""

import argparse
import math
import sys

import numpy as np

from benches import divider, nglib, outbuf, waves

# peak of v(p) - v(n), from the strongest down; a side carries half
AMPLITUDES = (0.30, 0.25, 0.21, 0.18, 0.15, 0.13, 0.11, 0.09, 0.075, 0.06)
MODES = (31, 16)
PERIODS = 4


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def counted_right(counts, missing, n):
    """True when every counted period holds exactly n input cycles and none is missing."""
    if missing < 0 or any(count < 0 for count in counts):
        raise MeasureError("negative count or missing periods")
    return bool(counts) and missing == 0 and all(count == n for count in counts)


def need(results):
    """The smallest amplitude down to which every amplitude counted right, and the largest that did not
    (nan when none failed). results maps amplitude to True or False; it must hold at least one that passed
    above every failure."""
    if not results:
        raise MeasureError("no amplitude was run")
    amplitudes = sorted(results, reverse=True)
    if any(not (isinstance(value, (float, int)) and math.isfinite(value) and value > 0) for value in amplitudes):
        raise MeasureError("an amplitude that is not a positive number")
    if any(not isinstance(results[value], bool) for value in amplitudes):
        raise MeasureError("a result that is not True or False")
    if not results[amplitudes[0]]:
        raise MeasureError(f"the largest amplitude ({amplitudes[0]:g} V) already miscounts")
    smallest, failed = amplitudes[0], float("nan")
    for value in amplitudes[1:]:
        if not results[value]:
            failed = value
            break
        smallest = value
    return smallest, failed


def half_swing(time, value, start):
    late = np.asarray(time) >= start
    if np.count_nonzero(late) < 10:
        raise MeasureError("too short a record for a swing")
    return (float(np.max(value[late])) - float(np.min(value[late]))) / 2


# RUNS

def one(where, amplitude, n):
    """One chain run at N = n and 6.5 GHz: (counted right, counts, tank and vco_buf amplitudes)."""
    params = divider.sine_params(divider.COUNT_HZ, n, PERIODS, amplitude / 2)
    run = nglib.simulate("div_amplitude", f"need_{n}_{amplitude * 1e3:.0f}mv", where, params={"vdd": where.vdd} | params)
    time, columns = waves.read(run.folder / "chain.txt", ["v(p)", "v(n)", *divider.CHAIN_VECTORS])
    inputs, fb, launches = divider._launches(time, columns, where.vdd)
    counts, missing = divider.counts_or_missing(inputs, launches, PERIODS - 1)
    tank = half_swing(time, columns["v(p)"] - columns["v(n)"], divider.SETTLE)
    buffer = half_swing(time, columns["v(ip)"] - columns["v(in)"], divider.SETTLE)
    return counted_right(counts, missing, n), counts, tank, buffer


def sweep(where, amplitudes=AMPLITUDES, modes=MODES):
    """Every mode at each amplitude from the strongest down, stopping after the first that miscounts."""
    results = {}
    for amplitude in sorted(amplitudes, reverse=True):
        passed = True
        for n in modes:
            right, counts, tank, buffer = one(where, amplitude, n)
            print(f"# {amplitude:.3f} V asked, N = {n}: tank {tank:.4f} V, vco_buf {buffer:.4f} V, counts {counts}",
                  flush=True)
            passed = passed and right
            if not right:
                break
        results[amplitude] = passed
        if not passed:
            break
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--amplitudes", help="comma-separated tank amplitudes in V, strongest first")
    arguments = parser.parse_args()
    where, label = outbuf.corner_setup(arguments.corner, "tank_need")
    amplitudes = tuple(float(word) for word in arguments.amplitudes.split(",")) if arguments.amplitudes else AMPLITUDES
    smallest, failed = need(sweep(where, amplitudes))
    print(f"tank_need_v = {smallest:.4g}")
    print(f"tank_miscount_v = {failed:.4g}")
    print(f"# {label}: {where.temp:g} C, {where.vdd:g} V, modes {MODES} at {divider.COUNT_HZ / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
