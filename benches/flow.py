"""The flow bench: nesko_ctrl through the stock OpenROAD flow on ihp-sg13g2, judged from the flow's own
reports."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from benches import nglib

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "nesko_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
POWER_CORNER = "typ"
FLOW_CORES = 2  # two of the ngspice slots, so that the flow and the benches never ask for more than the cores


class FlowError(Exception):
    pass


# FLOW RUN
def run_flow(work, log):
    """Runs the flow script into work; a missing script or a failed stage raises."""
    if not SCRIPT.is_file():
        raise FlowError(f"no flow script {SCRIPT}")
    env = dict(os.environ, NESKO_FLOW_WORK=str(work), NUM_CORES=str(FLOW_CORES))
    with nglib.slots(FLOW_CORES, nglib.PRIORITIES["flow"]), open(log, "w") as output:
        done = subprocess.run(["sh", str(SCRIPT)], stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"flow script exited {done.returncode}; see {log}")


# REPORTS
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} does not parse: {error}") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: metric {key} is {value!r}, not a number")
    return value


def parse_corner_slack(text):
    """{(corner, check): slack in ns} from the corner report, one line 'CORNER CHECK SLACK' for each of the
    four. A line out of that form, a repeat, a missing pair or an unconstrained (infinite) slack raises."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s+(\w+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*", line)
        if not found or found[1] not in CORNERS or found[2] not in CHECKS:
            raise FlowError(f"corner slack report: unparsed line {line!r}")
        key = (found[1], found[2])
        if key in slacks:
            raise FlowError(f"corner slack report: {found[1]} {found[2]} given twice")
        slack = float(found[3])
        if abs(slack) > 1e6:
            raise FlowError(f"corner slack report: {found[1]} {found[2]} has no constrained path")
        slacks[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report: no {', '.join(missing)}")
    return slacks


def parse_power(text, corner):
    """Total power in mW at the corner from the final report's report_power section, whose tables each
    follow a 'Corner: NAME' line."""
    section = re.search(r"^\S.* report_power\n-+\n(.*?)(?=^=+$|\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError("final report: no report_power section")
    tables = [table for table in re.split(r"^Corner:\s*", section[1], flags=re.MULTILINE)[1:]
              if table.split(None, 1)[:1] == [corner]]
    if len(tables) != 1:
        raise FlowError(f"final report: {len(tables)} power tables at {corner}, one expected")
    found = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", tables[0], re.MULTILINE)
    if not found:
        raise FlowError(f"final report: no Total line in the power table at {corner}")
    try:
        watts = float(found[1])
    except ValueError:
        raise FlowError(f"final report: power total {found[1]!r} at {corner}") from None
    if not watts > 0:
        raise FlowError(f"final report: power total {watts} W at {corner}")
    return watts * 1e3


def route_violations(metrics, source):
    """Detailed routing's DRC count plus the nets that still break the antenna rule."""
    return int(metric(metrics, "detailedroute__route__drc_errors", source)) + \
        int(metric(metrics, "detailedroute__antenna__violating__nets", source))


def figures(work):
    """The bench's figures from a finished run in work."""
    logs = Path(work) / "logs" / DESIGN
    reports = Path(work) / "reports" / DESIGN
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")
    slacks = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    found = {"route_violations": route_violations(route, "5_2_route.json")}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    found["area_um2"] = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    found["cells"] = int(metric(final, "finish__design__instance__count__stdcell", "6_report.json"))
    found[f"power_{POWER_CORNER}_mw"] = parse_power(read_text(reports / "6_finish.rpt"), POWER_CORNER)
    return found


# LAYOUT PLOT
def plot(work, path, title, size=520):
    """A small PNG of the flow's own image of the routed block, titled with its run."""
    from PIL import Image, ImageDraw

    source = Path(work) / "reports" / DESIGN / "final_all.webp.png"
    if not source.is_file():
        raise FlowError(f"missing image {source}")
    image = Image.open(source).convert("RGB").resize((size, size), Image.LANCZOS)
    canvas = Image.new("RGB", (size, size + 22), "white")
    canvas.paste(image, (0, 22))
    ImageDraw.Draw(canvas).text((6, 5), title, fill="black")
    canvas.quantize(colors=32).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--reuse", action="store_true", help="read the reports of the run already in --work")
    parser.add_argument("--plot", help="write a PNG of the routed block here")
    parser.add_argument("--title", default="nesko_ctrl routed, stock OpenROAD flow on ihp-sg13g2")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    work = Path(arguments.work).resolve()

    if not arguments.reuse:
        work.parent.mkdir(parents=True, exist_ok=True)
        run_flow(work, work.parent / f"{work.name}.log")
    found = figures(work)
    if arguments.plot:
        plot(work, arguments.plot, arguments.title)

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow bench could not run: {error}", file=sys.stderr)
        sys.exit(2)
