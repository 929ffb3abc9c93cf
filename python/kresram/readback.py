# ============================================================================
# readback.py    figures of the macro and read testbenches
# ============================================================================
"""Reads the waveforms that the macro and read decks write and prints figures.

    python3 python/kresram/readback.py macro|read|mismatch [FILE]

FILE defaults to $SIGNOFF_DIR/macro_waves.txt, or read_waves.txt for the read
testbench and its mismatch run (read_mismatch.sp), which share its body. The
decks write it with wrdata under wr_singlescale and wr_vecnames. The mismatch
run counts a wrong word as a result (wrong_words); the others fail on it.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kresram import pattern  # noqa: E402
from kresram.waves import (WaveformError, crossing, has_signal, load, peak_slew,  # noqa: E402
                           signal, supply, value_at)

WIDTH = pattern.WIDTH

# The always-on segment first: it must be there. The others rise only with
# their TRIM bit.
REPLICA_WORDLINES = ["xrep.rwl0", "xrep.rwl1", "xrep.rwl2", "xrep.rwl3", "xrep.rwl4"]

# Precharge is complete once every line is this close to the supply.
PRECHARGE_WINDOW_V = 0.010


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_words(waves, times_ns):
    """Q sampled at each time, as words, against half the supply."""
    time = signal(waves, "time")
    half = supply(waves) / 2
    words = []
    for when in times_ns:
        word = 0
        for bit in range(WIDTH):
            if value_at(time, signal(waves, "q%d" % bit), when * 1e-9) > half:
                word |= 1 << bit
        words.append(word)
    return words


def correct_bits(read, expected):
    if len(read) != len(expected):
        raise WaveformError("%d words read for %d expected" % (len(read), len(expected)))
    wrong = sum(bin((a ^ b) & pattern.MASK).count("1") for a, b in zip(read, expected))
    return WIDTH * len(expected) - wrong


def read_timing(waves, cycles, period_ns, expected_before):
    """Clock to Q and signed bitline split for each read cycle.

    The split is BL - BLB for a 1 and BLB - BL for a 0, taken as SAE crosses
    half the supply. Clock to Q runs from CLK crossing half the supply to the
    last Q bit that crosses it, and every bit of a read must change. The
    wordline time is the later fall through half the supply of the selected
    data wordline and the replica wordlines, less SAE's. The slew is the
    steepest fall of any read bitline between CLK and SAE. The low level is
    the read bitline's lowest while the selected wordline is above half the
    supply, and the reset level its lowest from the wordline's fall to the
    next rising edge, when the sense amplifier's reset joins its discharged
    node to the bitline.
    """
    time = signal(waves, "time")
    half = supply(waves) / 2
    results = []
    previous = expected_before
    for edge, cycle in zip(pattern.rising_edges(cycles, period_ns), cycles):
        if cycle.op != "read":
            continue
        start, stop = edge * 1e-9 - 0.5e-9, (edge + period_ns) * 1e-9
        clock = crossing(time, signal(waves, "clk"), half, start, stop, rising=True)
        sense = crossing(time, signal(waves, "sae"), half, start, stop, rising=True)
        if clock is None or sense is None:
            raise WaveformError("no CLK or SAE edge in the read at %g ns" % edge)
        wordlines = [signal(waves, "wl%d" % cycle.address), signal(waves, REPLICA_WORDLINES[0])]
        wordlines += [signal(waves, name) for name in REPLICA_WORDLINES[1:] if has_signal(waves, name)]
        falls = [crossing(time, line, half, clock, stop, rising=False) for line in wordlines]
        if None in falls[:2]:
            raise WaveformError("no falling data or replica wordline in the read at %g ns" % edge)
        selected = (time >= clock) & (time <= stop) & (wordlines[0] >= half)
        after = (time >= falls[0]) & (time <= stop)
        if not np.any(selected) or not np.any(after):
            raise WaveformError("no sample while the wordline is on in the read at %g ns" % edge)

        splits, arrivals, slews, lows, resets = [], [], [], [], []
        for bit in range(WIDTH):
            one = (cycle.data >> bit) & 1
            bl = value_at(time, signal(waves, "bl%d" % bit), sense)
            blb = value_at(time, signal(waves, "blb%d" % bit), sense)
            splits.append((bl - blb) if one else (blb - bl))
            low = signal(waves, ("blb%d" if one else "bl%d") % bit)
            slews.append(peak_slew(time, low, clock, sense))
            lows.append(float(np.min(low[selected])))
            resets.append(float(np.min(low[after])))
            if one != (previous >> bit) & 1:
                arrival = crossing(time, signal(waves, "q%d" % bit), half, clock, stop, rising=bool(one))
                arrivals.append(arrival)
        results.append({
            "edge_ns": edge,
            "splits_mv": [1e3 * s for s in splits],
            "wl_after_sae_ps": 1e12 * (max(f for f in falls if f is not None) - sense),
            "slew_mv_per_ps": 1e-9 * max(slews),
            "bl_low_v": min(lows),
            "bl_reset_v": min(resets),
            "clk_to_q_ns": None if (not arrivals or None in arrivals)
            else 1e9 * (max(arrivals) - clock),
            "missing": sum(1 for a in arrivals if a is None),
        })
        previous = cycle.data
    return results


def write_times(waves, cycles, period_ns, contents):
    """Write completion of each write cycle, in ns from CLK crossing half the supply.

    A write is complete when the last written cell that changes state has
    crossed half the supply. Cells are probed as pattern.cell_node names them.
    """
    time = signal(waves, "time")
    half = supply(waves) / 2
    memory = dict(contents)
    results = []
    for edge, cycle in zip(pattern.rising_edges(cycles, period_ns), cycles):
        if cycle.op != "write":
            continue
        start, stop = edge * 1e-9 - 0.5e-9, (edge + period_ns) * 1e-9
        clock = crossing(time, signal(waves, "clk"), half, start, stop, rising=True)
        if clock is None:
            raise WaveformError("no CLK edge in the write at %g ns" % edge)
        old = memory.get(cycle.address, 0)
        flips = []
        for bit in range(WIDTH):
            one = (cycle.data >> bit) & 1
            if one == (old >> bit) & 1:
                continue
            node = signal(waves, pattern.cell_node(bit, cycle.address, "q"))
            flips.append(crossing(time, node, half, clock, stop, rising=bool(one)))
        memory[cycle.address] = cycle.data
        if None in flips:
            raise WaveformError("%d cells were not written in the write at %g ns"
                                % (flips.count(None), edge))
        if flips:
            results.append(1e9 * (max(flips) - clock))
    return results


def precharge_times(waves, cycles, period_ns):
    """Precharge completion after each cycle, in ns from CLK's fall.

    Precharge is complete when every bitline, RBL and every sense output is
    within PRECHARGE_WINDOW_V of the supply and stays there until the next
    rising edge. A line still low at that edge fails the run.
    """
    time = signal(waves, "time")
    vdd = supply(waves)
    level = vdd - PRECHARGE_WINDOW_V
    names = ["rbl"] + ["%s%d" % (name, bit) for bit in range(WIDTH) for name in ("bl", "blb", "s", "sb")]
    lines = [(name, signal(waves, name)) for name in names]
    results = []
    for edge, cycle in zip(pattern.rising_edges(cycles, period_ns), cycles):
        stop = (edge + period_ns) * 1e-9
        fall = crossing(time, signal(waves, "clk"), vdd / 2, edge * 1e-9, stop, rising=False)
        if fall is None:
            raise WaveformError("no falling CLK edge in the cycle at %g ns" % edge)
        window = np.nonzero((time >= fall) & (time <= stop))[0]
        if window.size < 2:
            raise WaveformError("no samples in the low phase of the cycle at %g ns" % edge)
        done = fall
        for name, values in lines:
            low = window[values[window] < level]
            if low.size == 0:
                continue
            last = low[-1]
            if last == window[-1]:
                raise WaveformError("%s is not precharged by the rising edge after the %s at %g ns"
                                    % (name, cycle.op, edge))
            fraction = (level - values[last]) / (values[last + 1] - values[last])
            done = max(done, time[last] + fraction * (time[last + 1] - time[last]))
        results.append({"edge_ns": edge, "op": cycle.op, "precharge_ns": 1e9 * (done - fall)})
    return results


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def report_macro(waves):
    cycles = pattern.macro_cycles()
    expected = pattern.check_cycles(cycles)
    read = read_words(waves, pattern.sample_times(cycles, pattern.MACRO_PERIOD_NS))
    position = 0
    for cycle in cycles:
        if cycle.op == "write":
            print("write  row %2d  %04x" % (cycle.address, cycle.data))
        else:
            got = read[position]
            mark = "" if got == cycle.data else "  wrong in %d bits" % bin(got ^ cycle.data).count("1")
            print("read   row %2d  %04x  expected %04x%s" % (cycle.address, got, cycle.data, mark))
            position += 1
    print("correct_bits = %d" % correct_bits(read, expected))


def report_read(waves, cycles, count_wrong=False):
    expected = pattern.check_cycles(cycles, pattern.read_contents())
    read = read_words(waves, pattern.sample_times(cycles, pattern.READ_PERIOD_NS))
    print("read testbench: %d of %d bits right" % (correct_bits(read, expected), WIDTH * len(expected)))
    print("wrong_words = %d" % sum(1 for got, want in zip(read, expected) if got != want))
    results = read_timing(waves, cycles, pattern.READ_PERIOD_NS, pattern.READ_WORD ^ pattern.MASK)
    for write_ns in write_times(waves, cycles, pattern.READ_PERIOD_NS, pattern.read_contents()):
        print("write_done_ns = %.4f" % write_ns)
    for result in precharge_times(waves, cycles, pattern.READ_PERIOD_NS):
        print("precharge after the %s at %g ns: %.3f ns" % (result["op"], result["edge_ns"], result["precharge_ns"]))
        print("precharge_%s_ns = %.4f" % (result["op"], result["precharge_ns"]))
    # Under mismatch a wrong word is a result, counted above. Its read, and
    # the read after it, whose Q bits may not change, give no clock to Q but
    # keep their other figures.
    wrong_before = False
    for result, got, want in zip(results, read, expected):
        excused = count_wrong and (got != want or wrong_before)
        wrong_before = got != want
        if result["clk_to_q_ns"] is None and not excused:
            raise WaveformError("%d Q bits did not change in the read at %g ns"
                                % (result["missing"], result["edge_ns"]))
        print("read at %g ns: split from %.1f mV to %.1f mV" % (
            result["edge_ns"], min(result["splits_mv"]), max(result["splits_mv"])))
        if result["clk_to_q_ns"] is None:
            print("read at %g ns: %04x for %04x, %d Q bits unchanged" % (
                result["edge_ns"], got, want, result["missing"]))
        else:
            print("clk_to_q_ns = %.4f" % result["clk_to_q_ns"])
        print("wl_after_sae_ps = %.1f" % result["wl_after_sae_ps"])
        print("slew_mv_per_ps = %.3f" % result["slew_mv_per_ps"])
        print("bl_low_v = %.3f" % result["bl_low_v"])
        print("bl_reset_v = %.3f" % result["bl_reset_v"])
        print("split_mv = %.2f" % min(result["splits_mv"]))
        print("split_mv = %.2f" % max(result["splits_mv"]))


# Waveform file that each bench's deck writes
WAVES = {"macro": "macro_waves.txt", "read": "read_waves.txt", "mismatch": "read_waves.txt"}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in WAVES:
        print("usage: readback.py macro|read|mismatch [FILE]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("readback.py: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, WAVES[bench])
    try:
        waves = load(path)
        if bench == "macro":
            report_macro(waves)
        elif bench == "read":
            report_read(waves, pattern.read_cycles())
        else:
            report_read(waves, pattern.mismatch_cycles(), count_wrong=True)
    except WaveformError as error:
        print("readback.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
