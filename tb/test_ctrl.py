import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer, ValueChange

from ctrl_bench import Bench, STATES, config, load_bands, now, shifted
from ctrl_cases import (CORNERS, COHERENT_OFFSETS_PS, COHERENT_RACES_NS, DRIFTS_HZ, KICKS_V, MODES,
                        OUTSIDE_HZ, RACES_NS, RESET_STATES, RESTART_NS, SWEEP_POINTS)
from model import plant as plant_model
from model import trim

SETTINGS = config()
CTRL, STATUS, BAND, ICP, FCOUNT_LOW, FCOUNT_HIGH = 0, 1, 2, 3, 6, 7
RELOCK_US = 20.0
FAIL_US = 60.0  # three calibrations, the first and two retries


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
    return bench, lock_us


async def hold_lock(bench, time_us, count=128):
    """Lock must hold with every lock window within one count and no lol for time_us.

    With fb4 edges on clk edges a window can start and end on samples that resolve differently, so one
    count either way is the coherent case's own spread (the lol rule allows it)."""
    dut = bench.dut
    end = now() + time_us * 1e-6
    windows = off_by_one = 0
    while now() < end:
        await RisingEdge(dut.dut.sequence_control.window_done)
        await ReadOnly()
        windows += 1
        found = int(dut.last_count.value)
        off_by_one += found != count
        if abs(found - count) > 1:
            bench.miss(f"lock window count {found}, {count} expected")
        if int(dut.lock.value) != 1 or int(dut.lol.value) != 0:
            bench.miss(f"lock {dut.lock.value} lol {dut.lol.value} while holding lock")
            break
    if off_by_one:
        dut._log.info(f"{off_by_one} of {windows} lock windows one count off")
    return windows


# BOTH MODES AT EACH CORNER
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mode=tuple(MODES))
async def modes(dut, corner, mode):
    bench, _ = await lock_case(dut, corner, mode)
    bench.finish()


# TARGET ACROSS A WHOLE BAND STEP (DR-2)
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, point=tuple(range(SWEEP_POINTS)))
async def target_sweep(dut, corner, point):
    # Moving every band by a fraction of the local step moves the target across it.
    curves = trim.tuning_curves(bands(corner))
    mids = [float(curve(trim.VMID)) for curve in curves]
    nearest = min(range(len(mids)), key=lambda code: abs(mids[code] - 30 * 200e6))
    step = abs(mids[min(nearest + 1, 7)] - mids[nearest]) or abs(mids[nearest] - mids[nearest - 1])
    bench, _ = await lock_case(dut, corner, 0, offset_hz=step * point / SWEEP_POINTS)
    bench.finish()


# TARGET OUTSIDE EVERY BAND
@cocotb.test()
@cocotb.parametrize(offset_hz=OUTSIDE_HZ)
async def outside_bands(dut, offset_hz):
    bench = Bench(dut, shifted(bands("tt"), offset_hz), SETTINGS)
    entries = []
    watcher = cocotb.start_soon(count_entries(dut.state_code, STATES["bias"], entries))
    await bench.reset()
    failed = await bench.wait_for(dut.cal_fail, 1, FAIL_US)
    watcher.cancel()
    if failed is None:
        bench.miss(f"offset {offset_hz / 1e9:+.1f} GHz: no cal_fail within {FAIL_US} us")
    else:
        if len(entries) != 3:
            bench.miss(f"bias step entered {len(entries)} times before cal_fail, 3 expected (two retries)")
        await Timer(5, unit="us")
        bench.check_flags(lock=0, cal_fail=1)
        if int(dut.force_loop.value) != 1 or int(dut.vsel.value) != 0:
            bench.miss(f"loop not left open at vmid: force {dut.force_loop.value} vsel {dut.vsel.value}")
        if int(dut.state_code.value) != STATES["fail"]:
            bench.miss(f"state {int(dut.state_code.value)} after cal_fail")
        # a new start clears the flag and calibrates again, into the same failure
        await bench.write(CTRL, 0b0011)
        await Timer(100, unit="ns")
        bench.check_flags(cal_fail=0)
        if await bench.wait_for(dut.cal_fail, 1, FAIL_US) is None:
            bench.miss("no cal_fail after a new start")
    bench.finish()


