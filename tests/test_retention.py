import re
import subprocess
import sys
from pathlib import Path

import pytest

from sevit import retention
from sevit.wrdata import CurveError

ROOT = Path(__file__).resolve().parent.parent
TOP_MV, FLOOR_MV = 300, 50
WIDE, NARROW = 5e-3, 0.5e-3  # intended lobes, V

# A sweep step of 0.5 mV measures the lobes of 0.9 mV at 190 mV and 1.1 mV at 200 mV within 15 uV
# of their intended width.
SWEEP = 0.5e-3
RISING = "rising"  # a step whose read nodes end 1 mV above where they start


def inverter(low, high, vdd):
    """Piecewise-linear inverter: VDD below low, 0 above high, a straight line between."""
    return lambda x: vdd if x <= low else 0.0 if x >= high else vdd * (high - x) / (high - low)


def write_series(folder, lobes, step_mv=10):
    """Both halves of every supply step from 300 mV down to 50 mV, as the retention bench writes them.

    lobes(supply_mv) gives the (low, high) lobe of that step in volts, None for a cell whose
    curves cross once, or RISING for a cell whose read nodes rise by 1 mV over the sweep.
    """
    for index, supply_mv in enumerate(range(TOP_MV, FLOOR_MV - 1, -step_mv)):
        vdd = supply_mv / 1000
        pair = lobes(supply_mv)
        if pair is None:
            qb_inverter = q_inverter = inverter(-vdd, 2 * vdd, vdd)
        elif pair is RISING:
            qb_inverter = q_inverter = lambda x, vdd=vdd: 0.6 * vdd + 1e-3 * x / vdd
        else:
            low, high = pair
            qb_inverter, q_inverter = inverter(low, vdd - high, vdd), inverter(high, vdd - low, vdd)
        sweep = [round(point * SWEEP, 7) for point in range(round(vdd / SWEEP) + 1)]
        halves = {"q": [(x, qb_inverter(x), x) for x in sweep], "qb": [(q_inverter(y), y, y) for y in sweep]}
        for forced, points in halves.items():
            rows = [" v-sweep v(q) v(qb) v(vdd)"]
            rows += [f" {swept:.8e} {q:.8e} {qb:.8e} {vdd:.8e}" for q, qb, swept in points]
            (folder / f"step{index}_{forced}.txt").write_text("\n".join(rows) + "\n")


def narrowing(low_below, high_below):
    """Lobes of 5 mV, each narrowing to 0.5 mV under its own supply in mV."""
    return lambda supply_mv: (NARROW if supply_mv < low_below else WIDE,
                              NARROW if supply_mv < high_below else WIDE)


