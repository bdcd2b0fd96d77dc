"""Print the longest tests of the last pytest run from build/test-times, or write them into doc/budget.md.

Run `make test` first, then `python doc/test_times.py [--write] [--tree CLONE]` from the project folder.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_blocks import commit, table, write_block  # noqa: E402

TIMES = ROOT / "build/test-times"
BUDGET = ROOT / "doc/budget.md"
KEYS = ("test", "wall_s", "core_s", "worker")


class TimesError(ValueError):
    pass


def read(folder=TIMES):
    """Every test's entry of the worker files in folder; an empty folder or a garbled line fails."""
    paths = sorted(Path(folder).glob("*.jsonl"))
    if not paths:
        raise TimesError(f"{folder} holds no test times; run the tests first")
    entries = []
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
            except json.JSONDecodeError:
                raise TimesError(f"{path.name} line {number} is not a JSON entry") from None
            if not isinstance(entry, dict) or set(entry) != set(KEYS):
                raise TimesError(f"{path.name} line {number} does not hold {', '.join(KEYS)}")
            if not all(isinstance(entry[key], (int, float)) and entry[key] >= 0 for key in ("wall_s", "core_s")):
                raise TimesError(f"{path.name} line {number} holds a time that is not a number of seconds")
            entries.append(entry)
    return entries


def longest(entries, count=20):
    return sorted(entries, key=lambda entry: (-entry["wall_s"], entry["test"]))[:count]


def lines(entries, count=20):
    rows = [(f"`{entry['test']}`", f"{entry['wall_s']:.1f}", f"{entry['core_s']:.1f}", entry["worker"])
            for entry in longest(entries, count)]
    workers = sorted({entry["worker"] for entry in entries})
    busy = ", ".join(f"{worker} {sum(e['wall_s'] for e in entries if e['worker'] == worker):.0f} s"
                     for worker in workers)
    return table(("test", "wall (s)", "core (s)", "worker"), rows) + [
        "", f"{len(entries)} tests, {sum(entry['core_s'] for entry in entries):.0f} core-s in all; busy time a worker:"
            f" {busy}."]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help="replace the block in doc/budget.md")
    parser.add_argument("--count", type=int, default=20)
    parser.add_argument("--tree", type=Path, default=ROOT, help="the tree whose last run is read, a clone for a CI run")
    args = parser.parse_args()
    try:
        found = lines(read(args.tree / "build/test-times"), args.count)
    except TimesError as error:
        raise SystemExit(f"test_times: {error}")
    if args.write:
        write_block(BUDGET, "doc/test_times.py", found, f"commit {commit(args.tree, ['sevit', 'tests'])}")
    else:
        print("\n".join(found))


if __name__ == "__main__":
    main()
