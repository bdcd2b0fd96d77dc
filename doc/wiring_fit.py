import sys
import tempfile
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from datasheet_blocks import commit  # noqa: E402
from sevit import benches, cell, disturb, extraction, predictions, size
from sevit.jobs import cores
from sevit.layout import cell8t, footer
from sevit.layout import primitives as draw

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("sevit", "spec", "xschem")  # what the output depends on
JOBS = 3  # extractions at once
CELL_TERMS, FOOTER_TERMS = size.CELL_WIRING, size.FOOTER_WIRING
LOOSE = 2.0  # a width coefficient within this many standard errors of 0 is not told apart from 0
Candidate = namedtuple("Candidate", "index choice sizes devices cell footer")

# CANDIDATES
# PU, PD, PG, RA and RD, FOOT and PARK as (W, L) in um, from the menus of spec/cell8t.toml. The
# cell's height follows PU, PD and PG in W and its width follows the lengths of PD, PG, RA and RD.
CANDIDATES = [
    ((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15)),
    ((0.42, 0.25), (0.67, 0.18), (0.84, 0.15), (0.67, 0.18), (1.68, 0.50), (3.36, 0.50)),
    ((0.59, 0.18), (0.53, 0.25), (0.67, 0.25), (0.47, 0.15), (0.84, 0.25), (1.26, 0.18)),
    ((0.75, 0.35), (0.84, 0.15), (0.59, 0.18), (0.53, 0.18), (1.26, 0.35), (2.10, 0.25)),
    ((0.94, 0.15), (1.06, 0.18), (1.18, 0.15), (0.67, 0.15), (0.42, 0.50), (0.84, 0.35)),
    ((1.18, 0.18), (0.67, 0.18), (1.18, 0.15), (0.42, 0.18), (1.68, 0.18), (2.52, 0.15)),
    ((1.34, 0.25), (0.94, 0.25), (0.75, 0.18), (0.59, 0.15), (1.26, 0.15), (0.42, 0.50)),
    ((1.50, 0.18), (0.42, 0.15), (1.34, 0.15), (0.67, 0.18), (0.84, 0.50), (2.94, 0.18)),
    ((1.68, 0.50), (1.18, 0.15), (0.94, 0.25), (0.47, 0.18), (1.68, 0.25), (1.68, 0.35)),
    ((1.88, 0.18), (0.59, 0.18), (0.53, 0.15), (0.42, 0.15), (0.42, 0.18), (3.36, 0.15)),
    ((2.00, 0.25), (1.34, 0.25), (1.34, 0.25), (0.67, 0.18), (1.26, 0.50), (2.10, 0.50)),
    ((2.00, 0.15), (0.75, 0.15), (1.06, 0.18), (0.53, 0.15), (0.84, 0.15), (0.84, 0.15)),
]


# WIRING

def terms(cell_netlist, footer_netlist):
    """Every term of an extracted cell and footer, in fF."""
    wire = disturb.wiring(cell_netlist, footer_netlist)._asdict()
    return {name: wire[name] * 1e15 for name in CELL_TERMS + FOOTER_TERMS}


# DRAWING AND EXTRACTION

def drawn(index, choice, spec):
    """A candidate with its eight cell sizes, the footer's devices and the height and width of each."""
    pull_up, pull_down, pass_gate, read, foot, park = choice
    sizes = size.device_sizes({"PU": pull_up, "PD": pull_down, "PG": pass_gate, "RA": read, "RD": read})
    devices = size.footer_sizes({"FOOT": foot, "PARK": park}, sizes, spec)[0]
    if devices is None:
        raise SystemExit(f"candidate {index}: the footer {foot} {park} cannot be drawn beside its cell")
    row = cell8t.row_geometry({name: (value.w, value.l) for name, value in sizes.items()})
    shape = footer.draw_footer(draw.Canvas("footer"), fingers(devices), row)
    return Candidate(index, choice, sizes, devices, (row["height"], row["width"]), (shape["height"], shape["width"]))


def fingers(devices):
    return {name: (device.w, device.l, device.nf) for name, device in devices.items()}


def extract(folder, sizes, devices):
    folder.mkdir(parents=True, exist_ok=True)
    cell_netlist, footer_netlist = folder / "cell8t.spice", folder / "footer.spice"
    cell_netlist.write_text(predictions.resized(benches.NETLIST.read_text(), sizes))
    footer_netlist.write_text(size.resized_footer(benches.FOOTER.read_text(), devices))
    extracted = extraction.extract(folder / "extracted", cell_netlist, footer_netlist)
    return terms(extracted["cell8t"], extracted["footer"])


# FIT

def fit(values, *columns):
    """Least squares of values on 1 and the columns, with the standard errors and residuals."""
    matrix = np.column_stack([np.ones(len(values)), *columns])
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residuals = values - matrix @ coefficients
    spread = residuals @ residuals / (len(values) - matrix.shape[1])
    errors = np.sqrt(np.diag(spread * np.linalg.inv(matrix.T @ matrix)))
    return coefficients, errors, residuals


def size_text(pair):
    return f"{pair[0]:g}/{pair[1]:g}"


