# ============================================================================
# model_split.py    model split against the extracted column, per code
# ============================================================================
"""The model_split command bench.

The block decks in benches/model give the split model its parameters at
the corner that signoff sets, and the reference deck reads the macro with
the extracted column once at each of the 16 trim codes. This file holds
which runs are made, their parameters, and how each table is taken from
their waveforms.

    python3 python/kresram/model_split.py [--model-only | --own-supply | --other-ends]

With no option the model is built at both supply ends and at the corner's
own supply, and compared with the reference at the latter. --own-supply
builds it at the own supply alone before the reference, --model-only at
both ends with no reference, and --other-ends at the ends other than the
own supply with no reference, so that --own-supply and --other-ends
together give what a run with no option gives, as two shorter runs.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kresram import extracted_loads, pattern, split_model, waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
DECKS = BENCHES / "model"

SUPPLY_ENDS = (1.5, 1.95)
CODES = range(16)

# ----------------------------------------------------------------------------
# Reference read: row 0 against an opposite background, code stepped
# ----------------------------------------------------------------------------

REFERENCE_WORD = 0x5555
# CLK stays high for each code's read until well past the model's own SAE
# at that corner and supply, and a read whose SAE falls outside it fails.
REFERENCE_SAE_MARGIN = 1.2
REFERENCE_SAE_PAD_NS = 0.4
REFERENCE_LOW_NS = 2.5       # 4 ns gave the same splits within 0.32 mV at ff_105C_1v95
TRIM_CHANGE_NS = 1.0         # after the falling edge, so TRIM is static while CLK is high

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

GATE_STEP_V = 0.05            # gate levels of the coupling and precharge tables
RAMP_START_NS = 1.0
RAMP_NS = 2.0                 # about a read's bitline slope
# The detector is timed on RBLs discharged by replica cells at these codes,
# which span the slopes of codes 0 to 15 (n = 1 to 16 cells).
DETECTOR_CODES = (0, 1, 2, 3, 5, 7, 11, 15)
DETECTOR_STOP_NS = 11.0       # past SAE at code 0 at ss_n40C_1v50
DETECTOR_SLOPE_V = 0.05
SENSE_CODES = (0, 15)
SENSE_C_BL_SWING_V = 0.25     # C_BL of the sense amplifiers' bitlines, over a fast code's swing
# Only the wordlines' rise is taken, which ends within 3.5 ns of CLK at
# ss_n40C_1v50, and each line is then held to DETECTOR_STOP_NS. A precharge
# phase of 4 ns in place of the testbenches' 10 ns moved the first read's
# edges by 0.6 ps at ff_105C_1v95, 1.5 V. In the reference the same change
# moved code 0's SAE by 3 ps, so the reference keeps 10 ns.
WORDLINE_CODES = (0, 15)
WORDLINE_HIGH_NS = 4.5
WORDLINE_START_NS = 4.0
HIGH_LINE_SHIFT_NS = 2.0      # precharge phase ahead of the wordline run's time base
HIGH_LINE_POINTS = 400
HIGH_LINE_START = 0.02        # of the supply: WL0 has not yet pushed charge onto BLB
# SPICE levels above the leaf cells, in include order
MACRO_LEVELS = ("column", "row_decoder", "replica_column", "replica_path", "kresram")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

INCLUDE = re.compile(r"^(\.include\s+)(\S+)(.*)$", re.I | re.M)
END = re.compile(r"^\.end\s*$", re.I | re.M)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.I | re.M)
ERRORS = re.compile(r"^\s*error|simulation\(s\) aborted|no such vector|timestep too small|singular matrix"
                    r"|undefined parameter|cannot compute substitute", re.M | re.I)


def expand(name):
    def variable(match):
        if match.group(1) not in os.environ:
            raise BenchError("%s is not set" % match.group(1))
        return os.environ[match.group(1)]
    return re.sub(r"\$(\w+)", variable, name)


def inline(match, vdd):
    """An include of the project's benches, in place, its bare supply as a number."""
    path = Path(match.group(2))
    if BENCHES not in path.resolve().parents:
        return match.group(0)
    text = path.read_text().replace("{vdd}", "%g" % vdd)
    return "* %s\n%s" % (path.relative_to(ROOT), text)


