import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sevit import cell, fit, model, ngspice, size

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/fit"
SIZES = {"nfet_01v8": (0.84, 0.15), "pfet_01v8": (0.42, 0.25), "nfet_01v8_lvt": (0.42, 0.15)}

# (VGS, VDS, source raise) between grid points on all three axes
STRONG = [(0.9, 0.625, 0.1125), (1.05, 0.075, 0.0375), (0.8125, 0.325, 0.625)]
NEAR_THRESHOLD = [(0.3, 0.525, 0.0375), (0.2925, 0.075, 0.0625), (0.31, 1.025, 0.3125)]
EPSILON_0 = 8.854e-12
HEADER = {"generator", "corner", "process", "temp", "corner_vdd", "vdd", "top", "models", "menu", "chosen_by",
          "simulator", "options", "units"}
# the files that choose the sizes of `make fit`, as the Makefile names them
USED = ["spec/cell8t.toml", "tests/cases/fit_sizes.toml"]


@pytest.mark.parametrize("corner", ["tt", "fs_cold"])
def test_current_against_direct_operating_points(corner, tmp_path):
    table = model.table(corner)
    points = [(device, *size, *bias) for device, size in SIZES.items() for bias in STRONG + NEAR_THRESHOLD]
    direct = fit.operating_points(corner, points, folder=tmp_path)
    for point, reference in zip(points, direct):
        device, w, l, vgs, vds, vsb = point
        interpolated = table.current(device, w, l, vgs, vds, vsb)
        bound = 0.03 if vgs >= 0.8 else 0.10
        assert abs(interpolated / reference - 1) < bound, (corner, point, interpolated, reference)


def test_fs_cold_deck_sets_its_own_temperature():
    deck = (TABLES / "run/fs_cold/run.sp").read_text()
    assert re.search(r"^\.temp -40$", deck, re.MULTILINE)
    assert not re.search(r"^\s*(reset|option\s+temp)", deck, re.MULTILINE | re.IGNORECASE)


def test_cold_table_is_cold():
    hot = model.table("fs").current("pfet_01v8", 0.42, 0.25, 0.0, 1.08)
    cold = model.table("fs_cold").current("pfet_01v8", 0.42, 0.25, 0.0, 1.08)
    assert cold < hot / 10


def test_corner_order_of_the_kit():
    drive = {corner: (model.table(corner).current("nfet_01v8", 0.42, 0.15, 1.0, 0.6),
                      model.table(corner).current("pfet_01v8", 0.42, 0.25, 1.0, 0.6))
             for corner in ("tt", "sf", "fs")}
    assert drive["sf"][0] > drive["tt"][0] > drive["fs"][0]
    assert drive["fs"][1] > drive["tt"][1] > drive["sf"][1]


def test_pfet_off_current_at_ff(tmp_path):
    table = model.table("ff")
    interpolated = table.current("pfet_01v8", 0.42, 0.25, 0.0, 1.32)
    direct = fit.operating_points("ff", [("pfet_01v8", 0.42, 0.25, 0.0, 1.32, 0.0)], folder=tmp_path)[0]
    assert 5e-12 < direct < 200e-12
    assert abs(interpolated / direct - 1) < 0.10


