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
def force_measures(errors_mv, vset=0.575):
    found = {}
    for step, error in enumerate(errors_mv):
        found[f"set{step}"] = vset
        found[f"tune{step}"] = vset + error * 1e-3
    return found


def test_force_known_answer_either_sign():
    errors = pump.force_errors_mv(force_measures([0.5, -1.5, 3.0, -0.25]))
    assert errors == pytest.approx([0.5, 1.5, 3.0, 0.25], rel=1e-6)


def test_force_missing_or_garbled_step_raises():
    found = force_measures([0.5, 1.0, 1.5, 2.0])
    del found["tune3"]
    with pytest.raises(ValueError):
        pump.force_errors_mv(found)
    found = force_measures([0.5, 1.0, 1.5, 2.0])
    found["set1"] = float("nan")
    with pytest.raises(ValueError):
        pump.force_errors_mv(found)


# LOCK DECK
def test_deck_errors_read_from_the_log():
    text = "Doing analysis\nerrors_ps 0 0 40 100 1000 -44\nNo. of Data Rows : 3\n"
    assert pump.deck_errors_ps(text) == [0.0, 0.0, 40.0, 100.0, 1000.0, -44.0]


@pytest.mark.parametrize("text", ["no such line\n", "errors_ps 0 40\nerrors_ps 0 40\n", "errors_ps 0 forty\n"])
def test_deck_errors_missing_or_garbled_raise(text):
    with pytest.raises(ValueError):
        pump.deck_errors_ps(text)


def test_decisions_against_half_the_supply():
    found = {"pherr_0": 0.02, "pherr_1": 1.19, "pherr_2": 0.61, "pherr_3": 0.59}
    assert pump.lock_decisions(found, 4, 1.2) == [0, 1, 1, 0]


def test_decisions_missing_cycle_raises():
    with pytest.raises(ValueError):
        pump.lock_decisions({"pherr_0": 0.0, "pherr_2": 1.2}, 3, 1.2)
    with pytest.raises(ValueError):
        pump.lock_decisions({"pherr_0": float("nan")}, 1, 1.2)


# PULSES
def test_pulse_width_known_answer():
    time_s = np.linspace(0, 10e-9, 10001)
    trace = np.where((time_s > 2e-9) & (time_s < 2.2e-9), 1.2, 0.0)
    assert pump.pulse_width(time_s, trace, 0.6, 1e-9, 3e-9) == pytest.approx(200e-12, abs=2e-12)


def test_pulse_width_of_a_runt_is_zero():
    time_s = np.linspace(0, 10e-9, 1001)
    runt = np.where((time_s > 2e-9) & (time_s < 2.1e-9), 0.5, 0.0)
    assert pump.pulse_width(time_s, runt, 0.6, 1e-9, 3e-9) == 0.0


def test_pulse_width_raises_on_a_garbled_window():
    time_s = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):  # high through the whole window: no pulse begins there
        pump.pulse_width(time_s, np.full_like(time_s, 1.2), 0.6, 1e-9, 3e-9)
    with pytest.raises(ValueError):  # a window with no samples
        pump.pulse_width(time_s, np.zeros_like(time_s), 0.6, 20e-9, 30e-9)


def test_pulse_height_known_answer():
    time_s = np.linspace(0, 10e-9, 1001)
    trace = np.where((time_s > 2e-9) & (time_s < 2.1e-9), 0.87, 0.0)
    assert pump.pulse_height(time_s, trace, 1e-9, 3e-9) == pytest.approx(0.87)
    with pytest.raises(ValueError):
        pump.pulse_height(time_s, trace, 20e-9, 30e-9)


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
    # base 150 uA, legs 6.25, 12.5, 25, 50, 100 uA: code 11 (01011) = 150 + 6.25 + 12.5 + 50 = 218.75 uA
    measured = {code: 150 + 6.25 * code for code in pump.FIT_CODES}
    currents, residual = pump.code_fit(measured)
    assert currents[11] == pytest.approx(218.75, rel=1e-12)
    assert currents[31] == pytest.approx(343.75, rel=1e-12)
    assert residual == pytest.approx(0, abs=1e-9)


def test_code_fit_keeps_a_missized_leg_to_its_codes():
    # leg 3 four times its size: +150 uA at every code with bit 3 set, none at the others
    measured = {code: 150 + 6.25 * code + (150 if code >> 3 & 1 else 0) for code in pump.FIT_CODES}
    measured[31] = 150 + 6.25 * 31 + 150
    currents, residual = pump.code_fit(measured)
    assert currents[11] == pytest.approx(218.75 + 150, rel=1e-12)
    assert currents[6] == pytest.approx(187.5, rel=1e-12)
    assert residual == pytest.approx(0, abs=1e-9)


def test_code_fit_reports_legs_that_do_not_add():
    measured = {code: 150 + 6.25 * code for code in pump.FIT_CODES}
    measured[31] *= 1.05
    assert pump.code_fit(measured)[1] == pytest.approx(5 / 1.05, rel=1e-9)


def test_code_fit_garbled_input_raises():
    with pytest.raises(ValueError):
        pump.code_fit({0: 150.0, 1: 156.25, 2: 162.5, 4: 175.0, 8: 200.0, 31: 343.75})
    with pytest.raises(ValueError):
        pump.code_fit({code: (float("nan") if code == 16 else 150.0 + code) for code in pump.FIT_CODES})


