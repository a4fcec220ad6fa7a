# -----------------------------------------------------------------------------
# loads.py  bench loads cut from the column's extraction
# -----------------------------------------------------------------------------
"""python3 -m tools.loads writes build/extracted/loads.spice from the extracted column and slice.

Every wire that a bench books outside its simulated column comes from here, so the benches carry
the drawn cell's wiring and no hand estimate: the rest of each read bitline for the trip bench, and
the wordline and control loads of the columns that a bench does not simulate."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROWS = 64
SLICE_ROWS = 4
CONTROLS = ("PCH_B", "SAE", "EN0A", "EN0B", "EN1A", "EN1B", "SEL0", "WEN")
OTHER_COLUMNS = (16, 15, 13)

# The run of each controller output from the controller, up the decoders'
# side to the latch row or the write drivers, lies outside every drawn
# column. It is the one estimate left, about 100 um of metal3.
CONTROLLER_RUN_FF = 12.0


class ExtractionError(Exception):
    """The extracted netlist is missing, garbled or lacks a net that a load needs."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict

    def line(self, name, drain, gate, source, body):
        values = " ".join(f"{key}={self.params[key]:g}" for key in ("w", "l", "ad", "as", "pd", "ps") if key in self.params)
        return f"{name} {drain} {gate} {source} {body} {self.model} {values}"


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    caps: list = field(default_factory=list)

    def wire_ff(self, net):
        """All extracted capacitance on a net, in fF."""
        if net not in self.nets():
            raise ExtractionError(f"{self.name}: no net {net}")
        return 1e15 * sum(value for first, second, value in self.caps if net in (first, second))

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        for first, second, _ in self.caps:
            found |= {first, second}
        return found

    def gated(self, net):
        return [device for device in self.devices if device.gate == net]


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}[match[2]]
    return float(match[1]) * scale


def parse(path, name=None):
    """A subcircuit of an extracted netlist, the first or the one named: its ports, MOS devices and capacitors."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    text = path.read_text().replace("\n+", " ")
    netlist = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{path}: nested subcircuit")
            if name is None or words[1] == name:
                netlist = Netlist(words[1], words[2:])
        elif netlist is None:
            continue
        elif head == ".ends":
            break
        elif head.startswith("x") and len(words) >= 6 and "fet" in words[5]:
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                params[key.lower()] = number(value)
            if "w" not in params or "l" not in params:
                raise ExtractionError(f"{path}: device without w or l: {line.strip()}")
            netlist.devices.append(Device(words[0], *words[1:6], params))
        elif head.startswith("c") and len(words) >= 4:
            netlist.caps.append((words[1], words[2], number(words[3])))
        else:
            raise ExtractionError(f"{path}: unread line: {line.strip()}")
    if netlist is None or not netlist.devices:
        raise ExtractionError(f"{path}: no subcircuit {name or ''} with devices")
    return netlist


# =============================================================================
# Read ports
# =============================================================================

def read_port(netlist, row, bitline):
    """The (access, storage) devices of a row's read port: RWL on the access device, Q on the storage device."""
    access = [device for device in netlist.gated(f"RWL{row}") if bitline in (device.drain, device.source)]
    if len(access) != 1:
        raise ExtractionError(f"{netlist.name}: row {row} has {len(access)} access devices on {bitline}")
    middle = access[0].source if access[0].drain == bitline else access[0].drain
    storage = [device for device in netlist.devices if device is not access[0] and middle in (device.drain, device.source)]
    if len(storage) != 1 or "VSS" not in (storage[0].drain, storage[0].source):
        raise ExtractionError(f"{netlist.name}: row {row} has no single storage device under its access device")
    return access[0], storage[0]


def ports(column, sector, rows, name):
    """Subcircuit of a sector's read ports on the given local rows, with RWL low and the cell holding 1."""
    bitline = f"RBL{sector}"
    lines = [f".subckt {name} RBL VDD VSS"]
    for local in rows:
        row = ROWS * sector + local
        access, storage = read_port(column, row, bitline)
        lines.append(access.line(f"XA{row}", "RBL", "VSS", f"M{row}", "VSS"))
        lines.append(storage.line(f"XS{row}", f"M{row}", "VDD", "VSS", "VSS"))
    return lines


