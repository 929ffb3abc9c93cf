# ============================================================================
# test_readback.py    figures of the macro and read testbenches
# ============================================================================

import numpy as np
import pytest

from kresram import pattern, readback

VDD = 1.5


def _ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def _read_waves(split_mv, q_delay_ns, flip_last_column=False, write_ns=1.5,
                wl_after_ns=0.12, rwl_after_ns=0.08, reset_dip_v=0.0, recover_ns=None,
                cycles=None):
    """Synthetic read testbench (or its mismatch run, given its cycles):
    every read develops split_mv by SAE.

    The read bitline falls from the rising edge at split_mv per ns until the
    data wordline falls, wl_after_ns after SAE, then dips by reset_dip_v more
    as CLK falls. Each line named in recover_ns starts every low phase 0.5 V
    low and ramps back to the supply in that many ns.
    """
    cycles = cycles or pattern.read_cycles()
    period = pattern.READ_PERIOD_NS
    time = np.linspace(0, pattern.stop_ns(cycles, period) * 1e-9, 20001)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    clk = np.zeros_like(time)
    sae = np.zeros_like(time)
    wordlines = {name: np.zeros_like(time) for name in ("wl0", "wl15", "xrep.rwl0")}
    bl = [np.full_like(time, VDD) for _ in range(16)]
    blb = [np.full_like(time, VDD) for _ in range(16)]
    old = pattern.READ_WORD ^ pattern.MASK
    q = [np.full_like(time, VDD if (old >> b) & 1 else 0.0) for b in range(16)]
    memory = dict(pattern.read_contents())
    cells = {}
    for row in (pattern.READ_NEAR, pattern.READ_FAR):
        for b in range(16):
            cells[(row, b)] = np.full_like(time, VDD if (memory[row] >> b) & 1 else 0.0)
    for edge, cycle in zip(pattern.rising_edges(cycles, period), cycles):
        t0 = edge * 1e-9
        window = (time >= t0) & (time < t0 + pattern.READ_HIGH_NS * 1e-9)
        clk[window] = VDD
        if cycle.op == "write":
            for b in range(16):
                level = VDD if (cycle.data >> b) & 1 else 0.0
                flip = t0 + write_ns * 1e-9 + 0.02e-9 * b
                old = cells[(cycle.address, b)]
                cells[(cycle.address, b)] = np.where(time >= flip, level, old)
        if cycle.op != "read":
            continue
        sense = t0 + 1.0e-9
        sae[(time >= sense) & (time < t0 + pattern.READ_HIGH_NS * 1e-9)] = VDD
        wl_off = sense + wl_after_ns * 1e-9
        wordlines["wl%d" % cycle.address][(time >= t0 + 0.3e-9) & (time < wl_off)] = VDD
        wordlines["xrep.rwl0"][(time >= t0 + 0.2e-9) & (time < sense + rwl_after_ns * 1e-9)] = VDD
        for b in range(16):
            one = (cycle.data >> b) & 1
            if flip_last_column and b == 15:
                one ^= 1
            falling = _ramp(time, t0, wl_off, VDD,
                            VDD - split_mv * 1e-3 * (wl_off - t0) / (sense - t0))
            falling = np.where(time > t0 + 2e-9, VDD, falling)
            fall = t0 + pattern.READ_HIGH_NS * 1e-9
            dip = (time >= fall) & (time < fall + 0.5e-9)
            falling = np.where(dip, VDD - split_mv * 1e-3 * (wl_off - t0) / (sense - t0) - reset_dip_v,
                               falling)
            held = window | dip
            if one:
                blb[b] = np.where(held, np.minimum(blb[b], falling), blb[b])
            else:
                bl[b] = np.where(held, np.minimum(bl[b], falling), bl[b])
            arrive = t0 + q_delay_ns * 1e-9 + 0.01e-9 * b
            level = VDD if (cycle.data >> b) & 1 else 0.0
            q[b] = np.where(time >= arrive, level, q[b])
    others = {"rbl": np.full_like(time, VDD)}
    for b in range(16):
        others["s%d" % b] = np.full_like(time, VDD)
        others["sb%d" % b] = np.full_like(time, VDD)
    lines = dict(others)
    lines.update({"bl%d" % b: bl[b] for b in range(16)})
    lines.update({"blb%d" % b: blb[b] for b in range(16)})
    for name, ramp_ns in (recover_ns or {}).items():
        line = lines[name]
        for edge in pattern.rising_edges(cycles, period):
            fall = (edge + pattern.READ_HIGH_NS) * 1e-9
            span = (time >= fall) & (time < fall + ramp_ns * 1e-9)
            line[span] = _ramp(time[span], fall, fall + ramp_ns * 1e-9, VDD - 0.5, VDD)
    for name, line in others.items():
        waves["v(xdut.%s)" % name] = line
    waves["v(clk)"] = clk
    waves["v(xdut.sae)"] = sae
    for name, line in wordlines.items():
        waves["v(xdut.%s)" % name] = line
    for (row, b), node in cells.items():
        waves["v(%s)" % pattern.cell_node(b, row, "q")] = node
    for b in range(16):
        waves["v(xdut.bl%d)" % b] = bl[b]
        waves["v(xdut.blb%d)" % b] = blb[b]
        waves["v(q%d)" % b] = q[b]
    return waves


