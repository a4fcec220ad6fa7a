# -----------------------------------------------------------------------------
# sequence.py  access sequence of the pattern benches
# -----------------------------------------------------------------------------
"""The checkerboard and inverse run on the simulated rows of the critical column."""

from dataclasses import dataclass

# Local rows 0 to 3 sit in the slice next to the latch, and 63 is the far end.
LOCAL_ROWS = (0, 1, 2, 3, 4, 7, 12, 19, 24, 31, 32, 40, 47, 55, 62, 63)
COLUMN = 0
WIDTH = 16


def address(sector, local):
    return 64 * sector + local


def checkerboard(row, column=COLUMN):
    """Rows that share A[5:0] across the two sectors hold opposite data."""
    return ((row & 63) + (row >> 6) + column) % 2


def word(row, inverse=False):
    return sum((checkerboard(row, column) ^ inverse) << column for column in range(WIDTH))


def rows():
    """Accessed rows, alternating sectors so that consecutive reads change sector."""
    return [address(sector, local) for local in LOCAL_ROWS for sector in (0, 1)]


@dataclass(frozen=True)
class Access:
    read: int = None      # row read, or None with RE low
    write: int = None     # row written, or None with WE low
    data: int = 0         # DIN word presented, written only with WE high
    address: int = 0      # RA presented with RE low, WA presented with WE low
    expect: int = None    # DOUT bit of the critical column after the access, None if unchecked


def accesses():
    order = rows()
    stored = {row: 1 - checkerboard(row) for row in order}
    dout, found = None, []

    def add(read=None, write=None, data=0, address=0):
        nonlocal dout
        if write is not None:
            stored[write] = (data >> COLUMN) & 1
        if read is not None:
            dout = stored[read]
        found.append(Access(read, write, data, address, dout))

    # checkerboard over the initial inverse, reading the row written one access earlier
    for index, row in enumerate(order):
        add(order[index - 1] if index else None, row, word(row), address=order[-1])

    # inverse, reading the last checkerboard row first
    for index, row in enumerate(order):
        add(order[index - 1], row, word(row, inverse=True))

    # RE low: RA points at a row that holds the other value, so a stray read shows
    other = next(row for row in order if stored[row] != dout)
    add(None, order[-1], word(order[-1], inverse=True), address=other)

    # WE low: WA and DIN would flip a row that is read next
    victim = order[0]
    add(order[-1], None, word(victim), address=victim)
    add(victim, order[1], word(order[1], inverse=True))
    return found


def read_accesses():
    """Two far-end reads, one a sector, with a write of toggling data to row 5 of every column."""
    return [Access(63, 5, 0x0000, expect=None), Access(127, 5, 0xFFFF, expect=None)]


def power_accesses(count=8):
    """A read-1 and a write of toggling data in every access, reads alternating sectors."""
    holding_one = [row for row in (1, 64) if checkerboard(row)]
    return [Access(holding_one[index % 2], 2, 0xAAAA if index % 2 else 0x5555) for index in range(count)]


def initial_cells(bench):
    """{simulated column: {row: bit}} of all 128 cells at time zero, set in the deck by .ic.

    Rows that the sequence never reads hold the data that is worst for the bench: 1 in the pattern
    benches, the leakier state for a read-0."""
    every = range(128)
    if bench in ("pattern", "pattern200"):
        accessed = {row: 1 - checkerboard(row) for row in rows()}
        return {0: {row: accessed.get(row, 1) for row in every}}
    if bench == "read":
        # the middle column reads 0 in sector 0 and 1 in sector 1, its neighbours the other way round
        middle = {row: 1 if row < 64 else 0 for row in every} | {63: 0, 127: 1}
        inverse = {row: 1 - bit for row, bit in middle.items()}
        return {0: inverse, 1: middle, 2: dict(inverse)}
    if bench == "power":
        accessed = {row: checkerboard(row) for row in rows()}
        return {0: {row: accessed.get(row, 1) for row in every}}
    raise ValueError(f"no initial cells for bench {bench}")


# =============================================================================
# Timing
# =============================================================================

FIRST_CLOCK = 8          # clock periods from reset to the first access
CLOCKS_PER_ACCESS = 4
HIGH_SHARE = 0.55        # longest CLK high time allowed, the shortest read window
EDGE = 100e-12


def start(index, clock):
    """E0 of access index: CLK at 50% on its rising edge."""
    return (FIRST_CLOCK + CLOCKS_PER_ACCESS * index) * clock + EDGE / 2


def stop_time(clock, count=None):
    return start(len(accesses()) if count is None else count, clock) + 2 * clock