def bitline_rest(column, slice_, sector):
    """Subcircuit of one sector's read bitline beyond the slice: its read ports and wire, from the column.

    The ports keep their extracted sizes, with RWL low and the cell holding 1, the leakier state. The
    wire is the column's bitline capacitance less the slice's, which hold the same latch and the same
    first rows, so the difference is the wire of the other rows."""
    bitline = f"RBL{sector}"
    rest_ff = column.wire_ff(bitline) - slice_.wire_ff(bitline)
    if rest_ff <= 0:
        raise ExtractionError(f"{bitline}: the column holds no more wire than the slice ({rest_ff:.3f} fF)")
    lines = ports(column, sector, range(SLICE_ROWS, ROWS), f"bitline_rest{sector}")
    lines.append(f"CW RBL VSS {rest_ff:.4f}f")
    lines.append(f".ends bitline_rest{sector}")
    return lines, rest_ff


# =============================================================================
# Loads of the columns not simulated
# =============================================================================

def gate_load(devices, count, node, rail_of):
    """One device of each kind whose width is that of all the given gates in count columns."""
    lines = []
    for kind in sorted({device.model for device in devices}):
        group = [device for device in devices if device.model == kind]
        width = count * sum(device.params["w"] for device in group)
        length = sum(device.params["w"] * device.params["l"] for device in group) / sum(device.params["w"] for device in group)
        rail = rail_of(kind)
        lines.append(f"XG{len(lines)} {rail} {node} {rail} {rail} {kind} w={width:.3f} l={length:.3f} "
                     f"ad={0.29 * width:.3f} as={0.29 * width:.3f} pd={2 * width + 0.58:.3f} ps={2 * width + 0.58:.3f}")
    return lines


def rail(kind):
    return "VDD" if "pfet" in kind else "VSS"


def row_loads(column, count):
    """Wordline loads of count other columns: their gates on one device, their wire as one capacitor."""
    lines = []
    for kind, prefix in (("rwl", "RWL"), ("wwl", "WWL")):
        rows = range(2 * ROWS)
        gates = [column.gated(f"{prefix}{row}") for row in rows]
        if any(not found for found in gates):
            raise ExtractionError(f"{column.name}: a {prefix} line drives no gate")
        wire = sum(column.wire_ff(f"{prefix}{row}") for row in rows) / len(rows)
        lines.append(f".subckt {kind}load{count} WL VSS")
        lines += gate_load(gates[ROWS - 1], count, "WL", lambda _: "VSS")
        lines.append(f"CW WL VSS {count * wire:.4f}f")
        lines.append(f".ends {kind}load{count}")
    return lines


def column_loads(column, count, width=16):
    """Control and data inputs of count other columns, with their wire along the row and the controller's run."""
    data = [f"DIN_Q{bit}" for bit in range(width - count, width)]
    lines = [f".subckt colloads{count} {' '.join(CONTROLS)} {' '.join(data)} VDD VSS"]
    for net in CONTROLS:
        found = column.gated(net)
        if not found:
            raise ExtractionError(f"{column.name}: {net} drives no gate")
        lines += [line.replace("XG", f"XG{net}_", 1) for line in gate_load(found, count, net, rail)]
        lines.append(f"CW{net} {net} VSS {count * column.wire_ff(net):.4f}f")
        lines.append(f"CR{net} {net} VSS {{{CONTROLLER_RUN_FF:g}f*sw_fox_cap}}")
    found = column.gated("DIN")
    if not found:
        raise ExtractionError(f"{column.name}: DIN drives no gate")
    for net in data:
        lines += [line.replace("XG", f"XG{net}_", 1) for line in gate_load(found, 1, net, rail)]
        lines.append(f"CW{net} {net} VSS {column.wire_ff('DIN'):.4f}f")
    lines.append(f".ends colloads{count}")
    return lines


# =============================================================================
# Read bench array
# =============================================================================
# The read bench holds three abutted columns, so that the middle one sees its
# neighbours' read and write bitlines as drawn. Each neighbour keeps its
# latch, precharge, write driver, every read access device and every
# extracted wire, which make its bitlines' swings and loads. Its bitcells'
# write cores, which only hold the stored data still during the reads, give
# way to ties to that data, and so do the storage devices of the read ports
# on rows the bench does not read, whose inner node is tied to VSS. The
# array then holds about 3.4 GB a run instead of 5.1 GB.

