# ============================================================================
# split_model.py    bitline split at sense enable from block parameters
# ============================================================================
"""Bitline split at SAE for each trim code.

Time runs from the CLK edge. Both lines start precharged to VDD and give up
charge to their cells once the wordlines rise:

    dQ_RBL/dt = sum_k n_k I_rc(V_RBL, V_RWLk(t)) + n_off I_rc(V_RBL, 0)
                - I_pre(V_RBL, V_PCB(t))
    dQ_BL/dt  = I_cell(V_BL, V_WL(t))

    V_RBL = V(Q_RBL - Q_pcb(V_PCB(t)) - sum_k n_k Q_rwl(V_RWLk(t)))
    V_BL  = V(Q_BL - Q_wl(V_WL(t)))

with V(Q) read from each line's charge curve, so the devices' own
capacitance is counted at its voltage. The Q_x are the charges that the
gates push onto a line as they rise. In a read the replica wordlines rise
while PCB is still rising, so RBL is lifted by PCB and held by the
precharge devices (I_pre) as its cells begin to pull. RBL reaches the
detector trip V_trip at t_trip with slope s, and

    t_SAE = t_trip + t_det(s) + t_buf(s)
    split = VDD - V_BL(t_SAE) - D(t_SAE) + A

where A is what the sense amplifiers add to the split as SAE rises to half
the supply, tabulated against the split and the RBL slope. BLB, on the
cell's high node, sags by D(t) while the wordline is up, because the read
lifts the low node and the high node dips under its long pull-up.

Where the block run of the read bitlines is given (the cell reading on free,
precharged bitlines under code 0's data wordline), the bitlines are taken
from it in place of the integration of dQ_BL/dt:

    split = V_BLB(t_r) - V_BL(t_r) + A,   t_r = t_0 + k (t_SAE - t_WL)

where t_WL is when the code's data wordline crosses half the supply, t_0 the
same in the block run, and k the cell's current against the nominal cell's
(1 but in the BIST's dies): a cell whose current is k times the nominal
gives the same fall k times slower. The DC current tables on the ramp's
charge curve left BL up to 66 mV low below 1 V at fs_105C_1v95 (design note
on the split model).
"""

from bisect import bisect_left
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

SEGMENT_CELLS = (1, 1, 2, 4, 8)
REPLICA_CELLS = 16
OFF_REPLICA_CELLS = 16        # cells with their wordline tied low, for RBL's junctions

FEMTO_PER_AMP_NS = 1e6        # 1 A for 1 ns is 1e6 fC
TOP_SWING_V = 0.05            # swing over which a line's capacitance above VDD is taken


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
        """Voltage at a removed charge, above the top of the curve at its top capacitance.

        A gate that rises on the line lifts it above VDD, where the charge is
        negative.
        """
        if charge < self.removed[-1]:
            top = self.voltage[-1]
            return top + (self.removed[-1] - charge) / self.capacitance(top, top - TOP_SWING_V)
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
    pcb: np.ndarray = None    # V of PCB, or None for a precharge that is off from the CLK edge

    def data_at(self, t):
        return np.interp(t, self.time, self.data)

    def replica_at(self, t):
        return np.array([np.interp(t, self.time, row) for row in self.replica])

    def pcb_at(self, t, vdd):
        return vdd if self.pcb is None else float(np.interp(t, self.time, self.pcb))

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
class ReadLines:
    """BL and BLB (V) of a read on free bitlines, from the CLK edge (s)."""
    time: np.ndarray
    low: np.ndarray
    high: np.ndarray
    rise: float               # s, the data wordline at half the supply

    def split_at(self, t):
        return float(np.interp(t, self.time, self.high) - np.interp(t, self.time, self.low))


@dataclass
class Coupling:
    """Charge (C) that a gate pushes onto a line held at VDD, against the gate's level."""
    level: np.ndarray
    charge: np.ndarray

    def at(self, v):
        return float(np.interp(v, self.level, self.charge))


@dataclass
class Precharge:
    """Current (A) of RBL's precharge into the line, [V_RBL, V_PCB]."""
    line_levels: np.ndarray
    gate_levels: np.ndarray
    current: np.ndarray


@dataclass
class Parameters:
    vdd: float
    bitline_levels: np.ndarray    # V, first axis of the current tables
    wordline_levels: np.ndarray   # V, second axis
    cell_current: np.ndarray      # A into the cell from BL, [V_BL, V_WL], or None with read_lines
    replica_current: np.ndarray   # A into one replica cell from RBL, [V_RBL, V_RWL]
    bitline: ChargeCurve
    replica_line: ChargeCurve     # RBL's charge on a ramp as fast as code 15's fall
    detector: Detector
    wordlines: Wordlines          # read at the fastest code, 15
    wordlines_slow: Wordlines = None  # read at code 0, or None to use the fast read at every code
    high_line: HighLine = None    # sag of BLB, or None to hold it at VDD
    precharge: Precharge = None   # RBL's precharge, or None for one that is off from the CLK edge
    pcb_coupling: Coupling = None  # PCB onto RBL
    rwl_coupling: Coupling = None  # a replica wordline onto RBL, for each of its cells
    wl_coupling: Coupling = None   # the data wordline onto the read bitline
    replica_line_slow: ChargeCurve = None  # RBL's charge on a ramp as slow as code 0's fall
    ramp_slopes: tuple = None     # V/s of the slow and the fast ramp
    read_lines: ReadLines = None  # the read bitlines' block run, or None to integrate BL
    cell_strength: float = 1.0    # read cell's current against the nominal cell's

    def slow_weight(self, slope):
        """Share of the slow ramp's curve at a fall of this slope, linear in log slope."""
        if self.replica_line_slow is None:
            return 0.0
        slow, fast = self.ramp_slopes
        return float(np.clip(np.log(fast / slope) / np.log(fast / slow), 0.0, 1.0))

    def replica_line_at(self, slope):
        """RBL's charge curve at a fall of this slope, between the two ramps."""
        weight = self.slow_weight(slope)
        if weight == 0.0:
            return self.replica_line
        voltage = self.replica_line.voltage
        slow_removed = np.interp(voltage, self.replica_line_slow.voltage, self.replica_line_slow.removed)
        return ChargeCurve(voltage, (1 - weight) * self.replica_line.removed + weight * slow_removed)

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
        return Wordlines(fast.time, data, replica, fast.pcb)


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

