# -----------------------------------------------------------------------------
# test_model_check.py  model bench measurements and the model's parameter file
# -----------------------------------------------------------------------------

import os
import subprocess

import numpy as np
import pytest

from tools import model_check
from tools.model_check import ModelCheckError

VDD = 1.8
STEP = 0.002             # ns
EDGE = 0.1               # ns, full swing of every synthetic edge
PRECHARGED = VDD + 0.01
CLOCK = model_check.CLOCK_NS
ROOT = model_check.ROOT

PARAMS = {
    "supply_v": 1.8,
    "rwl_delay_ns": 1.9,
    "sae_delay_ns": 0.45,
    "rbl_slew_mv_per_ns": 1500.0,
    "droop_mv_per_ns": 10.0,
    "ref_droop_read0_mv_per_ns": 2.0,
    "ref_droop_read1_mv_per_ns": 4.0,
    "trip_mean_mv": 281.0,
    "trip_sigma_mv": 7.3,
    "sense_to_out_ns": 1.2,
}


# =============================================================================
# Synthetic waveforms
# =============================================================================

def edge(time, start, low=0.0, high=VDD, rising=True):
    """A linear edge of EDGE ns that starts at start."""
    share = np.clip((time - start) / EDGE, 0, 1)
    return low + (high - low) * (share if rising else 1 - share)


def clock(time):
    phase = np.mod(time, CLOCK)
    high = 0.55 * CLOCK - EDGE
    return VDD * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - EDGE - high) / EDGE, 0, 1))


def pulse(time, rise_at, fall_at):
    """0 to VDD and back, each edge's 50% point at the time given."""
    return edge(time, rise_at - EDGE / 2) - VDD + edge(time, fall_at - EDGE / 2, rising=False)


def rowpath_wave(rwl=(2.6, 2.8), sae=(0.5, 0.7), pch=(1.5, 1.6)):
    """Delays are from the 50% point of the CLK edge, to 50% of RWL and PCH_B and 10% of SAE."""
    time = np.arange(0, 27, STEP)
    wave = {"time": time, "clk": clock(time)}
    for name in ("rwl63", "rwl127", "sae", "pch_b"):
        wave[name] = np.zeros_like(time)
    for index, (start, row) in enumerate(zip(model_check.ROWPATH_STARTS_NS, model_check.ROWPATH_ROWS)):
        e0 = start + EDGE / 2
        wave[row] += pulse(time, e0 + rwl[index], e0 + CLOCK + rwl[index])
        sae_start = e0 + CLOCK + sae[index] - 0.1 * EDGE
        wave["sae"] += edge(time, sae_start) - VDD + edge(time, e0 + 2 * CLOCK + 1.5, rising=False)
        wave["pch_b"] += pulse(time, e0 + pch[index], e0 + 2 * CLOCK + pch[index])
    return wave


def column_wave(slews=(800.0, 600.0), droops=(10.0, 20.0, 10.0), references=(4.0, 6.0, 4.0, 4.0, 4.0),
                delays=(1.8, 1.9, 2.0, 1.7), flip=None):
    """The column bench's five reads: RWL at E0 + 2.6 ns, SAE at E1 + 0.6 ns, so a 0.5 ns window.

    Rates are in mV/ns from the precharged level at RWL, which the release of
    precharge leaves 10 mV above the supply; read-1 slews go to reads 1 and
    3, read-0 droops to reads 0, 2 and 4. DOUT starts its edge delays[k - 1]
    after SAE in read k, and flip gives one read the wrong result.
    """
    time = np.arange(0, 55, STEP)
    wave = {"time": time, "dout": np.zeros_like(time), "sae": np.zeros_like(time),
            "rbl0": np.full_like(time, PRECHARGED), "rbl1": np.full_like(time, PRECHARGED)}
    for name in ("rwl62", "rwl63", "rwl126", "rwl127"):
        wave[name] = np.zeros_like(time)
    level = 0.0
    slew, droop = iter(slews), iter(droops)
    for index, (start, row, sector, bit) in enumerate(model_check.COLUMN_READS):
        rise = start + 2.6
        sae = start + CLOCK + 0.6
        wave[row] += pulse(time, rise, rise + CLOCK)
        wave["sae"] += edge(time, sae - 0.1 * EDGE) - VDD + edge(time, start + 2 * CLOCK + 1.5, rising=False)
        window = (time >= rise) & (time < start + 2 * CLOCK)
        rate = next(slew) if bit else next(droop)
        wave[f"rbl{sector}"][window] = PRECHARGED - rate * 1e-3 * (time[window] - rise)
        wave[f"rbl{1 - sector}"][window] = PRECHARGED - references[index] * 1e-3 * (time[window] - rise)
        target = VDD * (bit ^ (index == flip))
        begin = sae + (delays[index - 1] if index else 0.5)
        after = time >= begin
        wave["dout"][after] = level + (target - level) * np.clip((time[after] - begin) / EDGE, 0, 1)
        level = target
    return wave


