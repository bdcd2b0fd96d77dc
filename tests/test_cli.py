import pytest

from sevit import cli


def test_signoff_missing_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["signoff"]) == 127
    assert "not on PATH" in capsys.readouterr().err


def test_signoff_passes_exit_code_through(monkeypatch):
    calls = []

    class Finished:
        returncode = 1

    def run(command, cwd):
        calls.append(command)
        return Finished()

    monkeypatch.setattr(cli.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(cli.subprocess, "run", run)
    assert cli.main(["signoff"]) == 1
    assert cli.main(["signoff", "--extracted"]) == 1
    assert calls == [["signoff", "run", cli.CONFIG, "--only", "drc,lvs"], ["signoff", "run", cli.CONFIG]]


def test_unknown_cell_is_refused():
    with pytest.raises(SystemExit):
        cli.main(["layout", "tile99"])
