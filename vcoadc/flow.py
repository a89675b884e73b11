"""OpenROAD flow report reader."""

import math
import re
import sys
from pathlib import Path

from vcoadc.console import progress, report

STAGE = Path("sky130hd") / "vco_adc_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("max", "min")

ROUTE_PASS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (.*) net violations\.$", re.M)
SECTION = re.compile(r"^finish report_checks -scenes (\S+) -path_delay (\S+)$")
AREA_SECTION = "finish report_design_area"
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 \d+% utilization\.$")
GROUP = re.compile(r"^[A-Za-z_]\w*(?: [A-Za-z_]\w*)*\s+(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


class ReportError(ValueError):
    """A flow report or log that is missing, incomplete or garbled."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def count(text, what):
    """A non-negative whole number as the flow printed it."""
    text = text.strip().rstrip(".")
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: '{text}' is not a count")
    return int(text)


def slack(text, what):
    """A finite slack in ns as the flow printed it."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a finite slack")
    return value


def routing_violations(log, drc_report):
    """Violations left after the last pass of the detailed router.

    The log's count of the last pass must match the entries of the DRC
    report, because an empty report alone cannot show that routing finished.
    """
    passes = list(ROUTE_PASS.finditer(log))
    done = list(ROUTE_DONE.finditer(log))
    if not passes:
        raise ReportError("route log: no violation count from the detailed router")
    if not done or done[-1].start() < passes[-1].start():
        raise ReportError("route log: detailed routing did not complete")
    violations = count(passes[-1].group(1), "route log")
    entries = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if entries != violations:
        raise ReportError(f"DRC report: {entries} entries, the route log counts {violations}")
    return violations


def antenna_violations(log):
    """Nets that break the antenna rule in the check after the last routing pass."""
    checks = list(ANTENNA_NETS.finditer(log))
    done = list(ROUTE_DONE.finditer(log))
    if not checks or not done or checks[-1].start() < done[-1].start():
        raise ReportError("route log: no antenna check after detailed routing")
    return count(checks[-1].group(1), "antenna check")


def corner_slacks(text):
    """Worst slack of every corner and check in the corner slack report.

    Returns a dict from (corner, check) to the least slack over its path
    groups, where check is max (setup) or min (hold).
    """
    lines = text.splitlines()
    slacks = {}
    for number, line in enumerate(lines):
        match = SECTION.match(line.strip())
        if not match:
            continue
        key = match.groups()
        if key in slacks:
            raise ReportError(f"corner slack report: {key[0]} {key[1]} appears twice")

        # Read the group table up to the next blank line or section
        groups = []
        for row in lines[number + 1:]:
            row = row.strip()
            if row.startswith("=") or (not row and groups):
                break
            if not row or row.startswith("-") or row.split() == ["Group", "Slack"]:
                continue
            # Group names may hold single spaces, such as "path delay"
            group = GROUP.match(row)
            if not group:
                raise ReportError(f"corner slack report, {key[0]} {key[1]}: unreadable line '{row}'")
            groups.append(slack(group.group(1), f"corner slack report, {key[0]} {key[1]}"))
        if not groups:
            raise ReportError(f"corner slack report: {key[0]} {key[1]} has no path groups")
        slacks[key] = min(groups)

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ReportError(f"corner slack report: no section for {corner} {check}")
    return slacks


def design_area(log):
    """Routed logic's area in um^2 from the log of the flow's final report.

    The figure is the line under the report's own design area heading, such
    as "Design area 55555 um^2 49% utilization.". It counts every placed cell
    but the fill cells.
    """
    lines = [line.strip() for line in log.splitlines()]
    headings = [number for number, line in enumerate(lines) if line == AREA_SECTION]
    if len(headings) != 1:
        raise ReportError(f"final report log: {len(headings)} design area headings, one needed")
    rows = [line for line in lines[headings[0] + 1:] if line and not line.startswith("-")]
    match = DESIGN_AREA.match(rows[0]) if rows else None
    if not match:
        raise ReportError("final report log: no design area line under its heading")
    try:
        area = float(match.group(1))
    except ValueError:
        raise ReportError(f"final report log: '{match.group(1)}' is not an area") from None
    if not math.isfinite(area) or area <= 0:
        raise ReportError(f"final report log: '{match.group(1)}' is not a positive area")
    return area


def figures(folder):
    """The flow's figures from its run folder, as a dict by name."""
    folder = Path(folder)
    log = read_text(folder / "logs" / STAGE / "5_2_route.log")
    drc_report = read_text(folder / "reports" / STAGE / "5_route_drc.rpt")
    slacks = corner_slacks(read_text(folder / "reports" / STAGE / "6_corner_slack.rpt"))
    area = design_area(read_text(folder / "logs" / STAGE / "6_report.log"))

    # Add routing and antenna violations
    routing = routing_violations(log, drc_report)
    antennas = antenna_violations(log)
    progress(f"routing violations {routing}, antenna violations {antennas}")
    result = {"violations": routing + antennas}

    # Take the worse of setup and hold at each corner
    for corner in CORNERS:
        setup, hold = slacks[(corner, "max")], slacks[(corner, "min")]
        progress(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        result[f"slack_{corner}_ns"] = min(setup, hold)

    progress(f"design area {area:.0f} um^2")
    result["area_um2"] = area
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        progress("usage: python3 -m vcoadc.flow FOLDER")
        return 2
    try:
        result = figures(argv[0])
    except ReportError as error:
        progress(f"flow: {error}")
        return 1
    for name, value in result.items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
