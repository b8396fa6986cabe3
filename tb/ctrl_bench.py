import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, SimTimeoutError, Timer, ValueChange, with_timeout
from cocotb.utils import get_sim_time

from model import plant as plant_model
from model import trim

JOHNSON = (0b00, 0b01, 0b11, 0b10)
CLK = 10e-9
SEARCH_WINDOW, SAMPLE_LAG = 64 * CLK, 3 * CLK
VSEL_NAMES = {0b00: "vmid", 0b01: "vlo (0.45 V)", 0b10: "vhi (0.70 V)", 0b11: "vmid"}
STATES = {"idle": 0, "bias": 1, "search": 2, "neighbour": 3, "trim": 4, "close": 5, "wait": 6, "locked": 7,
          "fail": 8}


def config():
    """The run's settings, written by benches/logic.py or benches/controller.py."""
    path = os.environ.get("NESKO_CTRL_CONFIG")
    if not path or not Path(path).is_file():
        raise FileNotFoundError(f"NESKO_CTRL_CONFIG = {path!r}: no settings file")
    return json.loads(Path(path).read_text())


def load_bands(path):
    data = json.loads(Path(path).read_text())
    vtune = data["vtune_v"]
    return [list(zip(vtune, band)) for band in data["bands_hz"]]


def shifted(bands, offset_hz):
    return [[(v, f + offset_hz) for v, f in band] for band in bands]


def trim_code(count_low, count_high, numerator, offset):
    """The code that the RTL's rule gives for two counts: smallest n with (2n + 1) spread >= numerator."""
    spread = abs(count_low - count_high)
    if spread == 0:
        return None, True
    wanted = 0
    while (2 * wanted + 1) * spread < numerator:
        wanted += 1
    code = wanted - offset
    return min(max(code, 0), 31), not 0 <= code <= 31


def budget_codes(curve, budget=None):
    """The codes that the model's rule gives for the exact chord's Kvco moved by the budget's count term
    either way: the codes the trim may set on this curve."""
    budget = trim.SPREAD_BUDGET["count"] if budget is None else budget
    kvco = trim.chord_kvco(curve, counted=False)
    ends = [trim.icp_for_kvco(kvco * (1 + sign * budget))[0] for sign in (1, -1)]
    return set(range(min(ends), max(ends) + 1))


def nearest_bands_allowed(curves, n, fref):
    """The bands that the search may keep: the nearest at vmid and any within one search count of it."""
    distances = plant_model.nearest_bands(curves, n, fref)
    one_count = trim.CAL_DIVIDE / trim.SEARCH_WINDOW
    return {band for band, distance in enumerate(distances) if distance <= min(distances) + one_count}, distances


def now():
    return get_sim_time(unit="fs") * 1e-15


