# ============================================================================
# bist_sim.py    BIST testbench runs in Icarus
# ============================================================================
"""Compiles the BIST testbench and runs it on a die file.

    python3 python/kresram/bist_sim.py DIES WORK_DIR
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["rtl/bist.sv", "benches/bist/kresram_behav.sv", "benches/bist/bist_tb.sv"]
TOP = "bist_tb"

DIE_LINE = re.compile(r"^die (\S+) kept (\d+) flag ([01])$")
CYCLES_LINE = re.compile(r"^cycles (\S+) (\d+)$")
FAILURES_LINE = re.compile(r"^failures = (\d+)$")


class BistError(RuntimeError):
    pass


def compile_bench(work_dir, parameters=None):
    """Builds the testbench in work_dir and returns the vvp file."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    output = work_dir / (TOP + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
               "-s", TOP, "-o", str(output)]
    for name, value in (parameters or {}).items():
        command.append("-P%s.%s=%s" % (TOP, name, value))
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (work_dir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise BistError("iverilog failed:\n" + result.stdout + result.stderr)
    return output


def parse(text):
    """Returns the result dictionary of one testbench log."""
    failures = None
    dies = {}
    cycles = {}
    messages = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            messages.append(line)
        elif line.startswith("die"):
            match = DIE_LINE.match(line)
            if not match:
                raise BistError("unreadable die line: %s" % line)
            name = match.group(1)
            if name in dies:
                raise BistError("die %s is reported twice" % name)
            dies[name] = (int(match.group(2)), int(match.group(3)))
        elif line.startswith("cycles"):
            match = CYCLES_LINE.match(line)
            if match:
                cycles[match.group(1)] = int(match.group(2))
        elif line.startswith("failures"):
            match = FAILURES_LINE.match(line)
            if not match or failures is not None:
                raise BistError("unreadable failures line: %s" % line)
            failures = int(match.group(1))
    if failures is None:
        raise BistError("the testbench printed no failures line")
    if not dies:
        raise BistError("the testbench reported no die")
    return {"failures": failures, "dies": dies, "cycles": cycles, "messages": messages}


def run(dies_path, work_dir, parameters=None):
    """Runs every die of dies_path from reset and returns
    {"failures": N, "dies": {name: (kept, flag)}, "cycles": {name: cycles},
    "messages": [FAIL lines]}.

    parameters overrides the testbench's FLOOR_CODE, CEIL_CODE or BOUND.
    """
    dies_path = Path(dies_path).resolve()
    if not dies_path.is_file():
        raise BistError("no die file %s" % dies_path)
    work_dir = Path(work_dir)
    program = compile_bench(work_dir, parameters)
    result = subprocess.run(["vvp", "-n", str(program), "+dies=%s" % dies_path],
                            cwd=work_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work_dir / "bist_tb.log").write_text(log)
    if result.returncode != 0:
        raise BistError("vvp stopped with code %d:\n%s" % (result.returncode, log))
    return parse(result.stdout)


def main(argv):
    if len(argv) != 2:
        print("usage: bist_sim.py DIES WORK_DIR", file=sys.stderr)
        return 2
    try:
        result = run(argv[0], argv[1])
    except BistError as error:
        print(error, file=sys.stderr)
        return 1
    for name, (kept, flag) in result["dies"].items():
        print("die %s kept %d flag %d" % (name, kept, flag))
    for message in result["messages"]:
        print(message)
    print("failures = %d" % result["failures"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
