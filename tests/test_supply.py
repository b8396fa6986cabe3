import math

import numpy as np
import pytest

from benches import supply as bench
from model import supply
from model.loop import Loop

LOOP = Loop(icp=250e-6, kvco=600e6, n=31)
F0 = 6.2e9


def paths(**change):
    values = {"f0": F0, "pushing": supply.Pushing.static(0.0), "vco_buf": 0.0, "divider": 0.0, "reference": 0.0,
              "pfd": 0.0, "pump": 0.0, "out_buf": 0.0}
    return supply.Paths(**(values | change))


# MODEL

def test_pushing_alone_follows_its_closed_form():
    k = 25e6
    found = supply.jitter(paths(pushing=supply.Pushing.static(k)), LOOP)
    f = found["supply_jitter_worst_mhz"] * 1e6
    expected = 2 * k * supply.RIPPLE / f / (2 * math.pi * F0) * abs(1 - LOOP.closed_loop(f))
    assert found["supply_jitter_pp_ps"] == pytest.approx(expected * 1e12, rel=1e-9)
    assert found["supply_jitter_osc_pp_ps"] == pytest.approx(found["supply_jitter_pp_ps"])
    # the worst frequency lies near the loop's bandwidth, where 1 - H no longer suppresses it
    assert 0.3 < f / LOOP.bandwidth() < 3


def test_out_buf_alone_is_twice_its_delay_at_every_frequency():
    found = supply.jitter(paths(out_buf=0.1e-9), LOOP)  # 0.1 ps/mV
    assert found["supply_jitter_pp_ps"] == pytest.approx(2 * 0.1 * 10, rel=1e-9)


def test_divider_follows_h_with_its_peaking():
    found = supply.jitter(paths(divider=0.3e-9), LOOP)
    peak = 10 ** (LOOP.peaking_db() / 20)
    assert found["supply_jitter_pp_ps"] == pytest.approx(2 * 0.3 * 10 * peak, rel=1e-4)


def test_reference_and_divider_cancel_and_a_swapped_sign_shows():
    same = supply.jitter(paths(divider=0.3e-9, reference=0.3e-9), LOOP)
    assert same["supply_jitter_pp_ps"] < 1e-9
    swapped = supply.jitter(paths(divider=0.3e-9, reference=-0.3e-9), LOOP)
    assert swapped["supply_jitter_pp_ps"] == pytest.approx(2 * supply.jitter(paths(divider=0.3e-9), LOOP)[
        "supply_jitter_pp_ps"], rel=1e-9)


def test_pfd_is_carried_once():
    # the pump figure holds the PFD's part: a PFD-only offset moves only the pfd_ref share
    found = supply.jitter(paths(pfd=0.2e-9, pump=0.2e-9), LOOP)
    assert found["supply_jitter_pump_pp_ps"] == pytest.approx(0.0, abs=1e-12)
    assert found["supply_jitter_pfd_ref_pp_ps"] == pytest.approx(found["supply_jitter_pp_ps"])


def test_vco_buf_is_suppressed_in_band():
    found = supply.edge_shifts(paths(vco_buf=0.1e-9), LOOP, np.array([0.1e6]))
    assert abs(found["vco_buf"][0]) < 0.05 * 0.1e-9 * supply.RIPPLE


def test_pushing_interpolates_between_its_points():
    pushing = supply.Pushing((0.1e6, 1e6, 100e6), (10e6, 20e6 + 10e6j, 20e6))
    value = pushing(math.sqrt(0.1e6 * 1e6))
    assert value == pytest.approx(15e6 + 5e6j)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1"])
def test_a_non_finite_path_fails(bad):
    with pytest.raises(ValueError):
        paths(divider=bad)


def test_pushing_that_misses_the_band_fails():
    with pytest.raises(ValueError):
        supply.Pushing((1e6, 100e6), (1.0, 1.0))
    with pytest.raises(ValueError):
        supply.Pushing((0.1e6, 100e6), (1.0, float("nan")))


# BENCH