class Bench:
    """The controller closed around model/plant.py: fb edges, pherr, the register port and the checks."""

    def __init__(self, dut, bands, settings, race_ns=0.0, **plant_options):
        self.dut = dut
        self.settings = settings
        if "bias_start" in settings:
            plant_options.setdefault("bias_start", settings["bias_start"])
        self.plant = plant_model.Plant(bands, **plant_options)
        self.bands = bands
        self.misses = []
        self.dirty = False
        self.windows = 0
        self.release = None
        dut.race.value = race_ns
        dut.reference_on.value = 1
        dut.pherr.value = 1
        self.tasks = [cocotb.start_soon(self.watch()), cocotb.start_soon(self.oscillate()),
                      cocotb.start_soon(self.search_windows())]

    def miss(self, text):
        self.dut._log.error(text)
        self.misses.append(text)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    # PLANT
    def controls(self):
        word = self.dut.controls.value
        if not word.is_resolvable:
            return None
        word = int(word)
        return {"en": word >> 15 & 1, "force": word >> 14 & 1, "vsel": word >> 12 & 3, "band": word >> 9 & 7,
                "p": word >> 5 & 15, "icp": word & 31}

    async def watch(self):
        while True:
            await ValueChange(self.dut.controls)
            controls = self.controls()
            if controls is None:
                continue
            t = now()
            old = dict(self.plant.controls)
            if self.plant.closed is None and self.plant.running(t) and old["vsel"] != controls["vsel"]:
                self.check_trim_window(old, controls, t)
            self.dut._log.debug(f"controls {controls}, vtune {self.plant.vtune(t):.4f}")
            self.plant.update(t, **controls)
            self.dirty = True

    async def oscillate(self):
        index, last = 0, None
        while True:
            t = now()
            edge = self.plant.next_edge(t)
            if edge is None:
                await Timer(20, unit="ns")
                continue
            await Timer(max(1, round((edge - t) * 1e15)), unit="fs")
            if self.dirty:
                self.dirty = False
                continue
            index = (index + 1) % 4
            self.dut.fbq.value = JOHNSON[index]
            pherr = self.plant.edge(now())
            if pherr != last:
                self.dut.pherr.value = pherr
                last = pherr

    def reference(self, on):
        self.dut.reference_on.value = int(on)
        self.plant.update(now(), reference=bool(on))
        self.dirty = True

    # WINDOW CHECKS
    def expected_count(self, end, window):
        """fb edges in a window that ended at end, none before the plant's oscillator starts."""
        stop = end - SAMPLE_LAG
        start = stop - window
        if self.plant.on_since is not None:
            start = max(start, self.plant.on_since + self.plant.bias_start)
        if start >= stop or self.plant.on_since is None:
            return 0.0
        return self.plant.fb_rate(0.5 * (start + stop)) * (stop - start)

    async def search_windows(self):
        while True:
            await RisingEdge(self.dut.search_end)
            await ReadOnly()
            count = int(self.dut.last_count.value)
            expected = self.expected_count(now(), SEARCH_WINDOW)
            self.windows += 1
            if abs(count - expected) > 1.05:
                self.miss(f"search window on band {self.plant.controls['band']}: count {count}, "
                          f"{expected:.2f} expected")

    def check_trim_window(self, old, new, t):
        if old["vsel"] == 0b01 and new["vsel"] == 0b10:
            count = int(self.dut.count_low.value)
        elif old["vsel"] == 0b10 and new["vsel"] == 0b00:
            count = int(self.dut.count_high.value)
        else:
            return
        expected = self.expected_count(t, self.settings["trim_cycles"] * CLK)
        self.windows += 1
        if abs(count - expected) > 1.05:
            self.miss(f"trim window at {VSEL_NAMES[old['vsel']]} on band {old['band']}: count {count}, "
                      f"{expected:.2f} expected")

    # REGISTER PORT
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 1, 1, address, data
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        await RisingEdge(dut.clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.psel.value, dut.pwrite.value, dut.paddr.value = 1, 0, address
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        value = dut.prdata.value
        await RisingEdge(dut.clk)
        dut.psel.value, dut.penable.value = 0, 0
        return int(value) if value.is_resolvable else None

    # SEQUENCES
    async def reset(self, hold_ns=32):
        self.dut.rst_n.value = 0
        await Timer(hold_ns, unit="ns")
        self.dut.rst_n.value = 1
        self.release = now()

    async def wait_for(self, signal, value, timeout_us):
        """Wait until signal reads value; returns the time or None on time-out."""
        if signal.value.is_resolvable and int(signal.value) == value:
            return now()
        try:
            while True:
                await with_timeout(ValueChange(signal), timeout_us * 1e3, "ns")
                await ReadOnly()
                if signal.value.is_resolvable and int(signal.value) == value:
                    found = now()
                    await Timer(1, unit="ps")  # out of the read-only phase, so that callers can drive
                    return found
        except SimTimeoutError:
            return None

    async def wait_state(self, code, timeout_us):
        return await self.wait_for(self.dut.state_code, code, timeout_us)

    async def lock(self, mode, timeout_us=40.0):
        """Reset, select the mode, wait for the lock flag; returns the lock time from reset release (us)."""
        await self.reset()
        if mode:
            await self.write(0, 0b0101)
        locked = await self.wait_for(self.dut.lock, 1, timeout_us)
        if locked is None:
            self.miss(f"mode {mode}: no lock within {timeout_us} us of reset release "
                      f"(state {int(self.dut.state_code.value)})")
            return None
        return (locked - self.release) * 1e6

    def check_calibration(self, n):
        """The kept band, the lock point and the trim code against the table."""
        dut = self.dut
        band = int(dut.band.value)
        curves = self.plant.curves
        target = n * self.plant.fref
        allowed, distances = nearest_bands_allowed(curves, n, self.plant.fref)
        if band not in allowed:
            self.miss(f"N = {n}: band {band} kept, {distances[band] / 1e6:.1f} MHz from the target at vmid "
                      f"(nearest band {distances.index(min(distances))}, {min(distances) / 1e6:.1f} MHz; "
                      f"bands {sorted(allowed)} allowed)")
        curve = curves[band]
        try:
            vlock = curve.solve(target)
        except ValueError:
            vlock = None
        if vlock is None or not trim.WINDOW[0] <= vlock <= trim.WINDOW[1]:
            self.miss(f"N = {n}: band {band} has no lock point inside the tuning window")
        low, high = int(dut.count_low.value), int(dut.count_high.value)
        code, clamp = trim_code(low, high, self.settings["trim_numerator"], self.settings["trim_offset"])
        icp = int(dut.icp.value)
        if code is None or icp != code or int(dut.clamp.value) != int(clamp):
            self.miss(f"N = {n}: icp {icp} clamp {int(dut.clamp.value)} from counts {low} and {high}, "
                      f"the rule gives {code} clamp {int(clamp)}")
        codes = budget_codes(curve)
        if icp not in codes:
            exact = [float(curve(level)) * self.settings["trim_cycles"] * CLK / trim.CAL_DIVIDE
                     for level in (trim.TRIM_LOW, trim.TRIM_HIGH)]
            self.miss(f"N = {n}: icp {icp} from counts {low} and {high} (exact {exact[0]:.2f} and {exact[1]:.2f}), "
                      f"codes {sorted(codes)} within the model's count budget of the exact chord")
        return {"band": band, "icp": icp, "vlock": vlock, "clamp": int(clamp)}

    def check_flags(self, lock=None, lol=None, cal_fail=None):
        for name, wanted in (("lock", lock), ("lol", lol), ("cal_fail", cal_fail)):
            value = getattr(self.dut, name).value
            if wanted is not None and (not value.is_resolvable or int(value) != wanted):
                self.miss(f"{name} = {value}, {wanted} expected")

    def finish(self):
        self.stop()
        assert not self.misses, "; ".join(self.misses)
