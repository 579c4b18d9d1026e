"""LVS netlist of a cell's xschem schematic, checked against the cell definition and its sizing."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import pcells, sizing, tech
from ..errors import ViewError


class SchematicError(ViewError):
    pass


def schematic_path(cell, root="."):
    return Path(root) / "cells" / cell / f"{cell}.sch"


def symbol_path(cell, root="."):
    return Path(root) / "cells" / cell / f"{cell}.sym"


def rc_file():
    try:
        return tech.kit_file("libs.tech", "xschem", "xschemrc")
    except tech.MissingKit as error:
        raise SchematicError(f"the kit's xschemrc cannot be found: {error}") from None


# Reading xschem files

# Numbers that follow the tag of each record, before its closing {attributes}
_NUMBERS = {"L": 5, "B": 5, "A": 6, "N": 4}
_ONE_STRING = set("vGKVSEF")


@dataclass
class Record:
    tag: str
    line: int
    text: str = ""          # symbol of a C record, text of a T record
    numbers: list = field(default_factory=list)
    attributes: str = ""


class _Reader:
    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.position = 0
        self.line = 1

    def fail(self, message):
        raise SchematicError(f"{self.path}:{self.line}: {message}")

    def skip_space(self):
        while self.position < len(self.text) and self.text[self.position].isspace():
            if self.text[self.position] == "\n":
                self.line += 1
            self.position += 1

    def at_end(self):
        self.skip_space()
        return self.position >= len(self.text)

    def word(self):
        self.skip_space()
        start = self.position
        while self.position < len(self.text) and not self.text[self.position].isspace():
            if self.text[self.position] in "{}":
                break
            self.position += 1
        if start == self.position:
            self.fail("expected a word or number")
        return self.text[start:self.position]

    def number(self):
        value = self.word()
        try:
            return float(value)
        except ValueError:
            self.fail(f"expected a number, found {value!r}")

    def string(self):
        self.skip_space()
        if self.position >= len(self.text) or self.text[self.position] != "{":
            self.fail("expected a {...} string")
        self.position += 1
        out = []
        while self.position < len(self.text):
            char = self.text[self.position]
            if char == "\\" and self.position + 1 < len(self.text):
                following = self.text[self.position + 1]
                out.append(following if following in "{}\\" else char + following)
                self.line += following == "\n"
                self.position += 2
                continue
            if char == "}":
                self.position += 1
                return "".join(out)
            if char == "{":
                self.fail("unescaped { inside a string")
            self.line += char == "\n"
            out.append(char)
            self.position += 1
        self.fail("end of file inside a {...} string")


def read_records(path):
    """Every record of an xschem .sch or .sym file, or SchematicError at the first one that does not parse."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: file is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: not a text file ({error})") from None

    reader = _Reader(text, path)
    records = []
    while not reader.at_end():
        line = reader.line
        tag = reader.word()
        record = Record(tag, line)
        if tag in _ONE_STRING:
            record.attributes = reader.string()
        elif tag in _NUMBERS:
            record.numbers = [reader.number() for _ in range(_NUMBERS[tag])]
            record.attributes = reader.string()
        elif tag == "P":
            record.numbers = [reader.number(), reader.number()]
            count = record.numbers[1]
            if count != int(count) or count < 1:
                reader.fail(f"polygon point count {count} is not a positive whole number")
            record.numbers += [reader.number() for _ in range(2 * int(count))]
            record.attributes = reader.string()
        elif tag == "T":
            record.text = reader.string()
            record.numbers = [reader.number() for _ in range(6)]
            record.attributes = reader.string()
        elif tag == "C":
            record.text = reader.string()
            record.numbers = [reader.number() for _ in range(4)]
            record.attributes = reader.string()
        else:
            reader.fail(f"unknown record {tag!r}")
        records.append(record)

    if not records or records[0].tag != "v" or "xschem" not in records[0].attributes:
        raise SchematicError(f"{path}: does not begin with an xschem version record")
    return records