def test_step_shift_reads_a_delay_change_across_the_step():
    period = 1 / 6.2e9
    grid = np.arange(0, bench.DELAY_STOP, period)
    edges = np.where(grid < bench.JUMP, grid + 20e-12, grid + 23e-12)
    assert bench.step_shift(edges, edges, 0.0, period) == pytest.approx(3e-12)
    # a delay that falls reads negative, and one near a whole period folds back
    falling = np.where(grid < bench.JUMP, grid + 20e-12, grid + 17e-12)
    assert bench.step_shift(falling, falling, 0.0, period) == pytest.approx(-3e-12)
    folded = np.where(grid < bench.JUMP, grid + period - 1e-12, grid + 1e-12)
    assert bench.step_shift(folded, folded, 0.0, period) == pytest.approx(2e-12)


def test_step_shift_without_edges_fails():
    with pytest.raises(bench.MeasureError):
        bench.step_shift(np.array([1e-9]), np.array([20e-9]), 0.0, 1e-10)


def test_a_clock_that_skips_or_wanders_has_no_delay():
    period = 1 / 6.2e9
    grid = np.arange(0, bench.DELAY_STOP, period)
    skipping = grid[::2]
    with pytest.raises(bench.MeasureError):
        bench.step_shift(skipping, skipping, 0.0, period)
    wandering = grid + 0.2 * period * np.sin(grid / 3e-9)
    with pytest.raises(bench.MeasureError):
        bench.step_shift(wandering, wandering, 0.0, period)


def test_pump_sensitivity_signs():
    nominal = {"q": 0.0, "up_rise": 10e-9, "dn_rise": 10e-9}
    # a ref edge late at up by 1 ps in 20 mV reads 0.05 ps/mV of PFD, and as charge 1 ps x slope of it
    slope = 0.5e-3
    moved = {"q": slope * 1e-12, "up_rise": 10e-9 + 1e-12, "dn_rise": 10e-9}
    total, pfd = bench.pump_sensitivity(nominal, moved, slope, 0.02)
    assert pfd == pytest.approx(1e-12 / 0.02)
    assert total == pytest.approx(1e-12 / 0.02)
    earlier = {"q": 0.0, "up_rise": 10e-9, "dn_rise": 10e-9 + 1e-12}
    assert bench.pump_sensitivity(nominal, earlier, slope, 0.02)[1] == pytest.approx(-1e-12 / 0.02)


def test_pump_sensitivity_needs_every_figure():
    with pytest.raises(bench.MeasureError):
        bench.pump_sensitivity({"q": 0.0, "up_rise": 1e-9}, {"q": 0.0, "up_rise": 1e-9, "dn_rise": 1e-9}, 1e-3, 0.02)


def test_complex_columns_reads_and_rejects(tmp_path):
    good = tmp_path / "ac.txt"
    good.write_text("1e5 1 2 3 4\n1e6 5 6 7 8\n")
    frequency, (a, b) = bench.complex_columns(good, 2)
    assert frequency.tolist() == [1e5, 1e6] and a[1] == 5 + 6j and b[0] == 3 + 4j
    short = tmp_path / "short.txt"
    short.write_text("1e5 1 2 3\n1e6 5 6 7\n")
    with pytest.raises(bench.MeasureError):
        bench.complex_columns(short, 2)
    with pytest.raises(bench.MeasureError):
        bench.complex_columns(tmp_path / "none.txt", 2)


def test_ripple_fit_reads_a_known_sine():
    period, frequency = 5e-9, 2.5e6
    grid = np.arange(400) * period + 1e-9
    edges = grid + 3e-12 * np.sin(2 * np.pi * frequency * grid + 0.7) + 0.5e-12 * grid / grid[-1]
    assert bench.ripple_fit(edges, period, frequency, 0.0) == pytest.approx(6e-12, rel=1e-3)
    assert bench.ripple_fit(2 * edges - grid, period, frequency, 0.0) == pytest.approx(12e-12, rel=1e-3)


def test_ripple_fit_fails_on_a_missing_edge_or_a_short_run():
    period, frequency = 5e-9, 2.5e6
    grid = np.arange(400) * period
    with pytest.raises(bench.MeasureError):
        bench.ripple_fit(np.delete(grid, 200) + 0.3 * period * (np.arange(399) > 199), period, frequency, 0.0)
    with pytest.raises(bench.MeasureError):
        bench.ripple_fit(grid[:50], period, frequency, 0.0)


