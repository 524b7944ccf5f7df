"""Stock OpenROAD flow on trim_ctrl: slack at both corners and violations, from the flow's own reports."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    return float(metrics[key])


def corner_slack(path):
    slack = {}
    for line in read_text(path).splitlines():
        found = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not found or found[1] not in CORNERS:
            raise ReportError(f"{path}: unparsed line {line!r}")
        key = (found[1], found[2])
        if key in slack:
            raise ReportError(f"{path}: {key} twice")
        slack[key] = float(found[3])
    missing = [key for key in ((c, k) for c in CORNERS for k in CHECKS) if key not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {missing}")
    return slack


def stock_worst_setup(path):
    values = re.findall(r"^worst slack max (-?\d+\.\d+)$", read_text(path), re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{path}: expected one 'worst slack max' line, found {len(values)}")
    return float(values[0])


def route_drc_count(path):
    # The router writes one 'violation type:' line per marker, with its details indented below.
    count = 0
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] in " \t" and count:
            continue
        else:
            raise ReportError(f"{path}: unparsed line {line!r}")
    return count


def placement_count(status_path, detail_path):
    found = re.fullmatch(r"check_placement failed ([01])", read_text(status_path).strip())
    if not found:
        raise ReportError(f"{status_path}: unparsed status")
    if found[1] == "0":
        return 0

    # A failed check leaves a marker database with its violations by category.
    try:
        markers = json.loads(read_text(detail_path))
        categories = markers["DPL"]["category"]
        count = sum(len(category["violations"]) for category in categories.values())
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{detail_path}: {error}") from error
    if count < 1:
        raise ReportError(f"{detail_path}: check failed but lists no violation")
    return count


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    log = work.parent / "flow_run.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=output,
                             stderr=subprocess.STDOUT)
    if run.returncode:
        print(f"flow failed with exit code {run.returncode}, see {log}", file=sys.stderr)
        return 1

    stage = "ihp-sg13g2/trim_ctrl/base"
    reports = work / "reports" / stage
    logs = work / "logs" / stage

    try:
        slack = corner_slack(reports / "6_corner_slack.rpt")

        # cross-checks against the stock metrics and report
        final = read_metrics(logs / "6_report.json")
        for check in CHECKS:
            stock = metric(final, f"finish__timing__{check}__ws", logs / "6_report.json")
            ours = min(slack[(corner, check)] for corner in CORNERS)
            if abs(stock - ours) > 1e-3:
                raise ReportError(f"{check} slack {ours} disagrees with the stock metric {stock}")
        stock = stock_worst_setup(reports / "6_finish.rpt")
        if abs(stock - min(slack[(corner, "setup")] for corner in CORNERS)) > 0.006:
            raise ReportError(f"setup slack disagrees with the stock report's {stock}")

        route = route_drc_count(reports / "5_route_drc.rpt")
        routed = read_metrics(logs / "5_2_route.json")
        if route != metric(routed, "detailedroute__route__drc_errors", logs / "5_2_route.json"):
            raise ReportError("route DRC report and metric disagree")

        placement = placement_count(reports / "6_placement_status.rpt", reports / "6_check_placement.rpt")
        if placement != metric(final, "finish__design__violations", logs / "6_report.json"):
            raise ReportError("final check_placement and its metric disagree")
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        worst = min(slack[(corner, check)] for check in CHECKS)
        print(f"slack_{corner}_ns = {worst:.4f}")
    print(f"route_drc = {route}")
    print(f"placement_violations = {placement}")
    print(f"violations = {route + placement}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
