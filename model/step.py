import math
import numbers
from math import factorial

import numpy as np
from scipy import signal
from scipy.optimize import brentq

from .loop import FREF, Filter
from .trim import WINDOW, Curve

GAUSS_NODES = (0.5 - math.sqrt(0.15), 0.5, 0.5 + math.sqrt(0.15))
GAUSS_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)


def _number(value, name, above=None):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: must be a finite number")
    if above is not None and not value > above:
        raise ValueError(f"{name} = {value!r}: must be above {above}")
    return float(value)


def pade_delay(delay, order):
    """Padé (order, order) of exp(-s delay), as (numerator, denominator) high power first."""
    coefficients = [factorial(2 * order - k) * factorial(order)
                    / (factorial(2 * order) * factorial(k) * factorial(order - k)) for k in range(order + 1)]
    numerator = np.array([c * (-delay) ** k for k, c in enumerate(coefficients)])[::-1]
    denominator = np.array([c * delay ** k for k, c in enumerate(coefficients)])[::-1]
    return numerator, denominator


def linear_step(loop, times, dphi=1.0, pade_order=4):
    """Phase error after a reference phase step dphi at t = 0: dphi x step response of E = 1 / (1 + L).

    L = Icp Kvco / N x (1 + s R1 C1) / (s^2 (a2 s^2 + a1 s + a0)) x exp(-s delay), the delay by Padé.
    Time is scaled by the crossover to keep the polynomials well conditioned."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("times must be a rising array of at least 2 finite values")
    scale = 2 * math.pi * loop.crossover()
    zero, pole = loop.filter.polynomials()
    gain_numerator = loop.icp * loop.kvco / loop.n * zero
    gain_denominator = np.polymul(pole, [1.0, 0.0])
    delay_numerator, delay_denominator = pade_delay(loop.delay, pade_order) if loop.delay > 0 else ([1.0], [1.0])
    forward = np.polymul(gain_numerator, delay_numerator)
    backward = np.polymul(gain_denominator, delay_denominator)

    def scaled(polynomial):
        polynomial = np.asarray(polynomial, dtype=float)
        return polynomial * scale ** np.arange(len(polynomial) - 1, -1, -1)

    numerator = scaled(backward)
    denominator = np.polyadd(numerator, scaled(forward))
    numerator, denominator = numerator / denominator[0], denominator / denominator[0]
    _, response = signal.step(signal.lti(numerator, denominator), T=times * scale)
    return dphi * response


class FilterNetwork:
    """Nodes in, c1, out with C2, C1, C3 to ground, in modal form; nodes without capacitance are solved away."""

    def __init__(self, filter_values):
        values = Filter.of(filter_values)
        capacitance = np.array([values.c2, values.c1, values.c3])
        conductance = np.zeros((3, 3))

        def branch(a, b, resistance):
            g = 1 / resistance
            conductance[[a, b], [a, b]] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

        branch(0, 1, values.r1)
        nodes = [0, 1, 2]
        if values.r3 > 0:
            branch(0, 2, values.r3)
        else:
            capacitance[0] += capacitance[2]
            nodes = [0, 1]
        source = np.array([1.0, 0.0, 0.0])
        dynamic = [node for node in nodes if capacitance[node] > 0]
        algebraic = [node for node in nodes if capacitance[node] == 0]
        g_dd = conductance[np.ix_(dynamic, dynamic)]
        if algebraic:
            g_aa_inverse = np.linalg.inv(conductance[np.ix_(algebraic, algebraic)])
            g_da = conductance[np.ix_(dynamic, algebraic)]
            g_ad = conductance[np.ix_(algebraic, dynamic)]
            reduced = g_dd - g_da @ g_aa_inverse @ g_ad
            drive = source[dynamic] - g_da @ g_aa_inverse @ source[algebraic]
        else:
            reduced, drive = g_dd, source[dynamic]

        # node voltages = state_map @ v_dynamic + current_map x i
        state_map = np.zeros((3, len(dynamic)))
        current_map = np.zeros(3)
        state_map[dynamic, range(len(dynamic))] = 1
        if algebraic:
            state_map[algebraic] = -g_aa_inverse @ g_ad
            current_map[algebraic] = g_aa_inverse @ source[algebraic]
        if values.r3 == 0:
            state_map[2], current_map[2] = state_map[0], current_map[0]

        root = np.sqrt(capacitance[dynamic])
        rates, modes = np.linalg.eigh(reduced / np.outer(root, root))
        rates[np.abs(rates) < 1e-9 * np.max(np.abs(rates))] = 0.0
        self.rates = rates  # 1/s, one at 0: the total charge
        self.to_modes = modes.T * root  # modal state = to_modes @ v_dynamic
        self.input = modes.T @ (drive / root)
        self.out_row = state_map[2] @ (modes / root[:, None])
        self.out_current = current_map[2]
        self.in_row = state_map[0] @ (modes / root[:, None])
        self.in_current = current_map[0]

    def rest(self, voltage):
        """Modal state with every node at the voltage and no current."""
        return self.to_modes @ np.full(len(self.rates), voltage)

    def evolve(self, state, current, tau):
        """Modal states after tau (array, s) at a constant current: one row per tau."""
        tau = np.asarray(tau, dtype=float)[..., None]
        decay = np.exp(-self.rates * tau)
        with np.errstate(divide="ignore", invalid="ignore"):
            charge = np.where(self.rates > 0, -np.expm1(-self.rates * tau) / self.rates, tau)
        return decay * state + charge * self.input * current

    def vout(self, states, current):
        return states @ self.out_row + self.out_current * current

    def vin(self, states, current):
        return states @ self.in_row + self.in_current * current


class Table:
    """An oscillator table: f(vtune) by straight lines between measured (vtune, f_hz) points, the end lines
    run on past the ends. ngspice's pwl() in the settling run's behavioural oscillator reads the same points
    the same way."""

    def __init__(self, points):
        try:
            pairs = sorted((_number(v, "table vtune"), _number(f, "table frequency", above=0)) for v, f in points)
        except (TypeError, ValueError) as error:
            raise ValueError(f"oscillator table: needs (vtune, f_hz) pairs of finite numbers ({error})") from None
        if len(pairs) < 2:
            raise ValueError(f"oscillator table: needs at least 2 points, got {len(pairs)}")
        self.vtune = np.array([v for v, _ in pairs])
        self.f = np.array([f for _, f in pairs])
        steps = np.diff(self.f)
        if np.any(np.diff(self.vtune) <= 0):
            raise ValueError("oscillator table: repeated vtune points")
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ValueError("oscillator table: frequency must be monotonic in vtune")
        self.sign = 1 if steps[0] > 0 else -1

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.interp(v, self.vtune, self.f)
        below = self.f[0] + (v - self.vtune[0]) * (self.f[1] - self.f[0]) / (self.vtune[1] - self.vtune[0])
        above = self.f[-1] + (v - self.vtune[-1]) * (self.f[-1] - self.f[-2]) / (self.vtune[-1] - self.vtune[-2])
        return np.where(v < self.vtune[0], below, np.where(v > self.vtune[-1], above, inside))

    def solve(self, f):
        """vtune where the table reaches f (Hz)."""
        order = np.argsort(self.f)
        if not self.f.min() <= f <= self.f.max():
            raise ValueError(f"oscillator table: {f / 1e9:.4f} GHz outside {self.f.min() / 1e9:.4f}-"
                             f"{self.f.max() / 1e9:.4f} GHz")
        return float(np.interp(f, self.f[order], self.vtune[order]))

    def points(self):
        return list(zip(self.vtune.tolist(), self.f.tolist()))


class Transfer:
    """The PFD and pump's charge into the filter per reference cycle against phase error (fb minus ref), by
    straight lines between measured points. Past the ends the pulse is long and the extra charge of its edges
    no longer changes, so the curve runs on at the DC current's slope."""

    def __init__(self, errors, charges):
        errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
        if errors.ndim != 1 or errors.shape != charges.shape:
            raise ValueError("pump transfer: errors and charges must be lists of equal length")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise ValueError("pump transfer: non-finite value")
        order = np.argsort(errors)
        self.errors, self.charges = errors[order], charges[order]
        if np.any(np.diff(self.errors) <= 0):
            raise ValueError("pump transfer: repeated errors")
        if np.count_nonzero(self.errors > 0) < 2 or np.count_nonzero(self.errors < 0) < 2:
            raise ValueError("pump transfer: needs two or more points on each side of zero error")
        slope = np.polyfit(self.errors, self.charges, 1)[0]
        if slope == 0:
            raise ValueError("pump transfer: the charge does not follow the error")
        self.sign = 1 if slope > 0 else -1

    def excess(self, error, nominal_slope):
        """Charge beyond nominal_slope x error (C), held at its end values past the measured errors."""
        return float(np.interp(error, self.errors, self.charges - nominal_slope * self.errors))

    def zero(self):
        """Error at which the measured charge crosses zero: the loop's static phase error."""
        crossing = np.flatnonzero(np.sign(self.charges[:-1]) * np.sign(self.charges[1:]) <= 0)
        if crossing.size == 0:
            raise ValueError("pump transfer: the charge does not cross zero inside the measured errors")
        a = crossing[0]
        if self.charges[a + 1] == self.charges[a]:
            return float(self.errors[a])
        return float(self.errors[a] - self.charges[a] * (self.errors[a + 1] - self.errors[a])
                     / (self.charges[a + 1] - self.charges[a]))