def test_loop_log_reads_the_fit_and_rejects_a_short_table(tmp_path):
    lines = ["loop_icp_code = 10", "loop_vlock_v = 0.59", "loop_c_vtune_ff = 495", "loop_latency_ps = 344",
             "static_error_ps = -13", "loop_icp_ua = 211", "loop_kvco_local_mhz_per_v = -620"]
    table = "# oscillator table, band 2: " + " ".join(f"{0.3 + 0.1 * k:.3f} V {6.36 - 0.05 * k:.5f} GHz," for k in range(7))
    good = tmp_path / "good.log"
    good.write_text("\n".join(lines + [table]) + "\n")
    found = bench.loop_log(good)
    assert found["code"] == 10 and found["latency"] == pytest.approx(344e-12) and found["kvco"] == pytest.approx(-620e6)
    assert found["table"](0.3) == pytest.approx(6.36e9)
    short = tmp_path / "short.log"
    short.write_text("\n".join(lines + [table.rsplit(" 0.", 1)[0]]) + "\n")
    with pytest.raises(bench.MeasureError):
        bench.loop_log(short)


def test_pushing_gains_add_every_path_with_its_phase():
    # the varactor levels act at their slices' channels, not at the taps (held at 1 here, and unused)
    frequency = np.array([0.1e6, 1e6, 100e6])
    transfer = {"slice1": np.array([0, 0, 0.1j]), "slice2": np.zeros(3), "slice3": np.array([0.1, 0.2, 0.2]),
                "vvar1": np.ones(3), "vvar2": np.ones(3), "vvar3": np.ones(3),
                "vtune": np.array([0, 0.01, 0.01]), "itail": np.array([1e-6, 1e-6, 1e-6]),
                "tail_filter": np.array([50, 25j, 5])}
    sensitivity = {"supply": 20e6, "vvar1": 400e6, "vvar2": 200e6, "vvar3": 150e6, "itail": -1e12}
    found = bench.pushing_gains(frequency, transfer, sensitivity, -600e6)
    assert found.gains[0] == pytest.approx(20e6 + 15e6 - 1e6)
    assert found.gains[1] == pytest.approx(20e6 + 30e6 - 6e6 - 0.5e6j)
    assert found.gains[2] == pytest.approx(20e6 + 40e6j + 30e6 - 6e6 - 0.1e6)


# BIAS LEVELS ON THE LOADED DECK

def level_table(frequency, **columns):
    names = bench.TAPS + bench.SLICE_NODES
    return {name: np.asarray(columns.get(name, np.zeros(len(frequency))), dtype=complex) for name in names}


def test_worst_transfer_reads_the_band_and_its_node_in_either_order():
    frequency = np.array([1e3, 0.1e6, 1e6, 20e6, 50e6, 100e6])
    first = np.array([0.9, 0.01, 0.03j, 0.04, 0.5, 0.6])
    second = np.array([0.0, 0.02, 0.01, -0.06, 0.1, 0.1])
    transfer = {"a": first, "b": second}
    assert bench.worst_transfer(frequency, transfer, ("a", "b"), (0.1e6, 20e6)) == (pytest.approx(0.06), "b")
    assert bench.worst_transfer(frequency, transfer, ("b", "a"), (0.1e6, 20e6)) == (pytest.approx(0.06), "b")
    swapped = {"a": second, "b": first}
    assert bench.worst_transfer(frequency, swapped, ("a", "b"), (0.1e6, 20e6)) == (pytest.approx(0.06), "a")
    # the 1 kHz and 50 MHz points lie outside the band
    assert bench.worst_transfer(frequency, transfer, ("a",), (0.1e6, 20e6))[0] == pytest.approx(0.04)
    assert bench.worst_transfer(frequency, transfer, ("a",), (20e6, 100e6))[0] == pytest.approx(0.6)


