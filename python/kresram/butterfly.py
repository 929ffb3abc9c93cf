# ============================================================================
# butterfly.py    read SNM from a bitcell butterfly
# ============================================================================
"""Read static noise margin by the 45-degree method of Seevinck, List and
Lohstroh ("Static-noise margin analysis of MOS SRAM cells", IEEE JSSC 22(5),
1987).

Both half curves lie in the (Q, QB) plane. Rotated by 45 degrees, each is a
function v(u), and the longest diagonal between them in a lobe is the diagonal
of the largest square that fits in it. A lobe that is missing gives a side of
zero or less, so a cell that has lost its second state never reads a margin.
"""

import os
import sys

import numpy as np

CURVE_FILES = ("butterfly_q.dat", "butterfly_qb.dat")
Q_COLUMN = "v(xdut.q)"
QB_COLUMN = "v(xdut.qb)"


class ButterflyError(Exception):
    """A half curve is missing or unreadable."""


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_curve(path):
    """Return the Q and QB columns of one wrdata file as arrays in volts."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ButterflyError("cannot read %s: %s" % (path, error))

    if Q_COLUMN not in header or QB_COLUMN not in header:
        raise ButterflyError("%s: no %s and %s columns" % (path, Q_COLUMN, QB_COLUMN))
    if any(len(row) != len(header) for row in rows):
        raise ButterflyError("%s: rows do not match the header" % path)
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ButterflyError("%s: a value is not a number" % path)
    if len(rows) < 3 or not np.all(np.isfinite(table)):
        raise ButterflyError("%s: too few points or a value is not finite" % path)

    q = table[:, header.index(Q_COLUMN)]
    qb = table[:, header.index(QB_COLUMN)]
    return q, qb


# ----------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------

def rotate(q, qb):
    """Return the half curve as v(u), with u increasing."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    u = (q - qb) / np.sqrt(2.0)
    v = (q + qb) / np.sqrt(2.0)

    # A half curve of a working inverter is monotonic in u. Anything else is
    # not a butterfly and must not give a margin.
    step = np.diff(u)
    if np.all(step < 0):
        u, v = u[::-1], v[::-1]
    elif not np.all(step > 0):
        raise ButterflyError("half curve is not monotonic along the diagonal")
    return u, v


def lobes(curve_a, curve_b):
    """Return the side of the largest square in each lobe, in volts.

    Each curve is a (q, qb) pair. The first side is that of the lobe where
    curve_a lies above curve_b along the (1, 1) diagonal.
    """
    u_a, v_a = rotate(*curve_a)
    u_b, v_b = rotate(*curve_b)

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not low < high:
        raise ButterflyError("half curves do not overlap")

    # Both curves are piecewise linear, so the difference peaks at a vertex.
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    difference = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    return difference.max() / np.sqrt(2.0), (-difference).max() / np.sqrt(2.0)


def read_snm(curve_a, curve_b):
    """Return the smaller lobe of the butterfly, in volts."""
    return min(lobes(curve_a, curve_b))


# ----------------------------------------------------------------------------
# Bench post script
# ----------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("butterfly: no run folder (SIGNOFF_DIR)\n")
        return 2
    try:
        curves = [read_curve(os.path.join(folder, name)) for name in CURVE_FILES]
        margin = read_snm(*curves)
    except ButterflyError as error:
        sys.stderr.write("butterfly: %s\n" % error)
        return 1
    print("read_snm_mv = %.2f" % (margin * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
