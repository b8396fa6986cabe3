import numpy as np
import pytest

from benches import vco

STEP = 3e-12


def sine(freq, stop=4e-9, phase=0.3, amplitude=0.4):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def line_band(offset, slope=-450e6, grid=vco.VTUNE):
    return [(v, 6.1e9 + offset + slope * (v - 0.575)) for v in grid]


# CROSSINGS AND FREQUENCY

def test_crossings_known_times():
    time, value = sine(1e9, stop=3e-9, phase=0.0)
    rising = vco.crossings(time, value)
    falling = vco.crossings(time, value, rising=False)
    assert np.allclose(rising, [0.0, 1e-9, 2e-9], atol=1e-13)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_crossings_level_moves_the_edge():
    time = np.linspace(0, 1e-9, 101)
    value = time / 1e-9
    assert vco.crossings(time, value, 0.25)[0] == pytest.approx(0.25e-9)
    assert vco.crossings(time, value, 0.25, rising=False).size == 0


def test_frequency_known_answer():
    time, value = sine(6.1e9)
    assert vco.frequency(time, value, 1e-9) == pytest.approx(6.1e9, rel=1e-5)
    time, value = sine(3.05e9, stop=8e-9)
    assert vco.frequency(time, value, 1e-9) == pytest.approx(3.05e9, rel=1e-5)


def test_frequency_needs_ten_cycles():
    time, value = sine(6.1e9, stop=2.5e-9)
    with pytest.raises(vco.MeasureError):
        vco.frequency(time, value, 1e-9)


def test_frequency_rejects_a_drifting_waveform():
    time = np.arange(0, 6e-9, STEP)
    value = np.sin(2 * np.pi * (5e9 * time + 0.25e18 * time**2))
    with pytest.raises(vco.MeasureError):
        vco.frequency(time, value, 0.0)


