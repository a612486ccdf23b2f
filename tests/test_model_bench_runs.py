"""Co-simulation paths and time limits of the model benches' runs."""

import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model_bench  # noqa: E402

HANGING = """#!/bin/sh
sleep 60 &
echo $! > sleeper.pid
wait
"""


def hanging_command(tmp_path):
    path = tmp_path / "hang.sh"
    path.write_text(HANGING)
    path.chmod(0o755)
    return str(path)


def gone(pid):
    """True once the process has ended (a zombie counts as ended)."""
    for _ in range(50):
        try:
            with open(f"/proc/{pid}/stat") as handle:
                if handle.read().split(") ")[-1].startswith("Z"):
                    return True
        except FileNotFoundError:
            return True
        time.sleep(0.05)
    return False


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project copy under a folder with capital letters, with a stand-in logic image."""
    root = tmp_path / "Puma Copy"
    (root / "spice").mkdir(parents=True)
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "puma_logic.vvp").write_text("#! vvp stand-in\n")
    source = os.path.join(os.path.dirname(__file__), "..", "spice", "puma_logic_cosim.spice")
    with open(source) as handle:
        (root / "spice" / "puma_logic_cosim.spice").write_text(handle.read())
    monkeypatch.setattr(model_bench, "ROOT", str(root))
    run_dir = root / "build" / "Run"
    run_dir.mkdir()
    return root, run_dir


def test_logic_image_linked_under_capital_folder(project):
    root, run_dir = project
    deck = model_bench.linked_images("".join(model_bench.inlined("spice/puma_logic_cosim.spice")), str(run_dir))
    assert 'sim_args=["./cosim0"]' in deck
    assert str(root) not in deck
    assert os.path.realpath(run_dir / "cosim0") == str(root / "build" / "logic" / "puma_logic.vvp")
    model_bench.lowercase_safe(deck, "channel")


def test_relative_image_and_flags(project):
    root, run_dir = project
    deck = model_bench.linked_images('.model core d_cosim simulation="ivlng" '
                                     'sim_args=["build/logic/puma_logic.vvp", "-v"]\n', str(run_dir))
    assert 'sim_args=["./cosim0", "-v"]' in deck


def test_missing_image_fails(project):
    _, run_dir = project
    with pytest.raises(model_bench.BenchError, match="run make first"):
        model_bench.linked_images('.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/Missing.vvp"]\n'
                                  .replace("$ROOT", model_bench.ROOT), str(run_dir))


def test_capital_path_outside_sim_args_refused():
    deck = 'asrc [out] wave\n.model wave filesource file="/tmp/Waves/input.txt"\n'
    with pytest.raises(model_bench.BenchError, match="lowercases"):
        model_bench.lowercase_safe(deck, "converter")


def test_capital_strings_in_control_and_includes_kept():
    deck = ('.include /tmp/Run Folder/header.spice\n* "Comment"\n.control\necho "Trim Done"\n.endc\n'
            '.model core d_cosim simulation="ivlng" sim_args=["./cosim0"]\n')
    model_bench.lowercase_safe(deck, "channel")


def test_unloaded_image_fails(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice.sh"
    fake.write_text("#!/bin/sh\necho './cosim0: Unable to open input file.'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(model_bench, "NGSPICE", str(fake))
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    with pytest.raises(model_bench.BenchError, match="did not load"):
        model_bench.simulate(str(tmp_path), "channel", "", env)


def test_ngspice_time_limit_voids_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", hanging_command(tmp_path))
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    start = time.monotonic()
    with pytest.raises(model_bench.BenchError, match="still running after"):
        model_bench.simulate(str(tmp_path), "converter", "", env, minutes=0.02)
    assert time.monotonic() - start < 10
    # the whole process group goes, not just the shell
    assert gone(int((tmp_path / "sleeper.pid").read_text()))


def test_model_time_limit_voids_run(tmp_path, monkeypatch):
    image = tmp_path / "puma_model_tb.vvp"
    image.write_text("")
    monkeypatch.setattr(model_bench, "MODEL_IMAGE", str(image))
    monkeypatch.setattr(model_bench, "VVP", hanging_command(tmp_path))
    monkeypatch.setattr(model_bench, "MODEL_MINUTES", 0.02)
    with pytest.raises(model_bench.BenchError, match="model run ramp: still running"):
        model_bench.run_model(str(tmp_path), "ramp", [(0, 0, 0)], str(tmp_path / "model.params"))


def test_time_out_exits_non_zero_without_figures(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt puma_inv a y vdd vss\n.ends\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist),
                        ("CORNER", "typical")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    monkeypatch.setattr(sys, "argv", ["model_bench.py", "dnl"])
    monkeypatch.setattr(model_bench, "NGSPICE", hanging_command(tmp_path))
    monkeypatch.setattr(model_bench, "BLOCK_MINUTES", 0.02)
    # csa_parameters prepends the CSA netlist to the module's deck text
    monkeypatch.setattr(model_bench, "CSA", model_bench.CSA)
    assert model_bench.run() == 1
    printed = capsys.readouterr()
    assert "csa_reset: still running after 0.02 minutes, run voided" in printed.err
    assert " = " not in printed.out
