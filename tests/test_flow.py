import json
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402


# DETAILED ROUTE
def test_route_violations_match_the_report(cases):
    assert flow.route_violations(cases / "flow_route.json", cases / "flow_route_drc.rpt") == 3


def test_route_clean(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(metrics, report) == 0


def test_route_count_disagrees_with_report(cases, tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    lines = (cases / "flow_route_drc.rpt").read_text().splitlines()
    report.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(flow.FlowError, match="lists 1 violations"):
        flow.route_violations(cases / "flow_route.json", report)


@pytest.mark.parametrize("text", [
    "",
    "not json",
    "[3]",
    '{"detailedroute__route__drc_errors__iter:0": 4}',
    '{"detailedroute__route__drc_errors": "3"}',
    '{"detailedroute__route__drc_errors": 2.5}',
])
def test_route_metrics_garbled(cases, tmp_path, text):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, cases / "flow_route_drc.rpt")


def test_route_report_garbled(cases, tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((cases / "flow_route_drc.rpt").read_text() + "3 more not shown\n")
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.route_violations(cases / "flow_route.json", report)


@pytest.mark.parametrize("missing", ["flow_route.json", "flow_route_drc.rpt"])
def test_route_missing_file(cases, tmp_path, missing):
    for name in ("flow_route.json", "flow_route_drc.rpt"):
        if name != missing:
            shutil.copy(cases / name, tmp_path / name)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "flow_route.json", tmp_path / "flow_route_drc.rpt")


# SLACK
def swap_corners(text):
    return text.replace("Corner: slow", "Corner: x").replace("Corner: fast", "Corner: slow").replace("Corner: x", "Corner: fast")


def test_corner_slacks_known_report(cases):
    slacks = flow.corner_slacks((cases / "flow_corner_slack.rpt").read_text())
    assert slacks == {
        ("max", "slow"): 1.2034, ("min", "slow"): 0.4120,
        ("max", "fast"): 4.1000, ("min", "fast"): 0.1310,
    }
    assert flow.worst_slacks(slacks) == (1.2034, 0.1310)


def test_worst_slack_either_corner(cases):
    # slow is worse for setup and fast for hold in the case; swapped, the other way round
    slacks = flow.corner_slacks(swap_corners((cases / "flow_corner_slack.rpt").read_text()))
    assert slacks[("max", "fast")] == 1.2034
    assert slacks[("min", "slow")] == 0.1310
    assert flow.worst_slacks(slacks) == (1.2034, 0.1310)


def test_worst_slack_violated(cases):
    slacks = flow.corner_slacks((cases / "flow_corner_slack_violated.rpt").read_text())
    assert flow.worst_slacks(slacks) == (-0.25, -0.015)
    slacks = flow.corner_slacks(swap_corners((cases / "flow_corner_slack_violated.rpt").read_text()))
    assert flow.worst_slacks(slacks) == (-0.25, -0.015)


def test_worst_slack_needs_both_corners(cases):
    text = (cases / "flow_corner_slack.rpt").read_text().replace("Corner: fast", "Corner: typ")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slacks(flow.corner_slacks(text))


@pytest.mark.parametrize("old, new", [
    ("1.2034   slack (MET)", "1.2034   slack (VIOLATED)"),
    ("0.1310   slack (MET)", "nan   slack (MET)"),
    ("Corner: slow", "Scene slow"),
    ("Path Type: max", "Path Type: min_max"),
])
def test_corner_slacks_garbled(cases, old, new):
    text = (cases / "flow_corner_slack.rpt").read_text().replace(old, new, 1)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.corner_slacks(text))


def test_corner_slacks_no_paths():
    with pytest.raises(flow.FlowError, match="No paths"):
        flow.corner_slacks("No paths found.\n")


def test_slack_must_agree_with_flow_metrics(tmp_path):
    path = tmp_path / "6_report.json"
    metrics = {"finish__timing__setup__ws": 1.2034, "finish__timing__hold__ws": 0.131}
    flow.check_agreement((1.2034, 0.1310), metrics, path)
    metrics["finish__timing__hold__ws"] = 0.412
    with pytest.raises(flow.FlowError, match="min slack"):
        flow.check_agreement((1.2034, 0.1310), metrics, path)
    del metrics["finish__timing__setup__ws"]
    with pytest.raises(flow.FlowError, match="setup__ws"):
        flow.check_agreement((1.2034, 0.1310), metrics, path)


# DERATE
def test_derate_split_lines(cases):
    assert flow.derate_pct((cases / "flow_final.sdc").read_text()) == pytest.approx(5.0)


def test_derate_merged_lines():
    text = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(text) == pytest.approx(3.0)
    text = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0800\n"
    assert flow.derate_pct(text) == pytest.approx(5.0)


def test_derate_on_one_instance_counts():
    text = ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
            "set_timing_derate -late -cell_delay 1.0200 [get_cells {u_seq.state[0]$_DFF_PN0_}]\n")
    assert flow.derate_pct(text) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -clock 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -whole 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late five\n",
])
def test_derate_incomplete_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# WHOLE RUN FOLDER
def run_folder(cases, root):
    where = flow.folders(root)
    for folder in where.values():
        folder.mkdir(parents=True)
    shutil.copy(cases / "flow_route.json", where["logs"] / "5_2_route.json")
    shutil.copy(cases / "flow_route_drc.rpt", where["reports"] / "5_route_drc.rpt")
    shutil.copy(cases / "flow_corner_slack.rpt", where["reports"] / "6_corner_slack.rpt")
    shutil.copy(cases / "flow_final.sdc", where["results"] / "6_final.sdc")
    (where["logs"] / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": 1.20341, "finish__timing__hold__ws": 0.13096}))
    return where


def test_read_figures(cases, tmp_path):
    run_folder(cases, tmp_path)
    figures, _ = flow.read_figures(tmp_path)
    assert figures == {
        "route_violations": 3, "setup_slack_ns": 1.2034, "hold_slack_ns": 0.1310,
        "derate_pct": pytest.approx(5.0),
    }


@pytest.mark.parametrize("name", [
    ("logs", "5_2_route.json"), ("reports", "5_route_drc.rpt"), ("reports", "6_corner_slack.rpt"),
    ("results", "6_final.sdc"), ("logs", "6_report.json"),
])
def test_read_figures_missing_report(cases, tmp_path, name):
    where = run_folder(cases, tmp_path)
    (where[name[0]] / name[1]).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_figures(tmp_path)
