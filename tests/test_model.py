import dataclasses

import numpy as np
import pytest

from model import trim
from model.loop import DESIGN_FILTER, DESIGN_LOOP, Filter, Loop

SECOND_ORDER = Filter(r1=3.6e3, c1=80e-12, c2=0.0, r3=0.0, c3=0.0)
VOLTS = np.arange(0.25, 0.9001, 0.05)


def bands(kvco=450e6, curvature=0.0, lowest=5.72e9, step_hz=80e6):
    """8 bands, 80 MHz apart at vmid, f = f_mid + Kvco (v - vmid) + curvature (v - vmid)^2."""
    return [[(v, lowest + code * step_hz + kvco * (v - 0.575) + curvature * (v - 0.575) ** 2) for v in VOLTS]
            for code in range(8)]


# LOOP

def test_second_order_loop_closed_form():
    # C2 = C3 = 0, no delay: L = wn^2 (1 + s R1 C1) / s^2 with wn^2 = Icp Kvco / (N C1)
    # wn^2 = 400u x 350M / (30 x 80p) = 5.833e13, wn = 7.638e6 rad/s, zeta = wn R1 C1 / 2 = 1.0998
    # |L| = 1: wc^2 = (b^2 + sqrt(b^4 + 4 wn^4)) / 2 with b = wn^2 R1 C1 = 1.68e7: fc = 2.7281 MHz
    # margin atan(wc R1 C1) = 78.549 deg
    # -3 dB: w = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 3.2119 MHz
    # peak at x = (w / wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2):
    # 10 log((1 + 4 zeta^2 x) / ((1 - x)^2 + 4 zeta^2 x)) = 1.0770 dB
    loop = Loop(icp=400e-6, kvco=350e6, n=30, filter=SECOND_ORDER, pfd_delay=False)
    assert loop.crossover() == pytest.approx(2.728108e6, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(78.54879, abs=1e-4)
    assert loop.bandwidth() == pytest.approx(3.211863e6, rel=1e-6)
    assert loop.peaking_db() == pytest.approx(1.077033, abs=1e-5)


def test_integrator_crossover_and_delay():
    # C1 of 1 F leaves Zt = R1 in band: L = Icp Kvco R1 / (N s), fc = Icp Kvco R1 / (2 pi N)
    # 400u x 350M x 3.6k / (2 pi x 30.5) = 2.62997 MHz; margin 90 deg less 360 fc T/2 = 2.367 deg: 87.633
    filter_values = Filter(r1=3.6e3, c1=1.0, c2=0.0, r3=0.0, c3=0.0)
    loop = Loop(icp=400e-6, kvco=350e6, n=30.5, filter=filter_values)
    assert loop.crossover() == pytest.approx(2.629970e6, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(87.6330, abs=1e-3)
    assert dataclasses.replace(loop, pfd_delay=False).phase_margin() == pytest.approx(90.0, abs=1e-3)


def test_extra_delay_costs_its_phase_at_crossover():
    # 10 ns more delay leaves the crossover alone and costs 360 x 2.4737 MHz x 10 ns = 8.905 deg
    delayed = dataclasses.replace(DESIGN_LOOP, extra_delay=10e-9)
    assert delayed.crossover() == pytest.approx(DESIGN_LOOP.crossover(), rel=1e-9)
    assert DESIGN_LOOP.phase_margin() - delayed.phase_margin() == pytest.approx(
        360 * DESIGN_LOOP.crossover() * 10e-9, rel=1e-9)


def test_design_centre():
    # Icp 400 uA, Kvco 350 MHz/V, N 30.5, R1 3.6 k, C1 80 pF, C2 4 pF, R3 2.5 k, C3 0.6 pF, delay T/2 = 2.5 ns
    # this model's figures: crossover 2.474 MHz, margin 60.19 deg, -3 dB 4.028 MHz, peaking 1.498 dB
    figures = DESIGN_LOOP.figures()
    assert figures["crossover_mhz"] == pytest.approx(2.4737, abs=0.002)
    assert figures["pm_deg"] == pytest.approx(60.19, abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(4.028, abs=0.005)
    assert figures["peaking_db"] == pytest.approx(1.498, abs=0.005)


@pytest.mark.parametrize("change", [
    {"icp": 800e-6}, {"icp": 200e-6},
    {"filter": Filter(r1=2.5e3, c1=80e-12, c2=4e-12, r3=3.6e3, c3=0.6e-12)},
    {"filter": Filter(r1=3.6e3, c1=4e-12, c2=80e-12, r3=2.5e3, c3=0.6e-12)},
    {"pfd_delay": False},
])
def test_design_centre_tolerance_catches_slips(change):
    # Icp x 2 or / 2, R1 and R3 swapped, C1 and C2 swapped, delay left out: each misses the tolerances above
    figures = dataclasses.replace(DESIGN_LOOP, **change).figures()
    assert abs(figures["bw_mhz"] - 4.028) > 0.005 or abs(figures["pm_deg"] - 60.19) > 0.05


def test_failing_filter_of_the_review():
    # R1 5.5 k, C1 26 pF, C2 2 pF, R3 2 k, C3 1 pF: crossover 3.565 MHz, margin 48.73 deg with the delay,
    # -3 dB 6.314 MHz, peaking 2.473 dB
    loop = Loop(icp=400e-6, kvco=350e6, n=30.5, filter=Filter(r1=5.5e3, c1=26e-12, c2=2e-12, r3=2e3, c3=1e-12))
    figures = loop.figures()
    assert figures["crossover_mhz"] == pytest.approx(3.565, abs=0.002)
    assert figures["pm_deg"] == pytest.approx(48.73, abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(6.314, abs=0.005)
    assert figures["peaking_db"] == pytest.approx(2.473, abs=0.005)


def test_polynomials_match_admittance():
    s = 2j * np.pi * np.array([1e5, 2.5e6, 3e7, 1e9])
    numerator, denominator = DESIGN_FILTER.polynomials()
    assert np.allclose(np.polyval(numerator, s) / np.polyval(denominator, s), DESIGN_FILTER.transimpedance(s),
                       rtol=1e-12)


def test_design_zero_and_poles():
    # zero 1 / (2 pi 3.6 k 80 p) = 552.6 kHz; the two poles of a2 s^2 + a1 s + a0 come out at 10.03 and 123.6 MHz
    zero, poles = DESIGN_FILTER.zero_and_poles_hz()
    assert zero == pytest.approx(552.62e3, rel=1e-4)
    assert poles == pytest.approx([10.034e6, 123.59e6], rel=1e-3)


@pytest.mark.parametrize("values", [
    {"r1": 3.6e3, "c1": 80e-12, "c2": 4e-12, "r3": 2.5e3},
    {"r1": 3.6e3, "c1": 80e-12, "c2": 4e-12, "r3": 2.5e3, "c3": float("nan")},
    {"r1": -3.6e3, "c1": 80e-12, "c2": 4e-12, "r3": 2.5e3, "c3": 0.6e-12},
    {"r1": 3.6e3, "c1": "80p", "c2": 4e-12, "r3": 2.5e3, "c3": 0.6e-12},
    None,
])
def test_garbled_filter_raises(values):
    with pytest.raises(ValueError):
        Filter.of(values)


def test_garbled_loop_raises():
    with pytest.raises(ValueError):
        Loop(icp=0.0, kvco=350e6, n=30)
    with pytest.raises(ValueError):
        Loop(icp=400e-6, kvco=float("inf"), n=30)


# TRIM

def test_curve_reproduces_a_cubic():
    # f = 6 GHz + 400 MHz/V (v - 0.5) + 300 MHz/V^2 (v - 0.5)^2 - 200 MHz/V^3 (v - 0.5)^3: slope at 0.6 V is
    # 400 + 2 x 300 x 0.1 - 3 x 200 x 0.01 = 454 MHz/V; f at 0.6 V = 6.0 + 0.04 + 0.003 - 0.0002 = 6.0428 GHz
    def cubic(v):
        return 6e9 + 400e6 * (v - 0.5) + 300e6 * (v - 0.5) ** 2 - 200e6 * (v - 0.5) ** 3
    curve = trim.Curve([(v, cubic(v)) for v in VOLTS[::-1]])
    assert float(curve.slope(0.6)) == pytest.approx(454e6, rel=1e-9)
    assert curve.solve(6.0428e9) == pytest.approx(0.6, abs=1e-9)


def test_band_search_known_answer():
    # counts at vmid, floor(f x 0.64 us / 16): 228 232 235 238 241 244 248 251 for bands 0-7
    # N = 30, target 240: search keeps 3 (238), its neighbour 4 (241) is nearer and is kept
    # N = 31, target 248: search lands on 6 exactly, no neighbour needed
    curves = trim.tuning_curves(bands())
    first = trim.band_search(curves, 30)
    assert first["counts"] == [228, 232, 235, 238, 241, 244, 248, 251]
    assert (first["searched"], first["neighbour"], first["band"]) == (3, 4, 4)
    second = trim.band_search(curves, 31)
    assert (second["searched"], second["neighbour"], second["band"]) == (6, None, 6)


@pytest.mark.parametrize("lowest, counts, kept", [
    (5.6925e9, [227, 231, 235, 239, 242], 3),  # searched 3 is 1 away, its neighbour 2 away: 3 kept
    (5.6725e9, [226, 230, 234, 238, 242], 3),  # both 2 away: the searched band is kept
    (5.6475e9, [225, 229, 233, 237, 241], 4),  # searched 3 is 3 away, its neighbour 1 away: 4 kept
])
def test_band_search_neighbour(lowest, counts, kept):
    # 95 MHz steps are 3.8 counts; N = 30, target 240; trials 4 (above), 2 and 3 (below) leave 3 searched
    result = trim.band_search(trim.tuning_curves(bands(lowest=lowest, step_hz=95e6)), 30)
    assert result["counts"][:5] == counts
    assert (result["searched"], result["neighbour"], result["band"]) == (3, 4, kept)


def test_band_search_either_band_order():
    # the same bands listed fastest first: the kept codes mirror, 7 - 4 = 3 and 7 - 6 = 1
    curves = trim.tuning_curves(bands()[::-1])
    assert trim.band_search(curves, 30)["band"] == 3
    assert trim.band_search(curves, 31)["band"] == 1


def test_chord_from_counts():
    # band 4: f(0.35) = 5.93875 GHz, f(0.80) = 6.14125 GHz; x 1.92 us / 16: 712.65 and 736.95, counts 712 and 736
    # 24 counts x 16 / 1.92 us / 0.45 V = 444.44 MHz/V against the exact 450
    curve = trim.tuning_curves(bands())[4]
    assert trim.chord_kvco(curve) == pytest.approx(24 * 16 / 1.92e-6 / 0.45, rel=1e-12)
    assert trim.chord_kvco(curve, counted=False) == pytest.approx(450e6, rel=1e-9)


def test_trim_code_known_answers():
    # code = round(400u x 350M / (Kvco x 12.5u)) - 16: 350 MHz/V gives 32 - 16 = 16 (400 uA);
    # 450 MHz/V gives round(24.89) - 16 = 9 (312.5 uA); 238.3 MHz/V gives 47 - 16 = 31 without a clamp
    assert trim.icp_for_kvco(350e6) == (16, pytest.approx(400e-6), 0)
    assert trim.icp_for_kvco(450e6) == (9, pytest.approx(312.5e-6), 0)
    assert trim.icp_for_kvco(238.3e6) == (31, pytest.approx(587.5e-6), 0)


def test_trim_clamps_at_both_ends():
    # 2 GHz/V wants round(5.6) - 16 = -10: held at 0 (200 uA); 100 MHz/V wants 112 - 16 = 96: held at 31 (587.5 uA)
    assert trim.icp_for_kvco(2e9) == (0, pytest.approx(200e-6), -1)
    assert trim.icp_for_kvco(100e6) == (31, pytest.approx(587.5e-6), 1)
    assert trim.icp_for_kvco(230e6)[2] == 1


def test_measured_table_sets_the_current_not_the_code():
    # the logic picks the code from counts alone, so a pump 10 % weak keeps code 9 and gives 281.25 uA
    table = [(16 + code) * 12.5e-6 * 0.9 for code in range(32)]
    assert trim.icp_for_kvco(450e6, table) == (9, pytest.approx(281.25e-6), 0)


@pytest.mark.parametrize("table", [
    [12.5e-6 * (16 + code) for code in range(31)],
    [12.5e-6 * (16 + code) for code in range(31)] + [float("nan")],
    [12.5e-6 * (47 - code) for code in range(32)],
    "400u",
])
def test_garbled_icp_table_raises(table):
    with pytest.raises(ValueError):
        trim.icp_for_kvco(450e6, table)


def test_rows_known_answer():
    # N = 30: band 4, lock at 0.575 - 40 MHz / 450 MHz/V = 0.4861 V; N = 31: band 6 at 0.575 V; both 450 MHz/V
    # counted chords 444.4 and 463.0 MHz/V give codes 9 and 8 (312.5 and 300 uA)
    result = trim.rows(bands(), None, DESIGN_FILTER)
    first, second = result["modes"][30], result["modes"][31]
    assert (first["band"], first["code"], second["band"], second["code"]) == (4, 9, 6, 8)
    assert first["vtune"] == pytest.approx(0.575 - 40 / 450, abs=1e-9)
    assert second["vtune"] == pytest.approx(0.575, abs=1e-9)
    assert first["kvco_local"] == pytest.approx(450e6, rel=1e-9)
    expected = Loop(icp=312.5e-6, kvco=450e6, n=30, filter=DESIGN_FILTER).figures()
    assert first["bw_mhz"] == pytest.approx(expected["bw_mhz"], rel=1e-9)
    assert result["bw_max_mhz"] == pytest.approx(expected["bw_mhz"], rel=1e-9)
    assert result["bw_min_mhz"] == pytest.approx(second["bw_mhz"], rel=1e-12)
    assert result["pm_min_deg"] == min(first["pm_deg"], second["pm_deg"])


def test_operating_point_for_the_loop_bench():
    # the preset codes of the N = 31 settling run: band 6, code 8 (300 uA), lock at vmid
    point = trim.operating_point(bands(), 31, None, DESIGN_FILTER)
    assert (point["band"], point["code"], point["icp"]) == (6, 8, pytest.approx(300e-6))
    assert point["vtune"] == pytest.approx(0.575, abs=1e-9)
    with pytest.raises(ValueError):
        trim.operating_point(bands(), 31, None, None)


def test_spread_terms_multiply_to_the_loop_gain():
    # Icp x Kvco_local x R1 / N against 400 uA x 350 MHz/V x 3.6 k / 30.5, R1 3 % high and a 5 % strong pump
    filter_values = Filter(r1=3.708e3, c1=88e-12, c2=3.6e-12, r3=2.5e3, c3=0.6e-12)
    table = [(16 + code) * 12.5e-6 * 1.05 for code in range(32)]
    result = trim.rows(bands(curvature=200e6), table, filter_values)
    for point in result["modes"].values():
        assert trim.loop_gain(point["terms"]) == pytest.approx(
            point["icp"] * point["kvco_local"] * 3.708e3 * 30.5 / (400e-6 * 350e6 * 3.6e3 * point["n"]), rel=1e-12)
        assert point["terms"]["Icp x R1"] == pytest.approx(1.05 * 1.03 - 1, rel=1e-9)
        assert point["terms"]["C1 and C2"] == pytest.approx((0.1, -0.1))


@pytest.mark.parametrize("curvature, lowest_mode", [(400e6, 30), (-400e6, 31)])
def test_worst_mode_either_order(curvature, lowest_mode):
    # curvature lowers (or raises) the slope below vmid, where N = 30 locks; the chord stays 450 MHz/V
    result = trim.rows(bands(curvature=curvature), None, DESIGN_FILTER)
    bandwidths = {n: point["bw_mhz"] for n, point in result["modes"].items()}
    assert min(bandwidths, key=bandwidths.get) == lowest_mode
    assert result["bw_min_mhz"] == bandwidths[lowest_mode]
    assert result["bw_max_mhz"] == bandwidths[61 - lowest_mode]
    assert result["spread"]["ends"]["low"]["n"] == lowest_mode


def test_worst_helper_both_orders():
    assert trim.worst([3.2, 4.1], min) == 3.2
    assert trim.worst([4.1, 3.2], min) == 3.2
    assert trim.worst([3.2, 4.1], max) == 4.1
    assert trim.worst([4.1, 3.2], max) == 4.1
    with pytest.raises(ValueError):
        trim.worst([], min)
    with pytest.raises(ValueError):
        trim.worst([3.2, float("nan")], min)


def test_budget_ends():
    # every gain term stacked: 0.95 x 0.97 x 0.92 x 0.984 x 0.98 = 0.8175
    # and 1.05 x 1.03 x 1.08 x 1.016 x 1.02 = 1.2104
    ends = trim.budget_ends()
    assert ends["low"]["gain"] == pytest.approx(0.817531, rel=1e-5)
    assert ends["high"]["gain"] == pytest.approx(1.210442, rel=1e-5)
    assert 3 < ends["low"]["bw_min_mhz"] < ends["high"]["bw_max_mhz"] < 5
    assert min(ends["low"]["pm_min_deg"], ends["high"]["pm_min_deg"]) > 55


def test_falling_gain_mirrors_rising():
    # The same bands mirrored about vmid (f(v) -> f(1.15 - v)) fall with vtune; the loop sees |Kvco|, so
    # the band, trim code, bandwidth and margin are those of the rising bands, and the lock vtune mirrors.
    rising = bands()
    falling = [[(round(1.15 - v, 6), f) for v, f in reversed(band)] for band in rising]
    up, down = trim.rows(rising, None, DESIGN_FILTER), trim.rows(falling, None, DESIGN_FILTER)
    for n in trim.MODES:
        assert down["modes"][n]["code"] == up["modes"][n]["code"]
        assert down["modes"][n]["kvco_local"] == pytest.approx(-up["modes"][n]["kvco_local"], rel=1e-6)
        assert down["modes"][n]["vtune"] == pytest.approx(1.15 - up["modes"][n]["vtune"], abs=1e-6)
    assert down["bw_min_mhz"] == pytest.approx(up["bw_min_mhz"], rel=1e-6)
    assert down["pm_min_deg"] == pytest.approx(up["pm_min_deg"], rel=1e-6)


def test_target_outside_every_band_is_cal_fail():
    with pytest.raises(trim.CalibrationError):
        trim.rows(bands(lowest=6.9e9), None, DESIGN_FILTER)


def test_garbled_bands_raise():
    good = bands()
    with pytest.raises(ValueError):
        trim.rows(good[:7], None, DESIGN_FILTER)
    with pytest.raises(ValueError):
        trim.rows(good, None, None)
    broken = [list(band) for band in good]
    broken[3][2] = (broken[3][2][0], float("nan"))
    with pytest.raises(ValueError):
        trim.rows(broken, None, DESIGN_FILTER)
    folded = [list(band) for band in good]
    folded[2][5] = (folded[2][5][0], folded[2][4][1] - 1e6)
    with pytest.raises(ValueError):
        trim.rows(folded, None, DESIGN_FILTER)
    mixed = [list(band) for band in good]
    mixed[0] = [(v, 2 * mixed[0][0][1] - f) for v, f in mixed[0]]
    with pytest.raises(ValueError):
        trim.rows(mixed, None, DESIGN_FILTER)
    short = [[(v, f) for v, f in band if 0.4 <= v <= 0.8] for band in good]
    with pytest.raises(ValueError):
        trim.rows(short, None, DESIGN_FILTER)
    with pytest.raises(ValueError):
        trim.rows([band[:3] for band in good], None, DESIGN_FILTER)
