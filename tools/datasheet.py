# -----------------------------------------------------------------------------
# datasheet.py  datasheet tables from the last sign-off run
# -----------------------------------------------------------------------------
"""python3 -m tools.datasheet [--run DIR] [--template FILE] [--out FILE]"""

import argparse
import csv
import datetime
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_hot"]
SAMPLES = 50
LEVEL = 0.95
CONFIGS = ["signoff/oshskewread.limits.toml", "signoff/oshskewread.toml"]
COLUMN = "extracted column, schematic row path"
NETLIST = {"pattern": COLUMN, "pattern200": COLUMN, "trip": "extracted slice, rest of the bitline from the column",
           "read": "three extracted columns, schematic row path", "power": COLUMN, "rblcap": "extracted column",
           "model": "model and " + COLUMN, "decode": "schematic row path, loads from the extracted column",
           "logic": "RTL and model", "flow": "routed controller"}
# Figures of benches that simulate no sign-off corner: the run files them under tt.
WHERE = {"logic.failures": "no corner, run once", "logic.unknown_outputs": "no corner, run once",
         "flow.setup_slack_ns": "flow's slow and fast corners", "flow.hold_slack_ns": "flow's slow and fast corners",
         "flow.route_violations": "routed once", "flow.ctl_current_ma": "flow's typical corner"}
MARKER = re.compile(r"^@([a-z_]+)@$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class DatasheetError(Exception):
    """The run cannot be read: a missing file, a garbled line or a missing figure."""


# =============================================================================
# Statistics
# =============================================================================

def normal_quantile(p):
    """Standard normal quantile, by bisection on erf."""
    if not 0 < p < 1:
        raise ValueError(f"probability {p} is outside (0, 1)")
    low, high = -10.0, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < p:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def chi2_quantile(p, dof):
    """Chi-square quantile by the Wilson-Hilferty cube, within 0.1% at 49 degrees of freedom."""
    if dof < 1:
        raise ValueError(f"{dof} degrees of freedom")
    z = normal_quantile(p)
    term = 2.0 / (9.0 * dof)
    return dof * (1 - term + z * math.sqrt(term)) ** 3


def sigma_interval(sigma, samples=SAMPLES, level=LEVEL):
    """Two-sided confidence interval of a standard deviation from a sample of the given size."""
    if samples < 2 or sigma < 0:
        raise ValueError(f"sigma {sigma} from {samples} samples")
    dof = samples - 1
    tail = (1 - level) / 2
    low = sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof))
    high = sigma * math.sqrt(dof / chi2_quantile(tail, dof))
    return low, high


def worst(pairs, largest):
    """(key, value) of the largest or the smallest value."""
    if not pairs:
        raise DatasheetError("no value to pick a worst from")
    pick = max if largest else min
    return pick(pairs, key=lambda pair: pair[1])


# =============================================================================
# Run files
# =============================================================================

