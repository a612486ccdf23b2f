#!/usr/bin/env python3
"""CPU time of each bench run under a signoff output folder, from ngspice's 'rusage time' line."""

import collections
import os
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def bench_times(root):
    """{bench: [seconds of each run]} and the run logs that give no time."""
    times = collections.defaultdict(list)
    untimed = []
    for folder, _, files in os.walk(root):
        if "run.log" not in files or "run.sp" not in files:
            continue
        parts = folder.split(os.sep)
        if "spec" not in parts:
            continue
        bench = parts[parts.index("spec") + 1]
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            found = PATTERN.findall(handle.read())
        if found:
            times[bench].append(sum(float(value) for value in found))
        else:
            untimed.append(folder)
    return times, untimed


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: cpu_time.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    times, untimed = bench_times(argv[1])
    if not times:
        print(f"cpu_time: no timed run under {argv[1]}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench in sorted(times):
        runs = times[bench]
        print(f"{bench:<12} {len(runs):>5} {max(runs):>10.1f} {sum(runs):>9.1f}")
    total = sum(sum(runs) for runs in times.values())
    print(f"all benches: {total / 60:.1f} core-minutes of analysis")
    for folder in untimed:
        print(f"no analysis time in {folder}/run.log")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
