import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from sevit import cell, model

FOOTER_KINDS = {"FOOT": "nfet_01v8_lvt", "PARK": "pfet_01v8"}
Device = namedtuple("Device", "kind w l nf")

# The tile's read cycle, as benches/disturb.sp runs it (times in s)
Timing = namedtuple("Timing", "cycle first high edge reads before")
CYCLE = Timing(cycle=10e-9, first=1e-9, high=4e-9, edge=50e-12, reads=32, before=0.3e-9)

# Wiring of one cell and of the footer (F)
Wiring = namedtuple("Wiring", "qb qb_vvss qb_rwl vvss rwl_vvss footer_vvss footer_rwl_vvss rx rx_rwl",
                    defaults=(0.0, 0.0))
NO_WIRING = Wiring(0, 0, 0, 0, 0, 0, 0)

# Stored words of the bench, by the count of cells that store 0. Words 1 and 2 differ only in
# where the 0 sits, which the lumped VVSS cannot tell apart.
WORDS = {1: 1, 2: 1, 3: 16, 4: 8}
CELLS = 16

# SOLVER
GRID_STEP = 0.005  # VVSS and QB grid of the device currents, V
STACK_STEP = 0.01  # grid of RBL, RX and VVSS in the read stack tables, V
RWL_POINTS = 25
EDGE_STEPS = 20  # time steps a word-line edge
MOST_CHANGE = 0.01  # largest node change a time step, V
LONGEST_STEP = 50e-12
SHORTEST_STEP = 1e-12
OVERLAP = 1 / 3  # share of a read device's gate capacitance below threshold that each diffusion holds
# The extraction gives RA and RD each half of the diffusion between their gates (0.105 W um2 and
# W + 0.21 um). Its junction is 0.47 to 0.53 of the table's drain over 0 to 1 V at the six corners
# and W of 0.42 and 0.67 um, from the capbd of both geometries in ngspice.
SHARED = 0.49
SETTLED = 1e-5  # a read that starts this close to the one before it repeats, V
GMIN = 1e-12  # S, which ngspice puts across every junction of the bench
STACKS = 24  # read-stack tables kept across rows, about 9 MB each
_STACKS = {}


class DisturbError(ValueError):
    pass


# SIZES AND LOADS

def footer_sizes(foot, park):
    """Footer devices from (W, L, nf) in um, W being the whole width."""
    return {"FOOT": Device(FOOTER_KINDS["FOOT"], *map(float, foot[:2]), int(foot[2])),
            "PARK": Device(FOOTER_KINDS["PARK"], *map(float, park[:2]), int(park[2]))}


def wiring(cell_netlist, footer_netlist):
    """Wiring capacitances of an extracted cell and footer, from their capacitor lines.

    A capacitor between two pieces of one net counts for neither.
    """
    def capacitors(path):
        found = []
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words and words[0][:1].upper() == "C":
                if len(words) < 4:
                    raise DisturbError(f"{path}: cannot read the capacitor line {line!r}")
                nets = [re.sub(r"x[nt]\d+$", "", net.split("__")[0]).upper() for net in words[1:3]]
                try:
                    value = float(words[3])
                except ValueError:
                    raise DisturbError(f"{path}: cannot read the capacitor line {line!r}") from None
                found.append((set(nets), value))
        if not found:
            raise DisturbError(f"{path} holds no wiring capacitor; is it an extracted netlist?")
        return found

    def total(found, net, other=None):
        return sum(value for nets, value in found if net in nets and len(nets) == 2
                   and (other is None or other in nets))

    row, footer = capacitors(cell_netlist), capacitors(footer_netlist)
    return Wiring(total(row, "QB"), total(row, "QB", "VVSS"), total(row, "QB", "RWL"), total(row, "VVSS"),
                  total(row, "RWL", "VVSS"), total(footer, "VVSS"), total(footer, "RWL", "VVSS"), total(row, "RX"),
                  total(row, "RX", "RWL"))


# GRIDS

