import pytest

from benches import blocks, pump
from model import loop, trim

FILTER = {"r1": 3.6e3, "c1": 80e-12, "c2": 4e-12, "r3": 2.5e3, "c3": 0.6e-12}


def test_supply_points_carry_the_loop_that_the_rows_leave_out():
    errors = (-200e-12, 0.0, 200e-12)
    transfer = loop.Transfer(errors, tuple(-1.1 * 212.5e-6 * error for error in errors), 212.5e-6)
    rows = trim.rows(pump.first_cut_bands("tt"), None, FILTER, transfer=transfer)
    assert all("loop" not in point for point in rows["modes"].values())
    points = blocks.supply_points(rows, FILTER)
    assert set(points) == {30, 31}
    for n, point in points.items():
        figures = point["loop"].figures()
        assert point["n"] == n
        assert figures["bw_mhz"] == pytest.approx(rows["modes"][n]["bw_mhz"], rel=1e-9)
        assert figures["pm_deg"] == pytest.approx(rows["modes"][n]["pm_deg"], rel=1e-9)
        assert "loop" not in rows["modes"][n]


def test_supply_points_of_rows_without_modes_raise():
    with pytest.raises((KeyError, ValueError)):
        blocks.supply_points({"modes": {}}, FILTER)


LOCKED = {"tt": {"temp": 27, "vdd": 1.2}, "ss": {"temp": 125, "vdd": 1.14}}


def test_a_locked_corner_as_it_stands_is_no_crossing():
    assert not blocks.crossing("tt", 27.0, 1.2, LOCKED)
    assert not blocks.crossing("ss", 125.0, 1.14, LOCKED)


def test_a_row_that_moves_the_temperature_or_supply_makes_a_crossing():
    assert blocks.crossing("ss", -40.0, 1.14, LOCKED)
    assert blocks.crossing("tt", 27.0, 1.08, LOCKED)
    assert blocks.crossing("ff", -40.0, 1.26, LOCKED)


def test_crossing_against_the_limits_corners():
    from benches import nglib

    locked = nglib.corners()
    for name, entry in locked.items():
        assert not blocks.crossing(name, float(entry["temp"]), float(entry["vdd"]), locked), name
    assert blocks.crossing("ss", -40.0, float(locked["ss"]["vdd"]), locked)


def test_the_loop_point_carries_what_the_model_takes(monkeypatch):
    icp_ua = [50.0 + 10.0 * code for code in range(pump.CODES)]
    measured = {code: icp_ua[code] for code in pump.FIT_CODES}
    mismatch = {code: 1.0 for code in pump.MISMATCH_CODES}

    def curve(where, code, errors_ps=pump.TRANSFER_ERRORS_PS):
        errors = sorted(error * 1e-12 for error in errors_ps)
        return errors, [-1.07 * icp_ua[code] * 1e-6 * error for error in errors], {}

    monkeypatch.setattr(pump, "pump_dc", lambda where: (icp_ua, 0.0, measured, mismatch, 0.1))
    monkeypatch.setattr(pump, "filter_values", lambda where: dict(FILTER))
    monkeypatch.setattr(pump, "transfer", curve)
    figures, data = pump.loop_point(None)
    assert figures["transfer_ratio_static"] == pytest.approx(1.07)
    assert set(data["transfer_ratios"]) == {pump.TRANSFER_CODE, *pump.SPREAD_CODES}
    icp_a, filter_values, ratios, transfer = blocks.model_inputs({"c_vtune_f": 0.5e-12}, data)
    assert icp_a[pump.TRANSFER_CODE] == pytest.approx(icp_ua[pump.TRANSFER_CODE] * 1e-6)
    assert filter_values["c3"] == pytest.approx(FILTER["c3"] + 0.5e-12)
    assert transfer.ratio() == pytest.approx(1.07)
