import math

import numpy as np

from . import step, trim
from .loop import DESIGN_FILTER, FREF, Filter

VSET = {0b00: trim.VMID, 0b01: trim.TRIM_LOW, 0b10: trim.TRIM_HIGH, 0b11: trim.VMID}
FORCE_TAU = 30e-9  # forced step within 2 mV of vset 0.2 us after 0.45 V
DRIFT_TAU = 200e-9  # vtune running to the rail with no reference
THRESHOLD = 70e-12  # lock_det: pherr 0 at 40 ps, 1 at 100 ps
SETTLE_CYCLES = 600


def divide_ratio(p):
    """N = 16 + p0 + 2 p1 + 4 p2 + 8 p3 from the 4-bit word p."""
    if isinstance(p, bool) or not isinstance(p, int) or not 0 <= p <= 15:
        raise ValueError(f"p = {p!r}: must be a 4-bit word")
    return 16 + p


class Plant:
    """The PLL around the controller: oscillator, chain, pump, filter and lock_det, behaviourally.

    Controls come from the controller (en, force, vsel, band, p, icp). Open or forced, vtune moves to
    vset exponentially and fb runs at the band table's frequency over N. Closed, the fb edges follow the
    time-domain model (model.step.settle) from the vtune and phase at the close. Times are in seconds,
    the reference's rising edges at whole multiples of 1 / fref."""

    def __init__(self, bands, icp_table=None, filter_values=None, bias_start=0.5e-6, threshold=THRESHOLD,
                 fref=FREF, force_tau=FORCE_TAU, settle_cycles=SETTLE_CYCLES):
        self.curves = trim.tuning_curves(bands)
        self.icp_table = trim.icp_table_of(icp_table)
        self.filter = Filter.of(filter_values) if filter_values is not None else DESIGN_FILTER
        for value, name in ((bias_start, "bias_start"), (threshold, "threshold"), (fref, "fref"),
                            (force_tau, "force_tau")):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0 or (value == 0 and name != "bias_start"):
                raise ValueError(f"{name} = {value!r}: must be a positive number")
        self.bias_start, self.threshold, self.fref, self.force_tau = bias_start, threshold, fref, force_tau
        self.settle_cycles = settle_cycles
        self.period = 1 / fref
        self.controls = {"en": 0, "force": 1, "vsel": 0, "band": 0, "p": 0, "icp": 16}
        self.reference = True
        self.time = 0.0
        self.on_since = None  # en rising edge
        self.vtune_from, self.vtune_since, self.vtune_to, self.vtune_tau = trim.TRIM_LOW, 0.0, trim.VMID, force_tau
        self.phase = 0.0  # fb cycles since the last edge
        self.closed = None  # the closed loop's edge schedule
        self.pherr = 1
        self.static_error = 0.0  # added to every closed-loop fb edge, s

    # OSCILLATOR
    def icp(self, code):
        if self.icp_table is not None:
            return float(self.icp_table[code])
        return (trim.ICP_OFFSET + code) * trim.ICP_STEP

    def frequency(self, band, vtune):
        curve = self.curves[band]
        return float(curve(min(max(vtune, curve.vtune[0]), curve.vtune[-1])))

    def running(self, t):
        return self.on_since is not None and t >= self.on_since + self.bias_start

    def vtune(self, t):
        if self.closed is not None:
            return self.closed["vtune"](t)
        elapsed = max(t - self.vtune_since, 0.0)
        return self.vtune_to + (self.vtune_from - self.vtune_to) * math.exp(-elapsed / self.vtune_tau)

    def fb_rate(self, t):
        """fb cycles a second in open loop at t."""
        return self.frequency(self.controls["band"], self.vtune(t)) / divide_ratio(self.controls["p"])

    # CONTROLS
    def update(self, t, **controls):
        """The controller's outputs changed at t (or the reference stopped or came back)."""
        unknown = set(controls) - set(self.controls) - {"reference"}
        if unknown:
            raise ValueError(f"unknown controls {sorted(unknown)}")
        self._advance(t)
        vtune_now = self.vtune(t)
        old = dict(self.controls)
        self.controls.update({name: value for name, value in controls.items() if name != "reference"})
        reference = controls.get("reference", self.reference)
        reference_changed = reference != self.reference
        self.reference = reference
        if self.controls["en"] and not old["en"]:
            self.on_since = t
        if not self.controls["en"]:
            self.on_since = None

        closing = not self.controls["force"] and self.controls["p"] != 0 and self.controls["en"]
        changed = self.controls != old or reference_changed
        if not changed:
            return
        if closing and self.reference:
            self._close(t, vtune_now)
        else:
            self.closed = None
            self.pherr = 1
            target = VSET[self.controls["vsel"]]
            tau = self.force_tau
            if not self.controls["force"]:
                # open and unforced: no reference, the pump runs vtune to its low end
                target, tau = self.curves[self.controls["band"]].vtune[0], DRIFT_TAU
            self.vtune_from, self.vtune_since, self.vtune_to, self.vtune_tau = vtune_now, t, target, tau

    def _advance(self, t):
        """Carry the oscillator's phase to t in open loop."""
        if self.closed is None and self.running(self.time) and t > self.time:
            self.phase += (t - self.time) * self.fb_rate(0.5 * (self.time + t))
        self.time = max(self.time, t)

    def _close(self, t, vtune_now):
        band, n = self.controls["band"], divide_ratio(self.controls["p"])
        curve = self.curves[band]
        fvco = n * self.fref
        first_fb = t + max(1.0 - self.phase, 0.0) / max(self.fb_rate(t), 1.0)
        first_ref = round(first_fb / self.period) * self.period
        try:
            vlock = curve.solve(fvco)
        except ValueError:
            # no lock point in this band: vtune runs to the end that comes nearer the target
            ends = curve.vtune[0], curve.vtune[-1]
            end = min(ends, key=lambda v: abs(float(curve(v)) - fvco))
            self.closed = None
            self.pherr = 1
            self.vtune_from, self.vtune_since, self.vtune_to, self.vtune_tau = vtune_now, t, end, DRIFT_TAU
            return
        low, high = curve.vtune[0], curve.vtune[-1]

        def clamped(v):
            # vtune swings past the table while the pump fires (Icp x R1 is most of a volt); the
            # oscillator's frequency stops at the table's ends
            return curve.spline(np.clip(v, low, high))

        result = step.settle(clamped, self.icp(self.controls["icp"]), n, self.filter, vtune_now - vlock,
                             first_fb - first_ref, self.settle_cycles, fref=self.fref)
        edges = first_ref + result["cycle"] * self.period + result["error"]
        times = first_ref + result["cycle"] * self.period
        vtunes = np.asarray(result["vtune"])
        self.closed = {"edges": edges, "errors": np.asarray(result["error"]), "next": 0, "vlock": vlock,
                       "last_cycle": int(result["cycle"][-1]), "first_ref": first_ref,
                       "vtune": lambda when: float(np.interp(when, times, vtunes)) if when < times[-1]
                       else vlock + (vtunes[-1] - vlock)}
        self.phase = 0.0

    def shift(self, t, offset_hz):
        """Every band's frequency moves by offset_hz at t (drift after calibration); a closed loop follows."""
        vtune_now = self.vtune(t)
        self._advance(t)
        bands = [[(v, f + offset_hz) for v, f in zip(curve.vtune, curve.f)] for curve in self.curves]
        self.curves = trim.tuning_curves(bands)
        if self.closed is not None:
            self._close(t, vtune_now)

    def kick(self, t, dv):
        """A step of dv on vtune in closed loop (a disturbance the loop must recover from or lose lock)."""
        if self.closed is None:
            raise ValueError("kick needs a closed loop")
        self._close(t, self.vtune(t) + dv)

    # EDGES
    def next_edge(self, t):
        """Time of the next fb rising edge after t with the controls as they are, or None (no oscillation)."""
        if self.closed is not None:
            schedule = self.closed
            # an edge within 1 ps of t has just been given (the simulator rounds time to its step)
            while schedule["next"] < len(schedule["edges"]) and \
                    schedule["edges"][schedule["next"]] + self.static_error <= t + 1e-12:
                schedule["next"] += 1
            if schedule["next"] < len(schedule["edges"]):
                return float(schedule["edges"][schedule["next"]]) + self.static_error
            # a tenth of a period's margin, so that the edge just given is never given again
            error = float(schedule["errors"][-1]) + self.static_error
            cycles = math.floor((t - schedule["first_ref"] - error) / self.period + 0.1) + 1
            return schedule["first_ref"] + cycles * self.period + error
        if not self.running(t):
            return None
        self._advance(t)
        return t + max(1.0 - self.phase, 0.0) / self.fb_rate(t)

    def edge(self, t):
        """An fb rising edge was given at t; returns pherr for the reference cycle it closes."""
        if self.closed is not None:
            schedule = self.closed
            index = min(schedule["next"], len(schedule["errors"]) - 1)
            self.pherr = int(abs(schedule["errors"][index] + self.static_error) > self.threshold)
            return self.pherr
        self._advance(t)
        self.phase = 0.0
        self.pherr = 1
        return self.pherr


def nearest_bands(curves, n, fref=FREF, vtune=trim.VMID):
    """Each band's distance (Hz) at vtune from N x fref, index = band code."""
    return [abs(float(curve(vtune)) - n * fref) for curve in curves]
