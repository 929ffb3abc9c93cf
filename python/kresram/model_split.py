# ============================================================================
# model_split.py    model split against the extracted column, per code
# ============================================================================
"""The model_split command bench.

It runs the block simulations that the split model takes its parameters
from, evaluates the model at both supply ends, then reads the macro with the
extracted column once at each of the 16 trim codes and prints the worst
difference. Everything runs in $SIGNOFF_DIR at the corner that signoff sets.

    python3 python/kresram/model_split.py [--model-only]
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

from kresram import extracted_loads, pattern, readback, split_model  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUPPLY_ENDS = (1.5, 1.95)
CODES = range(16)

# ----------------------------------------------------------------------------
# Reference read: row 0 against an opposite background, code stepped
# ----------------------------------------------------------------------------

REFERENCE_ROW = 0
REFERENCE_WORD = 0x5555
# CLK stays high for each code's read until well past the model's own SAE
# at that corner and supply, and a read whose SAE falls outside it fails.
REFERENCE_SAE_MARGIN = 1.2
REFERENCE_SAE_PAD_NS = 0.4
REFERENCE_LOW_NS = 2.5       # 4 ns gave the same splits within 0.32 mV at ff_105C_1v95
# At 0.05 ns the data wordline's edge spread over 10 ps across the 16 reads
# at sf_n40C_1v50, which is up to 10 mV of split at the fast codes.
REFERENCE_STEP_NS = 0.02
REFERENCE_MAX_STEP_NS = 0.1   # longer steps while the macro is idle, as in the read testbench
TRIM_CHANGE_NS = 1.0         # after the falling edge, so TRIM is static while CLK is high

# ----------------------------------------------------------------------------
# Block simulation settings
# ----------------------------------------------------------------------------

IV_STEP_V = 0.025             # bitline and wordline grid of the current tables
# The ramp is as fast as a read's bitline (about 1 mV/ps). A slow ramp lets the
# sense amplifier's inner nodes follow BL below the isolation PMOS threshold,
# which a read does not, and overstates C_BL there.
# RBL's charge is also taken on a ramp as slow as code 0's fall, since the
# detector's input lifts RBL as it switches, earlier on a slower fall.
RAMP_NS = 2.0
# The detector is timed on RBLs discharged by replica cells at these codes,
# which span the slopes of codes 0 to 15 (n = 1 to 16 cells).
DETECTOR_CODES = (0, 1, 2, 3, 5, 7, 11, 15)
DETECTOR_PCB_NS = 0.5
DETECTOR_RWLEN_NS = 1.0
DETECTOR_EDGE_NS = 0.05
DETECTOR_STEP_NS = 0.01
DETECTOR_STOP_NS = 11.0       # past SAE at code 0 at ss_n40C_1v50
DETECTOR_SLOPE_V = 0.05
# Splits set on the sense amplifiers' bitlines before SAE, as fractions of
# VDD, from none to that of code 0, at the slowest and fastest code. The
# pulse ends before RWLEN rises.
SENSE_CODES = (0, 15)
SENSE_SPLITS = (0.0, 0.015, 0.03, 0.05, 0.07, 0.09, 0.11, 0.14, 0.17, 0.21, 0.26, 0.33, 0.42, 0.55, 0.7, 0.85)
SENSE_PULSE_NS = (0.6, 0.95)
SENSE_C_BL_SWING_V = 0.25     # C_BL of the sense amplifiers' bitlines, over a fast code's swing
# At the reference's 0.05 ns step the wordline edges of single reads spread
# over about 9 ps (16 reads at tt_27C_1v80); one read at 0.01 ns put them
# within 2 ps of those reads' mean.
WORDLINE_STEP_NS = 0.01
# SPICE levels above the leaf cells, in include order
MACRO_LEVELS = ("column", "row_decoder", "replica_column", "replica_path", "kresram")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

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


def kit_cell(name, netlist):
    """A kit cell's subcircuit, unless the netlist already defines it."""
    if defines(name, netlist):
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / KIT_CELLS
    match = re.search(r"^\.subckt %s .*?^\.ends" % name, library.read_text(), re.M | re.S)
    if not match:
        raise BenchError("no %s in %s" % (name, library))
    return match.group(0) + "\n"


def deck_head(title, env, extra=""):
    return "%s\n.include %s\n.include %s\n%s" % (
        title, env["header"], env["netlist"], extra)


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    # peak memory in the log, for the run-time table
    deck.write_text(text.replace("\n.endc\n", "\nrusage space\n.endc\n"))
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    body = log.read_text()
    if status != 0 or re.search(r"^\s*error|simulation\(s\) aborted|no such vector|"
                                r"timestep too small|singular matrix", body, re.M | re.I):
        raise BenchError("ngspice failed on %s (see %s)" % (deck_name, log))
    return body


def column_pins(wordlines, pcb, wde, d, sae, s, sb, bl, blb, vdd="vdd", vss="0"):
    return " ".join(list(wordlines) + [pcb, wde, d, sae, s, sb, bl, blb, vdd, vss])


# ----------------------------------------------------------------------------
# Block simulation: cell and replica cell read current
# ----------------------------------------------------------------------------

def wordline_grid(vdd):
    """Wordline levels of the current tables, finer where the cell conducts.

    Each level is its own DC sweep: a nested sweep took minutes under the
    simulator's HSPICE mode, and below about 0.45 V the current is leakage.
    """
    levels = {0.0, 0.2, 0.35, round(vdd, 4)}
    levels |= {round(v, 4) for v in np.arange(0.45, vdd, 0.05)}
    return np.array(sorted(levels))


