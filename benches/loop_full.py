"""The whole transistor loop at N = 31 from preset codes, vtune 20 mV off and a 100 ps reference step, to settled lock.

Run by `make loop-full`; it prints its figures and wall time for the record in doc/loop-full.md."""

import argparse
import sys
import time

from benches import loop, nglib, settle, transistor_loop, waves
from model import decode

CYCLES = 220  # as the settling run: 100 cycles to settle, 100 held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    where = nglib.setup(arguments.corner, nglib.ROOT / "build/loop-full" / arguments.corner)
    started = time.monotonic()

    fitted = loop.fit(where)
    vstart = fitted["vlock"] + loop.START_OFF
    include = decode.write_include(where.folder, fitted["cal"], fitted["mode"])

    # first fb edge with no reference, then the same start with the reference leading it by the step
    first = transistor_loop.deck(where, fitted["band"], fitted["code"], include, vstart, 8e-9)
    nglib.run(first, "full_first_edge", where)
    time_s, columns = waves.read(where.folder / "whole_loop.txt", transistor_loop.VECTORS)
    edges = waves.crossings(time_s, columns["v(fb)"], where.vdd / 2)
    if edges.size == 0:
        raise transistor_loop.LoopError("no fb edge within 8 ns of the start")
    first_edge = float(edges[0])
    stop = first_edge + (arguments.cycles + 0.5) * transistor_loop.PERIOD
    delay = transistor_loop.buffer_delay(where)
    fitted_at = time.monotonic()
    # the reference's source edge comes early by its buffer's delay, so that the PFD sees the step whole
    deck = transistor_loop.deck(where, fitted["band"], fitted["code"], include, vstart, stop,
                                reference=(first_edge - loop.PHASE_STEP - delay, arguments.cycles + 1))
    nglib.run(deck, "full_loop", where)
    time_s, columns = waves.read(where.folder / "whole_loop.txt", transistor_loop.VECTORS)
    lock = settle.judge(settle.errors(time_s, columns, where.vdd))
    done = time.monotonic()

    figures = {"locked": lock["locked"], "settle_us": lock["settle_us"], "static_error_ps": lock["final_error_ps"],
               "band": fitted["band"], "icp_code": fitted["code"], "cycles": arguments.cycles,
               "ref_buffer_delay_ps": delay * 1e12,
               "fit_wall_s": fitted_at - started, "loop_wall_s": done - fitted_at}
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
