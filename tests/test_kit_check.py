"""make kit against folders that hold no kit."""

import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def kit_check(**environment):
    return subprocess.run(["make", "-s", "-C", ROOT, "kit"], env={**os.environ, **environment},
                          capture_output=True, text=True)


def test_empty_pdk_root_is_named(tmp_path):
    result = kit_check(PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert f"kit: no {tmp_path}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" in result.stderr
    assert f"PDK_ROOT={tmp_path} must be the folder that holds ihp-sg13g2" in result.stderr


def test_other_kit_under_pdk_root_is_refused(tmp_path):
    (tmp_path / "nokit" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    result = kit_check(PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert f"kit: no {tmp_path}/ihp-sg13g2/" in result.stderr
    assert f"PDK_ROOT={tmp_path}" in result.stderr


def test_installed_kit_passes():
    result = kit_check()
    assert result.returncode == 0, result.stderr
