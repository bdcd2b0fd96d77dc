import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAUNCHER = ROOT / "bin/sevit"


def launch(folder, *words):
    return subprocess.run([LAUNCHER, *words], cwd=folder, capture_output=True, text=True)


def test_fit_help_from_a_subfolder():
    done = launch(ROOT / "tests/cases", "fit", "--help")
    assert done.returncode == 0, done.stderr
    assert "--corners" in done.stdout and "--vdd" in done.stdout


def test_outside_a_tree_fails(tmp_path):
    done = launch(tmp_path, "fit", "--help")
    assert done.returncode == 2
    assert "is not inside a sevit tree" in done.stderr


def test_runs_the_package_of_the_tree_it_is_called_in(tmp_path):
    """A copy of the tree, as signoff makes for a fault, runs its own sources."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sevit", copy / "sevit", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    (copy / "sevit/__main__.py").write_text('print("the copy")\n')
    (copy / "deep/er").mkdir(parents=True)
    done = launch(copy / "deep/er", "fit", "--help")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "the copy"


def test_missing_venv_fails(tmp_path):
    done = subprocess.run([LAUNCHER, "--help"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SEVIT_VENV": str(tmp_path / "novenv")})
    assert done.returncode == 2
    assert "run .ci/install" in done.stderr
