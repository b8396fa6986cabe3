import dataclasses

import numpy as np
import pytest

from model import step, trim
from model.loop import DESIGN_FILTER, DESIGN_LOOP, Filter, Loop, Transfer

SECOND_ORDER = Filter(r1=3.6e3, c1=80e-12, c2=0.0, r3=0.0, c3=0.0)
VOLTS = np.arange(0.25, 0.9001, 0.05)


def bands(kvco=450e6, curvature=0.0, lowest=5.72e9, step_hz=80e6):
    """8 bands, 80 MHz apart at vmid, f = f_mid + Kvco (v - vmid) + curvature (v - vmid)^2."""
    return [[(v, lowest + code * step_hz + kvco * (v - 0.575) + curvature * (v - 0.575) ** 2) for v in VOLTS]
            for code in range(8)]


@pytest.fixture(autouse=True)
def plain_target(monkeypatch):
    """Known answers take the trim's target without the measured ratios; tests of the ratios set them."""
    monkeypatch.setattr(trim, "TRANSFER_RATIO", 1.0)
    monkeypatch.setattr(trim, "LOCAL_TO_CHORD", 1.0)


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


def test_pfd_delay_costs_its_known_phase():
    # the half-period delay at the design crossover: 360 x 2.4737 MHz x 2.5 ns = 2.226 deg less margin,
    # the gain at crossover unchanged; a delay of the wrong sign would add the same amount instead
    plain = dataclasses.replace(DESIGN_LOOP, pfd_delay=False)
    crossover = DESIGN_LOOP.crossover()
    assert crossover == pytest.approx(plain.crossover(), rel=1e-9)
    assert plain.phase_margin() - DESIGN_LOOP.phase_margin() == pytest.approx(360 * crossover * 2.5e-9, rel=1e-9)
    assert plain.phase_margin() - DESIGN_LOOP.phase_margin() == pytest.approx(2.226, abs=0.002)
    s = 2j * np.pi * crossover
    assert np.angle(DESIGN_LOOP.open_loop(crossover) / plain.open_loop(crossover)) == pytest.approx(
        -2 * np.pi * crossover * 2.5e-9, rel=1e-9)


def test_pade_delay_lags_by_the_known_phase():
    # the time-domain model's 4th-order Pade of exp(-s 2.5 ns): unit gain and -2.226 deg at the crossover,
    # so the margin with it lies 2.226 deg below the margin without it
    numerator, denominator = step.pade_delay(2.5e-9, 4)
    crossover = DESIGN_LOOP.crossover()
    s = 2j * np.pi * crossover
    delay = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert abs(delay) == pytest.approx(1.0, rel=1e-12)
    assert np.degrees(np.angle(delay)) == pytest.approx(-360 * crossover * 2.5e-9, rel=1e-6)
    plain = dataclasses.replace(DESIGN_LOOP, pfd_delay=False)
    with_pade = plain.open_loop(crossover) * delay
    assert 180 + np.degrees(np.angle(with_pade)) == pytest.approx(DESIGN_LOOP.phase_margin(), abs=1e-6)
    assert plain.phase_margin() - (180 + np.degrees(np.angle(with_pade))) == pytest.approx(2.226, abs=0.002)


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
    # band 4 at the trim's levels: f(0.45) = 5.98375 GHz, f(0.70) = 6.09625 GHz; x 2.88 us / 16: 1077.08 and
    # 1097.33, counts 1077 and 1097; 20 counts x 16 / 2.88 us / 0.25 V = 444.44 MHz/V against the exact 450
    curve = trim.tuning_curves(bands())[4]
    assert trim.chord_kvco(curve) == pytest.approx(20 * 16 / 2.88e-6 / 0.25, rel=1e-12)
    assert trim.chord_kvco(curve, counted=False) == pytest.approx(450e6, rel=1e-9)


def test_trim_code_known_answers():
    # code = round(400u x 350M / (Kvco x 6.25u)) - 24: 650 MHz/V gives round(34.46) - 24 = 10 (212.5 uA);
    # 700 MHz/V gives 32 - 24 = 8 (200 uA); 407 MHz/V gives 55 - 24 = 31 without a clamp
    assert trim.icp_for_kvco(650e6) == (10, pytest.approx(212.5e-6), 0)
    assert trim.icp_for_kvco(700e6) == (8, pytest.approx(200e-6), 0)
    assert trim.icp_for_kvco(407e6) == (31, pytest.approx(343.75e-6), 0)
    assert trim.trim_constant() == pytest.approx(1008, rel=1e-12)  # 400u x 350M x 2.88 us x 0.25 V / (16 x 6.25u)


