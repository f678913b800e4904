# ------------------------------------------------------------------------------
# test_flow.py   known answers for the flow report reader
# ------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402
from flow_report import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def fake_flow(folder, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt",
              drc="flow_route_drc.rpt", route="flow_route_metrics.json"):
    """A flow work folder built from the cases; None leaves a file out."""
    paths = flow_report.flow_paths(str(folder))
    sources = {paths["timing"]["slow"]: slow, paths["timing"]["fast"]: fast,
               paths["drc"]: drc, paths["route"]: route,
               paths["final"]: "flow_final_metrics.json"}
    for target, source in sources.items():
        if source is None:
            continue
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy(os.path.join(CASES, source), target)


# Timing reports

def test_known_slack():
    assert flow_report.parse_timing(case("flow_timing_slow.rpt"), "slow") == (4.1653, 0.2968)


def test_negative_slack_keeps_its_sign():
    assert flow_report.parse_timing(case("flow_timing_negative.rpt"), "slow") == (-0.3125, -0.042)


def test_worst_of_two_corners_in_both_orders():
    assert flow_report.worst_slack({"slow": (4.0, 0.3), "fast": (4.6, 0.1)}) == (4.0, 0.1)
    assert flow_report.worst_slack({"slow": (4.6, 0.1), "fast": (4.0, 0.3)}) == (4.0, 0.1)
    assert flow_report.worst_slack({"fast": (-0.2, 0.3), "slow": (0.5, -0.1)}) == (-0.2, -0.1)


def test_one_corner_alone_fails():
    with pytest.raises(FlowError):
        flow_report.worst_slack({"slow": (4.0, 0.3)})


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError):
        flow_report.parse_timing(case("flow_timing_fast.rpt"), "slow")


@pytest.mark.parametrize("name, corner", [("flow_timing_truncated.rpt", "fast"),
                                          ("flow_timing_unconstrained.rpt", "fast"),
                                          ("flow_timing_unannotated.rpt", "slow"),
                                          ("flow_timing_unchecked.rpt", "slow")])
def test_garbled_or_incomplete_timing_fails(name, corner):
    with pytest.raises(FlowError):
        flow_report.parse_timing(case(name), corner)


def test_empty_timing_fails():
    with pytest.raises(FlowError):
        flow_report.parse_timing("", "slow")


# Route

def test_route_violations_counted():
    assert flow_report.route_violations(case("flow_route_drc.rpt"),
                                        case("flow_route_metrics.json")) == 2


def test_clean_route():
    assert flow_report.route_violations("", case("flow_route_metrics_clean.json")) == 0


def test_route_count_disagreeing_with_report_fails():
    with pytest.raises(FlowError):
        flow_report.route_violations("", case("flow_route_metrics.json"))
    with pytest.raises(FlowError):
        flow_report.route_violations(case("flow_route_drc.rpt"),
                                     case("flow_route_metrics_clean.json"))


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowError):
        flow_report.route_violations("", '{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        flow_report.route_violations("", '{"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(FlowError):
        flow_report.route_violations("garbage\n", case("flow_route_metrics_clean.json"))


# Whole folder

def test_figures_of_a_folder(tmp_path, capsys):
    fake_flow(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[:3] == ["setup_slack_ns = 4.1653", "hold_slack_ns = 0.1248",
                       "route_violations = 2"]


def test_negative_corner_sets_the_figures(tmp_path, capsys):
    fake_flow(tmp_path, slow="flow_timing_negative.rpt")
    assert flow_report.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = -0.3125" in out
    assert "hold_slack_ns = -0.0420" in out


@pytest.mark.parametrize("left_out", ["slow", "fast", "drc", "route"])
def test_missing_report_prints_no_figure(tmp_path, capsys, left_out):
    fake_flow(tmp_path, **{left_out: None})
    assert flow_report.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_report_prints_no_figure(tmp_path, capsys):
    fake_flow(tmp_path, fast="flow_timing_truncated.rpt")
    assert flow_report.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
