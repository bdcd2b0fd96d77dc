import io
import re
import tempfile
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from datasheet_blocks import commit  # noqa: E402
from sevit import benches, cell, disturb, extraction, jobs, model, ngspice, size  # noqa: E402
from sevit.layout import footer  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("benches", "sevit", "spec", "xschem")  # what the output depends on
DECK = ROOT / "benches/disturb.sp"
FIGURE = ROOT / "doc/row_waveforms.svg"
CORNERS = ("sf", "fs_cold")
WORDS = {1: "1" * 15 + "0", 3: "0" * 16}  # Q of cells 0 to 15, cell 15 next to the footer
ZEROS = {1: 1, 3: 16}  # the same words as the model counts them
BITLINE = 15.9e-15  # cbl of the bench
TIMING = disturb.CYCLE
READS = 2
STOP = TIMING.first + READS * TIMING.cycle - 0.5e-9
BEFORE = TIMING.first - TIMING.before
SECOND = TIMING.first + TIMING.cycle  # RWL of the second read starts to rise
WINDOW = (10.9e-9, 13e-9)
PROBES = {"vvss": "v(vvss)", "rx": "v(xc15.xcell.rx)", "qb": "v(qb15)"}
STATE = {"vvss": "v", "rx": "rx", "qb": "qb"}
PANELS = (("vvss", "VVSS"), ("rx", "RX"), ("qb", "QB"))
COLOURS = {1: "tab:blue", 3: "tab:red"}


# BENCH

def bench(corner, word, folder):
    """VVSS, and RX and QB of cell 15, on the extracted row through two reads of one word."""
    circuit = DECK.read_text().partition("\n.control\n")[0]
    bits = " ".join(f"b{index}={bit}" for index, bit in enumerate(WORDS[word]))
    circuit, found = re.subn(r"^\.param b0=.*$", f".param {bits}", circuit, count=1, flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"{DECK} has no .param line of the stored word")
    title, _, body = circuit.partition("\n")
    control = [".control", f"tran 10p {STOP:g}", "set wr_vecnames", "set wr_singlescale",
               "wrdata wave.txt " + " ".join(PROBES.values()), ".endc", ".end"]
    extracted = extraction.made()
    chosen = benches.settings(corner)
    ngspice.run(body + "\n" + "\n".join(control) + "\n", title=title, folder=folder,
                netlists=[extracted["cell8t"], extracted["footer"]], section=chosen["process"],
                vdd=chosen["vdd"], temp=chosen["temp"])
    data = np.loadtxt(Path(folder) / "wave.txt", skiprows=1)
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(PROBES)}}


# MODEL

def equations(corner, sizes, devices):
    """The same nodes from the row equations, each word's wave keyed as the bench's."""
    row = size.Equations(size.load()).row(corner, sizes, devices, BITLINE)
    state = row._rest(len(ZEROS), list(ZEROS.values()))
    times, states = [], []
    for read in range(READS):
        trace, _, _ = row._run(state)

        # A cycle's first state repeats the last of the cycle before, with its bit lines precharged.
        steps = trace if read == 0 else trace[1:]
        times += [t + read * TIMING.cycle for t, _ in steps]
        states += [step for _, step in steps]
        state = trace[-1][1]

    time = np.array(times)
    return {word: {"time": time, **{name: np.array([step[key][index] for step in states])
                                    for name, key in STATE.items()}}
            for index, word in enumerate(ZEROS)}


# FIGURES OF EACH READ

def figures(wave):
    """Dip and lift of QB in each read from its level before the first, and RX's rise on the RWL
    edge of the second read, all in mV."""
    time, qb, rx = wave["time"], wave["qb"], wave["rx"]
    level = np.interp(BEFORE, time, qb)
    reads = []
    for read in range(READS):
        start = BEFORE + read * TIMING.cycle
        inside = (time >= start) & (time < min(start + TIMING.cycle, STOP))
        reads.append((1000 * (level - qb[inside].min()), 1000 * (qb[inside].max() - level)))
    rise = np.interp(SECOND + TIMING.edge, time, rx) - np.interp(SECOND, time, rx)
    return reads, 1000 * rise


