# -----------------------------------------------------------------------------
# test_pattern_check.py  pattern measurement on waveforms with known answers
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import pattern_check, sequence

VDD = 1.8
CLOCK = 2.5e-9
STEP = 10e-12
RAMP = 100e-12


def clock_wave(time):
    phase = np.mod(time, CLOCK)
    high = sequence.HIGH_SHARE * CLOCK - RAMP
    rise = np.clip(phase / RAMP, 0, 1)
    fall = np.clip((phase - RAMP - high) / RAMP, 0, 1)
    return VDD * (rise - fall)


def waveforms(delays=None, flip=()):
    """DOUT moves to each read's expected bit with a 100 ps ramp, delays[index] after E0."""
    accesses = sequence.accesses()
    time = np.arange(0, sequence.stop_time(CLOCK), STEP)
    dout = np.zeros_like(time)
    level = 0.0
    for index, access in enumerate(accesses):
        if access.expect is None or access.read is None:
            continue
        begin = sequence.start(index, CLOCK) + (delays or {}).get(index, 3e-9)
        target = VDD * (access.expect ^ (index in flip))
        window = time >= begin
        dout[window] = level + (target - level) * np.clip((time[window] - begin) / RAMP, 0, 1)
        level = target
    return time, clock_wave(time), dout


def judge(time, clk, dout, vdd=VDD):
    return pattern_check.judge(time, clk, dout, vdd, CLOCK, sequence.accesses())


def first_changing_read(expect):
    previous = None
    for index, access in enumerate(sequence.accesses()):
        if access.read is not None and previous is not None and previous != access.expect and access.expect == expect:
            return index
        previous = access.expect if access.expect is not None else previous
    raise AssertionError("no such read")


def test_clean_run():
    failed, worst, checked, timed = judge(*waveforms())
    assert failed == 0
    assert checked == sum(access.expect is not None for access in sequence.accesses())
    assert timed > 30
    # a rising DOUT reaches 90% of its ramp 90 ps after it starts
    assert worst == pytest.approx(3.09e-9, abs=5e-12)


def test_falling_edge_is_timed_at_ten_percent():
    index = first_changing_read(0)
    failed, worst, _, _ = judge(*waveforms({index: 4e-9}))
    assert failed == 0
    assert worst == pytest.approx(4.09e-9, abs=5e-12)


def test_rising_edge_is_timed_at_ninety_percent():
    index = first_changing_read(1)
    _, worst, _, _ = judge(*waveforms({index: 4e-9}))
    assert worst == pytest.approx(4.09e-9, abs=5e-12)


def test_worst_is_taken_in_either_order():
    early, late = first_changing_read(1), first_changing_read(0)
    one = judge(*waveforms({early: 4.5e-9, late: 3.5e-9}))[1]
    two = judge(*waveforms({early: 3.5e-9, late: 4.5e-9}))[1]
    assert one == pytest.approx(4.59e-9, abs=5e-12)
    assert two == pytest.approx(4.59e-9, abs=5e-12)


def test_wrong_bit_is_a_failed_read():
    index = first_changing_read(1)
    assert judge(*waveforms(flip={index}))[0] >= 1


def test_read_late_past_the_access_fails():
    index = first_changing_read(0)
    failed, _, _, _ = judge(*waveforms({index: 10.5e-9}))
    assert failed >= 1


def test_dout_at_mid_rail_is_a_failed_read():
    time, clk, dout = waveforms()
    failed, worst, checked, timed = judge(time, clk, np.full_like(dout, VDD / 2))
    assert failed == checked and worst is None and timed == 0


def test_stray_read_with_re_low_is_caught():
    accesses = sequence.accesses()
    hold = next(index for index, access in enumerate(accesses) if access.read is None and access.expect is not None)
    time, clk, dout = waveforms()
    begin = sequence.start(hold, CLOCK) + 3e-9
    dout[time > begin] = VDD - dout[time > begin]
    assert judge(time, clk, dout)[0] >= 1


def test_short_run_fails():
    time, clk, dout = waveforms()
    keep = time < sequence.start(30, CLOCK)
    with pytest.raises(pattern_check.PatternError):
        judge(time[keep], clk[keep], dout[keep])


def test_missing_clock_fails():
    time, clk, dout = waveforms()
    with pytest.raises(pattern_check.PatternError):
        judge(time, np.zeros_like(clk), dout)


def test_file_round_trip_and_garbled_input(tmp_path):
    time, clk, dout = waveforms()
    good = tmp_path / "pattern.dat"
    np.savetxt(good, np.column_stack([time, clk, dout]), header="time v(clk) v(dout)", comments=" ")
    loaded = pattern_check.load(good)
    assert np.allclose(loaded[2], dout)
    bad = tmp_path / "bad.dat"
    bad.write_text(good.read_text().replace("e-", "x-", 1))
    with pytest.raises(pattern_check.PatternError):
        pattern_check.load(bad)
    nameless = tmp_path / "nameless.dat"
    nameless.write_text("time v(clk)\n0 0\n1 1\n")
    with pytest.raises(pattern_check.PatternError):
        pattern_check.load(nameless)
    with pytest.raises(pattern_check.PatternError):
        pattern_check.load(tmp_path / "absent.dat")


def test_main_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pattern_check.main(["--clock-ns", "2.5"]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    time, clk, dout = waveforms()
    np.savetxt(tmp_path / "pattern.dat", np.column_stack([time, clk, dout]), header="time v(clk) v(dout)", comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pattern_check.main(["--clock-ns", "2.5"]) == 0
    printed = capsys.readouterr().out
    assert "failed_reads = 0" in printed and "access_ns = 3.09" in printed
