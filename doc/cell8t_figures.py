"""Write the bench tables of doc/cell8t.md and the plots beside it (cell8t_hold.png,
cell8t_read.png and cell8t_ncurve.png) from runs on the schematic netlist.

Run `make netlist` first, then `python doc/cell8t_figures.py` from the project folder with the
venv's Python. The tables replace the block between the two markers in doc/cell8t.md.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet_blocks import commit, table, write_block  # noqa: E402
from sevit import benches, model, ncurve, snm  # noqa: E402
from sevit.jobs import count as jobs_at_once  # noqa: E402

DATASHEET = ROOT / "doc/cell8t.md"
RUNS = ROOT / "build/bench"
CASES = ROOT / "tests/cases"
NETLIST = benches.NETLIST
READ_CORNERS = ("tt", "ss")
LEAKAGE_CORNERS = ("tt", "ff", "fs")
PLOT_CORNER = "tt"
SOURCES = ("benches", "sevit", "tests/cases", "xschem", "signoff")  # what the figures depend on
METADATA = {"Software": None, "Comment": "written by doc/cell8t_figures.py from build/bench"}


def run_case(deck, corner, expect):
    return benches.run_deck(CASES / deck, corner, NETLIST, RUNS / deck.removesuffix(".sp") / corner, expect)


def run_all(corners):
    jobs = [(name, corner) for name in ("hold", "read", "ncurve") for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs_at_once(None, len(jobs))) as pool:
        benched = {job: pool.submit(benches.run, *job, NETLIST, RUNS / job[0] / job[1]) for job in jobs}
        read = {corner: pool.submit(run_case, "read_current.sp", corner, ["iread_ua", "rx_mv"])
                for corner in READ_CORNERS}
        leakage = {corner: pool.submit(run_case, "leakage.sp", corner, ["leak_q0_pa", "leak_q1_pa"])
                   for corner in LEAKAGE_CORNERS}
        return ({job: done.result() for job, done in benched.items()},
                {corner: done.result() for corner, done in read.items()},
                {corner: done.result() for corner, done in leakage.items()})


# TABLES


def tables(corners, benched, read, leakage):
    known = model.corners()

    def where(corner):
        settings = known[corner]
        return [corner, f"{settings['vdd']:.2f}", f"{settings['temp']}"]

    snm_rows = []
    for corner in corners:
        hold, reading = benched[("hold", corner)], benched[("read", corner)]
        snm_rows.append(where(corner) + [f"{hold['snm_mv']:.2f}", f"{reading['snm_mv']:.2f}",
                                         f"{reading['snm_mv'] - hold['snm_mv']:+.2f}", f"{reading['crossings']}"])
    curve_rows = []
    for corner in corners:
        figures = benched[("ncurve", corner)]
        curve_rows.append(where(corner) + [f"{figures['crossings']}"] + [
            f"{figures[name]:.1f}" for name in ("a_mv", "b_mv", "c_mv", "svnm_mv")] + [
            f"{figures['sinm_ua']:.2f}", f"{figures['wtv_mv']:.1f}", f"{figures['wti_ua']:.3f}"])
    read_rows = [where(corner) + [f"{read[corner]['iread_ua']:.2f}", f"{read[corner]['rx_mv']:.1f}"]
                 for corner in READ_CORNERS]
    leakage_rows = [where(corner) + [f"{leakage[corner]['leak_q0_pa']:.3g}", f"{leakage[corner]['leak_q1_pa']:.3g}"]
                    for corner in LEAKAGE_CORNERS]

    lines = ["Read and hold SNM, same netlist and corner:", ""]
    lines += table(["corner", "VDD (V)", "temperature (C)", "hold SNM (mV)", "read SNM (mV)",
                    "read - hold (mV)", "read crossings"], snm_rows)
    lines += ["", "N-curve with the write port half-selected:", ""]
    lines += table(["corner", "VDD (V)", "temperature (C)", "crossings", "A (mV)", "B (mV)", "C (mV)",
                    "SVNM (mV)", "SINM (uA)", "WTV (mV)", "WTI (uA)"], curve_rows)
    lines += ["", "Read current of the RA-RD stack (tests/cases/read_current.sp):", ""]
    lines += table(["corner", "VDD (V)", "temperature (C)", "read current (uA)", "RX (mV)"], read_rows)
    lines += ["", "Standby leakage of one cell, VVSS at VDD (tests/cases/leakage.sp):", ""]
    lines += table(["corner", "VDD (V)", "temperature (C)", "Q = 0 (pA)", "Q = 1 (pA)"], leakage_rows)
    return lines


# PLOTS

def butterfly(folder, title, path):
    forced_q = snm.read_curve(folder / "forced_q.txt", "q")
    forced_qb = snm.read_curve(folder / "forced_qb.txt", "qb")
    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot([q for q, _ in forced_q], [qb for _, qb in forced_q], label="Q forced, QB read")
    axes.plot([q for q, _ in forced_qb], [qb for _, qb in forced_qb], label="QB forced, Q read")
    axes.set(xlabel="V(Q) (V)", ylabel="V(QB) (V)", title=title, aspect="equal")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata=METADATA)
    plt.close(figure)


def ncurve_plot(folder, figures, title, path):
    points = ncurve.read_curve(folder / ncurve.CURVE)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot([v for v, _ in points], [1e6 * i for _, i in points])
    axes.axhline(0, color="black", linewidth=0.5)
    for name in ("a", "b", "c"):
        voltage = figures[f"{name}_mv"] / 1000
        axes.plot([voltage], [0], "o", color="black")
        axes.annotate(name.upper(), (voltage, 0), textcoords="offset points", xytext=(4, 6))
    axes.set(xlabel="V(Q) (V)", ylabel="current into Q (uA)", title=title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata=METADATA)
    plt.close(figure)


def main():
    corners = list(model.corners())
    stamp = f"commit {commit(ROOT, SOURCES)}"
    benched, read, leakage = run_all(corners)

    settings = model.corners()[PLOT_CORNER]
    where = f"{PLOT_CORNER}, {settings['vdd']:g} V, {settings['temp']} C"
    hold, reading, curve = (benched[(name, PLOT_CORNER)] for name in ("hold", "read", "ncurve"))
    butterfly(RUNS / "hold" / PLOT_CORNER, f"hold butterfly, {where}, SNM {hold['snm_mv']:.1f} mV",
              ROOT / "doc/cell8t_hold.png")
    butterfly(RUNS / "read" / PLOT_CORNER, f"read butterfly, {where}, SNM {reading['snm_mv']:.1f} mV",
              ROOT / "doc/cell8t_read.png")
    ncurve_plot(RUNS / "ncurve" / PLOT_CORNER, curve, f"N-curve, {where}", ROOT / "doc/cell8t_ncurve.png")

    write_block(DATASHEET, "doc/cell8t_figures.py", tables(corners, benched, read, leakage), stamp)
    print(f"wrote doc/cell8t.md tables and three plots at {stamp}")


if __name__ == "__main__":
    main()