def test_trim_clamps_at_both_ends():
    # 2 GHz/V wants round(11.2) - 24 = -13: held at 0 (150 uA); 200 MHz/V wants 112 - 24 = 88: held at 31
    assert trim.icp_for_kvco(2e9) == (0, pytest.approx(150e-6), -1)
    assert trim.icp_for_kvco(200e6) == (31, pytest.approx(343.75e-6), 1)
    assert trim.icp_for_kvco(380e6)[2] == 1


def test_target_carries_the_measured_ratios(monkeypatch):
    # a transfer 1.1 times the DC current: round(400u x 350M / (650M x 1.1 x 6.25u)) - 24 = 31 - 24 = 7;
    # with the local slope 1.05 times the chord as well: round(29.84) - 24 = 6
    monkeypatch.setattr(trim, "TRANSFER_RATIO", 1.1)
    assert trim.icp_for_kvco(650e6)[0] == 7
    monkeypatch.setattr(trim, "LOCAL_TO_CHORD", 1.05)
    assert trim.icp_for_kvco(650e6)[0] == 6
    assert trim.trim_constant() == pytest.approx(1008 / 1.155, rel=1e-12)


def test_code_margin_both_ends():
    assert [trim.code_margin(code) for code in (0, 3, 15, 16, 28, 31)] == [0, 3, 15, 15, 3, 0]


def test_measured_table_sets_the_current_not_the_code():
    # the logic picks the code from counts alone, so a pump 10 % weak keeps code 10 and gives 191.25 uA
    table = [(24 + code) * 6.25e-6 * 0.9 for code in range(32)]
    assert trim.icp_for_kvco(650e6, table) == (10, pytest.approx(191.25e-6), 0)


@pytest.mark.parametrize("table", [
    [6.25e-6 * (24 + code) for code in range(31)],
    [6.25e-6 * (24 + code) for code in range(31)] + [float("nan")],
    [6.25e-6 * (24 + code) * (-1 if code == 5 else 1) for code in range(32)],
    "400u",
])
def test_garbled_icp_table_raises(table):
    with pytest.raises(ValueError):
        trim.icp_for_kvco(450e6, table)


def test_rows_known_answer():
    # 650 MHz/V: N = 30 keeps band 4 and locks at 0.575 - 40 MHz / 650 MHz/V = 0.51346 V; N = 31 keeps band 6
    # at 0.575 V. Band 4 counts floor(5.95875 GHz x 0.18 us) = 1072 and floor(6.12125 GHz x 0.18 us) = 1101,
    # band 6 1101 and 1130: 29 counts, 644.4 MHz/V, code round(34.76) - 24 = 11 (218.75 uA) in both modes
    result = trim.rows(bands(kvco=650e6), None, DESIGN_FILTER)
    first, second = result["modes"][30], result["modes"][31]
    assert (first["band"], first["code"], second["band"], second["code"]) == (4, 11, 6, 11)
    assert first["vtune"] == pytest.approx(0.575 - 40 / 650, abs=1e-9)
    assert second["vtune"] == pytest.approx(0.575, abs=1e-9)
    assert first["kvco_local"] == pytest.approx(650e6, rel=1e-9)
    assert first["kvco_counted"] == pytest.approx(29 * 16 / 2.88e-6 / 0.25, rel=1e-12)
    expected = Loop(icp=218.75e-6, kvco=650e6, n=30, filter=DESIGN_FILTER).figures()
    assert first["bw_mhz"] == pytest.approx(expected["bw_mhz"], rel=1e-9)
    # the controller's difference reads 28, 29 or 30: codes 12, 11 and 10 (round(36.0), 34.76, 33.6 less 24)
    assert first["codes_reachable"] == second["codes_reachable"] == [10, 11, 12]
    widest = Loop(icp=225e-6, kvco=650e6, n=30, filter=DESIGN_FILTER).figures()
    narrowest = Loop(icp=212.5e-6, kvco=second["kvco_local"], n=31, filter=DESIGN_FILTER).figures()
    assert result["bw_max_mhz"] == pytest.approx(widest["bw_mhz"], rel=1e-9)
    assert result["bw_min_mhz"] == pytest.approx(narrowest["bw_mhz"], rel=1e-9)
    assert result["bw_min_mhz"] < second["bw_mhz"] < first["bw_mhz"] < result["bw_max_mhz"]
    assert result["pm_min_deg"] <= min(first["pm_deg"], second["pm_deg"])
    assert result["icp_code_margin_min"] == 11
    assert result["icp_code_margin_bands_min"] == 10