def macro_wave(delays=(4.0, 5.0, 4.5, 4.2), flip=None, stop=62.6):
    """The macro bench's five reads; DOUT starts its edge delays[k - 1] after E0 of read k."""
    time = np.arange(0, stop, STEP)
    wave = {"time": time, "clk": clock(time), "dout": np.zeros_like(time)}
    level = 0.0
    for index, (start, bit) in enumerate(zip(model_check.MACRO_STARTS_NS, model_check.MACRO_EXPECT)):
        begin = start + EDGE / 2 + (delays[index - 1] if index else 3.0)
        target = VDD * (bit ^ (index == flip))
        after = time >= begin
        wave["dout"][after] = level + (target - level) * np.clip((time[after] - begin) / EDGE, 0, 1)
        level = target
    return wave


def write_dat(path, wave, names):
    """An ngspice wrdata file, time in seconds."""
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for row in zip(wave["time"] * 1e-9, *(wave[name] for name in names)):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# =============================================================================
# Crossings and files
# =============================================================================

def test_crossing_of_a_ramp():
    time = np.arange(0, 10, 0.01)
    value = 0.2 * time                                          # 200 mV/ns
    assert model_check.crossing(time, value, 0.9, True, 0, 10) == pytest.approx(4.5, abs=1e-9)
    with pytest.raises(ModelCheckError):
        model_check.crossing(time, value, 0.9, False, 0, 10)
    with pytest.raises(ModelCheckError):
        model_check.crossing(time, value, 0.9, True, 5, 10)


def test_crossing_first_and_last():
    time = np.arange(0, 10, 0.01)
    value = np.where((time > 2) & (time < 4) | (time > 6), 1.0, 0.0)
    assert model_check.crossing(time, value, 0.5, True, 0, 10) == pytest.approx(2.005, abs=1e-6)
    assert model_check.crossing(time, value, 0.5, True, 0, 10, last=True) == pytest.approx(6.005, abs=1e-6)


def test_clock_edge_must_be_single():
    time = np.arange(0, 10, STEP)
    wave = {"time": time, "clk": clock(time)}
    assert model_check.clock_edge(wave, VDD, 5.0) == pytest.approx(5.05, abs=1e-6)
    wave["clk"] = clock(5 * time)
    with pytest.raises(ModelCheckError):
        model_check.clock_edge(wave, VDD, 5.0)


def test_load_round_trip(tmp_path):
    wave = rowpath_wave()
    path = tmp_path / "run.dat"
    write_dat(path, wave, ("clk", "sae"))
    loaded = model_check.load(path, ("clk", "sae"))
    assert loaded["time"][-1] == pytest.approx(wave["time"][-1], rel=1e-8)
    assert np.allclose(loaded["sae"], wave["sae"])


def test_load_fails_on_missing_file_column_or_garbled_row(tmp_path):
    with pytest.raises(ModelCheckError):
        model_check.load(tmp_path / "none.dat", ("clk",))
    path = tmp_path / "run.dat"
    write_dat(path, rowpath_wave(), ("clk",))
    with pytest.raises(ModelCheckError):
        model_check.load(path, ("clk", "sae"))
    with open(path, "a") as stream:
        stream.write("1e-9 nan-ish\n")
    with pytest.raises(ModelCheckError):
        model_check.load(path, ("clk",))
    path.write_text("")
    with pytest.raises(ModelCheckError):
        model_check.load(path, ("clk",))


def test_printed():
    assert model_check.printed("x\ntrip_mv = 202.5\n", "trip_mv") == 202.5
    for text in ("", "trip_mv = 1\ntrip_mv = 2\n", "trip_mv = abc\n", "trip_mv = nan\n", "Error: trip_mv\n"):
        with pytest.raises(ModelCheckError):
            model_check.printed(text, "trip_mv")


