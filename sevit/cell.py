import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from sevit import model, ncurve, netlist, retention, snm

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
DEVICES = ("PU1", "PU2", "PD1", "PD2", "PG1", "PG2", "RA", "RD")
KINDS = {"PU": "pfet_01v8", "PD": "nfet_01v8", "PG": "nfet_01v8", "RA": "nfet_01v8_lvt", "RD": "nfet_01v8_lvt"}

# Pull-up, pull-down and write access device of each storage node
HALVES = {"qb": ("PU2", "PD2", "PG2"), "q": ("PU1", "PD1", "PG1")}

# SOLVER
POINTS = 121  # forced-node points of each butterfly half
NCURVE_POINTS = 241
SEARCH_POINTS = 41  # points of each half where only the crossings and small lobes count
BISECTIONS = 4
SECANTS = 4
WAYS = 7  # tries a round in the searches for the write trip and the retention voltage
TRIP_ROUNDS = 4
JUNCTION_GRID = np.arange(0, 1351) / 1000  # reverse biases of the junction samples, V

Size = namedtuple("Size", "kind w l")


class CellError(ValueError):
    pass


# SIZES

def sizes(pu, pd, pg, ra, rd):
    """Sizes of the eight devices from (W, L) pairs in um, the latch pairs moved together."""
    pairs = {"PU": pu, "PD": pd, "PG": pg, "RA": ra, "RD": rd}
    found = {}
    for name in DEVICES:
        w, l = pairs[name[:2]]
        found[name] = Size(KINDS[name[:2]], float(w), float(l))
    return found


def schematic_sizes(path=NETLIST):
    """Sizes of the eight devices as xschem wrote them into the cell's netlist."""
    try:
        cell = netlist.read(path, "cell8t")
    except netlist.NetlistError as error:
        raise CellError(f"{path}: {error}; run `make netlist` first") from None
    missing = [name for name in DEVICES if name not in cell.devices]
    if missing:
        raise CellError(f"{path}: cell8t has no {', '.join(missing)}")
    found = {}
    for name in DEVICES:
        device = cell.devices[name]
        if device.kind != KINDS[name[:2]]:
            raise CellError(f"{path}: {name} is {device.kind}, the equations know it as {KINDS[name[:2]]}")
        if device.nf != 1 or device.mult != 1:
            raise CellError(f"{path}: {name} has nf={device.nf} and mult={device.mult}, the equations take one finger")
        found[name] = Size(device.kind, device.w, device.l)
    return found


# ROOTS

def falling_root(function, low, high, bisections=BISECTIONS, secants=SECANTS):
    """Where a function that falls through zero between low and high crosses it, elementwise.

    A few halvings bring the bracket near the root, then Illinois steps (regula falsi that halves
    the value kept at an end that stays twice) close it. The counts are fixed.
    """
    low, high = (np.array(bound, dtype=float) for bound in np.broadcast_arrays(low, high))
    ends = function(np.stack([low, high]))
    f_low, f_high = ends[0], ends[1]
    for _ in range(bisections):
        middle = (low + high) / 2
        value = function(middle)
        above = value > 0
        low, f_low = np.where(above, middle, low), np.where(above, value, f_low)
        high, f_high = np.where(above, high, middle), np.where(above, f_high, value)

    kept = np.zeros(low.shape)
    for _ in range(secants):
        guess = _falsi(low, high, f_low, f_high)
        value = function(guess)
        above = np.asarray(value) > 0
        f_high = np.where(above & (kept > 0), f_high / 2, f_high)
        f_low = np.where(~above & (kept < 0), f_low / 2, f_low)
        low, f_low = np.where(above, guess, low), np.where(above, value, f_low)
        high, f_high = np.where(above, high, guess), np.where(above, f_high, value)
        kept = np.where(above, 1.0, -1.0)
    return _falsi(low, high, f_low, f_high)


def _falsi(low, high, f_low, f_high):
    span = f_low - f_high
    with np.errstate(invalid="ignore", divide="ignore"):
        guess = low + (high - low) * f_low / span
    guess = np.where((span > 0) & np.isfinite(guess), guess, (low + high) / 2)
    return np.clip(guess, low, high)


def _bracket(tried, held):
    """The last tried value of each row that holds, with every one before it, and the next one."""
    last = np.argmin(np.concatenate([held, np.zeros((len(held), 1), bool)], axis=1), axis=1)
    rows = np.arange(len(tried))
    return tried[rows, np.maximum(last - 1, 0)], tried[rows, np.minimum(last, tried.shape[1] - 1)]


# THE CELL AT ONE CORNER

