import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import drawn_footer

from sevit import benches, cell, disturb, extraction, jobs, predictions, size
from sevit.layout import cell8t, footer
from sevit.layout import primitives as draw

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
FOOTER = ROOT / "build/netlist/footer.spice"
DECK = ROOT / "benches/disturb.sp"
SPEC_TEXT = size.SPEC.read_text()
ASKED = disturb.footer_sizes((1.26, 0.18, 3), (2.94, 0.25, 7))  # every W, L and nf unlike today's footer


@pytest.fixture(scope="module")
def spec():
    return size.load()


def today():
    return drawn_footer()


def rows(spec):
    return {row.name: row for row in spec.rows}


# SPEC FILE

def edited(section, key=None, value=None):
    """The spec's text with one key of a section set to value, or dropped where value is None.
    Without a key the whole section is dropped."""
    lines = SPEC_TEXT.split("\n")
    start = lines.index(f"[{section}]")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].startswith("[") and not lines[index].startswith(f"[{section}.")), len(lines))
    if key is None:
        return "\n".join(lines[:start] + lines[end:])
    found = [index for index in range(start + 1, end) if re.match(rf"{key}\s*=", lines[index])]
    assert len(found) == 1, f"no single {key} in [{section}]"
    if value is None:
        del lines[found[0]]
    else:
        lines[found[0]] = f"{key} = {value}"
    return "\n".join(lines)


def started(group, w, l):
    text, count = re.subn(rf"\b{group} = \[[^\]]*\]", f"{group} = [{w}, {l}]", SPEC_TEXT)
    assert count == 1, f"no start size of {group}"
    return text


def fails(tmp_path, text, message):
    path = tmp_path / "cell8t.toml"
    path.write_text(text)
    with pytest.raises(size.SizeError) as error:
        size.load(path)
    assert str(error.value).startswith(f"{path}: ") and message in str(error.value), str(error.value)


@pytest.mark.parametrize("group", ["FOOT", "PARK"])
@pytest.mark.parametrize("axis", ["width", "length"])
def test_a_start_footer_size_off_its_menu_fails(tmp_path, spec, group, axis):
    widths, lengths, fingers = spec.footer_menu[group]
    w, l = spec.start[group]
    if axis == "width":
        w = next(value for value in fingers if value not in widths)
    else:
        l = 0.16
    fails(tmp_path, started(group, w, l), f"the start size {w:g}/{l:g} of {group} is not on its menu")


@pytest.mark.parametrize("group", ["FOOT", "PARK"])
@pytest.mark.parametrize("key, value, message", [
    ("widths", "[0.42, 0.43]", "width 0.43 um splits into no fingers of a width on the menu"),
    ("lengths", "[0.15, 0.16]", "length 0.16 um is not on the menu"),
    ("widths", "[]", "has no list of widths"),
])
def test_a_footer_menu_off_the_fit_menu_fails(tmp_path, group, key, value, message):
    fails(tmp_path, edited(f"menu.{group}", key, value), f"[menu.{group}] {message}")


def test_a_spec_without_a_park_menu_fails(tmp_path):
    fails(tmp_path, edited("menu.PARK"), "no [menu.PARK]")


KEYS = {
    "disturb": ("bitline_ff", "precharge"),
    "allzero": ("corner", "shift_mv", "swing_mv", "time_ns", "guard_mv"),
    "park": ("corner", "within_mv", "guard_mv"),
}
GARBLED = {"corner": '"hot"', "precharge": "[2.0]"}


@pytest.mark.parametrize("section, key", [(section, key) for section, keys in KEYS.items() for key in keys])
@pytest.mark.parametrize("garbled", [False, True])
def test_a_missing_or_garbled_row_key_fails(tmp_path, section, key, garbled):
    value = GARBLED.get(key, '"wide"') if garbled else None
    fails(tmp_path, edited(section, key, value), f"[{section}] {key}")


