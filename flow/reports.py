"""Readers of the flow's slack, routing and DRC reports"""

import re
import xml.etree.ElementTree as ElementTree

CHECKS = ("setup", "hold")

SECTION = re.compile(r"^(setup|hold) (\w+)$")
GROUP_HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
GROUP_SLACK = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")


class ReportError(ValueError):
    pass


def read_slacks(text, corners):
    """Return {(check, corner): slack in ns} from the report that slack.tcl writes"""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or GROUP_HEADER.match(line) or RULE.match(line):
            continue
        section = SECTION.match(line)
        if section:
            key = (section.group(1), section.group(2))
            if key in slacks:
                raise ReportError(f"line {number}: {line!r} appears twice")
            slacks[key] = None
            continue
        group = GROUP_SLACK.match(line)
        if group and key is not None and slacks[key] is None:
            slacks[key] = float(group.group(2))
            continue
        raise ReportError(f"line {number}: unexpected {line!r}")

    expected = {(check, corner) for check in CHECKS for corner in corners}
    if set(slacks) != expected:
        raise ReportError(f"sections {sorted(slacks)} instead of {sorted(expected)}")
    empty = sorted(key for key, slack in slacks.items() if slack is None)
    if empty:
        raise ReportError(f"no slack under {empty}")
    return slacks


def worst_slacks(slacks):
    """Return the worst setup and hold slack over every corner"""
    return {check: min(slack for (kind, _), slack in slacks.items() if kind == check) for check in CHECKS}


ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTE_ENTRY = re.compile(r"^violation type: \S")
ROUTE_DETAIL = re.compile(r"^(srcs:|bbox = )")


def read_route_violations(report, log):
    """Return the detailed router's violations, counted in its report and checked against its log"""
    counted = 0
    for number, line in enumerate(report.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ROUTE_ENTRY.match(line):
            counted += 1
        elif not ROUTE_DETAIL.match(line):
            raise ReportError(f"route report line {number}: unexpected {line!r}")

    logged = ROUTE_COUNT.findall(log)
    if not logged:
        raise ReportError("the route log gives no final violation count")
    if int(logged[-1]) != counted:
        raise ReportError(f"the route log ends with {logged[-1]} violations and its report lists {counted}")
    return counted


def read_antenna_violations(log):
    """Return the nets that break the antenna rule in the route log's last check"""
    found = ANTENNA_COUNT.findall(log)
    if not found:
        raise ReportError("the route log gives no antenna check")
    return int(found[-1])


def read_drc_items(text):
    """Return the number of markers in a KLayout DRC report database"""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report does not parse: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"DRC report's root is {root.tag!r}")
    if root.find("categories") is None or root.find("categories/category") is None:
        raise ReportError("DRC report lists no rules, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise ReportError("DRC report has no items list")
    return len(items.findall("item"))
