# -----------------------------------------------------------------------------
# test_hrhc.py  naming of the maximum-capacitance extraction
# -----------------------------------------------------------------------------

import pytest

from tools import hrhc
from tools.hrhc import NamingError

RAW = """* NGSPICE file created from columns3_flat.ext - technology: sky130A

.subckt columns3_flat
X0 RBL0_1 RWL5 xcol1.xc5.a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.04 ps=0.6 w=0.42 l=0.15
X1 xcol1.xc5.a_10_20# xcol1.xc5.Q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.04 pd=0.6 as=0.09 ps=1.2 w=0.42 l=0.15
X2 xcol1.xc5.QB xcol1.xc5.Q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.55 l=0.15
C0 RBL0_1 VSS 1.5e-14
C1 RBL0_1 xcol1.xc5.Q 2.5e-17
C2 a_1_2# VSS 1.0e-16
.ends
"""

SCHEMATIC = """* columns3.spice
.subckt columns3 RBL0_1 RWL5
+ VSS
XCOL1 RBL0_1 RWL5 VSS column
.ends columns3
"""


@pytest.fixture
def files(tmp_path):
    raw = tmp_path / "raw.spice"
    schematic = tmp_path / "columns3.spice"
    raw.write_text(RAW)
    schematic.write_text(SCHEMATIC)
    return raw, schematic, tmp_path / "out.spice"


def test_paths_become_schematic_names_and_ports_keep_their_order(files):
    raw, schematic, out = files
    assert hrhc.main([str(raw), str(schematic), "columns3", str(out)]) == 0
    text = out.read_text()
    assert ".subckt columns3 RBL0_1 RWL5 VSS" in text
    assert "X1 xcol1_xc5_a_10_20# xcol1_xc5_q VSS VSS" in text
    assert "C1 RBL0_1 xcol1_xc5_q 2.5e-17" in text
    assert "C0 RBL0_1 VSS 1.5e-14" in text
    assert "xcol1.xc5" not in text


def test_values_are_left_alone():
    assert hrhc.net_name("1.5e-14") == "1.5e-14"
    assert hrhc.net_name("a_1_2#") == "a_1_2#"
    assert hrhc.net_name("xc5.QB") == "xc5_qb"


def test_missing_port_fails(files):
    raw, schematic, out = files
    schematic.write_text(SCHEMATIC.replace("+ VSS", "+ VSS DOUT_1"))
    assert hrhc.main([str(raw), str(schematic), "columns3", str(out)]) == 1
    assert not out.exists()


def test_missing_or_garbled_input_fails(files, tmp_path):
    raw, schematic, out = files
    assert hrhc.main([str(tmp_path / "absent"), str(schematic), "columns3", str(out)]) == 1
    raw.write_text(RAW.replace("C2 a_1_2# VSS 1.0e-16", "R2 a_1_2# VSS 10"))
    assert hrhc.main([str(raw), str(schematic), "columns3", str(out)]) == 1
    raw.write_text("* nothing\n")
    assert hrhc.main([str(raw), str(schematic), "columns3", str(out)]) == 1
    with pytest.raises(NamingError):
        hrhc.schematic_ports(schematic, "column")
