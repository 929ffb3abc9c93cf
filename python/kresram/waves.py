# ============================================================================
# waves.py    waveform files and crossings
# ============================================================================
"""Reads the files that ngspice's wrdata writes under wr_singlescale and
wr_vecnames, and takes levels and edges off the waveforms."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def load(path):
    """Returns {name: array} from a wrdata file with a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError("no waveform file %s" % path)
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError("empty waveform file %s" % path)
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError("unreadable number in %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError("%s has %s values for %d names" % (path, data.shape, len(names)))
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards in %s" % path)
    return {name: data[:, i] for i, name in enumerate(names)}


def load_sweep(path):
    """The blocks of a wrdata file written once per sweep, as arrays.

    Under appendwrite each wrdata call adds its own header line, so a file
    holds one block per sweep. Returns the vector names and the blocks.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError("no sweep file %s" % path)
    blocks, names, rows = [], None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            if rows:
                blocks.append(np.array(rows))
            names, rows = [f.lower() for f in fields], []
            continue
        if names is None or len(rows[-1]) != len(names):
            raise WaveformError("unreadable line in %s: %s" % (path, line))
    if rows:
        blocks.append(np.array(rows))
    if not blocks:
        raise WaveformError("no table in %s" % path)
    return names, blocks


def sweep_table(path):
    """A file of a single sweep as {vector: array}."""
    names, blocks = load_sweep(path)
    if len(blocks) != 1:
        raise WaveformError("%s holds %d sweeps, not one" % (path, len(blocks)))
    return {name: blocks[0][:, i] for i, name in enumerate(names)}


def signal(waves, name):
    """A vector by its name, as v(name), or as v(xdut.name)."""
    for key in (name, "v(%s)" % name, "v(xdut.%s)" % name):
        if key in waves:
            return waves[key]
    raise WaveformError("no vector %s in the waveform file" % name)


def has_signal(waves, name):
    try:
        signal(waves, name)
    except WaveformError:
        return False
    return True


def supply(waves):
    return float(np.median(signal(waves, "vdd")))


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def crossing(time, values, level, start, stop, rising=None):
    """First time in [start, stop] at which values cross level, or None."""
    above = values >= level
    for i in range(1, len(time)):
        if time[i] < start or time[i - 1] > stop:
            continue
        if above[i] == above[i - 1]:
            continue
        if rising is not None and above[i] != rising:
            continue
        fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
        when = time[i - 1] + fraction * (time[i] - time[i - 1])
        if start <= when <= stop:
            return when
    return None


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError("sample at %g s lies outside the run" % when)
    return float(np.interp(when, time, values))


def peak_slew(time, values, start, stop, width=20e-12):
    """Steepest fall in V/s over any window of width between start and stop."""
    if stop - start < width:
        raise WaveformError("a slew window of %g s is shorter than %g s" % (stop - start, width))
    grid = np.arange(start, stop - width, width / 4)
    return float(np.max(np.interp(grid, time, values) - np.interp(grid + width, time, values)) / width)