@pytest.mark.parametrize("time, value", [
    (np.arange(4), np.arange(3)),
    (np.array([0.0, 2.0, 1.0]), np.array([-1.0, 1.0, -1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([-1.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([1.0])),
])
def test_crossings_reject_garbled_input(time, value):
    with pytest.raises(vco.MeasureError):
        vco.crossings(time, value)


def test_read_columns_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(vco.MeasureError):
        vco.read_columns(tmp_path / "absent.txt", 2)
    path = tmp_path / "short.txt"
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(vco.MeasureError):
        vco.read_columns(path, 3)
    path.write_text("0 1 x\n1e-12 1 2\n")
    with pytest.raises(vco.MeasureError):
        vco.read_columns(path, 2)
    path.write_text("0 1 2\n1e-12 3 4\n")
    time, (first, second) = vco.read_columns(path, 2)
    assert list(time) == [0, 1e-12] and list(first) == [1, 3] and list(second) == [2, 4]


# SLOPES

def test_slopes_of_a_line():
    chord, where, local = vco.slopes(line_band(0.0))
    assert chord == pytest.approx(-450e6)
    assert np.allclose(local, -450e6)
    assert where[0] == pytest.approx(0.35) and where[-1] == pytest.approx(0.80)


def test_slopes_of_a_parabola():
    points = [(v, 6e9 + 1e9 * (v - 0.3) ** 2) for v in vco.VTUNE]
    chord, where, local = vco.slopes(points)
    assert chord == pytest.approx(1e9 * ((0.8 - 0.3) ** 2 - (0.35 - 0.3) ** 2) / 0.45)
    assert np.allclose(local, 2e9 * (where - 0.3))


@pytest.mark.parametrize("points", [
    [],
    [(0.3, 6e9), (0.4, 6e9), (0.5, 6e9)],
    [(v, 6e9) for v in (0.3, 0.4, 0.5, 0.6, 0.7)],
    [(v, 6e9) for v in (0.3, 0.5, 0.4, 0.6, 0.8, 0.85)],
    [(v, np.nan) for v in vco.VTUNE],
])
def test_slopes_reject_garbled_curves(points):
    with pytest.raises(vco.MeasureError):
        vco.slopes(points)


# BAND FIGURES

def test_band_figures_known_answer():
    bands = [line_band(-80e6 * code) for code in range(8)]
    found = vco.band_figures(bands)
    span = 450e6 * 0.55
    assert found["band_step_max_mhz"] == pytest.approx(80)
    assert found["band_span_min_mhz"] == pytest.approx(span / 1e6)
    assert found["overlap_min_mhz"] == pytest.approx((span - 80e6) / 1e6)
    assert found["f_high_ghz"] == pytest.approx((6.1e9 + 450e6 * 0.275) / 1e9)
    assert found["f_low_ghz"] == pytest.approx((6.1e9 - 560e6 - 450e6 * 0.275) / 1e9)
    assert found["kvco_local_min_mhz_per_v"] == pytest.approx(450)
    assert found["kvco_chord_dev_max_pct"] == pytest.approx(0, abs=1e-9)
    assert found["kvco_sign"] == -1


def test_band_figures_positive_gain_keeps_its_sign():
    found = vco.band_figures([line_band(80e6 * code, slope=450e6) for code in range(3)])
    assert found["kvco_sign"] == 1
    assert found["kvco_local_min_mhz_per_v"] == pytest.approx(450)


@pytest.mark.parametrize("worst", [0, 2])
def test_band_figures_pick_the_worst_band_in_either_order(worst):
    bands = [line_band(-80e6 * code) for code in range(3)]
    bands[worst] = line_band(-80e6 * worst, slope=-400e6)
    found = vco.band_figures(bands)
    assert found["kvco_local_min_mhz_per_v"] == pytest.approx(400)
    assert found["band_span_min_mhz"] == pytest.approx(400 * 0.55)


@pytest.mark.parametrize("gap", [0, 1])
def test_band_figures_pick_the_largest_step_in_either_order(gap):
    offsets = [0.0, -80e6, -160e6]
    for code in range(gap + 1, 3):
        offsets[code] -= 30e6
    found = vco.band_figures([line_band(offset) for offset in offsets])
    assert found["band_step_max_mhz"] == pytest.approx(110)
    assert found["overlap_min_mhz"] == pytest.approx(450 * 0.55 - 110)


def test_band_figures_report_a_gap_as_negative_overlap():
    found = vco.band_figures([line_band(0.0), line_band(-300e6)])
    assert found["overlap_min_mhz"] == pytest.approx(450 * 0.55 - 300)


def test_band_figures_chord_deviation():
    bump = [(v, 6e9 - 450e6 * v + (20e6 if abs(v - 0.55) < 1e-9 else 0)) for v in vco.VTUNE]
    found = vco.band_figures([bump, line_band(-80e6)])
    assert found["kvco_chord_dev_max_pct"] == pytest.approx(100 * (20e6 / 0.1) / 450e6, rel=1e-6)


def test_band_figures_reject_mixed_signs_and_grids():
    with pytest.raises(vco.MeasureError):
        vco.band_figures([line_band(0.0), line_band(-80e6, slope=450e6)])
    with pytest.raises(vco.MeasureError):
        vco.band_figures([line_band(0.0), line_band(-80e6, grid=[v + 0.01 for v in vco.VTUNE])])
    with pytest.raises(vco.MeasureError):
        vco.band_figures([line_band(0.0)])


# START-UP

def envelope_case(final=0.4, rise=200e-9, stop=600e-9, step=10e-12):
    time = np.arange(0, stop, step)
    supply = np.clip(time / 50e-9, 0, 1) * 1.2
    amplitude = final * np.clip((time - 100e-9) / rise, 0, 1)
    return time, supply, amplitude * np.sin(2 * np.pi * 6e9 * time)


def test_start_time_known_answer():
    time, supply, tank = envelope_case()
    started, seconds = vco.start_time(time, supply, tank, 1.2)
    assert started
    assert seconds == pytest.approx(100e-9 + 0.9 * 200e-9 - 0.95 * 50e-9, abs=2e-9)


def test_start_time_fails_without_oscillation_or_settling():
    time, supply, tank = envelope_case(final=0.0)
    assert not vco.start_time(time, supply, tank, 1.2)[0]
    time, supply, tank = envelope_case(rise=1e-6)
    assert not vco.start_time(time, supply, tank, 1.2)[0]


def test_start_time_needs_the_supply():
    time, supply, tank = envelope_case()
    with pytest.raises(vco.MeasureError):
        vco.start_time(time, supply * 0.5, tank, 1.2)


# BIAS SETTLING

def settle_case(tau=100e-9, stop=1.2e-6, step=1e-9, final=0.575):
    time = np.arange(0, stop, step)
    supply = np.clip(time / 50e-9, 0, 1) * 1.2
    level = final * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / tau))
    return time, supply, level


def test_settle_time_known_answer():
    time, supply, level = settle_case()
    seconds = vco.settle_time(time, supply, 1.2, [level], [0.575])
    assert seconds == pytest.approx(100e-9 * np.log(0.575 / 5e-3), abs=2e-9)


def test_settle_time_takes_the_slowest_level_in_either_order():
    time, supply, fast = settle_case(tau=50e-9)
    _, _, slow = settle_case(tau=150e-9, final=0.25)
    expected = 150e-9 * np.log(0.25 / 5e-3)
    assert vco.settle_time(time, supply, 1.2, [fast, slow], [0.575, 0.25]) == pytest.approx(expected, abs=2e-9)
    assert vco.settle_time(time, supply, 1.2, [slow, fast], [0.25, 0.575]) == pytest.approx(expected, abs=2e-9)


def test_settle_time_raises_when_a_level_never_settles():
    time, supply, level = settle_case(tau=400e-9)
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, supply, 1.2, [level], [0.575])
    time, supply, level = settle_case()
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, supply, 1.2, [level], [0.60])


