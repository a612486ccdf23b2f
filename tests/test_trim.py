"""The pedestal trim of bench/trim.inc on known baselines and codes."""

import os
import re
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 0.55 / 1024

# (0.45 - (0.25 + 32 LSB)) * 9 / 4
GUESS = 0.4113281


def run(deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    return float(found[-1]) if found else None


def errors(log):
    return [line for line in log.splitlines() if line.startswith("Error")]


def test_trim_known_baseline():
    log = run("trim_known.sp")
    assert figure(log, "vpre_v") == pytest.approx(GUESS, abs=1e-6)
    assert figure(log, "vpre_pin") == pytest.approx(GUESS * 10e3 / (10e3 + 10), abs=1e-6)
    assert figure(log, "trim_code") is None
    assert not errors(log)


def test_code_above_32_raises_vpre_after_the_code_is_read():
    log = run("trim_code_high.sp")
    assert not errors(log)
    assert figure(log, "vpre_guess_v") == pytest.approx(GUESS, abs=1e-6)
    assert figure(log, "trim_code") == 75
    assert figure(log, "vpre_v") == pytest.approx(GUESS + 43 * LSB * 9 / 4, abs=1e-6)
    # the guess holds until the code is read, the correction after it
    assert figure(log, "vpre_before") == pytest.approx(GUESS * 10e3 / (10e3 + 10), abs=1e-6)
    assert figure(log, "vpre_after") == pytest.approx((GUESS + 43 * LSB * 9 / 4) * 10e3 / (10e3 + 10), abs=1e-6)


def test_start_level_moves_half_an_lsb_lower_at_the_set_time():
    log = run("trim_start_step.sp")
    assert not errors(log)
    trimmed = GUESS + 43 * LSB * 9 / 4
    assert figure(log, "vpre_v") == pytest.approx(trimmed, abs=1e-6)
    assert figure(log, "vpre_lower_v") == pytest.approx(trimmed + 0.5 * LSB * 9 / 4, abs=1e-7)
    assert figure(log, "vpre_trimmed") == pytest.approx(trimmed * 10e3 / (10e3 + 10), abs=1e-6)
    assert figure(log, "vpre_lower") == pytest.approx((trimmed + 0.5 * LSB * 9 / 4) * 10e3 / (10e3 + 10), abs=1e-7)


def test_code_below_32_lowers_vpre_at_low_supply():
    log = run("trim_code_low.sp")
    assert not errors(log)
    assert figure(log, "trim_code") == 20
    assert figure(log, "vpre_v") == pytest.approx(GUESS - 12 * LSB * 9 / 4, abs=1e-6)


def test_clipped_code_voids_the_run():
    log = run("trim_code_clipped.sp")
    assert any("clipped at 1023" in line for line in errors(log))


def test_trim_without_code_bits_fails():
    log = run("trim_code_no_bits.sp")
    assert errors(log)
    assert figure(log, "vpre_v") is None


def test_trim_without_input_node_fails():
    log = run("trim_no_input.sp")
    assert errors(log)
    assert figure(log, "vpre_v") is None
