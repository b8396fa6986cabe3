import math

import numpy as np
import pytest

from benches import spur
from model import trim

PERIOD = spur.PERIOD


def ripple(amplitude=20e-6, phase=0.7, drift=3e3, curve=2e11, second=5e-6, cycles=10, step=7e-12):
    """A ripple at 200 MHz and its second harmonic on a drifting, bending level, unevenly sampled."""
    rng = np.random.default_rng(3)
    time_s = np.cumsum(rng.uniform(0.5, 1.5, int(cycles * PERIOD / step)) * step)
    time_s = time_s[time_s <= cycles * PERIOD]
    angle = 2 * np.pi * time_s / PERIOD
    value = (0.6 + drift * time_s + curve * time_s ** 2 + amplitude * np.cos(angle + phase)
             + second * np.cos(2 * angle - 0.3))
    return time_s, value


# RIPPLE
def test_sine_on_a_drift_gives_its_amplitude():
    time_s, value = ripple()
    found = spur.phasors(time_s, value, PERIOD, 8)
    assert abs(found[0]) == pytest.approx(20e-6, rel=0.01)
    assert np.angle(found[0]) == pytest.approx(0.7 + 2 * np.pi * 0, abs=0.02)
    assert abs(found[1]) == pytest.approx(5e-6, rel=0.01)
    assert abs(found[2]) < 0.2e-6


def test_amplitude_is_peak_not_peak_to_peak():
    time_s, value = ripple(amplitude=10e-6, second=0, drift=0, curve=0)
    assert abs(spur.phasors(time_s, value, 0.5 * PERIOD, 6)[0]) == pytest.approx(10e-6, rel=0.01)


def test_sign_of_the_ripple_shows_in_its_phase():
    time_s, value = ripple(second=0)
    _, inverted = ripple(amplitude=-20e-6, second=0)
    plain = spur.phasors(time_s, value, PERIOD, 8)[0]
    flipped = spur.phasors(time_s, inverted, PERIOD, 8)[0]
    assert plain == pytest.approx(-flipped, abs=0.3e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "shape", "order", "outside"])
def test_garbled_ripple_fails(garble):
    time_s, value = ripple()
    start, cycles = PERIOD, 8
    if garble == "nan":
        value[100] = np.nan
    elif garble == "short":
        time_s, value = time_s[:3], value[:3]
    elif garble == "shape":
        value = value[:-1]
    elif garble == "order":
        time_s[50], time_s[51] = time_s[51], time_s[50]
    elif garble == "outside":
        cycles = 12
    with pytest.raises(spur.SpurError):
        spur.phasors(time_s, value, start, cycles)


# CHARGE
def test_charge_per_cycle_known_answer():
    time_s = np.linspace(0, 6 * PERIOD, 6001)
    current = np.where((time_s % PERIOD) < 200e-12, 20e-6, 0.0) - 0.5e-6
    expected = 20e-6 * 200e-12 - 0.5e-6 * PERIOD
    assert spur.cycle_charge(time_s, current, 0.0, 5) == pytest.approx(expected, rel=0.02)
    assert spur.cycle_charge(time_s, -current, 0.0, 5) == pytest.approx(-expected, rel=0.02)


def test_garbled_charge_fails():
    time_s = np.linspace(0, 3 * PERIOD, 301)
    with pytest.raises(spur.SpurError):
        spur.cycle_charge(time_s, np.full(301, np.nan), 0.0, 2)
    with pytest.raises(spur.SpurError):
        spur.cycle_charge(time_s, np.zeros(301), 0.0, 4)


# LOCK POINT
def test_zero_charge_interpolates_error_and_ripple():
    errors = (-30e-12, 0.0)
    charges = (-2e-15, 1e-15)  # zero at -10 ps
    ripples = (np.array([10e-6 + 0j, 1e-6]), np.array([40e-6 + 0j, 4e-6]))
    static, found = spur.at_zero_charge(errors, charges, ripples)
    assert static == pytest.approx(-10e-12)
    assert found[0] == pytest.approx(30e-6)
    assert found[1] == pytest.approx(3e-6)
    swapped, _ = spur.at_zero_charge(errors, tuple(-q for q in charges), ripples)
    assert swapped == pytest.approx(-10e-12)


