import json
import os
import sys
from pathlib import Path

import pytest

pytest_plugins = ["pytester"]
ROOT = Path(__file__).resolve().parent.parent

# A module whose fixture takes a token, as an ngspice run does, and four tests that xdist spreads
# over two workers unless the module has a group of its own
HEAVY = """
import pytest
from sevit import jobs
{mark}

@pytest.fixture(scope="{scope}")
def simulated():
    with jobs.token():
        return 1

@pytest.mark.parametrize("number", range(4))
def test_reads_it(simulated, number):
    assert simulated == 1
"""


def session(pytester, monkeypatch, mark="", scope="module", *options):
    monkeypatch.setenv("PYTHONPATH", f"{ROOT / 'tests'}:{ROOT}")
    pytester.makepyfile(test_heavy=HEAVY.format(mark=mark, scope=scope))
    return pytester.run(sys.executable, "-m", "pytest", "-p", "sessions", "-p", "no:cacheprovider", "-n", "2",
                        *options, pytester.path)


def test_a_module_fixture_that_simulates_in_two_workers_fails(pytester, monkeypatch):
    done = session(pytester, monkeypatch)
    assert done.ret != 0
    done.stdout.fnmatch_lines(["*test_heavy.py::simulated ran its simulations again in gw* after gw* ran them*"])


def test_the_same_module_in_one_group_passes(pytester, monkeypatch):
    done = session(pytester, monkeypatch, 'pytestmark = pytest.mark.xdist_group("heavy")', "module",
                   "--dist", "loadgroup")
    assert done.ret == 0, done.stdout.str()
    done.assert_outcomes(passed=4)


def test_a_function_fixture_may_simulate_in_every_worker(pytester, monkeypatch):
    done = session(pytester, monkeypatch, "", "function")
    assert done.ret == 0, done.stdout.str()
    done.assert_outcomes(passed=4)


def test_every_test_has_its_wall_and_core_time(pytester, monkeypatch):
    done = session(pytester, monkeypatch, "", "function")
    assert done.ret == 0, done.stdout.str()
    entries = [json.loads(line) for path in sorted((pytester.path / "build/test-times").glob("gw*.jsonl"))
               for line in path.read_text().splitlines()]
    assert sorted(entry["test"] for entry in entries) == [f"test_heavy.py::test_reads_it[{number}]" for number in range(4)]
    assert {entry["worker"] for entry in entries} == {"gw0", "gw1"}
    assert all(entry["wall_s"] >= 0 and entry["core_s"] >= 0 for entry in entries)


@pytest.mark.parametrize("workers", [1, 2])
def test_auto_starts_a_worker_a_usable_core(pytester, monkeypatch, workers):
    usable = sorted(os.sched_getaffinity(0))
    assert len(usable) >= workers, f"the check needs {workers} usable cores"
    monkeypatch.setenv("PYTHONPATH", f"{ROOT / 'tests'}:{ROOT}")
    pytester.makepyfile(test_one="def test_one():\n    pass\n")
    done = pytester.run("taskset", "-c", ",".join(map(str, usable[:workers])), sys.executable, "-m", "pytest",
                        "-p", "sessions", "-p", "no:cacheprovider", "-n", "auto", pytester.path)
    assert done.ret == 0, done.stdout.str()
    done.stdout.fnmatch_lines([f"created: {workers}/{workers} worker*"])
