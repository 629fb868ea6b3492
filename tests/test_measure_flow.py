import json
import shutil
from pathlib import Path

import pytest

from measure import flow
from test_measure_common import assert_fails, figures_of, parse_figures, run_module

HERE = Path(__file__).resolve().parent
CASE = HERE / "cases" / "measure" / "flow"

# Reports of two runs of flow/run.sh: clean is a whole run, and violations is its
# detailed route stopped after the first pass (DETAILED_ROUTE_ARGS="-droute_end_iter 0").
CLEAN = HERE / "fixtures" / "flow" / "clean"
VIOLATIONS = HERE / "fixtures" / "flow" / "violations"

PLACES = {
    "6_corner_slack.rpt": "reports",
    "5_route_drc.rpt": "reports",
    "5_2_route.json": "logs",
}


def work_folder(root, *sources):
    """A flow work folder holding the named reports; a later source wins."""
    for place in ("reports", "logs", "results"):
        (root / place / flow.STAGE).mkdir(parents=True, exist_ok=True)
    for name in flow.FINAL_VIEWS:
        (root / "results" / flow.STAGE / name).write_text("final view\n")
    for source in sources:
        for path in source.iterdir():
            shutil.copy(path, root / PLACES[path.name] / flow.STAGE / path.name)
    return root


def report(root, name):
    return root / PLACES[name] / flow.STAGE / name


def write_slacks(root, lines):
    report(root, "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")


def edit_metrics(root, change):
    path = report(root, "5_2_route.json")
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


# known answers

def test_whole_run_of_the_flow(tmp_path, capsys):
    figures = figures_of(flow, work_folder(tmp_path, CLEAN), capsys)
    assert figures == pytest.approx({
        "route_violations": 0,
        "setup_slack_slow_ns": 8.9523,
        "hold_slack_slow_ns": 0.3846,
        "setup_slack_fast_ns": 9.5918,
        "hold_slack_fast_ns": 0.1287,
    }, abs=1e-9)


def test_route_stopped_early_counts_its_markers(tmp_path, capsys):
    figures = figures_of(flow, work_folder(tmp_path, CLEAN, VIOLATIONS), capsys)
    assert figures["route_violations"] == 3


def test_missed_figures_keep_their_signs(tmp_path, capsys):
    """Three DRC markers and two antenna nets, after an earlier antenna check that found four."""
    figures = figures_of(flow, work_folder(tmp_path, CASE), capsys)
    assert figures == pytest.approx({
        "route_violations": 5,
        "setup_slack_slow_ns": -0.042,
        "hold_slack_slow_ns": 0.215,
        "setup_slack_fast_ns": 3.1,
        "hold_slack_fast_ns": -0.007,
    }, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_and_checks_in_either_order(tmp_path, capsys, order):
    lines = [
        "worst slack slow setup 1.0000 ns",
        "worst slack slow hold 2.0000 ns",
        "worst slack fast setup 3.0000 ns",
        "worst slack fast hold 4.0000 ns",
    ]
    work = work_folder(tmp_path, CLEAN)
    write_slacks(work, lines[::order])
    figures = figures_of(flow, work, capsys)
    assert [figures[f"{check}_slack_{corner}_ns"] for corner in flow.CORNERS for check in flow.CHECKS] == [1, 2, 3, 4]


def test_command_line(tmp_path):
    result = run_module("flow", work_folder(tmp_path, CASE))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["route_violations"] == 5


# missing and garbled reports

@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report(tmp_path, capsys, name):
    work = work_folder(tmp_path, CLEAN)
    report(work, name).unlink()
    assert_fails(flow, work, capsys, "missing")


@pytest.mark.parametrize("name", flow.FINAL_VIEWS)
def test_unfinished_flow(tmp_path, capsys, name):
    work = work_folder(tmp_path, CLEAN)
    (work / "results" / flow.STAGE / name).unlink()
    assert_fails(flow, work, capsys, "did not finish")


@pytest.mark.parametrize("lines, match", [
    ([], "no slack for slow setup, slow hold, fast setup, fast hold"),
    (["worst slack slow setup 8.9523 ns", "worst slack slow hold 0.3846 ns", "worst slack fast setup 9.5918 ns"],
     "no slack for fast hold"),
    (["worst slack slow setup none"], "not understood"),
    (["worst slack slow setup 8.9523"], "not understood"),
    (["worst slack slow setup nan ns"], "not understood"),
    (["worst slack slow setup 8.95.23 ns"], "not understood"),
    (["Error: sta::worst_slack_scene"], "not understood"),
    (["worst slack typical setup 1.0000 ns"], "not a corner"),
    (["worst slack slow recovery 1.0000 ns"], "not a corner"),
    (["worst slack slow setup 8.9523 ns", "worst slack slow setup 7.0000 ns"], "second time"),
])
def test_garbled_slack_report(tmp_path, capsys, lines, match):
    work = work_folder(tmp_path, CLEAN)
    write_slacks(work, lines)
    assert_fails(flow, work, capsys, match)


@pytest.mark.parametrize("text, match", [
    ("", "not JSON"),
    ('{"detailedroute__route__drc_errors": 0,', "not JSON"),
    ("[0, 0]", "no metrics"),
])
def test_garbled_route_metrics(tmp_path, capsys, text, match):
    work = work_folder(tmp_path, CLEAN)
    report(work, "5_2_route.json").write_text(text)
    assert_fails(flow, work, capsys, match)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
@pytest.mark.parametrize("value, match", [(None, "has no"), ("0", "not a count"), (-1, "not a count"),
                                          (0.5, "not a count"), (True, "not a count")])
def test_route_metric_not_a_count(tmp_path, capsys, key, value, match):
    work = work_folder(tmp_path, CLEAN)

    def change(metrics):
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    edit_metrics(work, change)
    assert_fails(flow, work, capsys, match)


def test_markers_against_metrics(tmp_path, capsys):
    work = work_folder(tmp_path, CLEAN)
    shutil.copy(VIOLATIONS / "5_route_drc.rpt", report(work, "5_route_drc.rpt"))
    assert_fails(flow, work, capsys, "lists 3 violations, the route metrics 0")


@pytest.mark.parametrize("text", [
    "no violations\n",
    "\tsrcs: net:_09_\n",
    "violation type: Short\n\tsrcs: net:_20_ net:_25_\nbbox = (38.3, 32.24) - (38.5, 32.44) on Layer Metal2\n",
])
def test_garbled_drc_report(tmp_path, capsys, text):
    work = work_folder(tmp_path, CLEAN)
    report(work, "5_route_drc.rpt").write_text(text)
    assert_fails(flow, work, capsys, "not understood")
