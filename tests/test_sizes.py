from pathlib import Path

import pytest

from sevit import fit, netlist

ROOT = Path(__file__).resolve().parent.parent
SECOND_SET = [("pfet_01v8", 1.68, 0.25), ("nfet_01v8", 0.84, 0.15), ("nfet_01v8", 0.42, 0.15),
              ("nfet_01v8_lvt", 0.84, 0.15)]


def menu_file(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_menu_spans_the_widths_and_lengths():
    menu = fit.load_menu()
    assert set(menu) == {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"}
    for device, (widths, lengths) in menu.items():
        assert widths[0] <= 0.42 and widths[-1] >= 2.0, device
        assert max(high / low for low, high in zip(widths, widths[1:])) <= 1.15, device
        assert {0.15, 0.18, 0.25, 0.35, 0.5} <= set(lengths), device


def test_menu_holds_the_cell_and_the_second_size_set():
    cell = netlist.read(ROOT / "build/netlist/cell8t.spice", "cell8t")
    swept = set(fit.sizes(fit.load_menu()))
    wanted = {(device.kind, device.w, device.l) for device in cell.devices.values()} | set(SECOND_SET)
    assert len(wanted) >= 5
    assert wanted <= swept


def test_kit_least_sizes_are_read_from_the_bins():
    assert fit.kit_least("nfet_01v8") == (0.42, 0.15)
    assert fit.kit_least("pfet_01v8") == (0.42, 0.15)
    with pytest.raises(fit.FitError, match=r"no subcircuit sky130_fd_pr__nokit_fet"):
        fit.kit_least("nokit_fet")


@pytest.mark.parametrize("text, named", [
    ("[nfet_01v8]\nwidths = [0.42, 0.455]\nlengths = [0.15]\n", r"nfet_01v8 width 0.455 um is off the 10 nm grid"),
    ("[pfet_01v8]\nwidths = [0.42]\nlengths = [0.15, 0.215]\n", r"pfet_01v8 length 0.215 um is off the 10 nm grid"),
    ("[nfet_01v8_lvt]\nwidths = [0.41, 0.42]\nlengths = [0.15]\n", r"width 0.41 um is below the kit's least of 0.42 um"),
    ("[nfet_01v8]\nwidths = [0.42]\nlengths = [0.14, 0.15]\n", r"length 0.14 um is below the kit's least of 0.15 um"),
    ("[nfet_01v8\nwidths = [0.42]\n", r"cannot be read"),
    ("[nokit_fet]\nwidths = [0.42]\nlengths = [0.15]\n", r"nokit_fet is not a device type"),
    ("[nfet_01v8]\nwidths = [0.47, 0.42]\nlengths = [0.15]\n", r"widths must rise"),
    ("[nfet_01v8]\nwidths = [0.42, '0.47']\nlengths = [0.15]\n", r"'0.47', which is not a number"),
    ("[nfet_01v8]\nlengths = [0.15]\n", r"no list of widths"),
    ("", r"lists no device type"),
])
def test_bad_menu_fails(tmp_path, text, named):
    with pytest.raises(fit.FitError, match=named):
        fit.load_menu(menu_file(tmp_path, text))


def test_missing_menu_fails(tmp_path):
    with pytest.raises(fit.FitError, match=r"cannot be read"):
        fit.load_menu(tmp_path / "sizes.toml")


# THE SIZES OF CI'S FIT

def test_only_narrows_the_menu_in_its_order():
    menu = fit.load_menu()
    wanted = {("pfet_01v8", 2.0, 0.5), ("nfet_01v8", 0.42, 0.15), ("nfet_01v8_lvt", 1.68, 0.15)}
    narrowed = fit.sizes(menu, wanted)
    assert set(narrowed) == wanted
    everything = fit.sizes(menu)
    assert narrowed == sorted(narrowed, key=everything.index)


def test_only_off_the_menu_fails():
    with pytest.raises(fit.FitError, match=r"pfet_01v8 0.43/0.25 um is to be swept but is not on the menu"):
        fit.sizes(fit.load_menu(), {("pfet_01v8", 0.42, 0.25), ("pfet_01v8", 0.43, 0.25)})


def test_size_list_is_read_by_device(tmp_path):
    path = menu_file(tmp_path, "[nfet_01v8]\nsizes = [[2.0, 0.5], [0.42, 0.15]]\n[pfet_01v8]\nsizes = [[1, 0.5]]\n")
    assert fit.load_sizes(path) == {("nfet_01v8", 2.0, 0.5), ("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 1.0, 0.5)}


@pytest.mark.parametrize("text, named", [
    ("[nokit_fet]\nsizes = [[0.42, 0.15]]\n", r"nokit_fet is not a device type"),
    ("[nfet_01v8]\nsizes = [[0.42]]\n", r"\[0.42\], which is not \[W, L\]"),
    ("[nfet_01v8]\nsizes = [[0.42, '0.15']]\n", r"which is not \[W, L\]"),
    ("[nfet_01v8]\nsizes = [[0.42, true]]\n", r"which is not \[W, L\]"),
    ("[nfet_01v8]\nsizes = []\n", r"must hold one list"),
    ("[nfet_01v8]\nwidths = [0.42]\nsizes = [[0.42, 0.15]]\n", r"must hold one list"),
    ("[nfet_01v8\nsizes = [[0.42, 0.15]]\n", r"cannot be read"),
])
def test_bad_size_list_fails(tmp_path, text, named):
    with pytest.raises(fit.FitError, match=named):
        fit.load_sizes(menu_file(tmp_path, text))


def test_missing_size_list_fails(tmp_path):
    with pytest.raises(fit.FitError, match=r"cannot be read"):
        fit.load_sizes(tmp_path / "none.toml")


def test_the_case_list_holds_sizes_of_the_menu():
    listed = fit.load_sizes(ROOT / "tests/cases/fit_sizes.toml")
    assert set(fit.sizes(fit.load_menu(), listed)) == listed