def attributes(text, where):
    """xschem attributes (name=value, value optionally in double quotes) as a dict."""
    result = {}
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return result
        equals = text.find("=", position)
        if equals < 0 or any(char.isspace() for char in text[position:equals]):
            raise SchematicError(f"{where}: attribute text {text[position:]!r} is not name=value")
        name = text[position:equals]
        position = equals + 1
        if position < len(text) and text[position] == '"':
            position += 1
            value = []
            while position < len(text) and text[position] != '"':
                if text[position] == "\\" and position + 1 < len(text):
                    position += 1
                value.append(text[position])
                position += 1
            if position >= len(text):
                raise SchematicError(f"{where}: attribute {name} has no closing quote")
            position += 1
            result[name] = "".join(value)
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
            result[name] = text[position:end]
            position = end


# Pins and labels carry no device
_WIRING_SYMBOLS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym"}


def widths(cell, root="."):
    """W in um of every device of the cell, read from its schematic."""
    spec = pcells.definition(cell)
    path = schematic_path(cell, root)
    found = {}
    for record in read_records(path):
        if record.tag != "C" or Path(record.text).name in _WIRING_SYMBOLS:
            continue
        where = f"{path}:{record.line}"
        values = attributes(record.attributes, where)
        name = values.get("name")
        if name not in spec.device_types():
            raise SchematicError(f"{where}: instance {name!r} of {record.text} is not a device of {cell}")
        if name in found:
            raise SchematicError(f"{where}: device {name} is placed twice")
        width = values.get("W")
        try:
            found[name] = float(width)
        except (TypeError, ValueError):
            raise SchematicError(f"{where}: device {name} has W={width!r}, not a number of um") from None
        if not math.isfinite(found[name]):
            raise SchematicError(f"{where}: device {name} has W={width!r}, not a number of um")

    missing = [name for name, *_ in spec.devices if name not in found]
    if missing:
        raise SchematicError(f"{path}: no instance of {', '.join(missing)}")
    return {name: found[name] for name, *_ in spec.devices}


def check_widths(cell, root="."):
    drawn = widths(cell, root)
    sized = sizing.current(cell, root)
    for name, value in sized.items():
        if not math.isclose(drawn[name], value, rel_tol=0, abs_tol=1e-9):
            raise SchematicError(
                f"{schematic_path(cell, root)}: {name} has W={drawn[name]:g} but "
                f"cells/{cell}/sizing.toml has {value:g}")
    return sized


