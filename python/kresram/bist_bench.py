# ============================================================================
# bist_bench.py    BIST trim search against dies drawn from the model
# ============================================================================
"""The bist_bench command bench.

The split model is built from block simulations at 1.5 V and the corner's
temperature (27 C), then dies are drawn with fixed seeds: each column gets a
sense offset and a read-cell strength. A column reads a stored 1 wrong at a
code where split(code, strength) + offset < 0, and a stored 0 wrong where
split(code, strength) - offset < 0. The BIST testbench runs the march and
the trim search on every die, and its kept code and flag are checked against
the rule applied here:

    p    = fastest code at which no column reads wrong
    kept = p - (15 - FLOOR_CODE), flag when kept < CEIL_CODE
    flag with kept = 0 when no code passes or kept < 0
"""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kresram import bist_sim, model_split, split_model, waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HEADER = ROOT / "rtl" / "kept_code.svh"
KEPT_TRIM = ROOT / "benches" / "kept_trim.inc"
CEIL_TRIM = ROOT / "benches" / "ceil_trim.inc"

TRIM_VDD = 1.5
COLUMNS = 16
STRENGTHS = (1.0, 0.8, 0.6, 0.45, 0.3)   # read-cell current against nominal

# ----------------------------------------------------------------------------
# Dies: offset sigma and strength sigma of the draw, forced columns, what
# the die must show
# ----------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Die:
    name: str
    seed: int
    offset_sigma: float          # V
    strength_sigma: float
    forced: tuple = ()           # (column, offset in V, strength)
    shows: str = ""              # "passes 15", "steps", "none"


DIES = (
    Die("nominal", 1, 0.0, 0.0, shows="passes 15"),
    Die("typical", 2, 0.0085, 0.03, shows="passes 15"),
    Die("large_offset", 3, 0.09, 0.03, shows="steps"),
    Die("weak_cell", 4, 0.0085, 0.03, forced=((5, 0.045, 0.3),), shows="steps"),
    Die("needs_margin", 5, 0.0085, 0.03, forced=((9, -0.16, 1.0),), shows="steps"),
    Die("no_code", 6, 0.0085, 0.03, forced=((12, 2.5, 1.0),), shows="none"),
)


class DieError(RuntimeError):
    pass


def read_header(path=HEADER):
    """FLOOR_CODE and CEIL_CODE as the RTL takes them."""
    text = Path(path).read_text()
    values = {}
    for name in ("KEPT_FLOOR_CODE", "KEPT_CEIL_CODE"):
        match = re.search(r"localparam\s+int\s+%s\s*=\s*(-?\d+)\s*;" % name, text)
        if not match:
            raise DieError("no %s in %s" % (name, path))
        values[name] = int(match.group(1))
    return values["KEPT_FLOOR_CODE"], values["KEPT_CEIL_CODE"]


def read_kept_trim(path=KEPT_TRIM):
    match = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)", Path(path).read_text(), re.M)
    if not match:
        raise DieError("no trim_code in %s" % path)
    return int(match.group(1))


# ----------------------------------------------------------------------------
# Fail maps
# ----------------------------------------------------------------------------

def split_table(parameters):
    """Model split [strength, code] in volts."""
    table = np.zeros((len(STRENGTHS), 16))
    for i, strength in enumerate(STRENGTHS):
        scaled = dataclasses.replace(parameters, cell_strength=strength)
        for code in range(16):
            table[i, code] = split_model.split(scaled, code).split
    return table


def split_at(table, strength, code):
    """Split at a strength between the tabulated ones (linear, clamped)."""
    order = np.argsort(STRENGTHS)
    return float(np.interp(strength, np.array(STRENGTHS)[order], table[order, code]))


def draw(die):
    rng = np.random.default_rng(die.seed)
    offsets = rng.normal(0.0, die.offset_sigma, COLUMNS) if die.offset_sigma else np.zeros(COLUMNS)
    strengths = 1.0 + (rng.normal(0.0, die.strength_sigma, COLUMNS) if die.strength_sigma else 0.0)
    strengths = np.clip(np.broadcast_to(strengths, (COLUMNS,)).copy(), min(STRENGTHS), 1.2)
    for column, offset, strength in die.forced:
        offsets[column], strengths[column] = offset, strength
    return offsets, strengths


