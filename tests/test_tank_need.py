import math

import numpy as np
import pytest

from benches import tank_need


# JUDGING COUNTS

def test_counted_right_known_answer():
    assert tank_need.counted_right([31, 31, 31], 0, 31)
    assert not tank_need.counted_right([31, 30, 31], 0, 31)
    assert not tank_need.counted_right([31, 31], 1, 31)
    assert not tank_need.counted_right([], 0, 31)
    assert not tank_need.counted_right([16, 16, 16], 0, 31)


def test_counted_right_rejects_garbled_input():
    with pytest.raises(tank_need.MeasureError):
        tank_need.counted_right([31, 31, 31], -1, 31)
    with pytest.raises(tank_need.MeasureError):
        tank_need.counted_right([31, -31, 31], 0, 31)


# THE NEED FROM A SWEEP

def test_need_known_answer():
    results = {0.30: True, 0.25: True, 0.21: True, 0.18: False}
    smallest, failed = tank_need.need(results)
    assert smallest == 0.21
    assert failed == 0.18


def test_need_in_either_order():
    # the bracket comes from the largest amplitude down, whatever order the runs were recorded in
    forward = {0.10: True, 0.15: False, 0.20: True, 0.30: True}
    backward = dict(reversed(list(forward.items())))
    assert tank_need.need(forward) == (0.20, 0.15)
    assert tank_need.need(backward) == (0.20, 0.15)


def test_need_when_nothing_fails():
    smallest, failed = tank_need.need({0.3: True, 0.06: True})
    assert smallest == 0.06
    assert math.isnan(failed)


def test_need_rejects_garbled_input():
    with pytest.raises(tank_need.MeasureError):
        tank_need.need({})
    with pytest.raises(tank_need.MeasureError):
        tank_need.need({0.30: False, 0.25: True})          # fails at the strongest drive
    with pytest.raises(tank_need.MeasureError):
        tank_need.need({float("nan"): True, 0.25: True})
    with pytest.raises(tank_need.MeasureError):
        tank_need.need({-0.1: True, 0.25: True})
    with pytest.raises(tank_need.MeasureError):
        tank_need.need({0.30: True, 0.25: 1.0})


# SWING

def test_half_swing_known_answer():
    time = np.linspace(0, 10e-9, 5001)
    value = 1.2 + 0.1 * np.sin(2 * np.pi * 6.5e9 * time)
    value[time < 2e-9] = 1.2 + 0.4 * np.sin(2 * np.pi * 6.5e9 * time[time < 2e-9])  # ignored, before start
    assert tank_need.half_swing(time, value, 2e-9) == pytest.approx(0.1, rel=1e-3)


def test_half_swing_rejects_a_short_record():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(tank_need.MeasureError):
        tank_need.half_swing(time, np.sin(time), 2e-9)