@pytest.mark.parametrize("section", list(KEYS))
def test_a_missing_row_section_fails(tmp_path, section):
    fails(tmp_path, edited(section), f"no [{section}] table")


WIRING_TERMS = [f"{term}_ff" for term in size.CELL_WIRING + size.FOOTER_WIRING]


@pytest.mark.parametrize("key", WIRING_TERMS)
@pytest.mark.parametrize("value, message", [
    (None, "[disturb.wiring]: no "),
    ("[0.1, 0.2]", "must be [c0, c1, c2]"),
    ("0.1", "must be [c0, c1, c2]"),
    ('[0.1, "tall", 0.0]', "[disturb.wiring] "),
])
def test_a_missing_or_garbled_wiring_term_fails(tmp_path, key, value, message):
    fails(tmp_path, edited("disturb.wiring", key, value), message)


def test_an_unknown_wiring_term_fails(tmp_path):
    text = SPEC_TEXT.replace("[disturb.wiring]\n", "[disturb.wiring]\nrbl_ff = [0.1, 0.0, 0.0]\n")
    fails(tmp_path, text, "[disturb.wiring]: unknown rbl_ff")


def test_a_spec_without_the_wiring_fit_fails(tmp_path):
    fails(tmp_path, edited("disturb.wiring"), "no [disturb.wiring] table")


# WIRING OF THE DRAWN CELL

SHORT = cell.sizes(pu=(0.42, 0.25), pd=(0.42, 0.15), pg=(0.84, 0.15), ra=(0.42, 0.15), rd=(0.42, 0.15))


def fitted(spec, **terms):
    """The spec with every wiring term 0 but those given as [c0, c1, c2]."""
    table = {f"{term}_ff": terms.get(term, [0.0, 0.0, 0.0]) for term in size.CELL_WIRING + size.FOOTER_WIRING}
    return spec._replace(disturb=dict(spec.disturb, wiring=table))


@pytest.mark.parametrize("sizes", [cell.schematic_sizes(), SHORT], ids=["today", "short"])
def test_each_wiring_term_follows_its_own_boundary(spec, sizes):
    devices = size.footer_sizes({"FOOT": (0.84, 0.15), "PARK": (2.52, 0.15)}, sizes, spec)[0]
    (height, width), (footer_height, footer_width) = size.boundaries(sizes, devices)
    assert (width, height) == cell8t.footprint({name: (value.w, value.l) for name, value in sizes.items()})
    assert footer_height == height and footer_width > 1.0
    found = size.wiring(fitted(spec, qb=[0.1, 0.2, 0.03], vvss=[0.5, 0.0, 0.2], rx=[0.01, 0.001, 0.0],
                               footer_vvss=[0.2, 0.01, 0.3], footer_rwl_vvss=[0.05, 0.0, 0.1]), sizes, devices)
    expected = disturb.Wiring(qb=0.1 + 0.2 * height + 0.03 * width, qb_vvss=0, qb_rwl=0, vvss=0.5 + 0.2 * width,
                              rwl_vvss=0, footer_vvss=0.2 + 0.01 * footer_height + 0.3 * footer_width,
                              footer_rwl_vvss=0.05 + 0.1 * footer_width, rx=0.01 + 0.001 * height, rx_rwl=0)
    assert [value * 1e15 for value in found] == pytest.approx(list(expected), rel=1e-9, abs=0)


def test_a_wiring_term_fitted_below_0_is_0(spec):
    found = size.wiring(fitted(spec, footer_rwl_vvss=[-10.0, 0.0, 0.1], qb=[1.0, 0.0, 0.0]), cell.schematic_sizes(),
                        today())
    assert found.footer_rwl_vvss == 0.0 and found.qb == pytest.approx(1e-15, rel=1e-12, abs=0)


