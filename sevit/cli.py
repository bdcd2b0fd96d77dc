import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from sevit.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram8t.toml"
LAYOUT_CELLS = {"cell": "cell8t", "cell8t": "cell8t", "array": "cell8t_2x2", "cell8t_2x2": "cell8t_2x2",
                "footer": "footer", "cell8t_2x2_footer": "cell8t_2x2_footer"}
NETLIST_CELLS = {"cell8t_2x2": "cell8t_2x2", "cell8t_2x2_footer": "cell8t_2x2_footer"}


def layout(args):
    from sevit.layout import cell8t, cell8t_array, footer

    gds = ROOT / "build/gds"
    builders = {
        "cell8t": lambda: cell8t.build(ROOT / "build/netlist/cell8t.spice", gds / "cell8t.gds"),
        "cell8t_2x2": lambda: cell8t_array.build(gds / "cell8t.gds", gds / "cell8t_2x2.gds"),
        "footer": lambda: footer.build(ROOT / "build/netlist/footer.spice", gds / "footer.gds",
                                       ROOT / "build/netlist/cell8t.spice"),
        "cell8t_2x2_footer": lambda: cell8t_array.build(gds / "cell8t.gds", gds / "cell8t_2x2_footer.gds",
                                                        footer_gds=gds / "footer.gds"),
    }
    for name in dict.fromkeys(LAYOUT_CELLS[cell] for cell in args.cells or ["cell"]):
        path = builders[name]()
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def netlist(args):
    from sevit.layout import cell8t_array

    for name in dict.fromkeys(NETLIST_CELLS[cell] for cell in args.cells):
        path = cell8t_array.netlist(2, 2, ROOT / "build/netlist" / f"{name}.spice", footer=name.endswith("_footer"))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def fit(args):
    from sevit import fit as fitting
    from sevit.model import ModelError

    names = [name.strip() for name in args.corners.split(",") if name.strip()]
    menu = args.menu or fitting.MENU
    if args.also and not args.used_by:
        print("sevit fit: --also goes with --used-by", file=sys.stderr)
        return 1
    try:
        only, chosen_by = None, ()
        if args.used_by:
            from sevit import size as sizing

            try:
                only = sizing.table_sizes(sizing.load(args.used_by, menu))
            except sizing.SizeError as error:
                raise fitting.FitError(str(error)) from None
            chosen_by = (args.used_by,)
            if args.also:
                only |= fitting.load_sizes(args.also)
                chosen_by += (args.also,)
        written = fitting.fit(names, args.vdd, out=args.out, jobs=args.jobs, menu_path=menu, only=only,
                              chosen_by=chosen_by)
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


def bench(args):
    from sevit import benches, model

    try:
        names = list(model.corners()) if args.corners == "all" else [
            name.strip() for name in args.corners.split(",") if name.strip()]
        results = {name: benches.run_corners(name, names, netlist=args.netlist or benches.NETLIST,
                                             out=args.out or benches.RUNS, jobs=args.jobs)
                   for name in dict.fromkeys(args.benches)}
    except (benches.BenchError, model.ModelError, SimulationError) as error:
        print(f"sevit bench: {error}", file=sys.stderr)
        return 1
    for name, rows in results.items():
        columns = list(rows[0][1])
        print(" ".join([f"{name:<8}"] + [f"{column:>12}" for column in columns]))
        for corner, figures in rows:
            print(" ".join([f"{corner:<8}"] + [f"{figures[column]:>12.6g}" for column in columns]))
    return 0


def size(args):
    from sevit import model, size as sizing
    from sevit.benches import BenchError

    try:
        sizing.size_cell(args.spec, predict_only=args.predict_only, jobs=args.jobs)
    except (sizing.SizeError, model.ModelError, BenchError, SimulationError) as error:
        print(f"sevit size: {error}", file=sys.stderr)
        return 1
    if args.predict_only:
        return 0
    return subprocess.run(["make", "all"], cwd=ROOT).returncode


def signoff(args):
    if shutil.which("signoff") is None:
        print("sevit: the signoff command is not on PATH", file=sys.stderr)
        return 127
    command = ["signoff", "run", CONFIG]
    if not args.extracted:
        command += ["--only", "drc,lvs"]
    return subprocess.run(command, cwd=ROOT).returncode


def runs_at_once(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of one or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sevit")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="draw cells into build/gds")
    drawn.add_argument("cells", nargs="*", choices=sorted(LAYOUT_CELLS))
    drawn.set_defaults(run=layout)

    written = commands.add_parser("netlist", help="write the netlists that xschem does not draw")
    written.add_argument("cells", nargs="+", choices=sorted(NETLIST_CELLS))
    written.set_defaults(run=netlist)

    fitted = commands.add_parser("fit", help="sweep the sizes of the menu at each corner into build/fit")
    fitted.add_argument("--corners", required=True, help="processes or corner names of the limits file, comma-separated")
    fitted.add_argument("--vdd", type=float, required=True, help="nominal supply in V that the tables are labelled with")
    fitted.add_argument("--out", type=Path, help="folder for the tables (default build/fit)")
    fitted.add_argument("--jobs", type=runs_at_once, help="ngspice processes at once (default: the cores this process may use)")
    fitted.add_argument("--menu", type=Path, help="size menu (default spec/sizes.toml)")
    fitted.add_argument("--used-by", type=Path, help="sweep only the sizes of the menu that this sizing spec reads")
    fitted.add_argument("--also", type=Path, help="with --used-by, a list of more sizes to sweep")
    fitted.set_defaults(run=fit)

    benched = commands.add_parser("bench", help="run cell benches at corners of the limits file")
    benched.add_argument("benches", nargs="+", choices=["hold", "read", "ncurve", "write", "retention", "disturb"])
    benched.add_argument("--corners", default="all", help="corner names, comma-separated, or all (the default)")
    benched.add_argument("--netlist", type=Path, help="cell8t netlist (default the schematic's)")
    benched.add_argument("--out", type=Path, help="folder for the run folders (default build/bench)")
    benched.add_argument("--jobs", type=runs_at_once, help="ngspice processes at once (default: the cores this process may use)")
    benched.set_defaults(run=bench)

    sized = commands.add_parser("size", help="size a cell from the equations on the fit tables and confirm it")
    sized.add_argument("cell", choices=["cell"])
    sized.add_argument("--spec", type=Path, default=ROOT / "spec/cell8t.toml", help="sizing spec (default spec/cell8t.toml)")
    sized.add_argument("--predict-only", action="store_true", help="print the choice of the equations and write nothing")
    sized.add_argument("--jobs", type=runs_at_once,
                       help="ngspice processes at once in the confirmation (default: the cores this process may use)")
    sized.set_defaults(run=size)

    judged = commands.add_parser("signoff", help="run signoff on signoff/sram8t.toml")
    judged.add_argument("--extracted", action="store_true", help="the whole run, with extraction and benches")
    judged.set_defaults(run=signoff)

    args = parser.parse_args(argv)
    return args.run(args)
