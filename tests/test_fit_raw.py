import numpy as np
import pytest

from sevit import fit


def raw_file(path, names, rows, flags="real", points=None):
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
    return path


def test_raw_file_is_read_by_column(tmp_path):
    names, values = fit.read_raw(raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(vi0)"], [[0.0, 1e-9], [0.025, 2e-9]]))
    assert names == ["v(v-sweep)", "i(vi0)"]
    assert values[:, 1].tolist() == [1e-9, 2e-9]


def test_truncated_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(vi0)"], [[0.0, 1e-9], [0.025, 2e-9]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(fit.FitError, match=r"3 values for 2 vectors of 2 points"):
        fit.read_raw(path)


def test_complex_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["frequency", "v(out)"], [[1.0, 0.0]], flags="complex")
    with pytest.raises(fit.FitError, match=r"a real dc sweep was expected"):
        fit.read_raw(path)


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: test\nFlags: real\n")
    with pytest.raises(fit.FitError, match=r"no binary section"):
        fit.read_raw(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError, match=r"raise00.raw was not written"):
        fit.assemble(tmp_path, [("nfet_01v8", 0.42, 0.15)])


def test_sweep_point_off_the_grid_fails(tmp_path):
    names = ["v(v-sweep)", "v(ngate)", "v(ndrain)", "v(nsource)", "i(vi0)"]
    raw_file(tmp_path / "raise00.raw", names, [[0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0125, 0.0, 0.0, 0.0]])
    with pytest.raises(fit.FitError, match=r"a sweep point is off the grid"):
        fit.assemble(tmp_path, [("nfet_01v8", 0.42, 0.15)])


def test_sweep_with_points_missing_fails(tmp_path):
    names = ["v(v-sweep)", "v(ngate)", "v(ndrain)", "v(nsource)", "i(vi0)"] + [
        f"@m.x0.msky130_fd_pr__nfet_01v8[{name}]" for name in ("cgg", "cgso", "cgdo", "cgbo", "capbd")]
    row = [0.0, 0.0, 0.0, 0.0, 0.0] + [1e-16] * 5
    raw_file(tmp_path / "raise00.raw", names, [row])
    raw_file(tmp_path / "raise00_fine.raw", names, [row])
    with pytest.raises(fit.FitError, match=r"1 bias points at source raise 0 mV, 2006 expected"):
        fit.assemble(tmp_path, [("nfet_01v8", 0.42, 0.15)])


# The sweeps of the second source raise (25 mV) written where the first (0 mV) belongs. Every
# point is on the grid and both files are whole, so only the source voltage tells them apart.
def test_sweep_at_the_wrong_source_raise_fails(tmp_path):
    raised = fit.RAISE[1] / 1000
    names = ["v(v-sweep)", "v(ngate)", "v(ndrain)", "v(nsource)", "i(vi0)"] + [
        f"@m.x0.msky130_fd_pr__nfet_01v8[{name}]" for name in ("cgg", "cgso", "cgdo", "cgbo", "capbd")]
    for suffix, drains in (("", [0] + list(range(fit.DRAIN_STEP, fit.TOP + 1, fit.DRAIN_STEP))),
                           ("_fine", fit.FINE_DRAIN)):
        rows = [[gate / 1000, gate / 1000, raised + drain / 1000, raised, 1e-9] + [1e-16] * 5
                for drain in drains for gate in fit.GATE]
        raw_file(tmp_path / f"raise00{suffix}.raw", names, rows)
    with pytest.raises(fit.FitError, match=r"raise00.raw: the source sits at 0.025 V, not at 0 V"):
        fit.assemble(tmp_path, [("nfet_01v8", 0.42, 0.15)])