def test_the_row_takes_the_wiring_of_its_own_cell(spec):
    equations = size.Equations(spec)
    rows = [equations.row("sf", sizes, size.footer_sizes(spec.start | {"FOOT": (0.84, 0.15)}, sizes, spec)[0])
            for sizes in (cell.schematic_sizes(), SHORT)]
    heights = [size.boundaries(sizes, row.footer)[0][0] for sizes, row in zip((cell.schematic_sizes(), SHORT), rows)]
    assert heights[0] > heights[1]
    assert rows[0].wire.qb > rows[1].wire.qb
    assert rows[0].wire == size.wiring(spec, cell.schematic_sizes(), rows[0].footer)


# The fit of the spec left today's cell out. A term further from the extraction than its bound is
# a listed miss, sevit:predict:wiring:TERM:extracted in signoff/pending with both numbers.
WIRING_WITHIN = {"qb": 0.05, "qb_vvss": 0.1, "qb_rwl": 0.05, "vvss": 0.05, "rwl_vvss": 0.1, "rx": 0.3, "rx_rwl": 0.3,
                 "footer_vvss": 0.05, "footer_rwl_vvss": 0.05}


@pytest.mark.parametrize("term", WIRING_WITHIN)
def test_the_fitted_wiring_of_today_is_near_its_extraction(spec, extracted, term):
    fitted = size.wiring(spec, cell.schematic_sizes(), today())._asdict()[term] * 1e15
    drawn = disturb.wiring(extracted["cell8t"], extracted["footer"])._asdict()[term] * 1e15
    found = predictions.Comparison(predictions.Case("wiring", term, "extracted"), fitted, drawn, fitted / drawn - 1,
                                   "fF")
    name, rows = predictions.key(found.case), predictions.listed()
    problems = predictions.audit([found], {name: rows[name]} if name in rows else {}, WIRING_WITHIN[term])
    assert problems == [], predictions.row(found, "REASON")


def test_every_listed_wiring_row_is_tested():
    tested = {f"sevit:predict:wiring:{term}:extracted" for term in WIRING_WITHIN}
    assert sorted(name for name in predictions.listed() if name.startswith("sevit:predict:wiring:")
                  and name not in tested) == []


# CHOICE AT THE ROW LIMITS

PASSING = {"hold": {"snm_mv": 400.0}, "write": {"margin_mv": 300.0},
           "leakage": {"leak_q0_pa": 10.0, "leak_q1_pa": 10.0}, "read_current": {"iread_ua": 10.0}}


def predicted(monkeypatch, excursion=20.0, weak=300.0, short=0.0):
    """Equations whose cell figures all pass and whose row gives the excursion at every corner, the weak
    column's fall in the all-0 read, and VVSS short of VDD before the last read, all in mV.

    Returns the arguments that each all-0 read was asked with.
    """
    monkeypatch.setattr(size.Equations, "FUNCTIONS",
                        {name: (lambda where, figures=figures: figures) for name, figures in PASSING.items()})
    monkeypatch.setattr(disturb.Row, "disturb", lambda row, reads=None: (row_figures(row, excursion, short), {}))
    asked = []
    monkeypatch.setattr(disturb.Row, "all_zero", lambda row, *args: asked.append(args) or {"weak_mv": weak})
    return asked


def row_figures(row, excursion, short):
    """Every figure of Row.disturb, with the excursion and VVSS short of VDD before the last read
    given in mV, and VVSS at VDD before the first read."""
    words = {f"word{word}_mv": excursion for word in disturb.WORDS}
    return words | {"excursion_mv": excursion, "dip_mv": excursion, "lift_mv": excursion / 2, "worst_word": 1,
                    "vvss_first_v": row.vdd, "vvss_last_v": row.vdd - short / 1000}


def test_the_stub_of_the_row_gives_every_figure_of_the_row(spec):
    row = size.Equations(spec).row(spec.park["corner"], cell.schematic_sizes(), today())
    assert set(row_figures(row, 20.0, 0.0)) == set(row.disturb(reads=2)[0])


def start_trial(spec):
    return size.trial_of(size.device_sizes(spec.start), size.Equations(spec))


