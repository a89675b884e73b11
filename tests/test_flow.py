"""Flow report reader tests."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vcoadc.flow import (ReportError, antenna_violations, corner_slacks, design_area,
                         routing_violations)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAGE = Path("sky130hd") / "vco_adc_logic" / "base"


def case(name):
    return (CASES / name).read_text()


def run_folder(folder, log="flow_route_log.txt", drc="flow_route_drc.rpt",
               slack="flow_corner_slack.rpt", report="flow_report_log.txt"):
    """A flow run folder with the given case files in the flow's places."""
    for path, name in ((folder / "logs" / STAGE / "5_2_route.log", log),
                       (folder / "reports" / STAGE / "5_route_drc.rpt", drc),
                       (folder / "reports" / STAGE / "6_corner_slack.rpt", slack),
                       (folder / "logs" / STAGE / "6_report.log", report)):
        path.parent.mkdir(parents=True, exist_ok=True)
        if name is not None:
            shutil.copy(CASES / name, path)
    return folder


def flow(folder):
    """Run the reader and return its exit code, figures and messages."""
    result = subprocess.run([sys.executable, "-m", "vcoadc.flow", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stderr


# Known answers

def test_run_folder_gives_its_figures(tmp_path):
    code, figures, messages = flow(run_folder(tmp_path))
    assert code == 0, messages
    # 2 routing violations in the last pass and 1 net in the last antenna check
    assert figures == {"violations": 3, "slack_slow_ns": -0.35, "slack_fast_ns": -0.04,
                       "area_um2": 55555}


def test_last_routing_pass_counts():
    assert routing_violations(case("flow_route_log.txt"), case("flow_route_drc.rpt")) == 2


def test_last_antenna_check_counts_nets():
    assert antenna_violations(case("flow_route_log.txt")) == 1


def test_worst_group_and_check_at_each_corner():
    slacks = corner_slacks(case("flow_corner_slack.rpt"))
    # The worst group comes second at slow setup and first at fast hold
    assert slacks[("slow", "max")] == pytest.approx(-0.35)
    assert slacks[("fast", "min")] == pytest.approx(-0.04)
    # Setup is worse than hold at slow, and hold worse than setup at fast
    assert slacks[("slow", "min")] == pytest.approx(0.429)
    assert slacks[("fast", "max")] == pytest.approx(13.7936)


def test_path_delay_group_counts():
    slacks = corner_slacks(case("flow_corner_slack_path_delay.rpt"))
    # The maximum delays on the asynchronous pins form a group named "path delay"
    assert slacks[("slow", "max")] == pytest.approx(-0.849)
    assert slacks[("fast", "max")] == pytest.approx(9.15)
    assert slacks[("fast", "min")] == pytest.approx(-0.04)


def test_design_area_under_its_heading():
    # The cell table above holds 113,114.74 um^2 with the fill cells
    assert design_area(case("flow_report_log.txt")) == 55555


def test_clean_run_gives_zero():
    log = ("[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO DRT-0198] Complete detail routing.\n"
           "[INFO ANT-0002] Found 0 net violations.\n")
    assert routing_violations(log, "") == 0
    assert antenna_violations(log) == 0


# Missing and garbled input

@pytest.mark.parametrize("missing", ["log", "drc", "slack", "report"])
def test_missing_report_fails(tmp_path, missing):
    code, figures, messages = flow(run_folder(tmp_path, **{missing: None}))
    assert code == 1
    assert figures == {}
    assert "no such file" in messages


def test_missing_folder_fails(tmp_path):
    code, figures, messages = flow(tmp_path / "absent")
    assert code == 1
    assert figures == {}


def test_missing_section_fails(tmp_path):
    code, figures, messages = flow(run_folder(tmp_path, slack="flow_corner_slack_short.rpt"))
    assert code == 1
    assert figures == {}
    assert "no section for fast min" in messages


def test_garbled_slack_fails(tmp_path):
    code, figures, messages = flow(run_folder(tmp_path, slack="flow_corner_slack_garbled.rpt"))
    assert code == 1
    assert figures == {}
    assert "13.79O6" in messages


def test_garbled_count_fails():
    with pytest.raises(ReportError, match="2x"):
        routing_violations(case("flow_route_garbled_log.txt"), "")


def test_unfinished_routing_fails():
    with pytest.raises(ReportError, match="did not complete"):
        routing_violations(case("flow_route_unfinished_log.txt"), "")


def test_short_drc_report_fails():
    truncated = "\n".join(case("flow_route_drc.rpt").splitlines()[:3])
    with pytest.raises(ReportError, match="1 entries, the route log counts 2"):
        routing_violations(case("flow_route_log.txt"), truncated)


def test_antenna_check_before_routing_fails():
    log = case("flow_route_log.txt").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    log += "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(ReportError, match="no antenna check"):
        antenna_violations(log)


def test_empty_section_fails():
    text = ("finish report_checks -scenes slow -path_delay max\n"
            "--------------------------------------------------------------------------\n"
            "No paths found.\n")
    with pytest.raises(ReportError, match="unreadable line 'No paths found.'"):
        corner_slacks(text)


def test_usage_without_folder():
    result = subprocess.run([sys.executable, "-m", "vcoadc.flow"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 2
    assert result.stdout == ""


def test_garbled_area_fails(tmp_path):
    code, figures, messages = flow(run_folder(tmp_path, report="flow_report_garbled_log.txt"))
    assert code == 1
    assert figures == {}
    assert "55S55" in messages


def test_report_without_area_heading_fails():
    log = case("flow_report_log.txt").replace("finish report_design_area\n", "")
    with pytest.raises(ReportError, match="0 design area headings"):
        design_area(log)


def test_missing_area_line_fails():
    log = case("flow_report_log.txt").replace("Design area", "Final area")
    with pytest.raises(ReportError, match="no design area line"):
        design_area(log)


def test_area_heading_twice_fails():
    log = case("flow_report_log.txt")
    with pytest.raises(ReportError, match="2 design area headings"):
        design_area(log + log)
