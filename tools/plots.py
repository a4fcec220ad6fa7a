# -----------------------------------------------------------------------------
# plots.py  datasheet plots from the last sign-off run
# -----------------------------------------------------------------------------
"""python3 -m tools.plots [--run DIR] [--records DIR] [--out DIR]"""

import argparse
import glob
import os
import re
import sys

import numpy as np

from .datasheet import CORNERS, DatasheetError, load_report, load_values, figure

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SWEEP = re.compile(r"^trip tt (sector=1 )?skew=([0-9.]+) mismatch: trip_mv=([-0-9.]+)\.\.([-0-9.]+)\(sigma ([0-9.]+)\)")


# =============================================================================
# Run files
# =============================================================================

def printed(path, name):
    """The last value printed as 'name = number' in a run log."""
    value = None
    try:
        with open(path) as stream:
            for line in stream:
                match = FIGURE.match(line)
                if match and match.group(1) == name:
                    value = float(match.group(2))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if value is None:
        raise DatasheetError(f"{path} prints no {name}")
    return value


def trip_samples(run, corner, sector):
    """Trip of every mismatch sample of one corner and sector."""
    infix = "_sector_1" if sector else ""
    folders = glob.glob(os.path.join(run, "spec", "trip", f"{corner}{infix}_sample_*"))
    folders = [folder for folder in folders if re.search(rf"/{corner}{infix}_sample_\d+$", folder)]
    if not folders:
        raise DatasheetError(f"{run} holds no trip samples at {corner}, sector {sector}")
    return np.array([printed(os.path.join(folder, "run.log"), "trip_mv") for folder in sorted(folders)])


def waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if table.shape[1] != len(names) or len(table) < 2:
        raise DatasheetError(f"{path}: expected rows of {len(names)} numbers")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def sweep(records):
    """{(sector, skew): (mean estimate, sigma)} from the skew-sweep records."""
    points = {}
    for path in sorted(glob.glob(os.path.join(records, "skew_sweep_tt_s*.txt"))):
        with open(path) as stream:
            for line in stream:
                match = SWEEP.match(line)
                if match:
                    sector = 1 if match.group(1) else 0
                    skew = int(float(match.group(2)))
                    points[(sector, skew)] = (float(match.group(3)), float(match.group(4)), float(match.group(5)))
    means = {}
    for path in sorted(glob.glob(os.path.join(records, "skew_sweep_tt_s*.txt"))):
        with open(path) as stream:
            text = stream.read()
        for match in re.finditer(r"row trip_mean(_s1)?_tt, [^:]*: ([-0-9.]+) mV .* skew=([0-9.]+)", text):
            sector = 1 if match.group(1) else 0
            means[(sector, int(float(match.group(3))))] = float(match.group(2))
    if not points:
        raise DatasheetError(f"{records} holds no skew-sweep record")
    out = {}
    for key, (_, _, sigma) in points.items():
        if key not in means:
            raise DatasheetError(f"the skew sweep has no mean for sector {key[0]} at S{key[1]}")
        out[key] = (means[key], sigma)
    return out


# =============================================================================
# Plots
# =============================================================================

def plot_trip(run, out, plt):
    figure_, axis = plt.subplots(figsize=(6, 3.2))
    for sector, colour in ((0, "tab:blue"), (1, "tab:orange")):
        samples = trip_samples(run, "tt", sector)
        axis.hist(samples, bins=12, alpha=0.6, color=colour,
                  label=f"sector {sector}: mean {samples.mean():.1f} mV, sigma {samples.std(ddof=1):.2f} mV")
    axis.set_xlabel("trip differential at S2 (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(out, dpi=100)
    plt.close(figure_)


def plot_read(run, out, plt):
    data = waveforms(os.path.join(run, "spec", "read", "ss_cold", "read.dat"))
    time = data["time"] * 1e9
    sae = data["v(xm.sae)"]
    vdd = sae.max()
    starts = time[1:][(sae[1:] >= vdd / 10) & (sae[:-1] < vdd / 10)]
    if len(starts) < 2:
        raise DatasheetError("the read bench at ss_cold shows fewer than two sense enables")
    figure_, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    # the middle column of the three, with both its neighbours reading the opposite
    panels = (("read-0, sector 0 selected", starts[0], "v(rbl0b)", "v(rbl1b)"),
              ("read-1, sector 1 selected", starts[1], "v(rbl1b)", "v(rbl0b)"))
    for axis, (title, start, selected, reference) in zip(axes, panels):
        window = (time > start - 3.0) & (time < start + 2.5)
        axis.plot(time[window], data[reference][window], label="reference RBL")
        axis.plot(time[window], data[selected][window], label="selected RBL")
        axis.plot(time[window], sae[window], label="SAE", linestyle="--")
        axis.plot(time[window], data["v(doutb)"][window], label="DOUT", linestyle=":")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(out, dpi=100)
    plt.close(figure_)


def plot_corners(run, out, plt):
    values, _ = load_values(os.path.join(run, "spec", "values.csv"))
    _, figures = load_report(os.path.join(run, "report.json"))
    access = [figure(values, "access", corner) for corner in CORNERS]
    read0 = [min(figures[f"read0_margin_{corner}"], figures[f"read0_margin_s1_{corner}"]) for corner in CORNERS]
    read1 = [min(figures[f"read1_margin_{corner}"], figures[f"read1_margin_s1_{corner}"]) for corner in CORNERS]
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    places = np.arange(len(CORNERS))
    left.bar(places, access, color="tab:blue")
    left.axhline(5.0, color="tab:red", linestyle="--", label="limit 5 ns")
    left.set_xticks(places, CORNERS, fontsize=8)
    left.set_ylabel("clock to valid output (ns)")
    left.legend(fontsize=8)
    right.bar(places - 0.2, read0, width=0.4, label="read-0")
    right.bar(places + 0.2, read1, width=0.4, label="read-1")
    right.axhline(40.0, color="tab:red", linestyle="--", label="limit 40 mV")
    right.set_yscale("log")
    right.set_xticks(places, CORNERS, fontsize=8)
    right.set_ylabel("margin, worse sector (mV)")
    right.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(out, dpi=100)
    plt.close(figure_)


def plot_sweep(records, out, plt):
    points = sweep(records)
    figure_, axis = plt.subplots(figsize=(6, 3.2))
    for sector, offset in ((0, -0.08), (1, 0.08)):
        skews = sorted(skew for (side, skew) in points if side == sector)
        means = [points[(sector, skew)][0] for skew in skews]
        spans = [4.5 * points[(sector, skew)][1] for skew in skews]
        axis.errorbar(np.array(skews) + offset, means, yerr=spans, fmt="o", capsize=4,
                      label=f"sector {sector}, mean and 4.5 sigma")
    axis.axhline(125.0, color="tab:red", linestyle="--", label="trip-mean floor 125 mV")
    axis.set_xticks([1, 2, 3], ["S1", "S2", "S3"])
    axis.set_ylabel("trip differential at tt (mV)")
    axis.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(out, dpi=100)
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/oshskewread")
    parser.add_argument("--records", default="runs")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        plot_trip(args.run, os.path.join(args.out, "trip_tt.png"), plt)
        plot_read(args.run, os.path.join(args.out, "read_ss_cold.png"), plt)
        plot_corners(args.run, os.path.join(args.out, "corners.png"), plt)
        plot_sweep(args.records, os.path.join(args.out, "skew_sweep.png"), plt)
    except DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
