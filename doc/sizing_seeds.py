"""Run the search of `sevit size cell` with several seeds and without today's sizes among its first
trials, and print what each seed chooses.

This is the second check of the search beside doc/sizing_row_enumeration.py. Run `make netlist fit`
first, then `python doc/sizing_seeds.py` from the project folder with the venv's Python.
"""
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sevit import size  # noqa: E402
from sevit.jobs import count  # noqa: E402

SEEDS = (11, 12, 13, 14)


def one(seed):
    started = time.perf_counter()
    spec = size.load()
    chosen, judged = size.search(spec._replace(seed=seed))
    feasible = sum(1 for trial in judged if trial.feasible)
    return seed, chosen, feasible, len(judged), time.perf_counter() - started


def main():
    with ProcessPoolExecutor(max_workers=count(None, len(SEEDS))) as pool:
        for seed, chosen, feasible, trials, seconds in pool.map(one, SEEDS):
            if chosen is None:
                print(f"seed {seed}: no feasible trial in {trials}, {seconds:.0f} s")
                continue
            sizes, devices = chosen.sizes, chosen.footer
            shown = " ".join(f"{name} {sizes[name].w:g}/{sizes[name].l:g}" for name in ("PU1", "PD1", "PG1", "RA", "RD"))
            shown += " " + " ".join(f"{name} {device.w:g}/{device.l:g}" for name, device in devices.items())
            print(f"seed {seed}: {feasible} feasible of {trials}, area {chosen.area:.4f} um2, gate area"
                  f" {chosen.gate_area:.4f} um2, {shown}, {seconds:.0f} s")


if __name__ == "__main__":
    main()
