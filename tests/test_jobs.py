import fcntl
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from sevit import benches, extraction, fit, jobs, ngspice, predictions, size

ROOT = Path(__file__).resolve().parent.parent


# JOB COUNT

def test_count_is_the_usable_cores_unless_given(monkeypatch):
    monkeypatch.setattr(jobs, "cores", lambda: 3)
    assert jobs.count() == 3
    assert jobs.count(5) == 5
    assert jobs.count(None, 2) == 2
    assert jobs.count(4, 6) == 4
    assert jobs.count(None, 0) == 1


def test_a_count_below_one_fails():
    with pytest.raises(jobs.JobsError, match="at least one run"):
        jobs.count(0)


@pytest.mark.parametrize("cores", [1, 2])
def test_cores_follow_the_affinity_not_the_machine(cores):
    usable = sorted(os.sched_getaffinity(0))
    assert len(usable) >= cores, f"the check needs {cores} usable cores"
    done = subprocess.run(["taskset", "-c", ",".join(map(str, usable[:cores])), sys.executable, "-m", "sevit.jobs"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(cores)


def test_jobs_zero_is_refused_on_the_command_line():
    done = subprocess.run([ROOT / "bin/sevit", "bench", "hold", "--jobs", "0"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "is not a count of one or more" in done.stderr


# TOKEN POOL

def held_at_once(pool, threads, monkeypatch, hold=0.05):
    monkeypatch.setenv(jobs.POOL, str(pool))
    lock, inside, most = threading.Lock(), [0], [0]

    def one():
        with jobs.token():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(hold)
            with lock:
                inside[0] -= 1

    workers = [threading.Thread(target=one) for _ in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return most[0]


@pytest.mark.parametrize("tokens", [1, 2, 3])
def test_a_pool_lets_as_many_runs_go_as_it_has_tokens(tmp_path, monkeypatch, tokens):
    assert held_at_once(jobs.make_pool(tmp_path / "tokens", tokens), 6, monkeypatch) == tokens


def test_without_a_pool_nothing_waits(monkeypatch):
    monkeypatch.delenv(jobs.POOL, raising=False)
    before = jobs.started()
    with jobs.token() as held:
        assert held is None
    assert jobs.started() == before + 1


def test_a_pool_without_tokens_fails(tmp_path, monkeypatch):
    (tmp_path / "tokens").mkdir()
    monkeypatch.setenv(jobs.POOL, str(tmp_path / "tokens"))
    with pytest.raises(jobs.JobsError, match="holds no token"):
        with jobs.token():
            pass
    with pytest.raises(jobs.JobsError, match="a token pool of 0 tokens"):
        jobs.make_pool(tmp_path / "none", 0)


def test_a_token_of_a_killed_process_comes_back(tmp_path, monkeypatch):
    pool = jobs.make_pool(tmp_path / "tokens", 1)
    environment = dict(os.environ, **{jobs.POOL: str(pool)}, PYTHONPATH=str(ROOT))
    holder = subprocess.Popen([sys.executable, "-c", "import sys, time\nfrom sevit import jobs\n"
                               "with jobs.token():\n    print('held', flush=True)\n    time.sleep(600)"],
                              env=environment, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with open(pool / "slot0", "a") as handle:
            with pytest.raises(BlockingIOError):
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    finally:
        holder.send_signal(signal.SIGKILL)
        holder.wait()
    monkeypatch.setenv(jobs.POOL, str(pool))
    with jobs.token() as held:
        assert held == pool / "slot0"


def token_state(slot):
    """Whether another holder has the token of a slot, tried without waiting."""
    with open(slot, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return "held"
    return "free"


def test_ngspice_holds_a_token_for_its_run(tmp_path, monkeypatch):
    pool = jobs.make_pool(tmp_path / "tokens", 1)
    monkeypatch.setenv(jobs.POOL, str(pool))
    seen = []

    def run(*args, **settings):
        seen.append(token_state(pool / "slot0"))
        return subprocess.CompletedProcess(args, 0, "figure = 1.5\n", "")

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    monkeypatch.setattr(ngspice, "header", lambda **settings: "")
    assert ngspice.run("v1 a 0 1\n", folder=tmp_path / "run", expect=["figure"]) == {"figure": 1.5}
    assert seen == ["held"]


# POOLS
# Each pool of ngspice runs is sized by jobs.count: the call's jobs, else the usable cores.

class Overlap:
    """A stand-in for a run that counts how many go at once."""

    def __init__(self, figures):
        self.lock, self.inside, self.most, self.figures = threading.Lock(), 0, 0, figures

    def __call__(self, *args, **settings):
        with self.lock:
            self.inside += 1
            self.most = max(self.most, self.inside)
        time.sleep(0.05)
        with self.lock:
            self.inside -= 1
        return dict(self.figures)


@pytest.mark.parametrize("given, cores, most", [(1, 8, 1), (2, 8, 2), (None, 3, 3), (None, 1, 1)])
def test_bench_corners_go_as_many_at_once_as_counted(monkeypatch, tmp_path, given, cores, most):
    monkeypatch.setattr(jobs, "cores", lambda: cores)
    overlap = Overlap({"snm_mv": 1.0})
    monkeypatch.setattr(benches, "run", overlap)
    benches.run_corners("hold", ["tt", "ss", "ff", "sf", "fs", "fs_cold"], out=tmp_path, jobs=given)
    assert overlap.most == most


@pytest.mark.parametrize("given, cores, most", [(1, 8, 1), (None, 3, 3)])
def test_fit_corners_go_as_many_at_once_as_counted(monkeypatch, tmp_path, given, cores, most):
    monkeypatch.setattr(jobs, "cores", lambda: cores)
    overlap = Overlap({})
    monkeypatch.setattr(fit, "fit_corner", lambda *args: (overlap(), 0.0))
    fit.fit(["tt", "ss", "ff", "sf", "fs"], 1.2, out=tmp_path, jobs=given)
    assert overlap.most == most


@pytest.mark.parametrize("given, cores, most", [(1, 8, 1), (None, 3, 3)])
def test_prediction_runs_go_as_many_at_once_as_counted(monkeypatch, tmp_path, given, cores, most):
    monkeypatch.setattr(jobs, "cores", lambda: cores)
    overlap = Overlap({"trip_q1_mv": 600.0, "trip_q0_mv": 600.0})
    monkeypatch.setattr(predictions.benches, "run", overlap)
    monkeypatch.setattr(predictions.benches, "run_deck", overlap)
    chosen = [case for case in predictions.cases() if case.sizes == "cell"][:12]
    runs = {(predictions.FUNCTIONS[case.function].bench, case.corner) for case in chosen}
    assert len(runs) >= 4
    predictions.simulate(chosen, tmp_path, jobs=given)
    assert overlap.most == most


@pytest.mark.parametrize("given, cores, most", [(1, 8, 1), (None, 3, 3)])
def test_confirmation_runs_go_as_many_at_once_as_counted(monkeypatch, tmp_path, given, cores, most):
    monkeypatch.setattr(jobs, "cores", lambda: cores)
    overlap = Overlap({})
    for name in ("run", "run_deck", "run_allzero"):
        monkeypatch.setattr(size.benches, name, overlap)
    spec = size.load()
    size.simulate(spec, ROOT / "build/netlist/cell8t.spice", tmp_path, jobs=given,
                  extracted={"cell8t": tmp_path / "cell8t.spice", "footer": tmp_path / "footer.spice"})
    assert overlap.most == most


def test_an_extraction_holds_a_token_for_its_run(tmp_path, monkeypatch):
    pool = jobs.make_pool(tmp_path / "tokens", 1)
    monkeypatch.setenv(jobs.POOL, str(pool))
    seen = []

    def run(command, cwd, **settings):
        seen.append(token_state(pool / "slot0"))
        for name in extraction.CELLS:
            path = Path(cwd) / "build/extracted" / f"{name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f".subckt {name} a b\n.ends\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(extraction.subprocess, "run", run)
    extraction.extract(tmp_path / "round", ROOT / "build/netlist/cell8t.spice", ROOT / "build/netlist/footer.spice")
    assert seen == ["held"]
