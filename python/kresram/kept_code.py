# ============================================================================
# kept_code.py    FLOOR_CODE and CEIL_CODE from the model's splits
# ============================================================================
"""Writes rtl/kept_code.svh from the model splits of a sign-off run.

    python3 python/kresram/kept_code.py RUN_NAME CSV [CSV ...]

Each CSV is a model_split.csv that the model_split or model_ends bench
(locked corners) or the model_corners bench (crossings) left in its run
folder. The rule:

    FLOOR_CODE  fastest code whose model split is at least 105 mV at every
                corner, supply end and crossing (the 90 mV floor plus the
                model's 15 mV agreement)
    CEIL_CODE   slowest code whose model split stays at or below 205 mV
                everywhere, and whose SAE comes at most CTQ_SLACK_NS later
                than at FLOOR_CODE at 1.5 V everywhere

A nominal die keeps FLOOR_CODE. No code meeting a bound is an error, since
the BIST then has nothing to keep.
"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ROOT / "rtl" / "kept_code.svh"

FLOOR_MV = 105.0
CEIL_MV = 205.0

# Clock to Q at the kept code was at most 4.24 ns (read testbench, extracted
# column, kit cells extracted, ss_n40C_1v50, clean-clone run on commit
# b3c7684), so a slower code may add 0.75 ns of SAE delay within the 5 ns
# limit.
CTQ_SLACK_NS = 0.75


class KeptCodeError(ValueError):
    pass


def read_rows(paths):
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise KeptCodeError("no model split file %s" % path)
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                try:
                    rows.append({"corner": row["corner"], "vdd": float(row["vdd"]),
                                 "code": int(row["code"]),
                                 "split_mv": float(row["model_split_mv"]),
                                 "sae_ns": float(row["model_sae_ns"])})
                except (KeyError, ValueError) as error:
                    raise KeptCodeError("unreadable row in %s: %s" % (path, error))
    if not rows:
        raise KeptCodeError("no model splits read")
    points = {(r["corner"], r["vdd"]) for r in rows}
    for point in points:
        codes = sorted(r["code"] for r in rows if (r["corner"], r["vdd"]) == point)
        if codes != list(range(16)):
            raise KeptCodeError("%s at %g V lacks codes" % point)
    return rows


def codes(rows):
    """FLOOR_CODE and CEIL_CODE by the rule above."""
    by_code = {code: [r for r in rows if r["code"] == code] for code in range(16)}
    floors = [code for code in range(16) if min(r["split_mv"] for r in by_code[code]) >= FLOOR_MV]
    if not floors:
        raise KeptCodeError("no code holds %g mV everywhere" % FLOOR_MV)
    floor_code = max(floors)

    def sae_delay(code):
        worst = 0.0
        for r in by_code[code]:
            if r["vdd"] != 1.5:
                continue
            base = [b for b in by_code[floor_code] if (b["corner"], b["vdd"]) == (r["corner"], r["vdd"])]
            worst = max(worst, r["sae_ns"] - base[0]["sae_ns"])
        return worst

    ceilings = [code for code in range(16)
                if max(r["split_mv"] for r in by_code[code]) <= CEIL_MV and sae_delay(code) <= CTQ_SLACK_NS]
    if not ceilings:
        raise KeptCodeError("no code stays at or below %g mV everywhere" % CEIL_MV)
    return floor_code, min(ceilings)


def write_header(floor_code, ceil_code, run_name, path=HEADER):
    text = """// ============================================================================
// kept_code.svh    written by python/kresram/kept_code.py
// ============================================================================
// From the model splits of %s.

`ifndef KEPT_CODE_SVH
`define KEPT_CODE_SVH

localparam int KEPT_FLOOR_CODE = %d;
localparam int KEPT_CEIL_CODE  = %d;

`endif
""" % (run_name, floor_code, ceil_code)
    Path(path).write_text(text)


def main(argv):
    if len(argv) < 2:
        print("usage: kept_code.py RUN_NAME CSV [CSV ...]", file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[1:])
        floor_code, ceil_code = codes(rows)
    except KeptCodeError as error:
        print("kept_code: %s" % error, file=sys.stderr)
        return 1
    for code in range(16):
        values = [r["split_mv"] for r in rows if r["code"] == code]
        print("code %2d: model split %6.1f mV to %6.1f mV" % (code, min(values), max(values)))
    print("FLOOR_CODE = %d, CEIL_CODE = %d" % (floor_code, ceil_code))
    write_header(floor_code, ceil_code, argv[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
