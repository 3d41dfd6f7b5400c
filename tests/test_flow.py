# ---------------------------------------------------------------------------
# test_flow.py    known answers of the flow report parsing
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from kitrac import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def work(tmp_path):
    reports = tmp_path / "reports" / flow.SUBDIR
    results = tmp_path / "results" / flow.SUBDIR
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"odb")
    shutil.copy(CASES / "route_drc.rpt", reports / "7_route_drc.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "7_drc.lyrdb")
    shutil.copy(CASES / "report.log", tmp_path / "report.log")
    return tmp_path


# ---------------------------------------------------------------------------
# Router markers
# ---------------------------------------------------------------------------
def test_router_markers_counted():
    assert flow.router_violations(case("route_drc.rpt")) == 2


def test_empty_router_report_is_clean():
    assert flow.router_violations("") == 0


def test_router_marker_without_box_fails():
    text = case("route_drc.rpt").replace("\tbbox = (91.8250", "\tbox (91.8250")
    with pytest.raises(flow.FlowError):
        flow.router_violations(text)


def test_router_report_with_stray_line_fails():
    with pytest.raises(flow.FlowError):
        flow.router_violations("Segmentation fault\n")


# ---------------------------------------------------------------------------
# KLayout markers
# ---------------------------------------------------------------------------
def test_drc_markers_counted_by_multiplicity():
    assert flow.drc_markers(case("drc.lyrdb")) == 3


def test_truncated_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_markers(case("drc.lyrdb")[:600])


def test_drc_report_without_items_fails():
    text = case("drc.lyrdb")
    start, end = text.index(" <items>"), text.index("</items>") + len("</items>")
    with pytest.raises(flow.FlowError):
        flow.drc_markers(text[:start] + text[end:])


def test_garbled_multiplicity_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_markers(case("drc.lyrdb").replace("<multiplicity>2<", "<multiplicity>two<"))


# ---------------------------------------------------------------------------
# Slack and counts
# ---------------------------------------------------------------------------
def test_worst_slack_over_corners():
    found = flow.report_figures(case("report.log"))
    assert found["setup_slack_ns"] == pytest.approx(3.25)
    assert found["hold_slack_ns"] == pytest.approx(0.08)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.42)
    assert found["antenna_nets"] == 1
    assert found["unrouted_nets"] == 0


def test_worst_slack_with_corners_swapped():
    text = case("report.log").replace(" slow ", " other ").replace(" fast ", " slow ")
    found = flow.report_figures(text.replace(" other ", " fast "))
    assert found["setup_slack_ns"] == pytest.approx(3.25)
    assert found["setup_slack_fast_ns"] == pytest.approx(3.25)
    assert found["hold_slack_ns"] == pytest.approx(0.08)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.08)


def test_negative_slack_kept():
    found = flow.report_figures(case("report.log").replace("hold_slack fast 0.08", "hold_slack fast -0.12"))
    assert found["hold_slack_ns"] == pytest.approx(-0.12)


@pytest.mark.parametrize("old, new", [
    ("report: hold_slack fast 0.08\n", ""),
    ("setup_slack slow 3.25", "setup_slack slow 3.2.5"),
    ("setup_slack slow 3.25", "setup_slack slow nan"),
    ("hold_slack fast 0.08", "hold_slack fast 1e+30"),
    ("report: antenna_nets 1\n", ""),
    ("antenna_nets 1", "antenna_nets one"),
    ("report: unrouted_nets 0", "report: unrouted_nets 0\nreport: unrouted_nets 0"),
    ("report: setup_slack fast 7.5", "report: setup_slack fast"),
    ("[INFO ANT-0002]", "[ERROR ORD-0001] cannot open 6_final.odb\n[INFO ANT-0002]"),
    ("check_setup_fails 0", "check_setup_fails 1"),
    ("report: check_setup_fails 0\n", ""),
])
def test_garbled_or_missing_figure_fails(old, new):
    text = case("report.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.report_figures(text.replace(old, new))


# ---------------------------------------------------------------------------
# One run's folder
# ---------------------------------------------------------------------------
def test_violations_add_up(work):
    found = flow.figures(work)
    assert found["violations"] == 2 + 3 + 1 + 0
    assert found["setup_slack_ns"] == pytest.approx(3.25)


@pytest.mark.parametrize("missing", [
    Path("reports") / flow.SUBDIR / "7_route_drc.rpt",
    Path("reports") / flow.SUBDIR / "7_drc.lyrdb",
    Path("results") / flow.SUBDIR / "6_final.odb",
    Path("report.log"),
])
def test_missing_report_fails(work, missing):
    (work / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)
