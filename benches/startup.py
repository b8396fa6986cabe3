"""Start-up bench: the bias block from a supply and enable ramp, and the oscillator from a released tail."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import nglib, pump, vco

LEVELS = ("vmid", "vvar1", "vvar2", "vvar3")
RAMP = 50e-9
BIAS_STEP = 1e-9
BIAS_STOP = 4e-6
VCO_STEP = 20e-12  # largest step: it falls to about 5 ps by itself once the tank swings
VCO_STOP = 300e-9  # the slow corner starts near 185 ns on the extracted core
VCO_SETTLED = 30e-9  # the amplitude holds within 3 % over the run's last 30 ns
VCO_CHUNK = 10e-9  # the deck checks its settling this often and stops once settled


def bias_start(where):
    """vdd and en from zero at a coarse step: started when every level ends within 5 mV of its operating point
    and the tail's reference within 2 %, and the settling time of the levels from vdd at its level."""
    run = nglib.simulate("startup_bias", "startup_bias", where, params={"ramp": RAMP, "step": BIAS_STEP, "stop": BIAS_STOP})
    finals = [run.found.get(f"final_{name}") for name in LEVELS + ("itail",)]
    if any(final is None for final in finals):
        raise vco.MeasureError("no operating point levels in the start-up log")
    time_s, (supply, *traces, itail) = vco.read_columns(run.folder / "bias_start.txt", 2 + len(LEVELS))
    errors = [abs(trace[-1] - final) for trace, final in zip(traces, finals)]
    figures = {"bias_level_end_error_mv": max(errors) * 1e3,
               "bias_itail_end_error_mv": abs(itail[-1] - finals[-1]) * 1e3}
    started = max(errors) <= 5e-3 and figures["bias_itail_end_error_mv"] <= 5
    figures["bias_start_ok"] = float(started)
    if started:
        figures["bias_settle_ns"] = vco.settle_time(time_s, supply, where.vdd, traces, finals[:-1]) * 1e9
    return figures, vco.analysis_seconds(run.text)


def vco_start(where):
    """The tail released with the bias block running: started when the tank settles, and the time from the
    release to 90 % of the final amplitude."""
    run = nglib.simulate("startup_vco", "startup_vco", where,
                         params={"step": VCO_STEP, "stop": VCO_STOP, "chunk": VCO_CHUNK, "settled": VCO_SETTLED})
    time_s, (release, p, n) = vco.read_columns(run.folder / "vco_start.txt", 3)
    started, seconds = vco.start_time(time_s, release, p - n, where.vdd, settle=VCO_SETTLED)
    figures = {"vco_start_ok": float(started), "vco_start_amplitude_v": vco.half_swing((p - n)[time_s >= time_s[-1] - 5e-9])}
    if started:
        figures["vco_start_ns"] = seconds * 1e9
    return figures, vco.analysis_seconds(run.text)


def measure(where):
    started = time.monotonic()
    with ThreadPoolExecutor(2) as pool:
        bias = pool.submit(bias_start, where)
        oscillator = pool.submit(vco_start, where)
        (bias_figures, bias_s), (vco_figures, vco_s) = bias.result(), oscillator.result()
    figures = bias_figures | vco_figures | {"bias_start_ngspice_s": bias_s, "vco_start_ngspice_s": vco_s}
    figures["startup_wall_s"] = time.monotonic() - started
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (default: signoff's)")
    parser.add_argument("--temp", type=float, help="by hand: this temperature instead of the corner's")
    arguments = parser.parse_args()
    if arguments.corner:
        folder = arguments.corner + ("" if arguments.temp is None else f"_{arguments.temp:g}C")
        where = pump.crossing(nglib.setup(arguments.corner, nglib.ROOT / "build/dev/startup" / folder), temp=arguments.temp)
    else:
        where = nglib.setup()
    nglib.PRIORITY = nglib.PRIORITIES["startup"]
    for name, value in measure(where).items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