# =============================================================================
# Measurements
# =============================================================================

def test_rowpath_figures():
    figures = model_check.rowpath_figures(rowpath_wave(), VDD)
    assert figures["rwl_delay_ns"] == pytest.approx(2.8, abs=0.005)
    assert figures["sae_delay_ns"] == pytest.approx(0.7, abs=0.005)
    assert figures["pch_delay_ns"] == pytest.approx(1.6, abs=0.005)
    assert figures["rwl_edge_ns"] == pytest.approx(0.8 * EDGE, abs=0.005)
    assert figures["sae_edge_ns"] == pytest.approx(0.8 * EDGE, abs=0.005)


def test_rowpath_figures_take_the_worst_in_either_order():
    figures = model_check.rowpath_figures(rowpath_wave(rwl=(2.8, 2.6), sae=(0.7, 0.5), pch=(1.6, 1.5)), VDD)
    assert figures["rwl_delay_ns"] == pytest.approx(2.8, abs=0.005)
    assert figures["sae_delay_ns"] == pytest.approx(0.7, abs=0.005)
    assert figures["pch_delay_ns"] == pytest.approx(1.6, abs=0.005)


def test_rowpath_fails_without_sae():
    wave = rowpath_wave()
    wave["sae"] = np.zeros_like(wave["time"])
    with pytest.raises(ModelCheckError):
        model_check.rowpath_figures(wave, VDD)


def test_column_figures():
    figures = model_check.column_figures(column_wave(), VDD)
    assert figures["rbl_slew_mv_per_ns"] == pytest.approx(600, rel=0.01)
    assert figures["droop_mv_per_ns"] == pytest.approx(20, rel=0.01)
    assert figures["ref_droop_read0_mv_per_ns"] == pytest.approx(4, rel=0.01)
    assert figures["ref_droop_read1_mv_per_ns"] == pytest.approx(6, rel=0.01)
    # the last DOUT edge reaches 10% of its rail 90 ps after it starts
    assert figures["sense_to_out_ns"] == pytest.approx(2.0 + 0.9 * EDGE, abs=0.005)


def test_column_figures_take_the_worst_in_either_order():
    figures = model_check.column_figures(
        column_wave(slews=(600.0, 800.0), droops=(20.0, 10.0, 10.0), references=(4.0, 4.0, 4.0, 4.0, 6.0),
                    delays=(2.0, 1.7, 1.8, 1.9)), VDD)
    assert figures["rbl_slew_mv_per_ns"] == pytest.approx(600, rel=0.01)
    assert figures["droop_mv_per_ns"] == pytest.approx(20, rel=0.01)
    assert figures["ref_droop_read0_mv_per_ns"] == pytest.approx(6, rel=0.01)
    assert figures["ref_droop_read1_mv_per_ns"] == pytest.approx(4, rel=0.01)
    assert figures["sense_to_out_ns"] == pytest.approx(2.0 + 0.9 * EDGE, abs=0.005)


def test_column_fails_on_a_wrong_read():
    with pytest.raises(ModelCheckError):
        model_check.column_figures(column_wave(flip=3), VDD)


def test_trip_figures():
    figures = model_check.trip_figures(202.0, [195.0, 205.0, 200.0, 210.0, 190.0])
    assert figures["trip_mean_mv"] == 202.0
    assert figures["trip_sigma_mv"] == pytest.approx(np.sqrt(62.5))
    for nominal, samples in ((202.0, [200.0]), (float("nan"), [1.0, 2.0]), (202.0, [1.0, float("inf")])):
        with pytest.raises(ModelCheckError):
            model_check.trip_figures(nominal, samples)


def test_access_figure():
    assert model_check.access_figure(macro_wave(), VDD, model_check.MACRO_STARTS_NS,
                                     model_check.MACRO_EXPECT) == pytest.approx(5.0 + 0.9 * EDGE, abs=0.005)
    assert model_check.access_figure(macro_wave(delays=(5.0, 4.0, 4.2, 4.5)), VDD, model_check.MACRO_STARTS_NS,
                                     model_check.MACRO_EXPECT) == pytest.approx(5.0 + 0.9 * EDGE, abs=0.005)