def run_retention(folder):
    return subprocess.run([sys.executable, "-m", "sevit.retention", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# HOLDING RUN
# One lobe narrows under 200 mV and the other under 150 mV, so the smaller lobe sets the limit.
@pytest.mark.parametrize("low_below, high_below", [(200, 150), (150, 200)], ids=["low_first", "high_first"])
def test_smaller_lobe_sets_the_limit(tmp_path, low_below, high_below):
    write_series(tmp_path, narrowing(low_below, high_below))
    found = retention.figures(tmp_path)
    assert found["drv_mv"] == 200
    assert found["steps"] == 26


# 1.1 mV at 200 mV holds and 0.9 mV at 190 mV does not
@pytest.mark.parametrize("swap", [False, True], ids=["low_narrow", "high_narrow"])
def test_lobe_just_over_the_limit_holds(tmp_path, swap):
    edge = {200: 1.1e-3, 190: 0.9e-3}

    def lobes(supply_mv):
        narrow = edge.get(supply_mv, WIDE if supply_mv > 200 else NARROW)
        return (WIDE, narrow) if swap else (narrow, WIDE)

    write_series(tmp_path, lobes)
    found = retention.figures(tmp_path)
    assert found["drv_mv"] == 200
    narrow, wide = ("drv_snm_high_mv", "drv_snm_low_mv") if swap else ("drv_snm_low_mv", "drv_snm_high_mv")
    assert found[narrow] == pytest.approx(1.1, abs=0.1)
    assert found[wide] == pytest.approx(5.0, abs=0.1)


# the cell holds again from 240 mV to 150 mV, but the run from the top ends at 250 mV
def test_run_ends_at_the_first_failing_step(tmp_path):
    def lobes(supply_mv):
        return (NARROW, WIDE) if supply_mv == 250 else narrowing(150, 150)(supply_mv)

    write_series(tmp_path, lobes)
    assert retention.figures(tmp_path)["drv_mv"] == 260


# the step at 190 mV breaks a run that holds again from 180 mV to 100 mV
@pytest.mark.parametrize("broken", [None, (NARROW, WIDE)], ids=["monostable", "small_lobe"])
def test_monostable_step_ends_the_run(tmp_path, broken):
    def lobes(supply_mv):
        return broken if supply_mv == 190 else None if supply_mv < 100 else (WIDE, WIDE)

    write_series(tmp_path, lobes)
    assert retention.figures(tmp_path)["drv_mv"] == 200


# A half whose read node does not fall holds no state. Below the break it changes nothing, at the
# top the cell has no retention voltage, and inside the run it ends the run.
@pytest.mark.parametrize("rising_mv, drv_mv", [(100, 200), (60, 200), (250, 260)],
                         ids=["below_the_break", "next_to_the_floor", "inside_the_run"])
def test_rising_step_holds_nothing(tmp_path, rising_mv, drv_mv):
    def lobes(supply_mv):
        return RISING if supply_mv == rising_mv else narrowing(200, 150)(supply_mv)

    write_series(tmp_path, lobes)
    assert retention.figures(tmp_path)["drv_mv"] == drv_mv


def test_rising_top_step_fails(tmp_path):
    write_series(tmp_path, lambda supply_mv: RISING if supply_mv == TOP_MV else narrowing(200, 150)(supply_mv))
    with pytest.raises(CurveError, match="at the top supply, 0.3 V, the cell holds no two lobes"):
        retention.figures(tmp_path)


# BROKEN SERIES
def remove(*names):
    def damage(folder):
        for name in names:
            (folder / name).unlink()
    return damage


def rewrite(name, edit):
    def damage(folder):
        path = folder / name
        path.write_text(edit(path.read_text()))
    return damage


def resupply(volts, last_only=False):
    """Edit that writes volts into the v(vdd) column of every row, or of the last row only."""
    def edit(text):
        rows = text.splitlines()
        for index in range(len(rows) - 1 if last_only else 1, len(rows)):
            fields = rows[index].split()
            rows[index] = " " + " ".join(fields[:-1] + [f"{volts:.8e}"])
        return "\n".join(rows) + "\n"
    return edit


@pytest.mark.parametrize("damage, message", [
    (remove("step7_q.txt", "step7_qb.txt"), "step 7 is missing"),
    (remove("step7_qb.txt"), "step 7 is missing or has only one half"),
    (remove("step25_q.txt", "step25_qb.txt"), "the last step is at 0.06 V, the bench ends at 0.05 V"),
    (rewrite("step3_q.txt", lambda text: text.replace("2.70000000e-01", "supply", 1)),
     "step3_q.txt:2: not a number"),
    (rewrite("step3_qb.txt", lambda text: ""), "step3_qb.txt: empty"),
    (lambda folder: (folder / "step3_q.txt").write_text((folder / "step3_qb.txt").read_text()),
     r"step3_q.txt: v\(q\) is not swept upwards"),
    (rewrite("step3_qb.txt", resupply(0.28)), "step 3: the two halves were swept at 0.27 V and 0.28 V"),
    (rewrite("step3_q.txt", resupply(0.28)), "step 3: the two halves were swept at 0.28 V and 0.27 V"),
    (rewrite("step3_qb.txt", resupply(0.2700015)), "step 3: the two halves were swept at 0.27 V and 0.2700015 V"),
    (rewrite("step3_q.txt", resupply(0.271, last_only=True)), r"step3_q.txt: v\(vdd\) moves during the sweep"),
    (rewrite("step3_q.txt", resupply(0.2700015, last_only=True)), r"step3_q.txt: v\(vdd\) moves during the sweep"),
], ids=["missing_step", "one_half", "last_step_removed", "garbled", "empty_file", "other_half", "qb_half_higher",
        "q_half_higher", "halves_just_apart", "supply_moves", "supply_moves_just_past"])
def test_broken_series_fails(tmp_path, damage, message):
    write_series(tmp_path, narrowing(200, 150))
    damage(tmp_path)
    with pytest.raises(CurveError, match=message):
        retention.figures(tmp_path)


@pytest.mark.parametrize("lobes, step_mv, message", [
    (narrowing(200, 150), 20, "step 1: the supply is 0.28 V, not 10 mV under step 0"),
    (narrowing(400, 150), 10, "no retention voltage"),
    (narrowing(0, 0), 10, "still holds at the floor"),
], ids=["step_of_20_mv", "top_fails", "holds_at_floor"])
def test_wrong_series_fails(tmp_path, lobes, step_mv, message):
    write_series(tmp_path, lobes, step_mv)
    with pytest.raises(CurveError, match=message):
        retention.figures(tmp_path)


# 0.5 uV between the halves and along one half is inside SETTLED
def test_supply_within_the_settling_limit_passes(tmp_path):
    write_series(tmp_path, narrowing(200, 150))
    rewrite("step3_qb.txt", resupply(0.2700005))(tmp_path)
    rewrite("step3_q.txt", resupply(0.2700005, last_only=True))(tmp_path)
    assert retention.figures(tmp_path)["drv_mv"] == 200


def test_empty_folder_fails(tmp_path):
    with pytest.raises(CurveError, match="no step files of the retention bench"):
        retention.figures(tmp_path)


# COMMAND LINE
def test_figures_printed(tmp_path):
    write_series(tmp_path, narrowing(200, 150))
    done = run_retention(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["drv_mv = 200.00", "drv_snm_low_mv = 5.00", "drv_snm_high_mv = 5.00",
                                        "steps = 26"]


def test_missing_step_exits_1(tmp_path):
    write_series(tmp_path, narrowing(200, 150))
    remove("step7_q.txt", "step7_qb.txt")(tmp_path)
    done = run_retention(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "sevit.retention:" in done.stderr
    assert "step 7 is missing" in done.stderr


# BENCH CONSTANTS
def test_constants_match_the_deck():
    deck = (ROOT / "benches/retention.sp").read_text()
    assert float(re.search(r"^\s*let floor_v = (\S+)$", deck, re.M)[1]) == retention.FLOOR
    assert float(re.search(r"^\s*let level = supply - (\S+) \* k$", deck, re.M)[1]) == retention.STEP
