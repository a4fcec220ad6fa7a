# -----------------------------------------------------------------------------
# test_flow_figures.py  flow figures from timing sessions with known answers
# -----------------------------------------------------------------------------

import json

import pytest

from tools import flow_figures
from tools.flow_figures import FlowError


def session_text(setup=0.5, hold=0.2, clock_to_output=1.2, current=None):
    lines = [f"setup_slack_ns = {setup}", f"hold_slack_ns = {hold}", f"clk_to_out_ns = {clock_to_output}"]
    if current is not None:
        lines.append(f"current_ma = {current}")
    return "\n".join(lines) + "\n"


def write_sessions(directory, changes=None):
    """Every session with plain figures, each changed as changes[(corner, percent)] says."""
    for corner in flow_figures.CORNERS:
        for percent in flow_figures.HIGH_PERCENTS:
            figures = {"current": 1.0 if corner == flow_figures.TYPICAL else None}
            figures.update((changes or {}).get((corner, percent), {}))
            path = directory / f"{corner}_{percent}.txt"
            path.write_text(session_text(**figures))


def write_metrics(path, count=0):
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 18,
                                "detailedroute__route__drc_errors": count}))
    return path


def figures_of(directory, metrics):
    return dict(flow_figures.summarise(flow_figures.load_sessions(directory),
                                       flow_figures.route_violations(metrics)))


# =============================================================================
# Session files
# =============================================================================

def test_parse_known_answer():
    figures = flow_figures.parse_figures("a_ns = -0.0102\n\nb = 3\n")
    assert figures == {"a_ns": -0.0102, "b": 3.0}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = fast\n",
    "setup_slack_ns -0.1\n",
    "Error: STA-1212\n",
    "setup_slack_ns = nan\n",
    "setup_slack_ns = inf\n",
    "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n",
])
def test_garbled_session_fails(text):
    with pytest.raises(FlowError):
        flow_figures.parse_figures(text)


def test_missing_session_fails(tmp_path):
    write_sessions(tmp_path)
    (tmp_path / "ff_100C_1v95_45.txt").unlink()
    with pytest.raises(FlowError, match="ff_100C_1v95_45"):
        flow_figures.load_sessions(tmp_path)


def test_session_without_figure_fails(tmp_path):
    write_sessions(tmp_path)
    (tmp_path / "ss_n40C_1v60_55.txt").write_text("setup_slack_ns = 0.1\nhold_slack_ns = 0.1\n")
    with pytest.raises(FlowError, match="clk_to_out_ns"):
        flow_figures.load_sessions(tmp_path)


def test_typical_session_without_current_fails(tmp_path):
    write_sessions(tmp_path)
    (tmp_path / "tt_025C_1v80_45.txt").write_text(session_text())
    with pytest.raises(FlowError, match="current_ma"):
        flow_figures.load_sessions(tmp_path)


# =============================================================================
# Worst over corners and high times
# =============================================================================

@pytest.mark.parametrize("first, second", [(-0.3, 0.4), (0.4, -0.3)])
def test_setup_takes_the_worst_of_slow_and_fast(tmp_path, first, second):
    write_sessions(tmp_path, {("ss_n40C_1v60", 45): {"setup": first},
                              ("ff_n40C_1v95", 55): {"setup": second}})
    figures = figures_of(tmp_path, write_metrics(tmp_path / "route.json"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05)])
