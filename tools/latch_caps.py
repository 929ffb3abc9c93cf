#!/usr/bin/env python3
# ============================================================================
# latch_caps.py    wire capacitance on the sense latch nodes
# ============================================================================
"""Prints the extracted wire capacitance on the two latch nodes, net by net.

    python3 tools/latch_caps.py build/extracted/column.spice

Each row pairs a net on the NBL side with its mirror on the NBLB side, so a
balanced latch shows a difference near zero on every row.
"""

import sys

NBL = "xsense_nbl"
NBLB = "xsense_nblb"
SUFFIXES = {"f": 1e-15, "p": 1e-12}
MIRROR = {
    "BL": "BLB",
    "S": "SB",
    "xsense_sstack": "xsense_sbstack",
}


def farads(text):
    word = text.lower()
    if word[-1] in SUFFIXES:
        return float(word[:-1]) * SUFFIXES[word[-1]]
    return float(word)


def latch_caps(path):
    caps = {NBL: {}, NBLB: {}}
    with open(path) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if len(words) != 4 or not words[0].upper().startswith("C"):
                continue
            first, second = words[1], words[2]
            if {first, second} == {NBL, NBLB}:
                caps[NBL][NBLB] = caps[NBLB][NBL] = farads(words[3])
                continue
            for node, other in ((first, second), (second, first)):
                if node in caps:
                    caps[node][other] = caps[node].get(other, 0.0) + farads(words[3])
    return caps


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: latch_caps.py EXTRACTED_SPICE")
    caps = latch_caps(sys.argv[1])
    mirror = dict(MIRROR)
    mirror.update({value: key for key, value in MIRROR.items()})

    # every net against its mirror
    nets = set(caps[NBL]) | {mirror.get(net, net) for net in caps[NBLB]}
    rows = [(net, mirror.get(net, net)) for net in sorted(nets - {NBL, NBLB})]

    print("| NBL to | fF | NBLB to | fF | Difference (fF) |")
    print("|--------|----|---------|----|-----------------|")
    totals = [0.0, 0.0]
    for net, partner in rows:
        left = caps[NBL].get(net, 0.0) * 1e15
        right = caps[NBLB].get(partner, 0.0) * 1e15
        totals[0] += left
        totals[1] += right
        print("| %s | %.3f | %s | %.3f | %+.3f |" % (net, left, partner, right, right - left))
    print("| all but NBLB | %.3f | all but NBL | %.3f | %+.3f |"
          % (totals[0], totals[1], totals[1] - totals[0]))
    print("| NBL to NBLB | %.3f | | | |" % (caps[NBL].get(NBLB, 0.0) * 1e15))


if __name__ == "__main__":
    main()
