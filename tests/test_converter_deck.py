"""The model benches' converter deck, written from bench/adc.sp."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model_bench  # noqa: E402


def inputs():
    return [level for level, _, _ in model_bench.converter_inputs()]


def test_inputs_and_stop():
    deck = model_bench.converter_deck(inputs())
    levels = re.findall(r"\{tlevel\+(\d+)\*cycle\+1n\} ([0-9.]+)", deck)
    assert [int(index) for index, _ in levels] == list(range(1, 10))
    assert [float(value) for _, value in levels] == pytest.approx(inputs()[1:], abs=1e-7)
    assert "pwl(0 0.2673218\n" in deck
    # adc.sp converts six levels in 1985 ns, a cycle of 308 ns more for each further one
    assert re.search(r"^tran 0\.1n 3217n 0 0\.5n$", deck, re.MULTILINE)
    assert "wrdata converter_codes.dat v(valid) v(vddd) v(code9)" in deck
    assert "adc.dat" not in deck
    assert not re.search(r"^\.end\s*$", deck, re.MULTILINE)


def test_blocks_as_in_adc_deck():
    deck = model_bench.converter_deck(inputs())
    with open(os.path.join(os.path.dirname(__file__), "..", "bench", "adc.sp")) as handle:
        adc = handle.read()
    for line in adc.splitlines():
        if line.startswith(("xsample", "xdac", "xcomparator", "xlogic", "rinput", "cload")):
            assert line in deck


def test_unexpected_adc_deck(monkeypatch, tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "adc.sp").write_text("title\nvinput input_source 0 dc 0.4\ntran 0.1n 1985n 0 0.5n\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    with pytest.raises(model_bench.BenchError, match="expected form"):
        model_bench.converter_deck(inputs())


def test_carry_inputs():
    # the code-error row's inputs, a quarter of an LSB either side of 256, 512 and 768
    carries = [(round(level, 7), ideal) for level, ideal, counted in model_bench.converter_inputs() if counted]
    assert carries == [(0.3873657, 255), (0.3876343, 256), (0.5248657, 511), (0.5251343, 512),
                       (0.6623657, 767), (0.6626343, 768)]


def test_carry_errors():
    points = model_bench.converter_inputs()
    ideal = [code for _, code, _ in points]
    assert model_bench.carry_errors(ideal, points) == 0
    # an error at an end code is not counted, one at a carry is, either way
    shifted = list(ideal)
    shifted[0] += 1
    shifted[2] += 1
    shifted[5] -= 1
    assert model_bench.carry_errors(shifted, points) == 2
    high = [code + 20 for code in ideal]
    assert model_bench.carry_errors(high, points) == 6
    with pytest.raises(model_bench.BenchError):
        model_bench.carry_errors(ideal[:-1], points)