def test_gate_capacitance_against_oxide_and_ac(tmp_path):
    """Strong inversion with VDS at 0: the channel under the whole gate, plus two overlaps."""
    table = model.table("tt")
    tox = 4.148e-9  # toxe of the kit's nfet_01v8 cards
    oxide = 3.9 * EPSILON_0 / tox * 2.0e-6 * 0.5e-6
    strong = table.gate_capacitance("nfet_01v8", 2.0, 0.5, 1.2, 0.0)
    assert abs(strong / oxide - 1) < 0.30

    deck = "\n".join([
        "vg g 0 dc 1.2 ac 1", "vd d 0 0", "vs s 0 0",
        fit.instance("x1", "d", "g", "s", "0", "nfet_01v8", 2.0, 0.5),
        "vgp gp 0 dc 0.25 ac 1", "vdp dp 0 0.45", "vsp sp 0 1.45", "vbp bp 0 1.45",
        fit.instance("x2", "dp", "gp", "sp", "bp", "pfet_01v8", 0.42, 0.25),
        ".control", "ac lin 1 1e6 1e6",
        "let cn = -imag(i(vg)) / (2 * 3.141592653589793 * 1e6)",
        "let cp = -imag(i(vgp)) / (2 * 3.141592653589793 * 1e6)",
        "echo gate_n = $&cn", "echo gate_p = $&cp", ".endc", ".end"])
    measured = ngspice.run(deck, title="gate capacitance by ac", folder=tmp_path, expect=["gate_n", "gate_p"])
    assert abs(strong / measured["gate_n"] - 1) < 0.01

    # In saturation the sum of ngspice's capacitances ran 4.1 % above the ac figure
    saturated = table.gate_capacitance("pfet_01v8", 0.42, 0.25, 1.2, 1.0)
    assert 1.0 <= saturated / measured["gate_p"] < 1.06


