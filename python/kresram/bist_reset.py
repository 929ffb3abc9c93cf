# ============================================================================
# bist_reset.py    BIST reset testbench in Icarus
# ============================================================================
"""Prints unknown_outputs, the BIST output bits found X or Z after reset.

Works in $SIGNOFF_DIR, or in build/bist_reset when run by hand.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["rtl/bist.sv", "benches/bist/kresram_behav.sv", "benches/bist/bist_reset_tb.sv"]
TOP = "bist_reset_tb"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_reset")
    work_dir.mkdir(parents=True, exist_ok=True)
    program = work_dir / (TOP + ".vvp")

    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
               "-s", TOP, "-o", str(program)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        print(result.stdout + result.stderr, file=sys.stderr)
        print("iverilog failed", file=sys.stderr)
        return 1

    result = subprocess.run(["vvp", "-n", str(program)], cwd=work_dir,
                            capture_output=True, text=True)
    (work_dir / "bist_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        print("vvp stopped with code %d" % result.returncode, file=sys.stderr)
        return 1
    figures = FIGURE.findall(result.stdout)
    if len(figures) != 1:
        print(result.stdout, file=sys.stderr)
        print("the testbench printed no unknown_outputs", file=sys.stderr)
        return 1

    for line in result.stdout.splitlines():
        if not line.startswith("unknown_outputs") and "$finish called" not in line:
            print(line)
    print("unknown_outputs = %s" % figures[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