@pytest.mark.parametrize("over", [0.1, -0.1])
def test_an_excursion_past_its_bound_less_guard_is_rejected(monkeypatch, spec, over):
    row = rows(spec)["read_disturb"]
    line = row.bound - row.model - row.mismatch - sum(growth["shortfall"] + growth["step"] for growth in row.grown)
    assert size.margin(row, line + over) == pytest.approx(-over)
    predicted(monkeypatch, excursion=line + over)

    trial = start_trial(spec)
    assert trial.feasible is (over < 0)

    results, feasible = size.Equations(spec).evaluate(trial.sizes, stop_early=False, footer=trial.footer)
    assert feasible is (over < 0)
    found = {corner: margin for (name, corner), (_, margin) in results.items() if name == row.name}
    assert found == pytest.approx(dict.fromkeys(row.corners, -over))


@pytest.mark.parametrize("over", [0.1, -0.1])
def test_an_all_zero_fall_short_of_the_swing_and_guard_is_rejected(monkeypatch, spec, over):
    allzero = spec.allzero
    line = allzero["swing_mv"] + allzero["guard_mv"]
    asked = predicted(monkeypatch, weak=line + over)

    trial = start_trial(spec)
    assert trial.feasible is (over > 0)
    assert trial.margins[("allzero", allzero["corner"])] == pytest.approx(over)
    assert asked == [pytest.approx((allzero["shift_mv"] / 1000, allzero["swing_mv"] / 1000,
                                    allzero["time_ns"] * 1e-9))]


@pytest.mark.parametrize("over", [0.1, -0.1])
def test_a_vvss_parked_short_of_within_less_guard_is_rejected(monkeypatch, spec, over):
    park = spec.park
    line = park["within_mv"] - park["guard_mv"]
    predicted(monkeypatch, short=line + over)

    trial = start_trial(spec)
    assert trial.feasible is (over < 0)
    assert trial.figures[("park", park["corner"])] == pytest.approx(line + over)
    assert trial.margins[("park", park["corner"])] == pytest.approx(-over)


# FINGERS

@pytest.mark.parametrize("width", [0.84, 1.68])
def test_a_footer_device_takes_the_fewest_fingers_drawn(spec, width):
    sizes = size.device_sizes(spec.start)
    choice = {group: spec.start[group] for group in size.FOOTER_GROUPS} | {"FOOT": (width, 0.15)}
    devices, area = size.footer_sizes(choice, sizes, spec)
    park = devices["PARK"]

    row = cell8t.row_geometry({name: (found.w, found.l) for name, found in sizes.items()})
    drawn = []
    for count in range(1, 13):
        if round(width / count, 6) not in spec.footer_menu["FOOT"][2]:
            continue
        try:
            footer.draw_footer(draw.Canvas("footer"), {"FOOT": (width, 0.15, count),
                                                       "PARK": (park.w, park.l, park.nf)}, row)
        except cell8t.DrawError:
            continue
        drawn.append(count)

    assert len(drawn) > 1, drawn
    assert devices["FOOT"] == disturb.Device("nfet_01v8_lvt", width, 0.15, drawn[0])
    assert area > 0


def test_a_footer_width_splits_into_as_many_as_twelve_fingers():
    # 12 fingers is the most that a footer device is split into
    assert size.finger_counts(12 * 0.42, [0.42]) == [12]
    assert size.finger_counts(13 * 0.42, [0.42]) == []
    assert size.finger_counts(1.68, [0.42, 0.84, 1.68]) == [1, 2, 4]


def test_the_widest_park_takes_eight_fingers_beside_the_smallest_cell(spec):
    """3.36 um splits into 2, 4 or 8 fingers of the menu (1.68, 0.84 and 0.42 um), and of the three
    only the 0.42 um finger fits the psdm band of the smallest cell."""
    smallest = {group: (spec.menu[group][0][0], spec.menu[group][1][0]) for group in size.GROUPS}
    sizes = size.device_sizes(smallest)
    choice = {"FOOT": (0.42, 0.15), "PARK": (3.36, 0.15)}
    assert 8 in size.finger_counts(3.36, spec.footer_menu["PARK"][2])
    devices, area = size.footer_sizes(choice, sizes, spec)
    assert devices["PARK"] == disturb.Device("pfet_01v8", 3.36, 0.15, 8)
    assert area > 0


