import copy
import math

import numpy as np
import pytest

from benches import noise as bench
from model import noise
from model.loop import DESIGN_FILTER, FREF, Loop

F0 = 6.2e9
GRID = np.logspace(3, 10, 71)


def flat(level, frequency=GRID):
    return {"frequency": list(frequency), "psd": [level] * len(frequency)}


def edge(level=0.0, white=0.0):
    frequency = np.logspace(3, 8.5, 30)
    return {"frequency": list(frequency), "psd": [level] * len(frequency), "white_s": white}


def measured():
    """A quiet set of device data: every source at zero but the ones a test turns on."""
    phase = np.arange(24) / 24 + 0.01
    return {
        "f0": F0,
        "oscillator_power_w": 3.6e-3,
        "isf": {"phase": list(phase), "sensitivity": list(2e12 * np.sin(2 * np.pi * phase))},
        "tank_noise": {"phase": [k / 16 for k in range(16)], "psd": [0.0] * 16,
                       "pair_flicker": {"frequency": [1e4, 1e8],
                                        "devices": {"xm1": [[0.0, 0.0]] * 16, "xm2": [[0.0, 0.0]] * 16}}},
        "tail_noise": flat(0.0),
        "tail_pushing_hz_per_a": 0.0,
        "vvar_noise": {"vvar1": flat(0.0)},
        "vvar_gain_hz_per_v": {"vvar1": 0.0},
        "pump_noise": flat(0.0),
        "pump_duty": 0.04,
        "filter_noise": {"frequency": list(GRID), "r1": [0.0] * GRID.size, "r3": [0.0] * GRID.size},
        "edge_noise": {"ref": edge()},
        "out_buf_noise": edge(),
    }


LOOP = {"icp": 215e-6, "kvco": -650e6, "n": 31, "filter": DESIGN_FILTER.__dict__ | {"c3": 0.6e-12}}


def test_white_plateau_integrates_to_closed_form():
    f = noise.offsets()
    level = 1e-13
    expected = math.sqrt(2 * level * (noise.BAND[1] - noise.BAND[0])) / (2 * math.pi * F0)
    assert noise.integrate_jitter_s(f, np.full_like(f, level), F0) == pytest.approx(expected, rel=1e-6)


def test_reference_edge_through_low_pass_has_the_loop_corner():
    data = measured()
    data["edge_noise"] = {"ref": edge(white=100e-15)}
    curves = noise.shaped(data, LOOP)
    loop = curves["loop"]
    edges = curves["sources"]["edges"]
    low = edges[0]
    expected_low = 31 ** 2 * (2 * math.pi * FREF) ** 2 * 2 * (100e-15) ** 2 / FREF / 2
    assert low == pytest.approx(expected_low, rel=0.01)
    corner = loop.bandwidth()
    at_corner = noise.shaped(data, LOOP, f=np.array([10e3, corner]))["sources"]["edges"]
    assert at_corner[1] / at_corner[0] == pytest.approx(0.5, rel=0.01)


def test_oscillator_goes_through_the_high_pass():
    data = measured()
    data["tank_noise"]["psd"] = [1e-22] * 16
    curves = noise.shaped(data, LOOP, f=np.array([10e3, 1e8]))
    ratio = curves["sources"]["oscillator"] / curves["free_running"]
    assert ratio[0] < 1e-4
    assert ratio[1] == pytest.approx(1, abs=0.02)


def test_isf_weighting_known_answer():
    data = measured()
    data["tank_noise"]["psd"] = [4e-22] * 16
    f = np.array([1e6])
    expected = (2e12) ** 2 / 2 * 4e-22 / (2 * (2 * np.pi * 1e6) ** 2)
    assert noise.oscillator_pn(f, data)["white"][0] == pytest.approx(expected, rel=1e-6)