def bitline_grid(vdd):
    return np.round(np.arange(0, vdd + IV_STEP_V / 2, IV_STEP_V), 6)


def sweep_lines(bitline_source, wordline_source, vdd, path, vectors, levels=None, top=None):
    """A DC sweep of the line from 0 to top (VDD) at each gate level (the wordline grid)."""
    levels = wordline_grid(vdd) if levels is None else levels
    top = vdd if top is None else top
    lines = ["set appendwrite"]
    for level in levels:
        lines += ["alter %s dc = %g" % (wordline_source, level),
                  "dc %s 0 %g %g" % (bitline_source, top + IV_STEP_V / 2, IV_STEP_V),
                  "wrdata %s %s" % (path, vectors),
                  "destroy all"]
    return lines


def held_column(vdd):
    """Cell 0 of xcol holding the 0 that discharges BL, the other rows 1.

    The read cell's high node is held at VDD, where a read leaves it,
    because free DC solutions of the bistable cell jumped to its other
    states at scattered points.
    """
    nodes = []
    for row in range(16):
        low, high = ("q", "qb") if row == REFERENCE_ROW else ("qb", "q")
        nodes.append("v(xcol.xcell%d_%s)=0 v(xcol.xcell%d_%s)=%g" % (row, low, row, high, vdd))
    return ["vhold xcol.xcell%d_qb 0 %g" % (REFERENCE_ROW, vdd), ".nodeset " + " ".join(nodes)]


# The replica current and wordline coupling are taken on the drawn replica
# column's widest segment (RWL4, rows 8 to 15) and divided by its cells. A
# drawn replica cell reads about 5 % more than the schematic replica_cell,
# which put the model's RBL trip up to 4 % late, and its strap and lane add
# about 0.2 fF of coupling onto RBL.
REPLICA_TABLE_CELLS = 8


