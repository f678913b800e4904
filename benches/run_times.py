#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py   run time of every bench in a signoff run folder
# ------------------------------------------------------------------------------
"""Prints the run time of each bench from the run folders of a signoff run.

Usage: run_times.py SIGNOFF_FOLDER [SIGNOFF_FOLDER ...]

Each simulation is one ngspice process on one thread, started when signoff
writes its run.log.cmd and finished at the last write of its run.log, so the
time between the two is its run time. A command bench's run is timed the
same way from its command.log.cmd and command.log. signoff runs no more simulations at once
than there are cores, so this is close to its CPU time. A folder without runs
is an error.
"""

import collections
import os
import sys


def run_times(folder):
    """{bench: [seconds of each run]} for the runs below folder/spec."""
    spec = os.path.join(folder, "spec")
    times = collections.defaultdict(list)
    for path, _, files in os.walk(spec):
        for log in ("run.log", "command.log"):
            if log + ".cmd" not in files:
                continue
            if log not in files:
                raise ValueError(f"{path}: a run without {log}")
            start = os.path.getmtime(os.path.join(path, log + ".cmd"))
            stop = os.path.getmtime(os.path.join(path, log))
            bench = os.path.relpath(path, spec).split(os.sep)[0]
            times[bench].append(max(stop - start, 0.0))
    if not times:
        raise ValueError(f"{folder}: no runs")
    return times


def main(folders):
    if not folders:
        print("usage: run_times.py SIGNOFF_FOLDER [...]", file=sys.stderr)
        return 2
    total = 0.0
    for folder in folders:
        try:
            times = run_times(folder)
        except (ValueError, OSError) as error:
            print(f"run_times.py: {error}", file=sys.stderr)
            return 1
        print(f"{'bench':<16} {'runs':>5} {'minutes':>9} {'longest':>9}   ({folder})")
        for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
            print(f"{bench:<16} {len(seconds):>5} {sum(seconds) / 60:>9.1f} {max(seconds) / 60:>9.1f}")
            total += sum(seconds)
    print(f"{'all runs':<16} {'':>5} {total / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
