import difflib
import math
import os
import re
import statistics
import tempfile
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sevit import benches, cell, disturb, extraction, fit, model, netlist, predictions
from sevit.jobs import count as pool_size
from sevit.layout import cell8t, footer
from sevit.layout import primitives as draw

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec/cell8t.toml"
SCHEMATIC = ROOT / "xschem/cell8t.sch"
FOOTER_SCHEMATIC = ROOT / "xschem/footer.sch"
FAULT = ROOT / "tests/faults/pullup_4x.patch"
RUNS = ROOT / "build/size"
GROUPS = ("PU", "PD", "PG", "RA", "RD")
FOOTER_GROUPS = ("FOOT", "PARK")
ROW_CELLS = 16  # cells that share one footer, whose area the objective spreads over them
ROUNDS = 3
OBJECTIVE = ("area_um2", "gate_area_um2")
DIGITS = 6  # areas are compared after rounding to this many decimals of um2, below the drawing grid

# Figure of the limits file: the equations' function and key, the bench or deck that confirms it,
# and the scale from the printed unit to the row's unit
Figure = namedtuple("Figure", "function keys bench scale")
FIGURES = {
    "hold.snm_mv": Figure("hold", ("snm_mv",), "hold", 1.0),
    "write.margin_mv": Figure("write", ("margin_mv",), "write", 1.0),
    "leakage.cell_na": Figure("leakage", ("leak_q0_pa", "leak_q1_pa"), "leakage", 1e-3),
    "disturb.excursion_mv": Figure("disturb", ("excursion_mv",), "disturb", 1.0),
}
DECKS = {"leakage": ("leakage.sp", ("leak_q0_pa", "leak_q1_pa")), "read_current": ("read_current.sp", ("iread_ua",))}

Row = namedtuple("Row", "name figure bound sense corners samples unit model mismatch grown")
Spec = namedtuple("Spec", "path rows read menu trials seed start first_seed sigmas step corners footer_menu"
                          " disturb allzero park limits", defaults=({}, {}, {}, {}, model.LIMITS))
Trial = namedtuple("Trial", "sizes area gate_area figures margins feasible footer", defaults=(None,))


class SizeError(ValueError):
    pass


# SPEC

def _read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizeError(f"{path}: the {what} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: the {what} is not valid TOML ({error})") from None


def _number(value, where, least=None):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SizeError(f"{where} is {value!r}, not a number")
    if least is not None and value < least:
        raise SizeError(f"{where} is {value}, below {least}")
    return float(value)


def _section(table, name, path):
    value = table.get(name)
    if not isinstance(value, dict):
        raise SizeError(f"{path}: no [{name}] table")
    return value


def _known(table, keys, where):
    unknown = sorted(set(table) - keys)
    if unknown:
        raise SizeError(f"{where}: unknown key {', '.join(unknown)}")


def guard(row):
    """The guard band of a row, in its unit: model, mismatch and every growth of the rounds."""
    return row.model + row.mismatch + sum(growth["shortfall"] + growth["step"] for growth in row.grown)