def test_operating_point_for_the_loop_bench():
    # the preset codes of the N = 31 settling run: band 6, code 11 (218.75 uA), lock at vmid
    point = trim.operating_point(bands(kvco=650e6), 31, None, DESIGN_FILTER)
    assert (point["band"], point["code"], point["icp"]) == (6, 11, pytest.approx(218.75e-6))
    assert point["vtune"] == pytest.approx(0.575, abs=1e-9)
    with pytest.raises(ValueError):
        trim.operating_point(bands(kvco=650e6), 31, None, None)


# MEASURED TRANSFER
INTEGRATOR = Filter(r1=3.6e3, c1=1.0, c2=0.0, r3=0.0, c3=0.0)


def line_transfer(ratio, icp, static=0.0):
    errors = np.array([-200, -50, -20, -10, -5, 0, 5, 10, 20, 50, 200]) * 1e-12
    return Transfer(tuple(errors), tuple(-ratio * icp * (errors - static)), icp)


def test_transfer_moves_the_crossover_by_its_ratio():
    # with C1 of 1 F the crossover is Kpd Kvco R1 / (2 pi N): code 11 gives 218.75 uA, and a transfer
    # 1.25 times its DC current puts it at 1.25 x 218.75u x 650M x 3.6k / (2 pi x 31) = 3.2850 MHz, not 2.6280
    curves = bands(kvco=650e6)
    plain = trim.operating_point(curves, 31, None, INTEGRATOR)
    strong = trim.operating_point(curves, 31, None, INTEGRATOR, transfer=line_transfer(1.25, 300e-6))
    assert plain["crossover_mhz"] == pytest.approx(218.75e-6 * 650e6 * 3.6e3 / (2 * np.pi * 31) / 1e6, rel=1e-6)
    assert strong["crossover_mhz"] == pytest.approx(3.2850, abs=1e-4)
    assert plain["crossover_mhz"] == pytest.approx(2.6280, abs=1e-4)
    assert strong["kpd"] == pytest.approx(1.25 * 218.75e-6, rel=1e-12)
    assert strong["transfer_ratio"] == pytest.approx(1.25, rel=1e-12)
    assert strong["code"] == plain["code"]


def test_ratio_at_the_trimmed_code_is_interpolated_over_the_measured_codes():
    # ff of run O: 1.135 at code 4, 1.014 at 16, 1.064 at 28; code 12 lies a third of the way back to code 4
    ratios = {4: 1.135, 16: 1.014, 28: 1.064}
    assert trim.ratio_at(12, ratios) == pytest.approx(1.014 + (1.135 - 1.014) / 3, rel=1e-12)
    assert trim.ratio_at(22, ratios) == pytest.approx(1.039, rel=1e-12)
    assert trim.ratio_at(0, ratios) == pytest.approx(1.135)
    assert trim.ratio_at(31, ratios) == pytest.approx(1.064)
    assert trim.ratio_at(12, {"28": 1.064, "4": 1.135, "16": 1.014}) == pytest.approx(trim.ratio_at(12, ratios))
    for garbled in ({}, None, {4: float("nan"), 16: 1.0}, {4: "high", 16: 1.0}):
        with pytest.raises(ValueError):
            trim.ratio_at(12, garbled)


