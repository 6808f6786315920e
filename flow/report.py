# ==============================================================================
# report.py   figures of the flow from its route and timing reports
# ==============================================================================

import pathlib
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_MARKER = re.compile(r"^\s*violation type:", re.M)
SECTION = re.compile(r"^corner (\w+) (\w+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- routing
def route_violations(log_text, drc_text):
    """Violations left by the last detailed route, checked against its marker file."""
    if ROUTE_DONE not in log_text:
        raise ReportError("the route log holds no completed detailed route")
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the route log holds no violation count")
    final = int(counts[-1])
    markers = len(DRC_MARKER.findall(drc_text))
    if drc_text.strip() and not markers:
        raise ReportError("the DRC report holds text but no violation")
    if markers != final:
        raise ReportError(f"the route log counts {final} violations, the DRC report {markers}")
    return final


# ---------------------------------------------------------------- timing
def slack_sections(text):
    """Worst slack over every path group, for each corner and check."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("-"):
            continue
        header = SECTION.match(line)
        if header:
            current = header.groups()
            if current in sections:
                raise ReportError(f"corner {current[0]} {current[1]} is reported twice")
            sections[current] = []
            continue
        if current is None or line.split() == ["Group", "Slack"]:
            continue
        if line.startswith(("cells ", "area_um2 ")):
            current = None
            continue
        row = GROUP_ROW.match(line)
        if not row or not NUMBER.match(row.group(2)):
            raise ReportError(f"unreadable slack line '{line}'")
        sections[current].append(float(row.group(2)))
    return sections


def worst_slacks(text):
    sections = slack_sections(text)
    worst = {}
    for corner in CORNERS:
        values = []
        for check in CHECKS:
            groups = sections.get((corner, check))
            if not groups:
                raise ReportError(f"no {check} slack at the {corner} corner")
            values.append(min(groups))
        worst[corner] = min(values)
    return worst


def design_size(text):
    found = dict(re.findall(r"^(cells|area_um2) (\S+)$", text, re.M))
    try:
        return int(found["cells"]), float(found["area_um2"])
    except (KeyError, ValueError):
        raise ReportError("the timing report gives no cell count or area") from None


# ---------------------------------------------------------------- figures
def figures(logs, reports, timing_report):
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    worst = worst_slacks(read(timing_report))
    return {
        "route_violations": violations,
        "slack_slow_ns": worst["slow"],
        "slack_fast_ns": worst["fast"],
    }
