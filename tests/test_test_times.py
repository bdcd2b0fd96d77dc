import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("test_times", ROOT / "doc/test_times.py")
times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(times)


def written(folder, *entries, name="gw0.jsonl"):
    folder.mkdir(exist_ok=True)
    with open(folder / name, "a") as handle:
        for entry in entries:
            handle.write((entry if isinstance(entry, str) else json.dumps(entry)) + "\n")
    return folder


def entry(test, wall, core=None, worker="gw0"):
    return {"test": test, "wall_s": wall, "core_s": wall if core is None else core, "worker": worker}


@pytest.mark.parametrize("order", [1, -1])
def test_the_longest_come_first_in_either_order(tmp_path, order):
    entries = [entry("a", 3.0, 6.0), entry("b", 40.0, 75.5, "gw1"), entry("c", 12.5)][::order]
    folder = written(tmp_path / "times", *entries[:2])
    written(folder, entries[2], name="gw1.jsonl")
    found = times.read(folder)
    assert [item["test"] for item in times.longest(found, 2)] == ["b", "c"]
    printed = times.lines(found, 2)
    assert printed[2] == "| `b` | 40.0 | 75.5 | gw1 |"
    assert printed[-1].startswith("3 tests, 94 core-s in all")


def test_a_garbled_line_fails(tmp_path):
    folder = written(tmp_path / "times", entry("a", 1.0), '{"test": "b", "wall_s": 2.0')
    with pytest.raises(times.TimesError, match="gw0.jsonl line 2 is not a JSON entry"):
        times.read(folder)


@pytest.mark.parametrize("bad", [{"test": "a", "wall_s": 1.0, "worker": "gw0"},
                                 entry("a", -1.0), entry("a", "1.0")])
def test_a_missing_key_or_time_fails(tmp_path, bad):
    with pytest.raises(times.TimesError, match="line 1"):
        times.read(written(tmp_path / "times", bad))


def test_no_times_fails(tmp_path):
    (tmp_path / "times").mkdir()
    with pytest.raises(times.TimesError, match="holds no test times"):
        times.read(tmp_path / "times")
