import json
import os
import subprocess
import sys
import time
from pathlib import Path

from bitstream import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "decim" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the corner report is written to four decimals, the flow's metrics to six figures
AGREEMENT_NS = 1e-3


def read_json(path):
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None


def metric(values, name, path):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{path}: no number for {name}")
    return value


def route_violations(route_metrics, drc_report):
    """Violations that the detailed router left, from its metrics and its DRC report, which must agree."""
    count = metric(read_json(route_metrics), "detailedroute__route__drc_errors", route_metrics)
    if count != int(count) or count < 0:
        raise MeasurementError(f"{route_metrics}: {count} is not a count")
    try:
        text = Path(drc_report).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {drc_report}: {error}") from None
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type"))
    if listed != count:
        raise MeasurementError(f"{drc_report} lists {listed} violations, the router's metrics {int(count)}")
    return int(count)


def corner_slack(path):
    """Slack in ns for each (corner, check), from the report that the flow's final step writes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise MeasurementError(f"{path}:{number}: expected corner, check and slack, got {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
        if value != value or abs(value) > 1e6:
            raise MeasurementError(f"{path}:{number}: no slack: {line!r}")
        if (words[0], words[1]) in slack:
            raise MeasurementError(f"{path}:{number}: {words[0]} {words[1]} repeats")
        slack[words[0], words[1]] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, flow_metrics):
    """Worst setup and hold slack over the corners, checked against the flow's own worst."""
    values = read_json(flow_metrics)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slack[corner, check] for corner in CORNERS)
        flow = metric(values, f"finish__timing__{check}__ws", flow_metrics)
        if abs(flow - worst[check]) > AGREEMENT_NS:
            raise MeasurementError(f"worst {check} slack {worst[check]} ns over the corners, {flow} ns in {flow_metrics}")
    return worst


def main():
    try:
        out = Path(os.environ["SIGNOFF_DIR"]).resolve()
        flow_home = os.environ["FLOW_HOME"]
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None
    work = out / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # one core, so the flow's CPU time is its run time next to the other benches
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    start = time.monotonic()
    with open(out / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise MeasurementError(f"the flow failed (exit {done.returncode}), see {out / 'flow.log'}")

    logs = work / "logs" / "ihp-sg13g2" / "decim" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "decim" / "base"
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    slack = corner_slack(reports / "6_corner_slack.rpt")
    worst = worst_slack(slack, logs / "6_report.json")

    print(f"flow_minutes = {minutes:.1f}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[corner, check]:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"decim_flow: {error}", file=sys.stderr)
        sys.exit(1)
