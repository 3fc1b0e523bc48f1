import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

ROUTE = (CASES / "flow_route.log").read_text()
SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
VIOLATED = (CASES / "flow_sta_violated.log").read_text()
UNANNOTATED = (CASES / "flow_sta_unannotated.log").read_text()
NO_ANNOTATION = (CASES / "flow_sta_no_annotation.log").read_text()


def replace_last(text, old, new):
    head, found, tail = text.rpartition(old)
    assert found
    return head + new + tail


def test_route_takes_the_last_iteration():
    assert flow_report.read_route_log(ROUTE) == (0, 0)
    # the first iteration left 4, the last one 3
    left = replace_last(ROUTE, "Number of violations = 0.", "Number of violations = 3.")
    assert flow_report.read_route_log(left) == (3, 0)
    antenna = replace_last(ROUTE, "Found 0 net violations.", "Found 2 net violations.")
    assert flow_report.read_route_log(antenna) == (0, 2)


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""),
    ROUTE.replace("Number of violations", "Number of errors"),
    ROUTE.replace("[INFO ANT-0002]", "[INFO ANT-0009]"),
])
def test_route_refused(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_route_log(text)


def test_known_slacks():
    # the worst setup path is the last group at slow and the first at fast
    assert flow_report.read_sta_log(SLOW) == (3.0844, 0.6882)
    assert flow_report.read_sta_log(FAST) == (3.8286, 0.2113)


def test_negative_slack():
    assert flow_report.read_sta_log(VIOLATED) == (-4.1785, 0.6882)


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("ossiq_sta: end", ""),
    SLOW.replace("ossiq_sta: check_setup", ""),
    SLOW.replace("ossiq_sta: check_setup",
                 "ossiq_sta: check_setup\nWarning: There are 13 output ports missing set_output_delay."),
    SLOW.replace("worst slack max 3.0844", "worst slack max 5.0000"),
    SLOW.replace("worst slack max 3.0844", "worst slack max INF"),
    SLOW.replace("worst slack max 3.0844", "worst slack max three"),
    SLOW.replace("worst slack min 0.6882", "worst slack max 0.6882"),
    VIOLATED.replace("slack (VIOLATED)", "slack (MET)"),
    SLOW.replace("slack (MET)", "slack"),
    SLOW + "ossiq_sta: setup\n",
])
def test_sta_refused(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_sta_log(text)


def test_annotation_lists_only_the_clock_tree_loads():
    assert flow_report.unannotated_drivers(flow_report.sta_sections(SLOW)["annotation"]) == {
        "unannotated": ["clkload0/X", "clkload1/X"], "partially unannotated": []}


def test_extra_unannotated_driver_fails():
    # the same run with the wires of place18's output net taken out of the SPEF
    with pytest.raises(flow_report.ReportError, match="place18/X"):
        flow_report.read_sta_log(UNANNOTATED)


def test_missing_annotation_section_fails():
    # the annotation report printed before the first marker, with no section of its own
    with pytest.raises(flow_report.ReportError, match="sections"):
        flow_report.read_sta_log(NO_ANNOTATION)


@pytest.mark.parametrize("text", [
    SLOW.replace("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n place18/X"),
    SLOW.replace("Found 2 unannotated drivers.", "Found 3 unannotated drivers."),
    SLOW.replace("Found 2 unannotated drivers.", "Found 1 unannotated drivers."),
    SLOW.replace("Found 0 partially unannotated drivers.\n", ""),
    SLOW.replace("Found 2 unannotated drivers.\n clkload0/X\n clkload1/X\n", ""),
    SLOW.replace("ossiq_sta: annotation\n", "ossiq_sta: annotation\nWarning: 6_final.spef line 12, net18 not found.\n"),
    SLOW.replace(" clkload1/X", " clkload2/X"),
])
def test_annotation_refused(text):
    assert text != SLOW
    with pytest.raises(flow_report.ReportError):
        flow_report.read_sta_log(text)


def test_figures(capsys):
    arguments = ["--route", str(CASES / "flow_route.log"),
                 "--slow", str(CASES / "flow_sta_violated.log"), "--fast", str(CASES / "flow_sta_fast.log")]
    assert flow_report.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_slow_ns = -4.1785" in lines
    assert "hold_slack_fast_ns = 0.2113" in lines


def test_unannotated_report_fails(capsys):
    arguments = ["--route", str(CASES / "flow_route.log"),
                 "--slow", str(CASES / "flow_sta_unannotated.log"), "--fast", str(CASES / "flow_sta_fast.log")]
    assert flow_report.main(arguments) == 1
    assert "setup_slack" not in capsys.readouterr().out


def test_missing_report_fails(tmp_path):
    arguments = ["--route", str(CASES / "flow_route.log"),
                 "--slow", str(tmp_path / "sta_slow.log"), "--fast", str(CASES / "flow_sta_fast.log")]
    assert flow_report.main(arguments) == 1
