# ============================================================================
# datasheet.py    datasheet plots and tables from a sign-off run
# ============================================================================
"""Writes the datasheet's PNG plots into doc/ and prints its tables.

    python3 tools/datasheet.py [RUN_FOLDER] [MISMATCH_FOLDER]

RUN_FOLDER defaults to build/signoff/kresram and MISMATCH_FOLDER to
build/signoff/sense_mismatch, the folders that `make signoff` leaves. This
script writes doc/butterfly.png, doc/split_code.png and doc/cross_section.png.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from kresram import read_errors, upset  # noqa: E402

DOC = ROOT / "doc"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")

# Relative sigma of the read cell's current. Estimated from the kit's nfet
# matching constant (about 3.4 mV.um) on the 0.50/0.15 access device with
# a gm/I near 4 /V: 3.4 / sqrt(0.075) mV x 4 /V is about 5 %.
CELL_SIGMA = 0.05


def run_figures(path, name):
    values = []
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    return values


# ----------------------------------------------------------------------------
# Butterfly at 1.5 V
# ----------------------------------------------------------------------------

def butterfly(run):
    folders = sorted((run / "spec" / "bitcell_snm").glob("tt_27C_1v80_vdd_1.5_sample_*"))
    if not folders:
        raise SystemExit("no bitcell_snm runs at tt_27C_1v80, 1.5 V in %s" % run)
    figure, axes = plt.subplots(figsize=(4, 4))
    for folder in folders:
        q = np.loadtxt(folder / "butterfly_q.dat", skiprows=1)
        qb = np.loadtxt(folder / "butterfly_qb.dat", skiprows=1)
        axes.plot(q[:, 1], q[:, 2], color="tab:blue", lw=0.5, alpha=0.5)
        axes.plot(qb[:, 1], qb[:, 2], color="tab:red", lw=0.5, alpha=0.5)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Read butterfly, tt, 27 C, 1.5 V, %d samples" % len(folders), fontsize=9)
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(DOC / "butterfly.png", dpi=110)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Split against code
# ----------------------------------------------------------------------------

def model_rows(folders):
    rows = []
    for path in folders:
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    return rows


def split_code(run):
    paths = sorted((run / "spec" / "model_split").glob("*/model_split.csv"))
    if not paths:
        raise SystemExit("no model_split results in %s" % run)
    rows = model_rows(paths)
    figure, axes = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(sorted({r["corner"] for r in rows})):
        color = "C%d" % index
        mine = [r for r in rows if r["corner"] == corner and r["transistor_split_mv"]]
        codes = [int(r["code"]) for r in mine]
        axes.plot(codes, [float(r["model_split_mv"]) for r in mine], color=color,
                  label="%s %s V" % (corner, mine[0]["vdd"]))
        axes.plot(codes, [float(r["transistor_split_mv"]) for r in mine], "o", color=color, ms=3)
    axes.set_yscale("log")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("split at SAE (mV)")
    axes.set_title("Model (lines) and extracted column (points)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "split_code.png", dpi=110)
    plt.close(figure)
    return rows


def split_table(rows):
    print("\nModel against extracted column, worst |difference| over 16 codes:\n")
    print("| Corner | VDD (V) | Code 15 model (mV) | Code 15 transistors (mV) | Worst difference (mV) |")
    print("|---|---|---|---|---|")
    for corner in sorted({r["corner"] for r in rows}):
        mine = [r for r in rows if r["corner"] == corner and r["transistor_split_mv"]]
        worst = max(abs(float(r["model_split_mv"]) - float(r["transistor_split_mv"])) for r in mine)
        last = [r for r in mine if int(r["code"]) == 15][0]
        print("| %s | %s | %.1f | %.1f | %.1f |" % (corner, last["vdd"], float(last["model_split_mv"]),
                                                  float(last["transistor_split_mv"]), worst))


def timing_spread(folder, corner="sf_n40C_1v50"):
    """Relative sigma of a die's mean split over the mismatch samples."""
    means = []
    for log in sorted((folder / "spec" / "read_mismatch").glob(corner + "_sample_*/post.log")):
        splits = run_figures(log, "split_mv")
        if splits:
            means.append(np.mean(splits))
    if len(means) < 10:
        raise SystemExit("%d read_mismatch samples at %s in %s" % (len(means), corner, folder))
    return float(np.std(means, ddof=1) / np.mean(means)), len(means)


