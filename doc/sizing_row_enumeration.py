"""Rank every pull-up width and every footer size of the menu with the other devices at the chosen
sizes, judge them in that order, and print the first feasible ones.

This holds the Optuna search of `sevit size cell` against an exhaustive pass over the variables that
read disturb added. A candidate that a cheaper one beats is never the choice, so the pass judges
candidates by rising drawn area and gate area and stops after SHOWN feasible ones. Run
`make netlist fit` first, then `python doc/sizing_row_enumeration.py` from the project folder with
the venv's Python.
"""
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sevit import cell, size  # noqa: E402

SHOWN = 5


def main():
    spec = size.load()
    chosen = cell.schematic_sizes()
    fixed = {"PD": chosen["PD1"][1:], "PG": chosen["PG1"][1:], "RA": chosen["RA"][1:], "RD": chosen["RD"][1:]}
    pu_l = chosen["PU1"].l
    equations = size.Equations(spec)
    started = time.perf_counter()

    # RANK
    ranked = []
    for pu_w in spec.menu["PU"][0]:
        sizes = size.device_sizes(dict(fixed, PU=(pu_w, pu_l)))
        area = size.drawn_area(sizes)
        if area is None:
            continue
        for foot in ((w, l) for w in spec.footer_menu["FOOT"][0] for l in spec.footer_menu["FOOT"][1]):
            for park in ((w, l) for w in spec.footer_menu["PARK"][0] for l in spec.footer_menu["PARK"][1]):
                devices, footer_area = size.footer_sizes({"FOOT": foot, "PARK": park}, sizes, spec)
                if devices is None:
                    continue
                gates = size.gate_area(sizes) + sum(d.w * d.l for d in devices.values()) / size.ROW_CELLS
                ranked.append((round(area + footer_area / size.ROW_CELLS, size.DIGITS), round(gates, size.DIGITS),
                               pu_w, foot, park))
    ranked.sort()
    print(f"{len(ranked)} candidates drawn and ranked, {time.perf_counter() - started:.0f} s")

    # JUDGE IN ORDER
    found, judged = [], 0
    for area, gates, pu_w, foot, park in ranked:
        judged += 1
        trial = size.trial_of(size.device_sizes(dict(fixed, PU=(pu_w, pu_l))), equations,
                              choice={"FOOT": foot, "PARK": park})
        if trial.feasible:
            found.append(trial)
            if len(found) == SHOWN:
                break
    print(f"{judged} candidates judged, {time.perf_counter() - started:.0f} s")
    print(f"{'PU W':>6}{'FOOT W/L':>12}{'PARK W/L':>12}{'area (um2)':>12}{'gate area (um2)':>17}{'disturb sf (mV)':>17}")
    for trial in found:
        foot, park = trial.footer["FOOT"], trial.footer["PARK"]
        print(f"{trial.sizes['PU1'].w:>6.2f}{f'{foot.w:g}/{foot.l:g}':>12}{f'{park.w:g}/{park.l:g}':>12}"
              f"{trial.area:>12.4f}{trial.gate_area:>17.4f}{trial.figures[('read_disturb', 'sf')]:>17.2f}")


if __name__ == "__main__":
    main()