def test_zero_charge_needs_a_bracket_near_the_runs():
    with pytest.raises(spur.SpurError):
        spur.at_zero_charge((0.0, 10e-12), (1e-15, 1.1e-15), (np.zeros(1), np.zeros(1)))
    with pytest.raises(spur.SpurError):
        spur.at_zero_charge((0.0, 10e-12), (1e-15, 1e-15), (np.zeros(1), np.zeros(1)))
    with pytest.raises(spur.SpurError):
        spur.at_zero_charge((10e-12, 0.0), (1e-15, -1e-15), (np.zeros(1), np.zeros(1)))


# SPUR
def test_spur_formula_known_value():
    # 700 MHz/V and 1 mV: beta = 3.5e-3, each sideband beta / 2
    assert spur.spur_dbc(700e6, 1e-3) == pytest.approx(20 * math.log10(1.75e-3), abs=1e-9)
    assert spur.spur_dbc(-700e6, 1e-3) == pytest.approx(-55.14, abs=0.01)
    assert spur.spur_dbc(700e6, 1e-3, harmonic=2) == pytest.approx(-55.14 - 6.02, abs=0.01)


def test_spur_formula_catches_a_factor_of_two():
    assert spur.spur_dbc(700e6, 2e-3) - spur.spur_dbc(700e6, 1e-3) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (700e6, 0.0), (700e6, -1e-3), (math.nan, 1e-3)])
def test_spur_formula_rejects_bad_input(kvco, amplitude):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(kvco, amplitude)


def test_worst_mode_either_order():
    assert spur.worst_mode({30: -95.0, 31: -90.0}) == 31
    assert spur.worst_mode({31: -95.0, 30: -90.0}) == 30
    with pytest.raises(spur.SpurError):
        spur.worst_mode({})


# RUN FOLDER
def write_run(folder, time_s, vtune, current):
    lines = [" time v(vtune) i(vcharge) v(c1)"]
    lines += [f" {t:.12e} {v:.12e} {i:.12e} {v:.12e}" for t, v, i in zip(time_s, vtune, current)]
    (folder / "spur.txt").write_text("\n".join(lines) + "\n")


def test_run_folder_gives_ripple_and_charge(tmp_path):
    cycles = spur.SETTLE_CYCLES + spur.READ_CYCLES + 1
    time_s = np.linspace(0, spur.FIRST + cycles * PERIOD, 40001)
    vtune = 0.6 + 30e-6 * np.sin(2 * np.pi * time_s / PERIOD)
    write_run(tmp_path, time_s, vtune, np.full_like(time_s, 1e-7))
    charge, found = spur.read_run(tmp_path)
    assert abs(found[0]) == pytest.approx(30e-6, rel=0.01)
    assert charge == pytest.approx(1e-7 * PERIOD, rel=1e-3)


def test_run_folder_unsettled_ripple_fails(tmp_path):
    cycles = spur.SETTLE_CYCLES + spur.READ_CYCLES + 1
    time_s = np.linspace(0, spur.FIRST + cycles * PERIOD, 40001)
    growing = 30e-6 * (time_s / time_s[-1]) ** 4
    write_run(tmp_path, time_s, 0.6 + growing * np.sin(2 * np.pi * time_s / PERIOD), np.zeros_like(time_s))
    with pytest.raises(spur.SpurError):
        spur.read_run(tmp_path)


def test_run_folder_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        spur.read_run(tmp_path)
    (tmp_path / "spur.txt").write_text(" time v(vtune) i(vcharge) v(c1)\n 0 0.6 0 0.6\n 1e-9 x 0 0.6\n")
    with pytest.raises(ValueError):
        spur.read_run(tmp_path)
    (tmp_path / "spur.txt").write_text(" time v(vtune) v(c1)\n 0 0.6 0.6\n 1e-9 0.6 0.6\n")
    with pytest.raises(ValueError):
        spur.read_run(tmp_path)


