import math
import numbers

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .loop import DESIGN_FILTER, FREF, Filter, Loop, Transfer

MODES = (30, 31)
BANDS = 8
VLO, VMID, VHI = 0.35, 0.575, 0.80
WINDOW = (0.30, 0.85)  # usable tuning window, the pump's compliance
CAL_DIVIDE = 16
SEARCH_WINDOW = 0.64e-6  # 64 clk cycles
TRIM_WINDOW = 2.88e-6  # 288 clk cycles
TRIM_LOW, TRIM_HIGH = 0.45, 0.70  # the trim's two counts, vmid -/+ 0.125 V
ICP_STEP = 6.25e-6
ICP_OFFSET = 24  # Icp = (24 + code) x 6.25 uA, 150 to 343.75 uA
CODES = 32
CODE_MARGIN = 3  # steps that the trimmed code keeps from either end
DESIGN_ICP, DESIGN_KVCO, DESIGN_N = 400e-6, 350e6, 30.5
DESIGN_PRODUCT = DESIGN_ICP * DESIGN_KVCO

# The trim counts the oscillator and sets the DC current, so two ratios that it can't see go into its
# target: the PFD and pump's transfer over their DC current (code 16, tt), and the local slope at lock
# over the slope between the trim's levels (1.0 within 1 % over the three corners' band tables).
TRANSFER_RATIO = 1.07
LOCAL_TO_CHORD = 1.0

# loop-gain budget after trim, each term as a fraction either way; the gain terms add (worst case)
SPREAD_BUDGET = {
    "count": 0.08,  # two counts of the smallest difference (25, ss band 3): each window reads floor or floor + 1
    "half trim step": 0.015,
    "local slope against chord": 0.08,
    "N": 0.016,
    "Icp x R1": 0.02,
    "pump transfer": 0.03,
    "C1 and C2": 0.10,
}
GAIN_TERMS = ("count", "half trim step", "local slope against chord", "N", "Icp x R1", "pump transfer")


class CalibrationError(ValueError):
    """The band search and trim leave no lock point: the controller would flag cal_fail."""


def _finite(value, name):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: must be a finite number")
    return float(value)


class Curve:
    """One band's tuning curve f(vtune), a cubic spline through measured (vtune, f_hz) points.

    The curve may rise or fall with vtune, but monotonically; sign is +1 or -1, the sign of the gain."""

    def __init__(self, points, name="curve"):
        try:
            pairs = [(_finite(v, f"{name} vtune"), _finite(f, f"{name} frequency")) for v, f in points]
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name}: needs (vtune, f_hz) pairs of finite numbers ({error})") from None
        if len(pairs) < 4:
            raise ValueError(f"{name}: needs at least 4 points, got {len(pairs)}")
        pairs.sort()
        self.vtune = np.array([v for v, _ in pairs])
        self.f = np.array([f for _, f in pairs])
        if np.any(np.diff(self.vtune) <= 0):
            raise ValueError(f"{name}: repeated vtune points")
        steps = np.diff(self.f)
        if np.any(self.f <= 0) or not (np.all(steps > 0) or np.all(steps < 0)):
            raise ValueError(f"{name}: frequency must be positive and monotonic in vtune")
        self.sign = 1 if steps[0] > 0 else -1
        self.name = name
        self.spline = CubicSpline(self.vtune, self.f)
        self.slope_spline = self.spline.derivative()

    def _inside(self, v):
        v = np.asarray(v, dtype=float)
        if np.any(v < self.vtune[0] - 1e-12) or np.any(v > self.vtune[-1] + 1e-12):
            raise ValueError(f"{self.name}: vtune {v} outside its measured span "
                             f"{self.vtune[0]:.3f}-{self.vtune[-1]:.3f} V")
        return v

    def __call__(self, v):
        return self.spline(self._inside(v))

    def slope(self, v):
        """Local Kvco (Hz/V)."""
        return self.slope_spline(self._inside(v))

    def solve(self, f):
        """vtune where the curve reaches f (Hz)."""
        if not self.f.min() <= f <= self.f.max():
            raise ValueError(f"{self.name}: {f / 1e9:.4f} GHz outside its span "
                             f"{self.f.min() / 1e9:.4f}-{self.f.max() / 1e9:.4f} GHz")
        return brentq(lambda v: float(self.spline(v)) - f, self.vtune[0], self.vtune[-1], xtol=1e-12)