def test_pair_flicker_is_taken_coherently_through_the_isf():
    # s = A sin(2 pi phase); device 1's root density c max(sin, 0), device 2's c max(-sin, 0), falling as 1/f
    # from 1e4 Hz. Over 16 points the mean of A sin x c max(sin, 0) is A c / 4 for each device, so
    # L = 2 (A c / 4)^2 (1e4 / f) / (2 (2 pi f)^2) = (A c)^2 (1e4 / f) / (16 (2 pi f)^2).
    data = measured()
    phase = np.arange(16) / 16
    c = 1e-11
    shape = {"xm1": np.maximum(np.sin(2 * np.pi * phase), 0), "xm2": np.maximum(-np.sin(2 * np.pi * phase), 0)}
    data["tank_noise"]["pair_flicker"] = {
        "frequency": [1e4, 1e8],
        "devices": {name: [[(c * v) ** 2, (c * v) ** 2 * 1e-4] for v in values] for name, values in shape.items()}}
    data["isf"]["phase"] = list(np.arange(24) / 24)
    data["isf"]["sensitivity"] = list(2e12 * np.sin(2 * np.pi * np.arange(24) / 24))
    f = np.array([1e4, 1e6])
    expected = (2e12 * c) ** 2 * (1e4 / f) / (16 * (2 * np.pi * f) ** 2)
    assert noise.oscillator_pn(f, data)["pair"] == pytest.approx(expected, rel=1e-6)

    # a device whose density does not change over the cycle meets the ISF's zero mean: nothing upconverts
    data["tank_noise"]["pair_flicker"]["devices"] = {"xm1": [[c ** 2, c ** 2 * 1e-4]] * 16,
                                                     "xm2": [[c ** 2, c ** 2 * 1e-4]] * 16}
    assert noise.oscillator_pn(f, data)["pair"] == pytest.approx([0, 0], abs=1e-12 * expected[0])


@pytest.mark.parametrize("garble", [
    lambda d: d["tank_noise"].pop("pair_flicker"),
    lambda d: d["tank_noise"]["pair_flicker"]["devices"].pop("xm2"),
    lambda d: d["tank_noise"]["pair_flicker"]["devices"].__setitem__("xm1", [[0.0, 0.0]] * 15),
    lambda d: d["tank_noise"]["pair_flicker"]["devices"].__setitem__("xm1", [[-1.0, 0.0]] * 16),
])
def test_garbled_pair_flicker_fails(garble):
    data = measured()
    garble(data)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_pn(np.array([1e6]), data)


RAW = """Title: * pair
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_n.x1.xm1.nsg13_lv_nmos_flicker	voltage-density
	2	onoise_n.x1.xm1.nsg13_lv_nmos_flicker	voltage-density
	3	onoise_n.x1.x7.nsg13_lv_nmos_flicker	voltage-density
Values:
 0	1.0e+04
	3.0e-11
	4.0e-11
	1.0e-10

 1	1.0e+08
	3.0e-13
	4.0e-13
	1.0e-12

"""


def test_raw_plots_and_the_pairs_flicker(tmp_path):
    path = tmp_path / "noise_pair.raw"
    path.write_text(RAW + RAW.replace("3.0e-11", "6.0e-11"))
    plots = bench.raw_plots(path)
    assert len(plots) == 2
    found = bench.pair_flicker(plots, {"xm1": ["xm1"], "xm2": ["x7"]})
    assert found["frequency"] == [1e4, 1e8]
    assert found["devices"]["xm1"][0] == pytest.approx([25e-22, 25e-26])
    assert found["devices"]["xm1"][1] == pytest.approx([52e-22, 25e-26])
    assert found["devices"]["xm2"][0] == pytest.approx([1e-20, 1e-24])
    with pytest.raises(bench.MeasureError):
        bench.pair_flicker(plots, {"xm1": ["xm1"], "xm2": ["x9"]})


