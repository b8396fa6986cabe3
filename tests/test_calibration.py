import pytest

from benches import calibration
from model.loop import Filter, Loop

FILTER = {"r1": 3.6e3, "c1": 80e-12, "c2": 4e-12, "r3": 2.5e3, "c3": 79e-15}
TABLE = [(24 + code) * 6.25e-6 for code in range(32)]


def point(code=10, kvco=-650e6, load=520e-15):
    return {"band": 2, "code": code, "clamp": 0, "vtune": 0.6, "kvco": kvco, "c_vtune": load}


def test_mode_figures_take_the_trimmed_current_and_the_varactor_load():
    found = calibration.mode_figures(31, point(), TABLE, FILTER)
    expected = Loop(icp=TABLE[10], kvco=650e6, n=31, filter=Filter.of(FILTER | {"c3": 79e-15 + 520e-15})).figures()
    assert found["bw_n31_mhz"] == pytest.approx(expected["bw_mhz"])
    assert found["pm_n31_deg"] == pytest.approx(expected["pm_deg"])
    assert found["icp_n31_ua"] == pytest.approx(212.5)
    assert found["kvco_n31_mhz_per_v"] == pytest.approx(650)


def test_a_larger_current_at_the_code_widens_the_loop():
    wide = list(TABLE)
    wide[10] *= 2
    assert calibration.mode_figures(31, point(), wide, FILTER)["bw_n31_mhz"] > \
        1.5 * calibration.mode_figures(31, point(), TABLE, FILTER)["bw_n31_mhz"]


def test_the_filter_values_are_not_changed():
    values = dict(FILTER)
    calibration.mode_figures(30, point(), TABLE, values)
    assert values == FILTER


def test_a_broken_point_raises():
    with pytest.raises((KeyError, ValueError)):
        calibration.mode_figures(31, {"code": 10}, TABLE, FILTER)
    with pytest.raises(ValueError):
        calibration.mode_figures(31, point(kvco=0.0), TABLE, FILTER)
