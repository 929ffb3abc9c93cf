# ============================================================================
# pattern.py    stimulus and expected data of the macro testbenches
# ============================================================================
"""Cycle lists of the macro, read and mismatch testbenches, and their PWL stimulus.

Run as a script to write the stimulus includes that the decks read:

    python3 python/kresram/pattern.py build/benches
"""

import sys
from dataclasses import dataclass
from pathlib import Path

WIDTH = 16
MASK = (1 << WIDTH) - 1

# ----------------------------------------------------------------------------
# Macro pattern
# ----------------------------------------------------------------------------

# Each address bit toggles across these rows, and each bit has a pair of rows
# that differ in it alone, so a decoder slip lands on a row that is read back.
MACRO_ROWS = (0, 1, 2, 4, 8, 15, 7, 11)

# Every read returns a word that differs in at least 9 columns from the word
# written just before it, and in at least 6 columns from every other row then
# stored. A read that returns the latest write or a wrong row fails.
MACRO_WORDS = (0x17EB, 0x6545, 0x547A, 0xD000, 0xCCAC, 0xA7A5, 0x115F, 0x42B3)

# Reads trail the writes by three items, so no read returns the word just
# written and charge left on the bitlines favours the wrong answer.
MACRO_LAG = 3

MACRO_PERIOD_NS = 20.0
MACRO_HIGH_NS = 10.0

# Standby after the pattern: CEN is raised in the low phase after the last
# cycle, CLK is held low for STANDBY_NS and then high for STANDBY_NS. Each
# standby current is the average over the last STANDBY_WINDOW_NS of its
# level, once the leakage currents have settled.
STANDBY_NS = 400.0
STANDBY_WINDOW_NS = 200.0

# Cycles whose supply charge the macro testbench reports, by position in
# macro_cycles(): a write of the complement over its own word (every cell
# flips) and the read that follows it.
MACRO_CHARGE_WRITE = 15
MACRO_CHARGE_READ = 16

# ----------------------------------------------------------------------------
# Read pattern
# ----------------------------------------------------------------------------

READ_NEAR = 0
READ_FAR = 15
READ_WORD = 0x5555

# Least CLK high time: the slower of read and write completion at the worst
# corner plus 30 %. With the kit cells from their plain netlists the read
# testbench gave 4.08 ns to the last written cell at ss_n40C_1v50, 1.5 V, so
# 5.3 ns. With them extracted it gives 4.24 ns to Q, so the datasheet's time
# is 5.6 ns, and the testbench keeps 5.3 ns, which leaves less room.
READ_HIGH_NS = 5.3

# Least CLK low time: the slowest precharge completion (every bitline, RBL
# and the sense outputs within 10 mV of the supply) after a write or a read
# plus 30 %. The read testbench gave 4.08 ns after a write at ss_n40C_1v50 and
# 1.5 V, so 1.3 x 4.08 ns is rounded up to 5.4 ns (3.76 ns now).
READ_LOW_NS = 5.4
READ_PERIOD_NS = READ_HIGH_NS + READ_LOW_NS

# ----------------------------------------------------------------------------
# Timing of the stimulus
# ----------------------------------------------------------------------------

START_NS = 10.0        # first rising edge, after a precharge phase
CHANGE_NS = 1.0        # inputs change this long after a rising edge
EDGE_NS = 0.05         # source edge, sharpened again by the kit buffers
SAMPLE_BEFORE_NS = 0.2  # Q is sampled this long before the next rising edge


@dataclass(frozen=True)
class Cycle:
    op: str        # "write" or "read"
    address: int
    data: int      # written, or expected on Q


def macro_cycles():
    """Eight words in both polarities, alternating writes and trailing reads."""
    items = [(row, word) for row, word in zip(MACRO_ROWS, MACRO_WORDS)]
    items += [(row, word ^ MASK) for row, word in zip(MACRO_ROWS, MACRO_WORDS)]
    cycles = []
    for k, (row, word) in enumerate(items):
        cycles.append(Cycle("write", row, word))
        if k >= MACRO_LAG:
            cycles.append(Cycle("read", *items[k - MACRO_LAG]))

    # One more write, so that the last word written is not read straight after
    # its own write.
    cycles.append(Cycle("write", MACRO_ROWS[0], MACRO_WORDS[0]))
    for row, word in items[len(items) - MACRO_LAG:]:
        cycles.append(Cycle("read", row, word))
    return cycles


