import math
import numbers

import numpy as np

from .loop import FREF, Filter, Loop

BAND = (10e3, 100e6)  # integration band of the jitter row
POINTS = 2001

# STATED REFERENCE PROFILE AT 200 MHZ (dBc/Hz)
REF_PN_10K_DBC = -135.0
REF_FLOOR_DBC = -155.0


class NoiseError(ValueError):
    """Missing, garbled or inconsistent noise data."""


def _number(value, name, positive=True):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise NoiseError(f"{name} = {value!r}: must be a finite number")
    if positive and value <= 0:
        raise NoiseError(f"{name} = {value!r}: must be above 0")
    return float(value)


def _array(values, name, positive=False, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise NoiseError(f"{name}: needs a list of at least 2 numbers")
    if size is not None and array.size != size:
        raise NoiseError(f"{name}: {array.size} values, expected {size}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name}: non-finite value")
    if positive and np.any(array <= 0):
        raise NoiseError(f"{name}: values must be above 0")
    return array


class Spectrum:
    """A one-sided power spectral density measured at rising frequencies, read log-log between its points."""

    def __init__(self, frequency, density, name="spectrum"):
        self.frequency = _array(frequency, f"{name} frequency", positive=True)
        self.density = _array(density, f"{name} density", size=self.frequency.size)
        if np.any(np.diff(self.frequency) <= 0):
            raise NoiseError(f"{name}: frequencies must rise")
        if np.any(self.density < 0):
            raise NoiseError(f"{name}: a power density below 0")
        self.name = name

    @classmethod
    def of(cls, value, name):
        if isinstance(value, cls):
            return value
        if not isinstance(value, dict) or set(value) != {"frequency", "psd"}:
            raise NoiseError(f"{name}: needs a mapping with frequency and psd")
        return cls(value["frequency"], value["psd"], name)

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.frequency[0] * (1 - 1e-9)) or np.any(f > self.frequency[-1] * (1 + 1e-9)):
            raise NoiseError(f"{self.name}: asked at {f.min():.3g}-{f.max():.3g} Hz, measured "
                             f"{self.frequency[0]:.3g}-{self.frequency[-1]:.3g} Hz")
        floor = max(float(self.density.max()) * 1e-30, 1e-300)
        logs = np.log(np.maximum(self.density, floor))
        return np.exp(np.interp(np.log(f), np.log(self.frequency), logs))


def offsets(band=BAND, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def integrate_jitter_s(f, ssb, f0, band=BAND):
    """rms jitter (s) of a carrier f0 from its single-sideband phase noise L(f) (linear, 1/Hz) over the band."""
    f, ssb = np.asarray(f, dtype=float), np.asarray(ssb, dtype=float)
    if f.shape != ssb.shape or f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("jitter: frequencies and L(f) of unequal shape or not rising")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise NoiseError("jitter: L(f) must be finite and at least 0")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("jitter: L(f) does not cover the band")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    phase_variance = 2 * np.trapezoid(ssb[inside], f[inside])
    return math.sqrt(phase_variance) / (2 * math.pi * _number(f0, "f0"))


def dbc(ssb):
    return 10 * np.log10(np.maximum(np.asarray(ssb, dtype=float), 1e-300))


# OSCILLATOR

def isf_fourier(phase, sensitivity, harmonics=6):
    """Least-squares Fourier series of the impulse sensitivity s(phase) (rad/C), phase in cycles, 0 to 1.

    Kicks land at uneven phases, so the series, not the raw points, is averaged over the cycle."""
    phase = _array(phase, "ISF phase")
    sensitivity = _array(sensitivity, "ISF sensitivity", size=phase.size)
    if np.any(phase < 0) or np.any(phase >= 1):
        raise NoiseError("ISF phase must lie in [0, 1) cycles")
    if phase.size < 2 * harmonics + 1:
        raise NoiseError(f"ISF: {phase.size} kicks cannot fit {harmonics} harmonics")
    order = np.sort(phase)
    if np.max(np.diff(np.concatenate((order, [order[0] + 1])))) > 0.25:
        raise NoiseError("ISF: the kicks leave a gap of more than a quarter cycle")
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, sensitivity, rcond=None)

    def series(x):
        x = np.asarray(x, dtype=float)
        value = np.full_like(x, coefficients[0])
        for k in range(1, harmonics + 1):
            value += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * x) + coefficients[2 * k] * np.sin(2 * np.pi * k * x)
        return value

    return series


