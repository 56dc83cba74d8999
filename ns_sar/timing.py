# -----------------------------------------------------------------------------
# timing.py                Slack and routing figures of the flow's reports
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
UNCHECKED = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)

# OpenSTA prints an unconstrained slack as INF or as 1e30
UNBOUNDED = 1e29

DRC_METRIC = "detailedroute__route__drc_errors"
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:.*$"),
    re.compile(r"^\s+bbox = \(.*\) on Layer \S+\s*$"),
)


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


#---- Static timing ------------------------------------------------------------
def corner_slacks(text):
    """Worst setup and hold slack (ns) of one corner's timing log."""
    if "No paths found" in text:
        raise ReportError("a report found no paths")
    unchecked = UNCHECKED.findall(text)
    if unchecked:
        raise ReportError("timing is incomplete: " + "; ".join(unchecked))

    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"worst {kind} slack is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNBOUNDED:
            raise ReportError(f"worst {kind} slack is {value}, so no path is constrained")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst {kind} slack in the timing log")
    return {"setup": found["max"], "hold": found["min"]}


def log_count(text, name):
    """A count that the timing script prints as "NAME N"."""
    counts = re.findall(rf"^{re.escape(name)} (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ReportError(f"the timing log gives no single count of {name}")
    return int(counts[0])


def worst(corners):
    """The least setup and hold slack over corners, each {"setup": s, "hold": h}."""
    if not corners:
        raise ReportError("no corner was timed")
    return {kind: min(corner[kind] for corner in corners.values())
            for kind in ("setup", "hold")}


#---- Detailed routing ---------------------------------------------------------
def route_violations(report, metrics):
    """Violations in the router's DRC report, which must agree with its metrics."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise ReportError(f"unexpected line in the DRC report: {line.strip()}")
        if line.startswith("violation type:"):
            count += 1

    recorded = metrics.get(DRC_METRIC)
    if not isinstance(recorded, int) or isinstance(recorded, bool):
        raise ReportError(f"the route metrics hold no integer {DRC_METRIC}")
    if recorded != count:
        raise ReportError(f"the DRC report lists {count} violations and the metrics {recorded}")
    return count


def read_route_violations(report_path, metrics_path):
    report = read_text(report_path)
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics {metrics_path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"unreadable metrics {metrics_path}")
    return route_violations(report, metrics)