def test_settle_time_rejects_garbled_input():
    time, supply, level = settle_case()
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, supply * 0.5, 1.2, [level], [0.575])
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, supply, 1.2, [level[:-3]], [0.575])
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, supply, 1.2, [level], [])
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, supply, 1.2, [level], [float("nan")])


# MOVING AVERAGE OF THE START-UP LEVELS
def test_moving_average_removes_ripple_and_keeps_a_step():
    time = np.linspace(0, 100e-9, 50001)
    level = np.where(time < 40e-9, 0.3, 0.575) + 0.02 * np.sin(2 * np.pi * 6.2e9 * time)
    grid, average = vco.moving_average(time, [level], 2e-9)
    late = grid > 45e-9
    assert np.max(np.abs(average[late] - 0.575)) < 1e-3
    early = grid < 39e-9
    assert np.max(np.abs(average[early] - 0.3)) < 1e-3
    # the window ends at each returned time: the step shows 2 ns after it, not before
    assert np.interp(41e-9, grid, average) == pytest.approx(0.3 + 0.275 / 2, abs=2e-3)


def test_moving_average_rejects_garbled_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(vco.MeasureError):
        vco.moving_average(time[::-1], [time], 1e-9)
    with pytest.raises(vco.MeasureError):
        vco.moving_average(time, [time[:-1]], 1e-9)
    with pytest.raises(vco.MeasureError):
        vco.moving_average(time, [np.full(101, np.nan)], 1e-9)
    with pytest.raises(vco.MeasureError):
        vco.moving_average(time, [time], 20e-9)


# SLOPE AT VMID