class Table:
    """Bilinear interpolation in a [x, y] table, linear beyond its edges.

    The same cells and weights as scipy's RegularGridInterpolator (linear,
    no bounds error, no fill value), for one point at a time: the model
    asks for thousands of single points, and this cut its 16 codes at
    tt_27C_1v80, 1.5 V from 31 s to 7 s with the same splits within 1 uV.
    """

    def __init__(self, x, y, values):
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]
        self.values = np.asarray(values, float).tolist()

    @staticmethod
    def cell(grid, value):
        i = bisect_left(grid, value) - 1
        i = min(max(i, 0), len(grid) - 2)
        return i, (value - grid[i]) / (grid[i + 1] - grid[i])

    def __call__(self, x, y):
        i, u = self.cell(self.x, x)
        j, w = self.cell(self.y, y)
        low, high = self.values[i], self.values[i + 1]
        return ((1 - u) * ((1 - w) * low[j] + w * low[j + 1])
                + u * ((1 - w) * high[j] + w * high[j + 1]))


def segment_cells(code):
    """Replica cells on each segment's wordline, n = code + 1 in all."""
    if not 0 <= code <= 15:
        raise ModelError("trim code %r is outside 0 to 15" % code)
    enabled = [True] + [bool((code >> bit) & 1) for bit in range(4)]
    return np.array([cells if on else 0 for cells, on in zip(SEGMENT_CELLS, enabled)])


def split(parameters, code, t_stop=40e-9):
    """The split at a code. RBL's charge curve is taken at the slope that a
    first pass on the fast ramp's curve finds at the trip."""
    first = split_on_line(parameters, code, parameters.replica_line, t_stop)
    if parameters.slow_weight(first.slope) == 0.0:
        return first
    return split_on_line(parameters, code, parameters.replica_line_at(first.slope), t_stop)


def split_on_line(parameters, code, replica_line, t_stop):
    p = parameters
    lines = p.wordlines_at(code)
    cells = segment_cells(code)
    idle = REPLICA_CELLS - cells.sum() + OFF_REPLICA_CELLS
    axes = (p.bitline_levels, p.wordline_levels)
    if p.cell_current is None and p.read_lines is None:
        raise ModelError("neither a cell current table nor the read bitlines' run is given")
    cell = None if p.cell_current is None else Table(*axes, p.cell_current)
    replica = Table(*axes, p.replica_current)
    if p.precharge is not None:
        precharge = Table(p.precharge.line_levels, p.precharge.gate_levels, p.precharge.current)
    trip = p.detector.trip

    def pushed(coupling, level):
        return 0.0 if coupling is None else coupling.at(level)

    def currents(t, state):
        seconds = t * 1e-9
        wordline = lines.data_at(seconds)
        rwl = lines.replica_at(seconds)
        pcb = lines.pcb_at(seconds, p.vdd)
        onto_bl = pushed(p.wl_coupling, wordline)
        onto_rbl = pushed(p.pcb_coupling, pcb) + sum(n * pushed(p.rwl_coupling, v) for n, v in zip(cells, rwl))
        v_bl = p.bitline.voltage_at(state[0] / FEMTO_PER_AMP_NS * 1e-9 - onto_bl)
        v_rbl = replica_line.voltage_at(state[1] / FEMTO_PER_AMP_NS * 1e-9 - onto_rbl)
        i_bl = 0.0 if cell is None else p.cell_strength * cell(v_bl, wordline)
        i_rbl = sum(n * replica(v_rbl, v) for n, v in zip(cells, rwl) if n)
        i_rbl += idle * replica(v_rbl, 0.0)
        if p.precharge is not None:
            i_rbl -= precharge(v_rbl, pcb)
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
    c_rbl = replica_line.capacitance(v_rbl + dv, v_rbl - dv)
    slope = i_rbl / c_rbl
    t_sae = t_trip + 1e9 * p.detector.delay(slope)

    t_wl = lines.rise(lines.data, p.vdd / 2)
    if p.read_lines is not None:
        t_read = p.read_lines.rise + p.cell_strength * (t_sae * 1e-9 - t_wl)
        developed = p.read_lines.split_at(t_read)
    else:
        second = solve_ivp(rates, (t_trip, t_sae), state, rtol=1e-8, atol=1e-6, max_step=0.005)
        if second.status != 0:
            raise ModelError("bitline integration failed at code %d" % code)
        v_bl = currents(t_sae, second.y[:, -1])[0]
        developed = p.vdd - float(v_bl)
        if p.high_line is not None:
            developed -= p.high_line.at(t_sae * 1e-9)
    total = developed + p.detector.added(slope, developed)
    return Result(code, total, t_sae * 1e-9, t_trip * 1e-9, float(slope), t_wl,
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
