import subprocess
import sys
from pathlib import Path

import pytest

from sevit import ncurve

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.001


def curve(corners, vdd=1.2):
    """(v(q), current) points every millivolt, straight lines through the (voltage, current) corners."""
    points = []
    for index in range(round(vdd / STEP) + 1):
        voltage = round(index * STEP, 6)
        for (v0, i0), (v1, i1) in zip(corners, corners[1:]):
            if voltage <= v1:
                points.append((voltage, i0 + (i1 - i0) * (voltage - v0) / (v1 - v0)))
                break
    return points


def write(folder, points):
    rows = [" v-sweep v(q) iq v(qb)"] + [f" {v:.8e} {v:.8e} {i:.8e} 0.0" for v, i in points]
    (folder / "ncurve.txt").write_text("\n".join(rows) + "\n")


def run_ncurve(folder):
    return subprocess.run([sys.executable, "-m", "sevit.ncurve", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# Five crossings at the places that the schematic gave at sf, -40 C and 1.2 V (design review R-5),
# with a second dip between B and C after the first.
def five(first_dip, second_dip, bump=2e-6, start=-120e-6):
    return curve([(0.0, start), (0.228, 0.0), (0.32, 50e-6), (0.404, 0.0), (0.48, first_dip), (0.559, 0.0),
                  (0.67, bump), (0.780, 0.0), (1.0, second_dip), (1.2, 0.0)])


@pytest.mark.parametrize("first_dip, second_dip", [(-4e-6, -1e-6), (-1e-6, -4e-6)])
def test_five_crossings(first_dip, second_dip):
    result = ncurve.measure(five(first_dip, second_dip))
    assert result.crossings == 5
    assert result.a == pytest.approx(0.228, abs=1e-6)
    assert result.b == pytest.approx(0.404, abs=1e-6)
    assert result.c == pytest.approx(1.2, abs=1e-6)
    assert result.svnm == pytest.approx(0.176, abs=1e-6)
    assert result.sinm == pytest.approx(50e-6, rel=1e-6)
    assert result.wtv == pytest.approx(0.796, abs=1e-6)
    assert result.wti == pytest.approx(-4e-6, rel=1e-6)


# SINM is taken before B and WTI after it. A bump between B and C taller than the peak before B,
# and a start below A deeper or shallower than the trough after B, must leave both figures alone.
# The current between A and B is positive by the crossing rule, so the only dip before B lies
# before A.
@pytest.mark.parametrize("bump, start", [(80e-6, -120e-6), (80e-6, -2e-6), (2e-6, -2e-6)],
                         ids=["tall_bump_deep_start", "tall_bump_shallow_start", "low_bump_shallow_start"])
def test_windows_part_at_b(bump, start):
    result = ncurve.measure(five(-4e-6, -1e-6, bump, start))
    assert result.crossings == 5
    assert result.b == pytest.approx(0.404, abs=1e-6)
    assert result.sinm == pytest.approx(50e-6, rel=1e-6)
    assert result.wti == pytest.approx(-4e-6, rel=1e-6)


# Two peaks between A and B, the taller one first and then second
@pytest.mark.parametrize("first, second", [(30e-6, 20e-6), (20e-6, 30e-6)])
def test_greatest_current_between_a_and_b(first, second):
    points = curve([(0.0, -100e-6), (0.2, 0.0), (0.3, first), (0.35, 10e-6), (0.4, second), (0.6, 0.0),
                    (0.9, -1e-6), (1.2, 0.0)])
    result = ncurve.measure(points)
    assert result.crossings == 3
    assert result.sinm == pytest.approx(30e-6, rel=1e-6)
    assert result.wti == pytest.approx(-1e-6, rel=1e-6)


def test_figures_printed(tmp_path):
    write(tmp_path, five(-4e-6, -1e-6))
    done = run_ncurve(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["svnm_mv"] == "176.00"
    assert figures["sinm_ua"] == "50.000"
    assert figures["wtv_mv"] == "796.00"
    assert figures["wti_ua"] == "-4.000"
    assert figures["crossings"] == "5"


# The end of the sweep closes the curve only when its current is within the 10 pA floor.
@pytest.mark.parametrize("end, closed", [(-0.9e-11, True), (-1.1e-11, False)])
def test_end_just_inside_and_outside_floor(end, closed):
    found = ncurve.crossings(curve([(0.0, -100e-6), (0.2, 0.0), (0.3, 30e-6), (0.6, 0.0), (0.9, -1e-6),
                                    (1.2, end)]))
    assert [round(crossing.voltage, 4) for crossing in found] == ([0.2, 0.6, 1.2] if closed else [0.2, 0.6])


@pytest.mark.parametrize("corners, message", [
    ([(0.0, -100e-6), (0.2, 0.0), (1.2, 50e-6)], "no middle crossing"),
    ([(0.0, -100e-6), (0.2, 0.0), (0.3, 30e-6), (0.6, 0.0), (1.2, -1e-6)], "no middle crossing"),
    ([(0.0, 100e-6), (0.2, 0.0), (0.3, -30e-6), (0.6, 0.0), (0.9, 1e-6), (1.2, 0.0)], "first crossing .* falls"),
    ([(0.0, -100e-6), (1.2, -1e-6)], "never crosses zero"),
])
def test_curve_without_three_states_fails(tmp_path, corners, message):
    with pytest.raises(ncurve.CurveError, match=message):
        ncurve.measure(curve(corners))
    write(tmp_path, curve(corners))
    done = run_ncurve(tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert "ncurve.txt" in done.stderr


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep v(q) v(qb)\n" + " 0.0 0.0 1.2\n" * 30, "no iq column"),
    (" v-sweep v(q) iq v(qb)\n" + " 0.0 0.0 1e-6\n" * 30, "3 columns, the header has 4"),
    (" v-sweep v(q) iq v(qb)\n" + " 0.0 0.0 nan 1.2\n" * 30, "not a finite number"),
    (" v-sweep v(q) iq v(qb)\n" + " 0.0 0.0 1e-6 x\n" * 30, "not a number"),
    (" v-sweep v(q) iq v(qb)\n" + "".join(f" {v} {v} -1e-6 0\n" for v in range(10)), "10 points"),
    (" v-sweep v(q) iq v(qb)\n" + "".join(f" {v} {1 - v / 30} -1e-6 0\n" for v in range(30)), "not swept upwards"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "ncurve.txt").write_text(text)
    done = run_ncurve(tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert message in done.stderr


def test_missing_file_fails(tmp_path):
    done = run_ncurve(tmp_path)
    assert done.returncode == 1 and "cannot be read" in done.stderr
