import sys
from collections import namedtuple
from pathlib import Path

from sevit.wrdata import CurveError, post, read_columns

CURVE = "ncurve.txt"
MINIMUM_POINTS = 20

# Currents under 10 pA count as zero. That is ten times ngspice's default current tolerance, so
# solver noise near a crossing, or the pA left at the end of the sweep, draws no extra crossing.
CURRENT_FLOOR = 1e-11

Crossing = namedtuple("Crossing", "voltage rising")
NCurve = namedtuple("NCurve", "a b c svnm sinm wtv wti crossings")  # volts and amperes


def read_curve(path):
    """Return (v(q), current into Q) points of the N-curve, in sweep order."""
    columns = read_columns(path, ["v(q)", "iq"], MINIMUM_POINTS)
    voltages = columns["v(q)"]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise CurveError(f"{path}: v(q) is not swept upwards")
    return list(zip(voltages, columns["iq"]))


def crossings(points):
    """Zero crossings of the current, linear between neighbouring sweep points.

    Points whose current lies within the floor count as zero. A crossing through such points is
    placed in the middle of them, and a curve that ends within the floor closes there, as the
    N-curve of a cell does at the rail, and that end counts as a crossing.
    """
    signed = [index for index, (_, current) in enumerate(points) if abs(current) > CURRENT_FLOOR]
    found = []
    for before, after in zip(signed, signed[1:]):
        (v0, i0), (v1, i1) = points[before], points[after]
        if (i0 > 0) == (i1 > 0):
            continue
        if after == before + 1:
            voltage = v0 + (v1 - v0) * i0 / (i0 - i1)
        else:
            voltage = (points[before + 1][0] + points[after - 1][0]) / 2
        found.append(Crossing(voltage, i1 > 0))
    if signed and signed[-1] < len(points) - 1:
        voltage = (points[signed[-1] + 1][0] + points[-1][0]) / 2
        found.append(Crossing(voltage, points[signed[-1]][1] < 0))
    return found


def measure(points):
    """N-curve figures from the first crossing A, the first later crossing B of the other sense,
    and the last crossing C.

    The current is the current pushed into Q by the sweep source. The cell restores Q at A, so the
    current must rise through zero there. A curve whose crossings cannot give A, B and C in that
    order is refused, never reported as a figure.
    """
    found = crossings(points)
    if not found:
        raise CurveError("the current never crosses zero")
    a = found[0]
    if not a.rising:
        raise CurveError(f"the first crossing at {a.voltage:.4f} V falls, so Q is not held there")
    after = [crossing for crossing in found[1:] if crossing.rising != a.rising]
    if not after or found[-1].voltage <= after[0].voltage:
        raise CurveError(f"{len(found)} crossing(s), no middle crossing between A and C")
    b, c = after[0], found[-1]

    first = [current for voltage, current in points if a.voltage <= voltage <= b.voltage]
    second = [current for voltage, current in points if b.voltage <= voltage <= c.voltage]
    return NCurve(a.voltage, b.voltage, c.voltage, b.voltage - a.voltage, max(first, default=0.0),
                  c.voltage - b.voltage, min(second, default=0.0), len(found))


def figures(folder):
    """The N-curve bench's figures from the curve that a bench run wrote into folder."""
    path = Path(folder) / CURVE
    points = read_curve(path)
    try:
        result = measure(points)
    except CurveError as error:
        raise CurveError(f"{path}: {error}") from None
    return summary(result)


def summary(result):
    return {"svnm_mv": 1000 * result.svnm, "sinm_ua": 1e6 * result.sinm, "wtv_mv": 1000 * result.wtv,
            "wti_ua": 1e6 * result.wti, "crossings": result.crossings, "a_mv": 1000 * result.a,
            "b_mv": 1000 * result.b, "c_mv": 1000 * result.c}


def main(argv=None):
    return post("sevit.ncurve", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    raise SystemExit(main())