def tuning_curves(bands):
    """The 8 bands' curves, index = band code; each must span vlo to vhi."""
    if isinstance(bands, (str, bytes)) or not hasattr(bands, "__len__") or len(bands) != BANDS:
        raise ValueError(f"need {BANDS} tuning curves, index = band code")
    curves = [band if isinstance(band, Curve) else Curve(band, f"band {code}") for code, band in enumerate(bands)]
    if len({curve.sign for curve in curves}) != 1:
        raise ValueError("the bands' gains differ in sign")
    for curve in curves:
        if curve.vtune[0] > VLO or curve.vtune[-1] < VHI:
            raise ValueError(f"{curve.name}: measured span {curve.vtune[0]:.3f}-{curve.vtune[-1]:.3f} V "
                             f"does not cover {VLO}-{VHI} V")
    return curves


def count(f, window):
    """fb cycles in a window with the chain at 16, the window starting on a counted edge."""
    return math.floor(f * window / CAL_DIVIDE)


def band_search(curves, n, fref=FREF):
    """Binary search at vmid for the count nearest N x 64 / 8, then the neighbour across the target."""
    target = round(n * fref * SEARCH_WINDOW / CAL_DIVIDE)
    counts = [count(float(curve(VMID)), SEARCH_WINDOW) for curve in curves]
    rising = counts[-1] > counts[0]
    if not all((b > a) if rising else (b < a) for a, b in zip(counts, counts[1:])):
        raise ValueError(f"band counts at vmid are not monotonic in the band code: {counts}")

    def order(code):  # search index 0 is the slowest band
        return code if rising else BANDS - 1 - code

    index = 0
    for bit in (4, 2, 1):
        if counts[order(index | bit)] <= target:
            index |= bit
    searched = order(index)
    neighbour = None
    if counts[searched] < target and index < BANDS - 1:
        neighbour = order(index + 1)
    kept = searched
    if neighbour is not None and abs(counts[neighbour] - target) < abs(counts[searched] - target):
        kept = neighbour
    return {"band": kept, "searched": searched, "neighbour": neighbour, "target": target, "counts": counts}


def chord_kvco(curve, counted=True):
    """Kvco over the trim's levels (0.45 to 0.70 V), with its sign: from its two counts (as the controller sees
    it) or exact."""
    if counted:
        low, high = count(float(curve(TRIM_LOW)), TRIM_WINDOW), count(float(curve(TRIM_HIGH)), TRIM_WINDOW)
        return (high - low) * CAL_DIVIDE / TRIM_WINDOW / (TRIM_HIGH - TRIM_LOW)
    return float(curve(TRIM_HIGH) - curve(TRIM_LOW)) / (TRIM_HIGH - TRIM_LOW)


def icp_table_of(icp_table):
    """A measured Icp per code (A, 32 entries), or None for the nominal (24 + code) x 6.25 uA. A mis-sized leg
    can make the measured table fall between codes, so only its sign is checked."""
    if icp_table is None:
        return None
    if isinstance(icp_table, (str, bytes, dict)) or not hasattr(icp_table, "__len__") or len(icp_table) != CODES:
        raise ValueError(f"Icp table needs {CODES} currents, index = code")
    table = np.array([_finite(value, f"Icp code {code}") for code, value in enumerate(icp_table)])
    if np.any(table <= 0):
        raise ValueError("Icp table must be positive")
    return table