def pair_flicker_pn(f, series, phase, flicker):
    """L(f) of the pair's flicker, each device's own low-frequency noise taken through the ISF at each bias point.

    A device's flicker is one slow source that the cycle modulates, so its phase gain is the mean of
    s(phase) sqrt(S(phase, f)) over the cycle, not the rms; the two devices are independent:
    L_pair = sum over devices of mean(s sqrt(S))^2 / (2 (2 pi f)^2)."""
    if not isinstance(flicker, dict) or set(flicker) != {"frequency", "devices"}:
        raise NoiseError("pair flicker needs frequency and devices")
    devices = flicker["devices"]
    if not isinstance(devices, dict) or len(devices) != 2:
        raise NoiseError("pair flicker needs the two devices of the pair")
    f = np.asarray(f, dtype=float)
    weights = series(phase)
    total = np.zeros_like(f)
    for name, rows in devices.items():
        if not isinstance(rows, (list, tuple)) or len(rows) != phase.size:
            raise NoiseError(f"pair flicker {name}: one spectrum a bias point needed, {phase.size} points")
        root = np.array([np.sqrt(Spectrum(flicker["frequency"], row, f"pair flicker {name}")(f)) for row in rows])
        total = total + np.mean(weights[:, None] * root, axis=0) ** 2
    return total / (2 * (2 * np.pi * f) ** 2)


def oscillator_pn(f, measured):
    """Free-running L(f) of the oscillator: the tank's white Norton current weighted by the ISF at each bias
    point, the pair's flicker through the same ISF, and the tail current's low-frequency noise through the
    measured current pushing.

    L_white = mean(s^2 S_w) / (2 (2 pi f)^2), L_tail = (K_I / f)^2 S_tail(f) / 2."""
    f = np.asarray(f, dtype=float)
    isf = measured["isf"]
    series = isf_fourier(isf["phase"], isf["sensitivity"])
    bias = measured["tank_noise"]
    phase = _array(bias["phase"], "bias-point phase")
    white = _array(bias["psd"], "bias-point white noise", size=phase.size)
    if np.any(white < 0) or np.any(phase < 0) or np.any(phase >= 1):
        raise NoiseError("bias points: phase in [0, 1) and noise at least 0")
    steps = np.diff(np.sort(phase))
    if phase.size < 8 or np.ptp(steps) > 1e-6 + 0.01 * steps.mean():
        raise NoiseError("bias points: need at least 8 evenly spaced phases over one cycle")
    weighted = float(np.mean(series(phase) ** 2 * white))
    white_part = weighted / (2 * (2 * np.pi * f) ** 2)
    tail = Spectrum.of(measured["tail_noise"], "tail current noise")
    pushing = abs(_number(measured["tail_pushing_hz_per_a"], "tail pushing", positive=False))
    tail_part = (pushing / f) ** 2 * tail(f) / 2
    if "pair_flicker" not in bias:
        raise NoiseError("bias points: the pair's flicker is missing")
    pair_part = pair_flicker_pn(f, series, phase, bias["pair_flicker"])
    return {"white": white_part, "tail": tail_part, "pair": pair_part, "s_eff_rms": math.sqrt(weighted)}


def fom_db(pn_dbc, f0, offset, power_w):
    """Oscillator figure of merit: PN - 20 log10(f0 / df) + 10 log10(P / 1 mW)."""
    return pn_dbc - 20 * math.log10(f0 / offset) + 10 * math.log10(_number(power_w, "oscillator power") / 1e-3)


