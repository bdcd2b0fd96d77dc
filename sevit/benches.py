import os
import tempfile
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sevit import model, ncurve, ngspice, retention, snm
from sevit.wrdata import CurveError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
FOOTER = ROOT / "build/netlist/footer.spice"
RUNS = ROOT / "build/bench"

# deck under the root, post-processing, figures the deck prints, netlists of other cells it holds
Bench = namedtuple("Bench", "deck post printed others", defaults=((),))

BENCHES = {
    "hold": Bench("benches/hold.sp", snm.figures, ()),
    "read": Bench("benches/read.sp", snm.figures, ("rbl_ua",)),
    "ncurve": Bench("benches/ncurve.sp", ncurve.figures, ()),
    "write": Bench("benches/write.sp", None, ("trip_q1_mv", "trip_q0_mv", "trip_mv", "margin_mv")),
    "retention": Bench("benches/retention.sp", retention.figures, ()),
    "disturb": Bench("benches/disturb.sp", None, ("excursion_mv", "dip_mv", "lift_mv", "worst_word", "worst_cell",
                                                  "worst_qb", "vvss_first_v", "vvss_last_v"), (FOOTER,)),
}


class BenchError(RuntimeError):
    pass


def settings(corner, limits=model.LIMITS):
    """Process, supply and temperature of a corner of the limits file, as run_deck takes them."""
    known = model.corners(limits)
    if corner not in known:
        raise BenchError(f"corner {corner} is not in {Path(limits).name} ({', '.join(known)})")
    chosen = known[corner]
    return {"process": chosen["process"], "vdd": chosen["vdd"], "temp": chosen["temp"]}


def run_deck(deck, corner, netlist=NETLIST, folder=None, expect=(), limits=model.LIMITS, seed=None, others=()):
    """Run a deck on one cell netlist, and the netlists of any other cells it holds, at a corner.

    corner is a name of the limits file or a dict of process, vdd and temp. With a seed the
    process runs with the kit's mismatch. Returns the deck's figures.
    """
    chosen = corner if isinstance(corner, dict) else settings(corner, limits)
    for path in (netlist, *others):
        if not Path(path).exists():
            raise BenchError(f"no netlist at {path}; run `make netlist` first")
    section = chosen["process"] + ("_mm" if seed is not None else "")
    return ngspice.bench(deck, folder=folder, netlists=[netlist, *others], expect=expect, section=section,
                         vdd=chosen["vdd"], temp=chosen["temp"], seed=seed)


def run(name, corner, netlist=NETLIST, folder=None, limits=model.LIMITS, seed=None):
    """Figures of one bench at one corner, with its post-processing."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name} ({', '.join(BENCHES)})")
    bench = BENCHES[name]
    if folder is None:
        with tempfile.TemporaryDirectory(prefix=f"sevit-{name}-") as scratch:
            return run(name, corner, netlist, scratch, limits, seed)

    figures = run_deck(ROOT / bench.deck, corner, netlist, folder, bench.printed, limits, seed, bench.others)
    if bench.post:
        try:
            figures.update(bench.post(folder))
        except CurveError as error:
            where = corner if isinstance(corner, str) else "{process} {vdd} V {temp} C".format(**corner)
            raise BenchError(f"{name} at {where}: {error}") from None
    return figures


def run_corners(name, corners, netlist=NETLIST, out=RUNS, jobs=None):
    """One run folder a corner under out/NAME, run side by side, figures in the order given."""
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(corners)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run, name, corner, netlist, Path(out) / name / corner) for corner in corners]
        return [(corner, done.result()) for corner, done in zip(corners, runs)]
