import numpy as np
import pytest

from benches import pump


# MISMATCH
def sweep(up_scale, down_scale, spread=None):
    volts = np.round(np.arange(0.25, 0.9001, 0.01), 3)
    up = 400e-6 * np.ones_like(volts) * up_scale
    down = 400e-6 * np.ones_like(volts) * down_scale
    if spread is not None:
        up[np.argmin(np.abs(volts - spread[0]))] *= spread[1]
    return volts, up, down


def test_mismatch_known_answer():
    volts, up, down = sweep(1.02, 1.0)
    assert pump.mismatch_max_pct(volts, up, down) == pytest.approx(2 / 1.01, rel=1e-6)


def test_mismatch_picks_the_worst_point_in_either_direction():
    volts, up, down = sweep(1.0, 1.0, spread=(0.6, 1.03))
    assert pump.mismatch_max_pct(volts, up, down) == pytest.approx(3 / 1.015, rel=1e-6)
    assert pump.mismatch_max_pct(volts, down, up) == pytest.approx(3 / 1.015, rel=1e-6)


def test_mismatch_ignores_points_outside_the_window():
    volts, up, down = sweep(1.0, 1.0, spread=(0.88, 1.5))
    assert pump.mismatch_max_pct(volts, up, down) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("garble", ["shape", "nan", "short", "negative"])
def test_mismatch_garbled_input_raises(garble):
    volts, up, down = sweep(1.0, 1.0)
    if garble == "shape":
        up = up[:-1]
    elif garble == "nan":
        up[10] = np.nan
    elif garble == "short":
        volts, up, down = volts[:20], up[:20], down[:20]
    else:
        up, down = -up, -down
    with pytest.raises(ValueError):
        pump.mismatch_max_pct(volts, up, down)


# SETTLING
def exponential_steps():
    time_s = np.linspace(0, 1e-6, 10001)
    vset = np.where(time_s < 0.5e-6, 0.575, 0.35)
    vtune = vset + np.where(time_s < 0.5e-6, 0.2 * np.exp(-time_s / 40e-9), -0.1 * np.exp(-(time_s - 0.5e-6) / 20e-9))
    return time_s, vtune, vset


def test_settle_known_answer():
    time_s, vtune, vset = exponential_steps()
    errors = pump.settle_errors_mv(time_s, vtune, vset, steps=(0.0, 0.5e-6), after=0.1e-6)
    assert errors[0] == pytest.approx(200 * np.exp(-2.5), rel=1e-3)
    assert errors[1] == pytest.approx(100 * np.exp(-5), rel=1e-3)


def test_settle_sign_does_not_matter():
    time_s, vtune, vset = exponential_steps()
    mirrored = 2 * vset - vtune
    assert pump.settle_errors_mv(time_s, mirrored, vset, (0.0, 0.5e-6)) == pytest.approx(
        pump.settle_errors_mv(time_s, vtune, vset, (0.0, 0.5e-6)))


def test_settle_garbled_input_raises():
    time_s, vtune, vset = exponential_steps()
    with pytest.raises(ValueError):
        pump.settle_errors_mv(time_s, vtune, vset, steps=(0.9e-6,))
    with pytest.raises(ValueError):
        pump.settle_errors_mv(time_s[::-1], vtune, vset, steps=(0.0,))
    with pytest.raises(ValueError):
        pump.settle_errors_mv(time_s, vtune[:-1], vset, steps=(0.0,))


# PULSES
def test_pulse_width_known_answer():
    time_s = np.linspace(0, 10e-9, 10001)
    trace = np.where((time_s > 2e-9) & (time_s < 2.2e-9), 1.2, 0.0)
    assert pump.pulse_width(time_s, trace, 0.6, 1e-9, 3e-9) == pytest.approx(200e-12, abs=2e-12)


def test_pulse_width_raises_without_a_pulse():
    time_s = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        pump.pulse_width(time_s, np.zeros_like(time_s), 0.6, 1e-9, 3e-9)


