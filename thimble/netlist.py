"""Kit devices of a bench netlist."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from thimble import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def spice_number(text):
    """Return the value of a SPICE number such as 2e-6, 0.5u or 4.6k, or None."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    """A kit device instance: its path, the kit subcircuit, its nodes and its parameters."""
    path: str
    model: str
    nodes: tuple
    params: dict

    def number(self, name):
        """Return a parameter as a number, failing on a missing or symbolic one."""
        if name not in self.params:
            raise MeasurementError(f"{self.path} ({self.model}) has no parameter {name}")
        value = spice_number(self.params[name])
        if value is None:
            raise MeasurementError(f"{self.path}: {name} = {self.params[name]!r} is not a number")
        return value


def logical_lines(path, seen=None):
    """Return the lines of a SPICE file with continuations joined and includes read."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise MeasurementError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasurementError(f"cannot read the netlist {path}: {err.strerror}")

    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())

    # read the includes in place, relative to the including file; the kit's
    # own files (models, bond pads) define no part of the circuit and are left
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
        elif not in_kit(match.group(1)):
            out += logical_lines(path.parent / match.group(1), seen)
    return out


def in_kit(name):
    """Return whether an included file lies in the process kit."""
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(name).is_absolute() and Path(name).resolve().is_relative_to(
        Path(kit).resolve())


def split_parameters(words):
    """Return (positional words, {name: value}) of an instance or .subckt line."""
    text = " ".join(words)
    params = {k.lower(): v.strip("{}'") for k, v in PARAMETER.findall(text)}
    positional = PARAMETER.sub("", text).split()
    return positional, params


def read_netlist(path):
    """Return (subcircuits by name, top-level instance lines) of a bench netlist."""
    subcircuits, top, current = {}, [], None
    in_control = False
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            positional, defaults = split_parameters(line.split()[1:])
            current = Subcircuit(positional[0].lower(), [p.lower() for p in positional[1:]],
                                 defaults)
            subcircuits[current.name] = current
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (current.lines if current else top).append(line)
    return subcircuits, top


def kit_devices(path, under="xdut"):
    """Return every kit subcircuit instance below the instance `under`, by path.

    A kit device is an instance of a subcircuit that the netlist does not
    define (npn13g2, rsil, rppd, cap_cmim and so on).
    """
    subcircuits, top = read_netlist(path)
    devices = []

    def expand(lines, prefix, ports):
        for line in lines:
            positional, params = split_parameters(line.split())
            name, nodes, model = positional[0].lower(), positional[1:-1], positional[-1].lower()
            nodes = tuple(ports.get(n.lower(), f"{prefix}{n.lower()}") for n in nodes)
            inner = subcircuits.get(model)
            if inner is None:
                devices.append(Device(f"{prefix}{name}", model, nodes, params))
                continue
            if len(nodes) != len(inner.ports):
                raise MeasurementError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, "
                                       f"which has {len(inner.ports)}")
            path_prefix = f"{prefix}{name}."
            expand(inner.lines, path_prefix, dict(zip(inner.ports, nodes)) | {"0": "0"})

    chosen = [line for line in top if line.split()[0].lower() == under.lower()]
    if not chosen:
        raise MeasurementError(f"{path} has no top-level instance {under}")
    expand(chosen, "", {"0": "0"})
    return devices


def write_spiceinit(folder):
    """Write a .spiceinit that loads the kit's compiled models, one thread a run."""
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