class Cell:
    """cell8t at one corner of the limits file, worked out on the fit tables.

    Every figure is named and measured as the bench that it stands for names and measures it.
    """

    def __init__(self, corner, cell_sizes, folder=None, limits=model.LIMITS):
        self.corner = corner
        self.table = model.table(corner, folder, limits=limits)
        self.vdd = float(model.corners(limits)[corner]["vdd"])
        missing = [name for name in DEVICES if name not in cell_sizes]
        if missing:
            raise CellError(f"no size for {', '.join(missing)}")
        self.sizes = {name: Size(*cell_sizes[name]) for name in DEVICES}
        for size in self.sizes.values():
            self.table.index(size.kind, size.w, size.l)
        self._junctions = {}
        self.symmetric = all(self.sizes[f"{kind}1"] == self.sizes[f"{kind}2"] for kind in ("PU", "PD", "PG"))

    def _current(self, name, vgs, vds, vsb=0.0):
        size = self.sizes[name]
        return self.table.current(size.kind, size.w, size.l, vgs, vds, vsb)

    def _channel(self, name, vg, vd, vs):
        size = self.sizes[name]
        return self.table.channel_current(size.kind, size.w, size.l, vg, vd, vs)

    def _junction(self, name, reverse):
        """Leakage of one diffusion of a device to its body, at a reverse bias in V.

        The table holds the drain current, which carries the drain junction. At VDS = 0 on a raised
        source the channel is idle and the junction is all that flows. It is sampled every 1 mV,
        because a write access device needs it at every point of every solve.
        """
        if name not in self._junctions:
            size = self.sizes[name]
            self._junctions[name] = self.table.current(size.kind, size.w, size.l, -JUNCTION_GRID, 0.0, JUNCTION_GRID)
        return np.interp(reverse, JUNCTION_GRID, self._junctions[name])

    def _access(self, name, wwl, line, node):
        """Current from the bit line into a storage node through its write access device.

        With the line above the node the table reads the line as the drain, so its current also
        holds the junction of the line's diffusion, which leaks to the body and never reaches the
        node, and the node's own diffusion leaks to the body as well.
        """
        current = self._channel(name, wwl, line, node)
        upward = line >= node
        return np.where(upward, current - self._junction(name, line) - self._junction(name, node), current)

    # STORAGE NODES

    def _into_node(self, free, forced, node, supply, wwl, line):
        """Current into the free storage node at voltage node, the other node forced.

        The pull-up sees its n-well on the supply, so its table is read in magnitudes (VSG, VSD).
        """
        up, down, access = HALVES[free]
        return (self._current(up, supply - forced, supply - node)
                - self._current(down, forced, node)
                + self._access(access, wwl, line, node))

    def transfer(self, forced, supply, wwl, lines):
        """The free node of each half for forced values of the other node.

        lines gives the bit line of each half by free node ("q" takes WBL, "qb" takes WBLB). Every
        argument broadcasts against forced. A symmetric latch solves both halves at once.
        """
        shape = np.broadcast_shapes(*(np.shape(value) for value in (forced, supply, wwl, lines["q"], lines["qb"])))
        forced, supply, wwl = (np.broadcast_to(value, shape) for value in (forced, supply, wwl))
        if self.symmetric and np.array_equal(*np.broadcast_arrays(lines["q"], lines["qb"])):
            line = np.broadcast_to(lines["qb"], shape)
            solved = falling_root(lambda node: self._into_node("qb", forced, node, supply, wwl, line), 0.0, supply)
            return {"qb": solved, "q": solved}
        if self.symmetric:
            stacked = [np.stack([value, value]) for value in (forced, supply, wwl)]
            line = np.stack([np.broadcast_to(lines["qb"], shape), np.broadcast_to(lines["q"], shape)])
            solved = falling_root(lambda node: self._into_node("qb", stacked[0], node, stacked[1], stacked[2], line),
                                  0.0, stacked[1])
            return {"qb": solved[0], "q": solved[1]}
        return {free: falling_root(lambda node, free=free: self._into_node(free, forced, node, supply, wwl,
                                                                           np.broadcast_to(lines[free], shape)),
                                   0.0, supply)
                for free in ("qb", "q")}

    def butterflies(self, supply, wwl, wbl, wblb, points=POINTS):
        """The two halves of a batch of butterflies, one for each entry of the broadcast arguments.

        Each half is a list of (v(q), v(qb)) points in sweep order, as snm.measure takes them.
        """
        supply, wwl, wbl, wblb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                       for value in (supply, wwl, wbl, wblb)))
        forced = supply[:, None] * np.linspace(0.0, 1.0, points)
        free = self.transfer(forced, supply[:, None], wwl[:, None], {"q": wbl[:, None], "qb": wblb[:, None]})
        return [(list(zip(forced[index], free["qb"][index])), list(zip(free["q"][index], forced[index])))
                for index in range(len(supply))]

    # FIGURES

    def hold(self, supply=None):
        """Hold SNM with both word lines low and every line that stands at VDD in standby at the supply."""
        supply = self.vdd if supply is None else supply
        forced_q, forced_qb = self.butterflies(supply, 0.0, supply, supply)[0]
        return snm.summary(snm.measure(forced_q, forced_qb))

    def read(self):
        """Read SNM with RWL at VDD and VVSS at 0.

        The read stack touches the latch only at the gate of RD, and the kit's models carry no
        gate current (igcmod = 0), so the latch sees the hold butterfly.
        """
        return self.hold()

    def write(self):
        """Word-line voltage at which each write flips the cell, and the margin to VDD.

        trip_q1 writes Q from 1 to 0 (WBL at 0), trip_q0 writes it from 0 to 1 (WBLB at 0). The
        stored state lasts while the butterfly crosses three times. Each round tries seven
        word-line voltages inside the bracket, so four rounds close it to VDD / 4096. A symmetric
        latch trips at the same voltage both ways, so only Q from 1 to 0 is worked out for it. A
        cell that holds no state with the word line low, or keeps it with the word line at VDD,
        has no trip and no margin (NaN).
        """
        vdd = self.vdd
        wbl, wblb = np.array([0.0, vdd])[:, None], np.array([vdd, 0.0])[:, None]
        if self.symmetric:
            wbl, wblb = wbl[:1], wblb[:1]

        def keeps(wwl):
            lines = (np.broadcast_to(line, wwl.shape).ravel() for line in (wbl, wblb))
            halves = self.butterflies(vdd, wwl.ravel(), *lines, SEARCH_POINTS)
            return np.array([snm.measure(*pair).crossings >= 3 for pair in halves]).reshape(wwl.shape)

        writes = len(wbl)
        tried = np.broadcast_to(np.linspace(0.0, vdd, WAYS + 2), (writes, WAYS + 2))
        held = keeps(tried)
        valid = held[:, 0] & ~held[:, -1]
        for _ in range(TRIP_ROUNDS - 1):
            low, high = _bracket(tried, held)
            tried = low[:, None] + (high - low)[:, None] * np.linspace(0.0, 1.0, WAYS + 2)
            held = keeps(tried[:, 1:-1])
            held = np.concatenate([np.ones((writes, 1), bool), held, np.zeros((writes, 1), bool)], axis=1)
        low, high = _bracket(tried, held)
        trips = np.where(valid, 1000 * (low + high) / 2, math.nan)
        trips = np.resize(trips, 2)
        trip = max(trips) if valid.all() else math.nan
        return {"trip_q1_mv": float(trips[0]), "trip_q0_mv": float(trips[1]), "trip_mv": float(trip),
                "margin_mv": float(1000 * vdd - trip), "margin_q1_mv": float(1000 * vdd - trips[0]),
                "margin_q0_mv": float(1000 * vdd - trips[1])}

    def ncurve(self, points=NCURVE_POINTS):
        """N-curve with WWL and both write bit lines at VDD, Q forced and QB left to the latch."""
        vdd = self.vdd
        q = np.linspace(0.0, vdd, points)
        qb = self.transfer(q, vdd, vdd, {"q": vdd, "qb": vdd})["qb"]
        pushed = (self._current("PD1", qb, q) - self._current("PU1", vdd - qb, vdd - q)
                  - self._access("PG1", vdd, vdd, q))
        return ncurve.summary(ncurve.measure(list(zip(q, pushed))))

    def retention(self):
        """Lowest supply, on the retention bench's 10 mV steps, down to which the cell holds both states.

        A step holds by the retention bench's rule (three crossings and a square of 1 mV in each
        lobe), with the word lines low and the other lines following the supply. Each round tries
        up to seven steps inside the bracket, and a tried step counts only if every tried step
        above it holds. A cell that fails at its own supply or holds at the floor has no figure
        (NaN).
        """
        count = math.floor((self.vdd - retention.FLOOR) / retention.STEP + 0.5)
        levels = np.round(self.vdd - retention.STEP * np.arange(count + 1), 9)
        found = {}

        def holds(steps):
            new = [step for step in steps if step not in found]
            if new:
                supply = levels[new]
                for step, halves in zip(new, self.butterflies(supply, 0.0, supply, supply, SEARCH_POINTS)):
                    found[step] = snm.measure(*halves)
            return np.array([retention.holds(found[step]) for step in steps])

        tried = np.unique(np.round(np.linspace(0, count, WAYS + 2)).astype(int))
        held = holds(tried)
        if not held[0] or held[-1]:
            return {"drv_mv": math.nan, "drv_snm_low_mv": math.nan, "drv_snm_high_mv": math.nan}
        while True:
            last = np.argmin(held)
            top, bottom = tried[last - 1], tried[last]
            if bottom - top == 1:
                break
            inside = np.unique(np.round(np.linspace(top, bottom, WAYS + 2)).astype(int))
            tried = inside
            held = holds(inside)
        return {"drv_mv": 1000 * float(levels[top]), "drv_snm_low_mv": 1000 * found[top].low,
                "drv_snm_high_mv": 1000 * found[top].high}

    def read_current(self):
        """RBL current with RWL at VDD, VVSS at 0 and QB high, and the node RX between RA and RD."""
        vdd = self.vdd
        rx = falling_root(lambda node: self._current("RA", vdd - node, vdd - node, node)
                          - self._current("RD", vdd, node), 0.0, vdd)
        return {"iread_ua": 1e6 * float(self._current("RD", vdd, rx)), "rx_mv": 1000 * float(rx)}

    def leakage(self):
        """Current that one cell returns through VSS in standby, VVSS parked at VDD, for each stored value.

        Three devices hold the full supply with their gates low. Their table currents include the
        junction of the diffusion at VDD. The access device on the high node has VDD on both
        diffusions and no channel current, so it adds two junctions, which the table gives at
        VDS = 0 on a source raised to VDD. RX floats between RA and RD, both nearly off, and sits
        where their channel currents from RBL and VVSS leave through its own two junctions.
        """
        vdd = self.vdd

        def off(name):
            return self._current(name, 0.0, vdd)

        def stack(qb):
            rx = falling_root(lambda node: self._access("RA", 0.0, vdd, node) + self._access("RD", qb, vdd, node),
                              np.zeros(1), np.full(1, vdd))[0]
            return sum(self._junction(name, bias) for name in ("RA", "RD") for bias in (vdd, rx))

        q0 = off("PU1") + off("PD2") + off("PG1") + 2 * self._junction("PG2", vdd) + stack(vdd)
        q1 = off("PU2") + off("PD1") + off("PG2") + 2 * self._junction("PG1", vdd) + stack(0.0)
        return {"leak_q0_pa": 1e12 * float(q0), "leak_q1_pa": 1e12 * float(q1)}

    def predict(self):
        """Every figure of the cell, by function. The read butterfly is the hold butterfly."""
        figures = {name: function(self) for name, function in FUNCTIONS.items() if name != "read"}
        figures["read"] = dict(figures["hold"])
        return figures


