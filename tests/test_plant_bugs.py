import shutil
import subprocess
from pathlib import Path

import plant_bugs
import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted(plant_bugs.PLANTED.glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_every_planted_bug_applies_to_the_tree(patch):
    module = plant_bugs.patched_file(patch)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "fuzz" not in done.stdout and "offset" not in done.stdout, done.stdout
    assert all((ROOT / name).is_file() for name in plant_bugs.TESTS[module])


def test_the_planted_bugs_are_those_of_the_disturb_sizing_and_row_tests():
    assert [patch.stem for patch in PATCHES] == sorted(
        ["D01", "D07", "D08", "D10", "D11", "S06", "S13", "S14", "S15", "S18", "E01", "B02", "B03", "F03", "P01",
         "R01", "R02", "R03", "R04", "R05", "R06", "R07", "L01"])


def written(tmp_path, text):
    path = tmp_path / "bug.patch"
    path.write_text(text)
    return path


BODY = """--- a/sevit/size.py
+++ b/sevit/size.py
@@ -1 +1 @@
-import difflib
+import difflab
"""


@pytest.mark.parametrize("text, message", [
    (BODY, "does not start with 'Deliberate test bug'"),
    ("Deliberate test bug: no diff.\n", "changes no file"),
    ("Deliberate test bug: two files.\n\n" + BODY + BODY.replace("size.py", "disturb.py"),
     "changes ['sevit/disturb.py'"),
    ("Deliberate test bug: untested module.\n\n" + BODY.replace("size.py", "cell.py"), "changes ['sevit/cell.py']"),
])
def test_a_patch_that_is_not_a_planted_bug_fails(tmp_path, text, message):
    with pytest.raises(plant_bugs.PlantError, match=message.replace("[", r"\[")):
        plant_bugs.patched_file(written(tmp_path, text))


def test_a_patch_that_does_not_apply_fails_and_leaves_the_module(tmp_path):
    copy = tmp_path / "tree"
    (copy / "sevit").mkdir(parents=True)
    shutil.copyfile(ROOT / "sevit/size.py", copy / "sevit/size.py")
    stale = written(tmp_path, "Deliberate test bug: stale.\n\n" + BODY.replace("-import difflib", "-import difflob"))
    with pytest.raises(plant_bugs.PlantError, match="does not apply to sevit/size.py"):
        plant_bugs.plant(copy, stale, "sevit/size.py", 1)
    assert (copy / "sevit/size.py").read_bytes() == (ROOT / "sevit/size.py").read_bytes()


def test_a_planted_bug_runs_the_module_tests_and_is_taken_out_again(tmp_path, monkeypatch):
    copy = tmp_path / "tree"
    (copy / "sevit").mkdir(parents=True)
    (copy / "tests").mkdir()
    shutil.copyfile(ROOT / "sevit/size.py", copy / "sevit/size.py")
    (copy / "tests/test_case.py").write_text("from pathlib import Path\n\n\ndef test_unplanted():\n"
                                             "    assert 'import difflab' not in Path('sevit/size.py').read_text()\n")
    monkeypatch.setitem(plant_bugs.TESTS, "sevit/size.py", ("tests/test_case.py",))
    bug = written(tmp_path, "Deliberate test bug: a misspelt import.\n\n" + BODY)
    assert plant_bugs.plant(copy, bug, "sevit/size.py", 1) == ("tests/test_case.py",
                                                              ["tests/test_case.py::test_unplanted"])
    assert (copy / "sevit/size.py").read_bytes() == (ROOT / "sevit/size.py").read_bytes()


# THE TEST RUNS IN THE COPY

def tree(tmp_path, text):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests/test_case.py").write_text(text)
    return tmp_path


def test_a_failed_test_in_the_copy_is_a_catch(tmp_path):
    copy = tree(tmp_path, "def test_one():\n    assert True\n\n\ndef test_two():\n    assert False\n")
    assert plant_bugs.run_tests(copy, ["tests/test_case.py"], 1) == ("tests/test_case.py",
                                                                     ["tests/test_case.py::test_two"])


def test_tests_that_pass_in_the_copy_are_no_catch(tmp_path):
    copy = tree(tmp_path, "def test_one():\n    assert True\n")
    assert plant_bugs.run_tests(copy, ["tests/test_case.py"], 1) is None


@pytest.mark.parametrize("text", ["def test_one(:\n", "import nomodule\n", "x = 1\n"])
def test_a_copy_whose_tests_cannot_run_fails(tmp_path, text):
    with pytest.raises(plant_bugs.PlantError, match="pytest exited"):
        plant_bugs.run_tests(tree(tmp_path, text), ["tests/test_case.py"], 1)