# LOCK POINT FROM THREE RUNS
def test_segment_lock_known_curve():
    points = [(0.575, 6.2e9), (0.45, 6.3e9), (0.70, 6.05e9)]
    vtune, slope = spur.segment_lock(points, 6.25e9)
    assert vtune == pytest.approx(0.5125)
    assert slope == pytest.approx(-0.8e9)
    vtune, slope = spur.segment_lock(points, 6.1e9)
    assert vtune == pytest.approx(0.575 + 0.1 / 1.2)
    assert slope == pytest.approx(-1.2e9)


def test_segment_lock_carries_the_ends_to_the_window():
    points = [(0.45, 6.3e9), (0.575, 6.2e9), (0.70, 6.05e9)]
    vtune, slope = spur.segment_lock(points, 6.0e9)
    assert vtune == pytest.approx(0.70 + 0.05 / 1.2)
    assert slope == pytest.approx(-1.2e9)
    assert spur.segment_lock(points, 6.0e9, (0.45, 0.70)) is None
    assert spur.segment_lock(points, 5.5e9) is None
    rising = [(v, 12.5e9 - f) for v, f in points]
    assert spur.segment_lock(rising, 12.5e9 - 6.25e9)[0] == pytest.approx(0.5125)


def test_segment_lock_garbled_fails():
    with pytest.raises(spur.SpurError):
        spur.segment_lock([(0.45, 6.3e9)], 6.3e9)
    with pytest.raises(spur.SpurError):
        spur.segment_lock([(0.45, 6.3e9), (0.45, 6.2e9)], 6.25e9)
    with pytest.raises(spur.SpurError):
        spur.segment_lock([(0.45, math.nan), (0.7, 6.2e9)], 6.25e9)


def test_counted_kvco_is_the_trims():
    from model import trim

    curve = trim.Curve([(v, 6.4e9 - 700e6 * (v - 0.575)) for v in (0.3, 0.45, 0.575, 0.7, 0.85)])
    found = spur.counted_kvco(float(curve(trim.TRIM_LOW)), float(curve(trim.TRIM_HIGH)))
    assert found == trim.chord_kvco(curve, counted=True)
    assert found == pytest.approx(-700e6, rel=0.03)


def test_refine_keeps_the_narrowest_pair_around_zero():
    runs = [(-20e-12, 3e-15, "a"), (0.0, -2e-15, "b"), (-9e-12, 0.2e-15, "c")]
    assert spur.refine(runs) == ((-9e-12, 0.0), (0.2e-15, -2e-15), ("c", "b"))
    runs = [(-20e-12, 3e-15, "a"), (0.0, -2e-15, "b"), (-11e-12, -0.2e-15, "c")]
    assert spur.refine(runs) == ((-20e-12, -11e-12), (3e-15, -0.2e-15), ("a", "c"))


# RIPPLE IN THE WHOLE LOOP
def whole_loop_columns(f0=6.2e9, second=15e-3, reference=1e-3, cycles=12, step=4e-12):
    time_s = np.arange(0, cycles * PERIOD, step)
    tank = 0.4 * np.sin(2 * np.pi * f0 * time_s)
    vtune = (0.6 - 2e5 * time_s + second * np.cos(4 * np.pi * f0 * time_s + 0.4)
             + reference * np.sin(2 * np.pi * time_s / PERIOD))
    return time_s, {"v(vtune)": vtune, "v(xpll.tank_p)": 0.9 + tank / 2, "v(xpll.tank_n)": 0.9 - tank / 2}


def test_tank_ripple_known_answer():
    time_s, columns = whole_loop_columns()
    tank, reference = spur.tank_ripple(time_s, columns, 5 * PERIOD, 5)
    assert tank == pytest.approx(15e-3, rel=0.02)
    assert reference == pytest.approx(1e-3, rel=0.02)
    time_s, columns = whole_loop_columns(second=2e-3, reference=4e-3)
    tank, reference = spur.tank_ripple(time_s, columns, 5 * PERIOD, 5)
    assert tank == pytest.approx(2e-3, rel=0.02)
    assert reference == pytest.approx(4e-3, rel=0.02)


def test_tank_ripple_missing_column_fails():
    time_s, columns = whole_loop_columns()
    del columns["v(vtune)"]
    with pytest.raises(spur.SpurError, match="v\\(vtune\\)"):
        spur.tank_ripple(time_s, columns, 5 * PERIOD, 5)


