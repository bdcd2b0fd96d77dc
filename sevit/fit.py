import json
import re
import shutil
import subprocess
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor
from io import BytesIO
from pathlib import Path

import numpy as np

from sevit import model, ngspice
from sevit.jobs import count as pool_size

ROOT = Path(__file__).resolve().parent.parent
MENU = ROOT / "spec/sizes.toml"
FETS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
CHANNEL = dict(zip(model.DEVICES, ("n", "p", "n")))

# BIAS GRID, in mV so that every point is exact
TOP = 1450
GATE_STEP = 25
DRAIN_STEP = 50
FINE_STEP = 10
FINE_DRAIN = list(range(FINE_STEP, DRAIN_STEP, FINE_STEP))
# ngspice puts gmin (1 pS by default) across every junction, which adds 1.2 pA at 1.2 V to a
# drain current that is a fraction of a pA at 27 C. The off currents must be the device's own.
OPTIONS = "reltol=1e-4 gmin=1e-15"

RAISE = list(range(0, 601, 25)) + list(range(650, TOP + 1, 50))
GATE = list(range(0, TOP + 1, GATE_STEP))
DRAIN = [0] + FINE_DRAIN + list(range(DRAIN_STEP, TOP + 1, DRAIN_STEP))


class FitError(ValueError):
    pass


def _signs(devices):
    """+1 for an n-channel device, -1 for a p-channel one, whose current the tables hold as a magnitude."""
    return np.array([1.0 if CHANNEL[device] == "n" else -1.0 for device in devices])


# MENU

def kit_least(device):
    """The least W and L in um that the kit's model bins of a device type accept."""
    path = ngspice.pdk_root() / FETS
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FitError(f"{path} has no subcircuit sky130_fd_pr__{device}")
    least = {}
    for name in ("w", "l"):
        values = [float(value) for value in re.findall(rf"\b{name}min\s*=\s*([0-9.eE+-]+)", match[0])]
        if not values:
            raise FitError(f"{path}: no {name}min in the bins of {device}")
        least[name] = round(min(values) * 1e6, 6)
    return least["w"], least["l"]


def _device_tables(path):
    """The tables of a TOML file, each named by a device type that the fit knows."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"{path}: cannot be read ({error})") from None
    unknown = sorted(set(table) - set(CHANNEL))
    if unknown:
        raise FitError(f"{path}: {', '.join(unknown)} is not a device type that the fit knows ({', '.join(CHANNEL)})")
    return table


def load_menu(path=MENU):
    """Widths and lengths in um a device type, checked against the grid and the kit."""
    path = Path(path)
    table = _device_tables(path)
    if not table:
        raise FitError(f"{path} lists no device type")

    menu = {}
    for device in CHANNEL:
        if device not in table:
            continue
        entry = table[device]
        least = dict(zip(("widths", "lengths"), kit_least(device)))
        sizes = {}
        for key in ("widths", "lengths"):
            values = entry.get(key)
            if not isinstance(values, list) or not values:
                raise FitError(f"{path}: {device} has no list of {key}")
            for value in values:
                if not isinstance(value, (int, float)) or isinstance(value, bool):
                    raise FitError(f"{path}: {device} {key} holds {value!r}, which is not a number")
                if abs(value * 100 - round(value * 100)) > 1e-6:
                    raise FitError(f"{path}: {device} {key[:-1]} {value} um is off the 10 nm grid")
                if value < least[key] - 1e-6:
                    raise FitError(f"{path}: {device} {key[:-1]} {value} um is below the kit's least of"
                                   f" {least[key]} um")
            if sorted(set(values)) != values:
                raise FitError(f"{path}: {device} {key} must rise and name each value once")
            sizes[key] = [round(value, 2) for value in values]
        menu[device] = (sizes["widths"], sizes["lengths"])
    return menu


def sizes(menu, only=None):
    """Every (device, W, L) of the menu, or those of only, in the menu's order."""
    found = [(device, w, l) for device, (widths, lengths) in menu.items() for w in widths for l in lengths]
    if only is None:
        return found
    wanted = {_key(size) for size in only}
    missing = wanted - {_key(size) for size in found}
    if missing:
        device, w, l = sorted(missing)[0]
        raise FitError(f"{device} {w:g}/{l:g} um is to be swept but is not on the menu")
    return [size for size in found if _key(size) in wanted]