def test_edges_tell_rising_from_falling():
    time_s = np.linspace(0, 4, 401)
    trace = np.where((time_s > 1) & (time_s < 3), 1.0, 0.0)
    assert pump.edges(time_s, trace, 0.5, True)[0] < pump.edges(time_s, trace, 0.5, False)[0]


# LOCK DETECTOR
def test_threshold_ascending_known_answer():
    assert pump.lock_threshold_ps([0, 44, 56, 68, 80, 92], [0, 0, 0, 1, 1, 1]) == pytest.approx(62)


def test_threshold_descending_known_answer():
    assert pump.lock_threshold_ps([1000, 92, 80, 68, 56, 44], [1, 1, 1, 0, 0, 0]) == pytest.approx(74)


@pytest.mark.parametrize("errors, decisions", [
    ([0, 44, 56, 68], [0, 0, 0, 0]),        # never switches
    ([0, 44, 56, 68], [0, 1, 0, 1]),        # switches back
    ([0, 56, 44, 68], [0, 0, 1, 1]),        # not monotonic
    ([0, 44, 56, 68], [0, 0, 2, 1]),        # not a decision
    ([1000, 92, 80], [0, 1, 1]),            # descending ramp that starts in lock
])
def test_threshold_garbled_input_raises(errors, decisions):
    with pytest.raises(ValueError):
        pump.lock_threshold_ps(errors, decisions)


def test_wrong_decisions_counts_both_kinds():
    errors = [0, 40, -40, 100, -100, 1000, 70]
    assert pump.wrong_decisions(errors, [0, 0, 0, 1, 1, 1, 0]) == 0
    assert pump.wrong_decisions(errors, [1, 0, 1, 0, 1, 1, 1]) == 3
    with pytest.raises(ValueError):
        pump.wrong_decisions(errors, [0, 0, 0])


def test_lock_sequence_holds_the_hard_cases():
    errors = pump.lock_sequence()
    after_error = errors.index(pump.LARGE_ERROR_PS) + 1
    assert errors[after_error] == pump.LOCK_PASS_PS
    assert errors[errors.index(pump.LOCK_FAIL_PS) - 1] in (0.0, pump.LOCK_PASS_PS)


# FIT AND SUPPLY REJECTION
def test_code_fit_known_answer():
    measured = {code: 200 + 12.5 * code for code in pump.FIT_CODES}
    currents, residual = pump.code_fit(measured)
    assert currents[0] == pytest.approx(200) and currents[31] == pytest.approx(587.5)
    assert residual == pytest.approx(0, abs=1e-9)


def test_code_fit_reports_a_bent_line():
    measured = {code: 200 + 12.5 * code for code in pump.FIT_CODES}
    measured[16] *= 1.05
    assert pump.code_fit(measured)[1] > 2


def test_code_fit_garbled_input_raises():
    with pytest.raises(ValueError):
        pump.code_fit({0: 200.0, 31: 587.5})
    with pytest.raises(ValueError):
        pump.code_fit({0: 200.0, 16: float("nan"), 31: 587.5})


def test_psrr_known_answer_and_worst():
    assert pump.psrr_db([0.01]) == pytest.approx(40)
    assert pump.psrr_db([0.001, 0.1, 0.01]) == pytest.approx(20)
    assert pump.psrr_db([0.0, 0.01]) == pytest.approx(40)
    for garbled in ([], [0.0, 0.0], [np.nan, 0.01]):
        with pytest.raises(ValueError):
            pump.psrr_db(garbled)


# CHARGE PER CYCLE AND PUMP GAIN
def pulse_train(widths, current=400e-6, period=5e-9):
    """One rectangular pulse a cycle, 1 ns after each window's start, of the given widths."""
    time_s = np.linspace(0, period * len(widths), 50 * 1000 * len(widths) + 1)
    trace = np.zeros_like(time_s)
    for cycle, width in enumerate(widths):
        start = cycle * period + 1e-9
        trace[(time_s >= start) & (time_s < start + width)] = current
    return time_s, trace


def test_cycle_charges_known_answer():
    time_s, trace = pulse_train([100e-12, 200e-12, 50e-12])
    charges = pump.cycle_charges(time_s, trace, [0, 5e-9, 10e-9], 5e-9)
    assert charges == pytest.approx([40e-15, 80e-15, 20e-15], rel=0.02)


