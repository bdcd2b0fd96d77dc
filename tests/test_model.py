import json
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from sevit import fit, model

ROOT = Path(__file__).resolve().parent.parent
EXCERPT = Path(__file__).resolve().parent / "cases/fit_excerpt.txt"
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")


def read_excerpt(path=EXCERPT):
    """The arrays of a table file from the text excerpt; a line it cannot read fails the test."""
    arrays, sizes = {}, []
    for line in path.read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        key, _, rest = line.partition(" ")
        if key == "header":
            arrays["header"] = json.loads(rest)
        elif key in ("raise", "gate", "drain"):
            arrays[key] = np.array([float(word) for word in rest.split()])
        elif key == "size":
            device, w, l = rest.split()
            sizes.append({"device": device, "w": float(w), "l": float(l), "current": [],
                          "gate_capacitance": [], "drain_capacitance": []})
        elif key in ("current", "gate_capacitance", "drain_capacitance"):
            sizes[-1][key].append([float(word) for word in rest.split()])
        else:
            raise AssertionError(f"unknown line {line[:40]!r}")
    steps, gates = len(arrays["raise"]), len(arrays["gate"])
    current = np.array([np.array(size["current"])[:, 2:].reshape(steps, gates, -1) for size in sizes])
    return {
        "header": np.array(json.dumps(arrays["header"], sort_keys=True)),
        "device": np.array([DEVICES.index(size["device"]) for size in sizes], dtype=np.int8),
        "width": np.array([size["w"] for size in sizes]),
        "length": np.array([size["l"] for size in sizes]),
        "raise": arrays["raise"], "gate": arrays["gate"], "drain": arrays["drain"],
        "current": current.astype(np.float32),
        "gate_capacitance": np.array([np.array(size["gate_capacitance"])[:, 1:] for size in sizes], dtype=np.float32),
        "drain_capacitance": np.array([size["drain_capacitance"][0] for size in sizes], dtype=np.float32),
    }