def read_contents():
    """Array contents at time zero: the near row against a full background."""
    contents = {row: READ_WORD ^ MASK for row in range(16)}
    contents[READ_NEAR] = READ_WORD
    return contents


def read_cycles():
    """Near row and far row, each read against a background of opposite data."""
    return [
        Cycle("read", READ_NEAR, READ_WORD),
        Cycle("write", READ_NEAR, READ_WORD ^ MASK),
        Cycle("write", READ_FAR, READ_WORD),
        Cycle("read", READ_NEAR, READ_WORD ^ MASK),
        Cycle("read", READ_FAR, READ_WORD),
    ]


def mismatch_cycles():
    """Near row and far row in opposite words, read from the read contents.

    The mismatch run repeats the read testbench's sense timing on many dies,
    so it keeps its reads and drops its writes: every sense amplifier resolves
    both ways, on the near row against a background of opposite data and on
    the far row, whose wordline comes last.
    """
    return [
        Cycle("read", READ_NEAR, READ_WORD),
        Cycle("read", READ_FAR, READ_WORD ^ MASK),
    ]


def check_cycles(cycles, contents=None):
    """Replays a cycle list on an ideal memory; returns the expected reads."""
    memory = dict(contents or {})
    expected = []
    for cycle in cycles:
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        elif cycle.op == "read":
            if memory.get(cycle.address) != cycle.data:
                raise ValueError("read of row %d expects data never written there" % cycle.address)
            expected.append(cycle.data)
        else:
            raise ValueError("unknown operation %r" % cycle.op)
    return expected


# ----------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------

def rising_edges(cycles, period_ns):
    return [START_NS + n * period_ns for n in range(len(cycles))]


def sample_times(cycles, period_ns):
    """Times at which Q is read for each read cycle."""
    return [edge + period_ns - SAMPLE_BEFORE_NS
            for edge, cycle in zip(rising_edges(cycles, period_ns), cycles)
            if cycle.op == "read"]


def stop_ns(cycles, period_ns):
    return START_NS + len(cycles) * period_ns + 1.0


# ----------------------------------------------------------------------------
# PWL stimulus
# ----------------------------------------------------------------------------

def _pwl(levels, times):
    """A PWL source from (time, level) steps, levels 0 or 1 scaled by vdd."""
    points = ["0 %s" % ("{vdd}" if levels[0] else "0")]
    previous = levels[0]
    for time, level in zip(times[1:], levels[1:]):
        if level == previous:
            continue
        points.append("%gn %s" % (time, "{vdd}" if previous else "0"))
        points.append("%gn %s" % (time + EDGE_NS, "{vdd}" if level else "0"))
        previous = level
    return "pwl(" + " ".join(points) + ")"


def standby_times(cycles, period_ns):
    """Start and end of the standby windows (CLK low, then CLK high), in ns."""
    stop = stop_ns(cycles, period_ns)
    low = (stop + STANDBY_NS - STANDBY_WINDOW_NS, stop + STANDBY_NS)
    high = (stop + 2 * STANDBY_NS - STANDBY_WINDOW_NS, stop + 2 * STANDBY_NS)
    return low, high


def stimulus(cycles, period_ns, high_ns, standby=False):
    """SPICE lines of the bench sources, named as the macro pins with an s_ prefix.

    With standby, CEN rises 1 ns after the pattern's end, while CLK is low,
    and CLK rises once more STANDBY_NS later and stays high.
    """
    edges = rising_edges(cycles, period_ns)
    lines = []

    clock = ["0 0"]
    for edge in edges:
        clock.append("%gn 0" % edge)
        clock.append("%gn {vdd}" % (edge + EDGE_NS))
        clock.append("%gn {vdd}" % (edge + high_ns))
        clock.append("%gn 0" % (edge + high_ns + EDGE_NS))
    if standby:
        stop = stop_ns(cycles, period_ns)
        clock.append("%gn 0" % (stop + STANDBY_NS))
        clock.append("%gn {vdd}" % (stop + STANDBY_NS + EDGE_NS))
        # The point at the pattern's end puts a time step exactly where the
        # supply current's window closes.
        lines.append("vs_cen s_cen 0 pwl(0 0 %gn 0 %gn 0 %gn {vdd})"
                     % (stop, stop + CHANGE_NS, stop + CHANGE_NS + EDGE_NS))
    else:
        lines.append("vs_cen s_cen 0 0")
    lines.insert(0, "vs_clk s_clk 0 pwl(" + " ".join(clock) + ")")

    # Inputs of cycle n change while CLK is high in cycle n - 1, just after
    # the hold time, as a processor's flops would change them.
    change = [0.0] + [edge + CHANGE_NS for edge in edges[:-1]]
    last_data = 0
    write_enable, address_bits, data_bits = [], [[] for _ in range(4)], [[] for _ in range(WIDTH)]
    for cycle in cycles:
        write_enable.append(0 if cycle.op == "write" else 1)
        for bit in range(4):
            address_bits[bit].append((cycle.address >> bit) & 1)
        if cycle.op == "write":
            last_data = cycle.data
        for bit in range(WIDTH):
            data_bits[bit].append((last_data >> bit) & 1)

    lines.append("vs_wen s_wen 0 " + _pwl(write_enable, change))
    for bit in range(4):
        lines.append("vs_a%d s_a%d 0 %s" % (bit, bit, _pwl(address_bits[bit], change)))
    for bit in range(WIDTH):
        lines.append("vs_d%d s_d%d 0 %s" % (bit, bit, _pwl(data_bits[bit], change)))
    return lines


