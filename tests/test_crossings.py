import math

import pytest

from benches import crossings


# JUDGING

@pytest.mark.parametrize("value, low, high, expected", [
    (1.0, 1, None, "met"), (0.0, 1, None, "not met"), (2.5, None, 2, "not met"), (1.9, None, 2, "met"),
    (200.0, 150, 250, "met"), (149.0, 150, 250, "not met"), (251.0, 150, 250, "not met"),
    (3.0, None, None, "recorded")])
def test_judge_known_answers(value, low, high, expected):
    assert crossings.judge(value, low, high) == expected


@pytest.mark.parametrize("value", [None, float("nan"), math.inf])
def test_judge_never_passes_a_missing_figure(value):
    assert crossings.judge(value, None, 2) == "not met"
    assert crossings.judge(value, 1, None) == "not met"


def test_limit_text():
    assert crossings.limit_text(None, 2) == "<= 2"
    assert crossings.limit_text(150, 250) == "150 to 250"
    assert crossings.limit_text(None, None) == "none"


# HEADER AND NETLIST

def test_header_takes_each_part_from_its_own_corner():
    lines = crossings.header_lines(crossings.CROSSINGS["ss_bcs_passives"])
    text = "\n".join(lines)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 125" in lines and ".param vdd=1.14" in lines
    cold = crossings.header_lines(crossings.CROSSINGS["ss_cold"])
    assert ".temp -40" in cold and "res_wcs" in "\n".join(cold)


def test_header_refuses_a_section_the_kit_lacks():
    with pytest.raises(crossings.CrossingError):
        crossings.header_lines(crossings.Crossing("nokit", "typ", "typ", "typ", 1.2, 27))


def test_cells_put_the_extracted_core_in_place_of_the_schematic(tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text(".subckt vco_core p n\n* drawn\n.ends vco_core\n")
    text = crossings.cells_text(extracted)
    assert text.count(".subckt vco_core") == 1 and "* drawn" in text
    assert ".subckt cp " in text


def test_cells_need_the_extracted_core(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.cells_text(tmp_path / "missing.spice")


# TABLE

def test_table_shows_failed_and_missing_stages():
    record = {"ss_cold": {"bias": {"error": "bias_dc: no operating point", "commit": "abc1234", "date": "2026-12-21"},
                          "pump": {"figures": {"icp_code16_ua": 300.0, "icp_mismatch_max_pct": 2.5,
                                               "force_settle_err_mv": 1.0}, "commit": "abc1234", "date": "2026-12-21"}}}
    rows = crossings.table_rows(record)
    assert any("ss_cold" in row and "failed: bias_dc" in row and "| not met |" in row for row in rows)
    assert any("icp_mismatch_max_pct = 2.5 " in row and "| not met |" in row for row in rows)
    assert any("force_settle_err_mv = 1 " in row and "| met |" in row for row in rows)
    assert any("ff_hot_low" in row and "| not run |" in row for row in rows)


def test_table_counts_a_figure_missing_from_a_stage_as_not_met():
    record = {"ss_cold": {"pump": {"figures": {"icp_code16_ua": 300.0}, "commit": "abc1234", "date": "2026-12-21"}}}
    rows = [row for row in crossings.table_rows(record) if "force_settle_err_mv" in row]
    assert rows and "missing" in rows[0] and "| not met |" in rows[0]
