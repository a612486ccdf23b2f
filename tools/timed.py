#!/usr/bin/env python3
"""Run a bench command and print its CPU time (user and system, children included) as cpu_s."""

import resource
import subprocess
import sys

if len(sys.argv) < 2:
    print("usage: timed.py COMMAND [ARGUMENT ...]", file=sys.stderr)
    sys.exit(2)
status = subprocess.run(sys.argv[1:]).returncode
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)
sys.exit(status)
