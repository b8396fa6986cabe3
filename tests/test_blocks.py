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
