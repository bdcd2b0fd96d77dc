import re
import tempfile
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sevit import model, ncurve, ngspice, retention, snm
from sevit.jobs import count as pool_size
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
    with ThreadPoolExecutor(max_workers=pool_size(jobs, len(corners))) as pool:
        runs = [pool.submit(run, name, corner, netlist, Path(out) / name / corner) for corner in corners]
        return [(corner, done.result()) for corner, done in zip(corners, runs)]


# ALL-ZERO READ
ALLZERO = Bench("benches/allzero.sp", None, ("weak_ns", "nominal_ns", "weak_mv", "nominal_mv", "vvss_mv"))
READ_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


class WeakCellError(BenchError):
    pass


def _words(line):
    """The words of a SPICE line, a quoted or braced expression one word, key = value joined."""
    words, word, closing = [], "", []
    for char in line:
        if closing:
            word += char
            if char == closing[-1]:
                closing.pop()
            elif char == "{":
                closing.append("}")
        elif char in "'\"":
            word += char
            closing.append(char)
        elif char == "{":
            word += char
            closing.append("}")
        elif char.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if closing:
        raise WeakCellError(f"unbalanced {closing[-1]} in: {line}")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _device(line):
    """Name, nets and model of an M or X line, whose words are positional and then key=value."""
    words = _words(line)
    positional, parameters = [], False
    for word in words[1:]:
        if "=" in word:
            parameters = True
        elif parameters:
            raise WeakCellError(f"{word} follows the parameters in: {line}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise WeakCellError(f"no nets or model in: {line}")
    return words[0], positional[:-1], positional[-1]


def _logical(lines):
    """Lines with their + continuations joined, each with the indices of the lines it spans."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            text, indices = joined[-1]
            joined[-1] = (f"{text} {line[1:].strip()}", indices + [index])
        else:
            joined.append((line, [index]))
    return joined


def weak_cell(text, shift):
    """The cell8t subckt of a netlist as cell8t_weak, its RA and RD gates lowered by shift volts.

    RA is the low-Vt nfet gated by RWL and RD the one gated by QB, found on the nets as named in the
    schematic or as the pieces (QB__label4xt3) of the extracted netlist. Each gate is driven through
    a voltage source from its net.
    """
    lines = text.splitlines()
    keywords = [[word.lower() for word in line.split()[:2]] for line in lines]
    start = next((index for index, words in enumerate(keywords) if words == [".subckt", "cell8t"]), None)
    if start is None:
        raise WeakCellError("the netlist holds no .subckt cell8t")
    end = next((index for index in range(start + 1, len(lines)) if keywords[index][:1] == [".ends"]), None)
    if end is None:
        raise WeakCellError("the .subckt cell8t has no .ends")
    body = lines[start:end + 1]
    used = set(re.findall(r"\w+", "\n".join(body).lower()))

    # DEVICES OF THE READ STACK
    found = {"RWL": [], "QB": []}
    for line, indices in _logical(body[1:-1]):
        if not line.strip() or line.lstrip()[0] in "*." or line.lstrip()[0].upper() not in "MX":
            continue
        name, nets, model = _device(line)
        if model.lower() != READ_MODEL:
            continue
        if len(nets) != 4:
            raise WeakCellError(f"{name} is a {model} with {len(nets)} nets, not 4: {line}")
        gate = nets[1].split("__")[0].upper()
        if gate in found:
            found[gate].append((name, nets, indices, line))
    for gate, role in (("RWL", "RA"), ("QB", "RD")):
        if len(found[gate]) != 1:
            devices = ", ".join(device[0] for device in found[gate]) or "none"
            raise WeakCellError(f"{len(found[gate])} {role} devices ({READ_MODEL} gated by {gate}): {devices}")

    # GATES THROUGH SOURCES
    replaced, sources = {}, []
    for gate, role in (("RWL", "access"), ("QB", "driver")):
        name, nets, indices, line = found[gate][0]
        node = f"weak_{role}_gate"
        while node in used:
            node += "_"
        words = _words(line)
        words[2] = node
        replaced[indices[0]] = " ".join(words)
        replaced.update((index, None) for index in indices[1:])
        sources.append(f"vweak_{role} {nets[1]} {node} {float(shift):.6g}")

    header = lines[start].split()
    header[1] = "cell8t_weak"
    out = [" ".join(header)]
    for index, line in enumerate(body[1:-1]):
        if index in replaced:
            if replaced[index] is not None:
                out.append(replaced[index])
        else:
            out.append(line)
    out += sources
    out.append(".ends cell8t_weak")
    return "\n".join(out) + "\n"


def run_allzero(corner, netlist=NETLIST, footer=FOOTER, folder=None, shift=0.04, **params):
    """Figures of the all-zero read with column 0 on a copy of the cell whose read stack is shift weaker.

    params replace the deck's cbl, swing or tsense, numbers in SI units or SPICE values as text.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="sevit-allzero-") as scratch:
            return run_allzero(corner, netlist, footer, scratch, shift, **params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).exists():
        raise BenchError(f"no netlist at {netlist}; run `make netlist` first")

    weak = folder / "cell8t_weak.spice"
    weak.write_text(weak_cell(Path(netlist).read_text(), shift))

    # DECK WITH THE GIVEN PARAMETERS
    text = (ROOT / ALLZERO.deck).read_text()
    found = re.search(r"^\.param\s+cbl=.*$", text, re.M)
    line = found[0]
    for name, value in params.items():
        value = value if isinstance(value, str) else format(value, ".6g")
        line, count = re.subn(rf"(?<=\s){re.escape(name)}=\S+", f"{name}={value}", line)
        if count != 1:
            raise BenchError(f"{ALLZERO.deck} has no parameter {name} (only {found[0].split(None, 1)[1]})")
    text = text[:found.start()] + line + text[found.end():]
    deck = folder / "allzero.sp"
    deck.write_text(text)

    return run_deck(deck, corner, netlist, folder, ALLZERO.printed, others=(weak, Path(footer)))
