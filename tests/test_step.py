import math

import numpy as np
import pytest
from scipy import signal

from model import step
from model.loop import DESIGN_FILTER, DESIGN_LOOP, Filter, Loop

SECOND_ORDER = Filter(r1=3.6e3, c1=80e-12, c2=0.0, r3=0.0, c3=0.0)
VOLTS = np.arange(0.25, 0.9001, 0.05)


# STEP

def linear(f0, kvco, v0=0.5):
    return lambda v: f0 + kvco * (np.asarray(v) - v0)


def test_event_model_by_hand():
    # C2 = C3 = 0: vtune = vC1 + R1 i. Icp 400 uA, Kvco 350 MHz/V, R1 1 k, C1 80 pF, N 30, f0 6 GHz, dphi 100 ps
    # during a pulse f = f0 + dF + a t with dF = Kvco Icp R1 = 140 MHz and a = Kvco Icp / C1 = 1.75e15 Hz/s
    # first fb edge: (f0 + dF) e0 + a e0^2 / 2 = dphi f0, e0 = 97.7185 ps; then C1 holds d = a e0 = 171.0 kHz
    # cycles left at the next ref edge R = N - (f0 + d)(T - e0) = 0.58547; (f0 + d + dF) e1 + a e1^2 / 2 = R,
    # e1 = 95.3499 ps
    icp, kvco, n, fref, dphi = 400e-6, 350e6, 30, 200e6, 100e-12
    f0, period, df, a = n * fref, 1 / fref, kvco * icp * 1e3, kvco * icp / 80e-12
    e0 = (-(f0 + df) + math.sqrt((f0 + df) ** 2 + 2 * a * dphi * f0)) / a
    left = n - (f0 + a * e0) * (period - e0)
    e1 = (-(f0 + a * e0 + df) + math.sqrt((f0 + a * e0 + df) ** 2 + 2 * a * left)) / a
    assert (e0, e1) == (pytest.approx(97.7185e-12, rel=1e-6), pytest.approx(95.3499e-12, rel=1e-6))
    for values in ({"r1": 1e3, "c1": 80e-12, "c2": 0, "r3": 0, "c3": 0},
                   {"r1": 1e3, "c1": 80e-12, "c2": 0, "r3": 2e3, "c3": 0}):
        result = step.settle(linear(f0, kvco), icp, n, values, 0.0, dphi, 2)
        assert result["error"] == pytest.approx([e0, e1], rel=1e-9)
        assert result["vtune"][1] == pytest.approx(0.5 + icp * e0 / 80e-12, rel=1e-12)