# GRAY COUNTERS' RACE, EITHER SIGN (DR-4, DR-27)
@cocotb.test()
@cocotb.parametrize(mode=tuple(MODES), race_ns=RACES_NS)
async def counter_race(dut, mode, race_ns):
    bench, lock_us = await lock_case(dut, "tt", mode, race_ns=race_ns)
    if lock_us is not None:
        await hold_lock(bench, 5.0)
    bench.finish()


# COHERENT CLK AND FB4 IN LOCK
@cocotb.test()
@cocotb.parametrize(offset_ps=COHERENT_OFFSETS_PS, race_ns=COHERENT_RACES_NS)
async def coherent_lock(dut, offset_ps, race_ns):
    bench, lock_us = await lock_case(dut, "tt", 1, race_ns=race_ns)
    if lock_us is not None:
        # the settled fb edges sit on the reference's, so fb4 edges fall on clk edges; move them a little
        bench.plant.static_error = offset_ps * 1e-12
        bench.dirty = True
        windows = await hold_lock(bench, 10.0)
        dut._log.info(f"{windows} lock windows held, fb {offset_ps:+.0f} ps from the reference")
    bench.finish()


# LOSS OF LOCK
@cocotb.test()
@cocotb.parametrize(kick_v=KICKS_V)
async def loss_of_lock(dut, kick_v):
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        bench.plant.kick(now(), kick_v)
        bench.dirty = True
        dropped = await bench.wait_for(dut.lock, 0, 2.0)
        if dropped is None:
            bench.miss(f"lock held 2 us after a {kick_v:+.2f} V kick")
        bench.check_flags(lol=1)
        relocked = await bench.wait_for(dut.lock, 1, RELOCK_US)
        if relocked is None:
            bench.miss(f"no lock again within {RELOCK_US} us of the loss")
        else:
            bench.check_calibration(30)
            bench.check_flags(lol=1)
    bench.finish()


# DRIFT PAST THE BAND: the loop rails and slips (DR-5)
@cocotb.test()
@cocotb.parametrize(drift_hz=DRIFTS_HZ)
async def drift_out_of_band(dut, drift_hz):
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        band = int(dut.band.value)
        bench.plant.shift(now(), drift_hz)
        bench.dirty = True
        if await bench.wait_for(dut.lock, 0, 5.0) is None:
            bench.miss(f"lock held 5 us after the bands moved {drift_hz / 1e6:+.0f} MHz")
        bench.check_flags(lol=1)
        if await bench.wait_for(dut.lock, 1, RELOCK_US) is None:
            bench.miss(f"no lock again within {RELOCK_US} us of the drift")
        else:
            bench.check_calibration(30)
            if int(dut.band.value) == band:
                bench.miss(f"band {band} kept after a {drift_hz / 1e6:+.0f} MHz drift")
    bench.finish()


# PHERR PULSES IN LOCK
async def count_rises(signal, found):
    while True:
        await RisingEdge(signal)
        found.append(now())


@cocotb.test()
@cocotb.parametrize(burst=(False, True))
async def pherr_pulses(dut, burst):
    # 4 ns pulses between clk edges: ten 200 ns apart must each be counted once and keep lock; four 30 ns
    # apart (4 in 16 cycles) must drop it.
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        bench.plant.threshold = 1.0  # the plant's own pherr stays low; the case drives it
        counted = []
        counter = cocotb.start_soon(count_rises(dut.dut.detector.counted, counted))
        gaps = (30,) * 4 if burst else (200,) * 10
        for gap in gaps:
            await Timer(gap - 10, unit="ns")
            await RisingEdge(dut.clk)
            await Timer(3, unit="ns")
            dut.pherr.value = 1
            await Timer(4, unit="ns")
            dut.pherr.value = 0
        await Timer(100, unit="ns")
        counter.cancel()
        if burst:
            bench.check_flags(lock=0, lol=1)
        else:
            bench.check_flags(lock=1, lol=0)
            if len(counted) != len(gaps):
                bench.miss(f"{len(gaps)} isolated pherr pulses counted {len(counted)} times")
        dut._log.info(f"{len(gaps)} pherr pulses, {len(counted)} counted: lock {dut.lock.value} lol {dut.lol.value}")
    bench.finish()


