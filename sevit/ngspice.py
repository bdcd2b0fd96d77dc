import os
import re
import subprocess
import tempfile
from pathlib import Path

from sevit import jobs

ROOT = Path(__file__).resolve().parent.parent
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*error\b|\bfailed!", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models(section):
    """The lines of one section of the kit's combined library, with its includes made absolute.

    The section is inlined instead of read with .lib, because ngspice takes about 4 s to resolve
    a .lib of the combined file and a fraction of a second for the same includes.
    """
    library = pdk_root() / COMBINED
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"{library}: cannot be read ({error.strerror})") from None
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl\s+{re.escape(section)}\b",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{library} has no section {section}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip('"')
            line = f".include {library.parent / name}"
        lines.append(line)
    return "\n".join(lines)


def header(section="tt", vdd=1.2, temp=27, seed=None, netlists=(), options="reltol=1e-4"):
    lines = [models(section)]
    if seed is not None:
        options = f"seed={seed} {options}"
    lines += [f".option {options}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n"


def run(body, title="sevit run", folder=None, expect=(), **settings):
    """Run one deck in batch mode and return its `name = value` lines as a dict.

    body is the deck without a title line, settings go to header(). A non-zero exit, an error
    line or a missing expected figure raises SimulationError.
    """
    deck = f"{title}\n{header(**settings)}{body}"
    if not deck.rstrip().lower().endswith(".end"):
        deck += "\n.end\n"
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="sevit-ngspice-") as scratch:
            return _simulate(deck, Path(scratch), expect)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return _simulate(deck, Path(folder), expect)


def bench(path, **settings):
    """Run a bench deck of benches/ with the header placed after its title line."""
    title, _, body = Path(path).read_text().partition("\n")
    return run(body, title=title, **settings)


def _simulate(deck, folder, expect):
    (folder / "run.sp").write_text(deck)

    # The sign-off runs ngspice in HSPICE mode, where a dc sweep solves each point afresh
    # from the nodeset, so our own runs use the same mode to reach the same states.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        with jobs.token():
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or log[-2000:]
        raise SimulationError(f"ngspice exited with {done.returncode} in {folder}:\n{detail}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the output of {folder}")
    return figures
