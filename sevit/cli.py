import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from sevit.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram8t.toml"
LAYOUT_CELLS = {"cell": "cell8t", "cell8t": "cell8t", "array": "cell8t_2x2", "cell8t_2x2": "cell8t_2x2"}
NETLIST_CELLS = {"cell8t_2x2": "cell8t_2x2"}


def layout(args):
    from sevit.layout import cell8t, cell8t_array

    builders = {
        "cell8t": lambda: cell8t.build(ROOT / "build/netlist/cell8t.spice", ROOT / "build/gds/cell8t.gds"),
        "cell8t_2x2": lambda: cell8t_array.build(ROOT / "build/gds/cell8t.gds", ROOT / "build/gds/cell8t_2x2.gds"),
    }
    for name in dict.fromkeys(LAYOUT_CELLS[cell] for cell in args.cells or ["cell"]):
        path = builders[name]()
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def netlist(args):
    from sevit.layout import cell8t_array

    for name in dict.fromkeys(args.cells):
        path = cell8t_array.netlist(2, 2, ROOT / "build/netlist" / f"{name}.spice")
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def fit(args):
    from sevit import fit as fitting
    from sevit.model import ModelError

    names = [name.strip() for name in args.corners.split(",") if name.strip()]
    try:
        written = fitting.fit(names, args.vdd, out=args.out, jobs=args.jobs, menu_path=args.menu or fitting.MENU)
    except (fitting.FitError, ModelError, SimulationError) as error:
        print(f"sevit fit: {error}", file=sys.stderr)
        return 1
    for path, seconds in written:
        try:
            shown = path.resolve().relative_to(Path.cwd())
        except ValueError:
            shown = path
        print(f"wrote {shown} in {seconds:.0f} s")
    return 0


def signoff(args):
    if shutil.which("signoff") is None:
        print("sevit: the signoff command is not on PATH", file=sys.stderr)
        return 127
    command = ["signoff", "run", CONFIG]
    if not args.extracted:
        command += ["--only", "drc,lvs"]
    return subprocess.run(command, cwd=ROOT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sevit")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="draw cells into build/gds")
    drawn.add_argument("cells", nargs="*", choices=sorted(LAYOUT_CELLS))
    drawn.set_defaults(run=layout)

    written = commands.add_parser("netlist", help="write the netlists that xschem does not draw")
    written.add_argument("cells", nargs="+", choices=sorted(NETLIST_CELLS))
    written.set_defaults(run=netlist)

    fitted = commands.add_parser("fit", help="sweep every size of the menu at each corner into build/fit")
    fitted.add_argument("--corners", required=True, help="processes or corner names of the limits file, comma-separated")
    fitted.add_argument("--vdd", type=float, required=True, help="nominal supply in V that the tables are labelled with")
    fitted.add_argument("--out", type=Path, help="folder for the tables (default build/fit)")
    fitted.add_argument("--jobs", type=int, help="ngspice processes at once (default: one a core)")
    fitted.add_argument("--menu", type=Path, help="size menu (default spec/sizes.toml)")
    fitted.set_defaults(run=fit)

    judged = commands.add_parser("signoff", help="run signoff on signoff/sram8t.toml")
    judged.add_argument("--extracted", action="store_true", help="the whole run, with extraction and benches")
    judged.set_defaults(run=signoff)

    args = parser.parse_args(argv)
    return args.run(args)