# FOOTER WRITE-BACK

def changed(old, new):
    """Pairs of lines that differ, the two texts holding as many lines."""
    old_lines, new_lines = old.split("\n"), new.split("\n")
    assert len(old_lines) == len(new_lines)
    return [(line, written) for line, written in zip(old_lines, new_lines) if line != written]


def attributes(text, name):
    lines = text.split("\n")
    [start] = [index for index, line in enumerate(lines) if line.endswith(f"{{name={name}")]
    found = {}
    for line in lines[start + 1:]:
        if line.startswith("}"):
            break
        key, _, value = line.partition("=")
        found[key] = value
    return found


def test_the_footer_netlist_takes_w_l_and_nf_of_both_devices(tmp_path):
    old = FOOTER.read_text()
    new = size.resized_footer(old, ASKED)

    written = tmp_path / "footer.spice"
    written.write_text(new)
    assert footer.sizes(written) == {name: (device.w, device.l, device.nf) for name, device in ASKED.items()}

    # only W, L and nf of the two device lines
    lines = changed(old, new)
    assert [line.split()[0] for line, _ in lines] == ["XFOOT", "XPARK"]
    for line, written in lines:
        assert re.sub(r"\b(W|L|nf)=\S+", "", line) == re.sub(r"\b(W|L|nf)=\S+", "", written)

    assert size.resized_footer(new, today()) == old


def test_a_footer_netlist_without_xpark_fails():
    lines = FOOTER.read_text().splitlines()
    [start] = [index for index, line in enumerate(lines) if line.startswith("XPARK ")]
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    with pytest.raises(size.SizeError, match="0 lines for XPARK"):
        size.resized_footer("\n".join(lines[:start] + lines[end:]) + "\n", ASKED)


def test_the_footer_schematic_takes_w_l_and_nf_of_both_devices():
    old = size.FOOTER_SCHEMATIC.read_text()
    new = size.resized_footer_schematic(old, ASKED)

    for name, device in ASKED.items():
        found = attributes(new, name)
        assert (float(found["W"]), float(found["L"]), int(found["nf"])) == (device.w, device.l, device.nf)
    assert sorted(written for _, written in changed(old, new)) == sorted(
        ["W=1.26", "L=0.18", "nf=3", "W=2.94", "L=0.25", "nf=7"])

    assert size.resized_footer_schematic(new, today()) == old


def test_the_write_back_writes_the_footer_schematic(tmp_path, spec):
    (tmp_path / "xschem").mkdir()
    copies = {}
    for path in (size.SCHEMATIC, size.FOOTER_SCHEMATIC, size.FAULT, size.SPEC):
        copies[path] = tmp_path / ("xschem" if path.suffix == ".sch" else "") / path.name
        shutil.copyfile(path, copies[path])
    old = size.FOOTER_SCHEMATIC.read_text()
    chosen = size.Trial(cell.schematic_sizes(), 13.0, 0.7, {}, {}, True, ASKED)

    size.write_back(chosen, spec._replace(path=copies[size.SPEC]), copies[size.SCHEMATIC], copies[size.FAULT],
                    copies[size.FOOTER_SCHEMATIC])

    new = copies[size.FOOTER_SCHEMATIC].read_text()
    assert [attributes(new, name)["nf"] for name in ASKED] == ["3", "7"]
    assert all(getattr(ASKED[name], key) != getattr(today()[name], key) for name in ASKED for key in ("w", "l", "nf"))
    assert len(changed(old, new)) == 6


# BENCH CHECKS OF THE ROW

def bench_results(spec, weak=300.0, vvss=None):
    vdd = benches.settings(spec.park["corner"])["vdd"]
    return {size.Run("allzero", spec.allzero["corner"], None): {"weak_mv": weak},
            size.Run("disturb", spec.park["corner"], None): {"vvss_last_v": vdd if vvss is None else vvss}}


