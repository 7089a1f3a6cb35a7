#!/usr/bin/env python3
"""Layout bench: the control logic through the stock ORFS flow on asap7, with route violations and slack at each corner."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kobring.ngspice import cpu_minutes  # noqa: E402

DESIGN = Path("asap7") / "kobring_ctrl" / "base"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 70
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    return path.read_text(errors="replace")


def route_violations(log):
    """Violation count after the detailed router's last iteration, from its log."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log, re.M))
    if not counts:
        raise BenchError("detailed route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log[counts[-1].end():]:
        raise BenchError("detailed route log ends before routing completed")
    count = re.fullmatch(r"(\d+)\.", counts[-1][1].strip())
    if not count:
        raise BenchError(f"unreadable violation count '{counts[-1][1]}'")
    return int(count[1])


def corner_slack(report):
    """Worst setup and hold slack in ps at each corner, from the report that flow/corner_slack.tcl writes."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    unit = re.fullmatch(r"time unit (\S+)", lines[0]) if lines else None
    if not unit:
        raise BenchError("slack report does not start with its time unit")
    if unit[1] != "ps":
        raise BenchError(f"slack report is in {unit[1]}, not ps")

    groups = {}
    table = None
    for line in lines[1:]:
        if match := re.fullmatch(r"corner (\w+) (max|min)", line):
            if match.groups() in groups:
                raise BenchError(f"corner {match[1]} {match[2]} is reported twice")
            table = groups[match.groups()] = []
        elif table is None:
            raise BenchError(f"slack line before any corner: '{line}'")
        elif re.fullmatch(r"Group\s+Slack|-+", line):
            continue
        elif match := re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line):
            table.append(float(match[2]))
        else:
            raise BenchError(f"unreadable line in slack report: '{line}'")

    slack = {}
    for name in CORNERS:
        for delay in ("max", "min"):
            if not groups.get((name, delay)):
                raise BenchError(f"slack report has no {'setup' if delay == 'max' else 'hold'} paths at the {name} corner")
        slack[name] = (min(groups[name, "max"]), min(groups[name, "min"]))
    return slack


def worst(slack):
    """Worst setup and worst hold slack over the sign-off corners."""
    return min(slack[name][0] for name in CORNERS), min(slack[name][1] for name in CORNERS)


def run_flow(work):
    """Run the stock flow into work from a clean start, and return its wall time."""
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as handle:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=ROOT, timeout=FLOW_MINUTES * 60)
    if done.returncode != 0:
        tail = read(log).strip().splitlines()[-1:] or ["(empty log)"]
        raise BenchError(f"flow exited with {done.returncode}: {tail[0]}")
    return time.monotonic() - start


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("KOBRING_RUN", ROOT / "build" / "flow-bench"))
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()
    try:
        wall = run_flow(work)
        violations = route_violations(read(work / "logs" / DESIGN / "5_2_route.log"))
        slack = corner_slack(read(work / "reports" / DESIGN / "6_corner_slack.rpt"))
        setup, hold = worst(slack)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name in CORNERS:
        print(f"flow {name}: setup {slack[name][0]:.2f} ps, hold {slack[name][1]:.2f} ps", file=sys.stderr)
    print(f"flow wall time {wall:.0f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
