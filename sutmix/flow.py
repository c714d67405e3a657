"""Figures of the OpenROAD flow for the trim logic, from the flow's own final reports."""

import json
import re
import sys
from pathlib import Path

WORK = Path("build/flow")
RUN = Path("ihp-sg13g2/sutmix_trim/base")
SECTION = re.compile(r"^=+\n\w+ (.+)\n-+\n", re.M)
PATH = re.compile(r"^Corner: (\w+)\n.*?^ *(-?\d+\.\d+) +slack \((?:MET|VIOLATED)\)$", re.M | re.S)


class FlowError(ValueError):
    pass


def sections(text):
    parts = SECTION.split(text)
    return dict(zip(parts[1::2], parts[2::2]))


def worst_slack(report, title, corner):
    """Least slack of the paths under one heading, which must lie at the given corner.

    report_checks prints the worst path of each path group over both corners, so
    the least of them is that corner's worst only if the report says it lies there.
    """
    body = sections(report).get(title)
    if body is None:
        raise FlowError(f"6_finish.rpt: no section '{title}'")
    paths = PATH.findall(body)
    if not paths or not len(paths) == body.count("Startpoint: ") == body.count(" slack ("):
        raise FlowError(f"6_finish.rpt: cannot read the paths under '{title}'")
    found, slack = min(paths, key=lambda path: (float(path[1]), path[0] != corner))
    if found != corner:
        raise FlowError(f"6_finish.rpt: the worst path under '{title}' lies at corner {found}, not {corner}")
    return float(slack)


def route_violations(metrics):
    count = metrics.get("detailedroute__route__drc_errors")
    if type(count) is not int or count < 0:
        raise FlowError(f"5_2_route.json: detailedroute__route__drc_errors is {count!r}")
    return count


def read(work):
    report = (work / "reports" / RUN / "6_finish.rpt").read_text()
    metrics = json.loads((work / "logs" / RUN / "5_2_route.json").read_text())
    return {
        "setup_slack_ns": worst_slack(report, "report_checks -path_delay max", "slow"),
        "hold_slack_ns": worst_slack(report, "report_checks -path_delay min", "fast"),
        "route_violations": route_violations(metrics),
    }


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: python3 -m sutmix.flow [WORK_HOME]")
    work = Path(arguments[0]) if arguments else WORK
    try:
        found = read(work)
    except (OSError, ValueError) as error:
        sys.exit(f"sutmix.flow: {error}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.2f}")
    print(f"route_violations = {found['route_violations']}")


if __name__ == "__main__":
    main(sys.argv[1:])
