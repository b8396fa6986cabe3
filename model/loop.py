import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq, minimize_scalar

FREF = 200e6


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


@dataclass(frozen=True)
class Filter:
    """Third-order passive filter to ground: C2 at in, R1 + C1 at in, R3 from in to out, C3 at out."""
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not _real(value) or not math.isfinite(value) or value < 0:
                raise ValueError(f"filter {field.name} = {value!r}: must be a finite number, at least 0")
        if self.r1 <= 0 or self.c1 <= 0:
            raise ValueError("filter needs R1 > 0 and C1 > 0 for its zero and integrator")

    @classmethod
    def of(cls, values):
        """A Filter from a Filter or a mapping with keys r1 c1 c2 r3 c3 (ohm, F)."""
        if isinstance(values, cls):
            return values
        if not isinstance(values, dict):
            raise ValueError(f"filter values must be a mapping r1 c1 c2 r3 c3, not {type(values).__name__}")
        names = {field.name for field in fields(cls)}
        if set(values) != names:
            raise ValueError(f"filter values need exactly {sorted(names)}, got {sorted(values)}")
        return cls(**{name: values[name] for name in names})

    def admittance(self, s):
        """Y(s) at the in node: s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3)."""
        return s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1) + s * self.c3 / (1 + s * self.r3 * self.c3)

    def transimpedance(self, s):
        """Vout / Icp = 1 / (Y(s) (1 + s R3 C3))."""
        return 1 / (self.admittance(s) * (1 + s * self.r3 * self.c3))

    def polynomials(self):
        """Zt(s) = (1 + s R1 C1) / (s (a2 s^2 + a1 s + a0)), as (numerator, denominator) high power first."""
        t1, t3 = self.r1 * self.c1, self.r3 * self.c3
        a0 = self.c1 + self.c2 + self.c3
        a1 = self.c2 * (t1 + t3) + self.c1 * t3 + self.c3 * t1
        a2 = self.c2 * t1 * t3
        return np.array([t1, 1.0]), np.array([a2, a1, a0, 0.0])

    def zero_and_poles_hz(self):
        """The filter's zero and its two non-zero poles (Hz), from the polynomials."""
        numerator, denominator = self.polynomials()
        zero = 1 / (2 * math.pi * numerator[0])
        poles = sorted(-root.real / (2 * math.pi) for root in np.roots(np.trim_zeros(denominator[:-1], "f")))
        return zero, poles


DESIGN_FILTER = Filter(r1=3.6e3, c1=80e-12, c2=4e-12, r3=2.5e3, c3=0.6e-12)


