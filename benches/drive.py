"""The drive bench: the divider chain and out_buf on the tank's weakest band, with the bias block's currents."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import divider, nglib, outbuf


def timed(function, *arguments):
    started = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - started


def main():
    where = nglib.setup()
    started = time.monotonic()

    # WEAKEST BAND, THEN THE CHAIN AND OUT_BUF ON IT SIDE BY SIDE
    drive = outbuf.weakest_band(where)
    with ThreadPoolExecutor(2) as pool:
        chain_job = pool.submit(timed, divider.measure, where, drive)
        output_job = pool.submit(timed, outbuf.measure, where, drive)
        (chain, _), divider_s = chain_job.result()
        (output, _), outbuf_s = output_job.result()

    figures = chain | output | {"divider_wall_s": divider_s, "outbuf_wall_s": outbuf_s,
                                "drive_wall_s": time.monotonic() - started}
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