@pytest.mark.parametrize("text", [RAW.replace("\t1.0e-12\n", ""), RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("Values:", "Value:"), ""])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "noise_pair.raw"
    path.write_text(text)
    with pytest.raises(bench.MeasureError):
        bench.raw_plots(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.raw_plots(tmp_path / "none.raw")


def test_pair_devices_of_a_split_and_swapped_netlist():
    netlist = """.subckt other p n tail
X1 p n tail vss sg13_lv_nmos w=1u l=0.2u
.ends
.subckt vco_core p n vtune itail vdd vss
X24 p n tail vss sg13_lv_nmos w=2u l=0.2u m=11
X48 tail n p vss sg13_lv_nmos w=2u l=0.2u m=11
X95 n p tail vss sg13_lv_nmos w=2u l=0.2u m=11
X3 fixed p fixed vss sg13_lv_nmos w=1u l=0.13u
X4 tail tail_gate vss vss sg13_lv_nmos w=1u l=1u
.ends vco_core
"""
    assert bench.pair_devices(netlist) == {"xm1": ["x24", "x48"], "xm2": ["x95"]}
    with pytest.raises(bench.MeasureError):
        bench.pair_devices(netlist.replace("X95 n p tail", "X95 n p other"))


def test_tail_pushing_known_answer():
    data = measured()
    data["tail_noise"] = flat(1e-20)
    data["tail_pushing_hz_per_a"] = -5e9
    part = noise.oscillator_pn(np.array([1e5]), data)["tail"][0]
    assert part == pytest.approx((5e9 / 1e5) ** 2 * 1e-20 / 2, rel=1e-6)


@pytest.mark.parametrize("source,key", [("pump_bias", "pump_noise"), ("filter", "filter_noise"),
                                        ("oscillator", "tank_noise"), ("edges", "edge_noise")])
def test_factor_two_in_a_psd_moves_jitter_by_root_two(source, key):
    data = measured()
    data["pump_noise"] = flat(1e-22)
    data["filter_noise"] = {"frequency": list(GRID), "r1": [4.6e-24] * GRID.size, "r3": [6.6e-24] * GRID.size}
    data["tank_noise"]["psd"] = [1e-22] * 16
    data["edge_noise"] = {"ref": edge(level=1e-40, white=50e-15)}
    base = noise.jitter(data, LOOP)[f"jitter_{source}_ps"]
    doubled = copy.deepcopy(data)
    if key == "filter_noise":
        doubled[key]["r1"] = [2 * value for value in doubled[key]["r1"]]
        doubled[key]["r3"] = [2 * value for value in doubled[key]["r3"]]
    elif key == "tank_noise":
        doubled[key]["psd"] = [2 * value for value in doubled[key]["psd"]]
    elif key == "edge_noise":
        doubled[key] = {"ref": edge(level=2e-40, white=50e-15 * math.sqrt(2))}
    else:
        doubled[key]["psd"] = [2 * value for value in doubled[key]["psd"]]
    assert base > 0
    assert noise.jitter(doubled, LOOP)[f"jitter_{source}_ps"] == pytest.approx(base * math.sqrt(2), rel=1e-6)


def test_pump_noise_refers_through_the_pump_gain():
    data = measured()
    data["pump_noise"] = flat(1e-22)
    f = np.array([10e3])
    shaped = noise.shaped(data, LOOP, f=f)["sources"]["pump_bias"][0]
    kpd = LOOP["icp"] / (2 * math.pi)
    closed = abs(Loop(icp=LOOP["icp"], kvco=650e6, n=31, filter=LOOP["filter"]).closed_loop(f)[0]) ** 2
    assert shaped == pytest.approx(31 ** 2 * closed * 0.04 * 1e-22 / kpd ** 2 / 2, rel=1e-6)
    doubled = noise.shaped(data, LOOP | {"ratio": 2.0}, f=f)["sources"]["pump_bias"][0]
    assert doubled < shaped / 3


def test_filter_noise_matches_r3_alone_at_low_frequency():
    # R3's Norton current sees C3 against the rest: at 1 kHz its voltage at out is i R3
    values = dict(r1=3.6e3, c1=80e-12, c2=4e-12, r3=2.5e3, c3=0.6e-12)
    v2 = noise.filter_noise_v2(np.array([1e3]), values, np.array([0.0]), np.array([1e-24]))
    assert v2[0] == pytest.approx(1e-24 * 2.5e3 ** 2, rel=1e-3)


def test_correlated_varactor_levels_add_in_amplitude():
    f = np.array([1e6])
    levels = {"vvar2": flat(1e-13), "vvar3": flat(4e-13)}
    gains = {"vvar2": 1e8, "vvar3": 2e8}
    apart = noise.varactor_levels_fm(f, levels, gains)[0]
    assert apart == pytest.approx(1e16 * 1e-13 + 4e16 * 4e-13)
    same = noise.varactor_levels_fm(f, levels | {"vvar2-vvar3": flat(1e-13)}, gains)[0]  # vvar3 = 2 vvar2
    assert same == pytest.approx((1e8 * math.sqrt(1e-13) + 2e8 * math.sqrt(4e-13)) ** 2)
    with pytest.raises(noise.NoiseError):
        noise.varactor_levels_fm(f, levels | {"vvar2-vvar3": flat(1e-10)}, gains)
    with pytest.raises(noise.NoiseError):
        noise.varactor_levels_fm(f, levels | {"vvar2-vvar9": flat(1e-13)}, gains)


def test_reference_profile_points():
    assert noise.dbc(noise.reference_pn(np.array([10e3])))[0] == pytest.approx(-135, abs=0.05)
    assert noise.dbc(noise.reference_pn(np.array([100e6])))[0] == pytest.approx(-155, abs=0.01)


def test_figures_of_merit():
    assert noise.fom_db(-120.0, 6e9, 1e6, 1e-3) == pytest.approx(-120 - 20 * math.log10(6000))
    assert noise.jitter_fom_db(1e-12, 10e-3) == pytest.approx(-240 + 10)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("pump_noise"),
    lambda d: d.__setitem__("f0", float("nan")),
    lambda d: d["pump_noise"]["psd"].__setitem__(3, float("nan")),
    lambda d: d["pump_noise"]["psd"].__setitem__(3, -1.0),
    lambda d: d.__setitem__("pump_noise", {"frequency": GRID[::-1].tolist(), "psd": [1.0] * GRID.size}),
    lambda d: d["isf"].__setitem__("phase", [0.1] * 24),
    lambda d: d["tank_noise"].__setitem__("psd", [1e-22] * 15),
    lambda d: d.__setitem__("filter_noise", {"frequency": [1.0, 2.0], "r1": [1.0, 1.0]}),
    lambda d: d.__setitem__("edge_noise", {}),
    lambda d: d.__setitem__("tail_noise", flat(1e-20, np.logspace(5, 9, 20))),
    lambda d: d.__setitem__("pump_duty", 1.5),
    lambda d: d.__setitem__("vvar_gain_hz_per_v", {"vvar2": 1e8}),
])
def test_garbled_or_missing_input_fails(change):
    data = measured()
    change(data)
    with pytest.raises(noise.NoiseError):
        noise.jitter(data, LOOP)


