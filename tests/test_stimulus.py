# -----------------------------------------------------------------------------
# test_stimulus.py  pattern sequence and its generated sources
# -----------------------------------------------------------------------------

from pathlib import Path

from tools import sequence, stimulus

ROOT = Path(__file__).resolve().parent.parent


def test_generated_files_are_current():
    for name, (clock, make) in stimulus.BENCHES.items():
        assert (ROOT / "benches" / f"{name}_stimulus.spice").read_text() == stimulus.deck_text(name, clock, make)
    for name, prefix in stimulus.MODEL_CELLS.items():
        assert (ROOT / "benches" / f"{name}_cells.spice").read_text() == stimulus.model_cells(name, prefix)


def test_every_cell_of_each_simulated_column_has_stored_data():
    for bench in ("pattern", "pattern200", "read", "power"):
        for column, cells in sequence.initial_cells(bench).items():
            assert sorted(cells) == list(range(128))
    read = sequence.initial_cells("read")
    assert read[1][63] == 0 and read[1][127] == 1 and read[1][5] == 1 and read[1][70] == 0
    assert all(read[0][row] == 1 - read[1][row] for row in range(128))


def test_rows_sharing_low_address_bits_hold_opposite_data():
    for local in sequence.LOCAL_ROWS:
        assert sequence.checkerboard(local) != sequence.checkerboard(local + 64)


def test_consecutive_reads_change_sector():
    reads = [access.read for access in sequence.accesses() if access.read is not None]
    assert all((first >> 6) != (second >> 6) for first, second in zip(reads[:64], reads[1:64]))


def test_every_row_is_read_with_both_values():
    seen = {}
    for access in sequence.accesses():
        if access.read is not None:
            seen.setdefault(access.read, set()).add(access.expect)
    assert set(seen) == set(sequence.rows())
    assert all(values == {0, 1} for values in seen.values())


def test_pins_follow_the_first_access():
    clock = 2.5e-9
    first = sequence.accesses()[1]
    pins = stimulus.levels(sequence.accesses(), clock)
    when = sequence.start(1, clock) - clock / 2

    def level(pin):
        return [bit for time, bit in pins[pin] if time <= when][-1]

    assert sum(level(f"RA{bit}") << bit for bit in range(7)) == first.read
    assert sum(level(f"WA{bit}") << bit for bit in range(7)) == first.write
    assert level("RE") == 1 and level("WE") == 1
    assert level("SKEW1") == 1 and level("SKEW0") == 0


def test_array_file_is_current():
    from tools import array
    assert (ROOT / "benches" / "array.spice").read_text() == array.text()