def read_error_table(rows, offsets, timing):
    mean, sigma = np.mean(offsets) * 1e-3, np.std(offsets, ddof=1) * 1e-3
    timing_sigma, samples = timing
    print("\nRead errors at tt_27C_1v80, offset mean %.2f mV and sigma %.2f mV, cell sigma %.0f %%, "
          "timing sigma %.1f %% (%d samples):\n"
          % (mean * 1e3, sigma * 1e3, 100 * CELL_SIGMA, 100 * timing_sigma, samples))
    print("| Code | Split 1.5 V (mV) | P(column) 1.5 V | Die yield 1.5 V | Split 1.95 V (mV) | P(column) 1.95 V | Die yield 1.95 V |")
    print("|---|---|---|---|---|---|---|")
    tt = [r for r in rows if r["corner"] == "tt_27C_1v80"]
    for code in range(16):
        cells = ["%d" % code]
        for vdd in ("1.5", "1.95"):
            match = [r for r in tt if int(r["code"]) == code and float(r["vdd"]) == float(vdd)]
            split = float(match[0]["model_split_mv"]) * 1e-3
            error = read_errors.mean_column_error(split, mean, sigma, CELL_SIGMA, timing_sigma)
            cells += ["%.0f" % (split * 1e3), "%.2e" % error,
                      "%.6f" % read_errors.die_yield(split, mean, sigma, CELL_SIGMA,
                                                     timing_sigma=timing_sigma)]
        print("| " + " | ".join(cells) + " |")


# ----------------------------------------------------------------------------
# Cross section against LET
# ----------------------------------------------------------------------------

def saturated_cross_section():
    """Cross section per bit (um2) once every chord through a box upsets it."""
    states = len(upset.STATES)
    return sum(upset.STRIKES[strike].surface / 4.0
               for pair in upset.STATES.values() for strike in pair) / states


def cross_section(run):
    folders = sorted((run / "spec" / "bitcell_qcrit").glob("*"))
    figure, axes = plt.subplots(figsize=(5, 3.6))
    chords = upset.draw_chords()
    curve_lets = np.geomspace(1.0, 100.0, 41)
    print("\nUpset cross section per bit (um2), from each corner's Qcrit at 1.5 V:\n")
    print("| Corner | Least Qcrit (fC) | " + " | ".join("LET %g" % let for let in upset.LETS) + " |")
    print("|---|---|" + "---|" * len(upset.LETS))
    for folder in folders:
        corner = folder.name.split("_vdd")[0]
        qcrit = upset.read_qcrit(folder / "run.log")
        values = [upset.bit_cross_section(qcrit, let, chords)[0] for let in upset.LETS]
        curve = np.array([upset.bit_cross_section(qcrit, let, chords)[0] for let in curve_lets])

        # zero cross sections below the threshold have no place on a log axis
        shown = curve > 0
        line, = axes.plot(curve_lets[shown], curve[shown], lw=1, label=corner)
        tabled = np.array(values) > 0
        axes.plot(np.array(upset.LETS)[tabled], np.array(values)[tabled], "o",
                  ms=3, color=line.get_color())
        print("| %s | %.2f | %s |" % (corner, min(qcrit.values()),
                                     " | ".join("%.4f" % v for v in values)))

    saturated = saturated_cross_section()
    print("\nSaturated cross section per bit: %.4f um2" % saturated)
    axes.axhline(saturated, color="black", ls="--", lw=0.8)
    axes.annotate("saturated %.3f um2" % saturated, (1.1, saturated), xytext=(0, 3),
                  textcoords="offset points", fontsize=7)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(1.0, 100.0)
    axes.set_ylim(saturated / 1e4, saturated * 3)
    ticks = (1, 2, 5, 10, 20, 50, 100)
    axes.set_xticks(ticks)
    axes.set_xticklabels([str(tick) for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("LET (MeV.cm2/mg)")
    axes.set_ylabel("cross section per bit (um2)")
    axes.grid(True, which="major", lw=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(DOC / "cross_section.png", dpi=110)
    plt.close(figure)


def rows_table(run):
    """Every row of the run at every corner, least and largest where it repeats."""
    path = run / "spec" / "values.csv"
    groups = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            key = (entry["row"], entry["where"], entry["unit"], entry["netlist"])
            groups.setdefault(key, []).append(float(entry["value"]))
    print("\nEvery row at every corner (%s):\n" % path)
    print("| Row | Where | Figure | View |")
    print("|---|---|---|---|")
    for (row, where, unit, netlist), values in groups.items():
        low, high = min(values), max(values)
        figure = "%.4g %s" % (low, unit) if low == high else "%.4g to %.4g %s" % (low, high, unit)
        print("| %s | %s | %s | %s |" % (row, where, figure.strip(), netlist))


def main(argv):
    run = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "kresram"
    rows_table(run)
    butterfly(run)
    rows = split_code(run)
    split_table(rows)
    offsets = []
    for log in sorted((run / "spec" / "sense_offset").glob("*/run.log")):
        offsets += run_figures(log, "offset_mv")
    if len(offsets) < 2:
        raise SystemExit("no sense_offset samples in %s" % run)
    mismatch = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "sense_mismatch"
    read_error_table(rows, offsets, timing_spread(mismatch))
    cross_section(run)
    if math.isnan(np.mean(offsets)):
        raise SystemExit("unreadable offsets")


if __name__ == "__main__":
    main(sys.argv[1:])
