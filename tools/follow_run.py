#!/usr/bin/env python3
"""Runs a command and prints the progress lines of an ngspice log while it runs."""

import os
import re
import subprocess
import sys
import time

# lines worth showing: the logic's codes and the trim's figures
SHOWN = re.compile(r"^(logic: code |trim_code = |vpre_v = )")


def progress(line, start):
    minutes = (time.monotonic() - start) / 60
    text = line.strip()
    match = re.match(r"^(trim_code|vpre_v) = (\S+)", text)
    if match:
        name, value = match.groups()
        text = f"trim: {name} {float(value):.6g}"
    match = re.match(r"^logic: code (\d+) valid (\d) at (\S+ ns)", text)
    if match:
        code, valid, at = match.groups()
        text = f"code {code} at {at}" + " (not valid)" * (valid == "0")
    return f"  [{minutes:4.1f} min] {text}"


def follow(log, command):
    # The run folder is emptied by the command itself, but a log left by an
    # earlier run must not be shown as this one's.
    if os.path.exists(log):
        os.remove(log)
    start = time.monotonic()
    process = subprocess.Popen(command)
    handle = None
    pending = ""
    while True:
        finished = process.poll() is not None
        if handle is None and os.path.exists(log):
            handle = open(log, errors="replace")
        if handle:
            pending += handle.read()
            *lines, pending = pending.split("\n")
            for line in lines:
                if SHOWN.match(line):
                    print(progress(line, start), flush=True)
        if finished:
            break
        time.sleep(2)
    if handle:
        handle.close()
    return process.returncode


def main():
    if len(sys.argv) < 4 or sys.argv[2] != "--":
        print("usage: follow_run.py LOG -- COMMAND...", file=sys.stderr)
        return 2
    return follow(sys.argv[1], sys.argv[3:])


if __name__ == "__main__":
    sys.exit(main())
