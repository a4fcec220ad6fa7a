# -----------------------------------------------------------------------------
# flow_figures.py  figures of the rdctl flow from its timing sessions
# -----------------------------------------------------------------------------
"""python3 -m tools.flow_figures --timing DIR --route-metrics FILE prints the flow bench's figures."""

import argparse
import json
import math
import os
import re
import sys

SLOW = ("ss_n40C_1v60", "ss_100C_1v60")
FAST = ("ff_n40C_1v95", "ff_100C_1v95")
TYPICAL = "tt_025C_1v80"
CORNERS = SLOW + FAST + (TYPICAL,)
HIGH_PERCENTS = (45, 55)

SESSION_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clk_to_out_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"

CLOCK_TO_OUTPUT = (
    ("clk_to_out_slow_ns", "ss_n40C_1v60"),
    ("clk_to_out_ss_hot_ns", "ss_100C_1v60"),
    ("clk_to_out_tt_ns", TYPICAL),
    ("clk_to_out_fast_ns", "ff_100C_1v95"),
)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FlowError(Exception):
    """A session or report is missing, garbled or incomplete."""


def parse_figures(text, source="figures"):
    """Name to value for 'name = number' lines; any other non-blank line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise FlowError(f"{source}:{number}: not a 'name = number' line: {line.strip()}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise FlowError(f"{source}:{number}: {name} is not a number: {text_value}") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}:{number}: {name} is not finite")
        if name in figures:
            raise FlowError(f"{source}:{number}: {name} is given twice")
        figures[name] = value
    return figures


def session_path(directory, corner, percent):
    return os.path.join(directory, f"{corner}_{percent}.txt")


def load_sessions(directory):
    """(corner, high percent) to that session's figures, for every corner and high time."""
    sessions = {}
    for corner in CORNERS:
        for percent in HIGH_PERCENTS:
            path = session_path(directory, corner, percent)
            try:
                with open(path) as stream:
                    text = stream.read()
            except OSError as error:
                raise FlowError(f"cannot read {path}: {error}") from None
            figures = parse_figures(text, path)
            wanted = SESSION_FIGURES + (("current_ma",) if corner == TYPICAL else ())
            missing = [name for name in wanted if name not in figures]
            if missing:
                raise FlowError(f"{path} lacks {', '.join(missing)}")
            sessions[corner, percent] = figures
    return sessions


def route_violations(path):
    """Violations left after detailed routing, from the flow's metrics file."""
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path} has no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_METRIC} is not a count: {count!r}")
    return count


def summarise(sessions, violations):
    """The bench's figures, in print order, as (name, value)."""
    judged = [sessions[corner, percent] for corner in SLOW + FAST for percent in HIGH_PERCENTS]
    rows = [
        ("setup_slack_ns", min(figures["setup_slack_ns"] for figures in judged)),
        ("hold_slack_ns", min(figures["hold_slack_ns"] for figures in judged)),
        ("route_violations", violations),
    ]
    for name, corner in CLOCK_TO_OUTPUT:
        rows.append((name, max(sessions[corner, percent]["clk_to_out_ns"] for percent in HIGH_PERCENTS)))
    rows.append(("ctl_current_ma", max(sessions[TYPICAL, percent]["current_ma"] for percent in HIGH_PERCENTS)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="folder of the timing sessions' figure files")
    parser.add_argument("--route-metrics", required=True, help="metrics file of the detailed-routing step")
    options = parser.parse_args(argv)
    try:
        rows = summarise(load_sessions(options.timing), route_violations(options.route_metrics))
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
