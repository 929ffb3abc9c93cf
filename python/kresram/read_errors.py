# ============================================================================
# read_errors.py    column read errors and die yield from split
# ============================================================================
"""Probability that a column reads wrong at a given split.

A column's sense amplifier has an offset drawn from N(mean, sigma), and the
read cell's current, and so the split, varies by a relative sigma. The column
reads one of the two data values wrong when its offset outweighs the split:

    x = offset + split * delta,      x ~ N(mean, sqrt(sigma^2 + (split * sigma_cell)^2))
    P(column) = P(x >= split) + P(x <= -split)
    yield     = (1 - P(column))^16
"""

import math

COLUMNS = 16


def _below(z):
    """Standard normal probability below z, accurate far into the tail."""
    return 0.5 * math.erfc(-z / math.sqrt(2))


def column_error(split, offset_mean, offset_sigma, cell_sigma):
    """Probability that a column reads either data value wrong (all in volts)."""
    if split < 0:
        raise ValueError("a split is a magnitude, got %g" % split)
    spread = math.hypot(offset_sigma, split * cell_sigma)
    if spread <= 0:
        return 1.0 if abs(offset_mean) >= split else 0.0
    return _below((-split - offset_mean) / spread) + _below((offset_mean - split) / spread)


def die_yield(split, offset_mean, offset_sigma, cell_sigma, columns=COLUMNS):
    return (1.0 - column_error(split, offset_mean, offset_sigma, cell_sigma)) ** columns
