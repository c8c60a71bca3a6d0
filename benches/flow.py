import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "verta_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUM_CORES = 2
SEED = 42
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA gives a huge slack where no path is timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def corner_slacks(text):
    slacks = {check: {} for check in CHECKS}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, check, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FlowError(f"no path timed: {line!r}")
        if corner in slacks[check]:
            raise FlowError(f"{corner} {check} slack given twice")
        slacks[check][corner] = slack
    for check, values in slacks.items():
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
    return {check: min(values.values()) for check, values in slacks.items()}


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no count under {ROUTE_METRIC}: {value!r}")
    return value


def read_figures(work):
    where = f"{PLATFORM}/{DESIGN}/base"
    slack_report = work / "reports" / where / "6_corner_slack.rpt"
    route_metrics = work / "logs" / where / "5_2_route.json"
    for path in (slack_report, route_metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    slacks = corner_slacks(slack_report.read_text())
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": route_violations(route_metrics.read_text()),
    }


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # fresh work folder, so that no earlier report is read
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"OR_SEED={SEED}", "finish"]
    log = folder / "flow.log"
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"make exited with {result.returncode}, log in {log}:\n" + "\n".join(tail))
    figures = read_figures(work)
    figures["flow_seconds"] = round(time.monotonic() - start)
    return figures


def main(argv):
    place = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not place:
        print("flow: give a work folder or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(place).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_flow(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
