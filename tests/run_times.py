#!/usr/bin/env python3
"""Per-run time table of a signoff run"""

import os
import sys
from collections import defaultdict


def run_seconds(folder):
    """Seconds from a run folder's deck or command to its last written file."""
    names = os.listdir(folder)
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in names
              if name in ("run.sp", "header.spice", "cells.spice")]
    if not starts:
        return None
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in names)
    return end - min(starts)


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py build/signoff/CONFIG", file=sys.stderr)
        return 2
    spec = os.path.join(argv[1], "spec")
    if not os.path.isdir(spec):
        print(f"run_times.py: no folder {spec}", file=sys.stderr)
        return 1

    # every run folder under spec/BENCH/POINT
    benches = defaultdict(list)
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            seconds = run_seconds(os.path.join(path, point))
            if seconds is not None:
                benches[bench].append((seconds, point))
    if not benches:
        print(f"run_times.py: no run folder under {spec}", file=sys.stderr)
        return 1

    print("| Bench | Runs | Seconds in all | Longest run | Longest at |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(seconds for seconds, _ in item[1])):
        seconds = sum(value for value, _ in runs)
        longest, where = max(runs)
        total += seconds
        print(f"| {bench} | {len(runs)} | {seconds:.0f} | {longest:.0f} | {where} |")
    print(f"| all | {sum(len(runs) for runs in benches.values())} | {total:.0f} | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
