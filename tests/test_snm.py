import subprocess
import sys
from pathlib import Path

import pytest

from sevit import snm

ROOT = Path(__file__).resolve().parent.parent
BUTTERFLIES = Path(__file__).resolve().parent / "cases/butterflies"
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
    low, high, crossings = snm.measure(*curves)
    assert crossings == 3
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
    low, high, crossings = snm.measure(*curves)
    assert crossings == 3
    assert low == pytest.approx(0.4625, abs=1e-6)
    assert high == pytest.approx(0.4125, abs=1e-6)


def test_unequal_lobes_mirrored():
    curves = butterfly(inverter(0.45, 0.55, 1.2), inverter(0.4, 0.8, 1.2), 1.2)
    low, high, crossings = snm.measure(*mirrored(*curves))
    assert crossings == 3
    assert low == pytest.approx(0.4125, abs=1e-6)
    assert high == pytest.approx(0.4625, abs=1e-6)


# snm_mv is the smaller lobe, whichever of the two it is
@pytest.mark.parametrize("flip, printed", [
    (False, ["snm_mv = 412.50", "snm_low_mv = 462.50", "snm_high_mv = 412.50", "crossings = 3"]),
    (True, ["snm_mv = 412.50", "snm_low_mv = 412.50", "snm_high_mv = 462.50", "crossings = 3"]),
], ids=["high_smaller", "low_smaller"])
def test_unequal_lobes_printed(tmp_path, flip, printed):
    curves = butterfly(inverter(0.45, 0.55, 1.2), inverter(0.4, 0.8, 1.2), 1.2)
    write(tmp_path, *(mirrored(*curves) if flip else curves))
    done = run_snm(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:4] == printed


# SYNTHETIC BUTTERFLIES
# Written by tests/cases/butterflies.py. The sigmoid cases are VDD / (1 + exp(4 gain (x - 0.6) / VDD))
# on both sides at 1.2 V. Their closed lobes were found apart from sevit, on a grid of 400,000
# points: 11.17 mV at gain 1.1, 83.02 mV at gain 1.5 and 1.10 mV at gain 1.02. At gain 0.6 the
# curves cross once, in the middle, and the cell holds no state.
@pytest.mark.parametrize("name, snm_mv, crossings, tolerance", [
    ("gain_0.6", 0.0, 1, 0.0),
    ("gain_1.02", 1.1, 3, 0.2),
    ("gain_1.1", 11.2, 3, 1.0),
    ("gain_1.5", 83.0, 3, 1.0),
    ("skewed", 0.0, 1, 0.0),
    ("touch", 0.0, 1, 0.0),
])
def test_synthetic_butterfly(name, snm_mv, crossings, tolerance):
    done = run_snm(BUTTERFLIES / name)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["snm_mv"]) == pytest.approx(snm_mv, abs=tolerance)
    assert float(figures["snm_low_mv"]) == pytest.approx(snm_mv, abs=tolerance)
    assert float(figures["snm_high_mv"]) == pytest.approx(snm_mv, abs=tolerance)
    assert int(figures["crossings"]) == crossings


def test_cases_match_their_generator(tmp_path):
    script = (BUTTERFLIES.parent / "butterflies.py").read_text()
    copy = tmp_path / "butterflies.py"
    copy.write_text(script)
    subprocess.run([sys.executable, str(copy)], check=True, capture_output=True)
    for case in BUTTERFLIES.iterdir():
        for name in ("forced_q.txt", "forced_qb.txt"):
            assert (tmp_path / "butterflies" / case.name / name).read_text() == (case / name).read_text()


# GAP SERIES
# Gaps in volts along the turned axis. The floor is 10 uV, so each pair of cases sits just inside
# and just past it.
FLOOR = snm.GAP_FLOOR
ROOT2 = 2 ** 0.5


@pytest.mark.parametrize("dip, crossings, high", [
    (-0.8 * FLOOR, 1, 0.0),
    (-1.2 * FLOOR, 3, 1.2 * FLOOR / ROOT2),
], ids=["touch", "crossing"])
def test_dip_against_floor(dip, crossings, high):
    result = snm.closed_lobes([0.0, 0.01, 0.02, 0.01, dip, 0.01, 0.02])
    assert result.crossings == crossings
    assert result.high == pytest.approx(high, rel=1e-9)
    assert result.low == (0.02 / ROOT2 if crossings == 3 else 0.0)


@pytest.mark.parametrize("edge, crossings, side", [
    (0.9 * FLOOR, 3, 0.01 / ROOT2),
    (1.1 * FLOOR, 1, 0.0),
], ids=["closed", "open"])
def test_edge_against_floor(edge, crossings, side):
    result = snm.closed_lobes([edge, 0.01, -0.01, -edge])
    assert result == (side, side, crossings)


@pytest.mark.parametrize("gaps, low, high", [
    ([0.0, 0.03, -0.01, 0.01, -0.02, 0.0], 0.03, 0.02),
    ([0.0, 0.02, -0.01, 0.01, -0.03, 0.0], 0.02, 0.03),
], ids=["low_wider", "high_wider"])
def test_five_crossings_take_the_outer_lobes(gaps, low, high):
    result = snm.closed_lobes(gaps)
    assert result.crossings == 5
    assert (result.low, result.high) == pytest.approx((low / ROOT2, high / ROOT2))


@pytest.mark.parametrize("gaps, low, high", [
    ([-0.05, 0.02, -0.03, 0.05], 0.02, 0.03),
    ([-0.05, 0.03, -0.02, 0.05], 0.03, 0.02),
], ids=["low_narrower", "high_narrower"])
def test_open_ends_are_not_measured(gaps, low, high):
    result = snm.closed_lobes(gaps)
    assert result.crossings == 3
    assert (result.low, result.high) == pytest.approx((low / ROOT2, high / ROOT2))


def test_lobe_of_the_wrong_sense_gives_zero():
    result = snm.closed_lobes([0.0, -0.01, 0.02, -0.01, 0.0])
    assert result == (0.0, 0.01 / ROOT2, 4)


def test_coinciding_curves_give_zero():
    assert snm.closed_lobes([0.0, 0.5 * FLOOR, -0.5 * FLOOR, 0.0]) == (0.0, 0.0, 0)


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
    lambda folder: (folder / "forced_q.txt").write_text("* comment only\n"),
    lambda folder: (folder / "forced_q.txt").write_text("not a curve\n"),
    truncate, garble, drop_column, stale_half,
], ids=["missing", "empty", "comment_only", "no_header", "truncated", "garbled", "short_row", "stale_half"])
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
