#!/usr/bin/env python3
# ==============================================================================================
# run.py: the sinc2 decimator through the kit's stock OpenROAD flow
# ==============================================================================================
"""flow bench: python3 flow/run.py from the project's root; work folder $SIGNOFF_DIR, else
build/flow."""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNERS = ("slow", "fast")          # as CORNERS in flow/config.mk
FLOW_PATH = "ihp-sg13g2/sinc2/base"  # PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT


class FlowError(Exception):
    """A step failed or a figure could not be read."""


def route_violations(log_text):
    """The detailed router's count after its last iteration: the last 'Number of violations = N'
    of the route log (each iteration prints one; the final count comes last)."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line (detailed routing did not run?)")
    if "Complete detail routing" not in log_text:
        raise FlowError("route log: detailed routing did not complete")
    return int(counts[-1])


SECTION = re.compile(r"^== (\S+) (setup|hold)\s*$")
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")


def corner_slacks(text):
    """{(corner, 'setup'|'hold'): worst slack in ns} from flow/corner_slack.tcl's report: each
    section '== CORNER CHECK' holds OpenSTA's table (Group / Slack), one row a path group; the
    section's worst is its smallest row.  A section without rows or with a line that does not
    parse is an error."""
    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        head = SECTION.match(line)
        if head:
            current = (head.group(1), head.group(2))
            if current in sections:
                raise FlowError(f"corner slack report: section {current} twice")
            sections[current] = []
        elif not line.strip() or line.startswith("Group") or set(line.strip()) == {"-"}:
            continue
        elif current is None:
            raise FlowError(f"corner slack report, line {number}: {line!r} before any section")
        else:
            row = ROW.match(line)
            if not row:
                raise FlowError(f"corner slack report, line {number}: {line!r} does not parse")
            sections[current].append(float(row.group(2)))
    for key, rows in sections.items():
        if not rows:
            raise FlowError(f"corner slack report: section {key} has no path group")
    return {key: min(rows) for key, rows in sections.items()}


def worst_slack(slacks, check):
    """The worst slack of check ('setup' or 'hold') over CORNERS; every corner must be there."""
    missing = [c for c in CORNERS if (c, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report: no {check} section for {', '.join(missing)}")
    return min(slacks[(c, check)] for c in CORNERS)


def check_against_metric(worst, metrics, check):
    """The stock report's worst slack over all corners (finish__timing__<check>__ws) must not be
    below the per-corner report's worst: if it is, that report missed a path or is stale."""
    key = f"finish__timing__{check}__ws"
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"final metrics: {key} = {value!r}, not a number")
    if value < worst - 0.001:
        raise FlowError(f"{key} = {value} is below the corners' worst {check} slack {worst}")


def read_figures(work):
    """route_violations, setup_slack_ns and hold_slack_ns from the flow's logs and reports."""
    logs = os.path.join(work, "logs", FLOW_PATH)
    route_log = os.path.join(logs, "5_2_route.log")
    metrics_file = os.path.join(logs, "6_report.json")
    slack_report = os.path.join(work, "reports", FLOW_PATH, "6_corner_slack.rpt")
    for path in (route_log, metrics_file, slack_report):
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")
    with open(route_log, encoding="utf-8", errors="replace") as f:
        violations = route_violations(f.read())
    with open(slack_report, encoding="utf-8", errors="replace") as f:
        slacks = corner_slacks(f.read())
    with open(metrics_file, encoding="utf-8") as f:
        try:
            metrics = json.load(f)
        except json.JSONDecodeError as e:
            raise FlowError(f"{metrics_file}: {e}") from e
    figures = {"route_violations": violations}
    # setup with recovery, hold with removal (the asynchronous path group)
    for check in ("setup", "hold"):
        worst = worst_slack(slacks, check)
        check_against_metric(worst, metrics, check)
        figures[f"{check}_slack_ns"] = worst
    return figures


def run_flow(work):
    """The stock flow from synthesis to the final report (and GDS), afresh, on one thread.
    Returns (thread_s, wall_s)."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    # a fresh run: make would skip the steps whose results are newer than their inputs
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, sub), ignore_errors=True)
    # the tools' own dot-files and the GUI's run-time folder (the final report's images) stay
    # in the run folder
    home = os.path.join(work, "home")
    runtime = os.path.join(home, "runtime")
    os.makedirs(runtime, mode=0o700, exist_ok=True)
    env = dict(os.environ, HOME=home, XDG_RUNTIME_DIR=runtime, NUM_CORES="1")
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    log_path = os.path.join(work, "flow.log")
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(cmd) + "\n")
        log.flush()
        # in the work folder: anything the flow writes beside its four folders lands there too
        child = subprocess.Popen(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    if child.returncode != 0:
        with open(log_path, errors="replace") as f:
            tail = f.readlines()[-25:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"the flow failed (make exit {child.returncode}); see {log_path}")
    return usage.ru_utime + usage.ru_stime, wall


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    try:
        thread_s, wall_s = run_flow(work)
        figures = read_figures(work)
        gds = os.path.join(work, "results", FLOW_PATH, "6_final.gds")
        if not os.path.isfile(gds):
            raise FlowError(f"missing {gds}")
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"thread_s = {thread_s:.1f}")
    print(f"wall_s = {wall_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