def _write(path, waves):
    names = list(waves)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(waves[n] for n in names)):
            out.write(" ".join("%.9e" % v for v in row) + "\n")


def test_split_and_clock_to_q_known_answer():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0)
    cycles = pattern.read_cycles()
    results = readback.read_timing(waves, cycles, pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    assert len(results) == 3
    for result in results:
        assert min(result["splits_mv"]) == pytest.approx(150.0, abs=1.0)
        assert max(result["splits_mv"]) == pytest.approx(150.0, abs=1.0)
        # last bit arrives 0.15 ns after the first
        assert result["clk_to_q_ns"] == pytest.approx(3.15, abs=0.01)


def test_wordline_slew_and_low_level_known_answer():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0)
    results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    for result in results:
        assert result["wl_after_sae_ps"] == pytest.approx(120.0, abs=3.0)
        assert result["slew_mv_per_ps"] == pytest.approx(0.150, abs=0.003)
        # 1.12 ns of fall at 0.15 mV/ps
        assert result["bl_low_v"] == pytest.approx(VDD - 0.168, abs=0.002)


def test_slew_doubles_with_split():
    waves = _read_waves(split_mv=300.0, q_delay_ns=3.0)
    results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    assert results[0]["slew_mv_per_ps"] == pytest.approx(0.300, abs=0.005)


def test_later_wordline_counts_either_order():
    for data, replica in ((0.05, 0.20), (0.20, 0.05)):
        waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, wl_after_ns=data, rwl_after_ns=replica)
        results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                       pattern.READ_WORD ^ pattern.MASK)
        assert results[0]["wl_after_sae_ps"] == pytest.approx(200.0, abs=3.0)


def test_wordline_before_sae_is_negative():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, wl_after_ns=-0.1, rwl_after_ns=-0.2)
    results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    assert results[0]["wl_after_sae_ps"] == pytest.approx(-100.0, abs=3.0)


def test_missing_replica_wordline_fails():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0)
    del waves["v(xdut.xrep.rwl0)"]
    with pytest.raises(readback.WaveformError):
        readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                             pattern.READ_WORD ^ pattern.MASK)


def test_split_is_signed():
    waves = _read_waves(split_mv=120.0, q_delay_ns=3.0, flip_last_column=True)
    results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    for result in results:
        assert min(result["splits_mv"]) == pytest.approx(-120.0, abs=1.0)
        assert max(result["splits_mv"]) == pytest.approx(120.0, abs=1.0)


def test_unchanged_q_bit_has_no_clock_to_q():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0)
    waves["v(q3)"] = np.full_like(waves["time"], waves["v(q3)"][0])
    results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    assert results[0]["clk_to_q_ns"] is None and results[0]["missing"] == 1


def test_write_completion_known_answer():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, write_ns=1.2)
    times = readback.write_times(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                 pattern.read_contents())
    # two writes; the last of 16 cells flips 0.3 ns after the first
    assert times == [pytest.approx(1.5, abs=0.01), pytest.approx(1.5, abs=0.01)]


