import bisect
import math
import sys
from collections import namedtuple
from pathlib import Path

from sevit.wrdata import CurveError, post, read_columns

CURVES = {"q": "forced_q.txt", "qb": "forced_qb.txt"}  # forced node, file the hold bench writes
MINIMUM_POINTS = 20

# Gaps under 10 uV in the turned axes count as zero. That is ten times ngspice's default voltage
# tolerance, so solver noise where the curves touch, or meet at a rail, draws no crossing.
GAP_FLOOR = 1e-5

Butterfly = namedtuple("Butterfly", "low high crossings")  # square sides in volts, crossing count


class NoFall(CurveError):
    """The read node of a half ends no lower than it starts, so the half is no inverter curve."""


def read_curve(path, forced, least_fall=0.5, columns=None):
    """Return the (v(q), v(qb)) points of one half of the butterfly, in sweep order.

    The read node must fall by least_fall times the span of the sweep, or NoFall is raised. Below
    the retention voltage an inverter has no gain, so the retention bench asks only that it falls.
    """
    if columns is None:
        columns = read_columns(path, ["v(q)", "v(qb)"], MINIMUM_POINTS)
    points = list(zip(columns["v(q)"], columns["v(qb)"]))

    # The forced node must rise through the sweep and the other node must fall, so a file left
    # over from the other half, or from a sweep that did not run, is refused here.
    index = 0 if forced == "q" else 1
    driven = [point[index] for point in points]
    read = [point[1 - index] for point in points]
    span = driven[-1] - driven[0]
    if span <= 0 or any(later < earlier for earlier, later in zip(driven, driven[1:])):
        raise CurveError(f"{path}: v({forced}) is not swept upwards")
    fall = read[0] - read[-1]
    if fall <= 0 or fall < span * least_fall:
        raise NoFall(f"{path}: the read node does not fall across the sweep, not an inverter curve")
    return points


def _rotated(points):
    turned = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points)
    abscissae, ordinates = [turned[0][0]], [turned[0][1]]
    for u, v in turned[1:]:
        if u > abscissae[-1]:
            abscissae.append(u)
            ordinates.append(v)
    return abscissae, ordinates


def _value(curve, u):
    abscissae, ordinates = curve
    index = min(max(bisect.bisect_right(abscissae, u), 1), len(abscissae) - 1)
    u0, u1 = abscissae[index - 1], abscissae[index]
    v0, v1 = ordinates[index - 1], ordinates[index]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def gaps(forced_q, forced_qb):
    """Vertical gap between the two halves of the butterfly in axes turned by 45 degrees.

    Both curves are given as (v(q), v(qb)) points. The gap is the forced-Q curve minus the
    forced-QB curve, at every breakpoint of either curve inside the range that they share. Both
    curves are piecewise linear, so the gap changes sign and is widest only at these points.
    """
    first, second = _rotated(forced_q), _rotated(forced_qb)
    start = max(first[0][0], second[0][0])
    end = min(first[0][-1], second[0][-1])
    if end <= start:
        raise CurveError("the two curves share no range")
    grid = sorted({u for u in first[0] + second[0] if start <= u <= end} | {start, end})
    return [_value(first, u) - _value(second, u) for u in grid]


def closed_lobes(gaps):
    """Largest squares in the closed lobes of a butterfly, and the number of crossings.

    The diagonal of a square between two falling curves is vertical in the turned axes, so its
    side is the gap over the square root of two. A lobe is the stretch between two neighbouring
    crossings, and the first and the last closed lobe hold the Q-low and the Q-high state. The
    forced-Q curve lies above in the first and below in the last. Beyond the outer crossings the
    curves open again, and a gap there bounds no square.
    """
    # RUNS OF ONE SIGN
    # Zeros between two runs of the same sign are a touch, not a crossing.
    runs = []
    for index, gap in enumerate(gaps):
        sign = 1 if gap > GAP_FLOOR else -1 if gap < -GAP_FLOOR else 0
        if sign == 0:
            continue
        if runs and runs[-1][0] == sign:
            runs[-1][2] = index
        else:
            runs.append([sign, index, index])
    if not runs:
        return Butterfly(0.0, 0.0, 0)

    # CROSSINGS
    # A gap that is zero at the edge of the shared range closes the lobe there, as the curves of
    # a cell whose stable points lie on the rails do.
    closed_start = abs(gaps[0]) <= GAP_FLOOR
    closed_end = abs(gaps[-1]) <= GAP_FLOOR
    crossings = len(runs) - 1 + closed_start + closed_end
    if crossings < 3:
        return Butterfly(0.0, 0.0, crossings)

    low_run = runs[0] if closed_start else runs[1]
    high_run = runs[-1] if closed_end else runs[-2]
    low = max(0.0, max(gaps[low_run[1]:low_run[2] + 1])) / math.sqrt(2)
    high = max(0.0, -min(gaps[high_run[1]:high_run[2] + 1])) / math.sqrt(2)
    return Butterfly(low, high, crossings)


def measure(forced_q, forced_qb):
    return closed_lobes(gaps(forced_q, forced_qb))


def figures(folder):
    """The hold bench's figures from the two halves that a bench run wrote into folder."""
    curves = {node: read_curve(Path(folder) / name, node) for node, name in CURVES.items()}
    return summary(measure(curves["q"], curves["qb"]))


def summary(result):
    return {"snm_mv": 1000 * min(result.low, result.high), "snm_low_mv": 1000 * result.low,
            "snm_high_mv": 1000 * result.high, "crossings": result.crossings}


def main(argv=None):
    return post("sevit.snm", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    raise SystemExit(main())
