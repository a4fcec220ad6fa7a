# -----------------------------------------------------------------------------
# hrhc.py  names a maximum-capacitance extraction as the schematic
# -----------------------------------------------------------------------------
"""python3 -m tools.hrhc RAW SCHEMATIC CELL OUT writes Magic's flat extraction of CELL with the schematic's names.

Magic names a net that a subcell label reaches by the label's instance path (xcol1.xc5.Q). signoff's
own extraction names the same net xcol1_xc5_q, and the benches set stored data on those names, so the
path is joined with _ and lower-cased. The ports come in the schematic's order."""

import re
import sys
from pathlib import Path


class NamingError(Exception):
    """The raw netlist or the schematic is missing, garbled, or lacks a port."""


def schematic_ports(path, cell):
    """The port list of a subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NamingError(f"{path}: no such file")
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise NamingError(f"{path}: no subcircuit {cell}")


def net_name(name):
    """A hierarchical label path joined as signoff joins it; top-level names are kept."""
    if "." in name and not re.fullmatch(r"[-+]?\d*\.\d+(e[-+]?\d+)?", name, re.I):
        return name.replace(".", "_").lower()
    return name


def rename(raw_text, ports, cell):
    """The raw netlist as a subcircuit named cell with the given ports, its nets renamed."""
    lines, body, found = [], [], set()
    inside = False
    for line in raw_text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NamingError("nested subcircuit in the raw netlist")
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x"):
            nodes = [net_name(word) for word in words[1:5]]
            body.append(" ".join([words[0], *nodes, *words[5:]]))
            found.update(nodes)
        elif head.startswith("c"):
            if len(words) < 4:
                raise NamingError(f"garbled capacitor: {line.strip()}")
            nodes = [net_name(word) for word in words[1:3]]
            body.append(" ".join([words[0], *nodes, *words[3:]]))
            found.update(nodes)
        else:
            raise NamingError(f"unread line: {line.strip()}")
    if not body:
        raise NamingError("the raw netlist holds no devices")
    missing = [port for port in ports if port not in found]
    if missing:
        raise NamingError(f"ports missing from the extraction: {' '.join(missing[:8])}")
    lines.append(f"* {cell}, extracted by Magic in the ngspice(hrhc) style, named by tools/hrhc.py")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    return "\n".join(lines + body + [f".ends {cell}", ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m tools.hrhc RAW SCHEMATIC CELL OUT", file=sys.stderr)
        return 2
    raw, schematic, cell, out = argv
    try:
        if not Path(raw).is_file():
            raise NamingError(f"{raw}: no such file")
        text = rename(Path(raw).read_text(), schematic_ports(schematic, cell), cell)
    except NamingError as error:
        print(f"hrhc: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
