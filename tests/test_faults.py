# ---------------------------------------------------------------------------
# test_faults.py  The planted faults still apply to the sources
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_there():
    assert [patch.stem for patch in PATCHES] == ["drop_wire_resistance", "swap_fanout_index"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    shutil.copytree(ROOT / "jiload", tmp_path / "jiload")
    result = subprocess.run([tool, "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout
