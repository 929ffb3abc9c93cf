# ============================================================================
# split_model.py    bitline split at sense enable from block parameters
# ============================================================================
"""Bitline split at SAE for each trim code.

Time runs from the CLK edge. Both lines start precharged to VDD and give up
charge to their cells once the wordlines rise:

    dQ_RBL/dt = sum_k n_k I_rc(V_RBL, V_RWLk(t)) + n_off I_rc(V_RBL, 0)
    dQ_BL/dt  = I_cell(V_BL, V_WL(t))

with V = V(Q) read from each line's charge curve, so the devices' own
capacitance is counted at its voltage. RBL reaches the detector trip V_trip
at t_trip with slope s, and

    t_SAE = t_trip + t_det(s) + t_buf(s)
    split = VDD - V_BL(t_SAE) - D(t_SAE) + A

where A is what the sense amplifiers add to the split as SAE rises to half
the supply, tabulated against the split and the RBL slope. BLB, on the
cell's high node, sags by D(t) while the wordline is up, because the read
lifts the low node and the high node dips under its long pull-up.
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator

SEGMENT_CELLS = (1, 1, 2, 4, 8)
REPLICA_CELLS = 16
OFF_REPLICA_CELLS = 16        # cells with their wordline tied low, for RBL's junctions

FEMTO_PER_AMP_NS = 1e6        # 1 A for 1 ns is 1e6 fC


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class ChargeCurve:
    """Charge (C) removed from a line as it falls from VDD to each voltage."""
    voltage: np.ndarray
    removed: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.voltage)
        self.voltage = np.asarray(self.voltage, float)[order]
        self.removed = np.asarray(self.removed, float)[order]
        if self.voltage.size < 3 or np.any(np.diff(self.removed) >= 0):
            raise ModelError("charge curve is not monotonic in voltage")

    def voltage_at(self, charge):
        return np.interp(charge, self.removed[::-1], self.voltage[::-1])

    def capacitance(self, high, low):
        """Effective capacitance between two voltages, charge over swing."""
        return (np.interp(low, self.voltage, self.removed)
                - np.interp(high, self.voltage, self.removed)) / (high - low)


@dataclass
class Detector:
    trip: float               # RBL level where DET crosses half the supply (DC)
    slopes: np.ndarray        # V/s
    t_det: np.ndarray         # RBL at trip to DONEB at half the supply (s)
    t_buf: np.ndarray         # DONEB to SAE at half the supply (s)
    sense_slopes: np.ndarray = None  # RBL slopes (V/s) at which the amplifiers' share was found
    sense_split: np.ndarray = None   # split when DONEB falls (V), [slope, point]
    sense_added: np.ndarray = None   # what the amplifiers add by SAE at half the supply (V)

    def delay(self, slope):
        x = np.log(np.asarray(self.slopes))
        order = np.argsort(x)
        total = (np.asarray(self.t_det) + np.asarray(self.t_buf))[order]
        return float(np.interp(np.log(slope), x[order], total))

    def added(self, slope, split):
        """Split that the sense amplifiers add while SAE rises, at an RBL slope."""
        if self.sense_split is None:
            return 0.0
        x = np.log(np.asarray(self.sense_slopes))
        order = np.argsort(x)
        at_slope = [np.interp(split, self.sense_split[i], self.sense_added[i]) for i in order]
        return float(np.interp(np.log(slope), x[order], at_slope))


@dataclass
class Wordlines:
    time: np.ndarray          # s from the CLK edge
    data: np.ndarray          # V of the read wordline
    replica: np.ndarray       # V of the five replica segments, [segment, time]

    def data_at(self, t):
        return np.interp(t, self.time, self.data)

    def replica_at(self, t):
        return np.array([np.interp(t, self.time, row) for row in self.replica])

    def rise(self, values, level):
        """First time at which a wordline rises through level."""
        above = np.nonzero(np.asarray(values) >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise ModelError("a wordline does not rise through %g V" % level)
        k = above[0]
        return float(np.interp(level, [values[k - 1], values[k]], [self.time[k - 1], self.time[k]]))


@dataclass
class HighLine:
    """Fall of the high bitline (V) from its level as the wordline rises."""
    time: np.ndarray          # s from the CLK edge
    fall: np.ndarray

    def at(self, t):
        return float(np.interp(t, self.time, self.fall))


@dataclass
class Parameters:
    vdd: float
    bitline_levels: np.ndarray    # V, first axis of the current tables
    wordline_levels: np.ndarray   # V, second axis
    cell_current: np.ndarray      # A into the cell from BL, [V_BL, V_WL]
    replica_current: np.ndarray   # A into one replica cell from RBL, [V_RBL, V_RWL]
    bitline: ChargeCurve
    replica_line: ChargeCurve
    detector: Detector
    wordlines: Wordlines          # read at the fastest code, 15
    wordlines_slow: Wordlines = None  # read at code 0, or None to use the fast read at every code
    high_line: HighLine = None    # sag of BLB, or None to hold it at VDD

    def wordlines_at(self, code):
        """Wordlines of a read at a code, between the reads at codes 0 and 15.

        RBL pulls the replica wordlines back through the access devices'
        gate-drain capacitance as it falls, more at a faster code, and
        DONEB falls earlier into the data wordline's edge. Both move with
        the number of cells, so each line is taken linearly in code.
        """
        fast, slow = self.wordlines, self.wordlines_slow
        if slow is None:
            return fast
        weight = code / 15.0
        data = (1 - weight) * np.interp(fast.time, slow.time, slow.data) + weight * fast.data
        replica = np.array([(1 - weight) * np.interp(fast.time, slow.time, s) + weight * f
                            for s, f in zip(slow.replica, fast.replica)])
        return Wordlines(fast.time, data, replica)


@dataclass
class Result:
    code: int
    split: float              # V
    t_sae: float              # s from the CLK edge
    t_trip: float
    slope: float              # RBL slope at the trip, V/s
    t_wl: float = 0.0         # s from the CLK edge, data and replica wordline at half VDD
    t_rwl: float = 0.0


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def segment_cells(code):
    """Replica cells on each segment's wordline, n = code + 1 in all."""
    if not 0 <= code <= 15:
        raise ModelError("trim code %r is outside 0 to 15" % code)
    enabled = [True] + [bool((code >> bit) & 1) for bit in range(4)]
    return np.array([cells if on else 0 for cells, on in zip(SEGMENT_CELLS, enabled)])


