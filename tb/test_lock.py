import json
from pathlib import Path

import cocotb

from ctrl_bench import Bench, config

SETTINGS = config()
LOCK = SETTINGS["lock"]


@cocotb.test()
@cocotb.parametrize(mode=(0, 1))
async def lock_time(dut, mode):
    options = {"icp_table": LOCK["icp_table"], "filter_values": LOCK["filter"], "bias_start": LOCK["bias_start"]}
    if LOCK.get("threshold") is not None:
        options["threshold"] = LOCK["threshold"]
    bench = Bench(dut, [[tuple(point) for point in band] for band in LOCK["bands"]], SETTINGS, **options)
    lock_us = await bench.lock(mode, LOCK["timeout_us"])
    path = Path(LOCK["figures"])
    found = json.loads(path.read_text()) if path.is_file() else {}
    found[str(mode)] = {"lock_time_us": lock_us, "band": int(dut.band.value), "icp": int(dut.icp.value)}
    path.write_text(json.dumps(found))
    bench.stop()
