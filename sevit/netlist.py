import re
from dataclasses import dataclass
from pathlib import Path

PREFIX = "sky130_fd_pr__"
PINS = 4


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int = 1
    mult: int = 1

    @property
    def kind(self):
        return self.model.removeprefix(PREFIX)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: dict


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def _device(line):
    words = re.findall(r"\S+?='[^']*'|\S+", line)
    if "'" in "".join(word for word in words if "=" not in word):
        raise NetlistError(f"unbalanced quote: {line!r}")
    positional = [word for word in words if "=" not in word]
    named = dict(word.split("=", 1) for word in words if "=" in word and not word.startswith("="))
    if len(positional) != PINS + 2 or not positional[-1].startswith(PREFIX):
        raise NetlistError(f"not a four-terminal kit device: {line!r}")
    named = {key.lower(): value for key, value in named.items()}
    for key in ("w", "l"):
        if key not in named:
            raise NetlistError(f"{positional[0]} has no {key.upper()}: {line!r}")
    name, drain, gate, source, body, model = positional
    return Device(name[1:], model, drain, gate, source, body,
                  _number(named["w"], name), _number(named["l"], name),
                  int(_number(named.get("nf", "1"), name)), int(_number(named.get("mult", "1"), name)))


def parse(text, name=None):
    lines, found, current = _lines(text), {}, None
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"subcircuit with no name: {line!r}")
            current = Subcircuit(words[1], tuple(words[2:]), {})
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            found[current.name] = current
            current = None
        elif head in (".end", ".include", ".lib", ".param", ".option", ".options"):
            continue
        elif current is None:
            raise NetlistError(f"line outside a subcircuit: {line!r}")
        elif head.startswith("x"):
            device = _device(line)
            current.devices[device.name] = device
        else:
            raise NetlistError(f"unexpected line in {current.name}: {line!r}")
    if current is not None:
        raise NetlistError(f"{current.name} has no .ends")
    if not found:
        raise NetlistError("no subcircuit")
    if name is None:
        return next(iter(found.values()))
    if name not in found:
        raise NetlistError(f"no subcircuit {name}")
    return found[name]


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return parse(path.read_text(), name)