def test_worst_transfer_fails_on_a_short_run_or_a_garbled_column():
    frequency = np.array([1e6, 10e6, 100e6])
    with pytest.raises(bench.MeasureError):
        bench.worst_transfer(frequency, {"a": np.ones(3)}, ("a",), (0.1e6, 20e6))
    with pytest.raises(bench.MeasureError):
        bench.worst_transfer(frequency, {"a": np.array([0.1, np.nan, 0.1])}, ("a",), (1e6, 100e6))
    with pytest.raises(KeyError):
        bench.worst_transfer(frequency, {"a": np.ones(3)}, ("b",), (1e6, 100e6))


def test_bias_figures_known_answers():
    frequency = np.array([1e3, 0.1e6, 1e6, 20e6, 100e6])
    transfer = level_table(frequency,
                           vmid=[0.01, 0.02, 0.1, 0.01, 0.005],  # 40 dB at 1 kHz, 20 dB worst in the band
                           vhi=[0.001, 0.001, 0.001, 0.001, 0.001],
                           vvar3=[0.001, 0.03, 0.04, 0.04, 0.02],
                           slice3_p=[0.001, 0.03, 0.05, 0.37, 0.8], slice3_n=[0.001, 0.03, 0.05, 0.36, 0.82],
                           slice1_n=[0, 0, 0.02, 0.38j, 0.7])
    found = bench.bias_figures(frequency, transfer)
    assert found["bias_psrr_loaded_db"] == pytest.approx(40)
    assert found["bias_psrr_band_loaded_db"] == pytest.approx(20)
    assert found["bias_slice_transfer_max"] == pytest.approx(0.38)
    assert found["bias_slice1_transfer_max"] == pytest.approx(0.38)
    assert found["bias_slice2_transfer_max"] == pytest.approx(0.0)
    assert found["bias_slice3_transfer_max"] == pytest.approx(0.37)
    assert found["bias_slice_transfer_above_max"] == pytest.approx(0.82)
    assert found["bias_tap_transfer_max"] == pytest.approx(0.04)


def test_bias_figures_need_a_point_at_1_khz():
    frequency = np.array([2e3, 0.1e6, 1e6, 20e6, 100e6])
    transfer = level_table(frequency, vmid=np.full(5, 0.01))
    with pytest.raises(bench.MeasureError):
        bench.bias_figures(frequency, transfer)


def test_bias_figures_reject_taps_with_no_supply_path():
    frequency = np.array([1e3, 0.1e6, 1e6, 20e6, 100e6])
    with pytest.raises(bench.MeasureError):
        bench.bias_figures(frequency, level_table(frequency))


def test_bias_transfer_from_reads_the_deck_files_and_rejects_a_missing_one(tmp_path):
    frequency = [1e3, 1e5, 1e6]
    rows = lambda count, value: "\n".join(" ".join([f"{f:g}"] + [f"{value} 0"] * count) for f in frequency) + "\n"
    (tmp_path / "supply_ac.txt").write_text(rows(len(bench.AC_COLUMNS), 0.1))
    (tmp_path / "supply_tail.txt").write_text(rows(1, 1.0))
    with pytest.raises(bench.MeasureError):
        bench.bias_transfer_from(tmp_path)
    levels = "\n".join(f"{f:g} 0.1 0 0.2 0 0.3 0 0.5 0 0.2 0.2 0.2 0.2 0.4 0 0.6 0" for f in frequency) + "\n"
    (tmp_path / "supply_levels.txt").write_text(levels)
    found_frequency, found = bench.bias_transfer_from(tmp_path)
    assert found_frequency.tolist() == frequency
    assert found["vhi"][0] == pytest.approx(0.2)
    assert found["slice1"][1] == pytest.approx(0.4)
    assert found["slice2"][2] == pytest.approx(0.2 + 0.2j)
    assert found["slice3"][0] == pytest.approx(0.5)
    (tmp_path / "supply_levels.txt").write_text(levels.replace("1e+06", "2e+06"))
    with pytest.raises(bench.MeasureError):
        bench.bias_transfer_from(tmp_path)


