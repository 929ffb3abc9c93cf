# ============================================================================
# extracted_loads.py    replica loads from the extracted column
# ============================================================================
"""Writes the wire loads of the replica column from the drawn column.

    python3 python/kresram/extracted_loads.py build/extracted/column.spice OUT

RBL carries twice a data bitline's load, so its wire is twice the
capacitance that the extraction puts on BL. Each replica wordline segment
carries the wire of a data wordline, which crosses 16 columns.
"""

import sys
from pathlib import Path

COLUMNS = 16
RBL_SHARE = 2
ROWS = 16
SEGMENTS = 5

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number in farads, plain or with the suffix f, p, n, u or m."""
    word = text.lower()
    scale = 1.0
    if word and word[-1] in SUFFIXES:
        scale = SUFFIXES[word[-1]]
        word = word[:-1]
    try:
        return float(word) * scale
    except ValueError:
        raise NetlistError("unreadable capacitance %r" % text)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def net_capacitance(text):
    """Sum of every capacitor's value on each net, in farads.

    A capacitor between two signal nets counts on both, because each side
    sees it as load when the other is held.
    """
    totals = {}
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError("short capacitor line %r" % line)
        farads = value(fields[3])
        if farads < 0:
            raise NetlistError("negative capacitor %r" % line)
        for net in set(fields[1:3]):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def replica_loads(totals):
    """(RBL wire, replica wordline wire), in farads."""
    missing = [net for net in ["BL"] + ["WL%d" % row for row in range(ROWS)] if net not in totals]
    if missing:
        raise NetlistError("no capacitance on %s" % ", ".join(missing))
    wordline = sum(totals["WL%d" % row] for row in range(ROWS)) / ROWS
    return RBL_SHARE * totals["BL"], COLUMNS * wordline


def include_text(source, rbl, wordline):
    lines = ["* Written by python/kresram/extracted_loads.py from %s; do not edit." % source,
             "cwire_rbl  RBL  VSS %.3ff" % (rbl * 1e15)]
    lines += ["cwire_rwl%d RWL%d VSS %.3ff" % (k, k, wordline * 1e15) for k in range(SEGMENTS)]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: extracted_loads.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise NetlistError("no extracted netlist %s" % source)
        rbl, wordline = replica_loads(net_capacitance(source.read_text()))
    except NetlistError as error:
        print("extracted_loads.py: %s" % error, file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(include_text(source, rbl, wordline))
    print("C_BL wire %.2f fF, RBL wire %.2f fF, wordline wire %.2f fF"
          % (rbl / RBL_SHARE * 1e15, rbl * 1e15, wordline * 1e15))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