def neighbour_cut(array, data, reads, middle=1):
    """The array's netlist with the outer columns' write cores replaced by ties to their stored bits.

    data: {column: {row: bit}} of the outer columns; reads: the rows whose read ports stay whole."""
    ties, drop = {}, set()
    for column, cells in data.items():
        if column == middle:
            continue
        for row, bit in cells.items():
            q, qb = f"xcol{column}_xc{row}_q", f"xcol{column}_xc{row}_qb"
            if q not in array.nets() or qb not in array.nets():
                raise ExtractionError(f"{array.name}: no storage nodes for row {row} of column {column}")
            ties[q], ties[qb] = ("VDD", "VSS") if bit else ("VSS", "VDD")
            for device in array.devices:
                if qb in (device.drain, device.gate, device.source) or q in (device.drain, device.source):
                    drop.add(device.name)
            if row not in reads:
                storage = [device for device in array.devices if device.gate == q and device.name not in drop]
                if len(storage) != 1:
                    raise ExtractionError(f"{array.name}: row {row} of column {column} has no single read storage device")
                middle_node = storage[0].drain if storage[0].source == "VSS" else storage[0].source
                ties[middle_node] = "VSS"
                drop.add(storage[0].name)
    kept = [device for device in array.devices if device.name not in drop]
    outer = [cells for column, cells in data.items() if column != middle]
    expected = sum(6 * len(cells) + sum(row not in reads for row in cells) for cells in outer)
    cores = len(array.devices) - len(kept)
    if cores != expected:
        raise ExtractionError(f"{array.name}: {cores} devices of the outer columns' cells found to tie, not {expected}")
    lines = [f".subckt {array.name} {' '.join(array.ports)}"]
    for device in kept:
        nodes = [ties.get(net, net) for net in (device.drain, device.gate, device.source, device.body)]
        lines.append(device.line(device.name, *nodes))
    for index, (first, second, value) in enumerate(array.caps):
        first, second = ties.get(first, first), ties.get(second, second)
        if first != second:
            lines.append(f"C{index} {first} {second} {value * 1e15:.6g}f")
    lines.append(f".ends {array.name}")
    return lines, cores


# =============================================================================
# File
# =============================================================================

def text(column, slice_):
    lines = ["* loads.spice  bench loads cut from the extracted column",
             "* Generated by tools/loads.py (python3 -m tools.loads) from the column's and",
             f"* the slice's extraction ({column.name}, {slice_.name}); do not edit.", ""]
    shares = []
    for sector in (0, 1):
        rest, rest_ff = bitline_rest(column, slice_, sector)
        lines += rest + [""]
        lines += ports(column, sector, range(ROWS), f"sector_ports{sector}") + [f".ends sector_ports{sector}", ""]
        shares.append(rest_ff)
    for count in OTHER_COLUMNS:
        lines += row_loads(column, count) + [""]
        lines += column_loads(column, count) + [""]
    wire = [column.wire_ff(f"RBL{sector}") for sector in (0, 1)]
    lines += ["* drawn wire on each read bitline, whole and in the slice, for the rblcap bench",
              f".csparam rbl0_wire_ff={wire[0]:.4f} rbl1_wire_ff={wire[1]:.4f}",
              f".csparam rbl0_slice_ff={wire[0] - shares[0]:.4f} rbl1_slice_ff={wire[1] - shares[1]:.4f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--column", default="build/extracted/column.spice")
    parser.add_argument("--slice", default="build/extracted/slice.spice")
    parser.add_argument("--out", default="build/extracted/loads.spice")
    parser.add_argument("--array", help="extracted three-column array to cut for the read bench")
    parser.add_argument("--array-out", help="where the cut array is written")
    args = parser.parse_args(argv)
    try:
        if args.array:
            from . import sequence
            reads = {access.read for access in sequence.read_accesses()}
            lines, cores = neighbour_cut(parse(args.array), sequence.initial_cells("read"), reads)
            head = [f"* {Path(args.array_out).name}  read bench array, outer write cores tied",
                    f"* Generated by tools/loads.py (python3 -m tools.loads --array) from {args.array};",
                    f"* {cores} devices of the outer columns' cells are replaced by ties; do not edit."]
            Path(args.array_out).write_text("\n".join(head + lines) + "\n")
            print(f"wrote {args.array_out}")
            return 0
        body = text(parse(args.column), parse(args.slice))
    except ExtractionError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(body)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
