import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

RIPPLE = 0.01  # V peak on vdd
BAND = (0.1e6, 100e6)
POINTS_PER_DECADE = 200  # about 1.2 % a step, fine against the loop's peaking


def _finite(value, name):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"supply path {name} = {value!r}: must be a finite number")
    return float(value)


@dataclass(frozen=True)
class Pushing:
    """The oscillator's frequency per volt of supply ripple (Hz/V, complex) at a few ripple frequencies: the
    direct path through the core plus each bias output's AC transfer times the frequency's static sensitivity
    to it."""
    frequencies: tuple
    gains: tuple

    def __post_init__(self):
        try:
            f = np.array(self.frequencies, dtype=float)
            k = np.array(self.gains, dtype=complex)
        except (TypeError, ValueError):
            raise ValueError("pushing needs frequencies and complex gains as sequences of numbers") from None
        if f.ndim != 1 or f.shape != k.shape or f.size < 2:
            raise ValueError("pushing needs at least 2 (frequency, gain) points of equal count")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(k))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
            raise ValueError("pushing: frequencies must be finite, above 0 and rising, gains finite")
        if f[0] > BAND[0] * 1.001 or f[-1] < BAND[1] * 0.999:
            raise ValueError(f"pushing covers {f[0]:.3g}-{f[-1]:.3g} Hz, not the band {BAND[0]:.3g}-{BAND[1]:.3g} Hz")

    @classmethod
    def static(cls, gain):
        """A pushing with no frequency dependence (Hz/V)."""
        gain = _finite(gain, "pushing")
        return cls((BAND[0], BAND[1]), (gain, gain))

    def __call__(self, f):
        """Straight lines in log frequency between the points, real and imaginary parts apart."""
        x = np.log(np.asarray(f, dtype=float))
        points = np.log(np.array(self.frequencies, dtype=float))
        k = np.array(self.gains, dtype=complex)
        return np.interp(x, points, k.real) + 1j * np.interp(x, points, k.imag)


@dataclass(frozen=True)
class Paths:
    """Supply ripple into the loop, each path per volt of vdd at the corner.

    Delays are in s/V, positive where the edge comes later as vdd rises. pump is the PFD and pump's charge
    offset per volt over the transfer's slope, as an equivalent phase error (fb late positive); pfd is the part
    of it that the PFD's own two edges make."""
    f0: float  # Hz, the oscillator at lock
    pushing: Pushing
    vco_buf: float
    divider: float
    reference: float
    pfd: float
    pump: float
    out_buf: float

    def __post_init__(self):
        for field in fields(self):
            if field.name != "pushing":
                _finite(getattr(self, field.name), field.name)
        if self.f0 <= 0:
            raise ValueError(f"supply path f0 = {self.f0!r}: must be above 0")
        if not isinstance(self.pushing, Pushing):
            raise ValueError("supply path pushing must be a Pushing")


def grid(band=BAND, per_decade=POINTS_PER_DECADE):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * per_decade)) + 1)


def edge_shifts(paths, loop, f, ripple=RIPPLE):
    """Complex amplitude of clk_out's edge shift (s, late positive) from each path, for a ripple of the given
    peak at each frequency f.

    The oscillator's excess phase 2 pi K v / (j w) advances its edges by that over 2 pi f0, and the loop
    leaves 1 - H of it. An in-loop delay of fb pulls the oscillator early by H of it; one of the reference
    (its buffer, the PFD, the pump's equivalent error) moves it late by H. vco_buf sits before the divider and
    clk_out alike, so the loop takes H of its delay back. out_buf is outside the loop."""
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("ripple frequencies must be finite and above 0")
    ripple = _finite(ripple, "ripple")
    closed = loop.closed_loop(f)
    error = 1 - closed
    oscillator = -paths.pushing(f) / (1j * f) / (2 * np.pi * paths.f0)
    return {
        "osc": ripple * oscillator * error,
        "vco_buf": ripple * paths.vco_buf * error,
        "div": -ripple * paths.divider * closed,
        "pfd_ref": ripple * (paths.reference + paths.pfd) * closed,
        "pump": ripple * (paths.pump - paths.pfd) * closed,
        "out_buf": ripple * paths.out_buf * np.ones_like(f),
    }


def jitter(paths, loop, ripple=RIPPLE, band=BAND):
    """Peak-to-peak jitter at clk_out for a sine of the given peak on vdd, at the worst frequency of the band.

    The paths are summed as phasors: every one is driven by the same sine, and each carries its measured sign
    and, through the bias block, its measured phase. Each path's own share is given at the worst frequency."""
    f = grid(band)
    shifts = edge_shifts(paths, loop, f, ripple)
    total = sum(shifts.values())
    peak = 2 * np.abs(total)
    worst = int(np.argmax(peak))
    found = {"supply_jitter_pp_ps": float(peak[worst]) * 1e12, "supply_jitter_worst_mhz": float(f[worst]) / 1e6}
    for name, shift in shifts.items():
        found[f"supply_jitter_{name}_pp_ps"] = 2 * float(np.abs(shift[worst])) * 1e12
    return found


def curves(paths, loop, ripple=RIPPLE, band=BAND):
    """Peak-to-peak jitter against ripple frequency, each path alone and all together (ps), for the plot."""
    f = grid(band)
    shifts = edge_shifts(paths, loop, f, ripple)
    found = {name: 2 * np.abs(shift) * 1e12 for name, shift in shifts.items()}
    found["total"] = 2 * np.abs(sum(shifts.values())) * 1e12
    return f, found
