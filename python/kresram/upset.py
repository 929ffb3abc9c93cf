# ============================================================================
# upset.py    bitcell upset cross section by chord Monte Carlo
# ============================================================================
"""Heavy-ion upset cross section of one bitcell from its critical charges.

Each storage node is upset through one reverse-biased drain, taken as a
rectangular box. A line of an isotropic flux crosses a convex body of surface
S with the mu-random chord distribution, and an isotropic fluence F gives
(S/4) F chords through it. A chord of length l deposits

    Q = 10.3 fC/um per MeV.cm2/mg x LET x l

and upsets the node when Q reaches that node's Qcrit, so one box has the
cross section

    sigma = (S/4) P(Q >= Qcrit).

A bit holding one stores Q high and QB low, a bit holding zero the reverse.
The bit cross section is the mean over the two stored values of the sum of the
two struck boxes of that value.
"""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

CHARGE_PER_LET = 10.3          # fC/um per MeV.cm2/mg, silicon
LETS = (1.83, 10.2, 18.5, 30.4, 60.0)
CHORDS = 1_000_000             # chords drawn for each strike
SEED = 11

# ----------------------------------------------------------------------------
# Sensitive volumes
# ----------------------------------------------------------------------------

# Drain boxes of the Q side as drawn in layout/bitcell.tcl (um), x across the
# diffusion and y between the gate edges. The QB boxes mirror them about the
# centre line. The nmos box takes in MPG1's junction on Q, because it is the
# same n+ region as the MPD1 drain and is reverse biased in hold. It is the
# bounding box of that L-shaped region (0.452 um2 against 0.359 um2 drawn).
DRAIN_SIZES = {
    "nmos_x":      0.800,      # MPD1 drain, x 0.280 to 1.080
    "nmos_y":      0.565,      # MPD1 gate edge y 0.935 to MPG1 gate edge y 1.500
    "nmos_depth":  1.000,      # assumed: n+ junction, depletion and funnel in the p-well
    "pmos_x":      0.420,      # MPU1 drain, x 1.750 to 2.170
    "pmos_y":      0.285,      # MPU1 gate edge y 1.085 to diffusion end y 1.370
    "pmos_depth":  0.500,      # assumed: p+ junction in the n-well, above the well junction
}


@dataclass(frozen=True)
class Box:
    x: float
    y: float
    depth: float

    @property
    def sizes(self):
        return np.array([self.x, self.y, self.depth])

    @property
    def volume(self):
        return self.x * self.y * self.depth

    @property
    def surface(self):
        return 2.0 * (self.x * self.y + self.x * self.depth + self.y * self.depth)

    @property
    def diagonal(self):
        return math.sqrt(self.x ** 2 + self.y ** 2 + self.depth ** 2)


NMOS_DRAIN = Box(DRAIN_SIZES["nmos_x"], DRAIN_SIZES["nmos_y"], DRAIN_SIZES["nmos_depth"])
PMOS_DRAIN = Box(DRAIN_SIZES["pmos_x"], DRAIN_SIZES["pmos_y"], DRAIN_SIZES["pmos_depth"])

# A high node is struck at its off pull-down, a low node at its off pull-up.
STRIKES = {
    ("q", "high"):   NMOS_DRAIN,
    ("qb", "low"):   PMOS_DRAIN,
    ("q", "low"):    PMOS_DRAIN,
    ("qb", "high"):  NMOS_DRAIN,
}

STATES = {
    "one":   (("q", "high"), ("qb", "low")),
    "zero":  (("q", "low"), ("qb", "high")),
}


def qcrit_figure(strike):
    node, level = strike
    return "qcrit_%s_%s_fc" % (node, level)


# ----------------------------------------------------------------------------
# Chords
# ----------------------------------------------------------------------------

def chord_lengths(box, count, rng):
    """Return count chord lengths (um) of an isotropic flux through box.

    Each line enters through a face chosen in proportion to its area, at a
    uniform point, with a cosine-weighted direction about the inward normal.
    The box is symmetric, so only the three faces at the origin are used.
    """
    sizes = box.sizes
    areas = np.array([box.y * box.depth, box.x * box.depth, box.x * box.y])
    rows = np.arange(count)

    axis = rng.choice(3, size=count, p=areas / areas.sum())
    start = rng.random((count, 3)) * sizes
    start[rows, axis] = 0.0

    # cosine-weighted direction
    cosine = np.sqrt(rng.random(count))
    sine = np.sqrt(1.0 - cosine ** 2)
    angle = 2.0 * np.pi * rng.random(count)
    direction = np.empty((count, 3))
    direction[rows, axis] = cosine
    direction[rows, (axis + 1) % 3] = sine * np.cos(angle)
    direction[rows, (axis + 2) % 3] = sine * np.sin(angle)

    # distance to the far wall along each axis, the nearest one is the exit
    with np.errstate(divide="ignore"):
        distance = np.where(direction > 0.0, sizes - start, start) / np.abs(direction)
    return distance.min(axis=1)