def load(path=SPEC, menu_path=fit.MENU):
    """The sizing spec, with each row's bound and corners taken from the limits file."""
    path = Path(path)
    table = _read_toml(path, "sizing spec")
    _known(table, {"limits", "row", "read", "menu", "search", "confirm", "disturb", "allzero", "park"}, path)
    limits_path = ROOT / str(table.get("limits", ""))
    if not table.get("limits") or not limits_path.is_file():
        raise SizeError(f"{path}: limits names no limits file ({table.get('limits')!r})")
    limits = _read_toml(limits_path, "limits file")
    corners = model.corners(limits_path)
    specified = {row.get("name"): row for row in limits.get("spec", [])}

    rows = []
    entries = table.get("row")
    if not isinstance(entries, list) or not entries:
        raise SizeError(f"{path}: no [[row]] entries")
    for entry in entries:
        name = entry.get("name")
        _known(entry, {"name", "model", "model_reason", "mismatch", "mismatch_reason", "grown"}, f"{path}: row {name}")
        if name not in specified:
            raise SizeError(f"{path}: row {name!r} is not a row of {limits_path.name}")
        limit = specified[name]
        if limit.get("stretch"):
            raise SizeError(f"{path}: row {name} is a stretch row, which sizing does not bind")
        if limit["figure"] not in FIGURES:
            raise SizeError(f"{path}: row {name} has figure {limit['figure']}, which the cell equations do not give")
        if ("min" in limit) == ("max" in limit):
            raise SizeError(f"{path}: row {name} must have one bound, min or max")
        sense = "min" if "min" in limit else "max"
        chosen = limit.get("corners", list(corners))
        unknown = [corner for corner in chosen if corner not in corners]
        if unknown:
            raise SizeError(f"{path}: row {name} names corners {', '.join(unknown)} that the limits file lacks")
        for key in ("model_reason", "mismatch_reason"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise SizeError(f"{path}: row {name} has no {key}")
        grown = entry.get("grown", [])
        if not isinstance(grown, list):
            raise SizeError(f"{path}: row {name}: grown must be a list")
        for growth in grown:
            if not isinstance(growth, dict) or set(growth) != {"round", "shortfall", "step"}:
                raise SizeError(f"{path}: row {name}: each growth has round, shortfall and step, not {growth!r}")
            for key in ("shortfall", "step"):
                _number(growth[key], f"{path}: row {name}: growth {key}", 0.0)
        rows.append(Row(name, limit["figure"], _number(limit[sense], f"{limits_path}: {name} {sense}"), sense,
                        tuple(chosen), int(limit.get("samples", 0)), limit.get("unit", ""),
                        _number(entry.get("model"), f"{path}: row {name}: the model guard", 0.0),
                        _number(entry.get("mismatch"), f"{path}: row {name}: the mismatch guard", 0.0),
                        tuple(grown)))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise SizeError(f"{path}: a row is named twice")

    read = _section(table, "read", path)
    _known(read, {"corner", "rows", "cell_ff", "periphery_ff", "swing_mv", "time_ns"}, f"{path}: [read]")
    if read.get("corner") not in corners:
        raise SizeError(f"{path}: [read] corner {read.get('corner')!r} is not in the limits file")
    for key in ("rows", "cell_ff", "periphery_ff", "swing_mv", "time_ns"):
        _number(read.get(key), f"{path}: [read] {key}", 0.0)
    if read["time_ns"] <= 0:
        raise SizeError(f"{path}: [read] time_ns must be above 0")

    try:
        kit_menu = fit.load_menu(menu_path)
    except fit.FitError as error:
        raise SizeError(str(error)) from None
    menu = {}
    entries = _section(table, "menu", path)
    for group in GROUPS:
        if group not in entries:
            raise SizeError(f"{path}: no [menu.{group}]")
        kind = cell.KINDS[group]
        widths, lengths = kit_menu[kind]
        chosen = {}
        for key, allowed in (("widths", widths), ("lengths", lengths)):
            values = entries[group].get(key)
            if not isinstance(values, list) or not values:
                raise SizeError(f"{path}: [menu.{group}] has no list of {key}")
            for value in values:
                value = _number(value, f"{path}: [menu.{group}] {key}")
                if round(value, 6) not in [round(size, 6) for size in allowed]:
                    raise SizeError(f"{path}: [menu.{group}] {key[:-1]} {value} um is not on the menu of {kind}"
                                    f" in {Path(menu_path).name}")
            chosen[key] = sorted(float(value) for value in values)
        menu[group] = (chosen["widths"], chosen["lengths"])
    if menu["RA"][0] != menu["RD"][0]:
        raise SizeError(f"{path}: RA and RD share one diffusion and must list the same widths")
    footer_menu = {}
    for group in FOOTER_GROUPS:
        if group not in entries:
            raise SizeError(f"{path}: no [menu.{group}]")
        kind = disturb.FOOTER_KINDS[group]
        fingers, lengths = kit_menu[kind]
        chosen = {}
        for key in ("widths", "lengths"):
            values = entries[group].get(key)
            if not isinstance(values, list) or not values:
                raise SizeError(f"{path}: [menu.{group}] has no list of {key}")
            chosen[key] = sorted(_number(value, f"{path}: [menu.{group}] {key}") for value in values)
        for length in chosen["lengths"]:
            if round(length, 6) not in [round(value, 6) for value in lengths]:
                raise SizeError(f"{path}: [menu.{group}] length {length} um is not on the menu of {kind}"
                                f" in {Path(menu_path).name}")
        for width in chosen["widths"]:
            if not finger_counts(width, fingers):
                raise SizeError(f"{path}: [menu.{group}] width {width} um splits into no fingers of a width on"
                                f" the menu of {kind} in {Path(menu_path).name}")
        footer_menu[group] = (chosen["widths"], chosen["lengths"], fingers)

    search = _section(table, "search", path)
    _known(search, {"objective", "tie_break", "trials", "seed", "start"}, f"{path}: [search]")
    if (search.get("objective"), search.get("tie_break")) != OBJECTIVE:
        raise SizeError(f"{path}: the objective is drawn area (area_um2) with the tie broken by gate area"
                        f" (gate_area_um2), not {search.get('objective')!r} and {search.get('tie_break')!r}")
    trials = search.get("trials")
    if not isinstance(trials, int) or isinstance(trials, bool) or trials < 1:
        raise SizeError(f"{path}: [search] trials must be a count of at least 1, not {trials!r}")
    seed = search.get("seed")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise SizeError(f"{path}: [search] seed must be an integer, not {seed!r}")
    start = search.get("start")
    if not isinstance(start, dict) or set(start) != set(GROUPS + FOOTER_GROUPS):
        raise SizeError(f"{path}: [search] start must give W and L of {', '.join(GROUPS + FOOTER_GROUPS)}")
    for group in GROUPS + FOOTER_GROUPS:
        if not isinstance(start[group], list) or len(start[group]) != 2:
            raise SizeError(f"{path}: the start size of {group} must be [W, L]")
        w, l = start[group]
        allowed = (menu | footer_menu)[group]
        if w not in allowed[0] or l not in allowed[1]:
            raise SizeError(f"{path}: the start size {w}/{l} of {group} is not on its menu")
    if start["RA"][0] != start["RD"][0]:
        raise SizeError(f"{path}: the start sizes of RA and RD must have the same width")

    sections = {}
    for name, keys in SECTIONS.items():
        section = _section(table, name, path)
        _known(section, set(keys), f"{path}: [{name}]")
        for key in keys:
            value = section.get(key)
            if key == "corner":
                if value not in corners:
                    raise SizeError(f"{path}: [{name}] corner {value!r} is not in the limits file")
            elif key == "wiring":
                if value is None:
                    raise SizeError(f"{path}: no [{name}.wiring] table")
                _wiring_table(value, f"{path}: [{name}.wiring]")
            elif key == "precharge":
                if not isinstance(value, list) or len(value) != 2:
                    raise SizeError(f"{path}: [{name}] precharge must be [W, L]")
                for number in value:
                    _number(number, f"{path}: [{name}] precharge", 0.0)
            else:
                _number(value, f"{path}: [{name}] {key}", 0.0)
        sections[name] = dict(section)
    if sections["allzero"]["time_ns"] <= 0:
        raise SizeError(f"{path}: [allzero] time_ns must be above 0")
    if sections["park"]["within_mv"] <= sections["park"]["guard_mv"]:
        raise SizeError(f"{path}: [park] within_mv must exceed its guard_mv")
    disturbed = [row for row in rows if row.figure == "disturb.excursion_mv"]
    if not disturbed or sections["park"]["corner"] not in disturbed[0].corners:
        raise SizeError(f"{path}: [park] corner {sections['park']['corner']} must be a corner of the read_disturb"
                        " row, whose run the parking is read from")

    confirm = _section(table, "confirm", path)
    _known(confirm, {"first_seed", "sigmas", "step"}, f"{path}: [confirm]")
    first_seed = confirm.get("first_seed")
    if not isinstance(first_seed, int) or isinstance(first_seed, bool) or first_seed < 1:
        raise SizeError(f"{path}: [confirm] first_seed must be a positive integer, not {first_seed!r}")
    return Spec(path, tuple(rows), dict(read), menu, trials, seed,
                {group: tuple(float(value) for value in start[group]) for group in GROUPS + FOOTER_GROUPS},
                first_seed, _number(confirm.get("sigmas"), f"{path}: [confirm] sigmas", 0.0),
                _number(confirm.get("step"), f"{path}: [confirm] step", 0.0), tuple(corners), footer_menu,
                sections["disturb"], sections["allzero"], sections["park"], limits_path)


SECTIONS = {
    "disturb": ("wiring", "bitline_ff", "precharge"),
    "allzero": ("corner", "shift_mv", "swing_mv", "time_ns", "guard_mv"),
    "park": ("corner", "within_mv", "guard_mv"),
}


# Wiring terms of the disturb row, each fitted as c0 + c1 * height + c2 * width in fF and um on the
# drawn cell's or the footer's boundary
CELL_WIRING = ("qb", "qb_vvss", "qb_rwl", "vvss", "rwl_vvss", "rx", "rx_rwl")
FOOTER_WIRING = ("footer_vvss", "footer_rwl_vvss")


def _wiring_table(table, where):
    if not isinstance(table, dict):
        raise SizeError(f"{where} must be a table of wiring terms")
    keys = {f"{term}_ff" for term in CELL_WIRING + FOOTER_WIRING}
    missing, unknown = sorted(keys - set(table)), sorted(set(table) - keys)
    if missing or unknown:
        raise SizeError(f"{where}: {'no ' + ', '.join(missing) if missing else 'unknown ' + ', '.join(unknown)}")
    for key, value in table.items():
        if not isinstance(value, list) or len(value) != 3:
            raise SizeError(f"{where} {key} must be [c0, c1, c2], fF and fF/um of height and width")
        for number in value:
            _number(number, f"{where} {key}")


def finger_counts(width, fingers):
    """Finger counts that split a footer device's width into fingers of a menu width, fewest first."""
    counts = []
    for count in range(1, 13):
        finger = round(width / count, 6)
        if abs(finger * count - width) < 1e-6 and finger in [round(value, 6) for value in fingers]:
            counts.append(count)
    return counts


def table_sizes(spec):
    """Every size of the fit tables that the equations may read under the spec, {(kind, W, L)}:
    each group's menu, every finger width that a footer width splits into, and the precharge pfet."""
    found = set()
    for group, (widths, lengths) in spec.menu.items():
        found |= {(cell.KINDS[group], width, length) for width in widths for length in lengths}
    for group, (widths, lengths, fingers) in spec.footer_menu.items():
        found |= {(disturb.FOOTER_KINDS[group], round(width / count, 6), length)
                  for width in widths for count in finger_counts(width, fingers) for length in lengths}
    found.add(("pfet_01v8", *(float(value) for value in spec.disturb["precharge"])))
    return found


def boundaries(sizes, devices):
    """(height, width) in um of the cell that the generator draws for the sizes, and of its footer."""
    row = cell8t.row_geometry({name: (size.w, size.l) for name, size in sizes.items()})
    drawn = {name: (device.w, device.l, device.nf) for name, device in devices.items()}
    geometry = footer.draw_footer(draw.Canvas("footer"), drawn, row)
    return (row["height"], row["width"]), (geometry["height"], geometry["width"])


def wiring(spec, sizes, devices):
    """The wiring of the disturb row for a cell and footer as drawn, in F, from the fit in the spec.

    A term that the fit would put below 0 is 0.
    """
    fitted = spec.disturb["wiring"]
    drawn_cell, drawn_footer = boundaries(sizes, devices)
    values = {}
    for terms, (height, width) in ((CELL_WIRING, drawn_cell), (FOOTER_WIRING, drawn_footer)):
        for term in terms:
            constant, by_height, by_width = fitted[f"{term}_ff"]
            values[term] = max(0.0, constant + by_height * height + by_width * width) * 1e-15
    return disturb.Wiring(**values)


def allzero_load(spec):
    """Bit-line load of the all-0 read besides the read port and the precharge pfet, in F: the other
    rows' read ports and the periphery of [read]."""
    read = spec.read
    return ((read["rows"] - 1) * read["cell_ff"] + read["periphery_ff"]) * 1e-15


def read_floor(read):
    """Least read current of the stack in uA: the bit line discharged by the swing in the time."""
    farads = (read["rows"] * read["cell_ff"] + read["periphery_ff"]) * 1e-15
    return farads * read["swing_mv"] * 1e-3 / (read["time_ns"] * 1e-9) * 1e6


# CANDIDATES

def device_sizes(choice):
    """Sizes of the eight devices from {group: (W, L)}, the latch halves moved together."""
    return cell.sizes(pu=choice["PU"], pd=choice["PD"], pg=choice["PG"], ra=choice["RA"], rd=choice["RD"])


def gate_area(sizes):
    return sum(size.w * size.l for size in sizes.values())


def drawn_area(sizes):
    """Boundary area of the cell that the generator draws, or None where it cannot draw it."""
    try:
        width, height = cell8t.footprint({name: (size.w, size.l) for name, size in sizes.items()})
    except cell8t.DrawError:
        return None
    return width * height


def footer_sizes(choice, sizes, spec):
    """The footer's devices for a choice of {FOOT: (W, L), PARK: (W, L)} beside a cell, with the
    fewest fingers that its generator draws at the cell's row, and the footer's boundary area.

    Returns (None, None) where no finger count of a device can be drawn.
    """
    try:
        row = cell8t.row_geometry({name: (size.w, size.l) for name, size in sizes.items()})
    except cell8t.DrawError:
        return None, None
    counts = {group: finger_counts(choice[group][0], spec.footer_menu[group][2]) for group in FOOTER_GROUPS}
    for foot in counts["FOOT"]:
        for park in counts["PARK"]:
            drawn = {"FOOT": (*choice["FOOT"], foot), "PARK": (*choice["PARK"], park)}
            try:
                geometry = footer.draw_footer(draw.Canvas("footer"), drawn, row)
            except cell8t.DrawError:
                continue
            return disturb.footer_sizes(drawn["FOOT"], drawn["PARK"]), geometry["width"] * geometry["height"]
    return None, None


def rank(trial):
    return round(trial.area, DIGITS), round(trial.gate_area, DIGITS)


def choose(trials):
    """The feasible trial of least drawn area, then least gate area. The first such trial wins a full tie."""
    feasible = [trial for trial in trials if trial.feasible]
    if not feasible:
        return None
    return min(feasible, key=rank)


# PREDICTIONS

def predicted(row, figures):
    """A row's figure from the equations' figures at one corner, in the row's unit."""
    figure = FIGURES[row.figure]
    values = [figures[figure.function][key] for key in figure.keys]
    worst = min(values) if row.sense == "min" else max(values)
    return worst * figure.scale


def margin(row, value):
    """How far a figure clears the row's bound with its guard band, in the row's unit; NaN never clears."""
    if row.sense == "min":
        found = value - (row.bound + guard(row))
    else:
        found = (row.bound - guard(row)) - value
    return found if math.isfinite(found) else -math.inf


class Equations:
    """The cell equations at every corner that a row or the read floor needs, function by function."""

    FUNCTIONS = {"hold": cell.Cell.hold, "write": cell.Cell.write, "leakage": cell.Cell.leakage,
                 "read_current": cell.Cell.read_current}

    def __init__(self, spec, folder=None):
        self.spec = spec
        self.folder = folder
        self.floor = read_floor(spec.read)
        self._wiring = {}

    def checks(self):
        """(row or check name, corner) in the order that they are tried.

        The write rows come first, because they bind and each costs the most, and a mismatch row
        before a nominal one, because its guard band is the wider. The read floor and the all-0
        read follow, and the disturb row last, its parking corner first, because each of its
        corners runs the row through 32 reads. The parking check reads that corner's run.
        """
        order = sorted(self.spec.rows, key=lambda row: (row.figure == "disturb.excursion_mv",
                                                        row.figure != "write.margin_mv", not row.samples))
        found = []
        for row in order:
            if row.figure == "disturb.excursion_mv":
                park = self.spec.park["corner"]
                corners = sorted(row.corners, key=lambda corner: corner != park)
                found.append(("read_current", self.spec.read["corner"]))
                found.append(("allzero", self.spec.allzero["corner"]))
                for corner in corners:
                    found.append((row, corner))
                    if corner == park:
                        found.append(("park", park))
            else:
                found += [(row, corner) for corner in row.corners]
        if ("read_current", self.spec.read["corner"]) not in found:
            found.append(("read_current", self.spec.read["corner"]))
        return found

    def row(self, corner, sizes, footer, bitline=None):
        spec = self.spec
        bitline = spec.disturb["bitline_ff"] * 1e-15 if bitline is None else bitline
        key = (tuple(sorted(sizes.items())), tuple(sorted(footer.items())))
        if key not in self._wiring:
            self._wiring[key] = wiring(spec, sizes, footer)
        return disturb.Row(corner, sizes, footer, self._wiring[key], bitline, tuple(spec.disturb["precharge"]),
                           folder=self.folder)

    def evaluate(self, sizes, stop_early=True, footer=None):
        """Figures and margins of every check, {(row name, corner): (value, margin)}, and whether all clear."""
        spec = self.spec
        if footer is None:
            footer = footer_sizes({group: spec.start[group] for group in FOOTER_GROUPS}, sizes, spec)[0]
            if footer is None:
                raise SizeError("the start sizes of the footer cannot be drawn beside this cell")
        cells = {}
        results = {}
        for row, corner in self.checks():
            if corner not in cells:
                cells[corner] = (cell.Cell(corner, sizes, self.folder), {})
            where, done = cells[corner]
            if row == "read_current":
                if "read_current" not in done:
                    done["read_current"] = self.FUNCTIONS["read_current"](where)
                value = done["read_current"]["iread_ua"]
                results[("read_current", corner)] = (value, value - self.floor)
            elif row == "allzero":
                allzero = spec.allzero
                value = self.row(corner, sizes, footer, allzero_load(spec)).all_zero(
                    allzero["shift_mv"] / 1000, allzero["swing_mv"] / 1000, allzero["time_ns"] * 1e-9)["weak_mv"]
                results[("allzero", corner)] = (value, value - (allzero["swing_mv"] + allzero["guard_mv"]))
            elif row == "park":
                value = 1000 * (where.vdd - done["disturb"]["vvss_last_v"])
                results[("park", corner)] = (value, spec.park["within_mv"] - spec.park["guard_mv"] - value)
            else:
                function = FIGURES[row.figure].function
                if function not in done:
                    if function == "disturb":
                        done[function] = self.row(corner, sizes, footer).disturb()[0]
                    else:
                        done[function] = self.FUNCTIONS[function](where)
                value = predicted(row, done)
                results[(row.name, corner)] = (value, margin(row, value))
            if stop_early and not results[list(results)[-1]][1] >= 0:
                return results, False
        return results, all(found >= 0 for _, found in results.values())


# SEARCH

UNDRAWN = 1e3  # objective of a size that the generator cannot draw, in um2


def violation(trial, spec):
    """How far a trial misses, for the sampler: 1 where it cannot be drawn, else its worst shortfall
    over the bound, capped at 1. A trial that was not predicted counts as feasible."""
    if not math.isfinite(trial.area):
        return 1.0
    if trial.feasible is not False:
        return 0.0
    bounds = {row.name: row.bound for row in spec.rows} | {"read_current": read_floor(spec.read),
                                                           "allzero": spec.allzero["swing_mv"],
                                                           "park": spec.park["within_mv"]}
    return max(min(1.0, -found / bounds[name]) for (name, _), found in trial.margins.items() if not found >= 0)


def trial_of(sizes, equations, best=None, stop_early=True, choice=None):
    """One candidate judged: drawn, ranked against the best so far, and predicted if it could win.

    The area and gate area are those of a cell with a sixteenth of its row's footer. choice gives
    the footer's (W, L) of each device, the spec's start where it is None.
    """
    spec = equations.spec
    choice = choice or {group: spec.start[group] for group in FOOTER_GROUPS}
    area = drawn_area(sizes)
    devices, footer_area = footer_sizes(choice, sizes, spec)
    gates = gate_area(sizes)
    if devices is not None:
        gates += sum(device.w * device.l for device in devices.values()) / ROW_CELLS
    if area is None or devices is None:
        return Trial(sizes, math.inf, gates, {}, {}, False, devices)
    area += footer_area / ROW_CELLS
    if best is not None and (round(area, DIGITS), round(gates, DIGITS)) >= rank(best):
        return Trial(sizes, area, gates, {}, {}, None, devices)
    results, feasible = equations.evaluate(sizes, stop_early, devices)
    return Trial(sizes, area, gates, {key: value for key, (value, _) in results.items()},
                 {key: found for key, (_, found) in results.items()}, feasible, devices)


def search(spec, folder=None, trials=None):
    """The chosen trial and every trial judged: Optuna's seeded TPE over the spec's menu, then a
    local pass from its best.

    A trial that cannot be drawn or misses a row is infeasible. A trial that cannot beat the best
    feasible trial so far is not predicted and counts as pruned. The first trial is the spec's start.
    """
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    equations = Equations(spec, folder)
    judged = []
    cache = {}
    best = None

    def judge_choice(choice):
        nonlocal best
        key = tuple(choice[group] for group in GROUPS + FOOTER_GROUPS)
        if key not in cache:
            cache[key] = trial_of(device_sizes(choice), equations, best, choice=choice)
        found = cache[key]
        judged.append(found)
        if found.feasible and (best is None or rank(found) < rank(best)):
            best = found
            return True
        return False

    def objective(trial):
        choice = {}
        for group in ("PU", "PD", "PG"):
            widths, lengths = spec.menu[group]
            choice[group] = (trial.suggest_categorical(f"{group}_w", widths),
                             trial.suggest_categorical(f"{group}_l", lengths))
        read_w = trial.suggest_categorical("read_w", spec.menu["RA"][0])
        choice["RA"] = (read_w, trial.suggest_categorical("RA_l", spec.menu["RA"][1]))
        choice["RD"] = (read_w, trial.suggest_categorical("RD_l", spec.menu["RD"][1]))
        for group in FOOTER_GROUPS:
            widths, lengths, _ = spec.footer_menu[group]
            choice[group] = (trial.suggest_categorical(f"{group}_w", widths),
                             trial.suggest_categorical(f"{group}_l", lengths))
        judge_choice(choice)
        found = judged[-1]

        # A trial that cannot beat the best is not predicted. The sampler sees it as feasible,
        # which costs nothing, because its objective already ranks it below the best.
        trial.set_constraint("rows", violation(found, spec))
        if not math.isfinite(found.area):
            return UNDRAWN
        return found.area + found.gate_area * 1e-3

    sampler = optuna.samplers.TPESampler(seed=spec.seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    start = spec.start
    study.enqueue_trial({f"{group}_{axis}": start[group][index] for group in ("PU", "PD", "PG") + FOOTER_GROUPS
                         for index, axis in enumerate("wl")} | {"read_w": start["RA"][0], "RA_l": start["RA"][1],
                                                                 "RD_l": start["RD"][1]})
    study.optimize(objective, n_trials=trials or spec.trials)

    # LOCAL PASS
    # The sampler leaves cheaper neighbours of its best untried in a menu of this size, so every
    # size of the best is moved one menu step each way, the first move that ranks better is taken,
    # and the pass repeats until no move does, at most POLISH_PASSES times.
    for _ in range(POLISH_PASSES):
        if best is None or not any(judge_choice(choice) for choice in neighbours(spec, choice_of(best))):
            break
    return choose(judged), judged


POLISH_PASSES = 40


def choice_of(trial):
    """The search's choice of a trial, {group: (W, L)}."""
    sizes = trial.sizes
    choice = {group: (sizes[name].w, sizes[name].l) for group, name in
              (("PU", "PU1"), ("PD", "PD1"), ("PG", "PG1"), ("RA", "RA"), ("RD", "RD"))}
    return choice | {name: (device.w, device.l) for name, device in trial.footer.items()}


def menu_of(spec, group):
    """The widths and lengths that a group of the cell or the footer may take."""
    return (spec.menu | spec.footer_menu)[group][:2]


def neighbours(spec, choice):
    """Every choice one menu step away in one W or L, smaller sizes first. RA and RD move their
    shared width together."""
    found = []
    for step in (-1, 1):
        for group in GROUPS + FOOTER_GROUPS:
            for axis in (0, 1):
                if group == "RD" and axis == 0:
                    continue
                values = menu_of(spec, group)[axis]
                index = values.index(choice[group][axis]) + step
                if not 0 <= index < len(values):
                    continue
                moved = dict(choice)
                moved[group] = tuple(values[index] if position == axis else choice[group][position]
                                     for position in (0, 1))
                if group == "RA" and axis == 0:
                    moved["RD"] = (values[index], choice["RD"][1])
                found.append(moved)
    return found


def full(trial, spec, folder=None):
    """A trial with every check predicted, for the printed report."""
    results, feasible = Equations(spec, folder).evaluate(trial.sizes, stop_early=False, footer=trial.footer)
    return trial._replace(figures={key: value for key, (value, _) in results.items()},
                          margins={key: found for key, (_, found) in results.items()}, feasible=feasible)


# SCHEMATIC

def _attribute_lines(lines, name, keys=("W", "L")):
    """Indices of the W= and L= lines (or other keys) of one device's attribute block in an xschem schematic."""
    starts = [index for index, line in enumerate(lines) if re.search(rf"\{{name={re.escape(name)}$", line)]
    if len(starts) != 1:
        raise SizeError(f"the schematic has {len(starts)} attribute blocks named {name}")
    found = {}
    for index in range(starts[0] + 1, len(lines)):
        key = lines[index].split("=", 1)[0]
        if key in keys:
            if key in found:
                raise SizeError(f"{name} has two {key} attributes")
            found[key] = index
        if lines[index].rstrip().endswith("}"):
            break
    if set(found) != set(keys):
        raise SizeError(f"{name} has no {' and no '.join(sorted(set(keys) - set(found)))} attribute")
    return found


def resized_schematic(text, sizes):
    """The schematic with the W and L attribute lines of the eight devices replaced, and nothing else."""
    lines = text.split("\n")
    for name, size in sizes.items():
        found = _attribute_lines(lines, name)
        lines[found["W"]] = f"W={size.w:g}"
        lines[found["L"]] = f"L={size.l:g}"
    return "\n".join(lines)


def schematic_width(text, name):
    lines = text.split("\n")
    return float(lines[_attribute_lines(lines, name)["W"]].split("=", 1)[1])


def fault_patch(schematic, old_patch, relative="xschem/cell8t.sch"):
    """pullup_4x written again for a schematic: both pull-ups four times wider.

    The first line of the old patch is kept, and the lines after it state the new widths.
    """
    first = old_patch.split("\n", 1)[0]
    if "deliberate test bug" not in first.lower():
        raise SizeError(f"the first line of the fault patch does not say that it is a deliberate test bug: {first!r}")
    width = schematic_width(schematic, "PU1")
    if schematic_width(schematic, "PU2") != width:
        raise SizeError("PU1 and PU2 differ in the schematic")
    wide = round(4 * width, 6)
    lines = schematic.split("\n")
    for name in ("PU1", "PU2"):
        lines[_attribute_lines(lines, name)["W"]] = f"W={wide:g}"
    faulty = "\n".join(lines)
    diff = difflib.unified_diff(schematic.splitlines(keepends=True), faulty.splitlines(keepends=True),
                                fromfile=f"a/{relative}", tofile=f"b/{relative}")
    head = [first,
            f"It widens both pull-ups of cell8t from W={width:g} to W={wide:g} (four times), which",
            "weakens the write. Entries pullup_4x and pullup_4x_mc in signoff/sram8t.toml use it.", ""]
    return "\n".join(head) + "\n" + "".join(diff)


# CONFIRMATION

Run = namedtuple("Run", "bench corner seed")


def seeds(spec, row):
    """Our own seeds of a mismatch row, or a single nominal run."""
    return range(spec.first_seed, spec.first_seed + row.samples) if row.samples else (None,)


def runs_for(spec):
    found = []
    for row in spec.rows:
        bench = FIGURES[row.figure].bench
        found += [Run(bench, corner, seed) for corner in row.corners for seed in seeds(spec, row)]
    found.append(Run("read_current", spec.read["corner"], None))
    if any(row.figure == "disturb.excursion_mv" for row in spec.rows):
        found.append(Run("allzero", spec.allzero["corner"], None))
    return list(dict.fromkeys(found))


def simulate(spec, netlist, folder, jobs=None, extracted=None):
    """Bench figures of every confirmation run, {Run: figures}, one run folder a run.

    The disturb and all-0 benches run on the extracted cell and footer, {"cell8t": path,
    "footer": path}, because the row is judged there and its wiring moves the figures.
    """
    runs = runs_for(spec)

    def one(run):
        where = Path(folder) / run.bench / (run.corner if run.seed is None else f"{run.corner}_seed{run.seed}")
        if run.bench == "disturb":
            bench = benches.BENCHES["disturb"]
            return benches.run_deck(ROOT / bench.deck, run.corner, extracted["cell8t"], where, bench.printed,
                                    others=(extracted["footer"],))
        if run.bench == "allzero":
            allzero = spec.allzero
            return benches.run_allzero(run.corner, extracted["cell8t"], extracted["footer"], where,
                                       allzero["shift_mv"] / 1000, cbl=allzero_load(spec),
                                       swing=allzero["swing_mv"] / 1000, tsense=allzero["time_ns"] * 1e-9)
        if run.bench in DECKS:
            deck, printed = DECKS[run.bench]
            return benches.run_deck(predictions.DECKS / deck, run.corner, netlist, where, printed, seed=run.seed)
        return benches.run(run.bench, run.corner, netlist, where, seed=run.seed)

    with ThreadPoolExecutor(max_workers=pool_size(jobs, len(runs))) as pool:
        done = {run: pool.submit(one, run) for run in runs}
        return {run: future.result() for run, future in done.items()}


Confirmed = namedtuple("Confirmed", "row corner figure least mean sigma shortfall")


def judge(spec, results):
    """Each row at each corner on the benches, with the shortfall against its bound (0 where met).

    A mismatch row takes the worse of its least sample and its mean less the spec's sigmas.
    """
    found = []
    for row in spec.rows:
        figure = FIGURES[row.figure]
        for corner in row.corners:
            values = []
            for seed in seeds(spec, row):
                run = Run(figure.bench, corner, seed)
                if run not in results:
                    raise SizeError(f"no {figure.bench} run at {corner}{'' if seed is None else f' with seed {seed}'}")
                printed = results[run]
                missing = [key for key in figure.keys if key not in printed]
                if missing:
                    raise SizeError(f"the {figure.bench} bench at {corner} printed no {', '.join(missing)}")
                numbers = [printed[key] for key in figure.keys]
                values.append((min(numbers) if row.sense == "min" else max(numbers)) * figure.scale)
            if any(not math.isfinite(value) for value in values):
                raise SizeError(f"row {row.name} at {corner}: a bench gave no finite figure ({values})")
            if row.samples:
                mean, sigma = statistics.fmean(values), statistics.stdev(values)
                if row.sense == "min":
                    value = min(min(values), mean - spec.sigmas * sigma)
                else:
                    value = max(max(values), mean + spec.sigmas * sigma)
                least = min(values) if row.sense == "min" else max(values)
            else:
                value = least = values[0]
                mean, sigma = value, 0.0
            shortfall = row.bound - value if row.sense == "min" else value - row.bound
            found.append(Confirmed(row, corner, value, least, mean, sigma, max(0.0, shortfall)))
    return found


def grown(spec, confirmed, number):
    """The spec with the guard band of every row that missed grown by its worst shortfall and the step."""
    worst = {}
    for entry in confirmed:
        if entry.shortfall > 0:
            worst[entry.row.name] = max(worst.get(entry.row.name, 0.0), entry.shortfall)
    rows = tuple(row._replace(grown=row.grown + ({"round": number, "shortfall": round(worst[row.name], 1),
                                                  "step": spec.step},)) if row.name in worst else row
                 for row in spec.rows)
    return spec._replace(rows=rows)


def spec_text(path, spec):
    """The spec file with the grown entries of every row written in, and nothing else changed.

    The text is read back through load() from a scratch file beside the spec before it is returned.
    """
    lines = Path(path).read_text().split("\n")
    current = None
    written = set()
    by_name = {row.name: row for row in spec.rows}
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("["):
            current = None
        match = re.match(r'name\s*=\s*"([^"]+)"', stripped)
        if match and match[1] in by_name:
            current = match[1]
        if current and re.match(r"grown\s*=", stripped):
            entries = ", ".join(f"{{round = {growth['round']}, shortfall = {float(growth['shortfall']):.1f},"
                                f" step = {float(growth['step']):.1f}}}" for growth in by_name[current].grown)
            lines[index] = f"grown = [{entries}]"
            written.add(current)
    missing = sorted(set(by_name) - written)
    if missing:
        raise SizeError(f"{path}: no grown line for {', '.join(missing)}")
    text = "\n".join(lines)
    with tempfile.NamedTemporaryFile("w", suffix=".toml", dir=Path(path).parent, delete=False) as scratch:
        scratch.write(text)
    try:
        again = load(scratch.name)
    finally:
        os.unlink(scratch.name)
    if [row.grown for row in again.rows] != [row.grown for row in spec.rows]:
        raise SizeError(f"{path}: the grown entries did not read back as written")
    return text


def write_spec(path, spec):
    Path(path).write_text(spec_text(path, spec))


# REPORT

def report(trial, spec, title="chosen"):
    lines = [f"{title}: area {trial.area:.4f} um2, gate area {trial.gate_area:.4f} um2"]
    lines.append(f"{'device':<8}{'model':<16}{'W (um)':>8}{'L (um)':>8}")
    for name, size in trial.sizes.items():
        lines.append(f"{name:<8}{size.kind:<16}{size.w:>8.2f}{size.l:>8.2f}")
    for name, device in (trial.footer or {}).items():
        lines.append(f"{name:<8}{device.kind:<16}{device.w:>8.2f}{device.l:>8.2f} in {device.nf} fingers")
    lines.append(f"{'row':<18}{'corner':<9}{'predicted':>11}{'bound':>9}{'guard':>8}{'margin':>9}")
    for row in spec.rows:
        for corner in row.corners:
            value = trial.figures[(row.name, corner)]
            lines.append(f"{row.name:<18}{corner:<9}{value:>11.4g}{row.sense:>5} {row.bound:<3g}"
                         f"{guard(row):>8.4g}{trial.margins[(row.name, corner)]:>9.4g} {row.unit}")
    corner = spec.read["corner"]
    lines.append(f"{'read_current':<18}{corner:<9}{trial.figures[('read_current', corner)]:>11.4g}"
                 f"{'min':>5} {read_floor(spec.read):<3.3g}{0:>8}{trial.margins[('read_current', corner)]:>9.4g} uA")
    for name, section, sense, bound, unit in (("allzero", spec.allzero, "min", "swing_mv", "mV"),
                                              ("park", spec.park, "max", "within_mv", "mV below VDD")):
        key = (name, section["corner"])
        if key in trial.figures:
            lines.append(f"{name:<18}{section['corner']:<9}{trial.figures[key]:>11.4g}{sense:>5} {section[bound]:<3g}"
                         f"{section['guard_mv']:>8.4g}{trial.margins[key]:>9.4g} {unit}")
    return "\n".join(lines)


def confirmation_report(confirmed):
    lines = [f"{'row':<18}{'corner':<9}{'figure':>11}{'least':>11}{'mean':>11}{'sigma':>11}{'shortfall':>11}"]
    for entry in confirmed:
        lines.append(f"{entry.row.name:<18}{entry.corner:<9}{entry.figure:>11.4g}{entry.least:>11.4g}"
                     f"{entry.mean:>11.4g}{entry.sigma:>11.3g}{entry.shortfall:>11.3g} {entry.row.unit}")
    return "\n".join(lines)


# THE CALL

def size_cell(spec_path=SPEC, predict_only=False, jobs=None, out=RUNS, schematic=SCHEMATIC, fault=FAULT,
              netlist=benches.NETLIST, echo=print, footer_schematic=FOOTER_SCHEMATIC, footer_netlist=benches.FOOTER):
    """Search, confirm on the benches and write back, in at most three rounds.

    Returns the chosen trial. Nothing is written unless a round confirms every row, and nothing
    at all with predict_only.
    """
    spec = load(spec_path)
    start = full(trial_of(device_sizes(spec.start), Equations(spec)), spec)
    for number in range(1, ROUNDS + 1):
        started = time.perf_counter()
        chosen, judged = search(spec)
        seconds = time.perf_counter() - started
        predicted_count = sum(1 for trial in judged if trial.figures)
        echo(f"round {number}: {len(judged)} trials, {predicted_count} predicted, {seconds:.0f} s")
        if chosen is None:
            raise SizeError(f"round {number}: no trial meets every row with its guard band")
        echo(report(start, spec, "start"))
        echo(report(chosen, spec))
        if predict_only:
            echo("every figure of the equations at the chosen sizes")
            echo(cell.report(cell.predict(list(spec.corners), {name: tuple(size) for name, size in chosen.sizes.items()})))
            return chosen

        folder = Path(out) / f"round{number}"
        folder.mkdir(parents=True, exist_ok=True)
        sized = folder / "cell8t.spice"
        sized.write_text(predictions.resized(Path(netlist).read_text(), chosen.sizes))
        sized_footer = folder / "footer.spice"
        sized_footer.write_text(resized_footer(Path(footer_netlist).read_text(), chosen.footer))
        started = time.perf_counter()
        try:
            extracted = extraction.extract(folder / "extracted", sized, sized_footer)
        except extraction.ExtractionError as error:
            raise SizeError(f"round {number}: {error}") from None
        results = simulate(spec, sized, folder, jobs, extracted)
        echo(f"round {number}: {len(results)} ngspice runs, {time.perf_counter() - started:.0f} s")
        confirmed = judge(spec, results)
        echo(confirmation_report(confirmed))
        read = results[Run("read_current", spec.read["corner"], None)]["iread_ua"]
        echo(f"read current at {spec.read['corner']}: {read:.4g} uA, floor {read_floor(spec.read):.4g} uA")
        if read < read_floor(spec.read):
            raise SizeError(f"round {number}: the read stack gives {read:.3g} uA at {spec.read['corner']},"
                            f" under the floor of {read_floor(spec.read):.3g} uA, which has no guard band to grow")
        for problem in row_checks(spec, results):
            echo(problem)
            if problem.startswith("miss"):
                raise SizeError(f"round {number}: {problem}, which has no guard band to grow")
        if not any(entry.shortfall > 0 for entry in confirmed):
            write_back(chosen, spec, schematic, fault, footer_schematic)
            echo(f"round {number}: every row confirmed; wrote {Path(schematic).name}, {Path(footer_schematic).name},"
                 f" {Path(fault).name} and {Path(spec.path).name}")
            return chosen
        if number == ROUNDS:
            missed = ", ".join(f"{entry.row.name} at {entry.corner} by {entry.shortfall:.1f}"
                               for entry in confirmed if entry.shortfall > 0)
            raise SizeError(f"round {number}: {missed} after the last round;"
                            " the schematic, the spec and the fault patch are left as they were")
        spec = grown(spec, confirmed, number)


def row_checks(spec, results):
    """The all-0 read and the parking of VVSS on the extracted row, each a line that starts with
    'met' or 'miss'. A missing run or figure fails."""
    lines = []
    allzero = spec.allzero
    run = Run("allzero", allzero["corner"], None)
    swing = _figure(results, run, "weak_mv")
    verdict = "met" if swing >= allzero["swing_mv"] else "miss"
    lines.append(f"{verdict}: all-0 read at {run.corner}, the weak column falls {swing:.1f} mV in"
                 f" {allzero['time_ns']:g} ns against the floor of {allzero['swing_mv']:g} mV")
    run = Run("disturb", spec.park["corner"], None)
    vdd = float(model.corners(spec.limits)[run.corner]["vdd"])
    short = 1000 * (vdd - _figure(results, run, "vvss_last_v"))
    verdict = "met" if short <= spec.park["within_mv"] else "miss"
    lines.append(f"{verdict}: VVSS before the 32nd read at {run.corner} is {short:.1f} mV under VDD,"
                 f" against at most {spec.park['within_mv']:g} mV")
    return lines


def _figure(results, run, key):
    if run not in results:
        raise SizeError(f"no {run.bench} run at {run.corner}")
    value = results[run].get(key)
    if value is None or not math.isfinite(value):
        raise SizeError(f"the {run.bench} bench at {run.corner} printed no {key}")
    return value


def resized_footer(text, devices):
    """The footer's netlist as xschem wrote it, with W, L and nf of both devices replaced."""
    lines = text.splitlines()
    for name, device in devices.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"X{name}"]]
        if len(found) != 1:
            raise SizeError(f"the footer netlist has {len(found)} lines for X{name}")
        line = lines[found[0]]
        for key, value in (("W", device.w), ("L", device.l), ("nf", device.nf)):
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value:g}", line)
            if count != 1:
                raise SizeError(f"X{name} of the footer netlist has {count} {key}= values")
        lines[found[0]] = line
    written = "\n".join(lines) + "\n"
    got = netlist.parse(written, "footer").devices
    for name, device in devices.items():
        if (got[name].w, got[name].l, got[name].nf) != (device.w, device.l, device.nf):
            raise SizeError(f"X{name} was written as {got[name].w}/{got[name].l} nf {got[name].nf}")
    return written


