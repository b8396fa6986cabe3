import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import controller, logic
from benches.controller import SimulationError
from model import plant, trim

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
from ctrl_bench import trim_code  # noqa: E402


@pytest.fixture(scope="module")
def bands():
    return controller.stand_in_bands("tt")


def table(bands):
    return [list(zip(controller.STAND_IN_VTUNE, band)) for band in bands]


# PLANT
def test_divide_ratio():
    assert plant.divide_ratio(0) == 16
    assert plant.divide_ratio(0b1110) == 30
    assert plant.divide_ratio(0b1111) == 31
    for bad in (16, -1, 1.0, True, None):
        with pytest.raises(ValueError):
            plant.divide_ratio(bad)


def test_stand_in_gain_is_negative_and_band_0_highest(bands):
    curves = trim.tuning_curves(table(bands))
    assert curves[0].sign == -1
    mids = [float(curve(trim.VMID)) for curve in curves]
    assert mids == sorted(mids, reverse=True)
    assert abs(float(curves[3].slope(trim.VMID)) + 650e6) < 1e6


def test_open_loop_rate_and_bias_start(bands):
    model = plant.Plant(table(bands), bias_start=0.5e-6)
    model.update(0.0, en=1, force=1, vsel=0b00, band=2, p=0, icp=16)
    assert model.next_edge(0.4e-6) is None
    t = model.next_edge(1.0e-6)
    model.edge(t)
    period = model.next_edge(t) - t
    expected = 16 / float(model.curves[2](trim.VMID))
    assert period == pytest.approx(expected, rel=1e-4)
    assert model.pherr == 1


def test_forced_step_settles_in_budget(bands):
    model = plant.Plant(table(bands))
    model.update(0.0, en=1, force=1, vsel=0b01, band=0, p=0, icp=16)
    assert abs(model.vtune(0.9e-6) - trim.TRIM_LOW) < 2e-3
    model.update(1e-6, vsel=0b10)
    assert abs(model.vtune(1.2e-6) - trim.TRIM_HIGH) < 2e-3
    assert abs(model.vtune(1.05e-6) - trim.TRIM_HIGH) > 10e-3
    model.update(2e-6, vsel=0b00)
    assert abs(model.vtune(2.2e-6) - trim.VMID) < 2e-3


def test_closed_loop_settles_to_the_reference(bands):
    model = plant.Plant(table(bands))
    model.update(0.0, en=1, force=1, vsel=0b00, band=4, p=0, icp=16)
    t = model.next_edge(1e-6)
    model.update(t, force=0, p=0b1110)
    edges = model.closed["edges"]
    assert abs(model.closed["errors"][-1]) < 1e-12
    assert (edges[-1] - edges[-101]) / 100 == pytest.approx(5e-9, rel=1e-6)
    assert model.closed["vlock"] == pytest.approx(model.curves[4].solve(6.0e9))
    late = model.next_edge(edges[-1] + 1e-9)
    assert model.edge(late) == 0
    with pytest.raises(ValueError):
        plant.Plant(table(bands)).kick(0.0, 0.1)


def test_plant_refuses_bad_inputs(bands):
    with pytest.raises(ValueError):
        plant.Plant(table(bands)[:7])
    with pytest.raises(ValueError):
        plant.Plant(table(bands), threshold=-1e-12)
    with pytest.raises(ValueError):
        plant.Plant(table(bands)).update(0.0, volume=3)


# TRIM RULE AND PARAMETERS
def test_trim_rule_matches_the_model():
    parameters = controller.trim_parameters()
    numerator, offset = parameters["TRIM_NUMERATOR"], parameters["TRIM_OFFSET"]
    assert parameters["TRIM_CYCLES"] * controller.CLK == pytest.approx(trim.TRIM_WINDOW)
    for spread in range(12, 60):
        kvco = -spread * trim.CAL_DIVIDE / trim.TRIM_WINDOW / (trim.TRIM_HIGH - trim.TRIM_LOW)
        code, _, clamp = trim.icp_for_kvco(kvco)
        assert trim_code(1100, 1100 - spread, numerator, offset) == (code, clamp != 0)
        assert trim_code(1100 - spread, 1100, numerator, offset) == (code, clamp != 0)
    assert trim_code(1100, 1100 - 24, numerator, offset) == (15, False)  # 942.06 / 24 = 39.3
    assert trim_code(1100, 1100 - 16, numerator, offset) == (31, True)
    assert trim_code(1100, 1100 - 40, numerator, offset) == (0, False)  # 23.55
    assert trim_code(1100, 1100 - 42, numerator, offset) == (0, True)
    assert trim_code(700, 700, numerator, offset) == (None, True)