def replica_current_deck(env, vdd):
    """I(V_RBL, V_RWL) of the drawn replica column's RWL4 segment.

    The data cell's own table (cell 0 of the extracted column against V_BL
    and V_WL) is no longer swept: the model reads the data bitlines off
    their block run (read_lines_table), since the DC table on the ramp's
    charge curve left BL up to 66 mV low below 1 V at fs_105C_1v95.
    """
    lines = [deck_head("replica cell read current table", env)]
    lines.append("vdd vdd 0 %g" % vdd)
    lines.append("xrep 0 0 0 0 rwl vdd rbl vdd 0 replica_column")
    lines.append("vrbl rbl 0 %g" % vdd)
    lines.append("vrwl rwl 0 %g" % vdd)
    lines.append(".option klu")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += sweep_lines("vrbl", "vrwl", vdd, "replica_iv.txt", "i(vrbl)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_sweep(path):
    """The blocks of a wrdata file written once per DC sweep, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("no sweep file %s" % path)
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
            raise BenchError("unreadable line in %s: %s" % (path, line))
    if rows:
        blocks.append(np.array(rows))
    if not blocks:
        raise BenchError("no table in %s" % path)
    return names, blocks


def sweep_table(path):
    """A single DC sweep as {vector: array}."""
    names, blocks = load_sweep(path)
    if len(blocks) != 1:
        raise BenchError("%s holds %d sweeps, not one" % (path, len(blocks)))
    return {name: blocks[0][:, i] for i, name in enumerate(names)}


def read_grid_table(path, name, vdd, state=None):
    """The per-wordline sweeps as a [bitline, wordline] array.

    Where state names the stored-0 node, points at which the DC solution
    found the cell flipped (node above half the supply) are dropped and
    filled from their neighbours along the bitline. A read does not flip the
    cell, so such a point is a convergence jump, not the cell's current.
    """
    names, blocks = load_sweep(path)
    bitlines, wordlines = bitline_grid(vdd), wordline_grid(vdd)
    if name not in names or (state and state not in names):
        raise BenchError("no %s in %s" % (state if name in names else name, path))
    if len(blocks) != wordlines.size or any(b.shape[0] != bitlines.size for b in blocks):
        raise BenchError("%s does not hold %d sweeps of %d points" % (path, wordlines.size, bitlines.size))
    table = np.array([b[:, names.index(name)] for b in blocks]).T
    if state:
        flipped = np.array([b[:, names.index(state)] for b in blocks]).T > vdd / 3
        if flipped.sum() > 0.1 * flipped.size:
            raise BenchError("the cell flipped at %d of %d points in %s" % (flipped.sum(), flipped.size, path))
        for j in range(wordlines.size):
            good = ~flipped[:, j]
            table[:, j] = np.interp(bitlines, bitlines[good], table[good, j])
    return bitlines, wordlines, table


# ----------------------------------------------------------------------------
# Block simulation: RBL's precharge and the gates' charge onto the lines
# ----------------------------------------------------------------------------

GATE_STEP_V = 0.05            # gate grid of the coupling and precharge tables
LINE_ABOVE_V = 0.1            # the precharge table reaches this far above VDD
COUPLING_HZ = 1e6             # small-signal frequency of the gate capacitance

# RBL's precharges as the replica column's two slices hold them: the BLB
# side at VDD, so each equalizer is a second pull-up onto RBL.
RBL_PRECHARGES = ["xpre0 line vdd pcb vdd precharge", "xpre1 line vdd pcb vdd precharge"]


def gate_grid(vdd):
    return np.round(np.arange(0, vdd + GATE_STEP_V / 2, GATE_STEP_V), 6)


def precharge_grid(vdd):
    return np.round(np.arange(0, vdd + LINE_ABOVE_V + IV_STEP_V / 2, IV_STEP_V), 6)


def coupling_deck(env, vdd):
    """The gate capacitance onto each line, at each gate level.

    From PCB onto RBL's two precharges (one side each on the line, the
    other at VDD, as in the replica column's two slices), from a replica
    cell's wordline onto RBL (the drawn RWL4 segment's, per cell), and
    from the data wordline of cell 0 (holding its 0 on BL, as in the
    current tables) onto BL. Each line is held at VDD, where it is as the gate rises in a read.
    """
    lines = [deck_head("gate coupling onto the lines", env)]
    lines.append("vdd vdd 0 %g" % vdd)
    lines += RBL_PRECHARGES
    lines.append("vline line 0 %g" % vdd)
    lines.append("vpcb pcb 0 dc 0 ac 1")
    lines.append("xrep 0 0 0 0 rwl vdd rbl vdd 0 replica_column")
    lines.append("vrbl rbl 0 %g" % vdd)
    lines.append("vrwl rwl 0 dc 0 ac 1")
    lines.append("xcol %s column" % column_pins(["wl0"] + ["0"] * 15, "vdd", "0", "0", "0", "s", "sb",
                                                "bl", "blb"))
    lines.append("vbl bl 0 %g" % vdd)
    lines.append("vblb blb 0 %g" % vdd)
    lines.append("vwl wl0 0 dc 0 ac 1")
    lines += held_column(vdd)
    lines.append(".option klu")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    omega = 2 * np.pi * COUPLING_HZ
    for level in gate_grid(vdd):
        lines += ["alter vpcb dc = %g" % level, "alter vrwl dc = %g" % level, "alter vwl dc = %g" % level,
                  "ac lin 1 %g %g" % (COUPLING_HZ, COUPLING_HZ),
                  "let c_pcb = imag(i(vline)) / %.10g" % omega,
                  "let c_rwl = imag(i(vrbl)) / %.10g" % (omega * REPLICA_TABLE_CELLS),
                  "let c_wl = imag(i(vbl)) / %.10g" % omega,
                  "wrdata coupling.txt c_pcb c_rwl c_wl",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def precharge_deck(env, vdd):
    """RBL's precharge current, swept over the line at each PCB level."""
    lines = [deck_head("precharge current into RBL", env)]
    lines.append("vdd vdd 0 %g" % vdd)
    lines += RBL_PRECHARGES
    lines.append("vline line 0 %g" % vdd)
    lines.append("vpcb pcb 0 0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += sweep_lines("vline", "vpcb", vdd, "precharge_iv.txt", "i(vline)", gate_grid(vdd), vdd + LINE_ABOVE_V)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def coupling_tables(folder, vdd):
    """Charge pushed onto each line against its gate's level, and the precharge table."""
    names, blocks = load_sweep(folder / "coupling.txt")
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

    names, blocks = load_sweep(folder / "precharge_iv.txt")
    line_levels = precharge_grid(vdd)
    if "i(vline)" not in names or len(blocks) != levels.size or any(b.shape[0] != line_levels.size for b in blocks):
        raise BenchError("precharge_iv.txt does not hold %d sweeps of %d points" % (levels.size, line_levels.size))
    current = np.array([b[:, names.index("i(vline)")] for b in blocks]).T
    return couplings, split_model.Precharge(line_levels, levels, current)


# ----------------------------------------------------------------------------
# Block simulation: effective bitline and replica bitline charge
# ----------------------------------------------------------------------------

def charge_deck(env, vdd, ramp_ns=RAMP_NS, path="charge.txt"):
    """Charge drawn from BL and RBL as each is ramped from VDD to 0.

    Every device on the line is included, held as during a read before the
    wordline rises: precharge and write driver off, sense amplifier isolation
    on, every wordline low.
    """
    wordlines = ["0"] * 16
    ramp = "pwl(0 %g 1n %g %gn 0)" % (vdd, vdd, 1 + ramp_ns)
    lines = [deck_head("bitline and replica bitline charge", env, ".include macro.spice\n")]
    lines.append("vdd vdd 0 %g" % vdd)
    lines.append("xcol %s column" % column_pins(wordlines, "vdd", "0", "0", "0", "s", "sb", "bl", "blb"))
    lines.append("vbl bl 0 " + ramp)
    lines.append("vblb blb 0 %g" % vdd)
    lines.append("xrep 0 vdd vdd vdd vdd vdd rbl vdd 0 replica_path")
    lines.append("xrt rbl 0 vdd sae doneb done wlrdb vdd 0 replica_timing")
    lines.append("vrbl rbl 0 " + ramp)
    lines.append("csae sae 0 1f")
    for row in range(16):
        low, high = ("q", "qb") if row == REFERENCE_ROW else ("qb", "q")
        lines.append(".ic v(xcol.xcell%d_%s)=0 v(xcol.xcell%d_%s)=%g" % (row, low, row, high, vdd))
    lines.append(".option klu")
    lines += [
        ".tran 2p %gn" % (1 + ramp_ns),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata %s v(bl) i(vbl) v(rbl) i(vrbl)" % path,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charge_curve(time, voltage, current):
    """Charge removed from a line against its voltage, on the falling ramp.

    The source current is positive as the line gives up charge into it.
    """
    removed = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    falling = time >= 1e-9
    start = np.interp(1e-9, time, removed)
    return split_model.ChargeCurve(voltage[falling], removed[falling] - start)


# ----------------------------------------------------------------------------
# Block simulation: detector trip and delay against slope, SAE buffer
# ----------------------------------------------------------------------------

def replica_path(env, vdd, code, title, suffix=""):
    """Deck head, PCB and RWLX steps, and the replica path at a code.

    The replica column and replica timing at the code, with RWLEN driven by
    the control's NOR gate from DONE and RWLX, as in the macro. PCB and RWLX
    step as in a read. suffix ends the names of RBL, RWLEN, SAE, DONEB,
    DONE and WLRDB.

    RWLEN from an ideal source left the NOR's output unloaded, and its fast
    fall pulled DONE down through the gate's own coupling, which made DONEB
    to SAE about 8 ps longer than in the macro at sf_n40C_1v50.
    """
    lines = [deck_head(title, env, kit_cell("sky130_fd_sc_hd__nor2_4", env["netlist"]) + ".include macro.spice\n")]
    lines.append("vdd vdd 0 %g" % vdd)
    lines.append("vpcb pcb 0 pwl(0 0 %gn 0 %gn %g)" % (DETECTOR_PCB_NS, DETECTOR_PCB_NS + DETECTOR_EDGE_NS, vdd))
    trims = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
    n = suffix
    lines.append("vrwlx%s rwlx%s 0 pwl(0 %g %gn %g %gn 0)" % (
        n, n, vdd, DETECTOR_RWLEN_NS, vdd, DETECTOR_RWLEN_NS + DETECTOR_EDGE_NS))
    lines.append("xrwlen%s done%s rwlx%s 0 0 vdd vdd rwlen%s sky130_fd_sc_hd__nor2_4" % (n, n, n, n))
    lines.append("xrep%s rwlen%s %s pcb rbl%s vdd 0 replica_path" % (n, n, trims, n))
    lines.append("xrt%s rbl%s rwlen%s vdd sae%s doneb%s done%s wlrdb%s vdd 0 replica_timing" % (n, n, n, n, n, n, n))
    return lines


def transient_tail(path, vectors):
    """The transient of the detector and sense runs, writing vectors to path."""
    return [
        ".option klu",
        ".tran %gn %gn 0 %gn" % (DETECTOR_STEP_NS, DETECTOR_STOP_NS, DETECTOR_STEP_NS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata %s %s" % (path, vectors),
        ".endc",
        ".end",
    ]


def detector_deck(env, vdd, code):
    """Replica timing on an RBL discharged by replica cells, SAE loaded as in the macro.

    One replica column and replica timing at a code of DETECTOR_CODES, so
    that RBL falls through the trip at the slope and with the shape of a
    read. Each code is its own run, since the kit's devices take about
    1.6 MB each and eight codes in one run held 4 GB. SAE carries 16 sense amplifiers (one instance of multiplicity 16)
    and 16 drawn SAE wires, with the bitlines at VDD, where they are when
    SAE rises.
    """
    lines = replica_path(env, vdd, code, "detector and SAE buffer on a replica discharge")
    lines.append("xsa vdd vdd sae s sb vdd 0 sense_amp m=16")
    lines.append("csae_wire sae 0 %.4gf" % (16 * 1e15 * sae_wire(env["netlist"])))
    lines += transient_tail("detector_%d.txt" % code, "v(rbl) v(doneb) v(sae)")
    return "\n".join(lines) + "\n"


def sense_deck(env, vdd, c_bl, code):
    """What the sense amplifiers add to the split while SAE rises.

    Replica column and replica timing at a code of SENSE_CODES fire SAE
    into 16 sense amplifiers and 16 drawn SAE wires, as in the macro. Each
    amplifier sits on a bitline pair of C_BL each, held at VDD through
    1 Gohm, and a current pulse pulls BL down by one of SENSE_SPLITS (of
    VDD) and stops before RWLEN rises, so that the split stands still until
    the amplifier acts on it. What it has grown by when SAE reaches half the
    supply, against the split when DONEB falls, is the amplifiers' share of
    the split at SAE. With 16 drawn columns in place of the amplifiers and
    their lumped bitlines the share came within 0.5 mV of this at
    sf_n40C_1v50, 1.5 V, and that run took 5 minutes.
    """
    lines = replica_path(env, vdd, code, "sense amplifier share of the split", str(code))
    width = SENSE_PULSE_NS[1] - SENSE_PULSE_NS[0] - 0.02
    for column, fraction in enumerate(SENSE_SPLITS):
        pair = "%d_%d" % (code, column)
        lines.append("xsa%s bl%s blb%s sae%d s%s sb%s vdd 0 sense_amp" % (pair, pair, pair, code, pair, pair))
        for line in ("bl", "blb"):
            lines.append("c%s%s %s%s 0 %.4gf" % (line, pair, line, pair, 1e15 * c_bl))
            lines.append("r%s%s %s%s vdd 1g" % (line, pair, line, pair))
        current = c_bl * fraction * vdd / (width * 1e-9)
        lines.append("ipre%s bl%s 0 pwl(0 0 %gn 0 %gn %.6g %gn %.6g %gn 0)" % (
            pair, pair, SENSE_PULSE_NS[0], SENSE_PULSE_NS[0] + 0.01, current,
            SENSE_PULSE_NS[1] - 0.01, current, SENSE_PULSE_NS[1]))
    lines.append("csae_wire%d sae%d 0 %.4gf" % (code, code, 16 * 1e15 * sae_wire(env["netlist"])))
    vectors = "v(doneb%d) v(sae%d) " % (code, code) + " ".join(
        "v(bl%d_%d) v(blb%d_%d)" % (code, k, code, k) for k in range(len(SENSE_SPLITS)))
    lines += transient_tail("sense_%d.txt" % code, vectors)
    return "\n".join(lines) + "\n"


def sense_table(runs, detector, vdd):
    """The split when DONEB falls and what it has grown by at SAE, per code.

    runs maps each code of SENSE_CODES to its waveforms.
    """
    half = vdd / 2
    slopes, before, added = [], [], []
    for code in SENSE_CODES:
        waves = runs[code]
        time = readback.signal(waves, "time")
        stop = time[-1]
        done = readback.crossing(time, readback.signal(waves, "doneb%d" % code), half, 0, stop, rising=False)
        sense = readback.crossing(time, readback.signal(waves, "sae%d" % code), half, 0, stop, rising=True)
        if None in (done, sense):
            raise BenchError("no SAE edge at code %d in the sense run" % code)
        row_before, row_added = [], []
        for column in range(len(SENSE_SPLITS)):
            bl = readback.signal(waves, "bl%d_%d" % (code, column))
            blb = readback.signal(waves, "blb%d_%d" % (code, column))
            at_done = readback.value_at(time, blb, done) - readback.value_at(time, bl, done)
            at_sense = readback.value_at(time, blb, sense) - readback.value_at(time, bl, sense)
            row_before.append(at_done)
            row_added.append(at_sense - at_done)
        slopes.append(detector.slopes[list(DETECTOR_CODES).index(code)])
        before.append(row_before)
        added.append(row_added)
    return np.array(slopes), np.array(before), np.array(added)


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


def trip_deck(env, vdd):
    """DC transfer of the detector alone."""
    lines = [deck_head("detector trip", env)]
    lines.append("vdd vdd 0 %g" % vdd)
    lines.append("xrt rbl 0 vdd sae doneb done wlrdb vdd 0 replica_timing")
    lines.append("vrbl rbl 0 %g" % vdd)
    lines.append("csae sae 0 1f")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vrbl 0 %g 0.002" % vdd,
        "wrdata detector_dc.txt v(xrt.det)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detector_table(runs, dc_waves, vdd):
    """V_trip from the DC transfer, and t_det and t_sae against RBL slope.

    runs maps each code of DETECTOR_CODES to its waveforms.
    The slope is RBL's own where it falls through the trip, taken over
    +-DETECTOR_SLOPE_V around it.
    """
    rbl_dc = readback.signal(dc_waves, "v-sweep") if "v-sweep" in dc_waves else None
    if rbl_dc is None:
        rbl_dc = dc_waves[next(iter(dc_waves))]
    det = readback.signal(dc_waves, "xrt.det")
    half = vdd / 2
    below = np.nonzero(det < half)[0]
    if det[0] < half or below.size == 0:
        raise BenchError("the detector does not switch in its DC sweep")
    k = below[0]
    trip = rbl_dc[k - 1] + (half - det[k - 1]) * (rbl_dc[k] - rbl_dc[k - 1]) / (det[k] - det[k - 1])

    slopes, t_det, t_sae = [], [], []
    for code in DETECTOR_CODES:
        waves = runs[code]
        time = readback.signal(waves, "time")
        stop = time[-1]
        rbl = readback.signal(waves, "rbl")
        cross = readback.crossing(time, rbl, trip, 0, stop, rising=False)
        upper = readback.crossing(time, rbl, trip + DETECTOR_SLOPE_V, 0, stop, rising=False)
        lower = readback.crossing(time, rbl, trip - DETECTOR_SLOPE_V, 0, stop, rising=False)
        done = readback.crossing(time, readback.signal(waves, "doneb"), half, 0, stop, rising=False)
        sense = readback.crossing(time, readback.signal(waves, "sae"), half, 0, stop, rising=True)
        if None in (cross, upper, lower, done, sense):
            raise BenchError("no detector edge at code %d" % code)
        slopes.append(2 * DETECTOR_SLOPE_V / (lower - upper))
        t_det.append(done - cross)
        t_sae.append(sense - done)
    return split_model.Detector(trip, np.array(slopes), np.array(t_det), np.array(t_sae))


# ----------------------------------------------------------------------------
# Block simulation: wordline edges of free reads
# ----------------------------------------------------------------------------

BUFFERED = ["clk", "cen", "wen", "a0", "a1", "a2", "a3"] + ["d%d" % b for b in range(16)]


def macro_bench_lines(env, vdd, trim_sources):
    lines = ["vdd vdd 0 %g" % vdd, "vddb vddb 0 %g" % vdd, "vss vss 0 0"]
    for name in BUFFERED:
        cell = "sky130_fd_sc_hd__buf_4" if name == "clk" else "sky130_fd_sc_hd__buf_2"
        lines.append("xb_%s s_%s vss vss vddb vddb %s %s" % (name, name, name, cell))
    lines.append("xdut clk cen wen a0 a1 a2 a3 %s trim0 trim1 trim2 trim3 %s vdd vss kresram" % (
        " ".join("d%d" % b for b in range(16)), " ".join("q%d" % b for b in range(16))))
    for bit in range(16):
        lines.append("cq%d q%d 0 20f" % (bit, bit))
    lines += trim_sources
    return lines


def reference_contents():
    contents = {row: REFERENCE_WORD ^ pattern.MASK for row in range(16)}
    contents[REFERENCE_ROW] = REFERENCE_WORD
    return contents


def vdd_param(lines, vdd):
    return [line.replace("{vdd}", "%g" % vdd) for line in lines]


WORDLINE_CODES = (0, 15)
# Only the wordlines' rise is taken, which ends within 3.5 ns of CLK at
# ss_n40C_1v50, and each line is then held to DETECTOR_STOP_NS. A precharge
# phase of 4 ns in place of the testbenches' 10 ns moved the first read's
# edges by 0.6 ps at ff_105C_1v95, 1.5 V. In the reference the same change
# moved code 0's SAE by 3 ps, so the reference keeps 10 ns.
WORDLINE_HIGH_NS = 4.5
WORDLINE_START_NS = 4.0


def wordline_deck(env, vdd):
    """Free reads at the slowest and the fastest code, for the wordline edges."""
    highs = [WORDLINE_HIGH_NS] * len(WORDLINE_CODES)
    sources, trims, _ = reference_sources(vdd, highs, WORDLINE_CODES, WORDLINE_START_NS)
    edges, _, _ = reference_clock(highs, WORDLINE_START_NS)
    stop = edges[-1] + WORDLINE_HIGH_NS + 0.5
    lines = [deck_head("wordline edges of a read at codes 0 and 15", env,
                       kit_cell("sky130_fd_sc_hd__buf_2", env["netlist"]))]
    lines.append(".include macro.spice")
    lines += macro_bench_lines(env, vdd, trims)
    lines += sources
    lines += vdd_param(pattern.initial_conditions(reference_contents()), vdd)
    lines += vdd_param(pattern.output_conditions(REFERENCE_WORD ^ pattern.MASK), vdd)
    # Default relative tolerance: with 1e-4 this run stopped on a time step
    # too small at 0.1 ps at sf_n40C_1v95_high_rc, and its 0.01 ns step is
    # already half the reference's.
    lines.append(".option klu trtol=1")
    lines.append(".save v(clk) v(xdut.wl0) v(xdut.xrep.rwl0) v(xdut.xrep.rwl1) v(xdut.xrep.rwl2)"
                 " v(xdut.xrep.rwl3) v(xdut.xrep.rwl4) v(xdut.pcb)")
    lines += [
        ".tran %gn %gn 0 %gn uic" % (WORDLINE_STEP_NS, stop, WORDLINE_STEP_NS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wordline.txt v(clk) v(xdut.wl0) v(xdut.xrep.rwl0) v(xdut.xrep.rwl1)"
        " v(xdut.xrep.rwl2) v(xdut.xrep.rwl3) v(xdut.xrep.rwl4) v(xdut.pcb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wordline_edges(waves, vdd):
    """Each wordline of each read from its CLK edge, held at its highest level once risen.

    In a read the replica wordlines stay up until DONEB falls and the data
    wordline until after SAE, so the model sees each line held where it
    rose. Holding RBL instead, so that the lines stay up, moved every edge
    about 6 ps earlier than in a read. PCB, which rises as the read starts,
    is held in the same way. At code 0 only segment 0 is driven,
    and the other segments take its line, since their drivers and loads are
    alike. Returns the reads at codes 0 and 15.
    """
    time = readback.signal(waves, "time")
    edges, highs, _ = reference_clock([WORDLINE_HIGH_NS] * len(WORDLINE_CODES), WORDLINE_START_NS)
    reads = []
    for code, edge, high in zip(WORDLINE_CODES, edges, highs):
        clock = readback.crossing(time, readback.signal(waves, "clk"), vdd / 2,
                                  (edge - 0.5) * 1e-9, (edge + 0.5) * 1e-9, rising=True)
        if clock is None:
            raise BenchError("no CLK edge for the read at code %d in the wordline run" % code)
        keep = (time >= clock) & (time <= (edge + high) * 1e-9)
        t = time[keep] - clock
        data = np.maximum.accumulate(readback.signal(waves, "xdut.wl0")[keep])
        driven = [k for k in range(5) if split_model.segment_cells(code)[k]]
        replica = [np.maximum.accumulate(readback.signal(waves, "xdut.xrep.rwl%d" % (k if k in driven else 0))[keep])
                   for k in range(5)]
        pcb = np.maximum.accumulate(readback.signal(waves, "xdut.pcb")[keep])
        held = [np.append(line, line[-1]) for line in [data, pcb] + replica]
        t = np.append(t, max(t[-1], DETECTOR_STOP_NS * 1e-9) + 1e-12)
        reads.append(split_model.Wordlines(t, held[0], np.array(held[2:]), held[1]))
    return reads


# ----------------------------------------------------------------------------
# Block simulation: sag of the high bitline in a read
# ----------------------------------------------------------------------------

HIGH_LINE_SHIFT_NS = 2.0      # precharge phase ahead of the wordline run's time base
HIGH_LINE_POINTS = 400


def high_line_deck(env, vdd, wordlines):
    """Cell 0 of the extracted column read on free bitlines.

    The bitlines are precharged, released, and a read's own data wordline
    (from the wordline run) is replayed on WL0 until code 0's SAE. The cell
    holds the 0 on BL as in the current tables, the other rows hold 1.
    """
    keep = np.linspace(0, wordlines.time.size - 1, HIGH_LINE_POINTS).astype(int)
    points = " ".join("%.5gn %.5g" % (1e9 * wordlines.time[k] + HIGH_LINE_SHIFT_NS, wordlines.data[k])
                      for k in keep)
    release = HIGH_LINE_SHIFT_NS - 0.5
    lines = [deck_head("high bitline in a read", env)]
    lines.append("vdd vdd 0 %g" % vdd)
    lines.append("vpcb pcb 0 pwl(0 0 %gn 0 %gn %g)" % (release, release + DETECTOR_EDGE_NS, vdd))
    lines.append("vwl wl0 0 pwl(0 0 %s)" % points)
    wordline_pins = ["wl0"] + ["0"] * 15
    lines.append("xcol %s column" % column_pins(wordline_pins, "pcb", "0", "0", "0", "s", "sb", "bl", "blb"))
    for row in range(16):
        low, high = ("q", "qb") if row == REFERENCE_ROW else ("qb", "q")
        lines.append(".ic v(xcol.xcell%d_%s)=0 v(xcol.xcell%d_%s)=%g" % (row, low, row, high, vdd))
    lines.append(".ic v(bl)=%g v(blb)=%g" % (vdd, vdd))
    stop = HIGH_LINE_SHIFT_NS + 1e9 * wordlines.time[-1]
    lines.append(".option klu")
    lines += [
        ".tran %gn %gn 0 %gn uic" % (DETECTOR_STEP_NS, stop, DETECTOR_STEP_NS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata high_line.txt v(wl0) v(bl) v(blb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


HIGH_LINE_START = 0.02        # of the supply: WL0 has not yet pushed charge onto BLB


def read_lines_table(waves, vdd):
    """BL and BLB of the same run, on the wordline run's time base, and when
    its replayed wordline crosses half the supply."""
    time = readback.signal(waves, "time") - HIGH_LINE_SHIFT_NS * 1e-9
    rise = readback.crossing(time, readback.signal(waves, "wl0"), vdd / 2, 0, time[-1], rising=True)
    if rise is None:
        raise BenchError("the wordline does not rise in the high bitline run")
    after = time >= 0
    return split_model.ReadLines(time[after], readback.signal(waves, "bl")[after],
                                 readback.signal(waves, "blb")[after], rise)


def high_line_table(waves, vdd):
    """BLB's fall from its level as WL0 starts to rise.

    The level is taken before WL0 pushes charge onto BLB, since the model
    counts that charge on the read bitline too.
    """
    time = readback.signal(waves, "time") - HIGH_LINE_SHIFT_NS * 1e-9
    wordline = readback.signal(waves, "wl0")
    high = readback.signal(waves, "blb")
    start = readback.crossing(time, wordline, HIGH_LINE_START * vdd, 0, time[-1], rising=True)
    if start is None:
        raise BenchError("the wordline does not rise in the high bitline run")
    level = readback.value_at(time, high, start)
    after = time >= 0
    return split_model.HighLine(time[after], np.where(time[after] < start, 0.0, level - high[after]))


# ----------------------------------------------------------------------------
# Model parameters at one supply
# ----------------------------------------------------------------------------

def block_parameters(folder, env, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    macro_netlist(folder / "macro.spice", env["netlist"])

    run_ngspice(folder, "replica_iv.sp", replica_current_deck(env, vdd))
    bitline_levels, wordline_levels, replica = read_grid_table(folder / "replica_iv.txt", "i(vrbl)", vdd)
    replica = replica / REPLICA_TABLE_CELLS

    run_ngspice(folder, "coupling.sp", coupling_deck(env, vdd))
    run_ngspice(folder, "precharge.sp", precharge_deck(env, vdd))
    (pcb_coupling, rwl_coupling, wl_coupling), precharge = coupling_tables(folder, vdd)

    runs = {}
    for code in DETECTOR_CODES:
        run_ngspice(folder, "detector_%d.sp" % code, detector_deck(env, vdd, code))
        runs[code] = readback.load(folder / ("detector_%d.txt" % code))
    run_ngspice(folder, "trip.sp", trip_deck(env, vdd))
    detector = detector_table(runs, sweep_table(folder / "detector_dc.txt"), vdd)

    run_ngspice(folder, "charge.sp", charge_deck(env, vdd))
    waves = readback.load(folder / "charge.txt")
    time = readback.signal(waves, "time")
    bitline = charge_curve(time, readback.signal(waves, "bl"), readback.signal(waves, "i(vbl)"))
    replica_line = charge_curve(time, readback.signal(waves, "rbl"), readback.signal(waves, "i(vrbl)"))
    slowest = float(np.min(detector.slopes))
    slow_ramp_ns = 1e9 * vdd / slowest
    run_ngspice(folder, "charge_slow.sp", charge_deck(env, vdd, slow_ramp_ns, "charge_slow.txt"))
    waves = readback.load(folder / "charge_slow.txt")
    time = readback.signal(waves, "time")
    replica_line_slow = charge_curve(time, readback.signal(waves, "rbl"), readback.signal(waves, "i(vrbl)"))
    ramp_slopes = (slowest, vdd / (RAMP_NS * 1e-9))

    c_bl = bitline.capacitance(vdd, vdd - SENSE_C_BL_SWING_V)
    runs = {}
    for code in SENSE_CODES:
        run_ngspice(folder, "sense_%d.sp" % code, sense_deck(env, vdd, c_bl, code))
        runs[code] = readback.load(folder / ("sense_%d.txt" % code))
    detector.sense_slopes, detector.sense_split, detector.sense_added = sense_table(runs, detector, vdd)

    run_ngspice(folder, "wordline.sp", wordline_deck(env, vdd))
    slow, fast = wordline_edges(readback.load(folder / "wordline.txt"), vdd)

    run_ngspice(folder, "high_line.sp", high_line_deck(env, vdd, slow))
    waves = readback.load(folder / "high_line.txt")
    high_line = high_line_table(waves, vdd)
    read_lines = read_lines_table(waves, vdd)

    return split_model.Parameters(
        vdd=vdd, bitline_levels=bitline_levels, wordline_levels=wordline_levels, cell_current=None, replica_current=-replica,
        bitline=bitline, replica_line=replica_line, replica_line_slow=replica_line_slow, ramp_slopes=ramp_slopes,
        detector=detector, wordlines=fast, wordlines_slow=slow,
        high_line=high_line, read_lines=read_lines, precharge=precharge, pcb_coupling=pcb_coupling, rwl_coupling=rwl_coupling,
        wl_coupling=wl_coupling)


# ----------------------------------------------------------------------------
# Transistor reference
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


def reference_sources(vdd, highs, codes=CODES, start=pattern.START_NS):
    """CLK, TRIM and the static inputs. TRIM moves in the CLK low phase."""
    edges, highs, stop = reference_clock(highs, start)
    clock = ["0 0"]
    for edge, high in zip(edges, highs):
        clock += ["%gn 0" % edge, "%gn %g" % (edge + pattern.EDGE_NS, vdd),
                  "%gn %g" % (edge + high, vdd), "%gn 0" % (edge + high + pattern.EDGE_NS)]
    lines = ["vs_clk s_clk 0 pwl(%s)" % " ".join(clock), "vs_cen s_cen 0 0",
             "vs_wen s_wen 0 %g" % vdd]
    lines += ["vs_a%d s_a%d 0 %g" % (bit, bit, vdd * ((REFERENCE_ROW >> bit) & 1)) for bit in range(4)]
    lines += ["vs_d%d s_d%d 0 0" % (bit, bit) for bit in range(16)]

    trims = []
    for bit in range(4):
        points, level = ["0 0"], 0
        for code, edge in zip(codes, edges):
            new = (code >> bit) & 1
            if new != level:
                when = edge - REFERENCE_LOW_NS + TRIM_CHANGE_NS
                points += ["%gn %g" % (when, level * vdd), "%gn %g" % (when + pattern.EDGE_NS, new * vdd)]
                level = new
        trims.append("vtrim%d trim%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
    return lines, trims, stop + 1.0


def reference_deck(env, vdd, highs):
    sources, trims, stop = reference_sources(vdd, highs)
    lines = [deck_head("model_split reference: row 0 read at every code", env,
                       kit_cell("sky130_fd_sc_hd__buf_2", env["netlist"]))]
    lines.append(".include macro.spice")
    lines += macro_bench_lines(env, vdd, trims)
    lines += sources
    lines += vdd_param(pattern.initial_conditions(reference_contents()), vdd)
    lines += vdd_param(pattern.output_conditions(REFERENCE_WORD ^ pattern.MASK), vdd)
    saved = ["v(clk)", "v(vdd)", "v(xdut.sae)", "v(xdut.rbl)", "v(xdut.doneb)", "v(xdut.wl0)",
             "v(xdut.xrep.rwl0)"]
    saved += ["v(xdut.bl%d) v(xdut.blb%d)" % (b, b) for b in range(16)]
    lines.append(".option klu trtol=1 reltol=1e-4")
    lines.append(".save " + " ".join(saved))
    # The split is read where SAE crosses half the supply, so the step and
    # the relative tolerance are held as tight as the read testbench's, which
    # places SAE's edge within a few picoseconds.
    lines += [
        ".tran %gn %gn 0 %gn uic" % (REFERENCE_STEP_NS, stop, REFERENCE_MAX_STEP_NS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata reference.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_splits(waves, trip, highs):
    """Signed split over the 16 columns at each code, in volts, and the edges.

    The split is BL - BLB for a stored 1 and BLB - BL for a 0, where SAE
    crosses half the supply. Returns the mean, least and largest split and,
    for each code, the times (s from the CLK edge) at which RWL0 and WL0
    rise through half the supply, RBL falls through the model's trip, and
    DONEB and SAE cross half the supply.
    """
    time = readback.signal(waves, "time")
    half = readback.supply(waves) / 2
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
            found[name] = readback.crossing(time, readback.signal(waves, signal), level, start, stop,
                                            rising=rising)
            if found[name] is None:
                raise BenchError("no %s edge in the read at code %d" % (signal, code))
        sense = found["sae"]
        row = []
        for bit in range(16):
            bl = readback.value_at(time, readback.signal(waves, "bl%d" % bit), sense)
            blb = readback.value_at(time, readback.signal(waves, "blb%d" % bit), sense)
            row.append((bl - blb) if (REFERENCE_WORD >> bit) & 1 else (blb - bl))
        splits.append(row)
        edges_found.append({name: when - found["clk"] for name, when in found.items() if name != "clk"})
    splits = np.array(splits)
    return splits.mean(axis=1), splits.min(axis=1), splits.max(axis=1), edges_found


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


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true",
                        help="block simulations and model at both supply ends, no reference")
    parser.add_argument("--own-supply", action="store_true",
                        help="block simulations at the corner's own supply alone, for a comparison"
                             " that the kept-code rule does not take")
    args = parser.parse_args(argv)
    env = environment()
    folder = Path(env["dir"])

    supplies = sorted(set(SUPPLY_ENDS) | ({env["vdd"]} if not args.model_only else set()))
    if args.own_supply:
        supplies = [env["vdd"]]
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
        run_ngspice(folder, "reference.sp", reference_deck(env, vdd, highs))
        trip = parameters[vdd].detector.trip
        mean, low, high, found = reference_splits(readback.load(folder / "reference.txt"), trip, highs)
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
    except (BenchError, readback.WaveformError, split_model.ModelError) as error:
        print("model_split: %s" % error, file=sys.stderr)
        sys.exit(1)
