#!/usr/bin/env python3
# ============================================================================
# run_times.py    CPU time of each testbench in a sign-off run
# ============================================================================
"""Prints the run count and CPU time of each testbench of a sign-off run.

    python3 tools/run_times.py build/signoff/kresram

Every ngspice run is one thread, so a run's CPU time is taken as the time
from its deck being written (run.sp) to its last log (run.log or post.log).
A command bench runs its own decks one after another, and is timed from its
command line (command.log.cmd) to its log (command.log).
"""

import sys
from pathlib import Path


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
        runs, seconds = times.get(run.parent.name, (0, 0.0))
        times[run.parent.name] = (runs + 1, seconds + max(ends) - start.stat().st_mtime)
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    times = bench_times(argv[1])
    if not times:
        print("run_times.py: no runs under %s" % argv[1], file=sys.stderr)
        return 1
    print("%-16s %6s %12s" % ("testbench", "runs", "CPU minutes"))
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print("%-16s %6d %12.1f" % (bench, runs, seconds / 60))
    print("%-16s %6d %12.1f" % ("total", sum(r for r, _ in times.values()),
                                sum(s for _, s in times.values()) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
