from pathlib import Path

import pytest

from erips import flow
from erips.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# ROUTING
def test_route_report_with_three_violations():
    assert flow.route_drc_count(CASES / "route_drc_three.rpt", CASES / "route_three.log") == 3


def test_empty_route_report_is_clean():
    assert flow.route_drc_count(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


@pytest.mark.parametrize("report, log, message", [
    ("route_drc_garbled.rpt", "route_three.log", "unexpected line 'bbox = \\(21.9800, 79.1'"),
    ("route_drc_three.rpt", "route_clean.log", "lists 3 violations, .* says 0"),
    ("route_drc_clean.rpt", "route_three.log", "lists 0 violations, .* says 3"),
    ("missing.rpt", "route_clean.log", "can't read .*missing.rpt"),
    ("route_drc_clean.rpt", "missing.log", "can't read .*missing.log"),
    ("route_drc_clean.rpt", "slow.sta", "no line with the router's violation count"),
])
def test_bad_route_reports_fail(report, log, message):
    with pytest.raises(FlowError, match=message):
        flow.route_drc_count(CASES / report, CASES / log)


# ANTENNA
def test_antenna_report_with_two_nets():
    assert flow.antenna_count(CASES / "antenna_two.rpt", CASES / "route_three.log") == 2


def test_empty_antenna_report_is_clean():
    assert flow.antenna_count(CASES / "antenna_clean.rpt", CASES / "route_clean.log") == 0


@pytest.mark.parametrize("report, log, message", [
    ("antenna_two.rpt", "route_clean.log", "lists 2 nets, .* says 0"),
    ("antenna_clean.rpt", "route_three.log", "lists 0 nets, .* says 2"),
    ("missing.rpt", "route_clean.log", "can't read .*missing.rpt"),
    ("antenna_clean.rpt", "slow.sta", "no line with the antenna checker's net count"),
])
def test_bad_antenna_reports_fail(report, log, message):
    with pytest.raises(FlowError, match=message):
        flow.antenna_count(CASES / report, CASES / log)


# LAYOUT DRC
def test_drc_database_with_two_items():
    assert flow.klayout_drc_count(CASES / "drc_two.lyrdb") == 2


def test_drc_database_without_items():
    assert flow.klayout_drc_count(CASES / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("report, message", [
    ("drc_truncated.lyrdb", "drc_truncated.lyrdb: no element found"),
    ("route_drc_three.rpt", "syntax error"),
    ("missing.lyrdb", "can't read .*missing.lyrdb"),
])
def test_bad_drc_databases_fail(report, message):
    with pytest.raises(FlowError, match=message):
        flow.klayout_drc_count(CASES / report)


def test_drc_database_needs_its_items(tmp_path):
    report = tmp_path / "other.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(FlowError, match="not a KLayout report database"):
        flow.klayout_drc_count(report)


# TIMING
def test_timing_of_one_corner():
    timing = flow.read_sta(CASES / "fast.sta")
    assert timing == {"setup_slack": 74.5377, "hold_slack": 0.1402, "late_derate": 5.000012, "early_derate": 4.999981,
                      "max_slew_violations": 1, "max_capacitance_violations": 0, "max_fanout_violations": 2}


@pytest.mark.parametrize("report, message", [
    ("garbled.sta", "unexpected line 'hold_slack = 0.14 ns'"),
    ("no_hold.sta", "no value for hold_slack"),
    ("missing.sta", "can't read .*missing.sta"),
])
def test_bad_timing_fails(report, message):
    with pytest.raises(FlowError, match=message):
        flow.read_sta(CASES / report)


@pytest.mark.parametrize("text, message", [
    ("setup_slack = 1.0\nsetup_slack = 2.0\n", "setup_slack given twice"),
    ("hold_slack = nan\n", "hold_slack is nan"),
    ("hold_slack = 1e30\n", "hold_slack is 1e30"),
    ("late_derate = 5.0%\n", "late_derate is '5.0%', not a number"),
])
def test_bad_timing_values_fail(tmp_path, text, message):
    report = tmp_path / "sta.txt"
    report.write_text(text)
    with pytest.raises(FlowError, match=message):
        flow.read_sta(report)


# FIGURES
def test_figures_of_the_block():
    corners = {corner: flow.read_sta(CASES / f"{corner}.sta") for corner in ("slow", "fast")}
    figures = flow.combine({"routing": 3, "antenna": 2, "drc": 1}, corners)
    assert figures == {"violations": 9, "setup_slack": 74.166595, "hold_slack": 0.1402, "derate": 5.0}


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(first, second):
    timing = {
        "slow": {"setup_slack": 1.5, "hold_slack": 0.30, "late_derate": 5.0, "early_derate": 4.0,
                 "max_slew_violations": 0, "max_capacitance_violations": 0, "max_fanout_violations": 0},
        "fast": {"setup_slack": 2.5, "hold_slack": 0.05, "late_derate": 3.0, "early_derate": 5.0,
                 "max_slew_violations": 0, "max_capacitance_violations": 1, "max_fanout_violations": 0},
    }
    figures = flow.combine({"routing": 0}, {first: timing[first], second: timing[second]})
    assert figures == {"violations": 1, "setup_slack": 1.5, "hold_slack": 0.05, "derate": 3.0}


def test_derate_is_given_to_a_hundredth_of_a_percent():
    timing = flow.read_sta(CASES / "slow.sta")
    assert flow.combine({}, {"slow": timing})["derate"] == 5.0
    timing["late_derate"] = 4.994
    assert flow.combine({}, {"slow": timing})["derate"] == 4.99


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner was timed"):
        flow.combine({"routing": 0}, {})
