# ==============================================================================
# flow.py              violations and slack from the stock flow's reports
# ==============================================================================
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

from measure.record import MeasureError

DERATE_EARLY = 0.95
DERATE_LATE  = 1.05
CORNERS      = {"slow", "fast"}

FINAL_COUNTS = {
    "max_slew":   r"max slew violation count (\S+)",
    "max_fanout": r"max fanout violation count (\S+)",
    "max_cap":    r"max cap violation count (\S+)",
    "setup":      r"setup violation count (\S+)",
    "hold":       r"hold violation count (\S+)",
}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the flow did not write it")
    with open(path, errors="replace") as handle:
        return handle.read()


def integer(text, where):
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{where}: unparsed count '{text}'")
    return int(text)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: unparsed number '{text}'")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: number that is not finite '{text}'")
    return value


def last_count(text, pattern, where):
    found = re.findall(pattern, text)
    if not found:
        raise MeasureError(f"{where}: no line matches '{pattern}'")
    return integer(found[-1], where)


def sections(report):
    """Split a metrics report into its titled sections, by title less the stage word."""
    parts = re.split(r"^=+\n", report, flags=re.MULTILINE)
    result = {}
    for part in parts[1:]:
        lines = part.split("\n")
        if len(lines) < 2 or not re.fullmatch(r"-+", lines[1].strip()):
            raise MeasureError(f"unparsed section heading '{lines[0][:60]}'")
        title = lines[0].strip().split(" ", 1)[-1]
        result[title] = "\n".join(lines[2:])
    return result


def section(parts, title, where):
    if title not in parts:
        raise MeasureError(f"{where}: no section '{title}'")
    return parts[title]


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
def route_violations(log, report):
    """Markers that the detailed router left, as logged and as listed."""
    logged = last_count(log, r"Number of violations = (\S+)\.", "route log")
    listed = len(re.findall(r"^violation type:", report, flags=re.MULTILINE))
    if listed != logged:
        raise MeasureError(f"route report lists {listed} violations where the log counts {logged}")
    return logged


def antenna_violations(log):
    """Pins that break the antenna rule at the last check after routing."""
    return last_count(log, r"Found (\S+) pin violations\.", "route log")


def layout_violations(lyrdb):
    """Markers in the flow's own KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise MeasureError(f"DRC report: unparsed ({error})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("DRC report: no report-database with items")
    return len(items.findall("item"))


def final_violations(parts):
    counts = {}
    for name, pattern in FINAL_COUNTS.items():
        title = f"{name}_violation_count"
        body = section(parts, title, "final report")
        match = re.search(pattern, body)
        if not match:
            raise MeasureError(f"final report: unparsed section '{title}'")
        counts[name] = integer(match.group(1), f"final report, {title}")
    return counts


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def setup_slack(parts):
    body = section(parts, "report_worst_slack", "final report")
    match = re.search(r"worst slack max (\S+)", body)
    if not match:
        raise MeasureError("final report: no worst setup slack")
    return number(match.group(1), "final report, report_worst_slack")


def hold_slack(parts):
    """Worst of the shortest paths, one for each path group, over every corner."""
    body = section(parts, "report_checks -path_delay min", "final report")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", body, flags=re.MULTILINE)
    if not slacks:
        raise MeasureError("final report: no hold path")
    return min(number(slack, "final report, hold path") for slack in slacks)


# ------------------------------------------------------------------------------
# Conditions of the run
# ------------------------------------------------------------------------------
def check_corners(log):
    corners = set(re.findall(r"read_liberty -corner (\S+) ", log))
    if corners != CORNERS:
        raise MeasureError(f"final log: corners {sorted(corners) or 'none'}, slow and fast expected")


def check_derates(sdc):
    early, late = [], []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        values = [word for word in words[1:] if re.fullmatch(r"[0-9.]+", word)]
        if len(values) != 1 or ("-early" in words) == ("-late" in words):
            raise MeasureError(f"final constraints: unparsed derate '{line.strip()}'")
        (early if "-early" in words else late).append(number(values[0], "final constraints"))
    if not early or not late:
        raise MeasureError("final constraints: no early and late derates")
    if max(early) > DERATE_EARLY or min(late) < DERATE_LATE:
        raise MeasureError(f"final constraints: derates {early} early and {late} late, 5% expected")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------
def measure(work, design, platform):
    stage = os.path.join(platform, design, "base")
    reports = os.path.join(work, "reports", stage)
    logs = os.path.join(work, "logs", stage)
    results = os.path.join(work, "results", stage)

    check_corners(read(os.path.join(logs, "6_report.log")))
    check_derates(read(os.path.join(results, "6_final.sdc")))

    # The antenna report lists nets in free form, so its count is taken from
    # the check's own log lines, and the report need only exist.
    route_log = read(os.path.join(logs, "5_2_route.log"))
    read(os.path.join(reports, "drt_antennas.log"))
    parts = sections(read(os.path.join(reports, "6_finish.rpt")))

    # Every count that the reports give adds to the violations, timing ones too.
    counts = {
        "route": route_violations(route_log, read(os.path.join(reports, "5_route_drc.rpt"))),
        "antenna": antenna_violations(route_log),
        "layout": layout_violations(read(os.path.join(reports, "6_drc.lyrdb"))),
    }
    counts.update(final_violations(parts))
    return counts, setup_slack(parts), hold_slack(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and slack of a stock flow run")
    parser.add_argument("work", help="the flow's work folder")
    parser.add_argument("--design", default="sequencer")
    parser.add_argument("--platform", default="sky130hd")
    args = parser.parse_args(argv)
    try:
        counts, setup, hold = measure(args.work, args.design, args.platform)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("flow: " + ", ".join(f"{name} {count}" for name, count in counts.items()), file=sys.stderr)
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
