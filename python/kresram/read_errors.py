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

The sense timing moves every column's split of a die together, by a factor
1 + eps with eps ~ N(0, sigma_timing), so with a timing spread the column
error and the yield are averaged over eps:

    P(column) = E[P(column | split * (1 + eps))]
    yield     = E[(1 - P(column | split * (1 + eps)))^16]
"""

import math

import numpy as np

COLUMNS = 16

# Grid in units of sigma for the average over the die's timing factor. A
# dense grid, since a column's error steps sharply where the split meets the
# offset.
_NODES = np.linspace(-8.0, 8.0, 3201)
_WEIGHTS = np.exp(-_NODES ** 2 / 2)
_WEIGHTS = _WEIGHTS / _WEIGHTS.sum()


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


def _die_splits(split, timing_sigma):
    if split < 0:
        raise ValueError("a split is a magnitude, got %g" % split)
    if timing_sigma < 0:
        raise ValueError("a timing sigma is a magnitude, got %g" % timing_sigma)
    if timing_sigma == 0:
        return [split], [1.0]
    factors = np.clip(1.0 + timing_sigma * _NODES, 0.0, None)
    return [split * f for f in factors], list(_WEIGHTS)


def mean_column_error(split, offset_mean, offset_sigma, cell_sigma, timing_sigma=0.0):
    """Column error averaged over the die's sense-timing factor."""
    splits, weights = _die_splits(split, timing_sigma)
    return sum(w * column_error(s, offset_mean, offset_sigma, cell_sigma) for s, w in zip(splits, weights))


def die_yield(split, offset_mean, offset_sigma, cell_sigma, columns=COLUMNS, timing_sigma=0.0):
    splits, weights = _die_splits(split, timing_sigma)
    return sum(w * (1.0 - column_error(s, offset_mean, offset_sigma, cell_sigma)) ** columns
               for s, w in zip(splits, weights))
