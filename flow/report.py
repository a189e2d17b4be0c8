"""Route violations and worst slack at each corner from the stock flow's final reports."""

import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "orpec_trim"
VARIANT = "base"
CORNERS = ("slow", "fast")

START = "[INFO DRT-0194] Start detail routing."
COMPLETE = "[INFO DRT-0198] Complete detail routing."
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
SECTION = re.compile(r"^corner (\w+) (setup|hold|strobe)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def route_violations(log_text):
    """Violations after the detailed router's last iteration."""
    finished, complete, after = log_text.rpartition(COMPLETE)
    if not complete:
        raise ReportError("detailed routing did not complete")
    if START in after:
        raise ReportError("a later detailed routing run did not complete")
    counts = VIOLATIONS.findall(finished)
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    return int(counts[-1])


def corner_slacks(report_text):
    """Worst setup and hold slack for each corner section, in ns."""
    slacks = {}
    section = None
    for line in report_text.splitlines():
        header = SECTION.match(line)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise ReportError(f"section {section[0]} {section[1]} appears twice")
            slacks[section] = []
            continue
        if line.startswith("=" * 10):
            section = None
            continue
        if section is None or "slack (" not in line:
            continue
        slack = SLACK.match(line)
        if not slack:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        slacks[section].append(float(slack.group(1)))

    worst = {}
    for corner in CORNERS:
        checks = []
        for check in ("setup", "hold"):
            values = slacks.get((corner, check))
            if values is None:
                raise ReportError(f"no {check} section for corner {corner}")
            if not values:
                raise ReportError(f"no slack line in the {check} section for corner {corner}")
            checks.append(min(values))
        worst[corner] = min(checks)
    return worst


def report_paths(work):
    logs = Path(work) / "logs" / PLATFORM / DESIGN / VARIANT
    reports = Path(work) / "reports" / PLATFORM / DESIGN / VARIANT
    return logs / "5_2_route.log", reports / "6_corner_slack.rpt"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    route_log, slack_report = report_paths(argv[1])
    try:
        violations = route_violations(read(route_log))
        worst = corner_slacks(read(slack_report))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