def trim_constant():
    """K of the controller's rule code = round(K / (count_vhi - count_vlo)) - ICP_OFFSET."""
    return (DESIGN_PRODUCT * TRIM_WINDOW * (TRIM_HIGH - TRIM_LOW) / (CAL_DIVIDE * ICP_STEP * TRANSFER_RATIO * LOCAL_TO_CHORD))


def icp_for_kvco(kvco_chord, icp_table=None):
    """Trim code so that Icp x transfer ratio x Kvco_chord x local/chord stays at 400 uA x 350 MHz/V.

    The code follows the controller's nominal rule, code = round(P / (Kvco x ratios x 6.25 uA)) - 24, clamped
    to 0..31; a measured table gives only the current that the code then makes, since the logic never sees
    it. Returns (code, icp, clamp) with clamp -1 (held at 0), 0 or +1 (held at 31)."""
    kvco_chord = abs(_finite(kvco_chord, "chord Kvco"))
    if kvco_chord == 0:
        raise ValueError("chord Kvco must not be 0")
    table = icp_table_of(icp_table)
    wanted = round(DESIGN_PRODUCT / (kvco_chord * TRANSFER_RATIO * LOCAL_TO_CHORD * ICP_STEP)) - ICP_OFFSET
    code = min(max(wanted, 0), CODES - 1)
    clamp = (wanted > code) - (wanted < code)
    icp = float(table[code]) if table is not None else (ICP_OFFSET + code) * ICP_STEP
    return code, icp, clamp


def code_margin(code):
    """Steps between a code and the nearer end of the range."""
    return min(code, CODES - 1 - code)


def transfer_of(transfer, icp_table):
    """The measured PFD and pump transfer (a loop.Transfer), or None; its current must be the table's at some
    code, so that its ratio can be carried to the trimmed code."""
    if transfer is None:
        return None
    if not isinstance(transfer, Transfer):
        raise ValueError(f"transfer must be a loop.Transfer, not {type(transfer).__name__}")
    return transfer


def ratio_at(code, ratios):
    """The pump transfer's ratio at a code, on straight lines between the measured codes, held beyond them."""
    if not ratios:
        raise ValueError("no measured transfer ratios")
    codes = sorted(int(key) for key in ratios)
    values = [_finite(ratios[key], f"transfer ratio at code {key}") for key in sorted(ratios, key=int)]
    return float(np.interp(code, codes, values))