def test_psrr_known_answer_and_worst():
    assert pump.psrr_db([0.01]) == pytest.approx(40)
    assert pump.psrr_db([0.001, 0.1, 0.01]) == pytest.approx(20)
    assert pump.psrr_db([0.0, 0.01]) == pytest.approx(40)
    for garbled in ([], [0.0, 0.0], [np.nan, 0.01]):
        with pytest.raises(ValueError):
            pump.psrr_db(garbled)


# TRANSFER AGAINST PHASE ERROR
ERRORS = np.array([-200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200]) * 1e-12


def test_transfer_known_answer():
    # Q = -235 uA x 1.1 (e - 4 ps): static error 4 ps, slope 258.5 uA, ratio 1.1 everywhere
    charges = -235e-6 * 1.1 * (ERRORS - 4e-12)
    figures = pump.transfer_figures(ERRORS, charges, 235e-6)
    assert figures["static_s"] == pytest.approx(4e-12, abs=1e-17)
    assert figures["slope_a"] == pytest.approx(258.5e-6, rel=1e-9)
    assert figures["ratio_static"] == pytest.approx(1.1, rel=1e-9)
    assert figures["ratio_min"] == pytest.approx(1.1, rel=1e-9)
    assert figures["ratio_max"] == pytest.approx(1.1, rel=1e-9)


def test_transfer_steep_near_zero_and_flat_outside():
    # 1.6 times Icp within +-10 ps and 1.0 times beyond: the static slope sees the first, the wide ratios
    # run from 1.0 + 6 / 200 = 1.03 at 200 ps to 1.0 + 6 / 20 = 1.3 at 20 ps
    icp = 200e-6
    charges = -icp * np.where(np.abs(ERRORS) <= 10e-12, 1.6 * ERRORS, ERRORS + np.sign(ERRORS) * 6e-12)
    figures = pump.transfer_figures(ERRORS, charges, icp)
    assert figures["ratio_static"] == pytest.approx(1.6, rel=1e-9)
    assert figures["static_s"] == pytest.approx(0.0, abs=1e-18)
    assert figures["ratio_min"] == pytest.approx(1.03, rel=1e-9)
    assert figures["ratio_max"] == pytest.approx(1.3, rel=1e-9)


def test_transfer_in_either_order_and_sign():
    charges = -300e-6 * (ERRORS + 7e-12)
    forward = pump.transfer_figures(ERRORS, charges, 300e-6)
    backward = pump.transfer_figures(ERRORS[::-1], charges[::-1], 300e-6)
    assert forward == pytest.approx(backward)
    assert forward["static_s"] == pytest.approx(-7e-12, abs=1e-17)
    with pytest.raises(ValueError):
        pump.transfer_figures(ERRORS, -charges, 300e-6)  # charge rising with the error: up and dn swapped


@pytest.mark.parametrize("errors, charges, icp", [
    (ERRORS, -200e-6 * ERRORS[:-1], 200e-6),                       # unequal lengths
    (ERRORS, np.where(ERRORS == 0, np.nan, -200e-6 * ERRORS), 200e-6),  # not a number
    (ERRORS, np.full(ERRORS.shape, 1e-15), 200e-6),                # never crosses zero
    (ERRORS, -200e-6 * ERRORS, 0.0),                               # no current
    (ERRORS[6:], -200e-6 * ERRORS[6:], 200e-6),                    # nothing early of the static error
    (np.zeros(3), np.zeros(3), 200e-6),                            # repeated errors
])
def test_transfer_garbled_input_raises(errors, charges, icp):
    with pytest.raises(ValueError):
        pump.transfer_figures(errors, charges, icp)


def test_chord_ratio_known_answer_and_order():
    assert pump.chord_ratio((-10e-12, 10e-12), (2.2e-15, -2.2e-15), 200e-6) == pytest.approx(1.1, rel=1e-9)
    with pytest.raises(ValueError):
        pump.chord_ratio((10e-12, -10e-12), (-2.2e-15, 2.2e-15), 200e-6)


def test_spread_against_the_typical_ratio(monkeypatch):
    monkeypatch.setattr(pump.trim, "TRANSFER_RATIO", 1.07)
    assert pump.transfer_spread_pct([1.07, 1.1235, 1.0379]) == pytest.approx(5.0, rel=1e-9)
    assert pump.transfer_spread_pct([1.1235, 1.0379, 1.07]) == pytest.approx(5.0, rel=1e-9)
    for garbled in ([], [1.07, float("nan")], [1.07, 0.0]):
        with pytest.raises(ValueError):
            pump.transfer_spread_pct(garbled)


def test_reset_extremes_both_orders():
    assert pump.reset_extremes([207.0, 151.0, 230.0]) == (151.0, 230.0)
    assert pump.reset_extremes([230.0, 207.0, 151.0]) == (151.0, 230.0)
    assert pump.reset_extremes([0.0, 207.0]) == (0.0, 207.0)  # a runt is the shortest, not an error
    for garbled in ([], [200.0, float("nan")], [200.0, -5.0]):
        with pytest.raises(ValueError):
            pump.reset_extremes(garbled)


def test_first_cut_stand_in_has_its_slopes():
    from model import trim
    curves = trim.tuning_curves(pump.first_cut_bands("tt"))
    assert abs(trim.chord_kvco(curves[4], counted=False)) == pytest.approx(650e6, rel=1e-9)
    assert abs(float(curves[4].slope(trim.VMID))) == pytest.approx(650e6, rel=1e-9)