# LOST REFERENCE
@cocotb.test()
async def lost_reference(dut):
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        stopped = now()
        bench.reference(False)
        dropped = await bench.wait_for(dut.lock, 0, 2.0)
        if dropped is None or (dropped - stopped) > 0.6e-6:
            bench.miss(f"lock still high {0 if dropped is None else (dropped - stopped) * 1e9:.0f} ns after the "
                       f"reference stopped (16 fb4 cycles and the synchronisers allowed: 600 ns)")
        bench.check_flags(lol=1)
        await Timer(2, unit="us")
        bench.check_flags(lock=0, lol=1)
        bench.reference(True)
        relocked = await bench.wait_for(dut.lock, 1, RELOCK_US)
        if relocked is None:
            bench.miss(f"no lock within {RELOCK_US} us of the reference's return")
        else:
            bench.check_calibration(30)
            bench.check_flags(lol=1)
    bench.finish()


# CLK BACK WITHIN ONE FB4 CYCLE OF REF_LOST (DR-27)
async def locked_state_watch(bench):
    """LOCKED must never be decoded with the loop forced or the chain at 16."""
    dut = bench.dut
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.state_code.value.is_resolvable and int(dut.state_code.value) == STATES["locked"] \
                and (int(dut.force_loop.value) != 0 or int(dut.p.value) == 0):
            bench.miss(f"LOCKED with force {dut.force_loop.value} and p {dut.p.value}")
            return


@cocotb.test()
@cocotb.parametrize(restart_ns=RESTART_NS)
async def reference_blip(dut, restart_ns):
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        watch = cocotb.start_soon(locked_state_watch(bench))
        bench.reference(False)
        if await bench.wait_for(dut.dut.detector.ref_lost, 1, 2.0) is None:
            bench.miss("ref_lost not raised within 2 us of clk stopping")
        else:
            await Timer(restart_ns, unit="ns")
            bench.reference(True)
            if await bench.wait_for(dut.lock, 0, 0.5) is None and int(dut.lock.value) != 0:
                bench.miss("lock high after ref_lost")
            bench.check_flags(lol=1)
            if await bench.wait_for(dut.lock, 1, RELOCK_US) is None:
                bench.miss(f"no lock within {RELOCK_US} us of clk's return")
            else:
                bench.check_calibration(30)
                status = await bench.read(STATUS)
                if status is None or status & 0b11 != 0b11 or status >> 4 != STATES["locked"]:
                    bench.miss(f"STATUS = {status}, lock, lol and state 7 expected")
        watch.cancel()
    bench.finish()


# MODE CHANGE WHILE LOCKED
@cocotb.test()
async def mode_change(dut):
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        await bench.write(CTRL, 0b0101)
        dropped = await bench.wait_for(dut.lock, 0, 0.5)
        if dropped is None:
            bench.miss("lock held after the mode write")
        relocked = await bench.wait_for(dut.lock, 1, RELOCK_US)
        if relocked is None:
            bench.miss(f"no lock at N = 31 within {RELOCK_US} us of the mode write")
        else:
            if int(dut.p.value) != 0b1111:
                bench.miss(f"p = {dut.p.value} at N = 31")
            bench.check_calibration(31)
            bench.check_flags(lock=1, lol=0, cal_fail=0)
    bench.finish()


# RESET IN EVERY STATE
RESET_VALUES = {"en": 0, "force_loop": 1, "vsel": 0, "band": 0, "icp": 16, "p": 0, "lock": 0, "lol": 0,
                "cal_fail": 0, "prdata": 0, "pready": 1}


@cocotb.test()
@cocotb.parametrize(state=RESET_STATES)
async def reset_in_state(dut, state):
    # The neighbour's window is needed only when every binary step lands below the target (band 0 is
    # then unmeasured): at N = 31 that takes the tt table 50 MHz lower.
    offset = {"fail": OUTSIDE_HZ[0], "neighbour": -50e6}.get(state, 0.0)
    table = shifted(bands("tt"), offset)
    bench = Bench(dut, table, SETTINGS)
    await bench.reset()
    await bench.write(CTRL, 0b0101)
    if state == "idle":
        await bench.write(CTRL, 0b0100)
        await Timer(200, unit="ns")
    reached = await bench.wait_state(STATES[state], FAIL_US if state == "fail" else 30.0)
    if reached is None:
        bench.miss(f"state {state} not reached")
    else:
        await Timer(37, unit="ns")
        dut.rst_n.value = 0
        await Timer(3, unit="ns")
        for name, wanted in RESET_VALUES.items():
            value = getattr(dut, name).value
            if not value.is_resolvable or int(value) != wanted:
                bench.miss(f"reset in {state}: {name} = {value}, {wanted} expected")
        await Timer(30, unit="ns")
        dut.rst_n.value = 1
        bench.release = now()
        if state != "fail":
            # released, the controller starts again by itself (mode back at N = 30)
            if await bench.wait_for(dut.lock, 1, RELOCK_US) is None:
                bench.miss(f"no lock within {RELOCK_US} us of a reset in {state}")
            else:
                bench.check_calibration(30)
                bench.check_flags(lock=1, lol=0, cal_fail=0)
    bench.finish()


