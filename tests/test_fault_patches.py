import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_patches_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch):
    assert shutil.which("patch"), "patch is not installed"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    head = patch.read_text().split("---", 1)[0]
    assert "deliberate test bug" in head.lower()
