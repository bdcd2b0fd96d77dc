import subprocess
import sys
from pathlib import Path

import pytest

from sevit import benches, ngspice, snm

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASES = Path(__file__).resolve().parent / "cases"
LATCH = {"XPU1": "QBN", "XPD1": "QBN", "XPU2": "QN", "XPD2": "QN"}  # gate each latch device gets


def noise_latch(netlist, path):
    """Write cell8t_noise: cell8t with the gates of the cross-coupled pair on two extra ports."""
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "cell8t_noise"
            line = " ".join(words + ["QN", "QBN"])
        elif words and words[0].upper() in LATCH:
            words[2] = LATCH[words[0].upper()]
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_deck(bias, path):
    """The series-noise-source deck with the read port biased as the bench under test has it."""
    text = (CASES / "latch_noise.sp").read_text()
    standby = ".param rwl_bias=0 vvss_bias={vdd}"
    assert standby in text
    path.write_text(text.replace(standby, bias))
    return path


# The read bench holds RWL at VDD and VVSS at 0, and the noise deck is biased the same way.
@pytest.mark.parametrize("bench, bias", [
    ("hold", ".param rwl_bias=0 vvss_bias={vdd}"),
    ("read", ".param rwl_bias={vdd} vvss_bias=0"),
])
def test_snm_against_noise_sources(tmp_path, bench, bias):
    figures = benches.run(bench, "tt", NETLIST, tmp_path / "bench")
    assert figures["crossings"] == 3

    latch = noise_latch(NETLIST, tmp_path / "cell8t_noise.spice")
    closed = ngspice.bench(noise_deck(bias, tmp_path / "noise.sp"), folder=tmp_path / "noise", netlists=[latch],
                           expect=["start_low", "start_high", "noise_low_mv", "noise_high_mv"])
    assert closed["start_low"] < 0.1 and closed["start_high"] > 1.1

    assert figures["snm_low_mv"] == pytest.approx(closed["noise_low_mv"], rel=0.05)
    assert figures["snm_high_mv"] == pytest.approx(closed["noise_high_mv"], rel=0.05)


# With no current into a gate at dc, the read stack cannot load QB, so the read butterfly is the
# hold butterfly. sf at -40 C has the smallest hold SNM. The read bench also prints the RBL
# current at Q = 0 of its first sweep, which shows that the read port conducts while it runs.
@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_read_snm_equals_hold(tmp_path, corner):
    hold = benches.run("hold", corner, NETLIST, tmp_path / "hold")
    read = benches.run("read", corner, NETLIST, tmp_path / "read")
    assert read["crossings"] == hold["crossings"] == 3
    assert read["snm_mv"] == pytest.approx(hold["snm_mv"], abs=1.0)

    stack = benches.run_deck(CASES / "read_current.sp", corner, NETLIST, expect=["iread_ua"])
    assert read["rbl_ua"] == pytest.approx(stack["iread_ua"], rel=0.01)


# LOW SUPPLY
def interpolate(points, x):
    """Linear interpolation through points sorted by x, None outside them."""
    if not points[0][0] <= x <= points[-1][0]:
        return None
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def largest_square(lower, upper):
    """Side of the largest square above the diagonal with its lower-left corner on one curve and
    the rest below the other.

    lower holds the corner points, upper is the bounding curve as (x, y) points sorted by x. This
    places squares in the Q, QB plane by bisection, apart from the turned axes of sevit.snm.
    """
    best = 0.0
    for x, y in lower:
        room = interpolate(upper, x)
        if x >= y or room is None or room < y:
            continue
        small, large = 0.0, upper[-1][0] - x
        for _ in range(40):
            side = (small + large) / 2
            top = interpolate(upper, x + side)
            small, large = (side, large) if top is not None and top >= y + side else (small, side)
        best = max(best, small)
    return best


def hold_at(vdd, folder, netlist):
    ngspice.bench(ROOT / "benches/hold.sp", folder=folder, netlists=[netlist], vdd=vdd)
    done = subprocess.run([sys.executable, "-m", "sevit.snm", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# At 0.15 V the butterfly of the starting cell still crosses three times. The squares are placed a second way, in the
# Q, QB plane: for the Q-low lobe above the diagonal, with the lower-left corner on the forced-QB
# curve and the upper-right corner under the forced-Q curve, and mirrored about Q = QB for the
# Q-high lobe. The curves open again beyond the outer crossings, and the open stretch beyond the
# Q-high crossing lies below the diagonal, so the search for the Q-low lobe never reaches it.
def test_hold_at_150_mv(tmp_path, start_netlist):
    figures = hold_at(0.15, tmp_path, start_netlist)
    assert figures["crossings"] == 3

    forced_q = sorted(snm.read_curve(tmp_path / "forced_q.txt", "q"))
    forced_qb = snm.read_curve(tmp_path / "forced_qb.txt", "qb")
    low = largest_square(forced_qb, forced_q)
    high = largest_square([(qb, q) for q, qb in forced_q], sorted((qb, q) for q, qb in forced_qb))
    assert figures["snm_low_mv"] == pytest.approx(1000 * low, abs=0.05)
    assert figures["snm_high_mv"] == pytest.approx(1000 * high, abs=0.05)
    assert 5.0 < figures["snm_mv"] < 8.0


# At 0.12 V the butterfly crosses once and the cell holds no state, although the curves still
# part by more than 10 mV beyond the crossing.
def test_hold_at_120_mv(tmp_path, start_netlist):
    figures = hold_at(0.12, tmp_path, start_netlist)
    assert figures["crossings"] == 1
    assert figures["snm_mv"] == figures["snm_low_mv"] == figures["snm_high_mv"] == 0.0

    gaps = snm.gaps(snm.read_curve(tmp_path / "forced_q.txt", "q"),
                    snm.read_curve(tmp_path / "forced_qb.txt", "qb"))
    assert max(abs(gap) for gap in gaps) > 0.01
