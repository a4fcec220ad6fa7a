# -----------------------------------------------------------------------------
# pattern_check.py  failed reads and access time of a pattern run
# -----------------------------------------------------------------------------
"""python3 -m tools.pattern_check --clock-ns 2.5 [FILE] reads the run's pattern.dat."""

import argparse
import os
import sys

import numpy as np

from . import sequence

VALID_SHARE = 0.1        # DOUT within 10% of its rail counts as valid


class PatternError(Exception):
    """The run cannot be judged: a missing, garbled or short waveform, or a clock that is not there."""


def load(path):
    """(time, clk, dout) from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise PatternError(f"cannot read {path}: {error}") from None
    wanted = {"time": None, "v(clk)": None, "v(dout)": None}
    lowered = [name.lower() for name in names]
    for name in wanted:
        if lowered.count(name) != 1:
            raise PatternError(f"{path}: the header {' '.join(names) or '(empty)'} lacks {name}")
        wanted[name] = lowered.index(name)
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise PatternError(f"{path}: a line is not a row of {len(names)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise PatternError(f"{path}: expected rows of {len(names)} numbers")
    time = table[:, wanted["time"]]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise PatternError(f"{path}: time does not rise, or a value is not finite")
    return time, table[:, wanted["v(clk)"]], table[:, wanted["v(dout)"]]


def crossings(time, value, level, rising):
    """Times at which value passes level in the given direction, by linear interpolation."""
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def judge(time, clk, dout, vdd, clock, accesses):
    """(failed reads, worst access in s or None where no read changed DOUT, reads checked, transitions timed)."""
    length = sequence.CLOCKS_PER_ACCESS * clock
    if time[-1] < sequence.start(len(accesses) - 1, clock) + length:
        raise PatternError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last access does")
    edges = crossings(time, clk, vdd / 2, rising=True)
    starts = []
    for index in range(len(accesses)):
        nominal = sequence.start(index, clock)
        near = edges[np.abs(edges - nominal) < clock / 4]
        if len(near) != 1:
            raise PatternError(f"no single rising CLK edge near {nominal * 1e9:.3f} ns")
        starts.append(near[0])
    failed, delays, checked, previous = 0, [], 0, None
    for index, access in enumerate(accesses):
        if access.expect is None:
            continue
        checked += 1
        begin = starts[index]
        level = np.interp(begin + length, time, dout)
        bit = 1 if level >= (1 - VALID_SHARE) * vdd else 0 if level <= VALID_SHARE * vdd else None
        failed += bit != access.expect
        if access.read is not None and previous is not None and previous != access.expect:
            threshold = (1 - VALID_SHARE) * vdd if access.expect else VALID_SHARE * vdd
            found = crossings(time, dout, threshold, rising=bool(access.expect))
            found = found[(found > begin) & (found <= begin + length)]
            if len(found):
                delays.append(found[-1] - begin)
            elif bit == access.expect:
                failed += 1
        previous = access.expect
    return failed, max(delays, default=None), checked, len(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pattern_check")
    parser.add_argument("--clock-ns", type=float, required=True)
    parser.add_argument("file", nargs="?", default="pattern.dat")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise PatternError("SIGNOFF_VDD is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, clk, dout = load(os.path.join(folder, args.file))
        failed, worst, checked, timed = judge(time, clk, dout, vdd, args.clock_ns * 1e-9, sequence.accesses())
    except (PatternError, ValueError) as error:
        print(f"pattern_check: error: {error}", file=sys.stderr)
        return 1
    print(f"checked_reads = {checked}")
    print(f"timed_reads = {timed}")
    print(f"failed_reads = {failed}")
    if worst is None:
        print("pattern_check: no read changed DOUT, so access_ns is not measured", file=sys.stderr)
    else:
        print(f"access_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
