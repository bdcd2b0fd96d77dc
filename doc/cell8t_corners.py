"""Write the retention and crossing tables of doc/cell8t.md and the histogram beside it
(cell8t_retention.png) from runs on the extracted cell.

The extracted netlist is the one that signoff writes, so run `signoff run signoff/sram8t.toml` (or
`signoff sim signoff/sram8t.toml hold`) first, then `python doc/cell8t_corners.py` from the project
folder with the venv's Python. The tables replace the block between the two markers in doc/cell8t.md.
"""
import argparse
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet_blocks import commit, table, write_block  # noqa: E402
from sevit import benches, model  # noqa: E402
from sevit.jobs import cores  # noqa: E402

DATASHEET = ROOT / "doc/cell8t.md"
PLOT = ROOT / "doc/cell8t_retention.png"
RUNS = ROOT / "build/corners"
NETLIST = ROOT / "build/signoff/sram8t/netlists/cell8t.spice"
SOURCES = ("benches", "sevit", "xschem", "signoff")  # what the figures depend on
METADATA = {"Software": None, "Comment": "written by doc/cell8t_corners.py from build/corners"}

# Seeds of our own, apart from the 1 to 40 that signoff gives its samples
SEEDS = range(20001, 20041)

# SAMPLED CORNERS
# sf at -40 C and fs at 85 C have each given the highest nominal retention voltage of the six
# corners, depending on the sizes of the latch.
# ss at -40 C is a crossing that the limits file does not run. It was sampled when ngspice's default
# gmin gave it the same nominal retention voltage as sf, and stays for comparison
SAMPLED = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27},
    "sf": {"process": "sf", "vdd": 1.08, "temp": -40},
    "fs": {"process": "fs", "vdd": 1.08, "temp": 85},
    "ss_-40C": {"process": "ss", "vdd": 1.08, "temp": -40},
}

# CROSSINGS
# Supply and temperature ranges crossed where the limits file runs only one end
CROSSINGS = [
    ("ss", -40, 1.08),
    ("ff", 85, 1.08),
    ("ff", -40, 1.32),
    ("sf", 85, 1.08),
    ("sf", -40, 1.32),
    ("fs", -40, 1.32),
]
CROSSING_BENCHES = ("hold", "write", "retention")


def bounds(limits=model.LIMITS):
    """min or max of the rows that the crossing table is judged by, by figure."""
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    wanted = {"hold_snm": "hold.snm_mv", "write_margin": "write.margin_mv", "retention": "retention.drv_mv"}
    found = {row["figure"]: row for row in rows if wanted.get(row["name"]) == row["figure"]}
    missing = sorted(set(wanted.values()) - set(found))
    if missing:
        raise SystemExit(f"{limits} has no row for {', '.join(missing)}")
    return found


def run_all(netlist, jobs):
    known = model.corners()
    work = {}
    for name, corner in SAMPLED.items():
        if name in known and any(known[name][key] != corner[key] for key in corner):
            raise SystemExit(f"corner {name} is not the one of {model.LIMITS.name}")
        for seed in SEEDS:
            work[("retention", name, seed)] = corner
    for process, temp, vdd in CROSSINGS:
        for bench in CROSSING_BENCHES:
            work[(bench, f"{process}_{temp}C_{vdd:.2f}V", None)] = {"process": process, "vdd": vdd, "temp": temp}

    # one run folder and one ngspice process a worker
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}
        for (bench, where, seed), corner in work.items():
            folder = RUNS / bench / (where if seed is None else f"{where}_seed{seed}")
            running[(bench, where, seed)] = pool.submit(benches.run, bench, corner, netlist, folder, seed=seed)
        return {job: done.result() for job, done in running.items()}


# TABLES


def judged(value, row):
    if "min" in row and value < row["min"]:
        return f"{value:.1f}, under {row['min']}"
    if "max" in row and value > row["max"]:
        return f"{value:.1f}, over {row['max']}"
    return f"{value:.1f}"


def samples(results):
    """Retention voltage of every sample, by sampled corner and seed."""
    return {corner: {seed: results[("retention", corner, seed)]["drv_mv"] for seed in SEEDS} for corner in SAMPLED}


def tables(results, rows):
    sample_rows = []
    for corner, drawn in samples(results).items():
        values = list(drawn.values())
        worst = max(drawn, key=drawn.get)
        settings = SAMPLED[corner]
        sample_rows.append([settings["process"], f"{settings['vdd']:.2f}", f"{settings['temp']}", f"{len(values)}", f"{SEEDS[0]} to {SEEDS[-1]}", f"{min(values):.0f}",
                            f"{statistics.mean(values):.1f}", f"{statistics.stdev(values):.1f}",
                            judged(max(values), rows["retention.drv_mv"]), f"{worst}"])

    crossing_rows = []
    for process, temp, vdd in CROSSINGS:
        where = f"{process}_{temp}C_{vdd:.2f}V"
        hold, write, kept = (results[(bench, where, None)] for bench in CROSSING_BENCHES)
        crossing_rows.append([process, f"{vdd:.2f}", f"{temp}", judged(hold["snm_mv"], rows["hold.snm_mv"]),
                              f"{hold['crossings']:.0f}", judged(write["margin_mv"], rows["write.margin_mv"]),
                              judged(kept["drv_mv"], rows["retention.drv_mv"])])

    lines = ["Retention voltage over mismatch, 40 samples a corner:", ""]
    lines += table(["process", "VDD (V)", "temperature (C)", "samples", "seeds", "least (mV)", "mean (mV)", "standard deviation (mV)",
                    "greatest (mV)", "seed of the greatest"], sample_rows)
    lines += ["", "Hold, write and retention at the crossings of the supply and temperature ranges:", ""]
    lines += table(["process", "VDD (V)", "temperature (C)", "hold SNM (mV)", "hold crossings",
                    "write margin (mV)", "retention (mV)"], crossing_rows)
    return lines


# PLOT

def histogram(results, limit, path):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    drawn = samples(results)
    every = [value for values in drawn.values() for value in values.values()]
    low, high = min(every), max(every)
    edges = [low - 5 + 10 * step for step in range(round((high - low) / 10) + 2)]
    for corner, by_seed in drawn.items():
        values = list(by_seed.values())
        settings = SAMPLED[corner]
        axes.hist(values, bins=edges, alpha=0.6,
                  label=f"{settings['process']}, {settings['temp']} C, {len(values)} samples")
    axes.axvline(limit, color="black", linewidth=0.8, linestyle="--", label=f"stretch row, {limit} mV")
    axes.set(xlabel="retention voltage (mV), 10 mV steps", ylabel="samples",
             title="cell8t retention over mismatch, extracted cell")
    axes.legend(fontsize="small")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata=METADATA)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="retention over mismatch and the crossings, on the extracted cell")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted cell8t (default: signoff's)")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once")
    args = parser.parse_args()
    if not args.netlist.exists():
        raise SystemExit(f"no extracted netlist at {args.netlist}; run signoff first")
    if "extracted by Magic" not in args.netlist.read_text().partition("\n")[0]:
        raise SystemExit(f"{args.netlist} is not a netlist extracted by Magic")

    rows = bounds()
    stamp = f"commit {commit(ROOT, SOURCES)}"
    results = run_all(args.netlist, args.jobs)
    histogram(results, rows["retention.drv_mv"]["max"], PLOT)
    write_block(DATASHEET, "doc/cell8t_corners.py", tables(results, rows), stamp)
    print(f"wrote doc/cell8t.md tables and {PLOT.name} at {stamp}")


if __name__ == "__main__":
    main()