def draw_chords(count=CHORDS, seed=SEED):
    """Return a separate chord sample for every strike, drawn in a fixed order."""
    rng = np.random.default_rng(seed)
    return {strike: chord_lengths(box, count, rng) for strike, box in STRIKES.items()}


# ----------------------------------------------------------------------------
# Cross sections
# ----------------------------------------------------------------------------

def deposited_charge(let, length):
    """Charge (fC) left by an ion of LET (MeV.cm2/mg) along length (um)."""
    return CHARGE_PER_LET * let * length


@dataclass(frozen=True)
class CrossSection:
    value: float               # um2
    error: float               # um2, one standard deviation
    upsets: int
    drawn: int


def box_cross_section(box, chords, qcrit, let):
    """Cross section of one box for the node's Qcrit (fC) at one LET."""
    drawn = len(chords)
    upsets = int(np.count_nonzero(deposited_charge(let, chords) >= qcrit))
    probability = upsets / drawn
    quarter_surface = box.surface / 4.0
    error = quarter_surface * math.sqrt(probability * (1.0 - probability) / drawn)
    return CrossSection(quarter_surface * probability, error, upsets, drawn)


def bit_cross_section(qcrit, let, chords):
    """Return the bit's cross section and that of each strike at one LET.

    qcrit and chords are keyed by strike, as in STRIKES. Each strike has its
    own draw, so the variances add.
    """
    strikes = {strike: box_cross_section(box, chords[strike], qcrit[strike], let)
               for strike, box in STRIKES.items()}

    states = len(STATES)
    value = sum(strikes[strike].value for pair in STATES.values() for strike in pair) / states
    variance = sum(strikes[strike].error ** 2 for pair in STATES.values() for strike in pair)
    return value, math.sqrt(variance) / states, strikes


# ----------------------------------------------------------------------------
# Run log
# ----------------------------------------------------------------------------

class UpsetError(Exception):
    """The critical charges cannot be read."""


FIGURE_LINE = re.compile(r"^\s*(qcrit_\w+)\s*=\s*(.*?)\s*$")


def read_qcrit(path):
    """Return each strike's Qcrit (fC) from a bitcell_qcrit run log."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise UpsetError("cannot read %s: %s" % (path, error))

    wanted = {qcrit_figure(strike): strike for strike in STRIKES}
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise UpsetError("%s: %s is not a number: %r" % (path, name, text))
        if not math.isfinite(value) or value <= 0.0:
            raise UpsetError("%s: %s is not a positive charge: %r" % (path, name, text))
        if name in found and found[name] != value:
            raise UpsetError("%s: %s is printed twice with different values" % (path, name))
        found[name] = value

    missing = sorted(set(wanted) - set(found))
    if missing:
        raise UpsetError("%s: no %s" % (path, ", ".join(missing)))
    return {strike: found[name] for name, strike in wanted.items()}


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def let_label(let):
    return ("%g" % let).replace(".", "p")


def figure_lines(results):
    """Return the figures as lines of name = number.

    Errors are printed in nm2, because in um2 they are small enough to look
    like a figure that lacks its prefix.
    """
    lines = []
    for let, value, error, _ in results:
        lines.append("xs_let_%s_um2 = %.5f" % (let_label(let), value))
        lines.append("xs_let_%s_error_nm2 = %.1f" % (let_label(let), error * 1e6))
    return lines


def write_table(path, results):
    strikes = list(STRIKES)
    header = (["let_mev_cm2_mg", "cross_section_um2", "error_um2"]
              + ["upsets_%s_%s" % strike for strike in strikes] + ["chords_each"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for let, value, error, parts in results:
            writer.writerow(["%g" % let, "%.6f" % value, "%.7f" % error]
                            + [parts[strike].upsets for strike in strikes]
                            + [parts[strikes[0]].drawn])


# ----------------------------------------------------------------------------
# Bench post script
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="upset.py",
                                     description="Bitcell upset cross section from bitcell_qcrit.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--table", metavar="CSV", help="also write the table to CSV")
    options = parser.parse_args(argv[1:])

    if not options.folder:
        sys.stderr.write("upset: no run folder (SIGNOFF_DIR)\n")
        return 2
    try:
        qcrit = read_qcrit(os.path.join(options.folder, "run.log"))
    except UpsetError as error:
        sys.stderr.write("upset: %s\n" % error)
        return 1

    chords = draw_chords()
    results = [(let,) + bit_cross_section(qcrit, let, chords) for let in LETS]

    if options.table:
        try:
            write_table(options.table, results)
        except OSError as error:
            sys.stderr.write("upset: cannot write %s: %s\n" % (options.table, error))
            return 1
    print("\n".join(figure_lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