def _bilinear(values, x_axis, y_axis, x, y):
    """Values on a uniform grid, interpolated along both axes and held at its edges. values may
    hold several tables along a third axis, which are all interpolated at once."""
    fx = np.minimum(np.maximum((x - x_axis[0]) / (x_axis[1] - x_axis[0]), 0), len(x_axis) - 1.000001)
    fy = np.minimum(np.maximum((y - y_axis[0]) / (y_axis[1] - y_axis[0]), 0), len(y_axis) - 1.000001)
    i, j = fx.astype(int), fy.astype(int)
    tx, ty = fx - i, fy - j
    if values.ndim == 3:
        tx, ty = tx[..., None], ty[..., None]
    return ((1 - tx) * ((1 - ty) * values[i, j] + ty * values[i, j + 1])
            + tx * ((1 - ty) * values[i + 1, j] + ty * values[i + 1, j + 1]))


def _slope(values, axis):
    return np.gradient(values, axis[1] - axis[0], axis=-1)


# THE ROW AT ONE CORNER

class Row:
    """A row of cell8t on one footer at one corner, worked out on the fit tables.

    VVSS is one node, QB of a cell storing 0 another, and each bit line that such a cell reads a
    third. Every other storage node is taken as held at its rail.
    """

    def __init__(self, corner, cell_sizes, footer, wire=NO_WIRING, bitline=15.9e-15, precharge=(2.0, 0.15),
                 timing=CYCLE, folder=None, limits=model.LIMITS):
        self.cell = cell.Cell(corner, cell_sizes, folder, limits)
        self.table, self.vdd = self.cell.table, self.cell.vdd
        self.footer = dict(footer)
        self.wire, self.timing = wire, timing
        for name, device in self.footer.items():
            if device.nf < 1:
                raise DisturbError(f"{name} has {device.nf} fingers")
            self.table.index(device.kind, self._finger(device), device.l)
        vdd = self.vdd
        # The tables stop 1.45 V from either rail, and a query needs a grid step of room.
        room = self.table.top - 0.06
        top = min(vdd + 0.1, room)
        self.vvss_axis = np.arange(max(-0.2, round(vdd - room, 3)), top + 1e-9, GRID_STEP)
        self.rwl_axis = np.linspace(0.0, vdd, RWL_POINTS)
        self.qb_axis = np.arange(vdd - 0.5, top + 1e-9, GRID_STEP)
        high = min(vdd + 0.15, room)
        self.rx_axis = np.arange(max(-0.05, round(high - room + 0.005, 3)), high + 1e-9, STACK_STEP)
        self.precharge = precharge
        self._bit_line(bitline)
        self._footer_currents()
        self._cell_currents()
        self._capacitances()
        self._stacks = {}

    @staticmethod
    def _finger(device):
        return round(device.w / device.nf, 6)

    def _flow(self, kind, w, l, vg, vd, vs, fingers=1):
        """Channel current from drain to source with terminals given from the body rail.

        A p-channel device takes its terminals down from the n-well. A terminal below the rail
        (VVSS kicked under VSS, QB lifted over VDD) moves all three up by its depth, so that the
        table's range holds it. That leaves out the forward bias of the body by that depth.
        """
        vg, vd, vs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vg, vd, vs)))
        low = np.minimum(np.minimum(vd, vs), 0.0)
        return fingers * self.table.channel_current(kind, w, l, vg - low, vd - low, vs - low)

    def _device(self, name, vg, vd, vs):
        device = self.footer[name]
        return self._flow(device.kind, self._finger(device), device.l, vg, vd, vs, device.nf)

    def _cell_device(self, name, vg, vd, vs):
        size = self.cell.sizes[name]
        return self._flow(size.kind, size.w, size.l, vg, vd, vs)

    def _footer_currents(self):
        """Current into VVSS from PARK less that out of it through FOOT, over RWL and VVSS."""
        vdd = self.vdd
        rwl, vvss = np.meshgrid(self.rwl_axis, self.vvss_axis, indexing="ij")
        down = self._device("FOOT", rwl, vvss, 0.0)
        up = self._device("PARK", vdd - rwl, vdd - vvss, 0.0)
        self.footer_in = up - down
        self.footer_slope = _slope(self.footer_in, self.vvss_axis)

    def _cell_currents(self):
        """Current into QB of a cell storing 0, through its pull-up and pull-down, over QB."""
        vdd = self.vdd
        qb = self.qb_axis
        into = self._cell_device("PU2", vdd, vdd - qb, 0.0) - self._cell_device("PD2", 0.0, qb, 0.0)
        self.qb_in = into
        self.qb_slope = _slope(into, qb)

    def _bit_line(self, load):
        """The bit line with the read port and the precharge pfet, and the level it starts a read at.

        The precharge pfet turning off and RWL turning RA on both kick the line above VDD
        through their overlaps.
        """
        vdd, table = self.vdd, self.table
        size = self.cell.sizes["RA"]
        access = float(table.gate_capacitance(size.kind, size.w, size.l, 0.0, vdd) / 2)
        width, length = self.precharge
        release = float(table.gate_capacitance("pfet_01v8", width, length, 0.0, vdd) / 2)
        self.bitline = (load + float(table.drain_capacitance(size.kind, size.w, size.l, vdd)) + access + release
                        + float(table.drain_capacitance("pfet_01v8", width, length, 0.0)))
        self.bitline_start = vdd * (1 + (access + release) / self.bitline)

    def _capacitances(self):
        """Fixed part of QB, the gate of RD over its VGS, and VVSS over its voltage (F)."""
        vdd, table, sizes, wire = self.vdd, self.table, self.cell.sizes, self.wire

        def junction(name, reverse):
            size = sizes[name]
            return table.drain_capacitance(size.kind, size.w, size.l, np.clip(reverse, 0.0, vdd))

        def gate(name, vgs, vds):
            size = sizes[name]
            return table.gate_capacitance(size.kind, size.w, size.l, np.clip(vgs, 0.0, vdd), np.clip(vds, 0.0, vdd))

        # QB of a cell storing 0: its own diffusions, the gates of the Q inverter and the wiring
        self.qb_fixed = float(junction("PU2", 0.0) + junction("PD2", vdd) + junction("PG2", vdd)
                              + gate("PU1", 0.0, vdd) + gate("PD1", vdd, 0.0) + wire.qb)
        self.gate_axis = np.linspace(-0.3, vdd + 0.3, 161)
        self.gates = {name: self._gate_charge(gate(name, self.gate_axis, 0.0)) for name in ("RD", "RA")}

        # RX: one diffusion shared by RA and RD without a contact, and its wiring. The gates of RA
        # and RD join it in the step, each by the split of its channel.
        self.rx_load = SHARED * (junction("RA", self.rx_axis) + junction("RD", self.rx_axis)) + wire.rx
        # RX floats between reads, and the bench's gmin across its two junctions sets where it rests
        # as much as their own leakage does.
        reverse = np.clip(self.rx_axis, 0, None)
        self.rx_leak = self.cell._junction("RA", reverse) + self.cell._junction("RD", reverse) + 2 * GMIN * self.rx_axis

        # VVSS a cell: RD's source, and with RD on the node RX and RD's gate to QB
        vvss = self.vvss_axis
        source = junction("RD", vvss)
        self.vvss_one = source + gate("RD", 0.0, 0.0) / 2 + wire.vvss
        self.vvss_zero = source + wire.vvss

        # VVSS at the footer, with each device's gate half to its drain while it conducts
        def fingers(name, vgs, vds, reverse, pfet=False):
            device = self.footer[name]
            width = self._finger(device)
            gates = table.gate_capacitance(device.kind, width, device.l, np.clip(vgs, 0, vdd), np.clip(vds, 0, vdd))
            drains = table.drain_capacitance(device.kind, width, device.l, np.clip(reverse, 0, vdd))
            return device.nf * (gates / 2 + drains)

        self.footer_high = (fingers("FOOT", vdd, vvss, vvss) + fingers("PARK", 0.0, vdd - vvss, vdd - vvss)
                            + wire.footer_vvss)
        self.footer_low = (fingers("FOOT", 0.0, vvss, vvss) + fingers("PARK", vdd, vdd - vvss, vdd - vvss)
                           + wire.footer_vvss)
        kick = [self.footer[name].nf * table.gate_capacitance(self.footer[name].kind, self._finger(self.footer[name]),
                                                             self.footer[name].l, 0.0, vdd) / 2
                for name in ("FOOT", "PARK")]
        self.kick = float(sum(kick) + CELLS * wire.rwl_vvss + wire.footer_rwl_vvss)

    def stack(self, shift=0.0):
        """RA from RBL into RX at every RWL level of the footer's grid, and RD from RX into VVSS,
        each over its two diffusions, with their slopes. RA's gate is at RWL and RD's at QB = VDD,
        both lowered by shift for a weaker column.

        The tables take about a second to fill, and a search meets the same read stack at the same
        corner many times, so the last STACKS made are kept for every row.
        """
        if shift not in self._stacks:
            sizes = self.cell.sizes
            key = (self.table, sizes["RA"], sizes["RD"], self.vdd, shift)
            if key not in _STACKS:
                vdd, axis = self.vdd, self.rx_axis
                first, second = np.meshgrid(axis, axis, indexing="ij")
                access = np.stack([self._cell_device("RA", max(level - shift, 0.0), first, second)
                                   for level in self.rwl_axis])
                read = self._cell_device("RD", vdd - shift, first, second)
                _STACKS[key] = {"by_rbl": np.stack([access, np.gradient(access, axis, axis=2)], axis=-1),
                                "read": read, "by_vvss": np.stack([read, np.gradient(read, axis, axis=0),
                                                                   np.gradient(read, axis, axis=1)], axis=-1)}
                while len(_STACKS) > STACKS:
                    _STACKS.pop(next(iter(_STACKS)))
            self._stacks[shift] = _STACKS[key]
        return self._stacks[shift]

    # WORD LINE

    def rwl(self, t):
        """RWL and its slope in one cycle, t from the cycle's start."""
        timing, vdd = self.timing, self.vdd
        rise = timing.first
        fall = timing.first + timing.edge + timing.high
        if rise <= t < rise + timing.edge:
            return vdd * (t - rise) / timing.edge, vdd / timing.edge
        if rise + timing.edge <= t < fall:
            return vdd, 0.0
        if fall <= t < fall + timing.edge:
            return vdd * (1 - (t - fall) / timing.edge), -vdd / timing.edge
        return 0.0, 0.0

    def _breaks(self):
        timing = self.timing
        fall = timing.first + timing.edge + timing.high
        return [timing.first, timing.first + timing.edge, fall, fall + timing.edge, timing.cycle]

    # TRANSIENT

    def _node(self, value, slope, dt):
        """One semi-implicit step of a node whose rate falls as the node rises."""
        return dt * value / (1 - dt * np.minimum(slope, 0.0))

    def _gate_charge(self, gates):
        """A gate capacitance over VGS at VDS = 0 as its fixed part, the channel above it and the
        channel's charge.

        The capacitance dips below its value at VGS = 0 in depletion at fs_cold. Its least value
        is the fixed part, and the channel starts where that is reached, so no charge is negative.
        """
        lowest = int(np.argmin(gates))
        least = float(gates[lowest])
        channel = np.where(np.arange(len(gates)) >= lowest, gates - least, 0.0)
        charge = np.concatenate([[0.0], np.cumsum((channel[1:] + channel[:-1]) / 2 * np.diff(self.gate_axis))])
        return least, channel, charge

    def _split(self, vgs, vgd, name="RD"):
        """A read device's gate capacitance to its source and to its drain.

        The gate capacitance below threshold is fixed, and OVERLAP of it goes to each end, the
        rest to the body. The channel charge follows the long-channel partition 2/3 (a^2 + ab + b^2) / (a + b)
        of the charges a and b that the channel would hold at VDS = 0 with the gate at VGS and at
        VGD, which gives each end half the channel at VDS = 0 and the drain none once it pinches off.
        """
        least, channel, charge = self.gates[name]
        a = np.interp(vgs, self.gate_axis, charge)
        b = np.interp(vgd, self.gate_axis, charge)
        both = a + b
        with np.errstate(invalid="ignore", divide="ignore"):
            share_a = np.where(both > 1e-21, 2 / 3 * (a * a + 2 * a * b) / both**2, 0.5)
            share_b = np.where(both > 1e-21, 2 / 3 * (b * b + 2 * a * b) / both**2, 0.5)
        channel_a = np.interp(vgs, self.gate_axis, channel)
        channel_b = np.interp(vgd, self.gate_axis, channel)
        return least * OVERLAP + share_a * channel_a, least * OVERLAP + share_b * channel_b

    def _rwl_level(self, level):
        """The grid level of RWL at or below level, and how far level lies towards the next one."""
        row = np.interp(level, self.rwl_axis, np.arange(RWL_POINTS))
        index = min(int(row), RWL_POINTS - 2)
        return index, row - index

    def _column(self, tables, level, rbl, rx, v):
        """Currents at RX of a cell storing 0 and their slopes, with RWL at level: into RX, through
        RA from RBL and through RD to VVSS."""
        axis = self.rx_axis
        index, part = self._rwl_level(level)
        # RWL sits on a grid level between the edges, where one table is enough
        if part in (0.0, 1.0):
            found = _bilinear(tables["by_rbl"][index + int(part)], axis, axis, rbl, rx)
        else:
            found = ((1 - part) * _bilinear(tables["by_rbl"][index], axis, axis, rbl, rx)
                     + part * _bilinear(tables["by_rbl"][index + 1], axis, axis, rbl, rx))
        access, access_by_rx = np.moveaxis(found, -1, 0)
        read, read_by_rx, read_by_vvss = np.moveaxis(_bilinear(tables["by_vvss"], axis, axis, rx, v), -1, 0)
        leak = np.interp(rx, self.rx_axis, self.rx_leak)
        return {"into": access - read - leak, "by_rx": access_by_rx - read_by_rx, "by_vvss": -read_by_vvss,
                "read": read, "read_by_rx": read_by_rx, "read_by_vvss": read_by_vvss, "access": access,
                "load": np.interp(rx, self.rx_axis, self.rx_load)}

    def _step(self, state, t, dt, shift):
        """Every node one step on, with the RWL of the step's start.

        VVSS and the RX nodes are stepped together by a linearised backward Euler step, because RD
        ties them with a time constant of a few ps while it conducts. QB and the bit lines follow.
        """
        vdd = self.vdd
        level, slope = self.rwl(t)
        after = self.rwl(t + dt * (1 - 1e-9))[0]
        v, qb = state["v"], state["qb"]
        zeros, weak = state["zeros"], state["weak"]

        # FOOTER
        index, part = self._rwl_level(level)
        footer = ((1 - part) * np.interp(v, self.vvss_axis, self.footer_in[index])
                  + part * np.interp(v, self.vvss_axis, self.footer_in[index + 1]))
        footer_slope = ((1 - part) * np.interp(v, self.vvss_axis, self.footer_slope[index])
                        + part * np.interp(v, self.vvss_axis, self.footer_slope[index + 1]))

        # VVSS AND RX
        columns = [(zeros - weak, "rx", "rbl", self._column(self.stack(0.0), after, state["rbl"], state["rx"], v))]
        if weak.any():
            columns.append((weak, "rx_weak", "rbl_weak",
                            self._column(self.stack(shift), after, state["rbl_weak"], state["rx_weak"], v)))
        to_source, to_drain = self._split(qb - v, qb - state["rx"])
        high = level > vdd / 2
        load = ((CELLS - zeros) * np.interp(v, self.vvss_axis, self.vvss_one)
                + zeros * (np.interp(v, self.vvss_axis, self.vvss_zero) + to_source)
                + np.interp(v, self.vvss_axis, self.footer_high if high else self.footer_low))
        into = footer + self.kick * slope
        stiffness = load / dt - footer_slope
        for count, node, line, column in columns:
            # RWL kicks RX through RA's overlap while RA is off, and through RA's channel as it turns off.
            access = self._split(level - state[node], level - state[line], "RA")[0] + self.wire.rx_rwl
            column["kick"] = access * slope
            column["own"] = (column["load"] + to_drain + access) / dt - column["by_rx"]
            into = into + count * (column["read"] + column["read_by_rx"] * (column["into"] + column["kick"])
                                   / column["own"])
            stiffness = stiffness - count * (column["read_by_vvss"]
                                             + column["read_by_rx"] * column["by_vvss"] / column["own"])
        change = into / stiffness
        new_v = v + change
        moved = {"v": new_v}
        for _, node, line, column in columns:
            # RX is kicked above the tables' reach only while RD is off, where it decides nothing.
            moved[node] = np.minimum(
                state[node] + (column["into"] + column["kick"] + column["by_vvss"] * change) / column["own"],
                self.rx_axis[-1])
            moved[line] = state[line] - dt * column["access"] / self.bitline
        vvss_rate = change / dt
        rx_rate = (moved["rx"] - state["rx"]) / dt

        # QB OF A CELL STORING 0
        body = self.gates["RD"][0] * (1 - 2 * OVERLAP)
        total = self.qb_fixed + body + to_source + to_drain + self.wire.qb_vvss + self.wire.qb_rwl
        into = np.interp(qb, self.qb_axis, self.qb_in)
        into_slope = np.interp(qb, self.qb_axis, self.qb_slope)
        coupled = ((to_source + self.wire.qb_vvss) * vvss_rate + to_drain * rx_rate + self.wire.qb_rwl * slope)
        moved["qb"] = qb + self._node((into + coupled) / total, into_slope / total, dt)
        return dict(state, **moved), vvss_rate

    def _run(self, state, shift=0.0):
        """One read cycle from state, with the bit lines precharged at its start.

        Returns the trace of (time, state) and the lowest and highest QB.
        """
        vdd = self.vdd
        start = self.bitline_start
        state = dict(state, rbl=np.full_like(state["v"], start), rbl_weak=np.full_like(state["v"], start))
        trace = [(0.0, state)]
        low, high = state["qb"].copy(), state["qb"].copy()
        t = 0.0
        for end in self._breaks():
            while t < end - 1e-18:
                slope = self.rwl(t)[1]
                dt = min(self.timing.edge / EDGE_STEPS if slope else LONGEST_STEP, end - t)
                moved, vvss_rate = self._step(state, t, dt, shift)
                if not slope:
                    change = max(np.max(np.abs(moved[name] - state[name])) for name in ("v", "qb", "rx", "rbl"))
                    if change > MOST_CHANGE and dt > SHORTEST_STEP:
                        dt = max(SHORTEST_STEP, dt * MOST_CHANGE / change)
                        moved, vvss_rate = self._step(state, t, dt, shift)
                state = moved
                t += dt
                low, high = np.minimum(low, state["qb"]), np.maximum(high, state["qb"])
                trace.append((t, state))
        return trace, low, high

    def _rest(self, count, zeros, weak=0):
        """VVSS parked, QB of a cell storing 0 held and RX floating, with RWL low."""
        vdd = self.vdd
        v = float(cell.falling_root(lambda x: np.interp(x, self.vvss_axis, self.footer_in[0]),
                                   np.array(self.vvss_axis[0]), np.array(self.vvss_axis[-1])))
        v = min(v, vdd)
        qb = float(cell.falling_root(lambda x: np.interp(x, self.qb_axis, self.qb_in),
                                    np.array(self.qb_axis[0]), np.array(self.qb_axis[-1])))
        axis = self.rx_axis

        def floating(tables):
            def into(x):
                return (_bilinear(tables["by_rbl"][0, ..., 0], axis, axis, np.full_like(x, vdd), x)
                        - _bilinear(tables["read"], axis, axis, x, np.full_like(x, v))
                        - np.interp(x, axis, self.rx_leak))
            return float(cell.falling_root(into, np.array(axis[0]), np.array(min(vdd, axis[-1]))))

        rx = floating(self.stack(0.0))
        return {"v": np.full(count, v), "qb": np.full(count, qb), "rx": np.full(count, rx),
                "rx_weak": np.full(count, rx), "rbl": np.full(count, vdd), "rbl_weak": np.full(count, vdd),
                "zeros": np.asarray(zeros, float), "weak": np.full(count, float(weak))}

    def disturb(self, reads=None):
        """The disturb bench's figures, and what each read of each word saw.

        Each read starts from where the one before it left every node. Once a read starts within
        SETTLED of the one before it, the reads after it repeat it.
        """
        reads = reads or self.timing.reads
        counts = sorted(set(WORDS.values()))
        state = self._rest(len(counts), counts)
        cycles = []
        while len(cycles) < reads:
            trace, low, high = self._run(state)
            cycles.append((trace, low, high))
            state = trace[-1][1]
            if len(cycles) >= 2:
                before, now = cycles[-2][0][0][1], cycles[-1][0][0][1]
                if all(np.max(np.abs(before[name] - now[name])) < SETTLED for name in ("v", "qb", "rx")):
                    cycles += [cycles[-1]] * (reads - len(cycles))
        return self._figures(counts, cycles)

    def _at(self, trace, when):
        """Every node at a time, interpolated between the steps on either side as the bench's find
        at= does. A step can be 50 ps long, in which PARK lifts VVSS by about 30 mV at sf."""
        for index, (t, state) in enumerate(trace):
            if t >= when:
                if index == 0 or t == when:
                    return state
                earlier, before = trace[index - 1]
                part = (when - earlier) / (t - earlier)
                return {name: before[name] + part * (state[name] - before[name]) for name in state}
        raise DisturbError(f"no step at {when:.3g} s")

    def _figures(self, counts, cycles):
        """Figures as the bench prints them, with each read's VVSS level before it and its dip and lift.

        The bench measures each read from 0.3 ns before it to 0.3 ns before the next, and a cycle
        here runs from its own start. The shift moves no extreme across cycles, because each
        happens during an edge of RWL or the VVSS swing after it.
        """
        before = self.timing.first - self.timing.before
        level = self._at(cycles[0][0], before)["qb"]
        per_word = {}
        for index, count in enumerate(counts):
            vvss = [float(self._at(trace, before)["v"][index]) for trace, _, _ in cycles]
            dips = [1000 * float(level[index] - low[index]) for _, low, _ in cycles]
            lifts = [1000 * float(high[index] - level[index]) for _, _, high in cycles]
            per_word[count] = {"vvss_v": vvss, "dip_mv": dips, "lift_mv": lifts,
                               "excursion_mv": max(max(dips), max(lifts))}
        figures = {f"word{word}_mv": per_word[count]["excursion_mv"] for word, count in WORDS.items()}
        worst_word = max(WORDS, key=lambda word: (per_word[WORDS[word]]["excursion_mv"], -word))
        figures.update({
            "excursion_mv": max(entry["excursion_mv"] for entry in per_word.values()),
            "dip_mv": max(max(entry["dip_mv"]) for entry in per_word.values()),
            "lift_mv": max(max(entry["lift_mv"]) for entry in per_word.values()),
            "worst_word": worst_word,
            "vvss_first_v": min(entry["vvss_v"][0] for entry in per_word.values()),
            "vvss_last_v": min(entry["vvss_v"][-1] for entry in per_word.values()),
        })
        return figures, per_word

    def all_zero(self, shift=0.04, swing=0.1, sense=3e-9):
        """One read of a row that stores 0 in every cell, one of whose columns is weaker by shift.

        Returns the time from RWL at half VDD until the weak and a nominal bit line have fallen
        by swing, their fall at sense after that point, and VVSS then.
        """
        vdd = self.vdd
        trace, _, _ = self._run(self._rest(1, [CELLS], weak=1), shift)
        half = self.timing.first + self.timing.edge / 2
        times = np.array([t for t, _ in trace]) - half
        nominal = vdd - np.array([state["rbl"][0] for _, state in trace])
        weak = vdd - np.array([state["rbl_weak"][0] for _, state in trace])
        vvss = np.array([state["v"][0] for _, state in trace])

        def crossing(fall):
            above = np.nonzero(fall >= swing)[0]
            if not len(above):
                return math.nan
            k = above[0]
            return float(np.interp(swing, fall[k - 1:k + 1], times[k - 1:k + 1]))

        return {"weak_ns": 1e9 * crossing(weak), "nominal_ns": 1e9 * crossing(nominal),
                "weak_mv": 1000 * float(np.interp(sense, times, weak)),
                "nominal_mv": 1000 * float(np.interp(sense, times, nominal)),
                "vvss_mv": 1000 * float(np.interp(sense, times, vvss))}
