import math

import numpy as np
import pytest

from benches import drift
from model.loop import DESIGN_FILTER

GRID = [round(0.30 + 0.05 * step, 3) for step in range(12)]


def measured(per_kelvin=-2e6, temps=drift.TEMPERATURES):
    """Eight falling bands 75 MHz apart, 650 MHz/V, all moving by per_kelvin (Hz/K) from 27 C."""
    entries = []
    for temp in temps:
        bands = [[(v, 6.40e9 - 75e6 * code - 650e6 * (v - 0.30) + per_kelvin * (temp - 27)) for v in GRID]
                 for code in range(8)]
        filter_values = {name: getattr(DESIGN_FILTER, name) for name in ("r1", "c1", "c2", "r3", "c3")}
        entries.append({"temp": temp, "bands": bands, "c_vtune_f": 0.5e-12,
                        "icp_ua": [(24 + code) * 6.25 for code in range(32)], "filter": filter_values})
    return entries


# INTERPOLATION

def test_through_a_parabola_is_exact():
    temps = (-40.0, 27.0, 125.0)
    values = [3 + 0.01 * t - 2e-4 * t * t for t in temps]
    assert drift.through(temps, values, 80.0) == pytest.approx(3 + 0.8 - 2e-4 * 6400)


def test_through_two_points_is_a_line_and_takes_arrays():
    found = drift.through((0.0, 100.0), [[1.0, 10.0], [2.0, 30.0]], 25.0)
    assert found == pytest.approx([1.25, 15.0])


@pytest.mark.parametrize("temps, values", [((0.0, 0.0), [1.0, 2.0]), ((0.0, 1.0), [1.0]),
                                            ((0.0, 1.0), [1.0, float("nan")]), ((0.0,), [1.0])])
def test_through_refuses_garbled_input(temps, values):
    with pytest.raises(drift.DriftError):
        drift.through(temps, values, 0.5)


# HELD SPAN

def test_held_span_is_the_run_around_the_start():
    temps = np.arange(-40, 126, 5.0)
    holds = (temps >= -20) & (temps <= 90)
    holds[temps == 110] = True  # a separate run does not count
    assert drift.held_span(temps, holds, 27) == (-20.0, 90.0)


def test_held_span_of_a_start_that_does_not_hold_is_nan():
    temps = np.arange(-40, 126, 5.0)
    low, high = drift.held_span(temps, temps > 50, 27)
    assert math.isnan(low) and math.isnan(high)


def test_held_span_refuses_falling_temperatures():
    with pytest.raises(drift.DriftError):
        drift.held_span([10.0, 0.0], [True, True], 0.0)


# WHOLE MODEL ON SYNTHETIC CURVES

def test_drift_known_answer():
    # N = 31 at 27 C locks on band 0 at 0.6077 V; vtune moves by 2 MHz/K / 650 MHz/V, so it reaches
    # vhi = 0.80 V at -35.5 C and vlo = 0.35 V at 110.7 C
    results = {(result["n"], result["calibrated_c"]): result for result in drift.drift(measured(), step=0.5)}
    result = results[(31, 27.0)]
    assert result["band"] == 0
    assert result["vtune_cal"] == pytest.approx(0.30 + 0.2e9 / 650e6, abs=1e-4)
    low, high = result["window_c"]
    assert low == pytest.approx(-35.5, abs=0.6)
    assert high == pytest.approx(110.7, abs=0.6)


def test_drift_reports_a_band_that_no_longer_reaches_the_target():
    # at 125 C band 0 tops out at 6.204 GHz at 0.30 V: the trim's counts leave 6.2 GHz outside, so cal_fail
    results = {(result["n"], result["calibrated_c"]): result for result in drift.drift(measured(), step=2.5)}
    assert "cal_fail" in results[(31, 125.0)]["error"]
    assert "error" not in results[(30, 125.0)]


def test_drift_follows_the_sign_of_the_temperature_coefficient():
    results = {(result["n"], result["calibrated_c"]): result for result in drift.drift(measured(+2e6), step=0.5)}
    low, high = results[(31, 27.0)]["window_c"]
    assert low == -40.0  # vlo would be reached at -56.8 C, outside the range
    assert high == pytest.approx(27 + 0.1923 * 325, abs=0.6)


def test_drift_refuses_bands_on_different_grids():
    data = measured()
    data[1]["bands"][3] = [(v + 0.01, f) for v, f in data[1]["bands"][3]]
    with pytest.raises(drift.DriftError):
        drift.drift(data)