def jitter_fom_db(jitter_s, power_w):
    """Loop figure of merit: 10 log10[(jitter / 1 s)^2 (power / 1 mW)]."""
    return 10 * math.log10(_number(jitter_s, "jitter") ** 2 * _number(power_w, "power") / 1e-3)


# LOOP SHAPING

def filter_noise_v2(f, values, r1_noise, r3_noise):
    """Open-loop noise voltage density at vtune (V^2/Hz) from the Norton currents across R1 and R3, the pump
    an ideal current source: nodes in, c1 and out solved at each frequency."""
    values = Filter.of(values)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g1, g3 = 1 / values.r1, 1 / values.r3
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = s * values.c2 + g1 + g3
    matrix[:, 0, 1] = matrix[:, 1, 0] = -g1
    matrix[:, 0, 2] = matrix[:, 2, 0] = -g3
    matrix[:, 1, 1] = s * values.c1 + g1
    matrix[:, 2, 2] = s * values.c3 + g3
    result = np.zeros(s.size)
    for across, density in (((0, 1), r1_noise), ((0, 2), r3_noise)):
        source = np.zeros((s.size, 3), dtype=complex)
        source[:, across[0]], source[:, across[1]] = 1, -1
        out = np.linalg.solve(matrix, source[..., None])[:, 2, 0]
        result += np.abs(out) ** 2 * density
    return result


def varactor_levels_fm(f, levels, gains):
    """Frequency noise (Hz^2/Hz) from the varactor levels: sum of g_k^2 S_k, plus 2 g_a g_b C_ab for each pair
    whose difference "a-b" is given, C_ab = (S_a + S_b - S_a-b) / 2 being their cross spectrum."""
    if not isinstance(levels, dict) or not isinstance(gains, dict) or not gains:
        raise NoiseError("varactor levels: noise and gain needed as mappings")
    singles = {name for name in levels if "-" not in name}
    if singles != set(gains):
        raise NoiseError("varactor levels: noise and gain needed for the same levels")
    gain = {name: _number(gains[name], f"gain of {name}", positive=False) for name in gains}
    density = {name: Spectrum.of(levels[name], f"{name} noise")(f) for name in levels}
    total = sum(gain[name] ** 2 * density[name] for name in singles)
    for pair in set(levels) - singles:
        first, _, second = pair.partition("-")
        if first not in singles or second not in singles:
            raise NoiseError(f"varactor levels: difference {pair} of unknown levels")
        cross = (density[first] + density[second] - density[pair]) / 2
        if np.any(cross ** 2 > density[first] * density[second] * (1 + 1e-6) + 1e-300):
            raise NoiseError(f"varactor levels: {pair} is not a difference of its two levels")
        total = total + 2 * gain[first] * gain[second] * cross
    return total


def reference_pn(f, pn_10k=REF_PN_10K_DBC, floor=REF_FLOOR_DBC):
    """Stated reference profile: a 1/f^2 slope through pn_10k at 10 kHz onto a flat floor (linear L, 1/Hz)."""
    f = np.asarray(f, dtype=float)
    return 10 ** (pn_10k / 10) * (10e3 / f) ** 2 + 10 ** (floor / 10)


def edge_timing(entry, rate, name):
    """One-sided timing PSD (s^2/Hz) of an edge sampled at rate: its in-band spectrum plus its wideband
    jitter, white over 0 to rate / 2. entry holds frequency, psd (s^2/Hz) and white_s (s rms)."""
    if not isinstance(entry, dict) or set(entry) != {"frequency", "psd", "white_s"}:
        raise NoiseError(f"edge {name}: needs frequency, psd and white_s")
    spectrum = Spectrum(entry["frequency"], entry["psd"], f"edge {name}")
    white = _number(entry["white_s"], f"edge {name} white_s", positive=False)

    def density(f):
        f = np.asarray(f, dtype=float)
        if np.any(f > rate / 2 * (1 + 1e-9)):
            raise NoiseError(f"edge {name} asked above its rate's Nyquist frequency")
        return spectrum(f) + 2 * white ** 2 / rate

    return density