def verdict(lines, about):
    [line] = [line for line in lines if about in line]
    return line.split(":")[0]


@pytest.mark.parametrize("over", [0.1, -0.1])
def test_the_bench_all_zero_fall_against_its_floor(spec, over):
    lines = size.row_checks(spec, bench_results(spec, weak=spec.allzero["swing_mv"] + over))
    assert verdict(lines, "all-0 read") == ("met" if over > 0 else "miss")
    assert verdict(lines, "VVSS") == "met"


@pytest.mark.parametrize("over", [0.1, -0.1])
def test_the_bench_vvss_against_vdd_less_within(spec, over):
    vdd = benches.settings(spec.park["corner"])["vdd"]
    vvss = vdd - (spec.park["within_mv"] - over) / 1000
    lines = size.row_checks(spec, bench_results(spec, vvss=vvss))
    assert verdict(lines, "VVSS") == ("met" if over > 0 else "miss")
    assert verdict(lines, "all-0 read") == "met"


@pytest.mark.parametrize("missing", ["allzero run", "disturb run", "weak_mv", "vvss_last_v"])
def test_a_missing_bench_figure_fails(spec, missing):
    results = bench_results(spec)
    for run in list(results):
        if missing == f"{run.bench} run":
            del results[run]
        elif missing in results[run]:
            results[run] = {}
    try:
        lines = size.row_checks(spec, results)
    except size.SizeError:
        return
    assert any(line.startswith("miss") for line in lines), lines


# PULL-UP UNDER DISTURB
# 1.26 um, the widest pull-up that doc/footer.md ran, is not on the fit menu, so 1.34 stands for it.

WIDTHS = (0.42, 0.84, 1.34)


def pull_ups(width):
    drawn = cell.schematic_sizes()
    return {name: drawn[name]._replace(w=width) for name in ("PU1", "PU2")}


# The probe ran with the plan's footer, whose single 0.42 um fingers fit the shortest cell.
PROBE = {"FOOT": (0.42, 0.5, 1), "PARK": (0.42, 0.15, 1)}


def test_a_wider_pull_up_dips_less_in_the_equations(spec):
    assert set(WIDTHS) <= set(spec.menu["PU"][0])
    devices = disturb.footer_sizes(PROBE["FOOT"], PROBE["PARK"])
    equations = size.Equations(spec)
    excursions = [equations.row("sf", cell.schematic_sizes() | pull_ups(width), devices).disturb()[0]["excursion_mv"]
                  for width in WIDTHS]
    assert excursions[0] > excursions[1] > excursions[2], excursions


def test_a_wider_pull_up_dips_less_on_the_extracted_row(tmp_path):
    text, count = re.subn(r"^set words = \(.*\)$", "set words = ( 2 )", DECK.read_text(), flags=re.M)
    assert count == 1
    deck = tmp_path / "disturb.sp"
    deck.write_text(text)
    probe = tmp_path / "footer.spice"
    probe.write_text(size.resized_footer(FOOTER.read_text(), disturb.footer_sizes(PROBE["FOOT"], PROBE["PARK"])))

    def excursion(width):
        folder = tmp_path / f"pu_{width:g}"
        folder.mkdir()
        sized = folder / "cell8t.spice"
        sized.write_text(predictions.resized(NETLIST.read_text(), pull_ups(width)))
        extracted = extraction.extract(folder / "extracted", sized, probe)
        return benches.run_deck(deck, "sf", extracted["cell8t"], folder / "disturb", benches.BENCHES["disturb"].printed,
                                others=(extracted["footer"],))["excursion_mv"]

    with ThreadPoolExecutor(max_workers=jobs.count(None, len(WIDTHS))) as pool:
        excursions = list(pool.map(excursion, WIDTHS))
    assert excursions[0] > excursions[1] > excursions[2], excursions