def test_unwritten_cell_fails():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0)
    node = "v(%s)" % pattern.cell_node(4, 15, "q")
    waves[node] = np.full_like(waves["time"], waves[node][0])
    with pytest.raises(readback.WaveformError):
        readback.write_times(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                             pattern.read_contents())


def test_crossing_picks_the_asked_edge():
    time = np.linspace(0, 4, 401)
    values = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 1, 0, 0])
    assert readback.crossing(time, values, 0.5, 0, 4, rising=True) == pytest.approx(0.5)
    assert readback.crossing(time, values, 0.5, 0, 4, rising=False) == pytest.approx(2.5)
    assert readback.crossing(time, values, 0.5, 0.6, 2.4) is None


def test_correct_bits_counts_wrong_bits_either_order():
    assert readback.correct_bits([0x00FF, 0x1234], [0x00FF, 0x1234]) == 32
    assert readback.correct_bits([0x00FE, 0x1234], [0x00FF, 0x1230]) == 30
    assert readback.correct_bits([0x00FF, 0x1230], [0x00FE, 0x1234]) == 30
    with pytest.raises(readback.WaveformError):
        readback.correct_bits([0x00FF], [0x00FF, 0x1234])


def test_report_read_prints_figures(tmp_path, capsys):
    path = tmp_path / "read_waves.txt"
    _write(path, _read_waves(split_mv=140.0, q_delay_ns=2.5))
    assert readback.main(["readback.py", "read", str(path)]) == 0
    out = capsys.readouterr().out
    splits = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("split_mv")]
    delays = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("clk_to_q_ns")]
    assert len(splits) == 6 and all(abs(s - 140.0) < 1.5 for s in splits)
    assert len(delays) == 3 and all(abs(d - 2.65) < 0.02 for d in delays)


def test_missing_file_fails(tmp_path):
    assert readback.main(["readback.py", "macro", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "macro_waves.txt"
    path.write_text("time v(q0)\n0 0.1\n1e-9 abc\n")
    assert readback.main(["readback.py", "macro", str(path)]) == 1
    path.write_text("time v(q0)\n0 0.1 0.2\n1e-9 0.3\n")
    assert readback.main(["readback.py", "macro", str(path)]) == 1


def test_truncated_macro_run_fails(tmp_path):
    path = tmp_path / "macro_waves.txt"
    names = ["time", "v(vdd)"] + ["v(q%d)" % b for b in range(16)]
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for t in (0.0, 50e-9):
            out.write(" ".join(["%g" % t, "1.8"] + ["0"] * 16) + "\n")
    assert readback.main(["readback.py", "macro", str(path)]) == 1


def test_peak_slew_takes_the_steeper_ramp_either_order():
    time = np.linspace(0, 2e-9, 2001)
    for first, second in ((0.2, 0.5), (0.5, 0.2)):
        # mV/ps ramps of 0.5 ns each, the line flat in between
        values = np.interp(time, [0, 0.2e-9, 0.7e-9, 1.0e-9, 1.5e-9, 2e-9],
                           [1.5, 1.5, 1.5 - first * 0.5, 1.5 - first * 0.5,
                            1.5 - (first + second) * 0.5, 1.5 - (first + second) * 0.5])
        assert readback.peak_slew(time, values, 0, 2e-9) * 1e-9 == pytest.approx(0.5, rel=0.01)


def test_peak_slew_window_too_short_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(readback.WaveformError):
        readback.peak_slew(time, np.ones_like(time), 0.5e-9, 0.51e-9)


def test_read_low_level_and_reset_dip_known_answer():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, reset_dip_v=0.3)
    results = readback.read_timing(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS,
                                   pattern.READ_WORD ^ pattern.MASK)
    for result in results:
        # the low level is taken while the wordline is on, the dip after it
        assert result["bl_low_v"] == pytest.approx(VDD - 0.168, abs=0.002)
        assert result["bl_reset_v"] == pytest.approx(VDD - 0.468, abs=0.002)


def test_precharge_known_answer():
    # a 0.5 V ramp back in 2 ns crosses 10 mV below the supply at 1.96 ns
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, recover_ns={"rbl": 2.0})
    results = readback.precharge_times(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS)
    assert [r["op"] for r in results] == [c.op for c in pattern.read_cycles()]
    for result in results:
        assert result["precharge_ns"] == pytest.approx(1.96, abs=0.01)


