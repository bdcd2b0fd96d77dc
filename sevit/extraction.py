import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from sevit import jobs
from sevit.layout import cell8t, footer
from sevit.layout.rules import KitError
from sevit.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram8t.toml"
CELLS = ("cell8t", "footer")
TIMEOUT = 300  # s, for a run that takes seconds
TAIL = 20  # lines of signoff's output in an error


class ExtractionError(RuntimeError):
    pass


def extract(folder, cell_netlist, footer_netlist):
    """cell8t and the footer as signoff extracts them from layouts drawn in folder, {cell: path}."""
    folder = Path(folder).resolve()
    if folder == ROOT:
        raise ExtractionError(f"extraction writes its own {CONFIG}, so it cannot run in the project's root")
    config = tomllib.loads((ROOT / CONFIG).read_text())
    cells = {cell["name"]: cell for cell in config["cell"] if cell["name"] in CELLS}
    netlists = {name: folder / cells[name]["schematic"] for name in CELLS}
    layouts = {name: folder / cells[name]["layout"] for name in CELLS}

    try:
        # NETLISTS
        for name, given in zip(CELLS, (Path(cell_netlist), Path(footer_netlist))):
            if not given.is_file():
                raise ExtractionError(f"no {name} netlist at {given}")
            netlists[name].parent.mkdir(parents=True, exist_ok=True)
            if given.resolve() != netlists[name]:
                shutil.copyfile(given, netlists[name])

        # LAYOUTS
        cell8t.build(netlists["cell8t"], layouts["cell8t"])
        footer.build(netlists["footer"], layouts["footer"], netlists["cell8t"])

        # CONFIGURATION
        (folder / CONFIG).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / config["include"], folder / config["include"])
        kept = {key: config[key] for key in ("include", "name", "spice")} | {"cell": [cells[name] for name in CELLS]}
        (folder / CONFIG).write_text(toml(kept))
    except (cell8t.DrawError, NetlistError, KitError) as error:
        raise ExtractionError(f"cannot draw the layouts: {error}") from error
    except OSError as error:
        raise ExtractionError(f"cannot prepare {folder}: {error}") from error

    # EXTRACTION
    extracted = {name: folder / "build/extracted" / f"{name}.spice" for name in CELLS}
    for path in extracted.values():
        path.unlink(missing_ok=True)
    try:
        with jobs.token():
            done = subprocess.run(["signoff", "extract", CONFIG, "-j", "1", *CELLS], cwd=folder,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractionError(f"signoff extract did not finish: {error}") from error
    if done.returncode:
        tail = "\n".join(done.stdout.splitlines()[-TAIL:])
        raise ExtractionError(f"signoff extract exited {done.returncode} in {folder}:\n{tail}")
    for name, path in extracted.items():
        if not path.is_file() or not re.search(rf"^\.subckt {name}\s", path.read_text(), re.M | re.I):
            raise ExtractionError(f"signoff extract wrote no .subckt {name} into {path}")
    return extracted


def made(root=ROOT, cells=CELLS):
    """The extraction of `make extracted` under root, {cell: path}, checked to be newer than the
    layout and the netlist it was made from."""
    paths = {}
    for name in cells:
        path = Path(root) / "build/extracted" / f"{name}.spice"
        if not path.is_file():
            raise ExtractionError(f"no {path}: run `make extracted` first")
        for source in (Path(root) / "build/gds" / f"{name}.gds", Path(root) / "build/netlist" / f"{name}.spice"):
            if not source.is_file():
                raise ExtractionError(f"no {source}, which {path.name} was extracted from")
            if source.stat().st_mtime > path.stat().st_mtime:
                raise ExtractionError(f"{path} is older than {source}: run `make extracted`")
        paths[name] = path
    return paths


def toml(config):
    """Top keys, [spice] and the [[cell]] entries of a configuration, as TOML text."""
    def pairs(table):
        return [f"{key} = {json.dumps(value)}" for key, value in table.items()]

    # A JSON string or list of strings is also TOML. Read the text back, so that any other value fails here.
    try:
        lines = pairs({key: config[key] for key in ("include", "name")}) + ["", "[spice]"] + pairs(config["spice"])
        for cell in config["cell"]:
            lines += ["", "[[cell]]"] + pairs(cell)
        text = "\n".join(lines) + "\n"
        if tomllib.loads(text) == config:
            return text
    except (TypeError, tomllib.TOMLDecodeError):
        pass
    raise ExtractionError(f"{CONFIG} does not write back as TOML with the same values")