def test_tank_ripple_still_tank_fails():
    time_s, columns = whole_loop_columns()
    columns["v(xpll.tank_p)"] = columns["v(xpll.tank_n)"] = np.full_like(time_s, 0.9)
    with pytest.raises(spur.SpurError):
        spur.tank_ripple(time_s, columns, 5 * PERIOD, 5)


def test_loop_bench_takes_the_larger_run():
    from benches import loop

    first = 1e-9
    quiet = whole_loop_columns(second=5e-3, reference=0.5e-3, cycles=12)
    loud = whole_loop_columns(second=20e-3, reference=2e-3, cycles=12)
    for order in ((quiet, loud), (loud, quiet)):
        found = loop.vtune_ripple(list(order), first)
        assert found["vtune_ripple_2f0_mv"] == pytest.approx(20, rel=0.02)
        assert found["vtune_ripple_ref_mv"] == pytest.approx(2, rel=0.02)
    time_s, columns = quiet
    del columns["v(xpll.tank_n)"]
    with pytest.raises(spur.SpurError, match="tank_n"):
        loop.vtune_ripple([(time_s, columns)], first)


# RUN PARAMETERS
def test_run_params_read_and_garbled(tmp_path):
    (tmp_path / "params.spice").write_text(".param error=-1.2e-11\n.param kvco=-6.9e+08\n")
    assert spur.run_params(tmp_path) == {"error": "-1.2e-11", "kvco": "-6.9e+08"}
    (tmp_path / "params.spice").write_text(".param error=-1.2e-11\nkvco -6.9e+08\n")
    with pytest.raises(spur.SpurError):
        spur.run_params(tmp_path)
    with pytest.raises(spur.SpurError):
        spur.run_params(tmp_path / "absent")


# BLOCKS BENCH
def test_blocks_hands_the_models_lock_points_to_the_spur_bench():
    from benches import blocks, pump
    from model import loop, trim

    bands, _ = pump.band_tables("tt")
    rows = trim.rows(bands, None, loop.DESIGN_FILTER)
    points = blocks.lock_points(rows)
    assert set(points) == set(trim.MODES)
    for n, point in points.items():
        mode = rows["modes"][n]
        assert point == {"band": mode["band"], "code": mode["code"], "vtune": mode["vtune"], "kvco": mode["kvco_local"]}
        assert trim.WINDOW[0] <= point["vtune"] <= trim.WINDOW[1]


def test_blocks_leaves_the_spur_out_when_it_cannot_be_judged(capsys):
    from concurrent.futures import Future

    from benches import blocks, nglib

    done = Future()
    done.set_result({"ref_spur_dbc": -90.0})
    assert blocks.spur_figures(done) == {"ref_spur_dbc": -90.0}
    failed = Future()
    failed.set_exception(spur.SpurError("ripple: garbled trace"))
    assert blocks.spur_figures(failed) == {}
    assert "garbled" in capsys.readouterr().out
    crashed = Future()
    crashed.set_exception(nglib.SimulationError("spur_n31_0: Error"))
    with pytest.raises(nglib.SimulationError):
        blocks.spur_figures(crashed)


def test_searched_band_keeps_the_band_search_choice_from_fewer_bands():
    rng = np.random.default_rng(7)
    for _ in range(200):
        steps = rng.uniform(40e6, 110e6, trim.BANDS - 1)
        top = rng.uniform(6.15e9, 6.45e9)
        table = top - np.concatenate(([0.0], np.cumsum(steps)))  # falls with the band code
        for n in trim.MODES:
            read = []

            def at_vmid(band):
                read.append(band)
                return table[band]

            expected = trim.band_search([lambda v, f=f: f for f in table], n)["band"]
            assert spur.searched_band(at_vmid, n) == expected
            assert len(set(read)) <= 4


def test_searched_band_follows_a_frequency_shift():
    table = 6.4e9 - 85e6 * np.arange(trim.BANDS)
    assert spur.searched_band(lambda band: table[band], 31) != spur.searched_band(lambda band: table[band] - 170e6, 31)
