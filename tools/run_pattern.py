#!/usr/bin/env python3
# ============================================================================
# run_pattern.py    macro pattern at one corner, words written and read
# ============================================================================
"""Runs the macro testbench at one corner and prints what it wrote and read.

    python3 tools/run_pattern.py --corner tt_27C_1v80

Results go to build/run/CORNER, which is replaced only by a run that finished.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kresram.limits.toml"
CONFIG = "signoff/kresram.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt_27C_1v80")
    args = parser.parse_args(argv)

    known = corners()
    if args.corner not in known:
        print("run_pattern: unknown corner %r; the corners are %s"
              % (args.corner, ", ".join(known)), file=sys.stderr)
        return 2

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if not (kit / "libs.tech" / "combined").is_dir():
        print("run_pattern: no sky130A kit under %s; set PDK_ROOT" % kit.parent, file=sys.stderr)
        return 2
    if shutil.which("signoff") is None:
        print("run_pattern: the signoff command is not on PATH", file=sys.stderr)
        return 2

    final = ROOT / "build" / "run" / args.corner
    scratch = final.with_name(args.corner + ".partial")
    shutil.rmtree(scratch, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "macro", "--corner", args.corner,
               "--out", str(scratch.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT)
    posts = sorted(scratch.glob("spec/macro/%s/post.log" % args.corner))
    if result.returncode != 0 or not posts:
        shutil.rmtree(scratch, ignore_errors=True)
        print("run_pattern: the macro run failed at %s" % args.corner, file=sys.stderr)
        return 1

    shutil.rmtree(final, ignore_errors=True)
    scratch.rename(final)
    print(final.joinpath(posts[0].relative_to(scratch)).read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