def write(folder, arrays, name="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    fit.write_table(folder / f"{name}.npz", arrays)
    return folder / f"{name}.npz"


@pytest.fixture
def arrays():
    return read_excerpt()


@pytest.fixture
def table(tmp_path, arrays):
    return model.table("tt", folder=write(tmp_path, arrays).parent)


# INTERPOLATION

def test_hermite_matches_scipy_pchip():
    axis = np.array([0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.25, 0.3])
    values = np.array([0.0, 0.3, 0.5, 0.7, 0.72, 0.9, 0.95, 0.4])
    reference = PchipInterpolator(axis, values)
    points = np.linspace(0, 0.3, 301)
    index = np.clip(np.searchsorted(axis, points, side="right") - 1, 0, len(axis) - 2)
    stencil = index[:, None] + np.arange(-1, 3)
    inside = (stencil >= 0) & (stencil < len(axis))
    at = np.where(inside, axis[np.clip(stencil, 0, len(axis) - 1)], np.nan)
    got = model._hermite(points, at, np.where(inside, values[np.clip(stencil, 0, len(axis) - 1)], np.nan))
    assert np.allclose(got, reference(points), rtol=0, atol=1e-12)


def test_grid_points_come_back_exactly(table, arrays):
    raised, gate, drain = arrays["raise"][2], arrays["gate"][20], arrays["drain"][7]
    stored = arrays["current"][0, 2, 20, 7]
    assert table.current("nfet_01v8", 0.42, 0.15, gate - raised, drain, raised) == pytest.approx(stored, rel=1e-6)
    stored = arrays["current"][1, 0, 15, 8]
    got = table.current("pfet_01v8", 0.42, 0.25, arrays["gate"][15], arrays["drain"][8], 0.0)
    assert got == pytest.approx(stored, rel=1e-6)


def test_vectorised_and_between_grid_points(table):
    got = table.current("nfet_01v8", 0.42, 0.15, [0.8, 0.8125, 0.825], 0.175, 0.0)
    assert got.shape == (3,)
    assert got[0] < got[1] < got[2]


def test_channel_current_swaps_drain_and_source(table):
    forward = table.channel_current("nfet_01v8", 0.42, 0.15, 1.0, 0.2, 0.05)
    reverse = table.channel_current("nfet_01v8", 0.42, 0.15, 1.0, 0.05, 0.2)
    assert forward > 0 and reverse == pytest.approx(-forward)


def test_capacitances_are_read(table, arrays):
    assert table.gate_capacitance("nfet_01v8", 0.42, 0.15, arrays["gate"][10], 0.0) == pytest.approx(
        arrays["gate_capacitance"][0, 10, 0], rel=1e-6, abs=0)
    assert table.drain_capacitance("pfet_01v8", 0.42, 0.25, arrays["drain"][5]) == pytest.approx(
        arrays["drain_capacitance"][1, 5], rel=1e-6, abs=0)


# REFUSALS

def test_missing_table_says_how_to_make_it(tmp_path):
    with pytest.raises(model.ModelError, match=r"run `sevit fit` or `make fit`"):
        model.table("tt", folder=tmp_path)


def test_garbled_row_fails(tmp_path, arrays):
    arrays["current"][0, 1, 5, 3] = np.nan
    with pytest.raises(model.ModelError, match=r"missing inside the table"):
        model.table("tt", folder=write(tmp_path, arrays).parent)


def test_garbled_capacitance_fails(tmp_path, arrays):
    arrays["gate_capacitance"][1, 4, 2] = -1e-15
    with pytest.raises(model.ModelError, match=r"gate_capacitance of pfet_01v8 0.42/0.25 has a garbled row"):
        model.table("tt", folder=write(tmp_path, arrays).parent)


def test_shape_that_does_not_fit_the_axes_fails(tmp_path, arrays):
    arrays["drain"] = arrays["drain"][:-1]
    with pytest.raises(model.ModelError, match=r"current has shape"):
        model.table("tt", folder=write(tmp_path, arrays).parent)


def test_truncated_file_fails(tmp_path, arrays):
    path = write(tmp_path, arrays)
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(model.ModelError, match=r"cannot be read as a table"):
        model.table("tt", folder=tmp_path)


def test_table_with_an_array_missing_fails(tmp_path, arrays):
    del arrays["gate_capacitance"]
    np.savez(tmp_path / "tt.npz", **arrays)
    with pytest.raises(model.ModelError, match=r"is not a table of sevit fit: no gate_capacitance"):
        model.table("tt", folder=tmp_path)


def test_table_of_another_command_fails(tmp_path, arrays):
    header = json.loads(str(arrays["header"]))
    header["generator"] = "sevit size"
    arrays["header"] = np.array(json.dumps(header))
    with pytest.raises(model.ModelError, match=r"written by 'sevit size', not by sevit fit"):
        model.table("tt", folder=write(tmp_path, arrays).parent)


def test_header_without_a_temperature_fails(tmp_path, arrays):
    header = json.loads(str(arrays["header"]))
    del header["temp"]
    arrays["header"] = np.array(json.dumps(header))
    with pytest.raises(model.ModelError, match=r"the header has no temp"):
        model.table("tt", folder=write(tmp_path, arrays).parent)


def test_table_of_another_corner_fails(tmp_path, arrays):
    with pytest.raises(model.ModelError, match=r"holds corner 'tt', not ss"):
        model.table("ss", folder=write(tmp_path, arrays, name="ss").parent)


# Each of the three fields that tie a table to its corner is refused on its own
@pytest.mark.parametrize("field, value, named", [
    ("temp", 25, r"temperature 25 where sram8t.limits.toml gives 27"),
    ("process", "ss", r"process 'ss' where sram8t.limits.toml gives 'tt'"),
    ("corner_vdd", 1.08, r"corner supply 1.08 where sram8t.limits.toml gives 1.2"),
])
def test_table_fitted_for_another_corner_than_the_limits_fails(tmp_path, arrays, field, value, named):
    header = json.loads(str(arrays["header"]))
    header[field] = value
    arrays["header"] = np.array(json.dumps(header))
    with pytest.raises(model.ModelError, match=rf"{named}; run `make fit` again"):
        model.table("tt", folder=write(tmp_path, arrays).parent)


def test_corner_not_in_the_limits_fails(tmp_path, arrays):
    write(tmp_path, arrays, name="nocorner")
    with pytest.raises(model.ModelError, match=r"corner nocorner is not in sram8t.limits.toml"):
        model.table("nocorner", folder=tmp_path)


def test_temperature_outside_the_tables_fails(table, tmp_path):
    with pytest.raises(model.ModelError, match=r"temperature -40 C is outside the tables"):
        model.table("tt", folder=tmp_path, temp=-40)
    assert model.table("tt", folder=tmp_path, temp=27) is table


def test_size_off_the_menu_names_the_nearest(table):
    with pytest.raises(model.ModelError, match=r"W 0.455 L 0.15 um is not on the menu.*nearest menu sizes are 0.42/0.15"):
        table.current("nfet_01v8", 0.455, 0.15, 1.0, 0.2)
    with pytest.raises(model.ModelError, match=r"has no nfet_01v8_lvt"):
        table.current("nfet_01v8_lvt", 0.42, 0.15, 1.0, 0.2)
    with pytest.raises(model.ModelError, match=r"nokit_fet is not a fitted device type"):
        table.current("nokit_fet", 0.42, 0.15, 1.0, 0.2)


@pytest.mark.parametrize("vgs, vds, vsb, named", [
    (1.0, 0.21, 0.0, r"VDS 0.21 V is outside the table \(0 to 0.2 V\)"),
    (1.0, 0.2, 0.06, r"source raise 0.06 V is outside"),
    (1.25, 0.2, 0.0, r"gate voltage \(VGS \+ VSB\) 1.25 V is outside"),
    (0.65, 0.2, 0.0, r"gate voltage \(VGS \+ VSB\) 0.65 V is outside"),
    (1.0, -0.01, 0.0, r"VDS -0.01 V is outside"),
])
def test_bias_outside_the_table_fails(table, vgs, vds, vsb, named):
    with pytest.raises(model.ModelError, match=named):
        table.current("nfet_01v8", 0.42, 0.15, vgs, vds, vsb)


def test_drain_above_the_top_fails(tmp_path):
    raise_axis = np.array([0.0, 0.5, 1.0])
    axis = np.array([0.0, 0.5, 1.0])
    current = np.ones((1, 3, 3, 3), dtype=np.float32)
    current[0, 1, :, 2] = np.nan
    current[0, 2, :, 1:] = np.nan
    arrays = {"header": np.array(json.dumps({"generator": "sevit fit", "corner": "tt", "process": "tt",
                                             "temp": 27, "corner_vdd": 1.2, "vdd": 1.2, "top": 1.0})),
              "device": np.array([0], dtype=np.int8), "width": np.array([0.42]), "length": np.array([0.15]),
              "raise": raise_axis, "gate": axis, "drain": axis, "current": current,
              "gate_capacitance": np.ones((1, 3, 3), dtype=np.float32),
              "drain_capacitance": np.ones((1, 3), dtype=np.float32)}
    table = model.table("tt", folder=write(tmp_path, arrays).parent)
    assert table.current("nfet_01v8", 0.42, 0.15, 0.2, 0.4, 0.3) == pytest.approx(1.0)
    with pytest.raises(model.ModelError, match=r"VDS 0.6 V on a source raise of 0.3 V is within a grid step of the drain's top of 1 V"):
        table.current("nfet_01v8", 0.42, 0.15, 0.2, 0.6, 0.3)


# THE EXCERPT

def test_excerpt_is_the_generators_output():
    """The committed excerpt holds the same values as the generator gives from today's tt table."""
    source = ROOT / "build/fit/tt.npz"
    import importlib.util
    spec = importlib.util.spec_from_file_location("fit_excerpt", EXCERPT.parent / "fit_excerpt.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    fresh = generator.excerpt(source).splitlines()
    committed = EXCERPT.read_text().splitlines()
    assert len(fresh) == len(committed)
    for new, old in zip(fresh[2:], committed[2:]):
        new_words, old_words = new.split(), old.split()
        assert new_words[0] == old_words[0]
        if new_words[0] in ("size",):
            assert new_words == old_words
        else:
            assert np.allclose([float(word) for word in new_words[1:]],
                               [float(word) for word in old_words[1:]], rtol=1e-4, atol=1e-18)
