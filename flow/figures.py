# Slack and route figures of the hardened logic

import json
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/calibration/base"
CORNERS = ("slow", "fast")
TOLERANCE_NS = 0.002

CORNER = re.compile(r"^corner\s+(\S+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold)\s+group\s+(\S+)$")
ENDPOINT = re.compile(r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)\s+"
                      r"(?P<slack>-?\d+\.\d+)\s+\((?P<state>MET|VIOLATED)\)$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
VIOLATION = re.compile(r"(?m)^\s*violation type:")


def corner_slacks(text):
    """Worst setup and hold slack (ns) of each corner in a report of corner_slack.tcl.

    Every line must be a corner, a path group, a table header or an endpoint,
    and every endpoint's slack must agree with its required and actual times.
    """
    found, corner, check = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or HEADER.match(line):
            continue
        if match := CORNER.match(line):
            corner, check = match[1], None
            if corner in found:
                raise ValueError(f"line {number}: corner {corner} appears twice")
            found[corner] = {}
            continue
        if match := GROUP.match(line):
            if corner is None:
                raise ValueError(f"line {number}: path group before any corner")
            check = "setup" if match[1] == "max_delay/setup" else "hold"
            continue
        match = ENDPOINT.match(line)
        if not match or check is None:
            raise ValueError(f"line {number}: not a slack report line: {line!r}")
        required, actual, slack = (float(match[name]) for name in ("required", "actual", "slack"))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > TOLERANCE_NS:
            raise ValueError(f"line {number}: slack {slack} does not match required {required} and actual {actual}")
        if (slack < 0) != (match["state"] == "VIOLATED"):
            raise ValueError(f"line {number}: slack {slack} marked {match['state']}")
        worst = found[corner].get(check)
        found[corner][check] = slack if worst is None else min(worst, slack)

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in found.get(corner, {}):
                raise ValueError(f"no {check} path at corner {corner}")
    return found


def route_violations(metrics, drc_text):
    """Detailed-route violations from the route step's metrics, counted again in its DRC report."""
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise ValueError("the route metrics hold no detailedroute__route__drc_errors count")
    listed = len(VIOLATION.findall(drc_text))
    if listed != count:
        raise ValueError(f"the route metrics count {count} violations and the DRC report lists {listed}")
    return count


def read(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def figures(work):
    """Every printed figure, from the flow's reports under the work folder."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))

    # Check against the flow's own worst slack over both corners
    final = json.loads(read(logs / "6_report.json"))
    for check in ("setup", "hold"):
        flow_worst = final.get(f"finish__timing__{check}__ws")
        if not isinstance(flow_worst, (int, float)):
            raise ValueError(f"the final metrics hold no worst {check} slack")
        worst = min(slacks[corner][check] for corner in CORNERS)
        if abs(worst - flow_worst) > TOLERANCE_NS:
            raise ValueError(f"worst {check} slack {worst} ns differs from the flow's {flow_worst} ns")

    route = route_violations(json.loads(read(logs / "5_2_route.json")), read(reports / "5_route_drc.rpt"))
    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        values[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    values["route_violations"] = route
    return values


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(Path(arguments[0]))
    except (ValueError, json.JSONDecodeError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
