import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POOL = "SEVIT_TOKENS"  # folder of the token pool that the processes of one test session share
WAIT = 0.02  # s between two looks for a free token
_started = 0
_counting = threading.Lock()


class JobsError(RuntimeError):
    pass


def cores():
    """Cores that this process may run on, which taskset and a container's CPU set narrow."""
    return len(os.sched_getaffinity(0))


def count(jobs=None, runs=None):
    """ngspice runs at once: jobs where the call gives it, else the usable cores, at most runs."""
    if jobs is not None and jobs < 1:
        raise JobsError(f"--jobs {jobs}: at least one run must go at a time")
    found = jobs or cores()
    if runs is not None:
        found = min(found, max(1, runs))
    return found


# TOKEN POOL
# Each slot file is a token, held by an flock on it. The kernel drops the lock of a process that
# dies, so a crashed test worker never keeps a token.

def make_pool(folder, size):
    folder = Path(folder)
    if size < 1:
        raise JobsError(f"a token pool of {size} tokens")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("slot*"):
        old.unlink()
    for number in range(size):
        (folder / f"slot{number}").touch()
    return folder


def slots(folder):
    found = sorted(Path(folder).glob("slot*"))
    if not found:
        raise JobsError(f"{POOL} names {folder}, which holds no token")
    return found


def started():
    """Runs that this process has started under a token, pool or none."""
    return _started


@contextmanager
def token():
    """One token of the pool that POOL names, held for one run; no pool, no wait."""
    global _started
    with _counting:
        _started += 1
    folder = os.environ.get(POOL)
    if not folder:
        yield None
        return
    paths = slots(folder)
    while True:
        for path in paths:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield path
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(WAIT)


if __name__ == "__main__":
    print(count())
