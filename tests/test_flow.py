import json
import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_corner_slack_known_report():
    slacks = flow.parse_corner_slack((CASES / "corner_slack.rpt").read_text())
    assert slacks == {("slow", "setup"): 1.2631, ("slow", "hold"): 0.3709,
                      ("fast", "setup"): 3.6775, ("fast", "hold"): -0.0125}


def test_corner_slack_order_does_not_matter():
    lines = (CASES / "corner_slack.rpt").read_text().splitlines()
    assert flow.parse_corner_slack("\n".join(reversed(lines))) == \
        flow.parse_corner_slack("\n".join(lines))


@pytest.mark.parametrize("text", [
    "slow setup 1.2\nslow hold 0.3\nfast setup 3.6\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 3.6\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 3.6\nfast hold nan\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 3.6\nfast hold 0.1\ntypical setup 2.0\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 3.6\nfast hold 1000000000000000019884624838656.0000\n",
    "",
])
def test_corner_slack_garbled_or_short_fails(text):
    with pytest.raises(FlowError):
        flow.parse_corner_slack(text)


def test_power_per_corner_skips_path_reports():
    text = (CASES / "finish.rpt").read_text()
    assert flow.parse_power(text, "slow") == pytest.approx(3.55)
    assert flow.parse_power(text, "typ") == pytest.approx(4.20)
    assert flow.parse_power(text, "fast") == pytest.approx(5.10)


def test_power_missing_or_garbled_fails():
    text = (CASES / "finish.rpt").read_text()
    with pytest.raises(FlowError):
        flow.parse_power(text.replace("finish report_power", "finish report_area"), "slow")
    with pytest.raises(FlowError):
        flow.parse_power(text.replace("2.88e-03   6.64e-04   3.13e-06   3.55e-03", "2.88e-03 6.64e-04 3.13e-06 n/a"),
                         "slow")
    with pytest.raises(FlowError):
        flow.parse_power(text, "nominal")


def test_route_violations_add_drc_and_antenna():
    metrics = json.loads((CASES / "route.json").read_text())
    assert flow.route_violations(metrics, "route.json") == 4
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(FlowError):
        flow.route_violations(metrics, "route.json")
    with pytest.raises(FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": "ERR",
                               "detailedroute__antenna__violating__nets": 0}, "route.json")


def work_tree(folder):
    logs = folder / "logs" / flow.DESIGN
    reports = folder / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    return logs, reports


def test_figures_from_a_run(tmp_path):
    work_tree(tmp_path)
    found = flow.figures(tmp_path)
    assert found["route_violations"] == 4
    assert found["setup_slack_slow_ns"] == 1.2631
    assert found["hold_slack_fast_ns"] == -0.0125
    assert found["area_um2"] == 51728.5
    assert found["cells"] == 3416
    assert found["power_typ_mw"] == pytest.approx(4.20)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_corner_slack.rpt", "6_finish.rpt"])
def test_figures_missing_report_fails(tmp_path, name):
    logs, reports = work_tree(tmp_path)
    (logs / name if name.endswith(".json") else reports / name).unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_figures_garbled_metrics_fails(tmp_path):
    logs, _ = work_tree(tmp_path)
    (logs / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 3416,')
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_plot_titles_the_flow_image_and_needs_it(tmp_path):
    from PIL import Image

    _, reports = work_tree(tmp_path)
    with pytest.raises(FlowError):
        flow.plot(tmp_path, tmp_path / "layout.png", "run")
    Image.new("RGB", (100, 100), "red").save(reports / "final_all.webp.png")
    flow.plot(tmp_path, tmp_path / "layout.png", "run", size=60)
    assert Image.open(tmp_path / "layout.png").size == (60, 82)


def test_flow_without_its_tools_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(FlowError):
        flow.run_flow(tmp_path / "work", tmp_path / "flow.log")
    assert "FLOW_HOME" in (tmp_path / "flow.log").read_text()
