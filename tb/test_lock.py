import json
from pathlib import Path

import cocotb
from cocotb.triggers import ValueChange

from ctrl_bench import Bench, config, now

SETTINGS = config()
LOCK = SETTINGS["lock"]


@cocotb.test()
@cocotb.parametrize(mode=(0, 1))
async def lock_time(dut, mode):
    options = {"icp_table": LOCK["icp_table"], "filter_values": LOCK["filter"], "bias_start": LOCK["bias_start"]}
    if LOCK.get("threshold") is not None:
        options["threshold"] = LOCK["threshold"]
    bench = Bench(dut, [[tuple(point) for point in band] for band in LOCK["bands"]], SETTINGS, **options)
    steps = []
    recorder = cocotb.start_soon(record_states(dut, steps))
    lock_us = await bench.lock(mode, LOCK["timeout_us"])
    recorder.cancel()
    path = Path(LOCK["figures"])
    found = json.loads(path.read_text()) if path.is_file() else {}
    release = bench.release or 0.0
    found[str(mode)] = {"lock_time_us": lock_us, "band": int(dut.band.value), "icp": int(dut.icp.value),
                        "states": [(code, (t - release) * 1e6) for code, t in steps if t >= release]}
    path.write_text(json.dumps(found))
    bench.stop()


async def record_states(dut, steps):
    """Each state the sequencer enters, with its time."""
    while True:
        await ValueChange(dut.state_code)
        if dut.state_code.value.is_resolvable:
            steps.append((int(dut.state_code.value), now()))
