# -----------------------------------------------------------------------------
# array.py  writes the critical column and the row loads
# -----------------------------------------------------------------------------
"""python3 -m tools.array writes benches/array.spice from the accessed rows of the pattern sequence."""

import re
import sys
from pathlib import Path

from . import sequence

SLICE_ROWS = (0, 1, 2, 3)
CELLS = Path(__file__).resolve().parent.parent / "cells"
CONTROLS = {"asa": ("SAE", "EN0A", "EN0B", "EN1A", "EN1B", "SEL0"), "rblpre": ("PCH_B",), "wdrv": ("WEN", "DIN")}
COLUMN_CONTROLS = ("PCH_B", "SAE", "EN0A", "EN0B", "EN1A", "EN1B", "SEL0", "WEN")
INPUTS = ["CLK", "RST_N", "RE", *(f"RA{bit}" for bit in range(7)), "WE", *(f"WA{bit}" for bit in range(7)),
          *(f"DIN{bit}" for bit in range(sequence.WIDTH)), "SKEW0", "SKEW1"]


def accessed():
    return [sequence.address(sector, local) for sector in (0, 1) for local in sequence.LOCAL_ROWS]


def wrapped(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent.rstrip()
        line = f"{line} {word}" if line else word
    return lines + [line]


def column():
    reads = [f"RWL{row}" for row in range(128)]
    writes = [f"WWL{row}" for row in accessed()]
    ports = ["RBL0", "RBL1", "WBL", "WBLB", "RBLN0", "RBLN1", "QF0", "QF1", *reads, *writes,
             "PCH_B", "SAE", "EN0A", "EN0B", "EN1A", "EN1B", "SEL0", "DIN", "WEN", "DOUT", "VPWR", "VSS"]
    lines = ["* " + "=" * 77, "* Critical column", "* " + "=" * 77,
             "* Sixteen full cells a sector (four of them in the slice), and read-port",
             "* stacks on the other 48 rows whose Q is QF0 or QF1.", ""]
    lines += wrapped([".subckt", "column", *ports])
    slice_rows = [sequence.address(sector, local) for sector in (0, 1) for local in SLICE_ROWS]
    lines += [""] + wrapped(["XSLICE", "RBL0", "RBL1", "WBL", "WBLB", *(f"RWL{row}" for row in slice_rows),
                             *(f"WWL{row}" for row in slice_rows), "PCH_B", "SAE", "EN0A", "EN0B", "EN1A", "EN1B",
                             "SEL0", "DOUT", "VPWR", "VSS", "slice"])
    lines += ["", "* full cells outside the slice"]
    for row in accessed():
        if row not in slice_rows:
            lines.append(f"XB{row} WBL WBLB WWL{row} RBL{row >> 6} RWL{row} VPWR VSS bitcell")
    lines += ["", "* read-port stacks"]
    for row in range(128):
        if row not in accessed():
            lines.append(f"XP{row} RBL{row >> 6} RWL{row} QF{row >> 6} VSS rdport")
    lines += ["", "* write driver and wires",
              "XWDRV DIN WEN WBL WBLB VPWR VSS wdrv",
              "XRW0 RBL0 WBL WBLB RBLN0 VSS rblwire60",
              "XRW1 RBL1 WBL WBLB RBLN1 VSS rblwire60",
              "XWW WBL WBLB VSS wblwire",
              "XWL WBL WBLB VSS wblload",
              ".ends column", ""]
    return lines


def rows():
    """Wordline loads of the other 15 columns; rows with no full cell here carry the 16th column's write gates too."""
    ports = [f"RWL{row}" for row in range(128)] + [f"WWL{row}" for row in range(128)] + ["VSS"]
    slice_rows = [sequence.address(sector, local) for sector in (0, 1) for local in SLICE_ROWS]
    lines = ["* " + "=" * 77, "* Wordline loads", "* " + "=" * 77,
             "* The rows of the drawn slice take the loads without this column's share of",
             "* row wire, which its extraction holds.", ""]
    lines += wrapped([".subckt", "rowloads", *ports])
    for row in range(128):
        drawn = "d" if row in slice_rows else ""
        lines.append(f"XLR{row} RWL{row} VSS rwlload15{drawn}")
        lines.append(f"XLW{row} WWL{row} VSS wwlload{15 if row in accessed() else 16}{drawn}")
    return lines + [".ends rowloads", ""]


def gates(cell, pin):
    """{kind: (total width, total width x length)} of the kit devices whose gate is the cell's port pin."""
    text = (CELLS / f"{cell}.spice").read_text()
    found = {}
    for line in text.replace("\n+", " ").split("\n"):
        words = re.sub(r"\s\$\s.*", "", line).split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[2] != pin:
            continue
        kind = re.fullmatch(r"sky130_fd_pr__([np])fet_01v8\w*", words[5])
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if kind:
            width, length = float(values["w"]), float(values["l"])
            total = found.get(kind[1], (0.0, 0.0))
            found[kind[1]] = (total[0] + width, total[1] + width * length)
    return found


def colloads(count):
    """The control and data inputs of the other columns as gate loads, one wide device a pin and kind."""
    pins = list(COLUMN_CONTROLS)
    data = [f"DIN_Q{bit}" for bit in range(sequence.WIDTH - count, sequence.WIDTH)]
    name = f"colloads{count}"
    lines = ["* " + "=" * 77, f"* Control loads of {count} other columns", "* " + "=" * 77,
             "* Each device has the summed gate width and area of that pin's gates in one",
             "* column, times the number of columns, with source and drain on its rail.",
             "* Each control line also carries its wire, 48 um along the columns and the",
             "* run from the controller, estimated at 15 fF. The lines that enter the",
             "* drawn slice carry 0.5 fF less for each simulated column, since its",
             "* extraction holds that column's 3 um of each.", ""]
    lines += wrapped([".subckt", name, *pins, *data, "VDD", "VSS"])
    for cell, cell_pins in CONTROLS.items():
        for pin in cell_pins:
            for node in data if pin == "DIN" else [pin]:
                for kind, (width, area) in sorted(gates(cell, pin).items()):
                    rail = "VSS" if kind == "n" else "VDD"
                    total, length = width * (1 if pin == "DIN" else count), area / width
                    columns = 1 if pin == "DIN" else count
                    lines.append(f"XL{kind}{node} {rail} {node} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 "
                                 f"w={total:.3f} l={length:.3f} ad={total * 0.29:.3f} as={total * 0.29:.3f} "
                                 f"pd={2 * (total + 0.29):.3f} ps={2 * (total + 0.29):.3f}"
                                 f" $ {pin} gates of {cell} in {columns} column" + "s" * (columns > 1))
    drawn = {pin for cell in ("asa", "rblpre") for pin in CONTROLS[cell]}
    lines += [f"CW{pin} {pin} VSS {{{15 - 0.5 * (sequence.WIDTH - count) * (pin in drawn):g}f*sw_fox_cap}}" for pin in pins]
    return lines + [f".ends {name}", ""]


def rowpath():
    """Controller, both decoders and the wordline loads, on one supply.

    The supply is VPWR, not VDD: on an instance line of over 100 nodes ngspice takes a node named like the
    parameter vdd for that parameter, and the decoders' lines have 138."""
    reads, writes = [f"RWL{row}" for row in range(128)], [f"WWL{row}" for row in range(128)]
    controls = [*COLUMN_CONTROLS, *(f"DIN_Q{bit}" for bit in range(sequence.WIDTH)), "READY"]
    lines = ["* " + "=" * 77, "* Row path", "* " + "=" * 77, ""]
    lines += wrapped([".subckt", "rowpath", *INPUTS, *reads, *writes, *controls, "VPWR", "VSS"])
    lines += wrapped(["XCTL", *INPUTS, *(f"RA_Q{bit}" for bit in range(7)), *(f"WA_Q{bit}" for bit in range(7)),
                      *(f"DIN_Q{bit}" for bit in range(sequence.WIDTH)), "PCH_B", "RWL_EN", "SAE", "SEL0",
                      "EN0A", "EN0B", "EN1A", "EN1B", "WEN", "WWL_EN", "READY", "VPWR", "VSS", "control"])
    lines += wrapped(["XRDEC", *(f"RA_Q{bit}" for bit in range(7)), "RWL_EN", *reads, "VPWR", "VSS", "rowdec"])
    lines += wrapped(["XWDEC", *(f"WA_Q{bit}" for bit in range(7)), "WWL_EN", *writes, "VPWR", "VSS", "rowdec"])
    lines += wrapped(["XROWS", *reads, *writes, "VSS", "rowloads"])
    lines += ["", "* wires of the controller's outputs to the decoders, write drivers and pin"]
    lines += [f"CW{net} {net} VSS {{10f*sw_fox_cap}}" for net in ("RWL_EN", "WWL_EN", *(f"RA_Q{bit}" for bit in range(7)),
                                                                   *(f"WA_Q{bit}" for bit in range(7)))]
    lines += [f"CWDIN_Q{bit} DIN_Q{bit} VSS {{8f*sw_fox_cap}}" for bit in range(sequence.WIDTH)]
    lines += ["CWREADY READY VSS {5f*sw_fox_cap}"]
    return lines + [".ends rowpath", ""]


def macro(columns):
    """Row path, the simulated columns side by side, and the other columns as loads.

    Column k reads DIN_Qk and drives DOUTk. Neighbouring simulated columns couple to each other's read
    bitlines; the outer neighbours are quiet precharged lines (RBLN pins)."""
    name = "macro" if columns == 1 else f"macro{columns}"
    reads, writes = [f"RWL{row}" for row in range(128)], [f"WWL{row}" for row in range(128)]
    controls = list(COLUMN_CONTROLS)
    probes = [f"{pin}{tag}" for tag in map(str, range(columns)) for pin in ("RBL0_", "RBL1_", "QF0_", "QF1_", "DOUT")]
    lines = ["* " + "=" * 77, f"* Macro with {columns} simulated column" + "s" * (columns > 1), "* " + "=" * 77, ""]
    lines += wrapped([".subckt", name, *INPUTS, "READY", *probes, "RBLN0", "RBLN1", "VDDR", "VDDC", "VSS"])
    lines += wrapped(["XROW", *INPUTS, *reads, *writes, *controls, *(f"DIN_Q{bit}" for bit in range(sequence.WIDTH)),
                      "READY", "VDDR", "VSS", "rowpath"])
    for index in range(columns):
        left = [f"RBL0_{index - 1}", f"RBL1_{index - 1}"] if index else ["RBLN0", "RBLN1"]
        lines += wrapped([f"XCOL{index}", f"RBL0_{index}", f"RBL1_{index}", f"WBL{index}", f"WBLB{index}", *left,
                          f"QF0_{index}", f"QF1_{index}", *reads, *(f"WWL{row}" for row in accessed()), *controls[:7],
                          f"DIN_Q{index}", "WEN", f"DOUT{index}", "VDDC", "VSS", "column"])
    lines += wrapped(["XLOADS", *controls, *(f"DIN_Q{bit}" for bit in range(columns, sequence.WIDTH)), "VDDR", "VSS",
                      f"colloads{sequence.WIDTH - columns}"])
    return lines + [f".ends {name}", ""]


def text():
    head = ["* array.spice  critical column, row path and array loads",
            "* Generated by tools/array.py (python3 -m tools.array) from the pattern",
            "* sequence and the control gates of cells/asa, rblpre and wdrv; do not edit.", ""]
    return "\n".join(head + column() + rows() + colloads(16) + colloads(15) + colloads(14) + rowpath() + macro(1) + macro(2))


def main(folder="benches"):
    Path(folder, "array.spice").write_text(text())


if __name__ == "__main__":
    main(*sys.argv[1:])