def _key(size):
    device, w, l = size
    return device, round(float(w), 6), round(float(l), 6)


def load_sizes(path):
    """Sizes that a list file names, {(device, W, L)}, as [DEVICE] sizes = [[W, L], ...] in um."""
    path = Path(path)
    table = _device_tables(path)
    found = set()
    for device, entry in table.items():
        pairs = entry.get("sizes") if isinstance(entry, dict) else None
        if not isinstance(pairs, list) or not pairs or set(entry) != {"sizes"}:
            raise FitError(f"{path}: [{device}] must hold one list, sizes = [[W, L], ...]")
        for pair in pairs:
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in pair)):
                raise FitError(f"{path}: [{device}] holds {pair!r}, which is not [W, L] in um")
            found.add(_key((device, *pair)))
    return found


# DECK

def instance(name, drain, gate, source, body, device, w, l):
    """One device with the diffusion geometry that xschem writes for a single finger."""
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} L={l:g} W={w:g} nf=1"
            f" ad={w * 0.29:.6g} as={w * 0.29:.6g} pd={2 * (w + 0.29):.6g} ps={2 * (w + 0.29):.6g}"
            f" nrd={0.29 / w:.6g} nrs={0.29 / w:.6g} sa=0 sb=0 sd=0 mult=1 m=1")