def test_hold_takes_the_worst_of_both_high_times(tmp_path, first, second):
    write_sessions(tmp_path, {("ff_100C_1v95", 45): {"hold": first},
                              ("ff_100C_1v95", 55): {"hold": second}})
    figures = figures_of(tmp_path, write_metrics(tmp_path / "route.json"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


def test_typical_slack_is_not_judged(tmp_path):
    write_sessions(tmp_path, {("tt_025C_1v80", 45): {"setup": -1.0, "hold": -1.0}})
    figures = figures_of(tmp_path, write_metrics(tmp_path / "route.json"))
    assert figures["setup_slack_ns"] == pytest.approx(0.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(1.41, 1.47), (1.47, 1.41)])
def test_clock_to_output_takes_the_longer_and_keeps_corners_apart(tmp_path, first, second):
    write_sessions(tmp_path, {
        ("ss_n40C_1v60", 45): {"clock_to_output": first},
        ("ss_n40C_1v60", 55): {"clock_to_output": second},
        ("ss_100C_1v60", 55): {"clock_to_output": 1.38},
        ("tt_025C_1v80", 45): {"clock_to_output": 0.74},
        ("tt_025C_1v80", 55): {"clock_to_output": 0.70},
        ("ff_100C_1v95", 45): {"clock_to_output": 0.51},
        ("ff_100C_1v95", 55): {"clock_to_output": 0.49},
        ("ff_n40C_1v95", 45): {"clock_to_output": 0.2},
    })
    figures = figures_of(tmp_path, write_metrics(tmp_path / "route.json"))
    assert figures["clk_to_out_slow_ns"] == pytest.approx(1.47)
    assert figures["clk_to_out_ss_hot_ns"] == pytest.approx(1.38)
    assert figures["clk_to_out_tt_ns"] == pytest.approx(0.74)
    assert figures["clk_to_out_fast_ns"] == pytest.approx(0.51)


def test_fast_clock_to_output_is_ff_100C(tmp_path):
    changes = {(corner, percent): {"clock_to_output": 2.0}
               for corner in flow_figures.CORNERS if corner != "ff_100C_1v95"
               for percent in flow_figures.HIGH_PERCENTS}
    changes[("ff_100C_1v95", 45)] = {"clock_to_output": 0.53}
    changes[("ff_100C_1v95", 55)] = {"clock_to_output": 0.52}
    write_sessions(tmp_path, changes)
    figures = figures_of(tmp_path, write_metrics(tmp_path / "route.json"))
    assert figures["clk_to_out_fast_ns"] == pytest.approx(0.53)


def test_current_comes_from_the_typical_corner(tmp_path):
    write_sessions(tmp_path, {("tt_025C_1v80", 45): {"current": 1.13},
                              ("tt_025C_1v80", 55): {"current": 1.12}})
    figures = figures_of(tmp_path, write_metrics(tmp_path / "route.json"))
    assert figures["ctl_current_ma"] == pytest.approx(1.13)


# =============================================================================
# Route violations
# =============================================================================

def test_route_violations_known_answer(tmp_path):
    assert flow_figures.route_violations(write_metrics(tmp_path / "route.json", 0)) == 0
    assert flow_figures.route_violations(write_metrics(tmp_path / "route.json", 7)) == 7


@pytest.mark.parametrize("content", [
    "{\"detailedroute__route__drc_errors__iter:0\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": true}",
    "{\"detailedroute__route__drc_errors\": 0",
    "[0]",
])
def test_garbled_route_metrics_fail(tmp_path, content):
    path = tmp_path / "route.json"
    path.write_text(content)
    with pytest.raises(FlowError):
        flow_figures.route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError):
        flow_figures.route_violations(tmp_path / "absent.json")


# =============================================================================
# Command line
# =============================================================================

def test_main_prints_every_figure(tmp_path, capsys):
    write_sessions(tmp_path, {("ss_n40C_1v60", 55): {"setup": 0.012}})
    metrics = write_metrics(tmp_path / "route.json", 0)
    assert flow_figures.main(["--timing", str(tmp_path), "--route-metrics", str(metrics)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slack_ns = 0.0120",
        "hold_slack_ns = 0.2000",
        "route_violations = 0",
        "clk_to_out_slow_ns = 1.2000",
        "clk_to_out_ss_hot_ns = 1.2000",
        "clk_to_out_tt_ns = 1.2000",
        "clk_to_out_fast_ns = 1.2000",
        "ctl_current_ma = 1.0000",
    ]


def test_main_fails_without_metrics(tmp_path, capsys):
    write_sessions(tmp_path)
    assert flow_figures.main(["--timing", str(tmp_path), "--route-metrics", str(tmp_path / "absent.json")]) == 1
    assert capsys.readouterr().out == ""
