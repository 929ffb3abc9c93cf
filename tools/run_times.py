#!/usr/bin/env python3
# ============================================================================
# run_times.py    CPU time of each testbench in a sign-off run
# ============================================================================
"""Prints the run count, CPU time and peak memory of each testbench of a sign-off run.

    python3 tools/run_times.py build/signoff/kresram

Every ngspice run is one thread, so a run's CPU time is taken as the time
from its deck being written (run.sp) to its last log (run.log or post.log).
A command bench runs its own decks one after another, and is timed from its
command line (command.log.cmd) to its log (command.log). The peak memory is
the largest "Maximum ngspice program size" that the decks' `rusage space`
printed in any log of the run.
"""

import re
import sys
from pathlib import Path

PEAK = re.compile(r"^Maximum ngspice program size =\s*([0-9.]+) MB", re.M)


def peak_mb(run):
    """Largest ngspice peak in any log below a run's folder, or None."""
    sizes = []
    for log in run.rglob("*.log"):
        sizes += [float(size) for size in PEAK.findall(log.read_text(errors="replace"))]
    return max(sizes) if sizes else None


def bench_times(folder):
    times = {}
    for run in sorted(Path(folder).glob("spec/*/*/")):
        if (run / "run.sp").exists():
            start, logs = run / "run.sp", [run / "run.log", run / "post.log"]
        elif (run / "command.log.cmd").exists():
            start, logs = run / "command.log.cmd", [run / "command.log"]
        else:
            continue
        ends = [log.stat().st_mtime for log in logs if log.exists()]
        if not ends:
            continue
        runs, seconds, peak = times.get(run.parent.name, (0, 0.0, None))
        size = peak_mb(run)
        if size is not None:
            peak = size if peak is None else max(peak, size)
        times[run.parent.name] = (runs + 1, seconds + max(ends) - start.stat().st_mtime, peak)
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    times = bench_times(argv[1])
    if not times:
        print("run_times.py: no runs under %s" % argv[1], file=sys.stderr)
        return 1
    print("%-16s %6s %12s %10s" % ("testbench", "runs", "CPU minutes", "peak MB"))
    for bench, (runs, seconds, peak) in sorted(times.items(), key=lambda item: -item[1][1]):
        print("%-16s %6d %12.1f %10s" % (bench, runs, seconds / 60, "-" if peak is None else "%.0f" % peak))
    print("%-16s %6d %12.1f" % ("total", sum(t[0] for t in times.values()),
                                sum(t[1] for t in times.values()) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