# The figure of each function that a bench prints under the same name.
FUNCTIONS = {
    "hold": Cell.hold,
    "read": Cell.read,
    "write": Cell.write,
    "ncurve": Cell.ncurve,
    "retention": Cell.retention,
    "read_current": Cell.read_current,
    "leakage": Cell.leakage,
}


def predict(corners=None, cell_sizes=None, folder=None, limits=model.LIMITS):
    """Every figure at every corner, {corner: {function: figures}}."""
    cell_sizes = cell_sizes or schematic_sizes()
    corners = corners or list(model.corners(limits))
    return {corner: Cell(corner, cell_sizes, folder, limits).predict() for corner in corners}


# PRINTED TABLE

COLUMNS = [("hold", "snm_mv", "hold SNM (mV)"), ("read", "snm_mv", "read SNM (mV)"),
           ("write", "trip_q1_mv", "trip Q 1 to 0 (mV)"), ("write", "trip_q0_mv", "trip Q 0 to 1 (mV)"),
           ("write", "margin_mv", "write margin (mV)"), ("ncurve", "svnm_mv", "SVNM (mV)"),
           ("ncurve", "sinm_ua", "SINM (uA)"), ("ncurve", "wtv_mv", "WTV (mV)"), ("ncurve", "wti_ua", "WTI (uA)"),
           ("ncurve", "a_mv", "A (mV)"), ("ncurve", "b_mv", "B (mV)"), ("ncurve", "c_mv", "C (mV)"),
           ("retention", "drv_mv", "retention (mV)"), ("read_current", "iread_ua", "read current (uA)"),
           ("read_current", "rx_mv", "RX (mV)"), ("leakage", "leak_q0_pa", "leakage Q=0 (pA)"),
           ("leakage", "leak_q1_pa", "leakage Q=1 (pA)")]


def report(predicted):
    corners = list(predicted)
    width = max(len(label) for _, _, label in COLUMNS)
    lines = [" ".join([f"{'figure':<{width}}"] + [f"{corner:>10}" for corner in corners])]
    for function, key, label in COLUMNS:
        values = [predicted[corner][function][key] for corner in corners]
        lines.append(" ".join([f"{label:<{width}}"] + [f"{value:>10.4g}" for value in values]))
    return "\n".join(lines)
