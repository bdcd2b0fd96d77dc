"""Write the synthetic butterflies under butterflies/, one folder each, in the hold bench's format.

Run from anywhere with `python3 tests/cases/butterflies.py`. Every file written starts with a
comment line that names this script.
"""
import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "butterflies"
STEP = 0.005


def sigmoid(gain, threshold=0.6, vdd=1.2):
    """Inverter curve with the given small-signal gain at its threshold."""
    return lambda x: vdd / (1 + math.exp(4 * gain * (x - threshold) / vdd))


def piecewise(*corners):
    """Straight lines through the (input, output) corners, flat beyond the first and last."""
    def curve(x):
        if x <= corners[0][0]:
            return corners[0][1]
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            if x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        return corners[-1][1]
    return curve


# NAME: (inverter driving QB from Q, inverter driving Q from QB, VDD)
CASES = {
    "gain_0.6": (sigmoid(0.6), sigmoid(0.6), 1.2),
    "gain_1.02": (sigmoid(1.02), sigmoid(1.02), 1.2),
    "gain_1.1": (sigmoid(1.1), sigmoid(1.1), 1.2),
    "gain_1.5": (sigmoid(1.5), sigmoid(1.5), 1.2),
    # the Q inverter switches at 0.1 V, so the curves meet only near Q low and QB high
    "skewed": (sigmoid(3.0), sigmoid(3.0, threshold=0.1), 1.2),
    # The Q inverter is a straight line through the kink (0.5, 0.6) of the QB inverter, and both
    # of its slopes lie outside the QB inverter's, so the curves touch there without crossing.
    # They cross once more, at (0.1, 1.0) on the edge of the sweep.
    "touch": (piecewise((0.3, 1.0), (0.5, 0.6), (0.7, 0.0)),
              piecewise((0.0, 0.68), (0.6, 0.5), (1.0, 0.1)), 1.0),
}


def rows(points, forced):
    lines = [f"* written by tests/cases/butterflies.py, v(q{'b' if forced else ''}) forced",
             " v-sweep         v(q)            v(qb)"]
    lines += [f" {point[forced]:.8e}  {point[0]:.8e}  {point[1]:.8e} " for point in points]
    return "\n".join(lines) + "\n"


def main():
    for name, (drive_qb, drive_q, vdd) in CASES.items():
        sweep = [round(index * STEP, 6) for index in range(round(vdd / STEP) + 1)]
        folder = FOLDER / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "forced_q.txt").write_text(rows([(x, drive_qb(x)) for x in sweep], 0))
        (folder / "forced_qb.txt").write_text(rows([(drive_q(y), y) for y in sweep], 1))
        print(f"wrote {folder}")


if __name__ == "__main__":
    main()
