import json
import os
import re
import resource
import shutil
import tempfile
import time
from pathlib import Path

import pytest

from sevit import jobs

SESSION = "SEVIT_TEST_SESSION"  # folder of the session's token pool and fixture claims


def pytest_configure(config):
    if hasattr(config, "workerinput"):
        return
    times = config.rootpath / "build/test-times"
    times.mkdir(parents=True, exist_ok=True)
    for old in times.glob("*.jsonl"):
        old.unlink()

    # The workers inherit the pool and the claims through the environment
    session = Path(tempfile.mkdtemp(prefix="sevit-tests-"))
    jobs.make_pool(session / "tokens", jobs.count())
    (session / "claims").mkdir()
    os.environ[jobs.POOL] = str(session / "tokens")
    os.environ[SESSION] = str(session)
    config.add_cleanup(lambda: shutil.rmtree(session, ignore_errors=True))


# tryfirst, because xdist's own answer comes first where this plugin is loaded with -p
@pytest.hookimpl(tryfirst=True)
def pytest_xdist_auto_num_workers(config):
    return jobs.count()


# ORDER
# Tests marked long go first, so that no worker is left with one of them while the others idle.
# The sort is stable and the same in every worker, as xdist needs.

def pytest_collection_modifyitems(config, items):
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


# HEAVY FIXTURES
# A fixture wider than one test that simulates or extracts must do so once a session. xdist sets
# a module up again in every worker that gets one of its tests, so such a module is kept in one
# worker by an xdist_group of its own.

@pytest.hookimpl(wrapper=True)
def pytest_fixture_setup(fixturedef, request):
    before = jobs.started()
    value = yield
    if fixturedef.scope == "function" or jobs.started() == before:
        return value
    name = f"{fixturedef.baseid}::{fixturedef.argname}"
    if getattr(request, "param_index", 0):
        name += f"[{request.param_index}]"
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    claim = Path(os.environ[SESSION]) / "claims" / re.sub(r"[^\w.-]", "_", name)
    try:
        with open(claim, "x") as handle:
            handle.write(worker)
    except FileExistsError:
        pytest.fail(f"{name} ran its simulations again in {worker} after {claim.read_text()} ran them;"
                    " mark its module with an xdist_group of its own", pytrace=False)
    return value


# TEST TIMES
# Wall and core time of every test with its fixtures' setup and teardown, one file a worker. Core
# time counts this process and every child that it has waited for, so ngspice runs count in full.

def _core_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@pytest.hookimpl(wrapper=True)
def pytest_runtest_protocol(item, nextitem):
    started, core = time.perf_counter(), _core_seconds()
    try:
        return (yield)
    finally:
        worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
        entry = {"test": item.nodeid, "wall_s": round(time.perf_counter() - started, 3),
                 "core_s": round(_core_seconds() - core, 3), "worker": worker}
        with open(item.config.rootpath / "build/test-times" / f"{worker}.jsonl", "a") as handle:
            handle.write(json.dumps(entry) + "\n")
