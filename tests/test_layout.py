import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "vco_core.py"
FAULTS = ROOT / "tests" / "faults"
OMEGA = 2 * math.pi * 6.5e9
BRANCH = {"fixed": 480e-15, "fixed gate": 480e-15,
          "vtune var1": 36 * 6.3e-15, "vtune var2": 20 * 6.3e-15, "vtune var3": 35 * 6.3e-15}
BUDGETED = {"tank p": 1.0, "tank n": 1.0, "tail p": 2.0, "tail n": 2.0,
            **{f"bank{bit} {side}": 5.0 for bit in range(3) for side in ("p", "n")},
            **{f"{name} {side}": 1 / (50 * OMEGA * farad) for name, farad in BRANCH.items() for side in ("p", "n")},
            **{f"{name[6:]} {side}": 1 / (50 * OMEGA * farad) for name, farad in BRANCH.items()
               if name.startswith("vtune") for side in ("p", "n")},
            "rail p": 1 / (200 * OMEGA * 1.2e-12), "rail n": 1 / (200 * OMEGA * 1.2e-12)}
TOTAL = re.compile(r"^(\w+(?: \w+)? [pn])\s+total, (?:budget (\S+)|no budget)\s+(\S+)\s*$")
STAGE = re.compile(r"^(\w+(?: [pn])?)\s{2,}(.+?)\s+(\d+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?\s*$")


def parse_totals(text):
    """Each path's total and budget (None where it has none) from the script's table."""
    totals = {}
    for line in text.splitlines():
        if "total," not in line:
            continue
        match = TOTAL.match(line)
        if not match:
            raise ValueError(f"unparsed total: {line!r}")
        name, budget, ohm = match.groups()
        totals[name] = (float(ohm), None if budget is None else float(budget))
    if not totals:
        raise ValueError("no path totals in the layout script's output")
    return totals


def parse_stages(text):
    stages = {}
    for line in text.splitlines():
        if "total," in line or line.startswith("path"):
            continue
        match = STAGE.match(line)
        if match:
            path, stage, count, ohm = match.group(1, 2, 3, 4)
            stages[(path, stage)] = (int(count), float(ohm))
    if not stages:
        raise ValueError("no stages in the layout script's output")
    return stages


def run_script(script, output, cwd):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    # the kit's PCell library preprocesses its modules under TMPDIR by name, so each run takes its own
    temporary = Path(cwd) / "klayout_tmp"
    temporary.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(temporary),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run([klayout, "-zz", "-rd", f"output={output}", "-r", str(script)], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


def patched_run(tmp_path, patch):
    (tmp_path / "layout").mkdir()
    shutil.copy(SCRIPT, tmp_path / "layout" / "vco_core.py")
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    output = tmp_path / "vco_core.gds"
    output.write_text("an earlier drawing")
    return run_script(tmp_path / "layout" / "vco_core.py", output, tmp_path), output


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    output = folder / "vco_core.gds"
    result = run_script(SCRIPT, output, folder)
    return result, output


def test_every_budgeted_path_is_within_its_budget(product):
    result, output = product
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 0
    totals = parse_totals(result.stdout)
    assert {name for name, (_, budget) in totals.items() if budget is not None} == set(BUDGETED)
    for name, limit in BUDGETED.items():
        ohm, budget = totals[name]
        assert budget == pytest.approx(limit, abs=0.005)
        assert 0 < ohm <= budget, name


def test_stages_add_up_and_use_the_kit_figures(product):
    result, _ = product
    stages = parse_stages(result.stdout)
    totals = parse_totals(result.stdout)

    # 12 drain strips of five Via1 each at 9 ohm, and 72 contacts at 17 ohm
    assert stages[("tank p", "Via1, drain strips")] == (12, pytest.approx(9.0 / 60, abs=1e-4))
    assert stages[("tank p", "contacts to Activ, not counted")] == (72, pytest.approx(17.0 / 72, abs=1e-4))
    # half of the 8 um pad on 14.82 um of TopMetal2 at 0.011 ohm
    assert stages[("tank p", "TopMetal2, pad")][1] == pytest.approx(0.011 * 4.0 / 14.82, abs=1e-4)

    for name in ("tank p", "bank1 n"):
        counted = sum(ohm for (path, stage), (_, ohm) in stages.items() if path == name and "not counted" not in stage)
        assert counted == pytest.approx(totals[name][0], abs=1e-3)
    tail = sum(ohm for (path, stage), (_, ohm) in stages.items()
               if path in ("tail", "tail n") and "not counted" not in stage)
    assert tail == pytest.approx(totals["tail n"][0], abs=1e-3)


@pytest.mark.parametrize("patch, over, budget, untouched", [
    ("layout_narrow_strap.patch", "tail n", "2.00", "tank p"),
    ("layout_single_via.patch", "tank p", "1.00", "tail n"),
])
def test_a_test_bug_stops_the_script(tmp_path, patch, over, budget, untouched):
    result, output = patched_run(tmp_path, patch)
    assert result.returncode != 0
    assert f"{over} at" in result.stderr and f"over its {budget} ohm budget" in result.stderr
    assert f"{over.split()[0]} halves apart" in result.stderr
    assert f"{untouched} at" not in result.stderr
    assert not output.exists()


def test_garbled_or_missing_table_fails():
    with pytest.raises(ValueError):
        parse_totals("")
    with pytest.raises(ValueError):
        parse_totals("tank p     total, budget 1.0\n")
    with pytest.raises(ValueError):
        parse_stages("block 87.2 x 232.7 um\n")
