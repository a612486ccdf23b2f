"""The model benches' converter deck, written from bench/adc.sp."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model_bench  # noqa: E402


def inputs():
    return [model_bench.VREFN + (code + fraction) * model_bench.LSB
            for code in model_bench.ERROR_CODES for fraction in (0.25, 0.75)]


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
