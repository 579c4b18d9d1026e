"""Corners, functions, extracted netlists and Liberty of the library, for the checks against ngspice and the kit."""

import itertools
import os
import re
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from mirrorcarrysizer import liberty

ROOT = Path(__file__).resolve().parents[1]
FUNCTIONS = ROOT / "spec" / "functions.toml"
LIMITS = ROOT / "signoff" / "mirrorcarry.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
KIT_MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
TROUBLE = re.compile(r"^\s*(error|fatal)|could not find|not found|singular matrix|timestep too small", re.IGNORECASE)


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{what} {path} is missing")
    return path.read_text()


# Tools, kit and corners

def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def ngspice_trouble(log):
    """Lines of an ngspice log that tell of a fault; ngspice goes on after many of them."""
    return [line.strip() for line in log.splitlines() if TROUBLE.search(line)]


def kit_models():
    base = os.environ.get("PDK_ROOT")
    if not base:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(base) / KIT_MODELS
    if not path.is_file():
        pytest.fail(f"the kit's model library {path} is missing")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty_path(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return ROOT / "lib" / f"mirrorcarry__{self.process}_{round(self.temp):03d}C_{volts}.lib"

    def library(self):
        """The committed Liberty of this corner, checked to be made for it."""
        library = liberty.read(self.liberty_path)
        assert float(library.attributes["nom_voltage"]) == pytest.approx(self.vdd)
        assert float(library.attributes["nom_temperature"]) == pytest.approx(self.temp)
        return library


def corner(name):
    for entry in tomllib.loads(_text(LIMITS, "the limits file")).get("corner", []):
        if entry.get("name") == name:
            return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    pytest.fail(f"{LIMITS} has no corner {name}")


def output_pin(library, cell, output):
    group = library.find("cell", cell)
    assert group is not None, f"the Liberty has no cell {cell}"
    pin = group.find("pin", output)
    assert pin is not None, f"the Liberty's {cell} has no pin {output}"
    return pin


# Function table

def _expression(text):
    tokens = re.findall(r"[A-Za-z_]\w*|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1] if position <= len(tokens) else None

    # ! binds first, then ^, then &, then |
    def level(symbols):
        if not symbols:
            return unary()
        left = level(symbols[1:])
        while peek() == symbols[0]:
            take()
            left = (symbols[0], left, level(symbols[1:]))
        return left

    def unary():
        token = take()
        if token == "!":
            return ("!", unary())
        if token == "(":
            inner = level("|&^")
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
            return inner
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise ValueError(f"cannot read {text!r}")
        return ("pin", token)

    tree = level("|&^")
    if peek() is not None:
        raise ValueError(f"cannot read {text!r}")
    return tree


def evaluate(tree, values):
    if tree[0] == "pin":
        return values[tree[1]]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


def functions():
    """Cell -> output -> expression tree, in the table's order."""
    table = tomllib.loads(_text(FUNCTIONS, "the function table"))
    found = {}
    for cell, outputs in table.items():
        try:
            found[cell] = {output: _expression(text) for output, text in outputs.items()}
        except ValueError as error:
            pytest.fail(f"{FUNCTIONS} [{cell}]: {error}")
    return found


def sensitising(outputs, inputs):
    """(pin, side state, {output: +1 or -1 as it follows the pin's rise}) of every input that switches an output."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, bits))
            moving = {}
            for output, tree in outputs.items():
                step = evaluate(tree, {**state, pin: 1}) - evaluate(tree, {**state, pin: 0})
                if step:
                    moving[output] = step
            if moving:
                found.append((pin, state, moving))
    return found


# Extracted netlists

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    values: dict


@dataclass
class Subcircuit:
    name: str
    path: Path
    ports: list
    devices: list = field(default_factory=list)
    wiring: list = field(default_factory=list)      # (net, net, farads)

    def inputs(self, outputs):
        return [port for port in self.ports if port not in SUPPLIES and port not in outputs]

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        for first, second, _ in self.wiring:
            found |= {first, second}
        return found


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    text = _text(path, f"the extracted netlist of {cell} (make gds schematic, then signoff extract)")
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    found = None
    for number, statement in enumerate(statements, start=1):
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == cell:
                found = Subcircuit(cell, path, words[2:])
            continue
        if found is None:
            continue
        if head == ".ends":
            return found
        try:
            if head.startswith("x") and len(words) >= 6:
                values = {}
                for word in words[6:]:
                    key, _, value = word.partition("=")
                    values[key.lower()] = float(value)
                found.devices.append(Device(words[0], *words[1:6], values))
                continue
            if head.startswith("c") and len(words) == 4:
                found.wiring.append((words[1], words[2], float(words[3])))
                continue
        except ValueError:
            pass
        pytest.fail(f"{path} statement {number} is neither a device nor a capacitance: {statement.strip()[:60]!r}")
    pytest.fail(f"{path} holds no complete subcircuit {cell}")