def main():
    started = time.perf_counter()
    spec = size.load()
    today_cell = cell.schematic_sizes()
    today_footer = footer.sizes(benches.FOOTER)

    # CANDIDATES AT TODAY'S SIZES LEFT OUT
    kept = []
    for index, choice in enumerate(CANDIDATES, 1):
        candidate = drawn(index, choice, spec)
        if candidate.sizes == today_cell or fingers(candidate.devices) == today_footer:
            print(f"candidate {index} left out, it holds today's sizes")
            continue
        kept.append(candidate)

    # EXTRACTIONS
    scratch = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="wiring_fit."))
    print(f"extractions under {scratch}")
    with ProcessPoolExecutor(max_workers=min(JOBS, cores())) as pool:
        jobs = [pool.submit(extract, scratch / f"candidate{candidate.index:02d}", candidate.sizes, candidate.devices)
                for candidate in kept]
        found = [job.result() for job in jobs]

    # FITS
    cell_height, cell_width = np.array([candidate.cell for candidate in kept]).T
    footer_height, footer_width = np.array([candidate.footer for candidate in kept]).T
    fits, notes, alone = {}, [], []
    for name in CELL_TERMS + FOOTER_TERMS:
        owner = "cell" if name in CELL_TERMS else "footer"
        height, width = (cell_height, cell_width) if owner == "cell" else (footer_height, footer_width)
        values = np.array([entry[name] for entry in found])
        coefficients, errors, residuals = fit(values, height, width)
        if abs(coefficients[2]) < LOOSE * errors[2]:
            on_height, _, height_residuals = fit(values, height)
            notes.append(f"{name}: c2 = {coefficients[2]:+.4g} +- {errors[2]:.2g} fF/um is ill-posed over the {owner}"
                         f" widths of {width.min():g} to {width.max():g} um. Height alone gives"
                         f" [{on_height[0]:.5g}, {on_height[1]:.5g}], largest residual"
                         f" {np.max(np.abs(height_residuals)):.4f} fF against {np.max(np.abs(residuals)):.4f} fF"
                         " with the width, and the TOML takes it.")
            coefficients, residuals = np.array([*on_height, 0.0]), height_residuals
            alone.append(name)
        fits[name] = (coefficients, values, residuals)

    # EXTRACTIONS TABLE
    print("\nextractions, W/L in um and the footer's fingers")
    print(f"{'':>3} {'PU':>9} {'PD':>9} {'PG':>9} {'RA, RD':>9} {'FOOT':>12} {'PARK':>12}"
          f" {'cell H x W (um)':>16} {'footer H x W (um)':>18}")
    for candidate in kept:
        shown = [f"{size_text(pair):>9}" for pair in candidate.choice[:4]]
        shown += [f"{size_text(candidate.choice[k]) + f' x{candidate.devices[name].nf}':>12}"
                  for k, name in ((4, "FOOT"), (5, "PARK"))]
        print(f"{candidate.index:>3} {' '.join(shown)} {candidate.cell[0]:>7.3f} x {candidate.cell[1]:<6.3f}"
              f" {candidate.footer[0]:>9.3f} x {candidate.footer[1]:<6.3f}")
    for group in (CELL_TERMS, FOOTER_TERMS):
        print("\n    " + " ".join(f"{name + ' (fF)':^27}" for name in group))
        print("    " + " ".join(f"{'extracted':>9}{'fit':>9}{'residual':>9}" for _ in group))
        for number, candidate in enumerate(kept):
            cells = []
            for name in group:
                value, residual = fits[name][1][number], fits[name][2][number]
                cells.append(f"{value:>9.4f}{value - residual:>9.4f}{residual:>+9.4f}")
            print(f"{candidate.index:>3} " + " ".join(cells))

    # LARGEST RESIDUALS
    print("\nlargest residual of each term")
    for name, (_, values, residuals) in fits.items():
        print(f"{name:>16} {np.max(np.abs(residuals)):.4f} fF, {np.max(np.abs(residuals / values)) * 100:.1f} %")
    for note in notes:
        print(note)

    # TOML
    print(f"\n# Fitted by doc/wiring_fit.py at {commit(ROOT, SOURCES)} on {len(kept)} extractions.")
    print("# Each term is c0 + c1 * height + c2 * width in fF, on the height and width of its cell or footer in um.")
    if alone:
        print(f"# {', '.join(alone)} take height alone, because their width coefficient is ill-posed.")
    print("[disturb.wiring]")
    for name, (coefficients, _, _) in fits.items():
        print(f"{name}_ff = [{', '.join(repr(float(f'{value:.5g}')) for value in coefficients)}]")

    # TODAY'S CELL
    row = cell8t.row_geometry(cell8t.sizes(benches.NETLIST))
    shape = footer.draw_footer(draw.Canvas("footer"), today_footer, row)
    paths = extraction.made()
    extracted = terms(paths["cell8t"], paths["footer"])
    print(f"\ntoday's cell, H x W {row['height']:g} x {row['width']:g} um, footer {shape['height']:g} x"
          f" {shape['width']:g} um, from build/extracted")
    print(f"{'term':>16} {'extracted':>10} {'fit':>10} {'fit - extracted':>16}")
    for name, (coefficients, _, _) in fits.items():
        height, width = (row["height"], row["width"]) if name in CELL_TERMS else (shape["height"], shape["width"])
        value = coefficients @ [1.0, height, width]
        print(f"{name:>16} {extracted[name]:>10.4f} {value:>10.4f} {value - extracted[name]:>+10.4f} fF"
              f" {(value / extracted[name] - 1) * 100:>+5.1f} %")
    print(f"\n{time.perf_counter() - started:.0f} s")


if __name__ == "__main__":
    main()