def test_cycle_charges_keeps_the_sign():
    time_s, trace = pulse_train([100e-12, 200e-12])
    assert pump.cycle_charges(time_s, -trace, [0, 5e-9], 5e-9) == pytest.approx([-40e-15, -80e-15], rel=0.02)


@pytest.mark.parametrize("garble", ["outside", "shape", "nan", "reversed", "period"])
def test_cycle_charges_garbled_input_raises(garble):
    time_s, trace = pulse_train([100e-12, 200e-12])
    starts, period = [0, 5e-9], 5e-9
    if garble == "outside":
        starts = [0, 6e-9]
    elif garble == "shape":
        trace = trace[:-1]
    elif garble == "nan":
        trace[100] = np.nan
    elif garble == "reversed":
        time_s = time_s[::-1]
    else:
        period = 0.0
    with pytest.raises(ValueError):
        pump.cycle_charges(time_s, trace, starts, period)


def test_gain_line_known_answer():
    errors = np.array([-200, -100, -50, -20, 0, 20, 50, 100, 200]) * 1e-12
    charges = -235e-6 * (errors - 12e-12)
    line = pump.gain_line(errors, charges)
    assert line["slope"] == pytest.approx(-235e-6, rel=1e-9)
    assert line["zero"] == pytest.approx(12e-12, abs=1e-16)
    assert line["crossing"] == pytest.approx(12e-12, abs=1e-16)
    assert line["residual"] == pytest.approx(0, abs=1e-21)
    shuffled = pump.gain_line(errors[::-1], charges[::-1])
    assert shuffled["crossing"] == pytest.approx(12e-12, abs=1e-16)


def test_gain_line_crossing_follows_the_points_not_the_line():
    errors = np.array([-200, -100, -20, 0, 20, 100, 200]) * 1e-12
    charges = np.array([80, 60, 30, 15, -5, -40, -60]) * 1e-15
    line = pump.gain_line(errors, charges)
    assert line["crossing"] == pytest.approx(15e-12, abs=1e-16)
    assert line["zero"] != pytest.approx(15e-12, abs=1e-12)


def test_gain_line_tells_the_two_halves_apart():
    errors = np.array([-200, -100, -50, 0, 50, 100, 200]) * 1e-12
    charges = np.where(errors > 0, -300e-6 * errors, -200e-6 * errors)
    line = pump.gain_line(errors, charges)
    assert line["slope_late"] == pytest.approx(-300e-6, rel=1e-9)
    assert line["slope_early"] == pytest.approx(-200e-6, rel=1e-9)
    mirrored = pump.gain_line(-errors[::-1], -charges[::-1])
    assert mirrored["slope_late"] == pytest.approx(-200e-6, rel=1e-9)
    assert mirrored["slope_early"] == pytest.approx(-300e-6, rel=1e-9)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 1e-10, 2e-10], [0.0, -1e-14, -2e-14]),                       # no early side
    ([-1e-10, 0.0, 1e-10], [1e-14, 0.0]),                               # unequal lengths
    ([-1e-10, -5e-11, 0.0, 1e-10], [1e-14, float("nan"), 0.0, -1e-14]),  # not a number
    ([-1e-10, -5e-11, 0.0, 5e-11, 1e-10], [0.0] * 5),                   # no gain at all
    ([-1e-10, -5e-11, 0.0, 5e-11, 1e-10], [5e-14, 4e-14, 3e-14, 2e-14, 1e-14]),  # never crosses zero
])
def test_gain_line_garbled_input_raises(errors, charges):
    with pytest.raises(ValueError):
        pump.gain_line(errors, charges)


def test_gain_sequence_holds_each_error():
    sequence = pump.gain_sequence((0.0, 50.0, -50.0), cycles=3, warm_up=2)
    assert sequence == [0.0, 0.0, 0.0, 0.0, 0.0, 50.0, 50.0, 50.0, -50.0, -50.0, -50.0]