def operating_point(bands, n, icp_table, filter_values, fref=FREF, transfer=None, ratios=None, extra_delay=0.0):
    """Band, lock vtune, local and chord Kvco, trim code and Icp, and the loop's figures for one mode.

    The loop's Kpd is the trimmed code's DC current times the transfer's ratio at that code: interpolated over
    the measured codes where ratios ({code: ratio}) are given, else the measured transfer's slope at the static
    error over its own DC current, else 1. extra_delay is the divider's latency, in the loop gain."""
    if filter_values is None:
        raise ValueError("filter values are required: r1 c1 c2 r3 c3 measured at the corner")
    curves = tuning_curves(bands)
    search = band_search(curves, n, fref)
    curve = curves[search["band"]]
    fvco = n * fref
    target = round(fvco * TRIM_WINDOW / CAL_DIVIDE)
    low, high = sorted((count(float(curve(TRIM_LOW)), TRIM_WINDOW), count(float(curve(TRIM_HIGH)), TRIM_WINDOW)))
    reach = (high - low) / 2  # half the span each side: the lock point within 0.325-0.825 V
    if not low - reach <= target <= high + reach:
        raise CalibrationError(f"N = {n}: target count {target} outside band {search['band']}'s trim counts "
                               f"{low}-{high} extended by {reach:g} each side: cal_fail")
    vtune = curve.solve(fvco)
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        raise CalibrationError(f"N = {n}: lock vtune {vtune:.3f} V outside the window {WINDOW}")
    kvco_local = float(curve.slope(vtune))
    kvco_chord = chord_kvco(curve, counted=False)
    kvco_counted = chord_kvco(curve, counted=True)
    code, icp, clamp = icp_for_kvco(kvco_counted, icp_table)
    transfer = transfer_of(transfer, icp_table)

    def ratio_of(at_code):
        if ratios:
            return ratio_at(at_code, ratios)
        return transfer.ratio() if transfer is not None else 1.0

    ratio = ratio_of(code)
    # The pump's polarity follows the gain's sign at the level above, so the loop sees its magnitude.
    loop = Loop(icp=icp * ratio, kvco=abs(kvco_local), n=n, filter=Filter.of(filter_values), fref=fref,
                extra_delay=extra_delay)
    figures = loop.figures()

    # Each of the controller's windows reads floor or floor + 1 where the model reads floor, so its difference
    # lies within one count of the model's: the rows take the loop at every code that it can set.
    difference = high - low
    reachable = []
    for step in (-1, 0, 1):
        step_code, step_icp, _ = icp_for_kvco(kvco_counted * (difference + step) / difference, icp_table)
        reachable.append((step_code, Loop(icp=step_icp * ratio_of(step_code), kvco=abs(kvco_local), n=n,
                                          filter=Filter.of(filter_values), fref=fref,
                                          extra_delay=extra_delay).figures()))
    return {"n": n, "band": search["band"], "search": search, "vtune": vtune, "kvco_local": kvco_local,
            "kvco_chord": kvco_chord, "kvco_counted": kvco_counted, "code": code, "icp": icp, "clamp": clamp,
            "transfer_ratio": ratio, "kpd": icp * ratio, "code_margin": code_margin(code),
            "bw_mhz": figures["bw_mhz"], "pm_deg": figures["pm_deg"], "peaking_db": figures["peaking_db"],
            "codes_reachable": sorted({code for code, _ in reachable}),
            "bw_low_mhz": min(found["bw_mhz"] for _, found in reachable),
            "bw_high_mhz": max(found["bw_mhz"] for _, found in reachable),
            "pm_low_deg": min(found["pm_deg"] for _, found in reachable),
            "crossover_mhz": figures["crossover_mhz"], "loop": loop}


def spread_terms(point, filter_values):
    """Each loop-gain term's share at this operating point, as a fraction off the design centre.

    The gain terms multiply to Icp x transfer ratio x Kvco_local x R1 / N against 400 uA x 350 MHz/V x 3.6 k /
    30.5. The trim's target carries TRANSFER_RATIO and LOCAL_TO_CHORD, so each term is taken against them."""
    filter_values = Filter.of(filter_values)
    nominal_icp = (ICP_OFFSET + point["code"]) * ICP_STEP
    return {
        "count": point["kvco_chord"] / point["kvco_counted"] - 1,
        "half trim step": nominal_icp * abs(point["kvco_counted"]) * TRANSFER_RATIO * LOCAL_TO_CHORD / DESIGN_PRODUCT - 1,
        "local slope against chord": point["kvco_local"] / (point["kvco_chord"] * LOCAL_TO_CHORD) - 1,
        "N": DESIGN_N / point["n"] - 1,
        "Icp x R1": point["icp"] * filter_values.r1 / (nominal_icp * DESIGN_FILTER.r1) - 1,
        "pump transfer": point["transfer_ratio"] / TRANSFER_RATIO - 1,
        "C1 and C2": (filter_values.c1 / DESIGN_FILTER.c1 - 1, filter_values.c2 / DESIGN_FILTER.c2 - 1),
    }


def worst_case_sum(budget=None):
    """The budget's gain terms added, either way: the loop gain's worst-case spread after trim."""
    budget = SPREAD_BUDGET if budget is None else budget
    return sum(abs(budget[name]) for name in GAIN_TERMS)