def fail_masks(table, offsets, strengths):
    """Column masks per code: reads of a stored 0 and of a stored 1 that go wrong."""
    zeros, ones = [], []
    for code in range(16):
        zero = one = 0
        for column in range(COLUMNS):
            split = split_at(table, strengths[column], code)
            if split - offsets[column] < 0:
                zero |= 1 << column
            if split + offsets[column] < 0:
                one |= 1 << column
        zeros.append(zero)
        ones.append(one)
    return zeros, ones


def expected(zeros, ones, floor_code, ceil_code):
    """Kept code and flag by the trim rule."""
    passing = [code for code in range(16) if not (zeros[code] | ones[code])]
    if not passing:
        return 0, 1
    kept = max(passing) - (15 - floor_code)
    if kept < 0:
        return 0, 1
    return kept, int(kept < ceil_code)


def shows(die, zeros, ones):
    """Whether a die's fail map has the property it was drawn for."""
    failing = [bool(zeros[code] | ones[code]) for code in range(16)]
    if die.shows == "passes 15":
        return not failing[15]
    if die.shows == "steps":
        return failing[15] and not all(failing)
    if die.shows == "none":
        return all(failing)
    return True


def die_file(entries, path):
    lines = ["# Dies drawn from the split model by python/kresram/bist_bench.py"]
    for name, kept, flag, zeros, ones in entries:
        lines.append("die %s %d %d" % (name, kept, flag))
        lines.append("fail0 " + " ".join("%04x" % mask for mask in zeros))
        lines.append("fail1 " + " ".join("%04x" % mask for mask in ones))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    env = model_split.environment()
    folder = Path(env["dir"])
    floor_code, ceil_code = read_header()
    kept_trim = read_kept_trim()
    ceil_trim = read_kept_trim(CEIL_TRIM)
    print("FLOOR_CODE %d, CEIL_CODE %d, kept_trim.inc code %d, ceil_trim.inc code %d" % (
        floor_code, ceil_code, kept_trim, ceil_trim))

    parameters = model_split.block_parameters(folder / "blocks", env, TRIM_VDD)
    table = split_table(parameters)
    print("model split at %g V, nominal cell, codes 0 to 15: %s mV" % (
        TRIM_VDD, ", ".join("%.0f" % (1e3 * s) for s in table[0])))

    failures = 0
    entries = []
    for die in DIES:
        offsets, strengths = draw(die)
        zeros, ones = fail_masks(table, offsets, strengths)
        kept, flag = expected(zeros, ones, floor_code, ceil_code)
        if not shows(die, zeros, ones):
            print("FAIL die %s does not show %r" % (die.name, die.shows))
            failures += 1
        entries.append((die.name, kept, flag, zeros, ones))
    die_file(entries, folder / "dies.txt")

    result = bist_sim.run(folder / "dies.txt", folder / "bist")
    for name, kept, flag, _, _ in entries:
        got = result["dies"].get(name)
        print("die %-13s expected kept %2d flag %d, BIST %s" % (
            name, kept, flag, "kept %d flag %d" % got if got else "no result"))
    for message in result["messages"]:
        print(message)
    if set(result["dies"]) != {entry[0] for entry in entries}:
        print("FAIL the testbench reported other dies than were drawn")
        failures += 1
    failures += result["failures"]

    nominal = result["dies"].get("nominal")
    if nominal is None or nominal[0] != kept_trim or nominal[1]:
        print("FAIL the BIST keeps %s on the nominal die, the timing testbenches use code %d" % (
            "code %d flag %d" % nominal if nominal else "nothing", kept_trim))
        failures += 1
    if ceil_trim != ceil_code:
        print("FAIL the read testbench at CEIL_CODE uses code %d, the header holds %d" % (
            ceil_trim, ceil_code))
        failures += 1
    print("failures = %d" % failures)


if __name__ == "__main__":
    try:
        main()
    except (DieError, bist_sim.BistError, model_split.BenchError, split_model.ModelError,
            waves.WaveformError) as error:
        print("bist_bench: %s" % error, file=sys.stderr)
        sys.exit(1)
