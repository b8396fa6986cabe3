import cocotb
from cocotb.triggers import Timer

from ctrl_bench import Bench, STATES, config, load_bands, now, shifted

SETTINGS = config()
CORNERS = ("tt", "ss", "ff")
MODES = {0: 30, 1: 31}


def bands(corner):
    return load_bands(SETTINGS["bands"][corner])


async def lock_case(dut, corner, mode, offset_hz=0.0, race_ns=0.0):
    bench = Bench(dut, shifted(bands(corner), offset_hz), SETTINGS, race_ns=race_ns)
    lock_us = await bench.lock(mode)
    if lock_us is not None:
        bench.check_calibration(MODES[mode])
        bench.check_flags(lock=1, lol=0, cal_fail=0)
        dut._log.info(f"{corner} N = {MODES[mode]}, offset {offset_hz / 1e6:+.1f} MHz: lock {lock_us:.2f} us, "
                      f"band {int(dut.band.value)}, icp {int(dut.icp.value)}, {bench.windows} windows checked")
    return bench


# BOTH MODES AT EACH CORNER
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mode=(0, 1))
async def modes(dut, corner, mode):
    bench = await lock_case(dut, corner, mode)
    bench.finish()