def band_code_margins(bands):
    """The code that each band's counted chord would get, and its distance from the range's ends, every band."""
    curves = tuning_curves(bands)
    codes = [icp_for_kvco(chord_kvco(curve, counted=True))[0] for curve in curves]
    return codes, min(code_margin(code) for code in codes)


def loop_gain(terms):
    """Loop gain against the design centre, the product of the gain terms."""
    return math.prod(1 + terms[name] for name in GAIN_TERMS)


def budget_ends():
    """Design-centre loop with every gain term of the budget stacked one way, C1 and C2 both ways."""
    filter_values = DESIGN_FILTER
    ends = {}
    for end, sign in (("low", -1), ("high", 1)):
        gain = math.prod(1 + sign * SPREAD_BUDGET[name] for name in GAIN_TERMS)
        found = []
        for scale in (1 - SPREAD_BUDGET["C1 and C2"], 1, 1 + SPREAD_BUDGET["C1 and C2"]):
            shifted = Filter(filter_values.r1, filter_values.c1 * scale, filter_values.c2 * scale,
                             filter_values.r3, filter_values.c3)
            found.append(Loop(icp=DESIGN_ICP * gain, kvco=DESIGN_KVCO, n=DESIGN_N, filter=shifted).figures())
        ends[end] = {"gain": gain, "bw_min_mhz": min(f["bw_mhz"] for f in found),
                     "bw_max_mhz": max(f["bw_mhz"] for f in found), "pm_min_deg": min(f["pm_deg"] for f in found)}
    return ends


def worst(values, pick):
    """Lowest (pick=min) or highest (pick=max) of a non-empty list of finite figures."""
    values = [_finite(value, "figure") for value in values]
    if not values:
        raise ValueError("no figures to pick from")
    return pick(values)


def rows(bands, icp_table, filter_values, fref=FREF, transfer=None, ratios=None, extra_delay=0.0):
    """The model's loop rows after band search and trim, both modes, with the loop-gain spread and the
    trimmed code's distance from the range's ends (both modes, and over the codes of every band)."""
    if filter_values is None:
        raise ValueError("filter values are required: r1 c1 c2 r3 c3 measured at the corner")
    filter_values = Filter.of(filter_values)
    curves = tuning_curves(bands)
    table = icp_table_of(icp_table)
    modes = {n: operating_point(curves, n, table, filter_values, fref, transfer, ratios, extra_delay) for n in MODES}
    for point in modes.values():
        point.pop("loop")
        point["terms"] = spread_terms(point, filter_values)
        point["gain"] = loop_gain(point["terms"])
    by_gain = sorted(modes.values(), key=lambda point: point["gain"])
    actual = {end: {"n": point["n"], "gain": point["gain"], "bw_mhz": point["bw_mhz"], "pm_deg": point["pm_deg"]}
              for end, point in (("low", by_gain[0]), ("high", by_gain[-1]))}
    return {
        "bw_min_mhz": worst([point["bw_low_mhz"] for point in modes.values()], min),
        "bw_max_mhz": worst([point["bw_high_mhz"] for point in modes.values()], max),
        "pm_min_deg": worst([point["pm_low_deg"] for point in modes.values()], min),
        "peaking_max_db": worst([point["peaking_db"] for point in modes.values()], max),
        "icp_code_margin_min": worst([point["code_margin"] for point in modes.values()], min),
        "icp_code_margin_bands_min": band_code_margins(curves)[1],
        "modes": modes,
        "spread": {"budget": dict(SPREAD_BUDGET), "ends": actual, "budget_ends": budget_ends()},
    }


def budget_table(result):
    """The worst-case budget term by term beside each mode's actual term, and their sums: rows of
    (term, budget, {N: actual})."""
    table = [(name, SPREAD_BUDGET[name], {n: point["terms"][name] for n, point in result["modes"].items()})
             for name in GAIN_TERMS]
    table.append(("sum", worst_case_sum(), {n: sum(abs(point["terms"][name]) for name in GAIN_TERMS)
                                            for n, point in result["modes"].items()}))
    return table
