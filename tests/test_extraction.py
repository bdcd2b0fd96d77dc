import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from sevit import cell, predictions
from sevit.extraction import ExtractionError, extract, made
from sevit.layout.footer import sizes as footer_sizes

# its module fixture extracts, so xdist keeps the module in one worker
pytestmark = pytest.mark.xdist_group("extraction")

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("gds/cell8t", "netlist/cell8t", "gds/footer", "netlist/footer")  # of the extraction that tests read
NETLIST = ROOT / "build/netlist/cell8t.spice"
FOOTER = ROOT / "build/netlist/footer.spice"


def devices(path):
    """Model, w and l of each device of an extracted netlist, sorted."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5:
            named = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found.append((words[5], float(named["w"]), float(named["l"])))
    return sorted(found)


def height(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox().height()


@pytest.fixture(scope="module")
def today(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("today"), NETLIST, FOOTER)


def test_today_extracts_as_in_the_project(today, tmp_path):
    # The project's own extraction, into folders of this test's, because other tests read build/extracted
    done = subprocess.run(["signoff", "extract", "signoff/sram8t.toml", "cell8t", "footer", "-j", "1",
                           "--to", tmp_path / "extracted", "--out", tmp_path / "signoff"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, path in today.items():
        assert devices(path) == devices(tmp_path / "extracted" / f"{name}.spice")
    fingers = sum(nf for _, _, nf in footer_sizes(FOOTER).values())
    assert (len(devices(today["cell8t"])), len(devices(today["footer"]))) == (8, fingers)


def test_wider_pull_ups_extract_in_a_taller_cell(tmp_path, today):
    pull_up = cell.Size("pfet_01v8", 1.68, 0.18)
    sized = tmp_path / "cell8t.spice"
    sized.write_text(predictions.resized(NETLIST.read_text(), {"PU1": pull_up, "PU2": pull_up}))

    paths = extract(tmp_path / "sized", sized, FOOTER)

    pull_ups = [device for device in devices(paths["cell8t"]) if device[0] == "sky130_fd_pr__pfet_01v8"]
    assert pull_ups == [("sky130_fd_pr__pfet_01v8", 1.68, 0.18)] * 2
    start = today["cell8t"].parents[2]
    taller = height(tmp_path / "sized/build/gds/cell8t.gds") - height(start / "build/gds/cell8t.gds")
    assert taller > 0
    # the footer is drawn at the height of the round's cell, not of the project's
    assert height(tmp_path / "sized/build/gds/footer.gds") - height(start / "build/gds/footer.gds") == pytest.approx(
        taller, abs=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no cell8t netlist"):
        extract(tmp_path, tmp_path / "none.spice", FOOTER)


def test_undrawable_sizes_fail(tmp_path):
    lopsided = tmp_path / "cell8t.spice"
    lopsided.write_text(predictions.resized(NETLIST.read_text(), {"PU1": cell.Size("pfet_01v8", 0.84, 0.18)}))
    with pytest.raises(ExtractionError, match="cannot draw"):
        extract(tmp_path / "run", lopsided, FOOTER)


def test_unmatched_netlist_fails_with_signoff_output(tmp_path):
    text = NETLIST.read_text()
    assert text.count("XPD1 Q QB ") == 1
    garbled = tmp_path / "cell8t.spice"
    garbled.write_text(text.replace("XPD1 Q QB ", "XPD1 QB Q "))

    with pytest.raises(ExtractionError, match="signoff extract exited") as error:
        extract(tmp_path / "run", garbled, FOOTER)
    assert "cell8t" in str(error.value).split("\n", 1)[1]
    assert not (tmp_path / "run/build/extracted/cell8t.spice").exists()


# THE EXTRACTION THAT THE TESTS READ

def made_tree(root, older=()):
    """A tree with the layouts, netlists and extraction of cell8t and the footer, the named files
    made a second before the extraction and the others a second after it."""
    for name in ("cell8t", "footer"):
        for folder, suffix in (("gds", "gds"), ("netlist", "spice"), ("extracted", "spice")):
            path = root / "build" / folder / f"{name}.{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(name)
            stamp = 1000 if folder == "extracted" else (999 if f"{folder}/{name}" in older else 1001)
            os.utime(path, (stamp, stamp))
    return root


def test_an_extraction_newer_than_its_sources_is_read(tmp_path):
    paths = made(made_tree(tmp_path, older=SOURCES))
    assert paths == {name: tmp_path / "build/extracted" / f"{name}.spice" for name in ("cell8t", "footer")}


@pytest.mark.parametrize("newer", SOURCES)
def test_a_source_newer_than_the_extraction_fails(tmp_path, newer):
    with pytest.raises(ExtractionError, match=f"is older than .*{newer}"):
        made(made_tree(tmp_path, older=tuple(source for source in SOURCES if source != newer)))


def test_a_missing_extraction_fails(tmp_path):
    made_tree(tmp_path, older=SOURCES)
    (tmp_path / "build/extracted/footer.spice").unlink()
    with pytest.raises(ExtractionError, match="run `make extracted` first"):
        made(tmp_path)