def deck(swept):
    """The body of one corner's deck: every size on shared nodes, one sweep a source raise.

    The p-channel devices sit in a copy of the n-channel frame mirrored below their n-well, so
    that one set of sources drives both and every table is in magnitudes.
    """
    lines = ["* SOURCES", "vraise nsource 0 0", "vgate ngate 0 0", "vdrain ndrain nsource 0",
             "esource psource 0 nsource 0 -1", "egate pgate 0 ngate 0 -1",
             "edrain pdrain psource ndrain nsource -1", "", "* DEVICES"]
    saves, capacitances = [], []
    for number, (device, w, l) in enumerate(swept):
        side = CHANNEL[device]
        lines.append(f"vi{number} {side}drain d{number} 0")
        lines.append(instance(f"x{number}", f"d{number}", f"{side}gate", f"{side}source", "0", device, w, l))
        saves.append(f"save i(vi{number})")
        inner = f"@m.x{number}.msky130_fd_pr__{device}"
        capacitances.append("save " + " ".join(f"{inner}[{name}]" for name in ("cgg", "cgso", "cgdo", "cgbo", "capbd")))

    lines += ["", ".control", "set filetype=binary"]
    for step, raised in enumerate(RAISE):
        lines += ["save v(ngate) v(ndrain) v(nsource)"] + saves
        if step == 0:
            lines += capacitances
        gate = f"vgate 0 {TOP / 1000 + 1e-6:.6f} {GATE_STEP / 1000:g}"
        top = (TOP - raised) / 1000 + 1e-6
        lines += [f"alter vraise {raised / 1000:g}",
                  f"dc {gate} vdrain 0 {top:.6f} {DRAIN_STEP / 1000:g}", f"write raise{step:02d}.raw", "destroy all"]
        fine = [drain for drain in FINE_DRAIN if raised + drain <= TOP]
        if fine:
            lines += [f"dc {gate} vdrain {fine[0] / 1000:g} {fine[-1] / 1000 + 1e-6:.6f} {FINE_STEP / 1000:g}",
                      f"write raise{step:02d}_fine.raw", "destroy all"]
        lines.append("delete all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RAW FILES

def read_raw(path):
    """Names and values of a real binary ngspice raw file, one column a vector."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise FitError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise FitError(f"{path}: flags {fields.get('Flags', '').strip()!r}, a real dc sweep was expected")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise FitError(f"{path}: {values.size} values for {count} vectors of {points} points")
    return names, values.reshape(points, count)


def _grid_index(values, axis, where):
    position = {millivolts: index for index, millivolts in enumerate(axis)}
    millivolts = np.rint(values * 1000).astype(int)
    if np.abs(millivolts / 1000 - values).max() > 1e-6 or not set(millivolts.tolist()) <= set(position):
        raise FitError(f"{where}: a sweep point is off the grid")
    return np.array([position[value] for value in millivolts.tolist()])


def assemble(folder, swept):
    raise_axis, gate_axis, drain_axis = (np.array(axis) / 1000 for axis in (RAISE, GATE, DRAIN))
    sign = _signs(device for device, _, _ in swept)
    current = np.full((len(swept), len(raise_axis), len(gate_axis), len(drain_axis)), np.nan)
    gate_capacitance = np.full((len(swept), len(gate_axis), len(drain_axis)), np.nan)
    drain_capacitance = np.full((len(swept), len(drain_axis)), np.nan)

    for step, raised in enumerate(RAISE):
        seen = set()
        paths = [Path(folder) / f"raise{step:02d}.raw"]
        if raised + FINE_DRAIN[0] <= TOP:
            paths.append(Path(folder) / f"raise{step:02d}_fine.raw")
        for path in paths:
            if not path.exists():
                raise FitError(f"{path} was not written")
            names, values = read_raw(path)
            column = {name: number for number, name in enumerate(names)}
            try:
                source = values[:, column["v(nsource)"]]
                gate = _grid_index(values[:, column["v(ngate)"]], GATE, path)
                drain = _grid_index(values[:, column["v(ndrain)"]] - source, DRAIN, path)
                currents = values[:, [column[f"i(vi{number})"] for number in range(len(swept))]]
            except KeyError as error:
                raise FitError(f"{path}: no vector {error}") from None
            if np.abs(source - raised / 1000).max() > 1e-6:
                raise FitError(f"{path}: the source sits at {source[0]:g} V, not at {raised / 1000:g} V")
            current[:, step, gate, drain] = (currents * sign).T
            seen |= set(zip(gate.tolist(), drain.tolist()))

            if step == 0:
                def parameter(name):
                    columns = [column[f"@m.x{number}.msky130_fd_pr__{device}[{name}]"]
                               for number, (device, _, _) in enumerate(swept)]
                    return values[:, columns].T
                try:
                    gate_capacitance[:, gate, drain] = sum(parameter(name) for name in ("cgg", "cgso", "cgdo", "cgbo"))
                    drain_capacitance[:, drain[gate == 0]] = parameter("capbd")[:, gate == 0]
                except KeyError as error:
                    raise FitError(f"{path}: no vector {error}") from None
            path.unlink()

        expected = len(GATE) * sum(1 for drain in DRAIN if raised + drain <= TOP)
        if len(seen) != expected:
            raise FitError(f"{folder}: {len(seen)} bias points at source raise {raised} mV, {expected} expected")

    return {"raise": raise_axis, "gate": gate_axis, "drain": drain_axis,
            "current": current.astype(np.float32),
            "gate_capacitance": gate_capacitance.astype(np.float32),
            "drain_capacitance": drain_capacitance.astype(np.float32)}


def write_table(path, arrays):
    """An npz file with fixed entry dates, so that the same fit writes the same bytes."""
    path = Path(path)
    partial = path.with_suffix(".partial")
    with zipfile.ZipFile(partial, "w", compression=zipfile.ZIP_STORED) as archive:
        for name in model.ARRAYS:
            buffer = BytesIO()
            np.lib.format.write_array(buffer, np.asarray(arrays[name]), allow_pickle=False)
            archive.writestr(zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0)), buffer.getvalue())
    partial.replace(path)


# CORNERS

def select(names, limits=model.LIMITS):
    """The corners of the limits file that a --corners list names by process or by name."""
    known = model.corners(limits)
    chosen = []
    for name in names:
        found = [corner for corner, entry in known.items() if name in (corner, entry["process"])]
        if not found:
            processes = sorted({entry["process"] for entry in known.values()})
            raise FitError(f"corner {name} is not in {Path(limits).name} (processes {', '.join(processes)})")
        chosen += [corner for corner in found if corner not in chosen]
    return [(corner, known[corner]) for corner in chosen]


def _ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    return found[0] if found else "unknown"


def fit_corner(name, corner, menu, vdd, out, menu_path=MENU, only=None, chosen_by=()):
    swept = sizes(menu, only)
    folder = Path(out) / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    started = time.monotonic()
    ngspice.run(deck(swept), title=f"sevit fit of corner {name}", folder=folder, options=OPTIONS,
                section=corner["process"], vdd=corner["vdd"], temp=corner["temp"])
    arrays = assemble(folder, swept)
    menu_name = _shown(menu_path)
    header = {"generator": model.GENERATOR, "corner": name, "process": corner["process"],
              "temp": corner["temp"], "corner_vdd": corner["vdd"], "vdd": vdd, "top": TOP / 1000,
              "models": f"{ngspice.COMBINED} section {corner['process']}", "menu": menu_name,
              "chosen_by": [_shown(path) for path in chosen_by],
              "simulator": _ngspice_version(), "options": OPTIONS,
              "units": "A and F; p-channel devices in magnitudes, source to drain"}
    arrays["header"] = np.array(json.dumps(header, sort_keys=True))
    arrays["device"] = np.array([model.DEVICES.index(device) for device, _, _ in swept], dtype=np.int8)
    arrays["width"] = np.array([w for _, w, _ in swept])
    arrays["length"] = np.array([l for _, _, l in swept])
    path = model.table_path(name, out)
    write_table(path, arrays)
    return path, time.monotonic() - started


def fit(names, vdd, out=None, jobs=None, menu_path=MENU, only=None, chosen_by=()):
    """Tables of the corners into out; only, where given, narrows the menu to those sizes, and
    chosen_by names the files that chose them in each table's header."""
    out = Path(out or model.TABLES)
    chosen = select(names)
    menu = load_menu(menu_path)
    sizes(menu, only)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=pool_size(jobs, len(chosen))) as pool:
        runs = [pool.submit(fit_corner, name, corner, menu, vdd, out, menu_path, only, chosen_by)
                for name, corner in chosen]
        return [run.result() for run in runs]