def error(modelled, benched):
    return f"{100 * (modelled - benched) / benched:+.0f}"


def table(benched, modelled):
    lines = ["| corner | word | read | dip bench (mV) | dip model (mV) | dip error (%) | lift bench (mV)"
             " | lift model (mV) | lift error (%) | RX rise bench (mV) | RX rise model (mV) |",
             "|" + "---|" * 11]
    for corner in CORNERS:
        for word in WORDS:
            bench_reads, bench_rise = figures(benched[corner, word])
            model_reads, model_rise = figures(modelled[corner][word])
            for read in range(READS):
                (bench_dip, bench_lift), (model_dip, model_lift) = bench_reads[read], model_reads[read]
                rise = [f"{bench_rise:.0f}", f"{model_rise:.0f}"] if read == READS - 1 else ["", ""]
                cells = [corner, str(word), str(read + 1),
                         f"{bench_dip:.1f}", f"{model_dip:.1f}", error(model_dip, bench_dip),
                         f"{bench_lift:.1f}", f"{model_lift:.1f}", error(model_lift, bench_lift), *rise]
                lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# PLOT

def window(wave):
    """A wave's samples inside the plotted window and one beyond each end."""
    time = wave["time"]
    first = max(int(np.searchsorted(time, WINDOW[0])) - 1, 0)
    last = min(int(np.searchsorted(time, WINDOW[1])) + 1, len(time))
    return {name: values[first:last] for name, values in wave.items()}


def plot(benched, modelled):
    plt.rcParams.update({"svg.fonttype": "none", "svg.hashsalt": "row_waveforms", "font.size": 8})
    corners = model.corners()
    figure, axes = plt.subplots(len(PANELS), len(CORNERS), sharex=True, figsize=(8, 7), layout="constrained")
    for column, corner in enumerate(CORNERS):
        chosen = corners[corner]
        axes[0, column].set_title(f"{corner}, {chosen['vdd']:g} V, {chosen['temp']} C")
        for row, (name, label) in enumerate(PANELS):
            axis = axes[row, column]
            for word in WORDS:
                shown = window(benched[corner, word])
                axis.plot(1e9 * shown["time"], shown[name], color=COLOURS[word], linewidth=0.7,
                          label=f"word {word}, bench")
                shown = window(modelled[corner][word])
                axis.plot(1e9 * shown["time"], shown[name], color=COLOURS[word], linewidth=0.7, linestyle="--",
                          label=f"word {word}, model")
            axis.set_xlim(1e9 * WINDOW[0], 1e9 * WINDOW[1])
            axis.set_ylabel(f"{label} (V)")
            axis.grid(linewidth=0.3)
        axes[-1, column].set_xlabel("time from the start (ns)")
    axes[0, 0].legend(loc="best", fontsize=7)

    # The comment has to come first, so matplotlib's XML declaration goes.
    buffer = io.StringIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None})
    plt.close(figure)
    text = buffer.getvalue()
    if text.startswith("<?xml"):
        text = text.partition("\n")[2]
    text = f"<!-- written by doc/row_waveforms.py at {commit(ROOT, SOURCES)} -->\n" + text
    ElementTree.fromstring(text)
    FIGURE.write_text(text)


# RUN

def main():
    sizes = cell.schematic_sizes()
    drawn = footer.sizes(benches.FOOTER)
    devices = disturb.footer_sizes(drawn["FOOT"], drawn["PARK"])
    runs = [(corner, word) for corner in CORNERS for word in WORDS]
    with tempfile.TemporaryDirectory(prefix="row-waveforms-") as scratch:
        with ThreadPoolExecutor(max_workers=jobs.count(None, min(4, len(runs)))) as pool:
            started = {run: pool.submit(bench, *run, Path(scratch) / f"{run[0]}_{run[1]}") for run in runs}
            modelled = {corner: equations(corner, sizes, devices) for corner in CORNERS}
            benched = {run: done.result() for run, done in started.items()}
    plot(benched, modelled)
    print(table(benched, modelled))


if __name__ == "__main__":
    main()