def edge_ssb(f, entry, rate, name):
    """L(f) of an edge's timing noise, in phase of a clock at rate."""
    return (2 * np.pi * rate) ** 2 * edge_timing(entry, rate, name)(f) / 2


def gated(spectrum, duty, rate):
    """PSD of a noise current passed by a window of the given duty cycle at rate, below rate / 2.

    The window's DC term passes duty^2 S(f); its harmonics fold S near k x rate into the band, duty - duty^2
    in all, and are flat out to about rate / duty."""
    if not 0 < duty < 1:
        raise NoiseError(f"duty {duty} must lie between 0 and 1")
    harmonics = rate * np.arange(1, max(2, round(1 / duty)) + 1)
    harmonics = harmonics[harmonics <= spectrum.frequency[-1]]
    if harmonics.size == 0:
        raise NoiseError(f"{spectrum.name}: measured no higher than {spectrum.frequency[-1]:.3g} Hz, below the rate")
    folded = float(np.mean(spectrum(harmonics)))

    def density(f):
        return duty ** 2 * spectrum(f) + (duty - duty ** 2) * folded

    return density


LOOP_KEYS = {"icp", "kvco", "n", "filter"}
LOOP_OPTIONAL = {"ratio", "power_w", "fref", "delay"}


def loop_of(parameters):
    """The loop's parameters: icp (A), kvco (local gain at lock, Hz/V, either sign), n, filter (r1 c1 c2 r3 c3),
    and optionally ratio (the PFD and pump's transfer over Icp, 1 when not measured), power_w, fref and delay
    (the divider's latency, s)."""
    if not isinstance(parameters, dict):
        raise NoiseError("loop parameters must be a mapping")
    keys = set(parameters)
    if not LOOP_KEYS <= keys or not keys <= LOOP_KEYS | LOOP_OPTIONAL:
        raise NoiseError(f"loop parameters need {sorted(LOOP_KEYS)} and may have {sorted(LOOP_OPTIONAL)}, "
                         f"got {sorted(keys)}")
    kvco = abs(_number(parameters["kvco"], "Kvco", positive=False))
    if kvco == 0:
        raise NoiseError("Kvco must not be 0")
    ratio = _number(parameters.get("ratio", 1.0), "transfer ratio")
    fref = _number(parameters.get("fref", FREF), "fref")
    delay = _number(parameters.get("delay", 0.0), "delay", positive=False)
    try:
        loop = Loop(icp=_number(parameters["icp"], "Icp") * ratio, kvco=kvco, n=_number(parameters["n"], "N"),
                    filter=Filter.of(parameters["filter"]), fref=fref, extra_delay=delay)
    except ValueError as error:
        raise NoiseError(str(error)) from None
    power = parameters.get("power_w")
    return loop, ratio, None if power is None else _number(power, "power")


REQUIRED = ("f0", "oscillator_power_w", "isf", "tank_noise", "tail_noise", "tail_pushing_hz_per_a", "vvar_noise",
            "vvar_gain_hz_per_v", "pump_noise", "pump_duty", "filter_noise", "edge_noise", "out_buf_noise")