# Reading the netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def read_netlist(path, cell):
    """The .subckt of cell in a SPICE netlist, with its MOS devices (four nodes, then the model)."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no netlist was written")
    lines = []
    for text in path.read_text().splitlines():
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    subcircuit = None
    ended = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuit is not None:
                raise SchematicError(f"{path}: more than one .subckt")
            if len(words) < 2 or words[1] != cell:
                raise SchematicError(f"{path}: .subckt is {' '.join(words[1:2])!r}, expected {cell!r}")
            subcircuit = Subcircuit(cell, words[2:], {})
        elif keyword == ".ends":
            if subcircuit is None:
                raise SchematicError(f"{path}: .ends without .subckt")
            ended = True
        elif subcircuit is None or ended:
            raise SchematicError(f"{path}: line outside the .subckt: {line}")
        else:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise SchematicError(f"{path}: {words[0]} is not a four-terminal device: {line}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key] = value
            if words[0] in subcircuit.devices:
                raise SchematicError(f"{path}: device {words[0]} appears twice")
            subcircuit.devices[words[0]] = Device(words[0], nodes[:4], nodes[4], parameters)

    if subcircuit is None:
        raise SchematicError(f"{path}: no .subckt in the netlist")
    if not ended:
        raise SchematicError(f"{path}: .subckt {cell} has no .ends")
    return subcircuit


# Netlisting

# xschem reports these on a file it cannot read fully, and still exits 0
_XSCHEM_COMPLAINTS = ("SKIP RECORD", "malformed", "Symbol not found", "unable to open", "IS MISSING")


def command(cell, out_dir, root=".", xschem="xschem"):
    schematic = schematic_path(cell, root).resolve()
    # The kit's rc starts a TCP listener for a waveform viewer, which batch runs
    # do not need, so its port is cleared.
    settings = "set undo_type memory; set bespice_listen_port {}; set lvs_netlist 1; set top_is_subckt 1"
    return [
        xschem, "-x", "-q", "-r", "-n", "-s",
        "--rcfile", str(rc_file()),
        "--tcl", settings,
        "-o", str(Path(out_dir).resolve()),
        "-N", f"{cell}.spice",
        str(schematic),
    ]


def netlist(cell, out_dir="build/schematic", root="."):
    """Write out_dir/CELL.spice, the LVS netlist of the cell's schematic with the cell as a .subckt."""
    spec = pcells.definition(cell)
    if not schematic_path(cell, root).is_file():
        raise SchematicError(f"{schematic_path(cell, root)}: schematic is missing")
    if not symbol_path(cell, root).is_file():
        raise SchematicError(f"{symbol_path(cell, root)}: symbol is missing, and it sets the port order")
    sized = check_widths(cell, root)
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SchematicError("xschem is not on PATH")

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.spice"
    log = out / f"{cell}.xschem.log"
    path.unlink(missing_ok=True)
    args = command(cell, out, root, xschem)

    # xschem exits 1 without a netlist when HOME is empty or shared by parallel
    # runs, so every run gets a HOME of its own with a .xschem folder in it.
    home = Path(tempfile.mkdtemp(prefix=f"home-{cell}-", dir=out))
    (home / ".xschem").mkdir()
    try:
        result = subprocess.run(
            args, env={**os.environ, "HOME": str(home.resolve())}, cwd=home,
            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    finally:
        shutil.rmtree(home, ignore_errors=True)
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise SchematicError(f"{cell}: xschem exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if any(complaint in line for complaint in _XSCHEM_COMPLAINTS):
            raise SchematicError(f"{cell}: xschem reported '{line.strip()}', see {log}")
    if not path.is_file():
        raise SchematicError(f"{cell}: xschem wrote no netlist {path}, see {log}")
    for line in path.read_text().splitlines():
        if "IS MISSING" in line:
            raise SchematicError(f"{path}: {line.strip()}")

    subcircuit = read_netlist(path, cell)
    if subcircuit.ports != spec.ports:
        raise SchematicError(
            f"{path}: .subckt {cell} has ports {' '.join(subcircuit.ports) or '(none)'}, "
            f"expected {' '.join(spec.ports)}")
    expected = {f"X{name}" for name, *_ in spec.devices}
    if len(subcircuit.devices) != len(expected) or set(subcircuit.devices) != expected:
        raise SchematicError(
            f"{path}: .subckt {cell} has {len(subcircuit.devices)} devices "
            f"({' '.join(subcircuit.devices) or 'none'}), expected {len(expected)}")
    for name, value in sized.items():
        written = subcircuit.devices[f"X{name}"].parameters.get("W")
        try:
            same = math.isclose(float(written), value, rel_tol=0, abs_tol=1e-9)
        except (TypeError, ValueError):
            same = False
        if not same:
            raise SchematicError(f"{path}: X{name} has W={written}, expected {value:g}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m mirrorcarrysizer.views.schematic",
        description="Write the LVS netlist of each cell's xschem schematic.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/schematic")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(netlist(cell, args.out, args.root))
    except (SchematicError, pcells.UnknownCell, sizing.SizingError, tech.IllegalWidth) as error:
        message = error.args[0] if error.args else str(error)
        print(f"schematic: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
