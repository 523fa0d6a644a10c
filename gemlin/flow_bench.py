# ---------------------------------------------------------------------------
# flow_bench.py    Controller's OpenROAD flow and its figures
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM   = "ihp-sg13g2"
DESIGN     = "gemlin_ctrl"
CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)"
RULE       = re.compile(r"^=+$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")

# STA prints an unconstrained check as a slack of about 1e30
UNCONSTRAINED_NS = 1e3

# The stock report rounds slack to 10 ps
ROUNDING_NS = 0.006


class FlowError(RuntimeError):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def stage_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError("no report %s (%s)" % (path, error.strerror)) from error


def to_number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise FlowError("%s: %s is not a finite number" % (where, text))
    return value


# ---------------------------------------------------------------------------
# Slack at each corner
# ---------------------------------------------------------------------------

def read_corner_report(text, corners=CORNERS):
    """Worst setup and hold slack (ns) keyed by (corner, check)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["corner", "check", "slack_ns"]:
        raise FlowError("corner report has no header line")

    slacks = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS or not re.fullmatch(NUMBER, fields[2]):
            raise FlowError("unparsed line in the corner report: %r" % line.strip())
        corner, check, value = fields
        if corner not in corners:
            raise FlowError("corner report names an unknown corner %s" % corner)
        if (corner, check) in slacks:
            raise FlowError("corner report gives %s %s twice" % (corner, check))
        slack = to_number(value, "corner report")
        if abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError("no constrained %s path at the %s corner" % (check, corner))
        slacks[corner, check] = slack

    missing = ["%s %s" % (corner, check) for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("corner report lacks %s" % ", ".join(missing))
    return slacks


# ---------------------------------------------------------------------------
# Stock finish report
# ---------------------------------------------------------------------------

def report_sections(text):
    """Bodies of a report_metrics report, keyed by their titles."""
    sections = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if RULE.match(lines[index].strip()) and index + 2 < len(lines):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            sections[title] = "\n".join(body)
        else:
            index += 1
    return sections


def section(sections, title):
    if title not in sections:
        raise FlowError("finish report has no section '%s'" % title)
    return sections[title]


def read_finish_report(text, stage="finish"):
    """Worst setup slack and worst hold slack (ns) as the stock report prints them."""
    sections = report_sections(text)

    body = section(sections, "%s report_worst_slack" % stage)
    found = re.findall(rf"^worst slack max ({NUMBER})\s*$", body, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("finish report's worst slack section is not one 'worst slack max' line")
    setup = to_number(found[0], "finish report")

    body = section(sections, "%s report_checks -path_delay min" % stage)
    holds = [to_number(match.group(1), "finish report")
             for match in map(SLACK_LINE.match, body.splitlines()) if match]
    if not holds:
        raise FlowError("finish report's hold paths give no slack")
    return setup, min(holds)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def count_route_violations(drc_text, log_text):
    """Violations left by detailed routing, from its report and its log."""
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("detailed-route log gives no violation count")
    final = int(counts[-1])
    if final != listed:
        raise FlowError("detailed routing counts %d violations but its report lists %d" % (final, listed))
    return final


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(work):
    reports, logs = stage_folders(work)
    slacks = read_corner_report(read_text(reports / "6_corners.rpt"))
    stock_setup, stock_hold = read_finish_report(read_text(reports / "6_finish.rpt"))
    violations = count_route_violations(read_text(reports / "5_route_drc.rpt"),
                                        read_text(logs / "5_2_route.log"))

    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            result["%s_slack_%s_ns" % (check, corner)] = slacks[corner, check]
        result["%s_slack_ns" % check] = min(slacks[corner, check] for corner in CORNERS)

    for check, stock in (("setup", stock_setup), ("hold", stock_hold)):
        if abs(result["%s_slack_ns" % check] - stock) > ROUNDING_NS:
            raise FlowError("worst %s slack %.4f ns of the corner report differs from the finish "
                            "report's %.2f ns" % (check, result["%s_slack_ns" % check], stock))
    result["route_violations"] = violations
    return result


def run_flow(work):
    environment = dict(os.environ, FLOW_WORK=str(work))
    start = time.monotonic()
    # no time limit of its own: the bench's bound in the sign-off configuration applies
    try:
        done = subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise FlowError("flow did not finish: %s" % error) from error
    seconds = time.monotonic() - start
    if done.returncode != 0:
        # Indented, so that no line of the flow's output reads as a figure
        output = (done.stdout + done.stderr).strip()[-3000:]
        raise FlowError("flow failed (exit %d):\n%s" % (done.returncode, "\n".join("  " + line for line in output.splitlines())))
    return seconds


def main():
    work = work_folder()
    try:
        seconds = run_flow(work)
        print("flow_seconds = %.0f" % seconds)
        result = figures(work)
    except FlowError as error:
        print("flow bench could not judge the flow: %s" % error)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.3f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
