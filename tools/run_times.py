#!/usr/bin/env python3
# ============================================================================
# run_times.py    CPU time of each testbench in a sign-off run
# ============================================================================
"""Prints the run count and CPU time of each testbench of a sign-off run.

    python3 tools/run_times.py build/signoff/kresram

Every ngspice run is one thread, so a run's CPU time is taken as the time
from its deck being written (run.sp) to its last log (run.log or post.log).
"""

import sys
from pathlib import Path


def bench_times(folder):
    times = {}
    for deck in sorted(Path(folder).glob("spec/*/*/run.sp")):
        logs = [deck.with_name(name) for name in ("run.log", "post.log")]
        ends = [log.stat().st_mtime for log in logs if log.exists()]
        if not ends:
            continue
        runs, seconds = times.get(deck.parent.parent.name, (0, 0.0))
        times[deck.parent.parent.name] = (runs + 1, seconds + max(ends) - deck.stat().st_mtime)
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
