import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
PLATFORM = "ihp-sg13g2"
NICKNAME = "querycap"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# VIOLATION COUNTS
# (stage's metrics, key, figure)
VIOLATION_METRICS = (
    ("5_2_route", "detailedroute__route__drc_errors", "drc_violations"),
    ("5_2_route", "detailedroute__antenna__violating__nets", "antenna_nets"),
    ("6_report", "finish__timing__drv__max_slew", "max_slew_violations"),
    ("6_report", "finish__timing__drv__max_cap", "max_cap_violations"),
    ("6_report", "finish__timing__drv__max_fanout", "max_fanout_violations"),
)

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


class ReportError(Exception):
    pass


def read_metric(log_dir, stage, key):
    path = log_dir / f"{stage}.json"
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"unparsed report {path}: {error}") from error
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise ReportError(f"{path}: {key} = {value!r} is not a count")
    return int(value)


def read_corner_slack(path):
    """Each corner's setup and hold slack in ns from the final report's corner table."""
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    slack = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line in {path}: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slack:
            raise ReportError(f"{path} gives {corner} {check} twice")
        slack[corner, check] = float(value)
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    if set(slack) != wanted:
        raise ReportError(f"{path} holds {sorted(slack)}, not {sorted(wanted)}")
    return slack


def summary(slack, counts):
    """Figure lines: each corner's slack, each count, then the worst slack and the total."""
    lines = [f"{check}_slack_{corner}_ns = {value:.4f}" for (corner, check), value in sorted(slack.items())]
    lines += [f"{name} = {count}" for name, count in counts]
    lines.append(f"slack_ns = {min(slack.values()):.4f}")
    lines.append(f"violations = {sum(count for _, count in counts)}")
    return lines


def run_flow(work):
    # A run always starts from the RTL: no stage is taken from an earlier run.
    for stage_dir in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage_dir, ignore_errors=True)
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    config = FLOW / "config.mk"
    log_dir = work / "logs" / PLATFORM / NICKNAME / "base"
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "NUM_CORES=2",
        str(log_dir / "6_report.log"),
    ]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the flow failed (exit {result.returncode}); see {work / 'make.log'}")
    return log_dir, work / "reports" / PLATFORM / NICKNAME / "base"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        log_dir, report_dir = run_flow(work)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        slack = read_corner_slack(report_dir / "6_corner_slack.rpt")
        counts = [(name, read_metric(log_dir, stage, key)) for stage, key, name in VIOLATION_METRICS]
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in summary(slack, counts):
        print(line)
    print(f"cpu_core_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
