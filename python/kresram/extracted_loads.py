# ============================================================================
# extracted_loads.py    wire capacitance of an extracted netlist
# ============================================================================
"""Sums the capacitors of an extracted netlist on each net."""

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
