"""The loop bench's own measurements and judgements."""

import numpy as np
import pytest

from benches import loop, settle, transistor_loop, waves

PERIOD = 5e-9
VDD = 1.2


def clock(time, edges, high=PERIOD / 2, rise=20e-12):
    """A 0-to-VDD clock rising at each edge for `high`, with linear edges of `rise`."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1) * np.clip((edge + high - time) / rise + 0.5, 0, 1))
    return VDD * value


# WHOLE-LOOP CORRECTION: lead against lag
def test_correction_follows_the_gain_sign():
    # negative gain: a lead must lower C1 against the lag run, whatever both runs drift
    assert transistor_loop.correction_ok(-0.4, 1.2, -1) == 1
    assert transistor_loop.correction_ok(1.6, 2.9, -1) == 1
    assert transistor_loop.correction_ok(2.9, 1.6, -1) == 0
    # positive gain: the other way
    assert transistor_loop.correction_ok(2.9, 1.6, 1) == 1
    assert transistor_loop.correction_ok(1.6, 2.9, 1) == 0
    # no difference is no correction
    assert transistor_loop.correction_ok(1.0, 1.0, -1) == 0
    with pytest.raises(ValueError):
        transistor_loop.correction_ok(1.0, 2.0, 0)
    with pytest.raises(ValueError):
        transistor_loop.correction_ok(float("nan"), 2.0, -1)


def run_figures(count_min=31, count_max=31, change=1.0, power=20.0):
    return {"count_min": count_min, "count_max": count_max, "c1_change_mv": change, "error_first_ps": 100.0,
            "error_last_ps": 10.0, "pherr_high": 0, "power_mw": power}


def test_merge_picks_the_worst_count_of_either_run():
    for lead, lag in ((run_figures(30, 31), run_figures(31, 32)), (run_figures(31, 32), run_figures(30, 31))):
        merged = transistor_loop.merge(lead, lag, -1)
        assert merged["whole_count_min"] == 30
        assert merged["whole_count_max"] == 32
    merged = transistor_loop.merge(run_figures(change=-0.5, power=21.0), run_figures(change=2.0), -1)
    assert merged["whole_correction_ok"] == 1
    assert merged["power_mw"] == 21.0
    assert transistor_loop.merge(run_figures(change=2.0), run_figures(change=-0.5), -1)["whole_correction_ok"] == 0


def test_merge_of_a_garbled_run_raises():
    broken = run_figures()
    del broken["count_max"]
    with pytest.raises(ValueError):
        transistor_loop.merge(run_figures(), broken, -1)
    with pytest.raises(ValueError):
        transistor_loop.merge(broken, run_figures(), -1)


# WHOLE-LOOP JUDGEMENT

def whole_run(cycles_per_period=31, error=30e-12, edges=12, supply_current=-10e-3):
    """fb from 10 ns, ref `error` before each fb edge, a tank of cycles_per_period cycles a period, C1 rising
    0.1 mV a nanosecond, a constant supply current."""
    time = np.arange(0, 10e-9 + (edges + 0.5) * PERIOD, 1e-12)
    feedback = 10e-9 + PERIOD * np.arange(edges)
    tank = np.sin(2 * np.pi * cycles_per_period / PERIOD * (time - 10e-9) - 1.0)
    columns = {"v(fb)": clock(time, feedback), "v(ref)": clock(time, feedback - error),
               "v(xpll.tank_p)": 0.5 * tank, "v(xpll.tank_n)": -0.5 * tank,
               "v(xpll.c1)": 0.5 + 1e5 * time, "v(pherr)": np.zeros_like(time),
               "i(vsupply)": np.full_like(time, supply_current)}
    return time, columns


def test_judge_counts_corrects_and_powers():
    time, columns = whole_run()
    found = transistor_loop.judge(time, columns, VDD, 10e-9, 10)
    assert found["count_min"] == found["count_max"] == 31
    assert found["c1_change_mv"] == pytest.approx(0.1 * 50, rel=1e-3)
    assert found["error_first_ps"] == pytest.approx(30.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert found["pherr_high"] == 0
    late = transistor_loop.judge(*whole_run(error=-40e-12), VDD, 10e-9, 10)
    assert late["error_first_ps"] == pytest.approx(-40.0, abs=0.05)
    assert transistor_loop.judge(*whole_run(30), VDD, 10e-9, 10)["count_max"] == 30


def test_judge_counts_missing_periods_as_zero():
    time, columns = whole_run(edges=6)
    found = transistor_loop.judge(time, columns, VDD, 10e-9, 10)
    assert found["count_min"] == 0 and found["count_max"] == 31


def test_judge_without_fb_raises():
    time, columns = whole_run()
    columns["v(fb)"] = np.zeros_like(time)
    with pytest.raises((transistor_loop.LoopError, waves.WaveError)):
        transistor_loop.judge(time, columns, VDD, 10e-9, 10)
    del columns["v(fb)"]
    with pytest.raises(KeyError):
        transistor_loop.judge(time, columns, VDD, 10e-9, 10)


# SETTLING RUN: PHASE ERRORS

def test_errors_sign_and_the_samples_before_each_edge():
    # fb 50 ps late, then 20 ps early; vtune and pherr read just before each reference edge
    time = np.arange(0, 16e-9, 1e-12)
    reference = np.array([1e-9, 6e-9, 11e-9])
    feedback = reference + np.array([50e-12, -20e-12, 0.0])
    columns = {"v(ref)": clock(time, reference), "v(fb)": clock(time, feedback), "v(vtune)": 0.5 + 1e6 * time,
               "v(pherr)": np.where(time > 5e-9, VDD, 0.0)}
    found = settle.errors(time, columns, VDD)
    assert found["error"] == pytest.approx([50e-12, -20e-12, 0.0], abs=0.05e-12)
    assert found["t_ref"] == pytest.approx(reference, abs=0.05e-12)
    assert found["vtune"] == pytest.approx(0.5 + 1e6 * reference, abs=2e-6)
    assert found["pherr"].tolist() == [False, True, True]
    swapped = settle.errors(time, columns | {"v(ref)": columns["v(fb)"], "v(fb)": columns["v(ref)"]}, VDD)
    assert swapped["error"] == pytest.approx([-50e-12, 20e-12, 0.0], abs=0.05e-12)


def test_errors_of_garbled_runs_raise():
    time = np.arange(0, 16e-9, 1e-12)
    columns = {"v(ref)": clock(time, [1e-9]), "v(fb)": np.zeros_like(time), "v(vtune)": np.zeros_like(time),
               "v(pherr)": np.zeros_like(time)}
    with pytest.raises(waves.WaveError):
        settle.errors(time, columns, VDD)
    columns["v(fb)"] = clock(time, [1e-9])
    columns["v(ref)"][5] = np.nan
    with pytest.raises(waves.WaveError):
        settle.errors(time, columns, VDD)


# SETTLING JUDGEMENT

def trajectory(errors, pherr=None):
    errors = np.asarray(errors, float)
    return {"error": errors, "t_ref": np.arange(errors.size) * 5e-9,
            "pherr": np.zeros(errors.size, bool) if pherr is None else np.asarray(pherr, bool)}


def test_settled_run_is_locked_with_its_settling_time():
    # 100 ps decaying by half each cycle to a 12 ps offset: 88, 44, 22, 11, 5.5 ps off, so cycle 3 is the
    # last more than 10 ps off and the loop counts as settled from cycle 4, 20 ns after the first
    errors = 12e-12 + 88e-12 * 0.5 ** np.arange(150)
    found = settle.judge(trajectory(errors))
    assert found["locked"] == 1
    assert found["settle_us"] == pytest.approx(4 * 5e-3)
    assert found["final_error_ps"] == pytest.approx(12.0)


def test_pherr_late_or_large_offset_is_no_lock():
    errors = np.full(150, 12e-12)
    pherr = np.zeros(150, bool)
    pherr[-5] = True
    assert settle.judge(trajectory(errors, pherr))["locked"] == 0
    assert settle.judge(trajectory(np.full(150, 70e-12)))["locked"] == 0
    assert settle.judge(trajectory(np.full(150, -70e-12)))["locked"] == 0


def test_slipping_run_is_no_lock():
    errors = 1e-12 * (np.arange(150) % 50)  # a sawtooth never settles
    assert settle.judge(trajectory(errors))["locked"] == 0


def test_short_run_raises():
    with pytest.raises(settle.LoopError):
        settle.judge(trajectory(np.zeros(99)))


# FIT AND TRANSFER

def test_tank_frequency():
    time = np.arange(0, 4e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * 6.2e9 * time)
    assert loop.tank_frequency(time, tank, 1e-9) == pytest.approx(6.2e9, rel=1e-6)
    with pytest.raises(settle.LoopError):
        loop.tank_frequency(time, tank, 3.5e-9)
    growing = np.sin(2 * np.pi * 6.2e9 * time * (1 + 0.1 * time / 4e-9))
    with pytest.raises(settle.LoopError):
        loop.tank_frequency(time, growing, 1e-9)


def test_transfer_charges_per_error():
    # 2 warm-up cycles, then two errors of three cycles each, the last two read: a 100 uA pulse of
    # (error x 2) at each reference edge gives 2 x 100 uA x error, late and early alike
    errors = (50e-12, -30e-12)
    time = np.arange(0, 10e-9 + 9 * PERIOD, 1e-12)
    current = np.zeros_like(time)
    widths = [0.0, 0.0] + [abs(e) * 2 for e in errors for _ in range(3)]
    signs = [0.0, 0.0] + [np.sign(e) for e in errors for _ in range(3)]
    for index, (width, sign) in enumerate(zip(widths, signs)):
        edge = 1e-9 + index * PERIOD
        current[(time >= edge) & (time < edge + width)] = sign * 100e-6
    found_errors, charges = loop.transfer_charges(time, current, errors=errors, warm_up=2, cycles=3, read=2,
                                                  start=1e-9, period=PERIOD)
    assert found_errors.tolist() == list(errors)
    assert charges == pytest.approx([10e-15, -6e-15], rel=2e-2)
    with pytest.raises(ValueError):
        loop.transfer_charges(time[:1000], current[:1000], errors=errors, warm_up=2, cycles=3, read=2,
                              start=1e-9, period=PERIOD)


# WHOLE-LOOP START

def start_run(feedback, up_until=None, down_after=None):
    time = np.arange(0, 20e-9, 1e-12)
    up = np.zeros_like(time) if up_until is None else np.where(time < up_until, VDD, 0.0)
    down = np.zeros_like(time) if down_after is None else np.where(time > down_after, VDD, 0.0)
    return time, {"v(fb)": clock(time, feedback), "v(xpll.up)": up, "v(xpll.dn)": down}


def test_start_edges_after_the_clearing():
    # up set from the clearing to the first fb edge at 6 ns: no fix; an edge at 1 ns is ignored
    assert transistor_loop.start_edges(*start_run([1e-9, 6e-9, 11e-9], up_until=6.05e-9), VDD) == \
        pytest.approx((6e-9, 11e-9, False), abs=0.1e-12)
    # dn set by the first fb edge: the fix edge is asked for
    assert transistor_loop.start_edges(*start_run([6e-9, 11e-9], down_after=6.05e-9), VDD)[2] is True


def test_start_edges_missing_or_wrong():
    assert transistor_loop.start_edges(*start_run([6e-9]), VDD) is None
    assert transistor_loop.start_edges(*start_run([12.5e-9, 17.5e-9]), VDD) is None
    with pytest.raises(transistor_loop.LoopError):
        transistor_loop.start_edges(*start_run([6e-9, 11e-9], up_until=8e-9), VDD)


def test_cycle_charges_known_answer_and_garbled():
    time_s = np.linspace(0, 10e-9, 1001)
    current = np.where(time_s < 5e-9, 1e-3, -2e-3)
    charges = loop.cycle_charges(time_s, current, np.array([0.0, 5e-9]), 5e-9)
    assert charges == pytest.approx([5e-12, -10e-12], rel=1e-3)
    with pytest.raises(ValueError):
        loop.cycle_charges(time_s, current[:-1], np.array([0.0]), 5e-9)
    with pytest.raises(ValueError):
        loop.cycle_charges(time_s, current, np.array([8e-9]), 5e-9)


def operating_point_print(**changes):
    values = {"tank_p": 1.1377, "tank_n": 1.1377, "vco_p": 0.8737, "vco_n": 0.8737, "ib_vco": 0.5363, "ib_buf": 0.4485,
              "ib_div": 0.6659, "ib_cp": 0.3599, "vvar1": 0.0, "vvar2": 0.2524, "vvar3": 0.4541, "vlo": 0.4541,
              "vmid": 0.5802, "vhi": 0.7063, "vset": 0.5802, "xbias.x": 0.3543, "xcore.tail_gate": 0.5363,
              "xdiv.x1.master_p": 1.0, "n.xcore.x2.nsg13_lv_nmos#gp": 0.5363, "vtune": 0.575, "vsupply#branch": -0.01}
    values |= changes
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items() if value is not None) + "\n"


PUMP_PRINT = "xcp.ibn = 4.2e-01\nxcp.vp = 6.1e-01\nxbias.x = 9.9e-01\ncpout = 5.8e-01\nn.xcp.xmnb.nsg13_lv_nmos#gp = 4.2e-01\n"


def test_start_state_holds_the_oscillator_and_bias_and_the_chain_coupling():
    text = transistor_loop.start_state(operating_point_print(), PUMP_PRINT)
    held = dict(line.split()[2:0:-1] for line in text.splitlines() if line.startswith("Sstate"))
    sources = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Vstate")}
    values = {node: sources[source] for source, node in held.items()}
    assert values["xpll.xbias.x"] == pytest.approx(0.3543)
    assert values["xpll.xcore.tail_gate"] == pytest.approx(0.5363)
    assert values["xpll.xdiv.x1.clock_high"] == pytest.approx(0.6659)
    assert values["xpll.xdiv.x2.clock_low"] == pytest.approx(0.6659)
    # the pump from its own run, the bias block from the oscillator's
    assert values["xpll.xcp.vp"] == pytest.approx(0.61)
    assert values["xpll.xbias.x"] == pytest.approx(0.3543)
    assert "xpll.cpout" not in values
    # the chain's own nodes, the filter, internal device nodes and branch currents are not held
    assert not any("master_p" in node or "vtune" in node or "#" in node for node in values)
    assert ".ic v(xpll.ib_cp)=0.3599" in text


def test_start_state_of_a_broken_operating_point_raises():
    with pytest.raises(transistor_loop.LoopError):
        transistor_loop.start_state(operating_point_print(ib_div=None), PUMP_PRINT)
    with pytest.raises(transistor_loop.LoopError):
        transistor_loop.start_state(operating_point_print(vmid=float("nan")), PUMP_PRINT)
    with pytest.raises(transistor_loop.LoopError):
        transistor_loop.start_state("", PUMP_PRINT)
    with pytest.raises(transistor_loop.LoopError):
        transistor_loop.start_state(operating_point_print(), "cpout = 0.58\n")
