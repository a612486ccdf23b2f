"""Known-answer tests of bench/measure.py on synthetic waveforms."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

TICK = 9.625e-9
STEP = 0.25e-9
VDDD = 1.2


def record(codes, samples, first_tick0=50e-9, ticks_per_cycle=32):
    """Clock, valid, code bits and a CSA output whose level differs in every tick.

    Conversion n samples at tick 0 of cycle n and puts its code out at tick 11.
    The output holds samples[n] from a fifth of a tick before tick 0 of cycle n to
    its end, and 0.1 V elsewhere, so a decoder that takes the wrong edge reads 0.1 V.
    """
    cycles = len(codes)
    end = first_tick0 + (cycles + 1) * ticks_per_cycle * TICK
    rows = []
    t = 0.0
    while t < end:
        tick_float = (t - first_tick0) / TICK
        tick = int(tick_float // 1) if t >= first_tick0 else -1
        clk = VDDD if (t >= first_tick0 and (tick_float % 1) < 0.5) or (t < first_tick0 and ((first_tick0 - t) / TICK) % 1 > 0.5) else 0.0
        cycle, in_cycle = divmod(tick, ticks_per_cycle) if tick >= 0 else (-1, -1)
        out = 0.1
        ahead, phase = divmod((t - first_tick0) / TICK + 0.2, ticks_per_cycle)
        if 0 <= ahead < cycles and phase < 1.2:
            out = samples[int(ahead)]
        valid = VDDD if 0 <= cycle < cycles and in_cycle == 11 and (tick_float % 1) > 0.05 else 0.0
        if 0 <= cycle < cycles and in_cycle >= 11:
            shown = codes[cycle]
        elif 1 <= cycle <= cycles:
            shown = codes[cycle - 1]
        else:
            shown = 0
        bits = [VDDD if shown >> bit & 1 else 0.0 for bit in range(10)]
        rows.append([t, clk, valid, out, VDDD] + bits)
        t += STEP
    names = ["time", "v(clk)", "v(valid)", "v(out)", "v(vddd)"] + [f"v(code{bit})" for bit in range(10)]
    return names, rows


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.fixture
def channel_file(tmp_path):
    codes = [859, 32, 446, 1023, 32]
    samples = [0.711, 0.267, 0.489, 0.799, 0.2674]
    path = tmp_path / "channel.dat"
    write(path, *record(codes, samples))
    return path, codes, samples


def test_decode_finds_codes_and_sample_instants(channel_file):
    path, codes, samples = channel_file
    decoded = measure.decode_codes(measure.read_waveforms(path))
    assert [code for _, code in decoded] == codes
    tick0 = [50e-9 + n * 32 * TICK for n in range(len(codes))]
    for (when, _), expected in zip(decoded, tick0):
        assert abs(when - expected) < 0.5 * TICK


def test_channel_gain_and_memory(channel_file):
    path, codes, samples = channel_file
    figures = measure.channel_figures(measure.read_waveforms(path), [4, 0, 2, 6, 0])
    # (859 - 32) / 4 = 206.75 codes/pC against 1024 / (9 pF * 0.55 V) = 206.869
    assert figures["codes_per_pc"] == pytest.approx(206.75)
    assert figures["gain_error_pct"] == pytest.approx(-0.0576, abs=1e-3)
    # 0.2674 V after 6 pC against 0.267 V after 4 pC: 0.4 mV = 0.745 LSB
    assert figures["memory_lsb"] == pytest.approx(0.0004 / (0.55 / 1024), rel=1e-3)
    assert figures["sample_1_v"] == pytest.approx(0.711)
    assert figures["order_errors"] == 0


def test_memory_is_absolute_in_both_orders(tmp_path):
    for first, second in ((0.2674, 0.267), (0.267, 0.2674)):
        path = tmp_path / "memory.dat"
        write(path, *record([859, 32, 446, 1023, 32], [0.711, first, 0.489, 0.799, second]))
        figures = measure.channel_figures(measure.read_waveforms(path), [4, 0, 2, 6, 0])
        assert figures["memory_lsb"] == pytest.approx(0.745, abs=0.01)


def test_gain_error_sign_and_scale(tmp_path):
    path = tmp_path / "gain.dat"
    # 4 pC gives 32 + 2 * 827 codes: twice the nominal gain is +100 %, not -50 %
    write(path, *record([1023, 32, 446, 1023, 32], [0.8, 0.267, 0.5, 0.8, 0.267]))
    high = measure.channel_figures(measure.read_waveforms(path), [4, 0, 2, 6, 0])
    assert high["gain_error_pct"] == pytest.approx((991 / 4 / 206.8687 - 1) * 100, abs=0.01)
    write(path, *record([445, 32, 240, 1023, 32], [0.5, 0.267, 0.4, 0.8, 0.267]))
    low = measure.channel_figures(measure.read_waveforms(path), [4, 0, 2, 6, 0])
    assert low["gain_error_pct"] == pytest.approx(-50.08, abs=0.05)


def test_order_errors_count_a_fall_and_an_unclipped_overload(tmp_path):
    path = tmp_path / "order.dat"
    write(path, *record([859, 32, 20, 1000, 32], [0.7, 0.267, 0.26, 0.79, 0.267]))
    figures = measure.channel_figures(measure.read_waveforms(path), [4, 0, 2, 6, 0])
    assert figures["order_errors"] == 2


def test_inject_error_against_capacitor_ratio(tmp_path):
    path = tmp_path / "inject.dat"
    write(path, *record([32, 446], [0.267, 0.489]))
    figures = measure.inject_figures(measure.read_waveforms(path), [0.0, 0.5], 4 / 9)
    ideal = 4 / 9 * 0.5 / (0.55 / 1024)
    assert figures["ideal_lsb"] == pytest.approx(ideal)
    assert figures["error_lsb"] == pytest.approx(414 - ideal)
    write(path, *record([446, 32], [0.489, 0.267]))
    swapped = measure.inject_figures(measure.read_waveforms(path), [0.5, 0.0], 4 / 9)
    assert swapped["error_lsb"] == pytest.approx(414 - ideal)


def test_adc_counts_wrong_codes(tmp_path):
    lsb = 0.55 / 1024
    inputs = [0.25 + 256.25 * lsb, 0.25 + 255.75 * lsb, 0.25 + 512.25 * lsb]
    path = tmp_path / "adc.dat"
    write(path, *record([256, 255, 513], [0.3, 0.3, 0.5]))
    figures = measure.adc_figures(measure.read_waveforms(path), inputs)
    assert figures["expected_2"] == 255
    assert figures["code_errors"] == 1


def test_missing_column_fails(tmp_path, channel_file):
    path, _, _ = channel_file
    names, rows = record([859, 32], [0.7, 0.267])
    keep = [k for k, name in enumerate(names) if name != "v(code3)"]
    broken = tmp_path / "missing.dat"
    write(broken, [names[k] for k in keep], [[row[k] for k in keep] for row in rows])
    with pytest.raises(measure.MeasureError, match="code3"):
        measure.decode_codes(measure.read_waveforms(broken))


def test_garbled_and_empty_files_fail(tmp_path, channel_file):
    path, _, _ = channel_file
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_waveforms(garbled)
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:1] + [lines[5][:20]]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(short)
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "absent.dat")


def test_no_valid_pulse_fails(tmp_path):
    names, rows = record([859], [0.7])
    index = names.index("v(valid)")
    for row in rows:
        row[index] = 0.0
    path = tmp_path / "novalid.dat"
    write(path, names, rows)
    with pytest.raises(measure.MeasureError, match="valid never rises"):
        measure.decode_codes(measure.read_waveforms(path))


def test_wrong_number_of_codes_fails(channel_file):
    path, _, _ = channel_file
    with pytest.raises(measure.MeasureError, match="5 valid codes for 3"):
        measure.channel_figures(measure.read_waveforms(path), [4, 0, 2])


def test_command_line_exits_non_zero_on_bad_input(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    bad = tmp_path / "channel.dat"
    bad.write_text("time v(valid)\nnot numbers\n")
    result = subprocess.run([sys.executable, script, "channel", "--data", str(bad), "--charges", "4,0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "measure:" in result.stderr


def test_channel_figures_skip_the_trim_cycle(tmp_path):
    path = tmp_path / "trimmed.dat"
    write(path, *record([75, 859, 32, 446, 1023, 33], [0.29, 0.711, 0.267, 0.489, 0.799, 0.2674]))
    figures = measure.channel_figures(measure.read_waveforms(path), [0, 4, 0, 2, 6, 0], trim=1)
    # the zero is the 0 pC after 4 pC (32), not the trim cycle (75)
    assert figures["pedestal_code"] == 32
    assert figures["codes_per_pc"] == pytest.approx((859 - 32) / 4)
    assert figures["code_1"] == 75
    assert figures["memory_lsb"] == pytest.approx(0.0004 / (0.55 / 1024), rel=1e-3)
    assert figures["order_errors"] == 0


def test_trim_cycle_takes_no_part_in_the_order(tmp_path):
    path = tmp_path / "order.dat"
    # a trim code above the 2 pC code is no order error
    write(path, *record([700, 859, 32, 446, 1023, 33], [0.6, 0.711, 0.267, 0.489, 0.799, 0.267]))
    figures = measure.channel_figures(measure.read_waveforms(path), [0, 4, 0, 2, 6, 0], trim=1)
    assert figures["order_errors"] == 0
    untrimmed = measure.channel_figures(measure.read_waveforms(path), [0, 4, 0, 2, 6, 0])
    assert untrimmed["order_errors"] == 1


def test_inject_compares_two_cycles_after_the_trim(tmp_path):
    ideal = 4 / 9 * 0.5 / (0.55 / 1024)
    path = tmp_path / "inject.dat"
    write(path, *record([75, 33, 447], [0.29, 0.267, 0.489]))
    figures = measure.inject_figures(measure.read_waveforms(path), [0.0, 0.0, 0.5], 4 / 9, trim=1)
    assert figures["pedestal_code"] == 33
    assert figures["error_lsb"] == pytest.approx(414 - ideal)
    write(path, *record([75, 447, 33], [0.29, 0.489, 0.267]))
    swapped = measure.inject_figures(measure.read_waveforms(path), [0.0, 0.5, 0.0], 4 / 9, trim=1)
    assert swapped["pedestal_code"] == 33
    assert swapped["error_lsb"] == pytest.approx(414 - ideal)


def test_inject_takes_the_worse_of_two_start_levels(tmp_path):
    ideal = 4 / 9 * 0.5 / (0.55 / 1024)
    levels = [0.0, 0.0, 0.5, 0.0, 0.5]
    path = tmp_path / "inject.dat"
    write(path, *record([96, 33, 443, 32, 444], [0.29, 0.267, 0.489, 0.2668, 0.4888]))
    figures = measure.inject_figures(measure.read_waveforms(path), levels, 4 / 9, trim=1)
    assert figures["pedestal_code"] == 33
    assert figures["error_1_lsb"] == pytest.approx(410 - ideal)
    assert figures["error_2_lsb"] == pytest.approx(412 - ideal)
    assert figures["error_lsb"] == pytest.approx(410 - ideal)
    write(path, *record([96, 32, 444, 33, 443], [0.29, 0.2668, 0.4888, 0.267, 0.489]))
    swapped = measure.inject_figures(measure.read_waveforms(path), levels, 4 / 9, trim=1)
    assert swapped["error_1_lsb"] == pytest.approx(412 - ideal)
    assert swapped["error_lsb"] == pytest.approx(410 - ideal)
    # an error above the ideal is the worse one when it lies farther off
    write(path, *record([96, 33, 452, 32, 444], [0.29, 0.267, 0.493, 0.2668, 0.4888]))
    high = measure.inject_figures(measure.read_waveforms(path), levels, 4 / 9, trim=1)
    assert high["error_lsb"] == pytest.approx(419 - ideal)


def test_inject_cycles_must_come_in_pairs(tmp_path):
    path = tmp_path / "inject.dat"
    write(path, *record([96, 33, 443, 32], [0.29, 0.267, 0.489, 0.2668]))
    waveforms = measure.read_waveforms(path)
    with pytest.raises(measure.MeasureError, match="not pairs"):
        measure.inject_figures(waveforms, [0.0, 0.0, 0.5, 0.0], 4 / 9, trim=1)
    with pytest.raises(measure.MeasureError, match="not a zero and an injecting one"):
        measure.inject_figures(waveforms, [0.0, 0.0, 0.0, 0.5], 4 / 9)


def test_trim_that_leaves_no_zero_cycle_fails(tmp_path):
    path = tmp_path / "inject.dat"
    write(path, *record([75, 447], [0.29, 0.489]))
    waveforms = measure.read_waveforms(path)
    with pytest.raises(measure.MeasureError, match="no zero test level after the trim"):
        measure.inject_figures(waveforms, [0.0, 0.5], 4 / 9, trim=1)
    with pytest.raises(measure.MeasureError, match="trim cycles leave no"):
        measure.inject_figures(waveforms, [0.0, 0.5], 4 / 9, trim=2)


def test_command_line_reads_the_trim(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    path = tmp_path / "inject.dat"
    write(path, *record([75, 33, 447], [0.29, 0.267, 0.489]))
    result = subprocess.run([sys.executable, script, "inject", "--data", str(path), "--vtest", "0,0,0.5",
                             "--ratio", str(4 / 9), "--trim", "1"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "pedestal_code = 33" in result.stdout.splitlines()
    garbled = subprocess.run([sys.executable, script, "inject", "--data", str(path), "--vtest", "0,0,0.5",
                              "--ratio", str(4 / 9), "--trim", "one"], capture_output=True, text=True)
    assert garbled.returncode != 0
