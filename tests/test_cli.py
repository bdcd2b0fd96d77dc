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


def test_bench_prints_figures_by_corner(capsys, tmp_path):
    assert cli.main(["bench", "read", "--corners", "tt", "--out", str(tmp_path)]) == 0
    header, row = capsys.readouterr().out.splitlines()
    assert header.split() == ["read", "rbl_ua", "snm_mv", "snm_low_mv", "snm_high_mv", "crossings"]
    assert row.split()[0] == "tt" and 400 < float(row.split()[2]) < 600
    assert (tmp_path / "read/tt/forced_q.txt").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "nocorner"], "corner nocorner is not in sram8t.limits.toml"),
    (["--netlist", "missing.spice"], "no netlist at missing.spice"),
])
def test_bench_refuses_corner_or_netlist(capsys, tmp_path, arguments, message):
    assert cli.main(["bench", "read", "--out", str(tmp_path)] + arguments) == 1
    assert message in capsys.readouterr().err
