import argparse
import json
import math
import sys
from pathlib import Path

from .table import MeasureError, emit, figure

RUN_PATH = Path("ihp-sg13g2", "sequencer", "base")
SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def corner_slack(path, corners):
    """Worst slack of each corner and delay (max for setup, min for hold) in the report that flow/corner_slack.tcl writes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    sections = {}
    section = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("max", "min"):
                raise MeasureError(f"{path}:{number}: '{line.strip()}' is no section header")
            section = (words[1], words[2])
            if section in sections:
                raise MeasureError(f"{path}:{number}: a second section for {section[0]} {section[1]}")
            sections[section] = []
            continue
        if section is None or len(words) != 2:
            raise MeasureError(f"{path}:{number}: unexpected line '{line.strip()}'")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: '{line.strip()}' holds no finite slack")
        sections[section].append(value)

    worst = {}
    for corner in corners:
        for delay in ("max", "min"):
            values = sections.get((corner, delay))
            if not values:
                raise MeasureError(f"{path}: no {delay} slack at the {corner} corner")
            worst[corner, delay] = min(values)
    return worst


def route_violations(path):
    """Detailed routing's DRC errors and nets that break the antenna rule, from the route step's metrics."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: no JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: the metrics are not a table")

    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if value is None:
            raise MeasureError(f"{path}: no {key}")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasureError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow_report")
    parser.add_argument("work", help="work folder given to flow/run.sh")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    def figures():
        work = Path(args.work)
        worst = corner_slack(work / "reports" / RUN_PATH / SLACK_REPORT, args.corners)
        violations = route_violations(work / "logs" / RUN_PATH / ROUTE_METRICS)
        return [
            figure("route_violations", violations),
            figure("setup_slack_ns", min(worst[corner, "max"] for corner in args.corners)),
            figure("hold_slack_ns", min(worst[corner, "min"] for corner in args.corners)),
        ]

    return emit(figures)


if __name__ == "__main__":
    sys.exit(main())
