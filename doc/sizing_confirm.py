"""Run the confirmation of `sevit size cell` on sizes given on the command line, and print its table.

Each group takes W/L in um, for example `python doc/sizing_confirm.py --PG 0.53/0.15`; a group that
is not given keeps the size of xschem/cell8t.sch. Nothing is written outside build/size_confirm/.
Run `make netlist fit` first, from the project folder with the venv's Python.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sevit import benches, cell, predictions, size  # noqa: E402
from sevit.jobs import cores  # noqa: E402

RUNS = ROOT / "build/size_confirm"


def main():
    parser = argparse.ArgumentParser()
    for group in size.GROUPS:
        parser.add_argument(f"--{group}", help="W/L in um")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once")
    args = parser.parse_args()

    spec = size.load()
    schematic = cell.schematic_sizes()
    choice = {group: schematic[group if group in ("RA", "RD") else f"{group}1"][1:] for group in size.GROUPS}
    for group in size.GROUPS:
        given = getattr(args, group)
        if given:
            w, l = (float(value) for value in given.split("/"))
            choice[group] = (w, l)
    sizes = size.device_sizes(choice)
    trial = size.full(size.trial_of(sizes, size.Equations(spec)), spec)
    print(size.report(trial, spec, "asked"))

    RUNS.mkdir(parents=True, exist_ok=True)
    netlist = RUNS / "cell8t.spice"
    netlist.write_text(predictions.resized(benches.NETLIST.read_text(), sizes))
    print(size.confirmation_report(size.judge(spec, size.simulate(spec, netlist, RUNS, args.jobs))))


if __name__ == "__main__":
    main()