@dataclass(frozen=True)
class Loop:
    """Phase-domain loop: pump Icp / 2 pi, filter Zt, oscillator 2 pi Kvco / s, divider 1 / N, PFD delay."""
    icp: float  # A
    kvco: float  # Hz/V
    n: float
    filter: Filter = DESIGN_FILTER
    fref: float = FREF
    extra_delay: float = 0.0  # s, beyond the PFD's half period
    pfd_delay: bool = True

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "fref"):
            value = getattr(self, name)
            if not _real(value) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop {name} = {value!r}: must be a finite number above 0")
        if not math.isfinite(self.extra_delay) or self.extra_delay < 0:
            raise ValueError(f"loop extra_delay = {self.extra_delay!r}: must be at least 0")
        object.__setattr__(self, "filter", Filter.of(self.filter))

    @property
    def delay(self):
        """exp(-s T / 2) of the sampling PFD, plus any measured delay."""
        return (0.5 / self.fref if self.pfd_delay else 0.0) + self.extra_delay

    def open_loop(self, f):
        """L(s) = Icp / 2 pi x Zt(s) x 2 pi Kvco / s x 1 / N x exp(-s delay)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        pump = self.icp / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco / s
        return pump * self.filter.transimpedance(s) * oscillator / self.n * np.exp(-s * self.delay)

    def phase_deg(self, f):
        """Phase of L in degrees, with the type-2 loop's -180 taken out first so that it never wraps."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        rest = -self.icp * self.kvco * self.filter.transimpedance(s) / (s * self.n)
        return np.degrees(np.angle(rest)) - 180 - 360 * f * self.delay

    def closed_loop(self, f):
        """H(s) = L / (1 + L): reference phase to divided oscillator phase."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error_transfer(self, f):
        """E(s) = 1 / (1 + L): reference phase to phase error."""
        return 1 / (1 + self.open_loop(f))

    def crossover(self):
        """Frequency where |L| = 1 (Hz)."""
        low, high = 1.0, 100 * self.fref
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ValueError("loop gain does not cross 1 between 1 Hz and 100 fref")
        return math.exp(brentq(lambda x: math.log(abs(self.open_loop(math.exp(x)))), math.log(low), math.log(high),
                               xtol=1e-12))

    def phase_margin(self):
        """180 + angle of L at the crossover (deg), the delay counted."""
        return 180 + float(self.phase_deg(self.crossover()))

    def _grid(self):
        crossover = self.crossover()
        top = min(crossover * 1e3, 50 * self.fref)
        return crossover, np.logspace(math.log10(crossover / 1e3), math.log10(top), 6001)

    def bandwidth(self):
        """Highest frequency where |H| falls through -3 dB (Hz)."""
        crossover, f = self._grid()
        level = np.abs(self.closed_loop(f)) ** 2 - 0.5
        above = np.flatnonzero(level > 0)
        if len(above) == 0 or above[-1] == len(f) - 1:
            raise ValueError("closed loop has no -3 dB point in its search range")
        last = above[-1]
        return brentq(lambda x: abs(self.closed_loop(x)) ** 2 - 0.5, f[last], f[last + 1], xtol=1e-6)

    def peaking_db(self):
        """Largest |H| in dB above its low-frequency value of 0 dB; 0 where there is none."""
        crossover, f = self._grid()
        magnitude = np.abs(self.closed_loop(f))
        top = int(np.argmax(magnitude))
        if top in (0, len(f) - 1):
            return max(0.0, 20 * math.log10(magnitude[top]))
        found = minimize_scalar(lambda x: -abs(self.closed_loop(math.exp(x))),
                                bounds=(math.log(f[top - 1]), math.log(f[top + 1])), method="bounded",
                                options={"xatol": 1e-9})
        return max(0.0, 20 * math.log10(-found.fun))

    def figures(self):
        """Crossover, margin, -3 dB bandwidth and peaking, in MHz, deg and dB."""
        return {"crossover_mhz": self.crossover() / 1e6, "pm_deg": self.phase_margin(),
                "bw_mhz": self.bandwidth() / 1e6, "peaking_db": self.peaking_db()}


DESIGN_LOOP = Loop(icp=400e-6, kvco=350e6, n=30.5)


@dataclass(frozen=True)
class Transfer:
    """The PFD and pump's charge per reference cycle (C) against phase error (fb minus ref, s), measured at one
    code whose DC current is icp (A). The loop's gain is negative, so the charge falls as the error rises."""
    errors: tuple
    charges: tuple
    icp: float

    def __post_init__(self):
        try:
            errors = np.array(self.errors, dtype=float)
            charges = np.array(self.charges, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("transfer needs errors and charges as sequences of numbers") from None
        if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
            raise ValueError("transfer needs at least 3 (error, charge) points of equal count")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise ValueError("transfer: non-finite error or charge")
        if not _real(self.icp) or not math.isfinite(self.icp) or self.icp <= 0:
            raise ValueError(f"transfer icp = {self.icp!r}: must be a finite number above 0")
        order = np.argsort(errors)
        errors, charges = errors[order], charges[order]
        if np.any(np.diff(errors) <= 0):
            raise ValueError("transfer: repeated errors")
        object.__setattr__(self, "errors", tuple(float(e) for e in errors))
        object.__setattr__(self, "charges", tuple(float(q) for q in charges))
        self._segment()

    def _segment(self):
        """Index of the segment where the charge falls through zero, nearest zero error."""
        errors, charges = np.array(self.errors), np.array(self.charges)
        brackets = np.flatnonzero((charges[:-1] >= 0) & (charges[1:] <= 0) & (charges[:-1] != charges[1:]))
        if brackets.size == 0:
            raise ValueError("transfer: the charge does not fall through zero inside the errors")
        return int(brackets[np.argmin(np.abs(errors[brackets] + errors[brackets + 1]))])

    def slope(self):
        """-dQ/de at the static error (A): the segment that brackets it."""
        low = self._segment()
        return -(self.charges[low + 1] - self.charges[low]) / (self.errors[low + 1] - self.errors[low])

    def static_error(self):
        """Error where the charge is zero (s): the loop's static phase error."""
        low = self._segment()
        return self.errors[low] + self.charges[low] / self.slope()

    def ratio(self):
        """Slope at the static error over the DC current."""
        return self.slope() / self.icp

    def wide_ratios(self, wide=20e-12):
        """Q / (-icp (e - static)) at the points at least `wide` from the static error: (lowest, highest)."""
        static = self.static_error()
        errors, charges = np.array(self.errors), np.array(self.charges)
        far = np.abs(errors - static) >= wide
        if not (np.any(far & (errors > static)) and np.any(far & (errors < static))):
            raise ValueError("transfer: no point far enough from the static error on one side")
        ratios = charges[far] / (-self.icp * (errors[far] - static))
        return float(ratios.min()), float(ratios.max())

    def charge(self, error):
        """Charge per cycle at any error (C): straight lines between the points, the end segments extended."""
        errors, charges = np.array(self.errors), np.array(self.charges)
        error = np.asarray(error, dtype=float)
        inside = np.interp(error, errors, charges)
        low = charges[0] + (error - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
        high = charges[-1] + (error - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        return np.where(error < errors[0], low, np.where(error > errors[-1], high, inside))

    def scaled(self, icp):
        """The same transfer at another DC current: every charge scales with it."""
        factor = icp / self.icp
        return Transfer(self.errors, tuple(q * factor for q in self.charges), icp)