def load_values(path):
    """({row: {corner: value}}, {row: unit}) from spec/values.csv; the corner is the first word of where."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            fields = reader.fieldnames or []
            for name in ("row", "where", "value", "unit", "netlist"):
                if name not in fields:
                    raise DatasheetError(f"{path}: no column {name}")
            values, units = {}, {}
            for line in reader:
                if not line["value"]:
                    continue
                try:
                    value = float(line["value"])
                except ValueError:
                    raise DatasheetError(f"{path}: {line['row']} has the value {line['value']!r}") from None
                corner = line["where"].split(",")[0].split()[0] if line["where"].strip() else ""
                values.setdefault(line["row"], {})[corner] = value
                units[line["row"]] = line["unit"]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return values, units


def load_table(path):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    try:
        with open(path) as stream:
            lines = [line.rstrip("\n") for line in stream if line.startswith("|")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for name in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if name not in header:
            raise DatasheetError(f"{path}: the header lacks {name}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def load_report(path):
    """(verdict, figures) of report.json."""
    try:
        with open(path) as stream:
            report = json.load(stream)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if "verdict" not in report or "figures" not in report:
        raise DatasheetError(f"{path}: no verdict or figures")
    return report["verdict"], report["figures"]


def figure(values, row, where):
    try:
        return values[row][where]
    except KeyError:
        raise DatasheetError(f"the run has no {row} at {where}") from None


# =============================================================================
# Tables
# =============================================================================

def grid(header, rows):
    """An RST grid table."""
    cells = [header] + rows
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"

    def line(row):
        return "|" + "|".join(f" {str(cell):<{width}} " for cell, width in zip(row, widths)) + "|"

    out = [rule, line(header), head]
    for row in rows:
        out += [line(row), rule]
    return "\n".join(out)


def benches_by_about(configs):
    """{about: BENCH.FIGURE} of every [[spec]] row in the configuration files."""
    out = {}
    for path in configs:
        try:
            with open(path, "rb") as stream:
                config = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        for row in config.get("spec", []):
            out[row.get("about", row["name"])] = row["figure"]
    return out


def characteristics(table, benches):
    rows = []
    for row in table:
        if row["Row"] not in benches:
            raise DatasheetError(f"no configured row is about {row['Row']!r}")
        status = row["Status"].replace(" on the schematic", "")
        figure = benches[row["Row"]]
        rows.append([row["Row"], row["Limit"], row["Worst"], row["Unit"], WHERE.get(figure, row["Where"]), status,
                     NETLIST.get(figure.split(".")[0], "schematic")])
    return grid(["Row", "Limit", "Worst", "Unit", "Where", "Status", "Netlist"], rows)


def margins(values, figures):
    rows = []
    for corner in CORNERS:
        mean0 = figure(values, f"trip_mean_{corner}", corner)
        mean1 = figure(values, f"trip_mean_s1_{corner}", corner)
        sigma0 = figure(values, f"trip_sigma_{corner}", corner)
        sigma1 = figure(values, f"trip_sigma_s1_{corner}", corner)
        droop = figure(values, f"droop_{corner}", corner)
        diff = figure(values, f"diff_{corner}", corner)
        margin0 = min(figures[f"read0_margin_{corner}"], figures[f"read0_margin_s1_{corner}"])
        margin1 = min(figures[f"read1_margin_{corner}"], figures[f"read1_margin_s1_{corner}"])
        rows.append([corner, f"{mean0:.1f} / {mean1:.1f}", f"{sigma0:.2f} / {sigma1:.2f}",
                     f"{droop:.1f}", f"{diff:.0f}", f"{margin0:.1f}", f"{margin1:.1f}"])
    return grid(["Corner", "Trip mean, sector 0 / 1 (mV)", "Trip sigma, sector 0 / 1 (mV)",
                 "Droop (mV)", "Differential (mV)", "Read-0 margin (mV)", "Read-1 margin (mV)"], rows)


def stretch_note(sigma, high, stretch):
    """A sigma under the stretch limit whose interval reaches past it is met on this draw only."""
    if sigma > stretch:
        return "missed"
    return "met" if high <= stretch else "met on this draw of samples"


def sigma_table(values, stretch):
    rows = []
    for corner in CORNERS:
        for sector, row in ((0, f"trip_sigma_{corner}"), (1, f"trip_sigma_s1_{corner}")):
            sigma = figure(values, row, corner)
            low, high = sigma_interval(sigma)
            note = stretch_note(sigma, high, stretch) if corner == "tt" else ""
            rows.append([corner, str(sector), f"{sigma:.2f}", f"{low:.2f} to {high:.2f}", note])
    return grid(["Corner", "Sector", "Sigma (mV)", "95% interval (mV)", f"Stretch, {stretch:g} mV"], rows)


def access_table(values):
    rows = []
    for corner in CORNERS:
        access = figure(values, "access", corner)
        error = values.get("model_access", {}).get(corner)
        rows.append([corner, f"{access:.2f}", "not measured" if error is None else f"{error:.2f}"])
    return grid(["Corner", "Clock to valid output (ns)", "Model access error (%)"], rows)


def model_table(values):
    rows = []
    for corner in CORNERS:
        access = values.get("model_access", {}).get(corner)
        march = values.get("model_march", {}).get(corner, values.get("model_march_fs_hot", {}).get(corner))
        rows.append([corner, "not measured" if access is None else f"{access:.2f}",
                     "not measured" if march is None else f"{march:.0f}"])
    return grid(["Corner", "Access error against the transistors (%)", "Failed reads of the march"], rows)


def bench_figures(run, bench):
    """Figures that a command bench printed, from its one run folder."""
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, "*")))
    if len(folders) != 1:
        raise DatasheetError(f"{run} holds {len(folders)} runs of {bench}, not one")
    path = os.path.join(folders[0], "command.log")
    figures = {}
    try:
        with open(path) as stream:
            for line in stream:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return figures


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} has no {name}")
    return figures[name]


def supply_table(values, figures):
    macro = figure(values, "supply_current", "tt")
    controller = figure(values, "controller_current", "tt")
    total = need(figures, "supply_current_total", "the report")
    return grid(["Part", "Current at tt (mA)", "Source"],
                [["Macro: 16 columns and the row path", f"{macro:.3f}", "power bench, " + COLUMN],
                 ["Controller: flip-flops and clock tree", f"{controller:.3f}", "flow power report, routed"],
                 ["Total (at most 3 mA)", f"{total:.3f}", "supply_current_total goal"]])


def controller_table(flow):
    rows = [["Worst setup slack, slow corners, 45% and 55% high time", f"{need(flow, 'setup_slack_ns', 'flow'):.3f} ns"],
            ["Worst hold slack, fast corners, 45% and 55% high time", f"{need(flow, 'hold_slack_ns', 'flow'):.3f} ns"],
            ["Violations after detailed routing", f"{need(flow, 'route_violations', 'flow'):.0f}"]]
    for name, corner in (("clk_to_out_slow_ns", "ss_n40C_1v60"), ("clk_to_out_ss_hot_ns", "ss_100C_1v60"),
                         ("clk_to_out_tt_ns", "tt_025C_1v80"), ("clk_to_out_fast_ns", "ff_100C_1v95")):
        rows.append([f"CLK to control output, worst, {corner}", f"{need(flow, name, 'flow'):.3f} ns"])
    return grid(["Figure", "Routed"], rows)


def run_line(run, verdict):
    stamp = datetime.date.fromtimestamp(os.path.getmtime(os.path.join(run, "report.json"))).isoformat()
    try:
        commit = subprocess.run(["git", "-C", os.path.abspath(run), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "an uncommitted tree"
    return f"``signoff run signoff/oshskewread.toml`` of {stamp} on commit {commit}, verdict SIGNOFF {verdict}"


# =============================================================================
# Document
# =============================================================================

def fill(template, blocks):
    """The template with its markers filled, and its own opening comment left out."""
    lines = template.splitlines()
    if lines and lines[0].strip() == "..":
        end = next((index for index, line in enumerate(lines) if not line.strip()), len(lines))
        lines = lines[end + 1:]
    out = []
    for line in lines:
        match = MARKER.match(line.strip())
        if match:
            name = match.group(1)
            if name not in blocks:
                raise DatasheetError(f"the template asks for {name}, which is not made")
            out.append(blocks[name])
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def build(run, template_path, stretch=8.0):
    values, _ = load_values(os.path.join(run, "spec", "values.csv"))
    table = load_table(os.path.join(run, "spec", "table.md"))
    verdict, figures = load_report(os.path.join(run, "report.json"))
    for corner in CORNERS:
        for name in (f"read0_margin_{corner}", f"read1_margin_{corner}",
                     f"read0_margin_s1_{corner}", f"read1_margin_s1_{corner}"):
            if name not in figures:
                raise DatasheetError(f"the report has no {name}")
    low, high = sigma_interval(1.0)
    blocks = {
        "run": run_line(run, verdict),
        "characteristics": characteristics(table, benches_by_about(CONFIGS)),
        "margins": margins(values, figures),
        "sigma": sigma_table(values, stretch),
        "interval": f"{100 * (low - 1):.0f}% to +{100 * (high - 1):.0f}%",
        "access": access_table(values),
        "model": model_table(values),
        "supply": supply_table(values, figures),
        "controller": controller_table(bench_figures(run, "flow")),
    }
    with open(template_path) as stream:
        template = stream.read()
    return fill(template.replace("@interval@", blocks["interval"]).replace("@run_inline@", blocks["run"]), blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/oshskewread")
    parser.add_argument("--template", default="doc/datasheet.in.rst")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    try:
        text = build(args.run, args.template)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