def cell_node(column, row, node):
    """A storage node of the macro instance xdut, as ngspice names it.

    The column is simulated as its extracted netlist, which is flat, so the
    cell's node q becomes xcellR_q inside each column instance.
    """
    return "xdut.xcol%d.xcell%d_%s" % (column, row, node)


def initial_conditions(contents):
    """.ic lines for the bitcells of the macro instance xdut."""
    lines = []
    for row, word in sorted(contents.items()):
        for column in range(WIDTH):
            bit = (word >> column) & 1
            high, low = ("q", "qb") if bit else ("qb", "q")
            lines.append(".ic v(%s)={vdd} v(%s)=0"
                         % (cell_node(column, row, high), cell_node(column, row, low)))
    return lines


def output_conditions(word):
    """.ic lines that set the output latches of xdut to hold word."""
    lines = []
    for bit in range(WIDTH):
        one = (word >> bit) & 1
        lines.append(".ic v(xdut.xout%d.state)=%s v(xdut.xout%d.stateb)=%s v(q%d)=%s"
                     % (bit, "{vdd}" if one else "0", bit, "0" if one else "{vdd}",
                        bit, "{vdd}" if one else "0"))
    return lines


def write_includes(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    banner = "* Written by python/kresram/pattern.py; edit that file, not this one.\n"

    macro = macro_cycles()
    check_cycles(macro)
    edges = rising_edges(macro, MACRO_PERIOD_NS)
    assert macro[MACRO_CHARGE_WRITE].op == "write" and macro[MACRO_CHARGE_READ].op == "read"
    pattern_end = stop_ns(macro, MACRO_PERIOD_NS)
    low, high = standby_times(macro, MACRO_PERIOD_NS)
    text = banner + "\n".join(stimulus(macro, MACRO_PERIOD_NS, MACRO_HIGH_NS, standby=True))
    text += "\n.param t_stop=%gn\n" % high[1]
    times = [("t_pattern", pattern_end),
             ("t_write", edges[MACRO_CHARGE_WRITE]), ("t_read", edges[MACRO_CHARGE_READ]),
             ("t_period", MACRO_PERIOD_NS),
             ("t_low_from", low[0]), ("t_low_to", low[1]),
             ("t_high_from", high[0]), ("t_high_to", high[1])]
    text += "".join(".csparam %s=%gn\n" % item for item in times)
    (folder / "macro_stimulus.inc").write_text(text)
    start = initial_conditions({row: 0 for row in range(16)}) + output_conditions(0)
    (folder / "macro_start.inc").write_text(banner + "\n".join(start) + "\n")

    for name, cycles in (("read", read_cycles()), ("mismatch", mismatch_cycles())):
        check_cycles(cycles, read_contents())
        text = banner + "\n".join(stimulus(cycles, READ_PERIOD_NS, READ_HIGH_NS))
        text += "\n" + "\n".join(initial_conditions(read_contents()))
        text += "\n" + "\n".join(output_conditions(READ_WORD ^ MASK))
        text += "\n.param t_stop=%gn\n" % stop_ns(cycles, READ_PERIOD_NS)
        (folder / ("%s_stimulus.inc" % name)).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pattern.py FOLDER")
    write_includes(sys.argv[1])