def render(deck, folder, parameters):
    """The text of benches/model/DECK.sp as it runs in folder.

    Environment variables in its includes are filled in, and a relative
    include is taken from beside the deck or else from the run folder,
    where this file writes macro.spice and the runs' data. The parameters
    are set by .param lines after the deck's own, since ngspice keeps the
    last value given.
    """
    source = DECKS / (deck + ".sp")
    text = source.read_text()

    def include(match):
        name = expand(match.group(2))
        path = Path(name)
        if not path.is_absolute():
            if (source.parent / path).is_file():
                name = str((source.parent / path).resolve())
            elif not (folder / path).is_file():
                raise BenchError("%s includes %s, which is in neither %s nor %s" % (
                    source.name, name, source.parent, folder))
        elif not path.is_file():
            raise BenchError("%s includes %s, which is missing" % (source.name, name))
        return match.group(1) + name + match.group(3)

    text = INCLUDE.sub(include, text)

    # The supply is written as a number wherever a deck or its own include
    # takes it bare. ngspice puts {vdd} 2.2e-16 V off 1.5 V and 1.95 V, and
    # the reference's clock edges, which follow the model's SAE to 0.1 ps,
    # then moved by a step and its splits by up to 0.9 mV at sf_n40C_1v50.
    if "vdd" in parameters:
        text = INCLUDE.sub(lambda match: inline(match, parameters["vdd"]), text)
        text = text.replace("{vdd}", "%g" % parameters["vdd"])
    declared = set(name.lower() for name in PARAMETER.findall(text)) | {"vdd"}
    lines = []
    for name, value in parameters.items():
        if name.lower() not in declared:
            raise BenchError("%s has no parameter %s" % (source.name, name))
        lines.append(".param %s = %s" % (name, value if isinstance(value, str) else "%g" % value))
    ends = list(END.finditer(text))
    if not ends:
        raise BenchError("%s has no .end line" % source.name)
    cut = ends[-1].start()
    return text[:cut] + "\n".join(lines) + "\n\n" + text[cut:]


