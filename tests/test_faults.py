"""Planted faults apply to a copy of the blocks"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("fault", FAULTS, ids=[fault.stem for fault in FAULTS])
def test_fault_applies_to_a_copy(tmp_path, fault):
    assert shutil.which("patch"), "patch is not installed, so this test cannot run"
    for folder in ("ip", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(fault)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert fault.read_text().splitlines()[0].startswith("Deliberate test bug")
    # the copy differs from the sources
    changed = [path for path in (tmp_path / "ip").iterdir()] + [path for path in (tmp_path / "layout").glob("*.py")]
    assert any(path.read_text() != (ROOT / path.parent.name / path.name).read_text() for path in changed)


def test_a_patch_that_does_not_fit_fails(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("--- a/ip/ottis_ctrl.spice\n+++ b/ip/ottis_ctrl.spice\n@@ -1,1 +1,1 @@\n-no such line\n+nokit\n")
    result = subprocess.run(["patch", "-p1", "-i", str(garbled)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
