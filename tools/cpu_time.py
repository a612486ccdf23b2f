#!/usr/bin/env python3
"""CPU time of each bench run under a signoff output folder: ngspice's analysis time for deck
benches, and the cpu_s line that tools/timed.py adds to a command bench's log."""

import collections
import os
import re
import sys

COMMAND = re.compile(r"^cpu_s = ([0-9.]+)$", re.MULTILINE)
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.MULTILINE | re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A SPICE time such as 1985n, 2e-6 or 1.5us, in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnum])?s?", text.lower())
    if not match:
        raise ValueError(f"not a time: {text}")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALE.get(match[2], 1))


def simulated_time(deck):
    """Sum of the stop times of the deck's transients, or None when it runs none or one is not a number."""
    try:
        stops = [seconds(stop) for stop in TRAN.findall(deck)]
    except ValueError:
        return None
    return sum(stops) if stops else None


def bench_times(root):
    """{bench: [(seconds, simulated seconds or None) of each run]} and the run logs that give no time."""
    times = collections.defaultdict(list)
    untimed = []
    for folder, _, files in os.walk(root):
        parts = folder.split(os.sep)
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        bench = parts[parts.index("spec") + 1]
        if "command.log" in files:
            with open(os.path.join(folder, "command.log"), errors="replace") as handle:
                found = COMMAND.findall(handle.read())
            if found:
                times[bench].append((float(found[-1]), None))
            else:
                untimed.append(folder)
            continue
        if "run.log" not in files or "run.sp" not in files:
            continue
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            found = PATTERN.findall(handle.read())
        with open(os.path.join(folder, "run.sp"), errors="replace") as handle:
            simulated = simulated_time(handle.read())
        if found:
            times[bench].append((sum(float(value) for value in found), simulated))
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
    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'total s':>9} {'s per us':>9}")
    for bench in sorted(times):
        runs = times[bench]
        longest = max(cpu for cpu, _ in runs)
        total = sum(cpu for cpu, _ in runs)
        transient = [cpu / (simulated * 1e6) for cpu, simulated in runs if simulated]
        rate = f"{max(transient):>9.0f}" if transient else f"{'-':>9}"
        print(f"{bench:<12} {len(runs):>5} {longest:>10.1f} {total:>9.1f} {rate}")
    total = sum(cpu for runs in times.values() for cpu, _ in runs)
    print(f"all benches: {total / 60:.1f} core-minutes of analysis")
    for folder in untimed:
        print(f"no analysis time in {folder}/run.log")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