def test_event_model_frequency_offset():
    # vtune 20 mV high and no step: edges meet at t = 0, the next fb edge comes at N / (f0 + 7 MHz),
    # 30.5 / 6.107 GHz - 5 ns = -5.7311 ps (fb early), before the pump has acted
    result = step.settle(linear(6.1e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.02, 0.0, 2)
    assert result["error"][0] == 0
    assert result["error"][1] == pytest.approx(30.5 / 6.107e9 - 5e-9, rel=1e-9)
    assert result["error"][1] < 0


def test_event_model_delay_after_the_first_edge():
    # pump 150 ps late: the oscillator runs untouched until its fb edge at dphi = 100 ps
    result = step.settle(linear(6.1e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.0, 100e-12, 3, extra_delay=150e-12)
    assert result["error"][0] == pytest.approx(100e-12, rel=1e-9)
    early = step.settle(linear(6.1e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.0, 100e-12, 3)
    assert result["error"][2] > early["error"][2]


def small_signal(loop, dphi, cycles):
    """e_k = dphi - Kvco Icp / f0 sum_j e_j g((k - j) T), g the integral of Zt's impulse response, from the
    polynomials through scipy alone; pulses as charge impulses at the ref edges."""
    scale = 2 * np.pi * 1e6
    numerator, denominator = loop.filter.polynomials()
    denominator = np.polymul(denominator, [1.0, 0.0])
    numerator_p = numerator * scale ** np.arange(len(numerator) - 1, -1, -1)
    denominator_p = denominator * scale ** np.arange(len(denominator) - 1, -1, -1)
    times = np.arange(cycles + 1) / loop.fref
    _, response = signal.impulse(signal.lti(numerator_p, denominator_p), T=times * scale)
    charge_response = response * scale
    errors = np.zeros(cycles)
    for k in range(cycles):
        errors[k] = dphi - loop.kvco * loop.icp / (loop.n * loop.fref) * sum(
            errors[j] * charge_response[k - j] for j in range(k))
    return errors


def test_event_model_against_small_signal_model():
    # a 1 ps step keeps the pulses short: the event model and the sampled linear loop agree within 0.01 % of the step
    expected = small_signal(DESIGN_LOOP, 1e-12, 150)
    result = step.settle(linear(6.1e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.0, 1e-12, 150)
    assert np.max(np.abs(result["error"] - expected)) < 1e-4 * 1e-12
    mirrored = step.settle(linear(6.1e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.0, -1e-12, 150)
    assert np.max(np.abs(mirrored["error"] + expected)) < 1e-4 * 1e-12


def test_event_model_settles_from_the_bench_start():
    # 20 mV off and 100 ps: settled within 1 % of the step after 2 us, with points instead of a callable
    points = [(v, 6.1e9 + 350e6 * (v - 0.5) + 100e6 * (v - 0.5) ** 2) for v in VOLTS]
    result = step.settle(points, 400e-6, 30.5, DESIGN_FILTER, 0.02, 100e-12, 600)
    assert result["slips"] == 0
    assert list(result["cycle"][:3]) == [0, 1, 2]
    assert np.max(np.abs(result["error"][400:])) < 1e-12
    assert result["vtune"][-1] == pytest.approx(result["vlock"], abs=1e-5)


def test_event_model_with_falling_gain():
    # The curve mirrored about 0.5 V (gain -350 MHz/V) with the start mirrored too (dv -> -dv): the pump's
    # polarity follows the gain, so the phase errors are those of the rising curve, cycle for cycle.
    rising = step.settle(linear(6.1e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.02, 100e-12, 200)
    falling = step.settle(linear(6.1e9, -350e6), 400e-6, 30.5, DESIGN_FILTER, -0.02, 100e-12, 200)
    assert falling["slips"] == 0
    assert np.allclose(falling["error"], rising["error"], atol=1e-15)
    assert falling["vtune"][-1] == pytest.approx(1.0 - rising["vtune"][-1], abs=1e-6)


def test_linear_step_second_order():
    # C2 = C3 = 0, no delay, R1 1.8 k: zeta = 0.5499, wn = 7.6376e6 rad/s;
    # E = s^2 / (s^2 + 2 zeta wn s + wn^2), e(t) = exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)
    loop = Loop(icp=400e-6, kvco=350e6, n=30, filter=Filter(r1=1.8e3, c1=80e-12, c2=0, r3=0, c3=0), pfd_delay=False)
    wn = math.sqrt(400e-6 * 350e6 / (30 * 80e-12))
    zeta = wn * 1.8e3 * 80e-12 / 2
    damped = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 2e-6, 401)
    expected = np.exp(-zeta * wn * times) * (np.cos(damped * times) - zeta * wn / damped * np.sin(damped * times))
    assert zeta == pytest.approx(0.54991, rel=1e-4)
    assert np.max(np.abs(step.linear_step(loop, times) - expected)) < 1e-6


def test_linear_step_near_the_event_model():
    # the continuous loop with the half-period delay stays within 7 % of the step of the sampled one
    times = np.arange(200) / 200e6
    expected = small_signal(DESIGN_LOOP, 1.0, 200)
    assert np.max(np.abs(step.linear_step(DESIGN_LOOP, times) - expected)) < 0.07


def test_mismatch_counts_departures_not_offsets():
    # a static offset of 0.1 in one run is no mismatch; then departures differing by 0.2 at cycle 1 are 20 %,
    # whichever run is the model
    model = np.array([1.0, 0.5, 0.0, 0.0, 0.0])
    assert step.mismatch_pct(model, model + 0.1, 1.0, tail=2) == pytest.approx(0.0, abs=1e-12)
    measured = np.array([1.1, 0.8, 0.1, 0.1, 0.1])
    assert step.mismatch_pct(model, measured, 1.0, tail=2) == pytest.approx(20.0)
    assert step.mismatch_pct(measured, model, -1.0, tail=2) == pytest.approx(20.0)
    assert step.mismatch_pct([100e-12, 50e-12, 0.0], [110e-12, 45e-12, 0.0], 100e-12, tail=1) == pytest.approx(10.0)


@pytest.mark.parametrize("model_errors, measured_errors, step_size", [
    ([1.0, 0.5], [], 1.0),
    ([1.0, 0.5], [1.0, float("nan")], 1.0),
    ([1.0], [1.0, 0.5], 1.0),
    ([1.0, 0.5], [1.0, 0.5], 0.0),
])
def test_garbled_mismatch_raises(model_errors, measured_errors, step_size):
    with pytest.raises(ValueError):
        step.mismatch_pct(model_errors, measured_errors, step_size, tail=1)
    with pytest.raises(ValueError):
        step.mismatch_pct([1.0, 0.5], [1.0, 0.5], 1.0, tail=3)


def test_garbled_settle_raises():
    curve = linear(6.1e9, 350e6)
    with pytest.raises(ValueError):
        step.settle(curve, 400e-6, 30.5, DESIGN_FILTER, 0.02, 100e-12, 0)
    with pytest.raises(ValueError):
        step.settle(curve, 400e-6, 30.5, DESIGN_FILTER, float("nan"), 100e-12, 10)
    with pytest.raises(ValueError):
        step.settle(linear(5.0e9, 350e6), 400e-6, 30.5, DESIGN_FILTER, 0.0, 100e-12, 10)
    with pytest.raises(ValueError):
        step.settle([(0.3, 6.0e9), (0.5, 5.9e9)], 400e-6, 30.5, DESIGN_FILTER, 0.0, 100e-12, 10)
    with pytest.raises(ValueError):
        step.settle(curve, 400e-6, 30.5, {"r1": 3.6e3}, 0.0, 100e-12, 10)


# OSCILLATOR TABLE

def test_table_is_straight_lines_run_on_past_the_ends():
    table = step.Table([(0.5, 6.0e9), (0.3, 6.2e9), (0.7, 5.9e9)])
    assert table.sign == -1
    assert table(0.4) == pytest.approx(6.1e9)
    assert table(0.6) == pytest.approx(5.95e9)
    assert table(0.2) == pytest.approx(6.3e9) and table(0.9) == pytest.approx(5.8e9)
    assert table(np.array([0.2, 0.4])) == pytest.approx([6.3e9, 6.1e9])
    assert table.solve(6.05e9) == pytest.approx(0.45)
    assert table.points() == [(0.3, 6.2e9), (0.5, 6.0e9), (0.7, 5.9e9)]
    with pytest.raises(ValueError):
        table.solve(6.3e9)


@pytest.mark.parametrize("points", [[(0.3, 6.0e9)], [(0.3, 6.0e9), (0.3, 6.1e9)], [(0.3, 6.0e9), (0.5, float("nan"))],
                                    [(0.3, 6.0e9), (0.4, 6.1e9), (0.5, 6.05e9)], [(0.3, 6.0e9), (0.5, -1.0)], "bad"])
def test_garbled_table_raises(points):
    with pytest.raises(ValueError):
        step.Table(points)


# PUMP TRANSFER

ERRORS = np.array([-200, -100, -50, -20, 0, 20, 50, 100, 200]) * 1e-12


def test_transfer_of_uniform_gain_acts_as_that_current():
    # charge 1.5 x Icp x error: a 1 ps step settles as the sampled loop with 1.5 x Icp, within 0.1 % of the
    # step; the DC current alone (no transfer) is 50 % off at the first correction
    icp = 400e-6
    loop = Loop(icp=1.5 * icp, kvco=350e6, n=30.5, filter=DESIGN_FILTER)
    expected = small_signal(loop, 1e-12, 150)
    result = step.settle(linear(6.1e9, 350e6), icp, 30.5, DESIGN_FILTER, 0.0, 1e-12, 150,
                         transfer=(ERRORS, 1.5 * icp * ERRORS))
    assert np.max(np.abs(result["error"] - expected)) < 1e-3 * 1e-12
    plain = step.settle(linear(6.1e9, 350e6), icp, 30.5, DESIGN_FILTER, 0.0, 1e-12, 150)
    assert np.max(np.abs(plain["error"] - expected)) > 0.05e-12


def test_transfer_offset_sets_the_static_error():
    # charge Icp x (error - 10 ps): the loop settles with fb 10 ps late; the mirrored offset gives 10 ps early
    icp = 400e-6
    for offset in (10e-12, -10e-12):
        transfer = step.Transfer(ERRORS, icp * (ERRORS - offset))
        assert transfer.zero() == pytest.approx(offset)
        result = step.settle(linear(6.1e9, 350e6), icp, 30.5, DESIGN_FILTER, 0.02, 100e-12, 600, transfer=transfer)
        assert result["slips"] == 0
        assert np.mean(result["error"][-50:]) == pytest.approx(offset, abs=0.1e-12)


def test_transfer_follows_a_falling_gain():
    # falling curve: the charge must fall with the error; a rising transfer is refused
    icp = 400e-6
    result = step.settle(linear(6.1e9, -350e6), icp, 30.5, DESIGN_FILTER, -0.02, 100e-12, 400,
                         transfer=(ERRORS, -icp * (ERRORS - 5e-12)))
    assert np.mean(result["error"][-50:]) == pytest.approx(5e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        step.settle(linear(6.1e9, -350e6), icp, 30.5, DESIGN_FILTER, -0.02, 100e-12, 10, transfer=(ERRORS, icp * ERRORS))


@pytest.mark.parametrize("errors, charges", [
    (ERRORS, ERRORS[:-1]),
    (ERRORS, np.where(ERRORS == 0, np.nan, ERRORS)),
    ([-1e-12, 1e-12, 2e-12], [-1e-15, 1e-15, 2e-15]),
    ([-2e-12, -1e-12, -1e-12, 1e-12, 2e-12], [-2e-15, -1e-15, -1e-15, 1e-15, 2e-15]),
    (ERRORS, np.zeros_like(ERRORS)),
])
def test_garbled_transfer_raises(errors, charges):
    with pytest.raises(ValueError):
        step.Transfer(errors, charges)


def test_transfer_without_a_zero_raises():
    with pytest.raises(ValueError):
        step.Transfer(ERRORS, 400e-6 * ERRORS + 1e-13).zero()


def test_pade_delay_lags():
    # exp(-s 2.5 ns) at 20 MHz: unit magnitude and -18 degrees; a flipped sign would lead by 18 degrees
    numerator, denominator = step.pade_delay(2.5e-9, 4)
    s = 2j * math.pi * 20e6
    response = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert abs(response) == pytest.approx(1.0, abs=1e-9)
    assert math.degrees(np.angle(response)) == pytest.approx(-18.0, abs=1e-6)
