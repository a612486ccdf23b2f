"""The pedestal trim of bench/trim.inc on a known baseline."""

import os
import re
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    return float(found[-1]) if found else None


def test_trim_known_baseline():
    log = run("trim_known.sp")
    # (0.45 - (0.25 + 32 * 0.55 / 1024)) * 9 / 4
    assert figure(log, "vpre_v") == pytest.approx(0.4113281, abs=1e-6)
    assert figure(log, "vpre_pin") == pytest.approx(0.4113281 * 10e3 / (10e3 + 10), abs=1e-6)


def test_trim_without_input_node_fails():
    log = run("trim_no_input.sp")
    assert "Error" in log
    assert figure(log, "vpre_v") is None