def split(parameters, code, t_stop=40e-9):
    p = parameters
    lines = p.wordlines_at(code)
    cells = segment_cells(code)
    idle = REPLICA_CELLS - cells.sum() + OFF_REPLICA_CELLS
    axes = (p.bitline_levels, p.wordline_levels)
    cell = RegularGridInterpolator(axes, p.cell_current, bounds_error=False, fill_value=None)
    replica = RegularGridInterpolator(axes, p.replica_current, bounds_error=False, fill_value=None)
    trip = p.detector.trip

    def currents(t, state):
        v_bl = p.bitline.voltage_at(state[0] / FEMTO_PER_AMP_NS * 1e-9)
        v_rbl = p.replica_line.voltage_at(state[1] / FEMTO_PER_AMP_NS * 1e-9)
        seconds = t * 1e-9
        i_bl = cell([[v_bl, lines.data_at(seconds)]])[0]
        rwl = lines.replica_at(seconds)
        i_rbl = sum(n * replica([[v_rbl, v]])[0] for n, v in zip(cells, rwl) if n)
        i_rbl += idle * replica([[v_rbl, 0.0]])[0]
        return v_bl, v_rbl, i_bl, i_rbl

    def rates(t, state):
        _, _, i_bl, i_rbl = currents(t, state)
        return [i_bl * FEMTO_PER_AMP_NS, i_rbl * FEMTO_PER_AMP_NS]

    def reaches_trip(t, state):
        return currents(t, state)[1] - trip
    reaches_trip.terminal = True
    reaches_trip.direction = -1

    # State in fC, time in ns
    first = solve_ivp(rates, (0.0, t_stop * 1e9), [0.0, 0.0], events=reaches_trip,
                      rtol=1e-8, atol=1e-6, max_step=0.005)
    if first.status != 1 or not first.t_events[0].size:
        raise ModelError("RBL never reaches the trip at code %d" % code)
    t_trip = first.t_events[0][0]
    state = first.y_events[0][0]
    _, v_rbl, _, i_rbl = currents(t_trip, state)
    dv = 1e-3
    c_rbl = p.replica_line.capacitance(v_rbl + dv, v_rbl - dv)
    slope = i_rbl / c_rbl
    t_sae = t_trip + 1e9 * p.detector.delay(slope)

    second = solve_ivp(rates, (t_trip, t_sae), state, rtol=1e-8, atol=1e-6, max_step=0.005)
    if second.status != 0:
        raise ModelError("bitline integration failed at code %d" % code)
    v_bl = p.bitline.voltage_at(second.y[0][-1] / FEMTO_PER_AMP_NS * 1e-9)
    developed = p.vdd - float(v_bl)
    if p.high_line is not None:
        developed -= p.high_line.at(t_sae * 1e-9)
    total = developed + p.detector.added(slope, developed)
    return Result(code, total, t_sae * 1e-9, t_trip * 1e-9, float(slope),
                  lines.rise(lines.data, p.vdd / 2),
                  lines.rise(lines.replica[0], p.vdd / 2))


def worst_error(model, measured):
    """Largest |model - transistors| over matching entries, in their unit."""
    model = np.asarray(model, float)
    measured = np.asarray(measured, float)
    if model.shape != measured.shape or model.size == 0:
        raise ModelError("model and transistor lists differ in length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ModelError("a split is missing or not a number")
    return float(np.max(np.abs(model - measured)))
