# -----------------------------------------------------------------------------
# test_datasheet.py  tests of the datasheet statistics and run readers
# -----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from tools import datasheet, plots


# =============================================================================
# Statistics
# =============================================================================

def test_chi2_quantiles_match_the_table_at_49_degrees():
    assert datasheet.chi2_quantile(0.975, 49) == pytest.approx(70.222, abs=0.05)
    assert datasheet.chi2_quantile(0.025, 49) == pytest.approx(31.555, abs=0.05)
    assert datasheet.chi2_quantile(0.5, 9) == pytest.approx(8.343, abs=0.02)


def test_sigma_interval_of_50_samples():
    low, high = datasheet.sigma_interval(8.0)
    assert low == pytest.approx(8.0 * 0.8353, rel=1e-3)
    assert high == pytest.approx(8.0 * 1.2463, rel=1e-3)
    assert low < 8.0 < high


def test_sigma_interval_narrows_with_samples():
    wide = datasheet.sigma_interval(1.0, samples=10)
    narrow = datasheet.sigma_interval(1.0, samples=200)
    assert wide[0] < narrow[0] and narrow[1] < wide[1]


def test_sigma_interval_rejects_a_single_sample():
    with pytest.raises(ValueError):
        datasheet.sigma_interval(1.0, samples=1)


def test_stretch_note():
    assert datasheet.stretch_note(7.3, 9.1, 8.0) == "met on this draw of samples"
    assert datasheet.stretch_note(6.0, 7.5, 8.0) == "met"
    assert datasheet.stretch_note(8.5, 10.6, 8.0) == "missed"


def test_worst_in_both_orders():
    assert datasheet.worst([("tt", 4.3), ("ss_cold", 5.2)], largest=True) == ("ss_cold", 5.2)
    assert datasheet.worst([("ss_cold", 5.2), ("tt", 4.3)], largest=True) == ("ss_cold", 5.2)
    assert datasheet.worst([("tt", 4.3), ("ss_cold", 5.2)], largest=False) == ("tt", 4.3)
    assert datasheet.worst([("ss_cold", 5.2), ("tt", 4.3)], largest=False) == ("tt", 4.3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], largest=True)


# =============================================================================
# Run files
# =============================================================================

VALUES = """row,where,value,unit,netlist
access,tt,4.29,ns,schematic
access,ss_cold,5.19,ns,schematic
trip_mean_s1_tt,"tt sector=1, mean of 50 samples",284.96,mV,schematic
model_access,tt,,%,schematic
"""


def test_values_keyed_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values, units = datasheet.load_values(path)
    assert values["access"] == {"tt": 4.29, "ss_cold": 5.19}
    assert values["trip_mean_s1_tt"] == {"tt": 284.96}
    assert "model_access" not in values
    assert units["access"] == "ns"


def test_values_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("4.29", "fast"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(path)
    path.write_text("row,value\naccess,4.29\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(tmp_path / "absent.csv")


def test_table_rows_and_garbled_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| access | at most 5 | 5.19 | ns | ss_cold | 3.93 | 5.19 | missed on the schematic |\n")
    rows = datasheet.load_table(path)
    assert rows[0]["Worst"] == "5.19" and rows[0]["Where"] == "ss_cold"
    path.write_text("| Row | Limit |\n|---|---|\n| access | at most 5 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_table(path)


def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(path)
    path.write_text("{not json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(path)


def test_fill_refuses_an_unknown_marker():
    assert datasheet.fill("a\n@access@\nb", {"access": "TABLE"}) == "a\nTABLE\nb\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("@nothing@", {})


# =============================================================================
# Plot inputs
# =============================================================================

def test_trip_samples_read_every_sample_of_one_sector(tmp_path):
    for sector, infix, values in ((0, "", (280.0, 290.0)), (1, "_sector_1", (300.0,))):
        for index, value in enumerate(values, start=1):
            folder = tmp_path / "spec" / "trip" / f"tt{infix}_sample_{index}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"noise\ntrip_mv = {value}\n")
    assert sorted(plots.trip_samples(tmp_path, "tt", 0)) == [280.0, 290.0]
    assert list(plots.trip_samples(tmp_path, "tt", 1)) == [300.0]
    with pytest.raises(datasheet.DatasheetError):
        plots.trip_samples(tmp_path, "ss_cold", 0)


def test_a_sample_without_its_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "trip" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("trip search found nothing\n")
    with pytest.raises(datasheet.DatasheetError):
        plots.trip_samples(tmp_path, "tt", 0)


def test_waveforms_and_a_short_file(tmp_path):
    path = tmp_path / "read.dat"
    time = np.linspace(0, 1e-9, 5)
    path.write_text(" time v(clk)\n" + "\n".join(f"{t:.4e} {2 * t:.4e}" for t in time) + "\n")
    data = plots.waveforms(path)
    assert np.allclose(data["v(clk)"], 2 * time)
    path.write_text(" time v(clk)\n1e-9 0.5\n")
    with pytest.raises(datasheet.DatasheetError):
        plots.waveforms(path)


def test_bench_figures_from_one_run_folder(tmp_path):
    folder = tmp_path / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("flow: routed\nsetup_slack_ns = 0.0173\nhold_slack_ns = -0.2\n")
    figures = datasheet.bench_figures(tmp_path, "flow")
    assert figures == {"setup_slack_ns": 0.0173, "hold_slack_ns": -0.2}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.controller_table(figures)
    (tmp_path / "spec" / "flow" / "ss_cold").mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(tmp_path, "flow")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(tmp_path, "logic")


def test_where_of_benches_with_no_corner():
    table = [{"Row": "bench", "Limit": "at most 0", "Worst": "0", "Unit": "failures", "Where": "tt", "Status": "met"},
             {"Row": "slack", "Limit": "at least 0", "Worst": "0.02", "Unit": "ns", "Where": "tt", "Status": "met"},
             {"Row": "access", "Limit": "at most 5", "Worst": "5.06", "Unit": "ns", "Where": "ss_cold", "Status": "missed"}]
    text = datasheet.characteristics(table, {"bench": "logic.failures", "slack": "flow.setup_slack_ns", "access": "pattern.access_ns"})
    lines = [line for line in text.split("\n") if line.startswith("| ") and "Row" not in line]
    assert "no corner, run once" in lines[0] and "| tt " not in lines[0]
    assert "flow's slow and fast corners" in lines[1] and "routed controller" in lines[1]
    assert "ss_cold" in lines[2]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics(table, {"bench": "logic.failures"})


def test_generated_file_opens_with_its_title():
    template = ".. \n   Template of the datasheet.\n\n=====\nTitle\n=====\n\n@run@\n"
    text = datasheet.fill(template, {"run": "a run"})
    assert text.startswith("=====\nTitle\n")
    assert "Template" not in text and "a run" in text
