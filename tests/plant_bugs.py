import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

# SETTINGS
ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests/cases/planted"
sys.path.insert(0, str(ROOT))
from sevit import jobs  # noqa: E402

# The tests of each module that a patch may touch, fastest first. A module's tests stop at the
# first file that fails.
TESTS = {
    "sevit/disturb.py": ("tests/test_disturb_row.py", "tests/test_size_footer.py", "tests/test_disturb_predictions.py"),
    "sevit/size.py": ("tests/test_size_footer.py", "tests/test_size_confirm.py", "tests/test_size.py"),
    "sevit/extraction.py": ("tests/test_extraction.py",),
    "sevit/benches.py": ("tests/test_benches.py", "tests/test_allzero.py", "tests/test_disturb.py"),
    "sevit/layout/footer.py": ("tests/test_footer_layout.py", "tests/test_size_footer.py"),
    "sevit/layout/cell8t.py": ("tests/test_cell8t_layout.py",),
    "benches/disturb.sp": ("tests/test_disturb_pacing.py",),
}
BUILT = ("build/netlist", "build/gds", "build/extracted")  # copied with their times, which extraction.made reads
FIRST_LINE = "Deliberate test bug"
TIMEOUT = 3600  # s, for one test file of the longest module


# COPY AND PLANT

class PlantError(RuntimeError):
    pass


def patched_file(patch):
    """The one file that a patch changes, which must be a module with tests in TESTS."""
    text = patch.read_text()
    if not text.startswith(FIRST_LINE):
        raise PlantError(f"{patch.name} does not start with {FIRST_LINE!r}")
    files = set(re.findall(r"^\+\+\+ b/(\S+)$", text, re.M))
    if len(files) != 1 or next(iter(files)) not in TESTS:
        raise PlantError(f"{patch.name} changes {sorted(files) or 'no file'}, not one module of {sorted(TESTS)}")
    return next(iter(files))


def copy_tree(where):
    """The working tree's sources and the built views that the tests read, without .git."""
    copy = where / "tree"
    tracked = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split("\n")
    for name in filter(None, tracked):
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    for name in BUILT:
        if not (ROOT / name).is_dir():
            raise PlantError(f"no {name}: run `make all fit extracted` first")
        shutil.copytree(ROOT / name, copy / name)
    fit = sorted((ROOT / "build/fit").glob("*.npz"))
    if not fit:
        raise PlantError("no fit tables in build/fit: run `make fit` first")
    (copy / "build/fit").mkdir(parents=True)
    for table in fit:
        (copy / "build/fit" / table.name).symlink_to(table)
    return copy


def run_tests(copy, files, workers):
    """The first file of files that fails in copy, with the names of its failed tests, or None.

    xdist ends a run that -x stops with exit status 2, as it does a run that could not collect. A run
    that names no failed test, or could not collect, fails the check.
    """
    for name in files:
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "-n", str(workers),
                               "--dist", "loadgroup", name], cwd=copy, capture_output=True, text=True,
                              timeout=TIMEOUT)
        failed = re.findall(r"^(?:FAILED|ERROR) (tests/\S+::\S+)", done.stdout, re.M)
        if done.returncode in (1, 2) and failed and "ERROR collecting" not in done.stdout:
            return name, failed
        if done.returncode != 0:
            tail = "\n".join(done.stdout.splitlines()[-15:] + done.stderr.splitlines()[-5:])
            raise PlantError(f"pytest exited {done.returncode} on {name} in {copy}:\n{tail}")
    return None


def plant(copy, patch, module, workers):
    """Apply patch to copy, run the module's tests, and put the module back."""
    original = (copy / module).read_bytes()
    try:
        applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "--reject-file=-", "-i",
                                  str(patch)], cwd=copy, capture_output=True, text=True)
        if applied.returncode or (copy / module).read_bytes() == original:
            raise PlantError(f"{patch.name} does not apply to {module}:\n{applied.stdout}{applied.stderr}")
        return run_tests(copy, TESTS[module], workers)
    finally:
        (copy / module).write_bytes(original)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plant each bug of tests/cases/planted in a copy of the tree, one"
                                     " at a time, run the tests of its module there, and print the bugs that pass"
                                     " them. Needs `make all fit extracted`.")
    parser.add_argument("--only", nargs="+", metavar="ID", help="bugs to plant, by the name of their patch")
    parser.add_argument("--jobs", type=int, help="pytest workers (default: the usable cores)")
    parser.add_argument("--keep", type=Path, help="build the copy here and keep it")
    parser.add_argument("--no-baseline", action="store_true",
                        help="skip the run of every module's tests on the unplanted copy")
    args = parser.parse_args(argv)

    patches = sorted(PLANTED.glob("*.patch"))
    if args.only:
        unknown = sorted(set(args.only) - {patch.stem for patch in patches})
        if unknown:
            parser.error(f"no patch {', '.join(unknown)} in {PLANTED}")
        patches = [patch for patch in patches if patch.stem in args.only]
    if not patches:
        parser.error(f"no patch in {PLANTED}")
    workers = jobs.count(args.jobs)
    modules = {patch: patched_file(patch) for patch in patches}

    where = args.keep or Path(tempfile.mkdtemp(prefix="sevit-plant-"))
    try:
        copy = copy_tree(where)
        if not args.no_baseline:
            files = list(dict.fromkeys(name for module in modules.values() for name in TESTS[module]))
            failed = run_tests(copy, files, workers)
            if failed:
                raise PlantError(f"the unplanted copy fails {failed[0]}: {', '.join(failed[1])}")
            print(f"unplanted: {', '.join(files)} pass", flush=True)
        passing = []
        for patch, module in modules.items():
            started = time.perf_counter()
            caught = plant(copy, patch, module, workers)
            seconds = time.perf_counter() - started
            if caught:
                print(f"{patch.stem}  caught in {seconds:.0f} s by {', '.join(caught[1])}", flush=True)
            else:
                print(f"{patch.stem}  PASSES every test of {module} ({seconds:.0f} s)", flush=True)
                passing.append(patch.stem)
    except (PlantError, subprocess.TimeoutExpired) as error:
        print(f"plant_bugs: {error}", file=sys.stderr)
        return 2
    finally:
        if not args.keep:
            shutil.rmtree(where, ignore_errors=True)
    print(f"{len(patches) - len(passing)} of {len(patches)} caught; passing: {', '.join(passing) or 'none'}")
    return 1 if passing else 0


if __name__ == "__main__":
    sys.exit(main())