@pytest.mark.parametrize("loop", [{}, LOOP | {"kvco": 0.0}, LOOP | {"icp": -1e-6}, LOOP | {"colour": 1},
                                  {key: LOOP[key] for key in ("icp", "kvco", "n")}, LOOP | {"filter": {"r1": 1.0}}])
def test_garbled_loop_fails(loop):
    with pytest.raises(noise.NoiseError):
        noise.jitter(measured(), loop)


# MEASUREMENT CODE

def synthetic_edges(steps, tau=3.0, period=160e-12, kicks_at=None):
    edges = np.arange(400) * period + 1e-9
    kicks = kicks_at if kicks_at is not None else 1e-9 + period * (5.3 + 10.04 * np.arange(len(steps)))
    shift = np.zeros_like(edges)
    for moment, step in zip(kicks, steps):
        after = edges - moment
        shift += np.where(after > 0, 0.4 * step + 0.6 * step * (1 - np.exp(-after / (tau * period))), 0.0)
    return edges, edges + shift, kicks, period


def test_kick_steps_recover_steps_and_tail():
    steps = [0.5e-12, -0.3e-12, 0.1e-12, -0.6e-12, 0.2e-12]
    reference, kicked, kicks, period = synthetic_edges(steps)
    found, tau, residual = bench.kick_steps(reference, kicked, kicks, period)
    assert found == pytest.approx(steps, abs=2e-15)
    assert tau == pytest.approx(3.0, abs=0.25)
    assert residual < 1e-15


def test_kick_steps_ignore_an_edge_caught_by_the_kick():
    steps = [0.5e-12, -0.3e-12, 0.1e-12]
    reference, kicked, kicks, period = synthetic_edges(steps)
    caught = np.searchsorted(reference, kicks[1])
    kicks = kicks.copy()
    kicks[1] = reference[caught] + 2e-12
    reference, kicked, _, _ = synthetic_edges(steps, kicks_at=kicks)
    kicked[caught] -= 0.15e-12  # interpolated across the kick's first samples
    found, _, residual = bench.kick_steps(reference, kicked, kicks, period)
    assert found == pytest.approx(steps, abs=2e-15)
    assert residual < 1e-15


def test_kick_steps_keep_their_order_and_sign():
    steps = [-0.2e-12, 0.7e-12]
    reference, kicked, kicks, period = synthetic_edges(steps)
    found, _, _ = bench.kick_steps(reference, kicked, kicks, period)
    assert found[0] < 0 < found[1]
    reference, kicked, kicks, period = synthetic_edges(steps[::-1])
    found, _, _ = bench.kick_steps(reference, kicked, kicks, period)
    assert found[0] > 0 > found[1]


def test_kick_steps_reject_bad_input():
    reference, kicked, kicks, period = synthetic_edges([0.5e-12, 0.2e-12])
    with pytest.raises(bench.MeasureError):
        bench.kick_steps(reference, kicked[:-5], kicks, period)
    with pytest.raises(bench.MeasureError):
        bench.kick_steps(reference, kicked + period / 2, kicks, period)
    garbled = kicked.copy()
    garbled[10] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.kick_steps(reference, garbled, kicks, period)
    with pytest.raises(bench.MeasureError):
        bench.kick_steps(reference, kicked, [], period)