def simulate(folder, deck, parameters, run=None):
    """Runs a deck of benches/model in folder as RUN.sp and returns its waveform file.

    Every deck writes DECK.txt, which is renamed RUN.txt after the run, so
    that a deck run at several codes or ramps keeps each run's waves. Such a
    deck takes a run name at every run, because a run under the deck's own
    name would lose its waves to the next.
    """
    run = run or deck
    text = render(deck, folder, parameters)
    written, kept = folder / (deck + ".txt"), folder / (run + ".txt")
    for stale in (written, kept):
        if stale.exists():
            stale.unlink()
    (folder / (run + ".sp")).write_text(text)
    log = folder / (run + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", run + ".sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or ERRORS.search(log.read_text()):
        raise BenchError("ngspice failed on %s (see %s)" % (run + ".sp", log))
    if not written.is_file():
        raise BenchError("%s wrote no %s" % (run + ".sp", written.name))
    if written != kept:
        written.rename(kept)
    return kept


def defines(name, netlist):
    return re.search(r"^\.subckt\s+%s\s" % name, Path(netlist).read_text(), re.M | re.I) is not None


def macro_netlist(path, netlist):
    """The macro's SPICE levels with their includes resolved, less the drawn blocks.

    The drawn blocks come from $SIGNOFF_NETLIST (extracted), so a level that
    it already defines is left out.
    """
    text = []
    for name in MACRO_LEVELS:
        if defines(name, netlist):
            continue
        body = (ROOT / "spice" / (name + ".spice")).read_text()
        text.append("\n".join(line for line in body.splitlines() if not line.lower().startswith(".include")))
    Path(path).write_text("\n".join(text) + "\n")


def data_file(path, lines):
    Path(path).write_text("* Written by python/kresram/model_split.py\n" + "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# DC tables
# ----------------------------------------------------------------------------

def wordline_grid(vdd):
    """Wordline levels of the current table, finer where the cell conducts.

    Below about 0.45 V the current is leakage.
    """
    levels = {0.0, 0.2, 0.35, round(vdd, 4)}
    levels |= {round(v, 4) for v in np.arange(0.45, vdd, 0.05)}
    return np.array(sorted(levels))


def gate_grid(vdd):
    return np.round(np.arange(0, vdd + GATE_STEP_V / 2, GATE_STEP_V), 6)


def write_grids(folder, vdd):
    """The gate levels at which the DC decks sweep or take the AC current."""
    data_file(folder / "grids.inc", [
        ".control",
        "set wordline_levels = ( %s )" % " ".join("%g" % v for v in wordline_grid(vdd)),
        "set gate_levels = ( %s )" % " ".join("%g" % v for v in gate_grid(vdd)),
        ".endc"])


def swept_table(path, name, levels):
    """The sweeps of one vector at each gate level as a [line, gate] array.

    The line levels are the sweep's own, which every block must share.
    """
    names, blocks = waves.load_sweep(path)
    if name not in names or names[0] != "v-sweep":
        raise BenchError("no sweep of %s in %s" % (name, path))
    if len(blocks) != len(levels):
        raise BenchError("%s holds %d sweeps for %d gate levels" % (path, len(blocks), len(levels)))
    lines = blocks[0][:, 0]
    if lines.size < 3 or any(b.shape[0] != lines.size or np.any(b[:, 0] != lines) for b in blocks):
        raise BenchError("the sweeps of %s do not share their line levels" % path)
    return lines, np.array([b[:, names.index(name)] for b in blocks]).T


def read_grid_table(path, name, vdd, state=None):
    """The per-wordline sweeps as a [bitline, wordline] array.

    Where state names the stored-0 node, points at which the DC solution
    found the cell flipped (node above a third of the supply) are dropped
    and filled from their neighbours along the bitline. A read does not flip
    the cell, so such a point is a convergence jump, not the cell's current.
    """
    wordlines = wordline_grid(vdd)
    bitlines, table = swept_table(path, name, wordlines)
    if bitlines[0] != 0 or abs(bitlines[-1] - vdd) > 1e-6:
        raise BenchError("the sweeps of %s run from %g V to %g V, not 0 to %g V" % (
            path, bitlines[0], bitlines[-1], vdd))
    if state:
        _, node = swept_table(path, state, wordlines)
        flipped = node > vdd / 3
        if flipped.sum() > 0.1 * flipped.size:
            raise BenchError("the cell flipped at %d of %d points in %s" % (flipped.sum(), flipped.size, path))
        for j in range(wordlines.size):
            good = ~flipped[:, j]
            table[:, j] = np.interp(bitlines, bitlines[good], table[good, j])
    return bitlines, wordlines, table


def coupling_tables(folder, vdd):
    """Charge pushed onto each line against its gate's level, and RBL's precharge table."""
    names, blocks = waves.load_sweep(folder / "coupling.txt")
    levels = gate_grid(vdd)
    if len(blocks) != levels.size or any(b.shape[0] != 1 for b in blocks):
        raise BenchError("coupling.txt does not hold %d single points" % levels.size)
    couplings = []
    for name in ("c_pcb", "c_rwl", "c_wl"):
        if name not in names:
            raise BenchError("no %s in coupling.txt" % name)
        capacitance = np.array([b[0, names.index(name)] for b in blocks])
        if np.any(capacitance < 0):
            raise BenchError("negative %s in coupling.txt" % name)
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(levels))))
        couplings.append(split_model.Coupling(levels, charge))

    lines, current = swept_table(folder / "precharge.txt", "i(vline)", levels)
    if lines[0] != 0 or lines[-1] < vdd:
        raise BenchError("the precharge sweeps run from %g V to %g V" % (lines[0], lines[-1]))
    return couplings, split_model.Precharge(lines, levels, current)


# ----------------------------------------------------------------------------
# Charge curves
# ----------------------------------------------------------------------------

def charge_curve(time, voltage, current):
    """Charge removed from a line against its voltage, on the falling ramp.

    The source current is positive as the line gives up charge into it.
    """
    start = RAMP_START_NS * 1e-9
    removed = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    falling = time >= start
    return split_model.ChargeCurve(voltage[falling], removed[falling] - np.interp(start, time, removed))