# RESET RELEASED WHILE THE BIAS STILL SETTLES (DR-18)
@cocotb.test()
async def reset_in_bias_settling(dut):
    # The plant's levels take the slowest measured settling from en; a second reset 2 us into the wait
    # drops en and starts them again, and the sequence must still lock within the lock-time row.
    bench = Bench(dut, bands("ss"), SETTINGS)
    await bench.reset()
    await Timer(2, unit="us")
    await bench.reset(hold_ns=30)
    locked = await bench.wait_for(dut.lock, 1, 40.0)
    if locked is None:
        bench.miss(f"no lock after a reset inside the bias wait (state {int(dut.state_code.value)})")
    else:
        bench.check_calibration(30)
        bench.check_flags(lock=1, lol=0, cal_fail=0)
        lock_us = (locked - bench.release) * 1e6
        dut._log.info(f"lock {lock_us:.2f} us after the second release")
        if lock_us > 15.0:
            bench.miss(f"lock {lock_us:.2f} us after the second release, the row allows 15 us")
    bench.finish()


# A FIRST CALIBRATION THAT FAILS, THEN A RETRY
@cocotb.test()
async def retry_after_failure(dut):
    # An oscillator that starts 7 us after en leaves every search window of the first calibration at zero,
    # so no band is near the target and it fails; the retry waits the bias step again and must lock.
    bench = Bench(dut, bands("tt"), SETTINGS, bias_start=7e-6)
    entries = []
    watcher = cocotb.start_soon(count_entries(dut.state_code, STATES["bias"], entries))
    await bench.reset()
    locked = await bench.wait_for(dut.lock, 1, FAIL_US)
    watcher.cancel()
    if locked is None:
        bench.miss(f"no lock after a retry (state {int(dut.state_code.value)}, bias step entered {len(entries)} times)")
    else:
        if len(entries) != 2:
            bench.miss(f"bias step entered {len(entries)} times, 2 expected (one retry)")
        bench.check_calibration(30)
        bench.check_flags(lock=1, lol=0, cal_fail=0)
    bench.finish()


async def count_entries(signal, value, found):
    while True:
        await ValueChange(signal)
        if signal.value.is_resolvable and int(signal.value) == value:
            found.append(now())


# MANUAL CODES
@cocotb.test()
async def manual_codes(dut):
    curves = trim.tuning_curves(bands("tt"))
    distances = plant_model.nearest_bands(curves, 30)
    band = distances.index(min(distances))
    bench = Bench(dut, bands("tt"), SETTINGS)
    await bench.reset()
    await bench.write(BAND, band)
    await bench.write(ICP, 10)
    await bench.write(CTRL, 0b1001)
    locked = await bench.wait_for(dut.lock, 1, 10.0)
    if locked is None:
        bench.miss("no lock with manual codes")
    elif int(dut.band.value) != band or int(dut.icp.value) != 10:
        bench.miss(f"manual codes not applied: band {int(dut.band.value)} icp {int(dut.icp.value)}")
    if int(dut.cal_fail.value) or await bench.read(BAND) != band:
        bench.miss("BAND reads back wrong or cal_fail set")
    bench.finish()


# REGISTERS
@cocotb.test()
async def registers(dut):
    bench, lock_us = await lock_case(dut, "tt", 0)
    if lock_us is not None:
        status = await bench.read(STATUS)
        if status is None or status & 0x7 != 0b001 or status >> 4 != STATES["locked"]:
            bench.miss(f"STATUS = {status}, lock and state 7 expected")
        low = await bench.read(FCOUNT_LOW)
        high = await bench.read(FCOUNT_HIGH)
        if low is None or high is None or (high << 8 | low) != 128:
            bench.miss(f"FCOUNT = {high}:{low}, 128 expected in lock")
        if await bench.read(BAND) != int(dut.band.value) or await bench.read(ICP) != int(dut.icp.value):
            bench.miss("BAND or ICP does not read the codes in use")
        control = await bench.read(CTRL)
        if control != 0b0001:
            bench.miss(f"CTRL = {control}, en alone expected after reset")
    bench.finish()
