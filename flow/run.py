import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
STAGE = Path("sky130hd") / "cal_ctrl" / "base"

# Reports print slack to two decimals, the metrics to six digits.
REPORT_ROUNDING = 0.0051


class FlowError(RuntimeError):
    pass


def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"{path}: no metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    return float(value)


def report_paths(path, heading):
    """Corner and slack of each path printed under one heading of a report."""
    if not path.is_file():
        raise FlowError(f"{path}: no report")
    lines = path.read_text().splitlines()
    try:
        start = lines.index(heading) + 1
    except ValueError:
        raise FlowError(f"{path}: no section {heading!r}") from None
    paths, corner = [], None
    for line in lines[start:]:
        if line.startswith("====="):
            break
        found = re.fullmatch(r"Corner: (\S+)", line.strip())
        if found:
            corner = found.group(1)
            continue
        found = re.fullmatch(r"(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", line.strip())
        if found:
            if corner is None:
                raise FlowError(f"{path}: a path under {heading!r} names no corner")
            paths.append((corner, float(found.group(1))))
            corner = None
    if not paths:
        raise FlowError(f"{path}: no path under {heading!r}")
    return paths


def corner_slack(metrics, key, report, heading, corner):
    """The flow's worst slack over both corners, once a path at the given corner is shown to set it."""
    worst = read_metric(metrics, key)
    corners = {name for name, slack in report_paths(report, heading) if abs(slack - worst) <= REPORT_ROUNDING}
    if not corners:
        raise FlowError(f"{report}: no path under {heading!r} has the worst slack {worst}")
    if corner not in corners:
        raise FlowError(f"{report}: the worst slack {worst} is set at {', '.join(sorted(corners))}, not at {corner}")
    return worst


def read_figures(work):
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    final, finish = logs / "6_report.json", reports / "6_finish.rpt"
    setup = corner_slack(final, "finish__timing__setup__ws", finish, "finish report_checks -path_delay max", "slow")
    hold = corner_slack(final, "finish__timing__hold__ws", finish, "finish report_checks -path_delay min", "fast")
    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"detailed routing gave {violations} violations")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": int(violations)}


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    # yosys-abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}; see {log}")
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on cal_ctrl, with its slack and routing figures")
    parser.add_argument("work", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--read", action="store_true", help="read the figures of a finished run only")
    args = parser.parse_args(argv)

    folder = args.work or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(folder).resolve()
    try:
        if not args.read:
            seconds = run_flow(work)
            print(f"flow: finished in {seconds:.0f} s", file=sys.stderr)
        figures = read_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
