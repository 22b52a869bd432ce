import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

MAX = "finish report_checks -path_delay max"
MIN = "finish report_checks -path_delay min"
RULE = "=" * 74


def section(heading, paths):
    lines = [RULE, heading, "-" * 74]
    for corner, slack in paths:
        lines += ["Startpoint: a", "Endpoint: b", "Path Type: x"]
        if corner:
            lines.append(f"Corner: {corner}")
        lines += ["", f"                               {slack:.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})", ""]
    return lines


def make_run(tmp_path, setup=5997.87, hold=0.18, max_paths=None, min_paths=None, violations=0):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    max_paths = max_paths if max_paths is not None else [("slow", 5998.57), ("slow", setup)]
    min_paths = min_paths if min_paths is not None else [("fast", 0.35), ("fast", hold)]
    text = section(MAX, max_paths) + section(MIN, min_paths) + [RULE, "finish report_power"]
    (reports / "6_finish.rpt").write_text("\n".join(text) + "\n")
    return tmp_path


def test_known_figures(tmp_path):
    figures = flow.read_figures(make_run(tmp_path, setup=12.3456, hold=0.1784, violations=3))
    assert figures == {"setup_slack_ns": pytest.approx(12.3456), "hold_slack_ns": pytest.approx(0.1784),
                       "route_violations": 3}


def test_negative_slack_is_kept(tmp_path):
    run = make_run(tmp_path, setup=-0.4, hold=-0.02)
    figures = flow.read_figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(-0.4) and figures["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_corner_of_worst_path_in_both_orders(tmp_path, order):
    paths = [("fast", 7.5), ("slow", 3.25)][::order]
    figures = flow.read_figures(make_run(tmp_path, setup=3.25, max_paths=paths))
    assert figures["setup_slack_ns"] == pytest.approx(3.25)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_the_other_corner_fails(tmp_path, order):
    paths = [("fast", 3.25), ("slow", 7.5)][::order]
    with pytest.raises(flow.FlowError, match="not at slow"):
        flow.read_figures(make_run(tmp_path, setup=3.25, max_paths=paths))
    hold_paths = [("slow", 0.11), ("fast", 0.4)][::order]
    with pytest.raises(flow.FlowError, match="not at fast"):
        flow.read_figures(make_run(tmp_path / "hold", hold=0.11, min_paths=hold_paths))


def test_metric_that_no_path_shows_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no path"):
        flow.read_figures(make_run(tmp_path, setup=2.0, max_paths=[("slow", 2.5)]))


def test_path_without_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="names no corner"):
        flow.read_figures(make_run(tmp_path, max_paths=[(None, 5997.87)]))


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_metrics_fail(tmp_path, name):
    run = make_run(tmp_path)
    (run / "logs" / flow.STAGE / name).unlink()
    with pytest.raises(flow.FlowError, match="no metrics file"):
        flow.read_figures(run)


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "reports" / flow.STAGE / "6_finish.rpt").unlink()
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read_figures(run)


@pytest.mark.parametrize("content", ["{", '{"finish__timing__setup__ws": "n/a", "finish__timing__hold__ws": 0.2}',
                                     '{"finish__timing__hold__ws": 0.2}'])
def test_garbled_metrics_fail(tmp_path, content):
    run = make_run(tmp_path)
    (run / "logs" / flow.STAGE / "6_report.json").write_text(content)
    with pytest.raises(flow.FlowError):
        flow.read_figures(run)


@pytest.mark.parametrize("violations", [-1, 2.5])
def test_impossible_violation_count_fails(tmp_path, violations):
    with pytest.raises(flow.FlowError, match="violations"):
        flow.read_figures(make_run(tmp_path, violations=violations))


def test_command_prints_figures_and_fails_without_run(tmp_path):
    run = make_run(tmp_path / "good", setup=5997.87, hold=0.1784)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(run), "--read"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["setup_slack_ns = 5997.8700", "hold_slack_ns = 0.1784", "route_violations = 0"]
    empty = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(tmp_path / "empty"), "--read"],
                           capture_output=True, text=True)
    assert empty.returncode == 1 and empty.stdout == ""
