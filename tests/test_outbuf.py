import numpy as np
import pytest

from benches import outbuf


def square(duty, high=1.15, low=0.05, period=160e-12, stop=2e-9, step=1e-12):
    time = np.arange(0, stop, step)
    phase = (time / period) % 1
    return time, np.where(phase < duty, high, low) + 0 * time


# CLOCK LEVELS

def test_clock_levels_known_answer():
    time, value = square(0.40)
    high, low, duty = outbuf.clock_levels(time, value, 1.2, 0.1e-9)
    assert high == pytest.approx(100 * 1.15 / 1.2)
    assert low == pytest.approx(100 * 0.05 / 1.2)
    assert duty == pytest.approx(40, abs=1.0)


def test_clock_levels_tell_duty_from_its_complement():
    time, value = square(0.40)
    assert outbuf.clock_levels(time, 1.2 - value, 1.2, 0.1e-9)[2] == pytest.approx(60, abs=1.0)


def test_clock_levels_take_the_worst_cycle():
    time, value = square(0.5)
    value = value.copy()
    value[(time > 0.47e-9) & (time < 0.57e-9) & (value > 0.6)] = 1.0
    assert outbuf.clock_levels(time, value, 1.2, 0.1e-9)[0] == pytest.approx(100 * 1.0 / 1.2)
    value = square(0.5)[1].copy()
    value[(time > 0.55e-9) & (time < 0.65e-9) & (value < 0.6)] = 0.2
    assert outbuf.clock_levels(time, value, 1.2, 0.1e-9)[1] == pytest.approx(100 * 0.2 / 1.2)


def test_clock_levels_fail_a_stuck_output():
    time = np.arange(0, 2e-9, 1e-12)
    high, low, duty = outbuf.clock_levels(time, np.full(time.size, 1.2), 1.2, 0.0)
    assert (high, low, duty) == (pytest.approx(100), pytest.approx(100), pytest.approx(100))
    high, low, duty = outbuf.clock_levels(time, np.full(time.size, 0.0), 1.2, 0.0)
    assert (high, duty) == (pytest.approx(0), pytest.approx(0))


def test_clock_levels_fail_a_half_swing():
    time = np.arange(0, 2e-9, 1e-12)
    value = 0.6 + 0.1 * np.sin(2 * np.pi * 6.25e9 * time)
    high, low, duty = outbuf.clock_levels(time, value, 1.2, 0.0)
    assert high == pytest.approx(100 * 0.7 / 1.2, rel=1e-3) and low == pytest.approx(100 * 0.5 / 1.2, rel=1e-3)


def test_clock_levels_reject_garbled_input():
    with pytest.raises(outbuf.MeasureError):
        outbuf.clock_levels(np.arange(3.0), np.arange(2.0), 1.2, 0.0)
    with pytest.raises(outbuf.MeasureError):
        outbuf.clock_levels(np.arange(3.0), np.arange(3.0), 0.0, 0.0)
    with pytest.raises(outbuf.MeasureError):
        outbuf.clock_levels(np.arange(3.0), np.arange(3.0), 1.2, 5.0)


# DELAY

def test_edge_delay_known_answer():
    inputs = np.arange(10) * 160e-12
    assert outbuf.edge_delay(inputs, inputs + 37e-12) == pytest.approx(37e-12)


def test_edge_delay_pairs_each_input_with_the_next_output_not_the_previous():
    inputs = np.arange(10) * 160e-12 + 100e-12
    outputs = np.arange(12) * 160e-12 + 20e-12
    assert outbuf.edge_delay(inputs, outputs) == pytest.approx(80e-12)


def test_edge_delay_without_enough_edges_is_nan():
    assert np.isnan(outbuf.edge_delay(np.arange(3) * 1e-10, np.arange(3) * 1e-10 + 1e-11))
    with pytest.raises(outbuf.MeasureError):
        outbuf.edge_delay(np.zeros((2, 2)), np.zeros(3))


def test_delay_per_mv_known_answer_in_either_order():
    assert outbuf.delay_per_mv(104e-12, 100e-12, 0.02) == pytest.approx(0.1)
    assert outbuf.delay_per_mv(100e-12, 104e-12, 0.02) == pytest.approx(0.1)
    with pytest.raises(outbuf.MeasureError):
        outbuf.delay_per_mv(100e-12, 104e-12, 0.0)


# POWER AND DRIVE

def test_average_power_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    current = -2e-3 * np.ones(time.size)
    assert outbuf.average_power(time, current, 1.2, 0.0) == pytest.approx(2.4e-3)
    with pytest.raises(outbuf.MeasureError):
        outbuf.average_power(time, current, 1.2, 2e-9)


def test_band_bits():
    assert outbuf.band_bits(6) == {"b0": 0, "b1": 1, "b2": 1}
    assert outbuf.band_bits(1) == {"b0": 1, "b1": 0, "b2": 0}


def _low_end(amplitudes):
    return [{"vtune": 0.30, "amplitude_v": amplitude, "frequency_hz": 6.5e9 - 60e6 * code}
            for code, amplitude in enumerate(amplitudes)]


def test_weakest_band_is_the_smallest_amplitude_either_way_round():
    rising = [0.60, 0.62, 0.64, 0.66, 0.68, 0.70, 0.72, 0.74]
    assert outbuf.weakest_of(_low_end(rising))["band"] == 0
    found = outbuf.weakest_of(_low_end(rising[::-1]))
    assert found["band"] == 7 and found["amplitude_v"] == 0.60 and found["frequency_hz"] == 6.5e9 - 420e6


def test_weakest_band_needs_every_band_at_the_low_end():
    with pytest.raises(outbuf.MeasureError):
        outbuf.weakest_of(_low_end([0.6] * 7))
    moved = _low_end([0.6] * 8)
    moved[3]["vtune"] = 0.35
    with pytest.raises(outbuf.MeasureError):
        outbuf.weakest_of(moved)
    with pytest.raises(outbuf.MeasureError):
        outbuf.weakest_of(_low_end([0.6] * 7 + [float("nan")]))


def test_a_tank_that_does_not_swing_fails():
    with pytest.raises(outbuf.MeasureError, match="does not oscillate"):
        outbuf.weakest_of(_low_end([0.6] * 7 + [0.01]))