def shaped(measured, parameters, f=None):
    """L(f) at the output of every source after its transfer through the loop, with the free-running oscillator."""
    if not isinstance(measured, dict):
        raise NoiseError("measured noise data must be a mapping")
    missing = [name for name in REQUIRED if name not in measured]
    if missing:
        raise NoiseError(f"measured noise data lacks {missing}")
    f = offsets() if f is None else np.asarray(f, dtype=float)
    f0 = _number(measured["f0"], "f0")
    loop, ratio, _ = loop_of(parameters)
    n, fref, gain = loop.n, loop.fref, loop.kvco
    closed = np.abs(loop.closed_loop(f)) ** 2
    error = np.abs(loop.error_transfer(f)) ** 2
    kpd = loop.icp / (2 * np.pi)  # A/rad

    # oscillator: high-pass
    oscillator = oscillator_pn(f, measured)
    free = oscillator["white"] + oscillator["tail"] + oscillator["pair"]

    # pump and bias: the noise gated by the switches' window
    pump = Spectrum.of(measured["pump_noise"], "pump noise")
    duty = _number(measured["pump_duty"], "pump duty")
    pump_density = gated(pump, duty, fref)(f)
    pump_ssb = n ** 2 * closed * pump_density / kpd ** 2 / 2
    vvar_ssb = (varactor_levels_fm(f, measured["vvar_noise"], measured["vvar_gain_hz_per_v"]) / f ** 2) * error / 2

    # filter resistors: their own transfer to vtune, then the oscillator's gain
    resistors = measured["filter_noise"]
    if not isinstance(resistors, dict) or set(resistors) != {"frequency", "r1", "r3"}:
        raise NoiseError("filter noise needs frequency, r1 and r3")
    r1 = Spectrum(resistors["frequency"], resistors["r1"], "R1 noise")(f)
    r3 = Spectrum(resistors["frequency"], resistors["r3"], "R3 noise")(f)
    filter_ssb = (gain / f) ** 2 * filter_noise_v2(f, loop.filter, r1, r3) * error / 2

    # reference-like edges: low-pass times N^2
    edges = measured["edge_noise"]
    if not isinstance(edges, dict) or not edges:
        raise NoiseError("edge noise needs a mapping of edge name to its timing noise")
    edges_ssb = n ** 2 * closed * sum(edge_ssb(f, entry, fref, name) for name, entry in edges.items())

    # output buffer: outside the loop, edges at f0
    out_ssb = edge_ssb(f, measured["out_buf_noise"], f0, "out_buf")

    return {
        "f": f,
        "loop": loop,
        "free_running": free,
        "sources": {
            "oscillator": free * error,
            "pump_bias": pump_ssb + vvar_ssb,
            "filter": filter_ssb,
            "edges": edges_ssb,
            "out_buf": out_ssb,
        },
        "parts": {"oscillator_white": oscillator["white"] * error, "oscillator_tail": oscillator["tail"] * error,
                  "oscillator_pair": oscillator["pair"] * error,
                  "pump": pump_ssb, "vvar": vvar_ssb},
        "reference": n ** 2 * closed * reference_pn(f),
        "s_eff_rms": oscillator["s_eff_rms"],
    }


def jitter(measured, parameters):
    """Integrated jitter 10 kHz-100 MHz and its sources, the oscillator's PN and FoM, and the loop's FoM
    where the power is given. parameters as loop_of takes them."""
    _, ratio, power_w = loop_of(parameters)
    curves = shaped(measured, parameters)
    f0 = _number(measured["f0"], "f0")
    f = curves["f"]
    figures = {}
    total = np.zeros_like(f)
    for name, ssb in curves["sources"].items():
        figures[f"jitter_{name}_ps"] = integrate_jitter_s(f, ssb, f0) * 1e12
        total = total + ssb
    jitter_s = integrate_jitter_s(f, total, f0)
    figures["jitter_rms_ps"] = jitter_s * 1e12
    figures["jitter_with_ref_ps"] = integrate_jitter_s(f, total + curves["reference"], f0) * 1e12
    figures["jitter_ref_ps"] = integrate_jitter_s(f, curves["reference"], f0) * 1e12
    one_mhz = oscillator_pn(np.array([1e6]), measured)
    pn = float(dbc(one_mhz["white"] + one_mhz["tail"] + one_mhz["pair"])[0])
    figures["vco_pn_1mhz_dbc"] = pn
    for part in ("white", "tail", "pair"):
        figures[f"vco_pn_{part}_1mhz_dbc"] = float(dbc(one_mhz[part])[0])
    figures["vco_fom_db"] = fom_db(pn, f0, 1e6, measured["oscillator_power_w"])
    figures["pn_1mhz_dbc"] = float(dbc(np.interp(1e6, f, total)))
    if power_w is not None:
        figures["jitter_fom_db"] = jitter_fom_db(jitter_s, power_w)
    figures["transfer_ratio"] = float(ratio)
    figures["bw_mhz"] = curves["loop"].bandwidth() / 1e6
    return figures