def resized_footer_schematic(text, devices):
    """The footer's schematic with the W, L and nf attribute lines of both devices replaced."""
    lines = text.split("\n")
    for name, device in devices.items():
        found = _attribute_lines(lines, name, ("W", "L", "nf"))
        lines[found["W"]] = f"W={device.w:g}"
        lines[found["L"]] = f"L={device.l:g}"
        lines[found["nf"]] = f"nf={device.nf}"
    return "\n".join(lines)


def write_back(chosen, spec, schematic=SCHEMATIC, fault=FAULT, footer_schematic=FOOTER_SCHEMATIC):
    text = Path(schematic).read_text()
    new = resized_schematic(text, chosen.sizes)
    footer_new = None
    if chosen.footer is not None:
        footer_new = resized_footer_schematic(Path(footer_schematic).read_text(), chosen.footer)
    relative = Path(schematic).resolve().relative_to(ROOT) if Path(schematic).resolve().is_relative_to(ROOT) \
        else Path("xschem") / Path(schematic).name
    patch = fault_patch(new, Path(fault).read_text(), str(relative))
    written = spec_text(spec.path, spec)
    Path(schematic).write_text(new)
    if footer_new is not None:
        Path(footer_schematic).write_text(footer_new)
    Path(fault).write_text(patch)
    Path(spec.path).write_text(written)
