import numpy as np
import pytest

from benches import divider


def square(time, edges_up, edges_down, high=1.2, rise=20e-12):
    """A clock with linear edges of the given 0-100 % time, low before the first rising edge."""
    value = np.zeros_like(time)
    for up in edges_up:
        value += high * np.clip((time - up) / rise, 0, 1)
    for down in edges_down:
        value -= high * np.clip((time - down) / rise, 0, 1)
    return value


# COUNTS FROM EDGES

def test_count_per_period_known_answer():
    # 6.2 GHz edges, fb every 31 input cycles from 0.4 cycles in: 31 each, the first period skipped
    period = 1 / 6.2e9
    inputs = np.arange(200) * period
    fb = (0.4 + 31 * np.arange(6)) * period
    assert divider.count_per_period(inputs, fb) == [31, 31, 31, 31]
    assert divider.count_per_period(inputs, fb, skip=0) == [31] * 5


def test_count_per_period_sees_a_swallow_missed():
    # fb periods of 31, 30, 31 input cycles: the 30 shows up, not an average of 30.67
    inputs = np.arange(200.0)
    fb = np.cumsum([0.5, 31, 31, 30, 31])
    assert divider.count_per_period(inputs, fb) == [31, 30, 31]


def test_count_per_period_rejects_garbled_input():
    inputs = np.arange(100.0)
    with pytest.raises(divider.MeasureError):
        divider.count_per_period(inputs, [0.5, 31.5, 62.5])                 # too few periods
    with pytest.raises(divider.MeasureError):
        divider.count_per_period(inputs[::-1], [0.5, 16.5, 32.5, 48.5, 64.5])  # not increasing
    with pytest.raises(divider.MeasureError):
        divider.count_per_period(inputs[:40], [0.5, 16.5, 32.5, 48.5, 64.5])   # edges stop early
    with pytest.raises(divider.MeasureError):
        divider.count_per_period([], [0.5, 16.5, 32.5, 48.5, 64.5])


# TRACING AND MOD-LOOP MARGIN

def test_trace_back_known_latency():
    # input edges every 100 ps; each later node follows the one before it by 30, 40 and 50 ps
    inputs = np.arange(20) * 100e-12
    first = inputs[::2] + 30e-12
    second = first[::3] + 40e-12
    out = second + 50e-12
    for edge in out[1:]:
        assert edge - divider.trace_back(edge, (second, first, inputs)) == pytest.approx(120e-12, abs=1e-15)


def test_trace_back_without_an_earlier_edge_raises():
    with pytest.raises(divider.MeasureError):
        divider.trace_back(1e-9, ([2e-9, 3e-9],))


def test_loop_delays_and_margin_known_answer():
    # stage 2 clock every 307.7 ps; its output falls 40 ps after every other clock; the mod line moves
    # 200 ps after that, so the loop takes 240 ps and leaves 67.7 ps of the 3.25 GHz period
    period = 1 / 3.25e9
    launches = np.arange(30) * period
    retimes = launches[::2] + 40e-12
    arrivals = retimes[1::3] + 200e-12
    delays = divider.loop_delays(launches, retimes, arrivals)
    assert np.allclose(delays, 240e-12, atol=1e-15)
    left, worst = divider.margins({"stage23": (period, delays)})
    assert left["stage23"] == pytest.approx(period - 240e-12, abs=1e-15)
    assert worst == "stage23"


def test_margins_pick_the_smaller_in_either_order():
    slow = (1 / 3.25e9, [200e-12, 250e-12])       # 57.7 ps left
    fast = (1 / 6.5e9, [60e-12, 110e-12])         # 43.8 ps left
    for loops in ({"stage23": slow, "stage12": fast}, {"stage12": fast, "stage23": slow}):
        left, worst = divider.margins(loops)
        assert worst == "stage12"
        assert left["stage12"] == pytest.approx(1 / 6.5e9 - 110e-12, abs=1e-15)
        assert left["stage23"] == pytest.approx(1 / 3.25e9 - 250e-12, abs=1e-15)
    left, worst = divider.margins({"stage23": (1 / 3.25e9, [320e-12]), "stage12": fast})
    assert worst == "stage23" and left["stage23"] < 0


def test_margins_reject_garbled_input():
    with pytest.raises(divider.MeasureError):
        divider.margins({})
    with pytest.raises(divider.MeasureError):
        divider.margins({"stage23": (1 / 3.25e9, [])})
    with pytest.raises(divider.MeasureError):
        divider.margins({"stage23": (1 / 3.25e9, [-10e-12])})
    with pytest.raises(divider.MeasureError):
        divider.loop_delays([0.0], [1e-10], [])


# JOHNSON STATE

def johnson_waves(states, clock_period=2.5e-9, delay=150e-12):
    """q1 and q0 stepping through the given states, one state a clock period after each clock edge."""
    clock = (np.arange(len(states) + 1) + 0.5) * clock_period
    time = np.linspace(0, clock[-1] + clock_period, 20000)
    q1 = np.zeros_like(time)
    q0 = np.zeros_like(time)
    for index, (bit1, bit0) in enumerate(states):
        after = time >= clock[index] + delay
        q1[after] = 1.2 * bit1
        q0[after] = 1.2 * bit0
    return time, q1, q0, clock


