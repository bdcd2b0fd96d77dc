import json
import tomllib
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/fit"
LIMITS = ROOT / "signoff/sram8t.limits.toml"
GENERATOR = "sevit fit"
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
ARRAYS = ("header", "device", "width", "length", "raise", "gate", "drain",
          "current", "gate_capacitance", "drain_capacitance")
EDGE = 1e-9


class ModelError(ValueError):
    pass


def corners(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{limits}: cannot be read ({error})") from None
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise ModelError(f"{limits} names no corner")
    return found


def table_path(corner, folder=None):
    return Path(folder or TABLES) / f"{corner}.npz"


# INTERPOLATION

def _hermite(x, stencil_x, stencil_y):
    """Monotone cubic (Fritsch-Carlson, as scipy's PchipInterpolator) on one interval.

    stencil_x and stencil_y hold four points each along the last axis, and the interval is
    between the middle two. A missing outer point (NaN) gives the one-sided end slope, and two
    missing outer points a straight line.
    """
    m1, m2 = _slopes(stencil_x, stencil_y)
    x1, x2 = stencil_x[..., 1], stencil_x[..., 2]
    return _cubic(x, x1, x2 - x1, stencil_y[..., 1], stencil_y[..., 2], m1, m2)


def _slopes(stencil_x, stencil_y):
    """End slopes of the middle interval of each four-point stencil."""
    x0, x1, x2, x3 = np.moveaxis(stencil_x, -1, 0)
    y0, y1, y2, y3 = np.moveaxis(stencil_y, -1, 0)
    h0, h1, h2 = x1 - x0, x2 - x1, x3 - x2
    with np.errstate(invalid="ignore", divide="ignore"):
        d0, d1, d2 = (y1 - y0) / h0, (y2 - y1) / h1, (y3 - y2) / h2
        m1 = _interior_slope(d0, d1, h0, h1)
        m2 = _interior_slope(d1, d2, h1, h2)
        m1 = np.where(np.isnan(d0), _end_slope(d1, d2, h1, h2), m1)
        m2 = np.where(np.isnan(d2), _end_slope(d1, d0, h1, h0), m2)
    m1 = np.where(np.isnan(m1), d1, m1)
    m2 = np.where(np.isnan(m2), d1, m2)
    return m1, m2


def _cubic(x, x1, h1, y1, y2, m1, m2):
    t = (x - x1) / h1
    return ((2 * t**3 - 3 * t**2 + 1) * y1 + (t**3 - 2 * t**2 + t) * h1 * m1
            + (-2 * t**3 + 3 * t**2) * y2 + (t**3 - t**2) * h1 * m2)


def _interior_slope(left, right, h_left, h_right):
    w1 = 2 * h_right + h_left
    w2 = h_right + 2 * h_left
    slope = (w1 + w2) / (w1 / left + w2 / right)
    return np.where(left * right > 0, slope, 0.0)


def _end_slope(near, far, h_near, h_far):
    slope = ((2 * h_near + h_far) * near - h_near * far) / (h_near + h_far)
    slope = np.where(np.sign(slope) != np.sign(near), 0.0, slope)
    overshoot = (np.sign(near) != np.sign(far)) & (np.abs(slope) > 3 * np.abs(near))
    return np.where(overshoot, 3 * near, slope)


def _stage(x, stencil_x, stencil_y):
    """One gate or source-raise step of the interpolation, on the logarithm of a positive current."""
    present = ~np.isnan(stencil_y)
    logarithmic = np.where(present, stencil_y > 0, True).all(axis=-1)
    with np.errstate(invalid="ignore", divide="ignore"):
        logs = np.log(np.where(logarithmic[..., None] & present, stencil_y, np.nan))
        on_log = np.exp(_hermite(x, stencil_x, logs))
    return np.where(logarithmic, on_log, _hermite(x, stencil_x, stencil_y))


def _locate(axis, values, name):
    values = np.asarray(values, dtype=float)
    below = values < axis[0] - EDGE
    above = values > axis[-1] + EDGE
    if below.any() or above.any() or np.isnan(values).any():
        bad = values[below | above | np.isnan(values)][0]
        raise ModelError(f"{name} {bad:.4g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    stencil = index[..., None] + np.arange(-1, 3)
    inside = (stencil >= 0) & (stencil < len(axis))
    positions = np.where(inside, axis[_clip(stencil, axis)], np.nan)
    return stencil, inside, positions


def _clip(index, axis):
    return np.clip(index, 0, len(axis) - 1)


class Table:
    """The fitted devices of one corner, interpolated in bias only."""

    def __init__(self, path, corner=None):
        self.path = Path(path)
        self.corner = corner or self.path.stem
        arrays = _load(self.path)
        header = arrays["header"]
        if header.get("generator") != GENERATOR:
            raise ModelError(f"{self.path} was written by {header.get('generator')!r}, not by {GENERATOR}")
        if header.get("corner") != self.corner:
            raise ModelError(f"{self.path} holds corner {header.get('corner')!r}, not {self.corner}")
        missing = [key for key in ("process", "temp", "corner_vdd", "vdd", "top") if key not in header]
        if missing:
            raise ModelError(f"{self.path}: the header has no {', '.join(missing)}")
        self.header = header
        self.temp = header["temp"]
        self.vdd = header["vdd"]
        self.top = header["top"]
        self.devices = [DEVICES[index] if 0 <= index < len(DEVICES) else None for index in arrays["device"]]
        self.width = arrays["width"]
        self.length = arrays["length"]
        self.raise_axis = arrays["raise"]
        self.gate_axis = arrays["gate"]
        self.drain_axis = arrays["drain"]
        self._current = arrays["current"]
        self._gate_capacitance = arrays["gate_capacitance"]
        self._drain_capacitance = arrays["drain_capacitance"]
        self._check()
        self._numbers = {(kind, round(float(w), 6), round(float(l), 6)): number
                         for number, (kind, w, l) in enumerate(zip(self.devices, self.width, self.length))}
        self._drain_slopes = {}

    def _check(self):
        sizes = len(self.devices)
        if None in self.devices or not sizes or self.width.shape != (sizes,) or self.length.shape != (sizes,):
            raise ModelError(f"{self.path}: the size list is garbled")
        for name in ("raise", "gate", "drain"):
            axis = getattr(self, f"{name}_axis")
            if axis.ndim != 1 or len(axis) < 2 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
                raise ModelError(f"{self.path}: the {name} axis is not a rising list of voltages")
        shape = (sizes, len(self.raise_axis), len(self.gate_axis), len(self.drain_axis))
        expected = {"current": shape, "gate_capacitance": (sizes,) + shape[2:],
                    "drain_capacitance": (sizes, shape[3])}
        for name, want in expected.items():
            got = getattr(self, f"_{name}").shape
            if got != want:
                raise ModelError(f"{self.path}: {name} has shape {got}, the axes ask for {want}")

        inside = self.raise_axis[:, None] + self.drain_axis[None, :] <= self.top + EDGE
        present = np.isfinite(self._current)
        wrong = present != inside[None, :, None, :]
        if wrong.any():
            size, step, gate, drain = np.argwhere(wrong)[0]
            kind = "missing inside" if inside[step, drain] else "present outside"
            raise ModelError(
                f"{self.path}: row of {self._name(size)} at source raise {self.raise_axis[step]:g} V,"
                f" gate {self.gate_axis[gate]:g} V has a value {kind} the table at drain"
                f" {self.drain_axis[drain]:g} V")
        for name in ("gate_capacitance", "drain_capacitance"):
            values = getattr(self, f"_{name}")
            if not np.isfinite(values).all() or (values <= 0).any():
                size = np.argwhere(~np.isfinite(values) | (values <= 0))[0][0]
                raise ModelError(f"{self.path}: {name} of {self._name(size)} has a garbled row")

    def _name(self, index):
        return f"{self.devices[index]} {self.width[index]:.2f}/{self.length[index]:.2f}"

    def sizes(self, device):
        return sorted((float(w), float(l)) for kind, w, l in zip(self.devices, self.width, self.length)
                      if kind == device)

    def index(self, device, w, l):
        if device not in DEVICES:
            raise ModelError(f"{device} is not a fitted device type ({', '.join(DEVICES)})")
        number = self._numbers.get((device, round(float(w), 6), round(float(l), 6)))
        if number is not None:
            return number
        menu = self.sizes(device)
        if not menu:
            raise ModelError(f"{self.path} has no {device}")
        nearest = sorted(menu, key=lambda size: (abs(size[0] - w) / w + abs(size[1] - l) / l, size))[:2]
        named = " and ".join(f"{width:.2f}/{length:.2f}" for width, length in nearest)
        raise ModelError(f"{device} W {w:g} L {l:g} um is not on the menu of {self.path.name};"
                         f" the nearest menu sizes are {named}")

    def current(self, device, w, l, vgs, vds, vsb=0.0):
        """Drain current in A at VGS, VDS and the source raise VSB, all in V.

        A p-channel device is given in magnitudes (VSG, VSD, VBS), and its current is the one
        that flows from source to drain.
        """
        size = self.index(device, w, l)
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        gate = vgs + vsb
        step, step_in, step_x = _locate(self.raise_axis, vsb, "source raise")
        gate_index, gate_in, gate_x = _locate(self.gate_axis, gate, "gate voltage (VGS + VSB)")
        drain, drain_in, drain_x = _locate(self.drain_axis, vds, "VDS")

        values = self._current[size]
        bracket = values[step[..., 1:3, None, None], gate_index[..., None, 1:3, None],
                         drain[..., None, None, 1:3]]
        complete = np.isfinite(bracket).all(axis=(-3, -2, -1))
        if not complete.all():
            where = tuple(np.argwhere(~complete)[0]) if complete.ndim else ()
            raise ModelError(
                f"bias outside the table of {device} at {self.corner}: VDS {vds[where]:.4g} V on a source"
                f" raise of {vsb[where]:.4g} V is within a grid step of the drain's top of {self.top:g} V")

        # DRAIN, THEN SOURCE RAISE, THEN GATE
        # The drain slopes of every grid interval are worked out once a size. A source on the
        # rail sits on the first raise point, where the raise step gives back that row.
        first, second = self._slopes_of(size)
        start = drain[..., 1]
        drain_x1 = self.drain_axis[start]
        drain_h1 = self.drain_axis[start + 1] - drain_x1
        grounded = not vsb.any()
        steps = step[..., 1:2] if grounded else step
        steps_in = step_in[..., 1:2] if grounded else step_in
        rows = _clip(steps, self.raise_axis)[..., :, None]
        columns = _clip(gate_index, self.gate_axis)[..., None, :]
        at = (rows, columns, start[..., None, None])
        along_drain = _cubic(vds[..., None, None], drain_x1[..., None, None], drain_h1[..., None, None],
                             values[at].astype(float), values[at[0], at[1], at[2] + 1].astype(float),
                             first[at], second[at])
        along_drain = np.where(steps_in[..., :, None] & gate_in[..., None, :], along_drain, np.nan)
        if grounded:
            along_raise = along_drain[..., 0, :]
        else:
            along_raise = _stage(vsb[..., None], step_x[..., None, :], np.moveaxis(along_drain, -1, -2))
        result = _stage(gate, gate_x, along_raise)
        return result if result.ndim else float(result)

    def _slopes_of(self, size):
        """Hermite end slopes along VDS of every grid interval of one size, as _hermite finds them."""
        if size not in self._drain_slopes:
            axis, values = self.drain_axis, self._current[size].astype(float)
            stencil = np.arange(len(axis) - 1)[:, None] + np.arange(-1, 3)
            inside = (stencil >= 0) & (stencil < len(axis))
            where = _clip(stencil, axis)
            first, second = _slopes(np.where(inside, axis[where], np.nan),
                                    np.where(inside, values[..., where], np.nan))
            pad = np.full(first.shape[:-1] + (1,), np.nan)
            self._drain_slopes[size] = (np.concatenate([first, pad], axis=-1), np.concatenate([second, pad], axis=-1))
        return self._drain_slopes[size]

    def channel_current(self, device, w, l, vg, vd, vs):
        """Current from drain to source in A, terminals given from the body rail, either order.

        For a p-channel device the voltages are measured down from its n-well and the current is
        the one that flows from the higher of drain and source (in that frame) to the lower.
        """
        vg, vd, vs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vg, vd, vs)))
        low = np.minimum(vd, vs)
        magnitude = self.current(device, w, l, vg - low, np.abs(vd - vs), low)
        result = np.where(vd >= vs, magnitude, -magnitude)
        return result if result.ndim else float(result)

    def gate_capacitance(self, device, w, l, vgs, vds):
        """Gate capacitance in F with the source on the body rail: intrinsic and both overlaps."""
        size = self.index(device, w, l)
        return self._planar(self._gate_capacitance[size], vgs, vds)

    def drain_capacitance(self, device, w, l, vdb):
        """Drain junction capacitance in F at the drain-to-body reverse bias VDB."""
        size = self.index(device, w, l)
        vdb = np.asarray(vdb, dtype=float)
        index, inside, positions = _locate(self.drain_axis, vdb, "VDB")
        row = self._drain_capacitance[size].astype(float)
        values = np.where(inside, row[_clip(index, row)], np.nan)
        result = _hermite(vdb, positions, values)
        return result if result.ndim else float(result)

    def _planar(self, plane, vgs, vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        gate, gate_in, gate_x = _locate(self.gate_axis, vgs, "VGS")
        drain, drain_in, drain_x = _locate(self.drain_axis, vds, "VDS")
        grid = plane.astype(float)[_clip(gate, self.gate_axis)[..., :, None], _clip(drain, self.drain_axis)[..., None, :]]
        grid = np.where(gate_in[..., :, None] & drain_in[..., None, :], grid, np.nan)
        along_drain = _hermite(vds[..., None], drain_x[..., None, :], grid)
        result = _hermite(vgs, gate_x, along_drain)
        return result if result.ndim else float(result)


def _load(path):
    if not path.exists():
        raise ModelError(f"no fit table at {path}; run `sevit fit` or `make fit` first")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in ARRAYS if name in archive.files}
        header = json.loads(str(arrays["header"])) if "header" in arrays else None
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise ModelError(f"{path} cannot be read as a table of {GENERATOR} ({error})") from None
    missing = [name for name in ARRAYS if name not in arrays]
    if missing:
        raise ModelError(f"{path} is not a table of {GENERATOR}: no {', '.join(missing)}")
    if not isinstance(header, dict):
        raise ModelError(f"{path}: the header is not a table of names")
    arrays["header"] = header
    return arrays


@lru_cache(maxsize=16)
def _cached(path, stamp, corner):
    return Table(path, corner)


def table(corner, folder=None, temp=None, limits=LIMITS):
    """The table of one corner of the limits file, checked against that corner."""
    known = corners(limits)
    if corner not in known:
        raise ModelError(f"corner {corner} is not in {Path(limits).name} ({', '.join(known)})")
    path = table_path(corner, folder)
    stamp = path.stat().st_mtime_ns if path.exists() else None
    fitted = _cached(path, stamp, corner)
    wanted = known[corner]
    pairs = {"process": (fitted.header.get("process"), wanted["process"]),
             "temperature": (fitted.temp, wanted["temp"]),
             "corner supply": (fitted.header.get("corner_vdd"), wanted["vdd"])}
    changed = [f"{name} {got!r} where {Path(limits).name} gives {want!r}"
               for name, (got, want) in pairs.items() if got != want]
    if changed:
        raise ModelError(f"{path} was fitted with {', '.join(changed)}; run `make fit` again")
    if temp is not None and abs(temp - fitted.temp) > 1e-9:
        raise ModelError(f"temperature {temp:g} C is outside the tables: corner {corner} is fitted at"
                         f" {fitted.temp:g} C only")
    return fitted