def test_precharge_takes_the_slowest_line_either_order():
    for slow, fast in (("s5", "blb9"), ("blb9", "s5")):
        waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, recover_ns={slow: 3.0, fast: 1.0})
        results = readback.precharge_times(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS)
        assert max(r["precharge_ns"] for r in results) == pytest.approx(2.94, abs=0.01)


def test_precharge_not_done_by_the_next_edge_fails():
    low_ns = pattern.READ_PERIOD_NS - pattern.READ_HIGH_NS
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0, recover_ns={"sb2": low_ns + 1.0})
    with pytest.raises(readback.WaveformError):
        readback.precharge_times(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS)


def test_precharge_without_rbl_fails():
    waves = _read_waves(split_mv=150.0, q_delay_ns=3.0)
    del waves["v(xdut.rbl)"]
    with pytest.raises(readback.WaveformError):
        readback.precharge_times(waves, pattern.read_cycles(), pattern.READ_PERIOD_NS)


def _report(tmp_path, capsys, waves, bench="read", *options):
    path = tmp_path / "read_waves.txt"
    _write(path, waves)
    status = readback.main(["readback.py", bench, *options, str(path)])
    return status, capsys.readouterr().out


def _figures(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines() if line.startswith(name + " =")]


def _mismatch_waves():
    return _read_waves(split_mv=140.0, q_delay_ns=2.5, cycles=pattern.mismatch_cycles())


def test_right_reads_count_no_wrong_words(tmp_path, capsys):
    status, out = _report(tmp_path, capsys, _mismatch_waves(), "mismatch")
    assert status == 0 and _figures(out, "wrong_words") == [0]
    assert len(_figures(out, "clk_to_q_ns")) == 2
    assert len(_figures(out, "split_mv")) == 4
    assert all(abs(s - 140.0) < 1.5 for s in _figures(out, "split_mv"))


def test_stuck_bit_counts_each_wrong_word(tmp_path, capsys):
    # q3 held at its old 1: wrong in the read of 0x5555, right in 0xAAAA's,
    # which then shows no change on q3 and so no clock to Q
    waves = _mismatch_waves()
    waves["v(q3)"] = np.full_like(waves["time"], waves["v(q3)"][0])
    status, out = _report(tmp_path, capsys, waves, "mismatch")
    assert status == 0 and _figures(out, "wrong_words") == [1]
    assert len(_figures(out, "clk_to_q_ns")) == 0
    assert len(_figures(out, "split_mv")) == 4


def test_two_stuck_bits_count_both_words(tmp_path, capsys):
    # q3 and q2 held at 1: 0x5555 is read wrong in q3, 0xAAAA in q2
    waves = _mismatch_waves()
    waves["v(q3)"] = np.full_like(waves["time"], VDD)
    waves["v(q2)"] = np.full_like(waves["time"], VDD)
    status, out = _report(tmp_path, capsys, waves, "mismatch")
    assert status == 0 and _figures(out, "wrong_words") == [2]


def test_stuck_bit_fails_in_the_read_testbench(tmp_path, capsys):
    waves = _read_waves(split_mv=140.0, q_delay_ns=2.5)
    waves["v(q3)"] = np.full_like(waves["time"], waves["v(q3)"][0])
    status, out = _report(tmp_path, capsys, waves)
    assert status == 1


def test_read_testbench_counts_no_wrong_word_when_right(tmp_path, capsys):
    status, out = _report(tmp_path, capsys, _read_waves(split_mv=140.0, q_delay_ns=2.5))
    assert status == 0 and _figures(out, "wrong_words") == [0]


def test_unknown_bench_or_option_is_a_usage_error(tmp_path):
    assert readback.main(["readback.py", "write", str(tmp_path / "none.txt")]) == 2
    assert readback.main(["readback.py", "read", "--count-wrong", str(tmp_path / "none.txt")]) == 2
