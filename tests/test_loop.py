"""The loop bench's own judgements."""

from benches.transistor_loop import correction_ok


# WHOLE-LOOP CORRECTION: lead against lag
def test_correction_follows_the_gain_sign():
    # negative gain: a lead must lower C1 against the lag run, whatever both runs drift
    assert correction_ok(-0.4, 1.2, -1) == 1
    assert correction_ok(1.6, 2.9, -1) == 1
    assert correction_ok(2.9, 1.6, -1) == 0
    # positive gain: the other way
    assert correction_ok(2.9, 1.6, 1) == 1
    assert correction_ok(1.6, 2.9, 1) == 0
    # no difference is no correction
    assert correction_ok(1.0, 1.0, -1) == 0


# SETTLING JUDGEMENT
import numpy as np
import pytest

from benches import settle


def trajectory(errors, pherr=None):
    errors = np.asarray(errors, float)
    return {"error": errors, "t_ref": np.arange(errors.size) * 5e-9,
            "pherr": np.zeros(errors.size, bool) if pherr is None else np.asarray(pherr, bool)}


def test_settled_run_is_locked_with_its_settling_time():
    # 100 ps decaying by half each cycle to a 12 ps offset: 88, 44, 22, 11, 5.5 ps off, so cycle 3 is the
    # last more than 10 ps off and the loop counts as settled from cycle 4, 20 ns after the first
    errors = 12e-12 + 88e-12 * 0.5 ** np.arange(220)
    found = settle.judge(trajectory(errors))
    assert found["locked"] == 1
    assert found["settle_us"] == pytest.approx(4 * 5e-3)
    assert found["final_error_ps"] == pytest.approx(12.0)


def test_pherr_late_or_large_offset_is_no_lock():
    errors = np.full(220, 12e-12)
    pherr = np.zeros(220, bool)
    pherr[-5] = True
    assert settle.judge(trajectory(errors, pherr))["locked"] == 0
    assert settle.judge(trajectory(np.full(220, 70e-12)))["locked"] == 0


def test_slipping_run_is_no_lock():
    errors = 1e-12 * (np.arange(220) % 50)  # a sawtooth never settles
    assert settle.judge(trajectory(errors))["locked"] == 0


def test_short_run_raises():
    with pytest.raises(settle.LoopError):
        settle.judge(trajectory(np.zeros(150)))


def test_cubic_fit_recovers_known_coefficients():
    vtune = np.linspace(0.3, 0.85, 12)
    f = 6.2e9 - 600e6 * (vtune - 0.575) + 80e6 * (vtune - 0.575) ** 2 - 40e6 * (vtune - 0.575) ** 3
    fit = settle.cubic(list(zip(vtune, f)), 0.575)
    assert fit["k1"] == pytest.approx(-600e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(80e6, rel=1e-6)
    assert fit["f0"] == pytest.approx(6.2e9, rel=1e-9)
    with pytest.raises(settle.LoopError):
        settle.cubic(list(zip(vtune[::-1], f[::-1])), 0.575)