def test_the_mode_is_picked_by_its_figure_in_either_order():
    low, high = {"supply_jitter_pp_ps": 12.0, "supply_jitter_n": 30}, {"supply_jitter_pp_ps": 15.5, "supply_jitter_n": 31}
    for per_mode in ({30: low, 31: high}, {31: high, 30: low}):
        assert bench.worst_mode(per_mode) == 31
        figures = bench.mode_figures(per_mode)
        assert figures["supply_jitter_pp_ps"] == 15.5
        assert figures["supply_jitter_n"] == 31
        assert (figures["supply_jitter_n30_pp_ps"], figures["supply_jitter_n31_pp_ps"]) == (12.0, 15.5)
    swapped = {30: high | {"supply_jitter_n": 30}, 31: low | {"supply_jitter_n": 31}}
    assert bench.worst_mode(swapped) == 30
    assert bench.mode_figures(swapped)["supply_jitter_pp_ps"] == 15.5


def test_a_mode_without_its_figure_leaves_the_row_without_one():
    dead = {"supply_jitter_no_out_buf_pp_ps": 9.0, "supply_jitter_n": 30}
    live = {"supply_jitter_pp_ps": 15.5, "supply_jitter_n": 31}
    for per_mode in ({30: dead, 31: live}, {31: live, 30: dead}):
        assert bench.worst_mode(per_mode) == 30
        figures = bench.mode_figures(per_mode)
        assert "supply_jitter_pp_ps" not in figures
        assert figures["supply_jitter_n30_no_out_buf_pp_ps"] == 9.0
        assert figures["supply_jitter_n31_pp_ps"] == 15.5
    with pytest.raises(bench.MeasureError):
        bench.worst_mode({})


def test_the_bias_rows_take_the_worse_mode_per_figure():
    first = {"bias_slice_transfer_max": 0.31, "bias_psrr_loaded_db": 41.0, "bias_tap_transfer_max": 0.02}
    second = {"bias_slice_transfer_max": 0.38, "bias_psrr_loaded_db": 44.0, "bias_tap_transfer_max": 0.01}
    for per_mode in ({30: first, 31: second}, {31: second, 30: first}):
        assert bench.worse_bias(per_mode) == {"bias_psrr_loaded_db": 41.0, "bias_slice_transfer_max": 0.38,
                                              "bias_tap_transfer_max": 0.02}


def test_phase_drift_reads_a_settling_clock_and_not_a_settled_one():
    period = 31 / 6.0e9
    grid = np.arange(0, bench.DELAY_STOP, period) + 2e-9
    assert bench.phase_drift(grid + 50e-12, 0.0, period, bench.BEFORE) == pytest.approx(0.0, abs=1e-18)
    # a chain still settling from its start moves its edge by a few picoseconds a period
    settling = grid + 20e-12 * np.exp(-grid / 10e-9)
    found = bench.phase_drift(settling, 0.0, period, (13e-9, 24.95e-9))
    inside = settling[(settling >= 13e-9) & (settling <= 24.95e-9)]
    assert found == pytest.approx(np.mod(inside[-1], period) - np.mod(inside[0], period))
    assert abs(found) > 1e-12


def test_phase_drift_needs_two_edges():
    with pytest.raises(bench.MeasureError):
        bench.phase_drift(np.array([50e-9]), 0.0, 31 / 6.0e9, bench.BEFORE)


@pytest.mark.parametrize("frequency", [6.0e9, 6.2e9])
def test_each_window_holds_two_of_fb_periods_after_the_step(frequency):
    period = bench.N / frequency
    for low, high in (bench.BEFORE, bench.AFTER):
        assert high - low >= 2 * period
    assert bench.BEFORE[1] < bench.JUMP < bench.AFTER[0] <= bench.AFTER[1] == bench.DELAY_STOP


def test_the_drift_row_takes_the_larger_mode_and_needs_both():
    low = {"supply_jitter_pp_ps": 12.0, "supply_jitter_n": 30, "supply_fb_drift_ps": 0.4}
    high = {"supply_jitter_pp_ps": 15.5, "supply_jitter_n": 31, "supply_fb_drift_ps": 0.1}
    found = bench.mode_figures({30: low, 31: high})
    assert found["supply_fb_drift_ps"] == 0.4 and found["supply_fb_drift_n31_ps"] == 0.1
    assert "supply_fb_drift_ps" not in bench.mode_figures({30: {"supply_jitter_pp_ps": 12.0}, 31: high})