def test_measured_ratios_set_the_trimmed_codes_gain():
    # code 11 of the integrator case, between codes 4 (1.3) and 16 (1.0): 1.0 + 0.3 x 5 / 12 = 1.125
    curves = bands(kvco=650e6)
    point = trim.operating_point(curves, 31, None, INTEGRATOR, transfer=line_transfer(1.25, 300e-6),
                                 ratios={4: 1.3, 16: 1.0, 28: 1.1})
    assert point["code"] == 11
    assert point["transfer_ratio"] == pytest.approx(1.125, rel=1e-12)
    assert point["kpd"] == pytest.approx(1.125 * 218.75e-6, rel=1e-12)
    assert point["crossover_mhz"] == pytest.approx(1.125 * 2.6280, abs=2e-4)


def test_divider_latency_takes_its_phase_at_the_crossover():
    # 450 ps at a crossover near 4 MHz takes 360 x fc x 450p, about 0.65 deg, and leaves the crossover
    curves = bands(kvco=650e6)
    plain = trim.operating_point(curves, 31, None, DESIGN_FILTER)
    late = trim.operating_point(curves, 31, None, DESIGN_FILTER, extra_delay=450e-12)
    expected = 360 * plain["crossover_mhz"] * 1e6 * 450e-12
    assert plain["pm_deg"] - late["pm_deg"] == pytest.approx(expected, rel=0.02)
    assert late["crossover_mhz"] == pytest.approx(plain["crossover_mhz"], rel=1e-3)
    assert late["code"] == plain["code"]
    with pytest.raises(ValueError):
        trim.operating_point(curves, 31, None, DESIGN_FILTER, extra_delay=-1e-12)


def test_transfer_moves_the_bandwidth_as_the_loop_with_that_current():
    curves = bands(kvco=650e6)
    weak = trim.rows(curves, None, DESIGN_FILTER, transfer=line_transfer(0.8, 218.75e-6))
    plain = trim.rows(curves, None, DESIGN_FILTER)
    expected = Loop(icp=0.8 * 218.75e-6, kvco=650e6, n=30, filter=DESIGN_FILTER).figures()["bw_mhz"]
    assert weak["modes"][30]["bw_mhz"] == pytest.approx(expected, rel=1e-9)
    assert weak["bw_max_mhz"] < plain["bw_min_mhz"]
    assert weak["modes"][30]["terms"]["pump transfer"] == pytest.approx(-0.2, rel=1e-12)


def test_transfer_curve_known_answers():
    # 1.4 times 200 uA within +-5 ps of a 3 ps static error, 1.0 times outside
    errors = np.array([-100, -20, -5, 0, 5, 10, 20, 100]) * 1e-12
    charges = -200e-6 * np.where(np.abs(errors - 3e-12) <= 5e-12, 1.4 * (errors - 3e-12),
                                 errors - 3e-12 + np.sign(errors - 3e-12) * 2e-12)
    curve = Transfer(tuple(errors[::-1]), tuple(charges[::-1]), 200e-6)
    assert curve.static_error() == pytest.approx(3e-12, abs=1e-18)
    assert curve.ratio() == pytest.approx(1.4, rel=1e-9)
    low, high = curve.wide_ratios()
    # +20 ps lies 17 ps from the static error, inside the 20 ps kept out, so -20 ps (23 ps away) is the highest
    assert (low, high) == (pytest.approx(1 + 2 / 103, rel=1e-9), pytest.approx(1 + 2 / 23, rel=1e-9))
    assert float(curve.charge(300e-12)) == pytest.approx(-200e-6 * (300e-12 - 1e-12), rel=1e-9)
    assert float(curve.scaled(400e-6).charge(100e-12)) == pytest.approx(2 * charges[-1], rel=1e-12)


@pytest.mark.parametrize("errors, charges, icp", [
    ((-1e-11, 0.0, 1e-11), (2e-15, 0.0), 200e-6),
    ((-1e-11, 0.0, 1e-11), (2e-15, float("nan"), -2e-15), 200e-6),
    ((-1e-11, 0.0, 1e-11), (2e-15, 1e-15, 0.5e-15), 200e-6),
    ((-1e-11, 0.0, 1e-11), (-2e-15, 0.0, 2e-15), 200e-6),
    ((-1e-11, -1e-11, 1e-11), (2e-15, 0.0, -2e-15), 200e-6),
    ((-1e-11, 0.0, 1e-11), (2e-15, 0.0, -2e-15), -1.0),
    ("abc", (2e-15, 0.0, -2e-15), 200e-6),
])
def test_garbled_transfer_raises(errors, charges, icp):
    with pytest.raises(ValueError):
        Transfer(errors, charges, icp)