def oscillator_curve(curve):
    """A frequency (Hz) from vtune (V): a Table, a callable taking arrays, or (vtune, f_hz) points."""
    if callable(curve):
        return curve
    return Curve(curve, "oscillator curve")


def lock_vtune(frequency, target, span=WINDOW):
    """vtune where the curve reaches the target, searched over the span."""
    if isinstance(frequency, (Curve, Table)):
        return frequency.solve(target)
    low, high = (float(frequency(np.array(v))) - target for v in span)
    if not low * high < 0:
        raise ValueError(f"curve does not pass {target / 1e9:.4f} GHz over {span} V")
    return brentq(lambda v: float(frequency(np.array(v))) - target, *span, xtol=1e-12)


def settle(curve, icp, n, filter_values, dv, dphi, cycles, extra_delay=0.0, fref=FREF, transfer=None):
    """Phase error at each reference edge, event by event, from vtune off lock by dv and a reference step dphi.

    Reference edges fall at t = k / fref. The filter starts at rest at the lock vtune plus dv, and the
    oscillator's phase is set so that, left alone, its first fb edge would fall at t = dphi, that is the
    reference leads by dphi. Each cycle the tri-state PFD turns the pump on from the first edge to the
    second (up when the reference leads, its sign following the gain's), extra_delay later; the filter moves
    exactly between events and
    fb edges come where the integral of f(vtune) / N reaches a whole cycle.
    transfer, a measured (errors in s, charges in C per cycle) curve, makes each cycle's charge follow it: the
    pulse carries Icp and its end adds the measured charge beyond Icp x error. Without it the charge is Icp x error.
    The error of a cycle is t_fb - t_ref (positive when the reference leads)."""
    frequency = oscillator_curve(curve)
    icp, n, fref = (_number(value, name, above=0) for value, name in ((icp, "icp"), (n, "n"), (fref, "fref")))
    dv, dphi, extra_delay = (_number(value, name) for value, name in ((dv, "dv"), (dphi, "dphi"),
                                                                       (extra_delay, "extra_delay")))
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles = {cycles!r}: must be a whole number above 0")
    if extra_delay < 0:
        raise ValueError("extra_delay must be at least 0")
    if transfer is not None and not isinstance(transfer, Transfer):
        transfer = Transfer(*transfer)
    network = FilterNetwork(filter_values)
    period = 1 / fref
    vlock = lock_vtune(frequency, n * fref)
    start_frequency = float(frequency(np.array(vlock + dv)))
    if not start_frequency > 0:
        raise ValueError("curve gives no positive frequency at the start")
    # pump polarity: up raises vtune where the gain is positive and lowers it where it is negative
    polarity = 1.0 if float(frequency(np.array(vlock + 1e-3))) > float(frequency(np.array(vlock - 1e-3))) else -1.0
    if transfer is not None and transfer.sign != polarity:
        raise ValueError("pump transfer: its charge follows the error with the sign opposite to the loop's")

    fastest = max(network.rates) if len(network.rates) else 0.0
    longest_step = min(period / 32, max(1 / fastest if fastest else period, period / 256))
    nodes, weights = np.array(GAUSS_NODES), np.array(GAUSS_WEIGHTS)

    t = min(0.0, dphi)
    state = network.rest(vlock + dv)
    current = 0.0
    phase = n - max(dphi, 0.0) * start_frequency  # oscillator cycles since the last fb edge
    next_ref = 0.0
    changes = []  # scheduled pump currents and charges (time, current or None, charge)
    up = dn = False
    up_time = dn_time = 0.0
    cycle_of, vtune_at_ref = [], {}
    found = {"cycle": [], "t_ref": [], "error": [], "vtune": []}
    slips = 0

    def integral(tau, length):
        """Oscillator cycles over [tau, tau + length] at the present current."""
        points = tau + length * nodes
        return length * float(weights @ frequency(network.vout(network.evolve(state, current, points), current)))

    def pfd(edge):
        nonlocal up, dn, up_time, dn_time, slips
        if edge == "ref":
            vtune_at_ref[round(t / period)] = float(network.vout(state, current))
            if dn:
                record(t, dn_time - t)
                dn = False
            elif up:
                slips += 1
            else:
                up, up_time = True, t
        else:
            if up:
                record(up_time, t - up_time)
                up = False
            elif dn:
                slips += 1
            else:
                dn, dn_time = True, t
        changes.append((t + extra_delay, polarity * icp * (up - dn), 0.0))

    def record(ref_time, error):
        if transfer is not None:
            changes.append((t + extra_delay, None, transfer.excess(error, polarity * icp)))
        cycle = round(ref_time / period)
        found["cycle"].append(cycle)
        found["t_ref"].append(ref_time)
        found["error"].append(error)
        found["vtune"].append(vtune_at_ref[cycle])

    while len(found["error"]) < cycles:
        if changes and changes[0][0] <= t:
            _, new_current, charge = changes.pop(0)
            if new_current is not None:
                current = new_current
            if charge:
                state = state + network.input * charge
            continue
        if phase >= n:
            phase -= n
            pfd("fb")
            continue
        if next_ref <= t:
            next_ref += period
            pfd("ref")
            continue

        # advance to the next known event unless an fb edge comes first
        end = min(next_ref, changes[0][0]) if changes else next_ref
        span = end - t
        steps = max(1, math.ceil(span / longest_step))
        length = span / steps
        points = (np.arange(steps)[:, None] + nodes) * length
        rates = frequency(network.vout(network.evolve(state, current, points.ravel()), current)).reshape(points.shape)
        if not np.all(np.isfinite(rates)) or np.any(rates <= 0):
            raise ValueError(f"curve gives no positive frequency near t = {t:.3e} s")
        reached = phase + np.cumsum(length * rates @ weights)
        if reached[-1] < n:
            state, phase, t = network.evolve(state, current, span), float(reached[-1]), end
            continue
        step = int(np.argmax(reached >= n))
        before = phase + (reached[step - 1] - phase if step else 0.0)
        start = step * length
        need = n - before
        tau = need / rates[step, 1]
        for _ in range(30):
            rate = float(frequency(network.vout(network.evolve(state, current, start + tau), current)))
            correction = (integral(start, tau) - need) / rate
            tau -= correction
            if abs(correction) < 1e-20:
                break
        else:
            raise ArithmeticError("fb edge search did not converge")
        state, phase, t = network.evolve(state, current, start + tau), float(n), t + start + tau

    result = {name: np.array(values[:cycles]) for name, values in found.items()}
    result.update(vlock=vlock, slips=slips)
    return result


def mismatch_pct(model_errors, measured_errors, step, tail=20):
    """Largest difference of the two trajectories' departures from their own final values (the mean of the
    last `tail` cycles), over the measured cycles, as a percentage of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if _number(step, "step") == 0:
        raise ValueError("step must not be 0")
    if model_errors.ndim != 1 or measured_errors.ndim != 1 or len(measured_errors) == 0:
        raise ValueError("phase errors must be non-empty lists, one value a cycle")
    if len(model_errors) < len(measured_errors):
        raise ValueError(f"model has {len(model_errors)} cycles, fewer than the {len(measured_errors)} measured")
    if isinstance(tail, bool) or not isinstance(tail, numbers.Integral) or not 0 < tail <= len(measured_errors):
        raise ValueError(f"tail = {tail!r}: must be a whole number from 1 to the measured cycles")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise ValueError("phase errors must be finite")
    model_errors = model_errors[:len(measured_errors)]
    model_departure = model_errors - np.mean(model_errors[-tail:])
    measured_departure = measured_errors - np.mean(measured_errors[-tail:])
    return float(np.max(np.abs(model_departure - measured_departure)) / abs(step) * 100)
