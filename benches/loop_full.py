"""The whole transistor loop at N = 31 from preset codes, vtune 20 mV off and a 100 ps reference step, to settled lock.

Run by `make loop-full`; it prints its figures and wall time for the record in doc/loop-full.md."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import loop, nglib, settle, transistor_loop
from model import decode

CYCLES = 150  # as the settling run: 100 cycles to settle, 50 held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    where = nglib.setup(arguments.corner, nglib.ROOT / "build/loop-full" / arguments.corner)
    started = time.monotonic()

    with ThreadPoolExecutor(12) as pool:
        fitted = loop.fit(where, pool)
    vstart = fitted["vlock"] + loop.START_OFF
    include = decode.write_include(where.folder, 0, 1)
    start = {"band": fitted["band"], "icp_code": fitted["code"], "vstart": vstart}

    # first pass: the filter held, the PFD cleared, the first two fb edges
    stop = transistor_loop.FIRST_WINDOW + transistor_loop.PERIOD + 0.3e-9
    time_s, columns, _ = transistor_loop.run(where, "full_first_edges", include, stop=stop, **start)
    edges = transistor_loop.start_edges(time_s, columns, where.vdd)
    if edges is None:
        raise transistor_loop.LoopError(f"no two fb edges within {transistor_loop.FIRST_WINDOW * 1e9:g} ns")
    clearing, first, dn_set = edges
    fitted_at = time.monotonic()

    # the same start, the filter let go, the reference leading the second fb edge by the step at the PFD
    source = first - loop.PHASE_STEP - fitted["buffer_delay"] - 25e-12
    time_s, columns, _ = transistor_loop.run(
        where, "full_loop", include, stop=first + (arguments.cycles + 0.5) * transistor_loop.PERIOD,
        release=clearing + transistor_loop.RELEASE * transistor_loop.PERIOD, first=source, count=arguments.cycles + 1,
        fix=clearing + transistor_loop.FIX if dn_set else 1.0, **start)
    trajectory = settle.errors(time_s, columns, where.vdd)
    lock = settle.judge(trajectory)
    done = time.monotonic()

    figures = {"locked": lock["locked"], "settle_us": lock["settle_us"], "static_error_ps": lock["final_error_ps"],
               "band": fitted["band"], "icp_code": fitted["code"], "cycles": arguments.cycles,
               "ref_buffer_delay_ps": fitted["buffer_delay"] * 1e12,
               "fit_wall_s": fitted_at - started, "loop_wall_s": done - fitted_at}
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