def test_vmid_slopes_known_answer():
    points = [(v, 6e9 - 400e6 * v - 1e9 * (v - 0.3) ** 2) for v in vco.VTUNE]
    (local, ratio), = vco.vmid_slopes([points])
    assert local == pytest.approx(-400e6 - 2e9 * (0.575 - 0.3))
    chord = -400e6 - 1e9 * ((0.8 - 0.3) ** 2 - (0.35 - 0.3) ** 2) / 0.45
    assert ratio == pytest.approx(local / chord)


def test_vmid_slopes_keep_band_order():
    found = vco.vmid_slopes([line_band(0.0, slope=-500e6), line_band(-80e6, slope=-400e6)])
    assert [local for local, _ in found] == [pytest.approx(-500e6), pytest.approx(-400e6)]
    assert all(ratio == pytest.approx(1) for _, ratio in found)


def test_vmid_slopes_reject_a_grid_without_vmid():
    with pytest.raises(vco.MeasureError):
        vco.vmid_slopes([line_band(0.0)], vmid=0.95)


# AMPLITUDE AT VMID

@pytest.mark.parametrize("weak", [0, 2])
def test_amplitudes_at_pick_the_weakest_band_in_either_order(weak):
    bands = [[(v, 0.30 + 0.1 * v) for v in vco.VTUNE] for _ in range(3)]
    bands[weak] = [(v, 0.20 + 0.1 * v) for v in vco.VTUNE]
    found, weakest = vco.amplitudes_at(bands)
    assert weakest == weak
    assert found[weak] == pytest.approx(0.20 + 0.0575)
    assert found[1] == pytest.approx(0.30 + 0.0575)


def test_amplitudes_at_reject_garbled_points():
    with pytest.raises(vco.MeasureError):
        vco.amplitudes_at([[(0.6, 0.3), (0.85, 0.3)]])
    with pytest.raises(vco.MeasureError):
        vco.amplitudes_at([[(0.3, 0.3), (0.85, float("nan"))]])


# PUSHING

def test_pushing_figure_known_answer_and_sign():
    shifts = vco.pushing_figure([6.0e9, 5.9e9], [6.0008e9, 5.8996e9], delta=0.02)
    assert shifts == [pytest.approx(20e6), pytest.approx(-10e6)]


def test_pushing_figure_rejects_missing_bands():
    with pytest.raises(vco.MeasureError):
        vco.pushing_figure([6.0e9, 5.9e9], [6.0e9])
    with pytest.raises(vco.MeasureError):
        vco.pushing_figure([], [])


# BAND TABLE

def test_band_table_holds_every_band_on_one_grid():
    bands = [line_band(-80e6 * code) for code in range(8)]
    table = vco.band_table(bands, "tt")
    assert table["generator"] == "python3 -m benches.vco --corner tt --cases"
    assert table["corner"] == "tt" and table["vtune_v"] == list(vco.VTUNE)
    assert len(table["bands_hz"]) == 8 and table["bands_hz"][1][0] == pytest.approx(bands[1][0][1], abs=0.1)
    assert len(table["run"].split()) == 2


def test_band_table_rejects_a_missing_band_or_grid():
    with pytest.raises(vco.MeasureError):
        vco.band_table([line_band(-80e6 * code) for code in range(7)], "tt")
    bands = [line_band(-80e6 * code) for code in range(8)]
    bands[3] = line_band(-240e6, grid=[v + 0.01 for v in vco.VTUNE])
    with pytest.raises(vco.MeasureError):
        vco.band_table(bands, "tt")


def test_table_text_reads_back_as_the_table():
    import json
    table = vco.band_table([line_band(-80e6 * code) for code in range(8)], "ss")
    assert json.loads(vco.table_text(table)) == table


def test_analysis_seconds_takes_the_last_line_and_needs_one():
    text = "Total elapsed time (seconds) = 1.5 \nf = 2\nTotal elapsed time (seconds) = 12.25 \n"
    assert vco.analysis_seconds(text) == pytest.approx(12.25)
    with pytest.raises(vco.MeasureError):
        vco.analysis_seconds("f = 2\n")