def test_access_fails_on_wrong_read_or_short_run():
    with pytest.raises(ModelCheckError):
        model_check.access_figure(macro_wave(flip=2), VDD, model_check.MACRO_STARTS_NS, model_check.MACRO_EXPECT)
    with pytest.raises(ModelCheckError):
        model_check.access_figure(macro_wave(stop=60.0), VDD, model_check.MACRO_STARTS_NS, model_check.MACRO_EXPECT)


def test_error_pct_in_both_directions():
    assert model_check.error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert model_check.error_pct(4.5, 5.0) == pytest.approx(10.0)
    assert model_check.error_pct(5.0, 4.0) == pytest.approx(25.0)


# =============================================================================
# Parameter file and model
# =============================================================================

def params_file(path, drop=None, garble=None):
    lines = ["# test parameters", ""]
    for name, value in PARAMS.items():
        if name == drop:
            continue
        lines.append(f"{name}  {'1.2x' if name == garble else value}  # from the test")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_write_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_check.write_parameters(path, PARAMS, "tt")
    text = path.read_text()
    assert text.startswith("# Array model parameters, written by tools/model_check.py")
    for name, value in PARAMS.items():
        assert f"\n{name}" in text and f"{value:.4f}" in text
    with pytest.raises(ModelCheckError):
        model_check.write_parameters(path, {k: v for k, v in PARAMS.items() if k != "sense_to_out_ns"}, "tt")
    with pytest.raises(ModelCheckError):
        model_check.write_parameters(path, dict(PARAMS, rbl_slew_mv_per_ns=float("inf")), "tt")


