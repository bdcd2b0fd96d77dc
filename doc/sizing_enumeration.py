"""Judge every pull-up length and access-device size of the menu with the other devices at the
chosen sizes, and print the feasible ones of least drawn area and gate area.

This holds the Optuna search of `sevit size cell` against an exhaustive one on the part of the
menu where today's choice is made. Run `make netlist fit` first, then
`python doc/sizing_enumeration.py` from the project folder with the venv's Python.
"""
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sevit import cell, size  # noqa: E402

SHOWN = 8


def main():
    spec = size.load()
    chosen = cell.schematic_sizes()
    fixed = {"PU": None, "PD": chosen["PD1"][1:], "PG": None, "RA": chosen["RA"][1:], "RD": chosen["RD"][1:]}
    equations = size.Equations(spec)
    started = time.perf_counter()
    judged = []
    for pu_l in spec.menu["PU"][1]:
        for pg_w in spec.menu["PG"][0]:
            for pg_l in spec.menu["PG"][1]:
                choice = dict(fixed, PU=(chosen["PU1"].w, pu_l), PG=(pg_w, pg_l))
                judged.append(size.trial_of(size.device_sizes(choice), equations))
    feasible = sorted((trial for trial in judged if trial.feasible), key=size.rank)
    print(f"{len(judged)} candidates, {len(feasible)} feasible, {time.perf_counter() - started:.0f} s")
    print(f"{'PU L (um)':>10}{'PG W (um)':>10}{'PG L (um)':>10}{'area (um2)':>12}{'gate area (um2)':>17}")
    for trial in feasible[:SHOWN]:
        print(f"{trial.sizes['PU1'].l:>10.2f}{trial.sizes['PG1'].w:>10.2f}{trial.sizes['PG1'].l:>10.2f}"
              f"{trial.area:>12.4f}{trial.gate_area:>17.4f}")


if __name__ == "__main__":
    main()
