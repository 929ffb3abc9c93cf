# ============================================================================
# test_pattern.py    macro and read testbench patterns
# ============================================================================

import re

import pytest

from kresram import pattern


def test_macro_pattern_reads_every_word_in_both_polarities():
    cycles = pattern.macro_cycles()
    expected = pattern.check_cycles(cycles)
    assert len(expected) * pattern.WIDTH == 256
    words = set(pattern.MACRO_WORDS)
    assert set(expected) == words | {w ^ pattern.MASK for w in words}


def test_macro_rows_toggle_every_address_bit():
    rows = pattern.MACRO_ROWS
    assert len(set(rows)) == 8
    for bit in range(4):
        assert {(row >> bit) & 1 for row in rows} == {0, 1}
        assert any(row ^ (1 << bit) in rows for row in rows)


def test_macro_reads_differ_from_latest_write_and_other_rows():
    memory, latest = {}, None
    for cycle in pattern.macro_cycles():
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
            latest = cycle.data
            continue
        assert bin(cycle.data ^ latest).count("1") >= 9
        for row, word in memory.items():
            if row != cycle.address:
                assert bin(cycle.data ^ word).count("1") >= 6


def test_dead_decoder_reads_wrong():
    # Every access on row 0: the reads return the latest write.
    stored, wrong = None, 0
    for cycle in pattern.macro_cycles():
        if cycle.op == "write":
            stored = cycle.data
        else:
            wrong += bin(stored ^ cycle.data).count("1")
    assert wrong >= 9 * 16


def test_read_pattern_has_opposite_background():
    contents = pattern.read_contents()
    cycles = pattern.read_cycles()
    assert pattern.check_cycles(cycles, contents) == [
        pattern.READ_WORD, pattern.READ_WORD ^ pattern.MASK, pattern.READ_WORD]
    assert all(contents[row] == pattern.READ_WORD ^ pattern.MASK for row in range(1, 16))
    memory = dict(contents)
    for cycle in cycles:
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
    assert all(memory[row] == pattern.READ_WORD ^ pattern.MASK for row in range(15))


def test_mismatch_pattern_reads_near_and_far_rows_both_ways():
    cycles = pattern.mismatch_cycles()
    assert all(cycle.op == "read" for cycle in cycles)
    assert [cycle.address for cycle in cycles] == [pattern.READ_NEAR, pattern.READ_FAR]
    words = pattern.check_cycles(cycles, pattern.read_contents())
    assert words == [pattern.READ_WORD, pattern.READ_WORD ^ pattern.MASK]
    # every Q bit changes from the old word in each read
    assert words[0] ^ (pattern.READ_WORD ^ pattern.MASK) == pattern.MASK
    assert words[0] ^ words[1] == pattern.MASK


def test_check_cycles_refuses_unwritten_data():
    with pytest.raises(ValueError):
        pattern.check_cycles([pattern.Cycle("read", 3, 0x1234)])
    with pytest.raises(ValueError):
        pattern.check_cycles([pattern.Cycle("erase", 3, 0)])


def _times(line):
    values = re.findall(r"([0-9.]+)n", line)
    return [float(v) for v in values]


def test_inputs_change_while_clock_is_high():
    cycles = pattern.macro_cycles()
    lines = pattern.stimulus(cycles, pattern.MACRO_PERIOD_NS, pattern.MACRO_HIGH_NS)
    edges = pattern.rising_edges(cycles, pattern.MACRO_PERIOD_NS)
    for line in lines:
        if line.startswith("vs_clk") or "pwl" not in line:
            continue
        times = _times(line)
        assert times == sorted(times)
        for time in times[::2]:
            since = [time - e for e in edges if e <= time]
            assert since and 0.5 <= since[-1] <= pattern.MACRO_HIGH_NS - 1


def test_write_data_reaches_the_data_sources():
    cycles = [pattern.Cycle("write", 5, 0x0001), pattern.Cycle("read", 5, 0x0001)]
    lines = {line.split()[0]: line for line in pattern.stimulus(cycles, 20.0, 10.0)}
    assert lines["vs_d0"].endswith("pwl(0 {vdd})")
    assert lines["vs_d1"].endswith("pwl(0 0)")
    assert lines["vs_wen"] == "vs_wen s_wen 0 pwl(0 0 11n 0 11.05n {vdd})"
    assert lines["vs_a0"].endswith("pwl(0 {vdd})") and lines["vs_a1"].endswith("pwl(0 0)")


def test_standby_follows_the_pattern_with_cen_high():
    cycles = pattern.macro_cycles()
    lines = {line.split()[0]: line for line in pattern.stimulus(
        cycles, pattern.MACRO_PERIOD_NS, pattern.MACRO_HIGH_NS, standby=True)}
    stop = pattern.stop_ns(cycles, pattern.MACRO_PERIOD_NS)
    cen = _times(lines["vs_cen"])
    assert cen[0] == stop and stop < cen[1] < cen[2]
    clock = _times(lines["vs_clk"])
    last_fall = pattern.rising_edges(cycles, pattern.MACRO_PERIOD_NS)[-1] + pattern.MACRO_HIGH_NS
    assert max(time for time in clock if time < cen[1]) <= last_fall + pattern.EDGE_NS
    low, high = pattern.standby_times(cycles, pattern.MACRO_PERIOD_NS)
    assert cen[2] < low[0] < low[1] <= clock[-2] < clock[-1] < high[0] < high[1]


def test_charge_cycles_are_a_full_write_and_the_read_after_it():
    cycles = pattern.macro_cycles()
    write, read = cycles[pattern.MACRO_CHARGE_WRITE], cycles[pattern.MACRO_CHARGE_READ]
    assert write.op == "write" and read.op == "read"
    assert pattern.MACRO_CHARGE_READ == pattern.MACRO_CHARGE_WRITE + 1
    before = [c.data for c in cycles[:pattern.MACRO_CHARGE_WRITE]
              if c.op == "write" and c.address == write.address]
    assert before and before[-1] ^ write.data == pattern.MASK