def test_johnson_sequence_known_answer():
    time, q1, q0, clock = johnson_waves([(0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1)])
    assert divider.johnson_ok(time, q1, q0, 0.6, clock)


def test_johnson_rejects_binary_reversed_and_double_steps():
    binary = johnson_waves([(0, 1), (1, 0), (1, 1), (0, 0), (0, 1), (1, 0)])
    reversed_order = johnson_waves([(1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1)])
    double = johnson_waves([(0, 1), (1, 1), (0, 0), (0, 1), (1, 1), (1, 0)])   # two bits at one edge
    missed = johnson_waves([(0, 1), (1, 1), (1, 0), (1, 0), (0, 0), (0, 1)])   # no step at one edge
    for waves_ in (binary, reversed_order, double, missed):
        assert not divider.johnson_ok(*waves_[:3], 0.6, waves_[3])


def test_johnson_rejects_garbled_input():
    time, q1, q0, clock = johnson_waves([(0, 1), (1, 1)])
    with pytest.raises(divider.MeasureError):
        divider.johnson_ok(time, q1, q0, 0.6, clock)
    time, q1, q0, clock = johnson_waves([(0, 1), (1, 1), (1, 0), (0, 0), (0, 1)])
    with pytest.raises(Exception):
        divider.johnson_ok(time, q1[:-5], q0, 0.6, clock)


# EDGES AND POWER

def test_edge_times_known_rise_and_fall():
    # 50 ps 0-100 % edges: 40 ps from 10 to 90 %, both ways
    time = np.linspace(0, 4e-9, 40001)
    value = square(time, [1e-9, 3e-9], [2e-9], rise=50e-12)
    assert np.allclose(divider.edge_times(time, value, 0.12, 1.08, True), 40e-12, atol=0.2e-12)
    assert np.allclose(divider.edge_times(time, value, 0.12, 1.08, False), 40e-12, atol=0.2e-12)
    with pytest.raises(divider.MeasureError):
        divider.edge_times(time, np.zeros_like(time), 0.12, 1.08, True)


def test_average_power_known_answer():
    # 1 mA drawn half the time from 1.2 V: 0.6 mW, with ngspice's sign for a delivering source
    time = np.linspace(0, 10e-9, 10001)
    current = -1e-3 * ((time % 2e-9) < 1e-9)
    assert divider.average_power(time, current, 1.2, 0.0, 10e-9) == pytest.approx(0.6e-3, rel=2e-3)
    with pytest.raises(divider.MeasureError):
        divider.average_power(time, current, 1.2, 5e-9, 5e-9)


def test_counts_between_traced_launches_survive_a_latency_near_whole_cycles():
    # an inner node follows each launching input edge by 100 ps, fb follows it by 2.9 ns drifting by 4 ps, so
    # fb sits within 2 ps of an input edge: counted between fb edges one period reads 30, counted between the
    # launching edges traced back through the inner node every period reads 31
    period = 1e-9
    inputs = np.arange(300) * period
    launches = inputs[5::31][:6]
    inner = launches + 100e-12
    fb = inner + 2.9e-9 + np.linspace(2e-12, -2e-12, launches.size)
    assert divider.count_per_period(inputs, fb, skip=0) != [31] * 5
    traced = np.array([divider.trace_back(edge, (inner, inputs)) for edge in fb])
    assert np.allclose(traced, launches)
    assert divider.count_per_period(inputs, traced, skip=0) == [31] * 5


def test_first_edge_skips_the_retimers_start():
    # fb high from power-up to 1 ns is the retimer's start; the chain divides first at 3 ns, fb follows at 4 ns
    time = np.linspace(0, 10e-9, 10001)
    fb = np.where((time > 0.4e-9) & (time < 1e-9) | (time > 4e-9), 1.2, 0.0)
    mod3 = np.where(time > 3e-9, 1.2, 0.0)
    assert divider.first_edge(time, {"v(fb)": fb, "v(xdiv.mod3)": mod3}, 1.2) == pytest.approx(4e-9, abs=2e-12)
    assert np.isnan(divider.first_edge(time, {"v(fb)": fb, "v(xdiv.mod3)": np.zeros(time.size)}, 1.2))


def test_counts_or_missing_counts_a_stopped_chain_as_wrong():
    inputs = np.arange(200) * 1e-10
    launches = inputs[[5, 36, 67, 98]]
    counts, missing = divider.counts_or_missing(inputs, launches, 5)
    assert counts == [31, 31] and missing == 3
    assert divider.counts_or_missing(inputs, launches[:1], 4) == ([], 4)
    counts, missing = divider.counts_or_missing(inputs, inputs[[5, 36, 67, 98, 129, 160]], 3)
    assert counts == [31, 31, 31, 31] and missing == 0