def test_spread_terms_multiply_to_the_loop_gain():
    # Icp x ratio x Kvco_local x R1 / N against 400 uA x 350 MHz/V x 3.6 k / 30.5, R1 3 % high, a 5 % strong
    # pump and a transfer 1.08 times its DC current
    filter_values = Filter(r1=3.708e3, c1=88e-12, c2=3.6e-12, r3=2.5e3, c3=0.6e-12)
    table = [(24 + code) * 6.25e-6 * 1.05 for code in range(32)]
    result = trim.rows(bands(kvco=650e6, curvature=200e6), table, filter_values, transfer=line_transfer(1.08, 250e-6))
    for point in result["modes"].values():
        assert trim.loop_gain(point["terms"]) == pytest.approx(
            point["icp"] * 1.08 * point["kvco_local"] * 3.708e3 * 30.5 / (400e-6 * 350e6 * 3.6e3 * point["n"]),
            rel=1e-12)
        assert point["terms"]["Icp x R1"] == pytest.approx(1.05 * 1.03 - 1, rel=1e-9)
        assert point["terms"]["pump transfer"] == pytest.approx(0.08, rel=1e-9)
        assert point["terms"]["C1 and C2"] == pytest.approx((0.1, -0.1))


def test_budget_table_adds_the_terms():
    # the worst-case sum: 8 + 1.5 + 8 + 1.6 + 2 + 3 = 24.1 %
    result = trim.rows(bands(kvco=650e6, curvature=200e6), None, DESIGN_FILTER, transfer=line_transfer(0.97, 2e-4))
    table = trim.budget_table(result)
    assert [row[0] for row in table] == list(trim.GAIN_TERMS) + ["sum"]
    assert table[-1][1] == pytest.approx(0.241, rel=1e-12)
    for n in trim.MODES:
        assert table[-1][2][n] == pytest.approx(sum(abs(row[2][n]) for row in table[:-1]), rel=1e-12)
        assert table[5][2][n] == pytest.approx(-0.03, rel=1e-9)


@pytest.mark.parametrize("curvature, lowest_mode", [(400e6, 30), (-400e6, 31)])
def test_worst_mode_either_order(curvature, lowest_mode):
    # curvature lowers (or raises) the slope below vmid, where N = 30 locks; the chord stays 450 MHz/V
    result = trim.rows(bands(curvature=curvature), None, DESIGN_FILTER)
    bandwidths = {n: point["bw_mhz"] for n, point in result["modes"].items()}
    assert min(bandwidths, key=bandwidths.get) == lowest_mode
    assert result["bw_min_mhz"] == result["modes"][lowest_mode]["bw_low_mhz"]
    assert result["bw_max_mhz"] == result["modes"][61 - lowest_mode]["bw_high_mhz"]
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
    # every gain term stacked: 0.92 x 0.985 x 0.92 x 0.984 x 0.98 x 0.97 = 0.7798
    # and 1.08 x 1.015 x 1.08 x 1.016 x 1.02 x 1.03 = 1.2637
    ends = trim.budget_ends()
    assert ends["low"]["gain"] == pytest.approx(0.92 * 0.985 * 0.92 * 0.984 * 0.98 * 0.97, rel=1e-12)
    assert ends["low"]["gain"] == pytest.approx(0.7798, abs=1e-4)
    assert ends["high"]["gain"] == pytest.approx(1.2637, abs=1e-4)
    assert min(ends["low"]["pm_min_deg"], ends["high"]["pm_min_deg"]) > 55


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, trim_count_budget): with the trim's two "
                                       "counts the stacked budget reaches 3.10-5.18 MHz")
def test_budget_ends_inside_the_bandwidth_rows():
    ends = trim.budget_ends()
    assert 3 < ends["low"]["bw_min_mhz"] < ends["high"]["bw_max_mhz"] < 5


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
    for n in trim.MODES:
        for name in trim.GAIN_TERMS:
            assert down["modes"][n]["terms"][name] == pytest.approx(up["modes"][n]["terms"][name], abs=1e-6)
        assert down["modes"][n]["gain"] > 0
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
