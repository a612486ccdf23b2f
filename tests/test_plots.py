"""Tests of the datasheet's plot scripts on synthetic run folders."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model_bench  # noqa: E402
import plot_dnl  # noqa: E402
import plot_enc  # noqa: E402
import plot_transfer  # noqa: E402


def write_ramp(path, widths, first_code=32):
    """A ramp in steps of 1/32 LSB whose codes have the given widths in LSB."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lines = []
    step = 0
    for offset, width in enumerate(widths):
        for _ in range(round(width * 32)):
            lines.append(f"{step / 32 * 0.005:.9g} {first_code + offset}\n")
            step += 1
    with open(path, "w") as handle:
        handle.writelines(lines)


def dnl_run(root, narrow_widths):
    """A dnl run with one sample for each narrow width, the narrow code in the middle."""
    for number, narrow in enumerate(narrow_widths, 1):
        widths = [1.0] * 200
        widths[100] = narrow
        write_ramp(os.path.join(root, "spec", "dnl", f"slow_cold_sample_{number}", "ramp.dat"), widths)


def test_ramp_reads_and_rejects_garbage(tmp_path):
    path = tmp_path / "ramp.dat"
    path.write_text("0 32\n0.1 33\n")
    assert plot_transfer.read_ramp(str(path)) == ([0.0, 0.1], [32, 33])
    path.write_text("0 32\n0.1 thirty\n")
    with pytest.raises(model_bench.BenchError):
        plot_transfer.read_ramp(str(path))
    path.write_text("")
    with pytest.raises(model_bench.BenchError):
        plot_transfer.read_ramp(str(path))


def test_transfer_plot_of_an_even_ramp(tmp_path, capsys):
    write_ramp(str(tmp_path / "spec" / "linearity" / "typical" / "ramp.dat"), [1.0] * 300)
    picture = tmp_path / "transfer.png"
    assert plot_transfer.main(str(tmp_path), str(picture), "typical") == 0
    assert "inl_lsb = 0.0000" in capsys.readouterr().out
    assert picture.stat().st_size > 0


@pytest.mark.parametrize("widths, worst_sample", [((0.5, 0.75), 1), ((0.75, 0.5), 2)])
def test_dnl_finds_the_lowest_sample_in_either_order(tmp_path, capsys, widths, worst_sample):
    dnl_run(str(tmp_path), widths)
    assert plot_dnl.main(str(tmp_path), str(tmp_path / "dnl.png"), "slow_cold") == 0
    out = capsys.readouterr().out
    summary = [line for line in out.splitlines() if line.startswith("2 of 2 samples")][0]
    lowest = float(summary.split("lowest DNL ")[1].split()[0])
    assert lowest == pytest.approx(-0.5, abs=0.01)
    assert f"(sample {worst_sample})" in summary


def test_dnl_refuses_an_unfinished_or_gapped_run(tmp_path):
    dnl_run(str(tmp_path), (0.5, 0.75))
    os.remove(tmp_path / "spec" / "dnl" / "slow_cold_sample_2" / "ramp.dat")
    with pytest.raises(model_bench.BenchError, match="not finished"):
        plot_dnl.main(str(tmp_path), str(tmp_path / "dnl.png"), "slow_cold")
    os.rename(tmp_path / "spec" / "dnl" / "slow_cold_sample_2", tmp_path / "spec" / "dnl" / "slow_cold_sample_3")
    with pytest.raises(model_bench.BenchError, match="numbered"):
        plot_dnl.main(str(tmp_path), str(tmp_path / "dnl.png"), "slow_cold")
    with pytest.raises(model_bench.BenchError, match="no sample folders"):
        plot_dnl.main(str(tmp_path / "nothing"), str(tmp_path / "dnl.png"), "slow_cold")


def test_dnl_partial_names_the_sample_without_a_value(tmp_path, capsys):
    dnl_run(str(tmp_path), (0.75, 0.5, 0.75))
    write_ramp(str(tmp_path / "spec" / "dnl" / "slow_cold_sample_2" / "ramp.dat"), [1.0], first_code=0)
    with pytest.raises(model_bench.BenchError, match="sample 2: ramp: fewer than 100 codes"):
        plot_dnl.main(str(tmp_path), str(tmp_path / "dnl.png"), "slow_cold")
    assert plot_dnl.main(str(tmp_path), str(tmp_path / "dnl.png"), "slow_cold", partial=True) == 0
    out = capsys.readouterr().out
    summary = [line for line in out.splitlines() if line.startswith("2 of 3 samples")][0]
    assert float(summary.split("lowest DNL ")[1].split()[0]) == pytest.approx(-0.25, abs=0.01)
    assert "no value from samples 2" in out


def test_dnl_against_the_bench_log(tmp_path):
    dnl_run(str(tmp_path), (0.5,))
    log = tmp_path / "spec" / "dnl" / "slow_cold_sample_1" / "command.log"
    log.write_text("dnl_min_lsb = -0.2\n")
    with pytest.raises(model_bench.BenchError, match="bench's log"):
        plot_dnl.main(str(tmp_path), str(tmp_path / "dnl.png"), "slow_cold")


def enc_log(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_enc_figures_and_table(tmp_path, capsys):
    for index, corner in enumerate(plot_enc.CORNERS):
        values = {name: 1000 + 100 * index + position for position, (name, _) in enumerate(plot_enc.SHARES)}
        values["comparator_uv"] = 20 + index
        folder = tmp_path / "spec" / "enc" / corner
        folder.mkdir(parents=True)
        # a stale value before the final one, as a rerun leaves it
        (folder / "run.log").write_text("enc_e = 1\n" + enc_log(values))
    assert plot_enc.main(str(tmp_path), str(tmp_path / "enc.png")) == 0
    out = capsys.readouterr().out
    assert "| total | 1007 | 1107 | 1207 | 1307 |" in out
    assert "| comparator and DAC switches at the decisions | 1005 (20.0 uV) | 1105 (21.0 uV)" in out
    assert "| vcm, vrefp and vrefn at the decisions | 1006 | 1106 | 1206 | 1306 |" in out


def test_enc_refuses_an_unfinished_corner(tmp_path):
    for corner in plot_enc.CORNERS:
        folder = tmp_path / "spec" / "enc" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("enc_reset_e = 1000\n")
    with pytest.raises(plot_enc.EncError, match="did not finish"):
        plot_enc.main(str(tmp_path), str(tmp_path / "enc.png"))
    with pytest.raises(OSError):
        plot_enc.main(str(tmp_path / "nothing"), str(tmp_path / "enc.png"))
