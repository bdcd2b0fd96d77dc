"""Write fit_excerpt.txt, a small text excerpt of the tt table of `sevit fit`, for the reader's tests.

Run `make fit` first, then `python tests/cases/fit_excerpt.py` from the project folder with the
venv's Python. tests/test_model.py turns the excerpt back into a table file with the writer of
sevit.fit, so that the committed case stays text.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = Path(__file__).resolve().parent / "fit_excerpt.txt"
SIZES = [("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 0.42, 0.25)]
RAISE = (0.0, 0.05)
GATE = (0.7, 1.2)
DRAIN = (0.0, 0.2)


def pick(axis, span):
    return np.flatnonzero((axis >= span[0] - 1e-9) & (axis <= span[1] + 1e-9))


def numbers(values):
    return " ".join(f"{value:.9g}" for value in values)


def excerpt(source):
    with np.load(source) as table:
        arrays = {name: table[name] for name in table.files}
    header = json.loads(str(arrays["header"]))
    header["excerpt"] = f"tests/cases/fit_excerpt.py from build/fit/{source.name}"
    steps, gates, drains = (pick(arrays[name], span) for name, span in
                            (("raise", RAISE), ("gate", GATE), ("drain", DRAIN)))
    devices = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")

    lines = ["# written by tests/cases/fit_excerpt.py from the tt table of sevit fit",
             "header " + json.dumps(header, sort_keys=True),
             "raise " + numbers(arrays["raise"][steps]),
             "gate " + numbers(arrays["gate"][gates]),
             "drain " + numbers(arrays["drain"][drains])]
    for device, w, l in SIZES:
        found = [index for index, (kind, width, length) in
                 enumerate(zip(arrays["device"], arrays["width"], arrays["length"]))
                 if devices[kind] == device and abs(width - w) < 1e-6 and abs(length - l) < 1e-6]
        size = found[0]
        lines.append(f"size {device} {w:g} {l:g}")
        for step in steps:
            for gate in gates:
                lines.append(f"current {arrays['raise'][step]:g} {arrays['gate'][gate]:g} "
                             + numbers(arrays["current"][size, step, gate, drains]))
        for gate in gates:
            lines.append(f"gate_capacitance {arrays['gate'][gate]:g} "
                         + numbers(arrays["gate_capacitance"][size, gate, drains]))
        lines.append("drain_capacitance " + numbers(arrays["drain_capacitance"][size, drains]))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/fit/tt.npz"
    OUTPUT.write_text(excerpt(source))
    print(f"wrote {OUTPUT}")