def test_nearest_band_in_both_orders():
    assert bench.nearest_band([6.26e9, 6.197e9, 6.13e9], 6.2e9) == 1
    assert bench.nearest_band([6.13e9, 6.197e9, 6.26e9], 6.2e9) == 1
    assert bench.nearest_band([6.21e9, 6.05e9], 6.2e9) == 0
    assert bench.nearest_band([6.05e9, 6.21e9], 6.2e9) == 1
    with pytest.raises(bench.MeasureError):
        bench.nearest_band([6.1e9, float("nan")], 6.2e9)
    with pytest.raises(bench.MeasureError):
        bench.nearest_band([], 6.2e9)


def test_kick_phases_known_answer():
    reference = np.arange(10) * 100e-12
    phases = bench.kick_phases(reference, [230e-12, 475e-12], centre=0.0)
    assert phases == pytest.approx([0.3, 0.75])
    with pytest.raises(bench.MeasureError):
        bench.kick_phases(reference, [2e-9], centre=0.0)


def test_edge_slew_and_pulse_widths():
    time_s = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((time_s % 5e-9 - 1e-9) / 100e-12, 0, 1) * 1.2
    ramp = np.where(time_s % 5e-9 > 1.4e-9, 0.0, ramp)
    assert bench.edge_slew(time_s, ramp, 0.6) == pytest.approx(1.2 / 100e-12, rel=0.02)
    widths = bench.pulse_widths(time_s, ramp, 0.6)
    assert widths == pytest.approx([0.35e-9, 0.35e-9], abs=3e-12)
    with pytest.raises(bench.MeasureError):
        bench.edge_slew(time_s, np.zeros_like(time_s), 0.6)


def test_edge_entry_known_answer():
    frequency = np.logspace(3, 11, 81)
    gain = np.where(frequency < 1e9, 4.0, 0.5)  # unity gain crossed at 1 GHz
    inputs = np.full(81, 1e-16)
    entry = bench.edge_entry(frequency, inputs * gain ** 2, inputs, 2e10, 4e10, 100e6)
    assert entry["psd"][0] == pytest.approx(1e-16 / 4e20)
    white = (1e-16 * (1e9 - 1e8) / 4e20) + (0.25e-16 * (1e11 - 1e9) / 16e20)
    assert entry["white_s"] == pytest.approx(math.sqrt(white), rel=1e-6)
    doubled = bench.edge_entry(frequency, 2 * inputs * gain ** 2, 2 * inputs, 2e10, 4e10, 100e6)
    assert doubled["white_s"] == pytest.approx(entry["white_s"] * math.sqrt(2), rel=1e-9)
    with pytest.raises(bench.MeasureError):
        bench.edge_entry(frequency, 4 * inputs, inputs, 2e10, 4e10)
    with pytest.raises(bench.MeasureError):
        bench.edge_entry(frequency[:40], np.full(40, 1.0), np.full(40, 1.0), 1.0, 1.0)
    with pytest.raises(bench.MeasureError):
        bench.edge_entry(frequency, np.full(81, np.nan), np.full(81, 1.0), 1.0, 1.0)


def test_spectrum_blocks_split_and_reject():
    table = np.array([[1.0, 2.0], [10.0, 3.0], [1.0, 4.0], [10.0, 5.0]])
    frequency, density = bench.spectrum_blocks(table, 2)
    assert frequency == pytest.approx([1, 10])
    np.testing.assert_allclose(density, [[4, 9], [16, 25]])
    with pytest.raises(bench.MeasureError):
        bench.spectrum_blocks(table[:3], 2)
    with pytest.raises(bench.MeasureError):
        bench.spectrum_blocks(np.array([[1.0, 2.0], [10.0, 3.0], [2.0, 4.0], [10.0, 5.0]]), 2)


def test_gated_noise_white_and_slow():
    white = noise.Spectrum(GRID, np.full(GRID.size, 1e-22), "white")
    assert noise.gated(white, 0.04, FREF)(np.array([1e6]))[0] == pytest.approx(0.04 * 1e-22)
    slow = noise.Spectrum(GRID, 1e-22 + 1e-16 / GRID, "flicker")
    at_10k = noise.gated(slow, 0.04, FREF)(np.array([1e4]))[0]
    assert at_10k == pytest.approx(0.04 ** 2 * (1e-22 + 1e-20) + (0.04 - 0.04 ** 2) * 1e-22, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.gated(white, 0.0, FREF)
