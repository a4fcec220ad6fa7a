# -----------------------------------------------------------------------------
# test_loads.py  loads cut from an extracted column
# -----------------------------------------------------------------------------

import re

import pytest

from tools import loads
from tools.loads import ExtractionError

PER_ROW_FF = {0: 0.20, 1: 0.30}     # bitline wire a row, unequal so a swapped sector shows
LATCH_FF = {0: 5.0, 1: 7.0}         # bitline wire in the latch, the same in column and slice


def netlist(rows, name):
    """A small extracted netlist in Magic's form: the read ports of the given rows, their pass gates and wire."""
    lines = [f"* {name}, extracted by Magic", f".subckt {name} RBL0 RBL1 WBL WBLB DIN SAE PCH_B EN0A EN0B EN1A EN1B SEL0 WEN VDD VSS"]
    count = 0

    def device(drain, gate, source, body, model, width, length=0.15):
        nonlocal count
        lines.append(f"X{count} {drain} {gate} {source} {body} sky130_fd_pr__{model}_01v8 "
                     f"ad=0.06 pd=0.7 as=0.09 ps=1.2 w={width} l={length}")
        count += 1

    for row in rows:
        sector = row // 64
        device(f"RBL{sector}", f"RWL{row}", f"xc{row}_xrp_mid", "VSS", "nfet", 0.42)
        device(f"xc{row}_xrp_mid", f"xc{row}_q", "VSS", "VSS", "nfet", 0.42)
        device("WBL", f"WWL{row}", f"xc{row}_q", "VSS", "nfet", 0.55)
        device("WBLB", f"WWL{row}", f"xc{row}_qb", "VSS", "nfet", 0.55)
        lines.append(f"Cr{row} RWL{row} VSS 0.1f")
        lines.append(f"Cw{row} WWL{row} VSS 0.15f")
    device("xsa_saeb", "SAE", "VSS", "VSS", "nfet", 0.84)
    device("xsa_saeb", "SAE", "VDD", "VDD", "pfet", 1.68)
    device("RBL0", "PCH_B", "VDD", "VDD", "pfet", 0.84)
    device("xwd_dinb", "DIN", "VSS", "VSS", "nfet", 0.42, 0.15)
    for net in ("EN0A", "EN0B", "EN1A", "EN1B", "SEL0", "WEN"):
        device(f"x_{net.lower()}", net, "VSS", "VSS", "nfet", 1.0)
    for sector in (0, 1):
        in_sector = sum(1 for row in rows if row // 64 == sector)
        lines.append(f"Cb{sector} RBL{sector} VSS {LATCH_FF[sector] + PER_ROW_FF[sector] * in_sector:.4f}f")
    lines += ["Cs SAE VSS 0.3f", "Cp PCH_B VSS 0.25f", "Cd DIN VSS 0.2f", ".ends", ""]
    return "\n".join(lines)


@pytest.fixture
def files(tmp_path):
    column = tmp_path / "column.spice"
    slice_ = tmp_path / "slice.spice"
    column.write_text(netlist(range(128), "column"))
    slice_.write_text(netlist([0, 1, 2, 3, 64, 65, 66, 67], "slice"))
    return column, slice_


def test_rest_is_the_other_rows_wire_for_each_sector(files):
    column, slice_ = (loads.parse(path) for path in files)
    for sector in (0, 1):
        lines, rest = loads.bitline_rest(column, slice_, sector)
        assert rest == pytest.approx(60 * PER_ROW_FF[sector], abs=1e-6)
        assert sum(line.startswith("XA") for line in lines) == 60
        assert sum(line.startswith("XS") for line in lines) == 60
        assert any(line.startswith(f"XA{64 * sector + 63} RBL VSS") for line in lines)
        assert not any(line.startswith(f"XA{64 * sector + 3} ") for line in lines)


def test_rest_ports_hold_one_with_the_wordline_low(files):
    column, slice_ = (loads.parse(path) for path in files)
    lines, _ = loads.bitline_rest(column, slice_, 1)
    access = next(line for line in lines if line.startswith("XA100 "))
    storage = next(line for line in lines if line.startswith("XS100 "))
    assert access.split()[1:5] == ["RBL", "VSS", "M100", "VSS"]
    assert storage.split()[1:5] == ["M100", "VDD", "VSS", "VSS"]
    assert "w=0.42" in access and "ad=0.06" in access


def test_wordline_loads_scale_with_the_columns(files):
    column = loads.parse(files[0])
    text = "\n".join(loads.row_loads(column, 15))
    read = re.search(r"\.subckt rwlload15 WL VSS\n(.*?)\.ends", text, re.S)[1]
    write = re.search(r"\.subckt wwlload15 WL VSS\n(.*?)\.ends", text, re.S)[1]
    assert "w=6.300" in read and "CW WL VSS 1.5000f" in read
    assert "w=16.500" in write and "CW WL VSS 2.2500f" in write


def test_control_loads_keep_each_kind_on_its_rail(files):
    column = loads.parse(files[0])
    text = "\n".join(loads.column_loads(column, 13))
    sae = [line for line in text.splitlines() if line.startswith("XGSAE_")]
    assert any(line.split()[1] == "VSS" and "w=10.920" in line for line in sae)
    assert any(line.split()[1] == "VDD" and "w=21.840" in line for line in sae)
    assert f"CWSAE SAE VSS {13 * 0.3:.4f}f" in text
    assert f"CRSAE SAE VSS {{{loads.CONTROLLER_RUN_FF:g}f*sw_fox_cap}}" in text
    assert "DIN_Q3" in text and "DIN_Q2" not in text.split("\n")[0]


def test_whole_file_names_both_sectors(files, tmp_path):
    out = tmp_path / "loads.spice"
    assert loads.main(["--column", str(files[0]), "--slice", str(files[1]), "--out", str(out)]) == 0
    body = out.read_text()
    assert ".subckt bitline_rest0 RBL VDD VSS" in body and ".subckt bitline_rest1 RBL VDD VSS" in body
    assert "rbl0_slice_ff=5.8000" in body and "rbl1_slice_ff=8.2000" in body
    assert "rbl0_wire_ff=17.8000" in body and "rbl1_wire_ff=26.2000" in body
    ports = body.split(".subckt sector_ports1 RBL VDD VSS")[1].split(".ends")[0]
    assert ports.count("\nXA") == 64 and "CW" not in ports


def test_slice_holding_more_than_the_column_fails(files):
    column, slice_ = (loads.parse(path) for path in files)
    with pytest.raises(ExtractionError):
        loads.bitline_rest(slice_, column, 0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError):
        loads.parse(tmp_path / "absent.spice")
    assert loads.main(["--column", str(tmp_path / "absent.spice"), "--slice", str(tmp_path / "absent.spice"),
                       "--out", str(tmp_path / "out.spice")]) == 1


def test_garbled_line_fails(files, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(files[0].read_text().replace("Cs SAE VSS 0.3f", "Cs SAE VSS zero"))
    with pytest.raises(ExtractionError):
        loads.parse(bad)
    bad.write_text(files[0].read_text().replace("Cs SAE VSS 0.3f", "R1 SAE VSS 10"))
    with pytest.raises(ExtractionError):
        loads.parse(bad)


def test_row_without_read_port_fails(files, tmp_path):
    column = loads.parse(files[0])
    column.devices = [device for device in column.devices if device.gate != "RWL70"]
    with pytest.raises(ExtractionError):
        loads.bitline_rest(column, loads.parse(files[1]), 1)


# =============================================================================
# Shares of the rblcap bench
# =============================================================================

from tools import rblshares


def run_folder(tmp_path, files, sector):
    (tmp_path / "cells.spice").write_text("* kit cells first\n.subckt other A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                                          + files[0].read_text())
    (tmp_path / "run.log").write_text(f"hold_v = 1.79\ncap_ff = 5.0000e+01\nports_ff = 1.2000e+01\ncal_ff = 50\n"
                                      f"sector_measured = {sector:.6e}\n")
    return tmp_path


def test_shares_take_the_wire_of_the_measured_sector(files, tmp_path):
    for sector in (0, 1):
        figures = rblshares.shares(run_folder(tmp_path, files, sector))
        wire = LATCH_FF[sector] + 64 * PER_ROW_FF[sector]
        assert figures["wire_ff"] == pytest.approx(wire)
        assert figures["sense_ff"] == pytest.approx(50 - 12 - wire)


def test_shares_fail_without_a_figure_or_netlist(files, tmp_path):
    folder = run_folder(tmp_path, files, 0)
    (folder / "run.log").write_text("cap_ff = 50\nsector_measured = 0\n")
    with pytest.raises(ExtractionError):
        rblshares.shares(folder)
    run_folder(tmp_path, files, 0)
    (folder / "cells.spice").write_text("* no column here\n")
    with pytest.raises(ExtractionError):
        rblshares.shares(folder)


# =============================================================================
# Read bench array
# =============================================================================

def array_netlist(tmp_path, rows=(5, 63)):
    """Three columns of bitcells in Magic's flat form: write core, read port and a little wire."""
    lines = ["* columns3, extracted by Magic", ".subckt columns3 RBL0_0 RBL0_1 RBL0_2 WBL_0 WBLB_0 VDD VSS"]
    count = 0

    def device(*nodes, model="nfet"):
        nonlocal count
        lines.append(f"X{count} {' '.join(nodes)} sky130_fd_pr__{model}_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7")
        count += 1

    for column in range(3):
        for row in rows:
            cell = f"xcol{column}_xc{row}_"
            device(f"WBL_{column}", f"WWL{row}", cell + "q", "VSS")
            device(f"WBLB_{column}", f"WWL{row}", cell + "qb", "VSS")
            device(cell + "q", cell + "qb", "VSS", "VSS")
            device(cell + "qb", cell + "q", "VSS", "VSS")
            device(cell + "q", cell + "qb", "VDD", "VDD", model="pfet")
            device(cell + "qb", cell + "q", "VDD", "VDD", model="pfet")
            device(f"RBL0_{column}", f"RWL{row}", cell + "xrp_mid", "VSS")
            device(cell + "xrp_mid", cell + "q", "VSS", "VSS")
            lines.append(f"Cq{column}{row} RBL0_1 {cell}q 0.01f")
    lines += ["Cn RBL0_0 RBL0_1 0.8f", ".ends", ""]
    path = tmp_path / "columns3.spice"
    path.write_text("\n".join(lines))
    return loads.parse(path)


def test_cut_ties_the_outer_cells_and_keeps_the_middle_whole(tmp_path):
    array = array_netlist(tmp_path)
    data = {0: {5: 1, 63: 0}, 2: {5: 0, 63: 1}}
    lines, cores = loads.neighbour_cut(array, data, reads={63})
    text = "\n".join(lines)
    assert cores == 2 * (6 * 2 + 1)
    assert sum(line.startswith("X") for line in lines) == len(array.devices) - cores
    assert "xcol1_xc5_qb" in text and "xcol0_xc5_q" not in text and "xcol2_xc63_qb" not in text
    caps = [line.split()[1:3] for line in lines if line.startswith("C")]
    assert caps[:2] == [["RBL0_1", "VDD"], ["RBL0_1", "VSS"]]
    assert caps[4:6] == [["RBL0_1", "VSS"], ["RBL0_1", "VDD"]]
    assert caps[2:4] == [["RBL0_1", "xcol1_xc5_q"], ["RBL0_1", "xcol1_xc63_q"]]
    assert "RBL0_0 RBL0_1 0.8f" in text
    read = [line for line in lines if " RWL63 " in line and "RBL0_0" in line]
    assert len(read) == 1
    storage = [line for line in lines if line.split()[1] == "xcol0_xc63_xrp_mid"]
    assert storage and storage[0].split()[2] == "VSS"
    assert not any(line.split()[1:2] == ["xcol0_xc5_xrp_mid"] for line in lines)


def test_cut_fails_without_a_cell(tmp_path):
    array = array_netlist(tmp_path)
    with pytest.raises(ExtractionError):
        loads.neighbour_cut(array, {0: {7: 1}}, reads={63})