def ramp_curves(path, *lines):
    """The charge curve of each line of a charge run."""
    run = waves.load(path)
    time = waves.signal(run, "time")
    return [charge_curve(time, waves.signal(run, line), waves.signal(run, "i(v%s)" % line)) for line in lines]


# ----------------------------------------------------------------------------
# Detector, SAE buffer and sense amplifiers
# ----------------------------------------------------------------------------

def sae_wire(netlist):
    """Capacitance of the SAE wire in the extracted column, in farads."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt column .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no column subcircuit in %s" % netlist)
    totals = extracted_loads.net_capacitance(match.group(0))
    if totals.get("SAE", 0.0) <= 0:
        raise BenchError("the column netlist has no wire on SAE")
    return totals["SAE"]


def detector_table(runs, dc_waves, vdd):
    """V_trip from the DC transfer, and t_det and t_sae against RBL slope.

    runs maps each code of DETECTOR_CODES to its waveforms. The slope is
    RBL's own where it falls through the trip, taken over +-DETECTOR_SLOPE_V
    around it.
    """
    rbl_dc = waves.signal(dc_waves, "v-sweep")
    det = waves.signal(dc_waves, "xrt.det")
    half = vdd / 2
    below = np.nonzero(det < half)[0]
    if det[0] < half or below.size == 0:
        raise BenchError("the detector does not switch in its DC sweep")
    k = below[0]
    trip = rbl_dc[k - 1] + (half - det[k - 1]) * (rbl_dc[k] - rbl_dc[k - 1]) / (det[k] - det[k - 1])

    slopes, t_det, t_sae = [], [], []
    for code in DETECTOR_CODES:
        run = runs[code]
        time = waves.signal(run, "time")
        stop = time[-1]
        rbl = waves.signal(run, "rbl")
        cross = waves.crossing(time, rbl, trip, 0, stop, rising=False)
        upper = waves.crossing(time, rbl, trip + DETECTOR_SLOPE_V, 0, stop, rising=False)
        lower = waves.crossing(time, rbl, trip - DETECTOR_SLOPE_V, 0, stop, rising=False)
        done = waves.crossing(time, waves.signal(run, "doneb"), half, 0, stop, rising=False)
        sense = waves.crossing(time, waves.signal(run, "sae"), half, 0, stop, rising=True)
        if None in (cross, upper, lower, done, sense):
            raise BenchError("no detector edge at code %d" % code)
        slopes.append(2 * DETECTOR_SLOPE_V / (lower - upper))
        t_det.append(done - cross)
        t_sae.append(sense - done)
    return split_model.Detector(trip, np.array(slopes), np.array(t_det), np.array(t_sae))


def sense_table(runs, detector, vdd):
    """The split when DONEB falls and what it has grown by at SAE, per code.

    runs maps each code of SENSE_CODES to its waveforms, which hold every
    bitline pair of the deck (bl0, blb0, bl1, ...).
    """
    half = vdd / 2
    slopes, before, added = [], [], []
    for code in SENSE_CODES:
        run = runs[code]
        time = waves.signal(run, "time")
        stop = time[-1]
        done = waves.crossing(time, waves.signal(run, "doneb"), half, 0, stop, rising=False)
        sense = waves.crossing(time, waves.signal(run, "sae"), half, 0, stop, rising=True)
        if None in (done, sense):
            raise BenchError("no SAE edge at code %d in the sense run" % code)
        pairs = 0
        while waves.has_signal(run, "bl%d" % pairs):
            pairs += 1
        if pairs < 2:
            raise BenchError("the sense run at code %d holds %d bitline pairs" % (code, pairs))
        row_before, row_added = [], []
        for pair in range(pairs):
            bl = waves.signal(run, "bl%d" % pair)
            blb = waves.signal(run, "blb%d" % pair)
            at_done = waves.value_at(time, blb, done) - waves.value_at(time, bl, done)
            at_sense = waves.value_at(time, blb, sense) - waves.value_at(time, bl, sense)
            row_before.append(at_done)
            row_added.append(at_sense - at_done)
        slopes.append(detector.slopes[list(DETECTOR_CODES).index(code)])
        before.append(row_before)
        added.append(row_added)
    return np.array(slopes), np.array(before), np.array(added)


# ----------------------------------------------------------------------------
# Reads of the macro
# ----------------------------------------------------------------------------

def reference_highs(models):
    """CLK high time (ns) of each code's read from the model's SAE at that code."""
    return [REFERENCE_SAE_MARGIN * 1e9 * result.t_sae + REFERENCE_SAE_PAD_NS for result in models]


def reference_clock(highs, start=pattern.START_NS):
    """Rising edges and CLK high times, one read for each code."""
    edges = []
    time = start
    for high in highs:
        edges.append(time)
        time += high + REFERENCE_LOW_NS
    return edges, list(highs), time


def reference_contents():
    """Row 0 holds the word that every read reads, the other rows its inverse."""
    contents = {row: REFERENCE_WORD ^ pattern.MASK for row in range(16)}
    contents[0] = REFERENCE_WORD
    return contents


def read_sources(path, vdd, highs, codes=CODES, start=pattern.START_NS):
    """Writes CLK, TRIM and the array contents for one read at each code.

    TRIM moves in the CLK low phase. The supply is written as a number, as
    in the rendered decks.
    """
    edges, highs, _ = reference_clock(highs, start)
    level = ("0", "{vdd}")
    clock = ["0 0"]
    for edge, high in zip(edges, highs):
        clock += ["%gn 0" % edge, "%gn {vdd}" % (edge + pattern.EDGE_NS),
                  "%gn {vdd}" % (edge + high), "%gn 0" % (edge + high + pattern.EDGE_NS)]
    lines = ["vs_clk s_clk 0 pwl(%s)" % " ".join(clock)]
    for bit in range(4):
        points, old = ["0 0"], 0
        for code, edge in zip(codes, edges):
            new = (code >> bit) & 1
            if new != old:
                when = edge - REFERENCE_LOW_NS + TRIM_CHANGE_NS
                points += ["%gn %s" % (when, level[old]), "%gn %s" % (when + pattern.EDGE_NS, level[new])]
                old = new
        lines.append("vtrim%d trim%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
    lines += pattern.initial_conditions(reference_contents())
    lines += pattern.output_conditions(REFERENCE_WORD ^ pattern.MASK)
    data_file(path, [line.replace("{vdd}", "%g" % vdd) for line in lines])


def wordline_edges(run, vdd):
    """Each wordline of each read from its CLK edge, held at its highest level once risen.

    In a read the replica wordlines stay up until DONEB falls and the data
    wordline until after SAE, so the model sees each line held where it
    rose. PCB, which rises as the read starts, is held in the same way. At
    code 0 only segment 0 is driven, and the other segments take its line,
    since their drivers and loads are alike. Returns the reads at codes 0
    and 15.
    """
    time = waves.signal(run, "time")
    edges, highs, _ = reference_clock([WORDLINE_HIGH_NS] * len(WORDLINE_CODES), WORDLINE_START_NS)
    reads = []
    for code, edge, high in zip(WORDLINE_CODES, edges, highs):
        clock = waves.crossing(time, waves.signal(run, "clk"), vdd / 2,
                               (edge - 0.5) * 1e-9, (edge + 0.5) * 1e-9, rising=True)
        if clock is None:
            raise BenchError("no CLK edge for the read at code %d in the wordline run" % code)
        keep = (time >= clock) & (time <= (edge + high) * 1e-9)
        t = time[keep] - clock
        data = np.maximum.accumulate(waves.signal(run, "xdut.wl0")[keep])
        driven = [k for k in range(5) if split_model.segment_cells(code)[k]]
        replica = [np.maximum.accumulate(waves.signal(run, "xdut.xrep.rwl%d" % (k if k in driven else 0))[keep])
                   for k in range(5)]
        pcb = np.maximum.accumulate(waves.signal(run, "xdut.pcb")[keep])
        held = [np.append(line, line[-1]) for line in [data, pcb] + replica]
        t = np.append(t, max(t[-1], DETECTOR_STOP_NS * 1e-9) + 1e-12)
        reads.append(split_model.Wordlines(t, held[0], np.array(held[2:]), held[1]))
    return reads


def reference_splits(run, trip, highs):
    """Signed split over the 16 columns at each code, in volts, and the edges.

    The split is BL - BLB for a stored 1 and BLB - BL for a 0, where SAE
    crosses half the supply. Returns the mean, least and largest split and,
    for each code, the times (s from the CLK edge) at which RWL0 and WL0
    rise through half the supply, RBL falls through the model's trip, and
    DONEB and SAE cross half the supply.
    """
    time = waves.signal(run, "time")
    half = waves.supply(run) / 2
    edges, highs, _ = reference_clock(highs)
    splits, edges_found = [], []
    for code, edge, high in zip(CODES, edges, highs):
        # SAE must fire while CLK is still high
        start, stop = (edge - 0.5) * 1e-9, (edge + high) * 1e-9
        found = {}
        for name, signal, level, rising in (
                ("clk", "clk", half, True), ("rwl", "xrep.rwl0", half, True),
                ("wl", "wl0", half, True), ("trip", "rbl", trip, False),
                ("doneb", "doneb", half, False), ("sae", "sae", half, True)):
            found[name] = waves.crossing(time, waves.signal(run, signal), level, start, stop, rising=rising)
            if found[name] is None:
                raise BenchError("no %s edge in the read at code %d" % (signal, code))
        sense = found["sae"]
        row = []
        for bit in range(16):
            bl = waves.value_at(time, waves.signal(run, "bl%d" % bit), sense)
            blb = waves.value_at(time, waves.signal(run, "blb%d" % bit), sense)
            row.append((bl - blb) if (REFERENCE_WORD >> bit) & 1 else (blb - bl))
        splits.append(row)
        edges_found.append({name: when - found["clk"] for name, when in found.items() if name != "clk"})
    splits = np.array(splits)
    return splits.mean(axis=1), splits.min(axis=1), splits.max(axis=1), edges_found


# ----------------------------------------------------------------------------
# Read bitlines
# ----------------------------------------------------------------------------

def replayed_wordline(path, wordlines):
    """WL0 of the high bitline run: a read's data wordline, HIGH_LINE_SHIFT_NS later.

    Returns the time (ns) at which the replayed line ends.
    """
    keep = np.linspace(0, wordlines.time.size - 1, HIGH_LINE_POINTS).astype(int)
    points = " ".join("%.5gn %.5g" % (1e9 * wordlines.time[k] + HIGH_LINE_SHIFT_NS, wordlines.data[k])
                      for k in keep)
    data_file(path, ["vwl wl0 0 pwl(0 0 %s)" % points])
    return HIGH_LINE_SHIFT_NS + 1e9 * wordlines.time[-1]


def read_lines_table(run, vdd):
    """BL and BLB of the same run, on the wordline run's time base, and when
    its replayed wordline crosses half the supply."""
    time = waves.signal(run, "time") - HIGH_LINE_SHIFT_NS * 1e-9
    rise = waves.crossing(time, waves.signal(run, "wl0"), vdd / 2, 0, time[-1], rising=True)
    if rise is None:
        raise BenchError("the wordline does not rise in the high bitline run")
    after = time >= 0
    return split_model.ReadLines(time[after], waves.signal(run, "bl")[after],
                                 waves.signal(run, "blb")[after], rise)


def high_line_table(run, vdd):
    """BLB's fall from its level as WL0 starts to rise.

    The level is taken before WL0 pushes charge onto BLB, since the model
    counts that charge on the read bitline too.
    """
    time = waves.signal(run, "time") - HIGH_LINE_SHIFT_NS * 1e-9
    wordline = waves.signal(run, "wl0")
    high = waves.signal(run, "blb")
    start = waves.crossing(time, wordline, HIGH_LINE_START * vdd, 0, time[-1], rising=True)
    if start is None:
        raise BenchError("the wordline does not rise in the high bitline run")
    level = waves.value_at(time, high, start)
    after = time >= 0
    return split_model.HighLine(time[after], np.where(time[after] < start, 0.0, level - high[after]))


# ----------------------------------------------------------------------------
# Model parameters at one supply
# ----------------------------------------------------------------------------

def block_parameters(folder, env, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    macro_netlist(folder / "macro.spice", env["netlist"])
    write_grids(folder, vdd)
    supply = {"vdd": vdd}

    # replica cell current and the gates' charge onto the lines
    path = simulate(folder, "replica_iv", supply)
    bitline_levels, wordline_levels, replica = read_grid_table(path, "i_cell", vdd)
    simulate(folder, "coupling", supply)
    simulate(folder, "precharge", supply)
    (pcb_coupling, rwl_coupling, wl_coupling), precharge = coupling_tables(folder, vdd)

    # detector and SAE buffer on replica discharges
    wire = "%.4gf" % (16 * 1e15 * sae_wire(env["netlist"]))
    window = "%gn" % DETECTOR_STOP_NS
    runs = {}
    for code in DETECTOR_CODES:
        path = simulate(folder, "detector", dict(supply, trim_code=code, sae_wire=wire, t_stop=window),
                        "detector_%d" % code)
        runs[code] = waves.load(path)
    trip = waves.sweep_table(simulate(folder, "trip", supply))
    detector = detector_table(runs, trip, vdd)

    # BL and RBL charge, RBL again as slow as code 0's fall
    ramp = dict(supply, ramp_start="%gn" % RAMP_START_NS)
    path = simulate(folder, "charge", dict(ramp, ramp="%gn" % RAMP_NS), "charge_fast")
    bitline, replica_line = ramp_curves(path, "bl", "rbl")
    slowest = float(np.min(detector.slopes))
    path = simulate(folder, "charge", dict(ramp, ramp="%gn" % (1e9 * vdd / slowest)), "charge_slow")
    replica_line_slow, = ramp_curves(path, "rbl")
    ramp_slopes = (slowest, vdd / (RAMP_NS * 1e-9))

    # sense amplifiers' share of the split
    c_bl = bitline.capacitance(vdd, vdd - SENSE_C_BL_SWING_V)
    runs = {}
    for code in SENSE_CODES:
        path = simulate(folder, "sense", dict(supply, trim_code=code, c_bl="%.4gf" % (1e15 * c_bl),
                                              sae_wire=wire, t_stop=window), "sense_%d" % code)
        runs[code] = waves.load(path)
    detector.sense_slopes, detector.sense_split, detector.sense_added = sense_table(runs, detector, vdd)

    # wordline edges of free reads
    highs = [WORDLINE_HIGH_NS] * len(WORDLINE_CODES)
    read_sources(folder / "wordline_sources.inc", vdd, highs, WORDLINE_CODES, WORDLINE_START_NS)
    edges, _, _ = reference_clock(highs, WORDLINE_START_NS)
    path = simulate(folder, "wordline", dict(supply, t_stop="%gn" % (edges[-1] + WORDLINE_HIGH_NS + 0.5)))
    slow, fast = wordline_edges(waves.load(path), vdd)

    # read bitlines under code 0's data wordline
    stop = replayed_wordline(folder / "high_line_wordline.inc", slow)
    path = simulate(folder, "high_line", dict(supply, shift="%gn" % HIGH_LINE_SHIFT_NS, t_stop="%gn" % stop))
    run = waves.load(path)
    high_line = high_line_table(run, vdd)
    read_lines = read_lines_table(run, vdd)

    return split_model.Parameters(
        vdd=vdd, bitline_levels=bitline_levels, wordline_levels=wordline_levels, cell_current=None,
        replica_current=-replica, bitline=bitline, replica_line=replica_line,
        replica_line_slow=replica_line_slow, ramp_slopes=ramp_slopes, detector=detector,
        wordlines=fast, wordlines_slow=slow, high_line=high_line, read_lines=read_lines,
        precharge=precharge, pcb_coupling=pcb_coupling, rwl_coupling=rwl_coupling,
        wl_coupling=wl_coupling)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "corner": "SIGNOFF_CORNER"}
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError("%s is not set" % name)
        env[key] = os.environ[name]
    env["vdd"] = float(env["vdd"])
    return env


def run_supplies(own, model_only=False, own_supply=False, other_ends=False):
    """Supplies at which the model is built, in rising order."""
    if own_supply:
        return [own]
    if other_ends:
        supplies = [vdd for vdd in SUPPLY_ENDS if vdd != own]
        if not supplies:
            raise BenchError("no supply end other than the corner's own %g V" % own)
        return supplies
    return sorted(set(SUPPLY_ENDS) | (set() if model_only else {own}))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true",
                        help="block simulations and model at both supply ends, no reference")
    parser.add_argument("--own-supply", action="store_true",
                        help="block simulations at the corner's own supply alone, then the reference")
    parser.add_argument("--other-ends", action="store_true",
                        help="block simulations and model at the supply ends other than the corner's"
                             " own supply, no reference")
    args = parser.parse_args(argv)
    if args.model_only + args.own_supply + args.other_ends > 1:
        parser.error("--model-only, --own-supply and --other-ends exclude each other")
    env = environment()
    folder = Path(env["dir"])

    supplies = run_supplies(env["vdd"], args.model_only, args.own_supply, args.other_ends)
    if args.other_ends:
        args.model_only = True
    rows = []
    models, parameters = {}, {}
    for vdd in supplies:
        parameters[vdd] = block_parameters(folder / ("blocks_%gV" % vdd), env, vdd)
        models[vdd] = [split_model.split(parameters[vdd], code) for code in CODES]
        for code, result in zip(CODES, models[vdd]):
            rows.append({"corner": env["corner"], "vdd": vdd, "code": code,
                         "model_split_mv": 1e3 * result.split,
                         "model_sae_ns": 1e9 * result.t_sae,
                         "transistor_split_mv": "", "transistor_min_mv": "", "transistor_max_mv": "",
                         "transistor_sae_ns": ""})

    if not args.model_only:
        vdd = env["vdd"]
        macro_netlist(folder / "macro.spice", env["netlist"])
        highs = reference_highs(models[vdd])
        read_sources(folder / "reference_sources.inc", vdd, highs)
        _, _, end = reference_clock(highs)
        path = simulate(folder, "reference", {"vdd": vdd, "t_stop": "%gn" % (end + 1.0)})
        trip = parameters[vdd].detector.trip
        mean, low, high, found = reference_splits(waves.load(path), trip, highs)
        errors = []
        for row in rows:
            if row["vdd"] != vdd:
                continue
            code = row["code"]
            row["transistor_split_mv"] = 1e3 * mean[code]
            row["transistor_min_mv"] = 1e3 * low[code]
            row["transistor_max_mv"] = 1e3 * high[code]
            errors.append(split_model.worst_error([row["model_split_mv"]], [row["transistor_split_mv"]]))
            row["transistor_sae_ns"] = 1e9 * found[code]["sae"]
            print("code %2d: model %7.1f mV, transistors %7.1f mV (columns %.1f to %.1f mV)" % (
                code, row["model_split_mv"], row["transistor_split_mv"],
                row["transistor_min_mv"], row["transistor_max_mv"]))
            result = models[vdd][code]
            print("         from CLK (ps), model against transistors: RWL0 %.0f/%.0f, WL0 %.0f/%.0f,"
                  " RBL trip %.0f/%.0f, SAE %.0f/%.0f (DONEB %.0f)" % (
                      1e12 * result.t_rwl, 1e12 * found[code]["rwl"],
                      1e12 * result.t_wl, 1e12 * found[code]["wl"],
                      1e12 * result.t_trip, 1e12 * found[code]["trip"],
                      1e12 * result.t_sae, 1e12 * found[code]["sae"], 1e12 * found[code]["doneb"]))

    with open(folder / "model_split.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    for vdd in supplies:
        splits = ", ".join("%.0f" % (1e3 * r.split) for r in models[vdd])
        print("model at %g V, codes 0 to 15: %s mV" % (vdd, splits))
    if not args.model_only:
        model = [r["model_split_mv"] for r in rows if r["vdd"] == env["vdd"]]
        measured = [r["transistor_split_mv"] for r in rows if r["vdd"] == env["vdd"]]
        print("split_error_mv = %.2f" % split_model.worst_error(model, measured))
    else:
        print("model_codes = %d" % len(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, waves.WaveformError, split_model.ModelError) as error:
        print("model_split: %s" % error, file=sys.stderr)
        sys.exit(1)
