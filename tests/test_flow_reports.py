"""Tests of the flow bench's report readers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
import flow_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ("slow", "fast")


def slack_section(check, corner, slack):
    return (f"{check} {corner}\n"
            "Group                                    Slack\n"
            "----------------------------------------------\n"
            f"virtual_clock                         {slack}\n\n")


def slack_report(values):
    return "".join(slack_section(check, corner, slack) for (check, corner), slack in values)


def route_log(*counts, antenna=(0,)):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    lines += [f"[INFO ANT-0002] Found {count} net violations." for count in antenna]
    return "\n".join(lines) + "\n"


def drc_database(items):
    marker = ("<item><tags/><category>'m1.2'</category><cell>bound_ctrl</cell><visited>false</visited>"
              "<multiplicity>1</multiplicity><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>")
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
            "<categories><category><name>m1.2</name><description>m1.2 : min. m1 spacing</description>"
            "<categories/></category></categories>\n"
            f"<cells/><items>{marker * items}</items>\n</report-database>\n")


# Slack

def test_flow_report_reads_each_check_at_each_corner():
    print("reading the slack report of a flow run")
    slacks = reports.read_slacks((CASES / "slack.rpt").read_text(), CORNERS)
    assert slacks == {("setup", "slow"): 990.0934, ("hold", "slow"): 6.5143,
                      ("setup", "fast"): 999.1595, ("hold", "fast"): 0.5947}
    assert reports.worst_slacks(slacks) == {"setup": 990.0934, "hold": 0.5947}


def test_negative_slack_keeps_its_sign():
    text = slack_report([(("setup", "slow"), "-0.2500"), (("hold", "slow"), "0.1000"),
                         (("setup", "fast"), "3.0000"), (("hold", "fast"), "-0.0300")])
    worst = reports.worst_slacks(reports.read_slacks(text, CORNERS))
    assert worst == {"setup": -0.25, "hold": -0.03}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_the_lower_slack_in_either_order(order):
    values = {"slow": ("1.5000", "0.2000"), "fast": ("4.0000", "0.0700")}
    text = slack_report([((check, corner), values[corner][index])
                         for corner in order for index, check in enumerate(("setup", "hold"))])
    assert reports.worst_slacks(reports.read_slacks(text, CORNERS)) == {"setup": 1.5, "hold": 0.07}


@pytest.mark.parametrize("text", [
    "",
    slack_report([(("setup", "slow"), "1.0000"), (("hold", "slow"), "1.0000"), (("setup", "fast"), "1.0000")]),
    slack_report([(("setup", "slow"), "1.0000"), (("hold", "slow"), "1.0000"),
                  (("setup", "fast"), "1.0000"), (("hold", "nokit"), "1.0000")]),
    slack_report([(("setup", "slow"), "1.0000"), (("hold", "slow"), "1.0000"),
                  (("setup", "fast"), "1.0000"), (("hold", "fast"), "1.0000"), (("hold", "fast"), "1.0000")]),
    "setup slow\nhold slow\nsetup fast\nhold fast\n",
    slack_report([(("setup", "slow"), "1.0000"), (("hold", "slow"), "1.0000"),
                  (("setup", "fast"), "1.0000"), (("hold", "fast"), "INF")]),
    "Error: slack.tcl, 7 STA-0562\n",
])
def test_missing_or_garbled_slack_report_fails(text):
    with pytest.raises(reports.ReportError):
        reports.read_slacks(text, CORNERS)


def test_second_group_in_one_section_fails():
    text = slack_report([(("setup", "slow"), "1.0000"), (("hold", "slow"), "1.0000"),
                         (("setup", "fast"), "1.0000"), (("hold", "fast"), "1.0000")])
    with pytest.raises(reports.ReportError):
        reports.read_slacks(text + "other_clock                          2.0000\n", CORNERS)


# Routing

def test_route_report_entries_are_counted():
    report = ("violation type: Short\n  srcs: net:EN net:POR_OK\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
              "violation type: Metal Spacing\n  srcs: net:PGOOD\n  bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    assert reports.read_route_violations(report, route_log(2)) == 2


def test_route_count_is_the_last_iteration():
    assert reports.read_route_violations("", route_log(7, 0)) == 0


@pytest.mark.parametrize("report, log", [
    ("", ""),
    ("", route_log(3)),
    ("violation type: Short\n", route_log(0)),
    ("Tool failed before writing violations\n", route_log(0)),
])
def test_route_report_that_disagrees_or_is_garbled_fails(report, log):
    with pytest.raises(reports.ReportError):
        reports.read_route_violations(report, log)


def test_antenna_count_is_the_last_check():
    assert reports.read_antenna_violations(route_log(0, antenna=(4, 1))) == 1
    with pytest.raises(reports.ReportError):
        reports.read_antenna_violations(route_log(0, antenna=()))


# DRC

@pytest.mark.parametrize("items", [0, 3])
def test_drc_markers_are_counted(items):
    assert reports.read_drc_items(drc_database(items)) == items


@pytest.mark.parametrize("text", [
    "",
    "0\n",
    "<report-database><categories/><items/></report-database>",
    drc_database(1).replace("<items>", "").replace("</items>", ""),
    drc_database(1)[:200],
])
def test_garbled_drc_database_fails(text):
    with pytest.raises(reports.ReportError):
        reports.read_drc_items(text)


def test_missing_report_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        flow_bench.read(tmp_path / "5_route_drc.rpt")
