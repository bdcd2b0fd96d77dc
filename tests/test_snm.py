import subprocess
import sys
from pathlib import Path

import pytest

from sevit import snm

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.001


def inverter(low, high, vdd):
    """Piecewise-linear inverter: VDD below low, 0 above high, a straight line between."""
    return lambda x: vdd if x <= low else 0.0 if x >= high else vdd * (high - x) / (high - low)


def sweep(vdd):
    return [round(index * STEP, 6) for index in range(round(vdd / STEP) + 1)]


def butterfly(q_inverter, qb_inverter, vdd):
    """The two halves as the hold bench writes them, as (v(q), v(qb)) points."""
    forced_q = [(x, qb_inverter(x)) for x in sweep(vdd)]
    forced_qb = [(q_inverter(y), y) for y in sweep(vdd)]
    return forced_q, forced_qb


def mirrored(forced_q, forced_qb):
    return [(y, x) for x, y in forced_qb], [(y, x) for x, y in forced_q]


def write(folder, forced_q, forced_qb):
    for points, name, forced in ((forced_q, "forced_q.txt", 0), (forced_qb, "forced_qb.txt", 1)):
        rows = [" v-sweep v(q) v(qb)"] + [f" {point[forced]:.8e} {point[0]:.8e} {point[1]:.8e}" for point in points]
        (folder / name).write_text("\n".join(rows) + "\n")


def run_snm(folder):
    return subprocess.run([sys.executable, "-m", "sevit.snm", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# EQUAL LOBES
# VDD = 1 V, both inverters flat at the rails and linear from 0.3 V to 0.7 V. In the Q-low lobe
# the square [0, 0.3] x [0.7, 1.0] has its left edge on the QB-forced curve (Q = 0 for QB >= 0.7)
# and its top edge on the Q-forced curve (QB = 1 for Q <= 0.3). Moving the lower-left corner along
# QB = 0.7 - 0.4 Q to Q = x0 gives a side of 0.3 - 0.6 x0, so 300 mV is the largest. Both
# lobes are mirror images.
def test_equal_lobes():
    curves = butterfly(inverter(0.3, 0.7, 1.0), inverter(0.3, 0.7, 1.0), 1.0)
    low, high = snm.lobes(*curves)
    assert low == pytest.approx(0.300, abs=1e-6)
    assert high == pytest.approx(0.300, abs=1e-6)


# UNEQUAL LOBES
# VDD = 1.2 V. QB = f(Q) is linear from 0.4 V to 0.8 V (slope -3), Q = g(QB) is linear from
# 0.45 V to 0.55 V, so in the Q, QB plane it is the line QB = 0.55 - Q / 12.
# Q-low lobe: lower-left corner (x0, 0.55 - x0 / 12) on g, upper-right corner on f, so
# 0.55 - x0 / 12 + s = 3 (0.8 - x0 - s), 4 s = 1.85 - 35 x0 / 12, largest at x0 = 0: s = 462.5 mV.
# Q-high lobe: upper-right corner (1.2, 0.45) where g leaves the supply, lower-left corner on f,
# so 0.45 - s = 3 (0.8 - 1.2 + s), 4 s = 1.65: s = 412.5 mV.
def test_unequal_lobes():
    curves = butterfly(inverter(0.45, 0.55, 1.2), inverter(0.4, 0.8, 1.2), 1.2)
    low, high = snm.lobes(*curves)
    assert low == pytest.approx(0.4625, abs=1e-6)
    assert high == pytest.approx(0.4125, abs=1e-6)


def test_unequal_lobes_mirrored(tmp_path):
    curves = butterfly(inverter(0.45, 0.55, 1.2), inverter(0.4, 0.8, 1.2), 1.2)
    low, high = snm.lobes(*mirrored(*curves))
    assert low == pytest.approx(0.4125, abs=1e-6)
    assert high == pytest.approx(0.4625, abs=1e-6)

    write(tmp_path, *mirrored(*curves))
    done = run_snm(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["snm_mv = 412.50", "snm_low_mv = 412.50", "snm_high_mv = 462.50"]


# BROKEN CURVES
def truncate(folder):
    lines = (folder / "forced_qb.txt").read_text().splitlines()
    (folder / "forced_qb.txt").write_text("\n".join(lines[:10]) + "\n")


def garble(folder):
    text = (folder / "forced_q.txt").read_text()
    (folder / "forced_q.txt").write_text(text.replace("e-01", "e-0l", 1))


def drop_column(folder):
    lines = (folder / "forced_q.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:2])
    (folder / "forced_q.txt").write_text("\n".join(lines) + "\n")


def stale_half(folder):
    # a failed second sweep leaves wrdata writing the first half again
    (folder / "forced_qb.txt").write_text((folder / "forced_q.txt").read_text())


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "forced_qb.txt").unlink(),
    lambda folder: (folder / "forced_q.txt").write_text(""),
    lambda folder: (folder / "forced_q.txt").write_text("not a curve\n"),
    truncate, garble, drop_column, stale_half,
], ids=["missing", "empty", "no_header", "truncated", "garbled", "short_row", "stale_half"])
def test_broken_curve_fails(tmp_path, damage):
    write(tmp_path, *butterfly(inverter(0.45, 0.55, 1.2), inverter(0.4, 0.8, 1.2), 1.2))
    damage(tmp_path)
    done = run_snm(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "sevit.snm:" in done.stderr


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0
