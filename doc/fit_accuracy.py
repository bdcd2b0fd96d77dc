"""Write doc/fit_accuracy.md: the tables of build/fit against direct ngspice operating points.

Run `make fit-menu` first, because the sizes are drawn from the whole menu, then `python doc/fit_accuracy.py` from the project folder with the venv's
Python. Biases and sizes are drawn with a fixed seed, one ngspice process a corner.
"""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sevit import fit, jobs, model  # noqa: E402

OUTPUT = ROOT / "doc/fit_accuracy.md"
SEED = 5
COUNT = 40
REGIONS = [("off", 0.0, 0.1), ("subthreshold", 0.1, 0.28), ("near threshold", 0.28, 0.32),
           ("moderate", 0.32, 0.8), ("strong", 0.8, 1.3)]


def draw(corner, generator, menu):
    points = []
    for device in fit.CHANNEL:
        widths, lengths = menu[device]
        for region, low, high in REGIONS:
            for _ in range(COUNT):
                raised = generator.uniform(0.0, 0.5)
                vgs = generator.uniform(low, min(high, 1.44 - raised))
                vds = generator.uniform(0.005, 1.35 - raised)
                w, l = generator.choice(widths), generator.choice(lengths)
                points.append((region, (device, float(w), float(l), vgs, vds, raised)))
    return points


def measure(corner, points):
    table = model.table(corner)
    biases = [bias for _, bias in points]
    direct = fit.operating_points(corner, biases, folder=ROOT / f"build/fit/accuracy/{corner}")
    interpolated = np.array([table.current(*bias) for bias in biases])
    return np.abs(interpolated / direct - 1)


def main():
    menu = fit.load_menu()
    corners = list(model.corners())
    drawn = {corner: draw(corner, np.random.default_rng([SEED, index]), menu) for index, corner in enumerate(corners)}
    with ThreadPoolExecutor(max_workers=jobs.count()) as pool:
        errors = dict(zip(corners, pool.map(lambda corner: measure(corner, drawn[corner]), corners)))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    lines = [f"<!-- written by doc/fit_accuracy.py at commit {commit}; do not edit -->",
             "# Accuracy of the fit tables", "",
             f"Largest and mean error of the interpolated drain current against a direct ngspice operating"
             f" point, in %. Each cell holds {COUNT} biases of each device type ({3 * COUNT} in all), drawn with"
             f" seed {SEED} at random menu sizes, VGS in the region's range, VDS from 5 mV up to a drain at 1.35 V"
             " and a source raise from 0 to 0.5 V.", "",
             "| corner | " + " | ".join(region for region, _, _ in REGIONS) + " |",
             "|---|" + "---|" * len(REGIONS)]
    for corner in corners:
        cells = []
        for region, _, _ in REGIONS:
            chosen = np.array([point[0] == region for point in drawn[corner]])
            cells.append(f"{100 * errors[corner][chosen].max():.2f} / {100 * errors[corner][chosen].mean():.2f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    worst = max(((corner, point, error) for corner in corners for point, error in zip(drawn[corner], errors[corner])),
                key=lambda item: item[2])
    device, w, l, vgs, vds, raised = worst[1][1]
    lines += ["", f"The largest error, {100 * worst[2]:.2f} %, is at {worst[0]} on {device} {w:.2f}/{l:.2f} with"
              f" VGS {vgs:.3f} V, VDS {vds:.3f} V and a source raise of {raised:.3f} V."]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
