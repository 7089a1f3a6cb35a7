import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "flow"
ROUTE = (FIXTURES / "route.log").read_text()
SLACK = (FIXTURES / "corner_slack.rpt").read_text()


# ROUTE LOG

def test_route_count_is_the_last_iteration():
    assert flow.route_violations(ROUTE) == 0


def test_route_count_with_violations_left():
    log = ROUTE.replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.route_violations(log) == 7


@pytest.mark.parametrize("log", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""),
    ROUTE.replace("Number of violations = 0.", "Number of violations = ?."),
    ROUTE.replace("Number of violations = 0.", "Number of violations = -1."),
    ROUTE.replace("Number of violations = 0.", "Number of violations = 0"),
])
def test_route_log_missing_or_garbled_fails(log):
    with pytest.raises(flow.BenchError):
        flow.route_violations(log)


# CORNER SLACK

def test_slack_known_answer():
    slack = flow.corner_slack(SLACK)
    assert slack == {"slow": (1574.80, 27.96), "fast": (1802.46, 21.19)}
    assert flow.worst(slack) == (1574.80, 21.19)


def test_worst_in_both_orders():
    swapped = SLACK.replace("corner slow", "corner other").replace("corner fast", "corner slow")
    swapped = swapped.replace("corner other", "corner fast")
    slack = flow.corner_slack(swapped)
    assert slack["fast"] == (1574.80, 27.96) and slack["slow"] == (1802.46, 21.19)
    assert flow.worst(slack) == (1574.80, 21.19)
    assert flow.worst({"slow": (-3.0, 5.0), "fast": (4.0, -2.0)}) == (-3.0, -2.0)
    assert flow.worst({"slow": (4.0, -2.0), "fast": (-3.0, 5.0)}) == (-3.0, -2.0)


def test_negative_slack_reads_as_negative():
    report = SLACK.replace("ref_clk                                21.19", "ref_clk                               -41.07")
    assert flow.worst(flow.corner_slack(report))[1] == -41.07


def only_corner(report, corner):
    """The report with every table of the other corner left out."""
    kept, keep = [], True
    for line in report.splitlines():
        if line.startswith("corner "):
            keep = line.split()[1] == corner
        if keep:
            kept.append(line)
    return "\n".join(kept)


@pytest.mark.parametrize("report", [
    "",
    SLACK.replace("time unit ps", "time unit ns"),
    SLACK.replace("time unit ps\n", ""),
    only_corner(SLACK, "slow"),
    only_corner(SLACK, "fast"),
    SLACK.replace("corner fast min", "corner fast max"),
    SLACK.replace("ref_clk                                21.19", "ref_clk                                 INF"),
    SLACK.replace("ref_clk                              1574.80", "ref_clk                              1574.80 (VIOLATED)"),
    SLACK.replace("asynchronous                           24.38\nfb_clk                                 29.60\n"
                  "ref_clk                                21.19", "No paths found."),
])
def test_slack_report_missing_or_garbled_fails(report):
    with pytest.raises(flow.BenchError):
        flow.corner_slack(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "6_corner_slack.rpt")