@pytest.fixture(scope="module")
def march_vvp(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("march") / "march.vvp"
    sources = [os.path.join(ROOT, path) for path in
               ("model/march_tb.sv", "model/oshskewread.sv", "model/skewread_array.sv", "rtl/rdctl.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], check=True)
    return vvp


def run_march(vvp, params):
    return subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}"], capture_output=True, text=True)


def test_march_reads_back_and_times_from_the_equations(march_vvp, tmp_path):
    run = run_march(march_vvp, params_file(tmp_path / "params.txt"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert model_check.printed(run.stdout, "failed_reads") == 0
    # E1, then SAE, then the sense-to-output delay
    assert model_check.printed(run.stdout, "access_ns") == pytest.approx(CLOCK + 0.45 + 1.2, abs=0.002)


def test_march_access_does_not_depend_on_the_clock_high_time(march_vvp, tmp_path):
    params = params_file(tmp_path / "params.txt")
    for share in ("0.45", "0.55"):
        run = subprocess.run(["vvp", "-n", str(march_vvp), f"+model_params={params}", f"+clock_high={share}"],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
        assert model_check.printed(run.stdout, "failed_reads") == 0
        assert model_check.printed(run.stdout, "access_ns") == pytest.approx(CLOCK + 0.45 + 1.2, abs=0.002)


def test_march_fails_reads_when_the_trip_exceeds_the_read_1_differential(march_vvp, tmp_path):
    # 1000 mV/ns over a 1.05 ns window against a 1200 mV trip: every read-1 reads 0
    params = dict(PARAMS, rbl_slew_mv_per_ns=1000.0, trip_mean_mv=1200.0, trip_sigma_mv=0.0)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(f"{name} {value}" for name, value in params.items()) + "\n")
    run = run_march(march_vvp, path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert model_check.printed(run.stdout, "failed_reads") > 100


@pytest.mark.parametrize("drop, garble", [("trip_sigma_mv", None), ("supply_v", None), (None, "sae_delay_ns")])
def test_model_parameter_reader_fails(march_vvp, tmp_path, drop, garble):
    run = run_march(march_vvp, params_file(tmp_path / "params.txt", drop=drop, garble=garble))
    assert run.returncode != 0
    assert "skewread_array" in run.stdout + run.stderr


def test_model_parameter_reader_fails_without_a_file(march_vvp, tmp_path):
    assert run_march(march_vvp, tmp_path / "none.txt").returncode != 0
    run = subprocess.run(["vvp", "-n", str(march_vvp)], capture_output=True, text=True)
    assert run.returncode != 0


COLLISION_TB = """
`timescale 1ns / 1ps
module collision_tb;
    logic CLK = 0, RST_N = 0, RE = 0, WE = 0;
    logic [6:0] RA = 0, WA = 0;
    logic [15:0] DIN = 0;
    logic [15:0] DOUT;
    logic READY;
    oshskewread dut (.CLK(CLK), .RST_N(RST_N), .RE(RE), .RA(RA), .WE(WE), .WA(WA), .DIN(DIN),
                     .SKEW(2'b10), .DOUT(DOUT), .READY(READY));
    always #1.25 CLK = !CLK;
    task automatic access(input int write_row, input logic [15:0] data, input int read_row);
        WE = 1; WA = write_row; DIN = data; RE = read_row >= 0; RA = read_row >= 0 ? read_row : 0;
        @(posedge CLK);
        #9.75;
    endtask
    initial begin
        #5.1 RST_N = 1;
        #14.9;
        #1.0;
        access(5, 16'h1234, -1);
        access(6, 16'h00ff, 5);
        $display("other_row = %h", DOUT);
        access(6, 16'hffff, 6);
        $display("same_row = %h", DOUT);
        access(7, 16'h0000, 6);
        $display("after = %h", DOUT);
        $finish;
    end
endmodule
"""


def test_read_of_the_row_written_in_the_same_access_is_undefined(tmp_path):
    bench = tmp_path / "collision_tb.sv"
    bench.write_text(COLLISION_TB)
    vvp = tmp_path / "collision.vvp"
    sources = [os.path.join(ROOT, path) for path in ("model/oshskewread.sv", "model/skewread_array.sv", "rtl/rdctl.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench), *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params_file(tmp_path / 'params.txt')}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "other_row = 1234" in run.stdout
    assert "same_row = xxxx" in run.stdout
    assert "after = ffff" in run.stdout


def test_committed_tt_parameters_run_the_march(march_vvp):
    path = os.path.join(ROOT, "model", "params_tt.txt")
    with open(path) as stream:
        assert stream.readline().startswith("# Array model parameters, written by tools/model_check.py")
    run = run_march(march_vvp, path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert model_check.printed(run.stdout, "failed_reads") == 0


def test_command_fails_without_its_environment_or_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_check.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert model_check.main() == 1


STEERING_TB = r"""
`timescale 1ns / 1ps
module steering_tb;
    logic CLK = 0, PCH_B = 0, RWL_EN = 0, SAE_EN = 0, SEL0 = 1;
    logic EN0A = 0, EN0B = 0, EN1A = 0, EN1B = 0, WEN = 0, WWL_EN = 0;
    logic [6:0] RA_Q = 0, WA_Q = 0;
    logic [15:0] DIN_Q = 0;
    wire [15:0] DOUT;
    skewread_array array (.*);
    always #1.25 CLK = !CLK;
    task automatic read(input logic sel0, input logic [3:0] branches, input string label);
        @(posedge CLK);
        {SEL0, EN0A, EN0B, EN1A, EN1B} = {sel0, branches};
        PCH_B = 1; RWL_EN = 1; SAE_EN = 1; RA_Q = 5;
        @(posedge CLK);
        RWL_EN = 0; SAE_EN = 0;
        @(posedge CLK);
        PCH_B = 0;
        #3;
        $display("%s = %h", label, DOUT);
    endtask
    initial begin
        @(posedge CLK);
        WA_Q = 5; DIN_Q = 16'h00ff; WEN = 1;
        @(posedge CLK) WWL_EN = 1;
        @(posedge CLK) begin WWL_EN = 0; WEN = 0; end
        read(1, 4'b0100, "s2");
        read(1, 4'b0000, "symmetric");
        read(1, 4'b0001, "wrong_side");
        read(0, 4'b0100, "wrong_polarity");
        read(1, 4'b1100, "s3");
        $finish;
    end
endmodule
"""


def test_steering_sets_the_trip_and_the_output_polarity(tmp_path):
    # sigma 0, so every column trips at the scaled mean
    params = tmp_path / "params.txt"
    params.write_text("\n".join(f"{name} {value}" for name, value in dict(PARAMS, trip_sigma_mv=0.0).items()) + "\n")
    bench = tmp_path / "steering_tb.sv"
    bench.write_text(STEERING_TB)
    vvp = tmp_path / "steering.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench), os.path.join(ROOT, "model/skewread_array.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "s2 = 00ff" in run.stdout
    assert "s3 = 00ff" in run.stdout
    # read-0s droop 8 mV/ns more than the reference, so an unskewed latch reads them as 1
    assert "symmetric = ffff" in run.stdout
    assert "wrong_side = ffff" in run.stdout
    assert "wrong_polarity = ff00" in run.stdout