def range_fails(low, high, target):
    """The model's range check: the target outside the two counts extended by half their difference."""
    lower, upper = sorted((low, high))
    reach = (upper - lower) / 2
    return upper == lower or not lower - reach <= target <= upper + reach


def test_icp_trim_rtl_against_the_model(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    parameters = controller.trim_parameters()
    vectors = []
    for spread in (0, 1, 2, 3, 15, 16, 17, 20, 24, 25, 26, 27, 30, 39, 40, 41, 42, 60, 1000):
        for high in (1000, 1100 - spread):
            low = high + spread
            for target in (high - spread // 2 - 2, high - spread // 2 - 1, high - spread // 2, high,
                           low, low + spread // 2, low + (spread + 1) // 2, low + spread // 2 + 1, 1080):
                vectors += [(low, high, max(target, 0)), (high, low, max(target, 0))]
    path = tmp_path / "vectors.txt"
    path.write_text("".join(f"{low} {high} {target}\n" for low, high, target in vectors))
    image = tmp_path / "icp_trim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DNUMERATOR=" + str(parameters["TRIM_NUMERATOR"]),
                    "-DOFFSET=" + str(parameters["TRIM_OFFSET"]), "-o", str(image),
                    str(ROOT / "rtl" / "icp_trim.sv"), str(ROOT / "tb" / "icp_trim_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+vectors={path}"], capture_output=True, text=True,
                          check=True)
    rows = [tuple(int(word) for word in line.split()) for line in done.stdout.splitlines()
            if re.fullmatch(r"[\d ]+", line)]
    assert len(rows) == len(vectors)
    for low, high, target, code, clamp, fail in rows:
        assert fail == range_fails(low, high, target), (low, high, target)
        if not fail:
            kvco = (high - low) * trim.CAL_DIVIDE / trim.TRIM_WINDOW / (trim.TRIM_HIGH - trim.TRIM_LOW)
            wanted, _, clamped = trim.icp_for_kvco(kvco)
            assert (code, clamp) == (wanted, int(clamped != 0)), (low, high, target)


def test_rtl_defaults_come_from_the_model():
    text = (ROOT / "rtl" / "nesko_ctrl.sv").read_text()
    for name, value in controller.trim_parameters().items():
        assert re.search(rf"parameter int {name}\s*=\s*{value}\b", text), name


# BIAS WAIT
def test_bias_wait_is_read_from_the_rtl(tmp_path):
    assert controller.bias_cycles() == 250
    assert controller.bias_wait_s() == pytest.approx(2.5e-6, rel=1e-12)
    text = (ROOT / "rtl" / "nesko_ctrl.sv").read_text()
    path = tmp_path / "nesko_ctrl.sv"
    path.write_text(text.replace("BIAS_CYCLES    = 250", "BIAS_CYCLES    = 160"))
    assert controller.bias_wait_s(path) == pytest.approx(1.6e-6, rel=1e-12)
    for garbled in (text.replace("BIAS_CYCLES    = 250", "BIAS_CYCLES    = 0xfa"),
                    text.replace("parameter int BIAS_CYCLES", "parameter int BIAS_CYCLES = 7, parameter int BIAS_CYCLES"),
                    text.replace("BIAS_CYCLES    = 250", "BIAS_CYCLES    = 0"),
                    text.replace("BIAS_CYCLES", "BIAS_TIME")):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            controller.bias_cycles(path)
    with pytest.raises(FileNotFoundError):
        controller.bias_cycles(tmp_path / "missing.sv")


def test_no_bench_sets_the_bias_wait():
    for name in ("benches/controller.py", "benches/logic.py", "benches/blocks.py", "tb/ctrl_harness.sv"):
        assert "BIAS_CYCLES\"" not in (ROOT / name).read_text() and ".BIAS_CYCLES(" not in (ROOT / name).read_text(), name
    assert ".BIAS_CYCLES(BIAS_CYCLES)" in (ROOT / "rtl" / "nesko_ctrl.sv").read_text()


def test_bias_wait_covers_the_worst_settling():
    # bias_settle: 1439.8 ns at ss, 1671.2 ns at ss and -40 C, the slowest measured (startup bench on 95ba826)
    assert controller.bias_wait_s() >= 1.1 * max(controller.WORST_SETTLING_S, 1.4398e-6, 1.6712e-6)


def test_bias_wait_margin():
    from benches import blocks, startup
    start, margin = blocks.bias_start_s({"bias_settle_ns": 1439.8})
    assert start == pytest.approx(1.4398e-6, rel=1e-12)
    assert margin == pytest.approx(2500 - 1439.8, abs=1e-6)
    start, margin = blocks.bias_start_s({"bias_settle_ns": 4500.0})
    assert start == pytest.approx(4.5e-6, rel=1e-12)
    assert margin == pytest.approx(-2000.0, abs=1e-6)
    start, margin = blocks.bias_start_s({"bias_start_ok": 0.0})
    assert start == startup.BIAS_STOP and margin is None


# LOGIC BENCH PARSING
RESULTS = """<testsuites><testsuite name="all">
<testcase name="modes/corner=tt/mode=0" classname="test_ctrl"/>
<testcase name="modes/corner=tt/mode=1" classname="test_ctrl"><failure message="band 7 kept"/></testcase>
</testsuite></testsuites>"""


def test_parse_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases, misses = logic.parse_results(path, 2)
    assert cases == ["modes/corner=tt/mode=0", "modes/corner=tt/mode=1"]
    assert misses == [("modes/corner=tt/mode=1", "band 7 kept")]
    with pytest.raises(SimulationError):
        logic.parse_results(path, 3)
    with pytest.raises(SimulationError):
        logic.parse_results(tmp_path / "missing.xml", 2)
    path.write_text(RESULTS[:-40])
    with pytest.raises(SimulationError):
        logic.parse_results(path, 2)


def test_parse_reset():
    text = "reset_checks = 12\nreset_wrong_values = 1\nunknown_outputs = 3\n"
    assert logic.parse_reset(text) == {"reset_checks": 12, "reset_wrong_values": 1, "unknown_outputs": 3}
    for bad in (text.replace("unknown_outputs = 3\n", ""), text + "unknown_outputs = 0\n",
                text.replace("= 3", "= x"), text.replace("12", "0")):
        with pytest.raises(SimulationError):
            logic.parse_reset(bad)


def test_parse_cells():
    assert logic.parse_cells("=== nesko_ctrl ===\n     2162 cells\n      86   $_ANDNOT_\n") == 2162
    with pytest.raises(SimulationError):
        logic.parse_cells("ERROR: Design elaboration failed")


# LOCK FIGURES' INPUTS
def test_lock_figures_refuses_bad_inputs(bands, tmp_path):
    with pytest.raises(ValueError):
        controller.lock_figures(table(bands)[:7], {}, tmp_path)
    with pytest.raises(ValueError):
        controller.lock_figures(table(bands), {"kvco_hz_per_v": 650e6}, tmp_path)
    assert not any(tmp_path.iterdir())


def test_band_table(tmp_path):
    path = tmp_path / "bands_tt.json"
    path.write_text('{"vtune_v": [0.3, 0.4], "bands_hz": [[6e9, 5.9e9]]}')
    with pytest.raises(ValueError):
        controller.band_table(path)
    path.write_text('{"vtune_v": [0.3, 0.4], "bands_hz": [')
    with pytest.raises(ValueError):
        controller.band_table(path)
    found = controller.band_table(ROOT / "tests" / "cases" / "ctrl_bands_tt.json")
    assert len(found) == 8 and found[0][0] == (0.3, pytest.approx(found[0][0][1]))