def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# SECOND METHOD

def operating_points(name, points, folder=None, limits=model.LIMITS):
    """Drain currents in A from one ngspice operating point a bias, on a fresh deck of the corner.

    points holds (device, w, l, vgs, vds, vsb), p-channel in magnitudes. Each point is its own
    device with its own sources, and a p-channel device is biased below a real n-well at the top
    of the table instead of in the fit's mirrored frame.
    """
    known = model.corners(limits)
    if name not in known:
        raise FitError(f"corner {name} is not in {Path(limits).name}")
    corner = known[name]
    well = TOP / 1000
    lines = []
    for number, (device, w, l, vgs, vds, vsb) in enumerate(points):
        if CHANNEL[device] == "n":
            source, gate, drain, body = vsb, vsb + vgs, vsb + vds, 0.0
        else:
            source, gate, drain, body = well - vsb, well - vsb - vgs, well - vsb - vds, well
        lines += [f"vs{number} s{number} 0 {source:.6f}", f"vg{number} g{number} 0 {gate:.6f}",
                  f"vd{number} dd{number} 0 {drain:.6f}", f"vb{number} b{number} 0 {body:.6f}",
                  f"vi{number} dd{number} d{number} 0",
                  instance(f"x{number}", f"d{number}", f"g{number}", f"s{number}", f"b{number}", device, w, l)]
    lines += [".control", "op"]
    lines += [f"echo current{number} = $&i(vi{number})" for number in range(len(points))]
    lines += [".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", title=f"direct operating points at {name}", folder=folder,
                          expect=[f"current{number}" for number in range(len(points))],
                          section=corner["process"], vdd=corner["vdd"], temp=corner["temp"], options=OPTIONS)
    return _signs(device for device, *_ in points) * np.array([figures[f"current{number}"] for number in range(len(points))])
