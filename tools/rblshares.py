# -----------------------------------------------------------------------------
# rblshares.py  drawn shares of the read bitline, after rblcap
# -----------------------------------------------------------------------------
"""python3 -m tools.rblshares, the post step of the rblcap bench, run by signoff in the run's folder.

It splits the measured bitline into the drawn wire, which it sums from the extracted column that the
run simulated, the read ports, which the bench measures on their own, and the rest, the latch's
input gates and the precharge."""

import os
import re
import sys
from pathlib import Path

from .loads import ExtractionError, parse


def printed(log, name):
    """The value printed as 'name = value' in an ngspice log, exactly once."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ExtractionError(f"run.log prints {name} {len(found)} times")
    return float(found[0])


def shares(folder):
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise ExtractionError(f"{log_path}: no such file")
    log = log_path.read_text()
    cap, ports, sector = (printed(log, name) for name in ("cap_ff", "ports_ff", "sector_measured"))
    if sector not in (0, 1):
        raise ExtractionError(f"sector_measured is {sector}, not 0 or 1")
    wire = parse(folder / "cells.spice", "column").wire_ff(f"RBL{int(sector)}")
    return {"wire_ff": wire, "ports_ff": ports, "sense_ff": cap - wire - ports}


def main():
    try:
        figures = shares(os.environ.get("SIGNOFF_DIR", "."))
    except ExtractionError as error:
        print(f"rblshares: {error}", file=sys.stderr)
        return 1
    print(f"wire_ff = {figures['wire_ff']:.4f}")
    print(f"sense_ff = {figures['sense_ff']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