def xschem_line(name, nodes, path=ROOT / "build/netlist/cell8t.spice"):
    """One device of the cell's netlist as xschem wrote it, continuation lines joined and its
    nodes replaced, so that the reference does not share fit.instance() with the tables."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    found = [line for line in joined if line.split()[0].upper() == name.upper()]
    assert len(found) == 1, f"{path} holds {len(found)} lines of {name}"
    words = found[0].split()
    assert "ad=" in found[0] and "pd=" in found[0], found[0]
    return " ".join(["x1", *nodes, *words[5:]])


# PG1 is the cell's write access nfet_01v8, drain on WBL, with the diffusion geometry that xschem
# gives it. At 0.84/0.15 um its drain junction at 0.625 V is 0.436 fF at tt.
def test_drain_capacitance_against_the_schematic_device(tmp_path):
    table = model.table("tt")
    w, l = cell.schematic_sizes()["PG1"][1:]
    deck = "\n".join([
        "vg g 0 0", "vd d 0 0.625",
        xschem_line("XPG1", ["d", "g", "0", "0"]),
        ".control", "op", "echo junction = $&@m.x1.msky130_fd_pr__nfet_01v8[capbd]", ".endc", ".end"])
    measured = ngspice.run(deck, title="drain junction capacitance", folder=tmp_path, expect=["junction"])
    assert 0.3e-15 < measured["junction"] < 0.6e-15
    assert abs(table.drain_capacitance("nfet_01v8", w, l, 0.625) / measured["junction"] - 1) < 0.01
    assert table.drain_capacitance("nfet_01v8", w, l, 0.0) > table.drain_capacitance("nfet_01v8", w, l, 1.2)


def test_fs_gives_two_corners_and_nocorner_fails():
    assert [name for name, _ in fit.select(["fs"])] == ["fs", "fs_cold"]
    assert [name for name, _ in fit.select(["tt", "fs_cold", "tt"])] == ["tt", "fs_cold"]
    with pytest.raises(fit.FitError, match=r"corner nocorner is not in sram8t.limits.toml"):
        fit.select(["nocorner"])
    done = subprocess.run([ROOT / "bin/sevit", "fit", "--corners", "nocorner", "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "corner nocorner is not in" in done.stderr


def test_tables_name_their_own_corner_only():
    for name, corner in model.corners().items():
        with np.load(TABLES / f"{name}.npz") as table:
            header = json.loads(str(table["header"]))
        assert header["generator"] == "sevit fit"
        assert (header["corner"], header["process"], header["temp"]) == (name, corner["process"], corner["temp"])
        assert header["models"].startswith("sky130A/libs.tech/combined/sky130.lib.spice")
        assert header["menu"] == "spec/sizes.toml" and header["vdd"] == 1.2
        assert header["chosen_by"] in ([], USED)
        assert set(header) == HEADER


@pytest.mark.long
def test_one_corner_fit_repeats_the_five_corner_table(tmp_path):
    """Two one-corner fits into two folders, run side by side, and the table of `make fit`, on
    the sizes that it swept."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with np.load(TABLES / "tt.npz") as table:
        chosen_by = json.loads(str(table["header"]))["chosen_by"]
    narrowed = ["--used-by", ROOT / chosen_by[0], "--also", ROOT / chosen_by[1]] if chosen_by else []
    runs = [subprocess.Popen([ROOT / "bin/sevit", "fit", "--corners", "tt", "--vdd", "1.2", "--out", tmp_path / name,
                              *narrowed],
                             cwd=ROOT / "tests", env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for name in ("first", "second")]
    for run in runs:
        output, _ = run.communicate()
        assert run.returncode == 0, output
    first, second = ((tmp_path / name / "tt.npz").read_bytes() for name in ("first", "second"))
    assert first == second
    assert first == (TABLES / "tt.npz").read_bytes()


# CI'S TABLES

def test_the_tables_hold_every_size_that_the_spec_and_the_case_list_read():
    wanted = size.table_sizes(size.load()) | fit.load_sizes(ROOT / "tests/cases/fit_sizes.toml")
    for name in model.corners():
        table = model.table(name)
        missing = []
        for device, w, l in sorted(wanted):
            try:
                table.index(device, w, l)
            except model.ModelError:
                missing.append(f"{device} {w:g}/{l:g}")
        assert missing == [], f"{name}: {len(missing)} sizes missing, {missing[:3]}"


def test_the_spec_reads_its_menus_the_footer_fingers_and_the_precharge():
    """Today's spec, counted from its menus: PU takes all 75 pfet sizes, PD and PG share 33 nfet sizes, RA and RD
    take 10 lvt sizes, and FOOT's widths 0.42 to 1.68 um split into fingers of 0.42, 0.84 and 1.68 um
    (1.26 only into three of 0.42), at 5 lengths."""
    found = size.table_sizes(size.load())
    by_kind = {kind: {(w, l) for device, w, l in found if device == kind} for kind in model.DEVICES}
    assert {kind: len(sizes) for kind, sizes in by_kind.items()} == {"pfet_01v8": 75, "nfet_01v8": 33,
                                                                     "nfet_01v8_lvt": 23}
    lengths = (0.15, 0.18, 0.25, 0.35, 0.5)
    fingers = {(w, l) for w in (0.42, 0.84, 1.68) for l in lengths}
    ports = {(w, l) for w in (0.42, 0.47, 0.53, 0.59, 0.67) for l in (0.15, 0.18)}
    assert by_kind["nfet_01v8_lvt"] == fingers | ports
    assert ("pfet_01v8", 2.0, 0.15) in found


def test_a_footer_width_brings_every_finger_width_it_splits_into(tmp_path):
    spec = tmp_path / "cell8t.toml"
    text = (ROOT / "spec/cell8t.toml").read_text()
    old = "[menu.FOOT]\nwidths = [0.42, 0.84, 1.26, 1.68]\n"
    assert old in text
    spec.write_text(text.replace(old, "[menu.FOOT]\nwidths = [1.68]\n"))
    found = size.table_sizes(size.load(spec))
    assert {w for device, w, l in found if device == "nfet_01v8_lvt" and l == 0.5} == {0.42, 0.84, 1.68}


def test_also_without_used_by_fails(tmp_path):
    done = subprocess.run([ROOT / "bin/sevit", "fit", "--corners", "tt", "--vdd", "1.2", "--out", tmp_path,
                           "--also", ROOT / "tests/cases/fit_sizes.toml"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "--also goes with --used-by" in done.stderr
    assert not (tmp_path / "tt.npz").exists()


def test_a_spec_off_the_menu_fails_before_any_run(tmp_path):
    spec = tmp_path / "cell8t.toml"
    spec.write_text((ROOT / "spec/cell8t.toml").read_text().replace("[menu.RA]\nwidths = [0.42,",
                                                                     "[menu.RA]\nwidths = [0.43,"))
    done = subprocess.run([ROOT / "bin/sevit", "fit", "--corners", "tt", "--vdd", "1.2", "--out", tmp_path,
                           "--used-by", spec], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "0.43 um is not on the menu" in done.stderr
    assert not (tmp_path / "run").exists()
