import shutil
from pathlib import Path

import pytest

import flow_figures
from flow_figures import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    paths = ["Startpoint:" + part for part in text.split("Startpoint:")[1:]]
    assert len(paths) > 1
    return "".join(reversed(paths))


def make_run(folder, drc="route_drc.rpt", log="route.log"):
    timing = folder / "timing"
    timing.mkdir(parents=True)
    for corner in flow_figures.CORNERS:
        shutil.copy(CASES / "setup_slow.rpt", timing / f"{corner}.max.rpt")
        shutil.copy(CASES / "hold_fast.rpt", timing / f"{corner}.min.rpt")
    reports = folder / "reports" / flow_figures.STAGE
    logs = folder / "logs" / flow_figures.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / log, logs / "5_2_route.log")
    return folder


# SLACK

def test_worst_setup_slack_in_both_orders():
    text = case("setup_slow.rpt")
    assert flow_figures.worst_slack(text, "max") == pytest.approx(1499.2855, abs=1e-4)
    assert flow_figures.worst_slack(reversed_paths(text), "max") == pytest.approx(1499.2855, abs=1e-4)


def test_worst_hold_slack_in_both_orders():
    text = case("hold_fast.rpt")
    assert flow_figures.worst_slack(text, "min") == pytest.approx(0.1647, abs=1e-4)
    assert flow_figures.worst_slack(reversed_paths(text), "min") == pytest.approx(0.1647, abs=1e-4)


def test_violated_slack_keeps_its_sign():
    text = case("setup_violated.rpt")
    assert flow_figures.worst_slack(text, "max") == pytest.approx(-0.480, abs=1e-3)
    assert flow_figures.worst_slack(reversed_paths(text), "max") == pytest.approx(-0.480, abs=1e-3)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(FlowReportError):
        flow_figures.worst_slack(case("hold_fast.rpt"), "max")


def test_garbled_slack_fails():
    text = case("hold_fast.rpt").replace("0.1647   slack", "0.16?7   slack")
    with pytest.raises(FlowReportError):
        flow_figures.worst_slack(text, "min")


def test_slack_marked_against_its_sign_fails():
    text = case("hold_fast.rpt").replace("0.1647   slack (MET)", "0.1647   slack (VIOLATED)")
    with pytest.raises(FlowReportError):
        flow_figures.worst_slack(text, "min")


def test_report_without_paths_fails():
    with pytest.raises(FlowReportError):
        flow_figures.worst_slack("No paths found.\n", "max")


# ROUTING

def test_route_violations_counted():
    assert flow_figures.route_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_clean_route_has_an_empty_report():
    assert flow_figures.route_violations("", case("route_clean.log")) == 0


def test_report_that_disagrees_with_the_router_fails():
    with pytest.raises(FlowReportError):
        flow_figures.route_violations(case("route_drc.rpt"), case("route_clean.log"))
    with pytest.raises(FlowReportError):
        flow_figures.route_violations("", case("route.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowReportError):
        flow_figures.route_violations("bbox = (1, 2) - (3, 4) on Layer Metal2\n", case("route_clean.log"))


def test_router_log_without_a_count_fails():
    with pytest.raises(FlowReportError):
        flow_figures.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


# WHOLE RUN

def test_run_prints_every_figure(tmp_path, capsys):
    assert flow_figures.main(["flow_figures.py", str(make_run(tmp_path))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        "setup_slack_slow_ns = 1499.2855",
        "hold_slack_slow_ns = 0.1647",
        "setup_slack_fast_ns = 1499.2855",
        "hold_slack_fast_ns = 0.1647",
        "route_violations = 3",
    ]


def test_missing_drc_report_fails(tmp_path, capsys):
    run = make_run(tmp_path, drc="route_drc.rpt", log="route_clean.log")
    (run / "reports" / flow_figures.STAGE / "5_route_drc.rpt").unlink()
    assert flow_figures.main(["flow_figures.py", str(run)]) == 1
    assert "route_violations" not in capsys.readouterr().out


def test_missing_timing_report_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "timing" / "fast.min.rpt").unlink()
    assert flow_figures.main(["flow_figures.py", str(run)]) == 1


def test_empty_run_folder_fails(tmp_path):
    assert flow_figures.main(["flow_figures.py", str(tmp_path)]) == 1
