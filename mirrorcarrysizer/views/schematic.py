"""LVS netlist of a cell's xschem schematic, checked against the cell definition and its sizing."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import pcells, tech
from ..cell.widths import SizingError, current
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

def _check(path, spec, sized):
    """The netlist holds the cell's ports in order, its devices, and the widths of its sizing file."""
    subcircuit = read_netlist(path, spec.name)
    if subcircuit.ports != spec.ports:
        raise SchematicError(
            f"{path}: .subckt {spec.name} has ports {' '.join(subcircuit.ports) or '(none)'}, "
            f"expected {' '.join(spec.ports)}")
    expected = {f"X{name}" for name, *_ in spec.devices}
    if len(subcircuit.devices) != len(expected) or set(subcircuit.devices) != expected:
        raise SchematicError(
            f"{path}: .subckt {spec.name} has {len(subcircuit.devices)} devices "
            f"({' '.join(subcircuit.devices) or 'none'}), expected {len(expected)}")
    for name, value in sized.items():
        written = subcircuit.devices[f"X{name}"].parameters.get("W")
        try:
            same = math.isclose(float(written), value, rel_tol=0, abs_tol=1e-9)
        except (TypeError, ValueError):
            same = False
        if not same:
            raise SchematicError(
                f"{path}: X{name} has W={written} but cells/{spec.name}/sizing.toml has {value:g}")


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
    sized = current(cell, root)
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

    try:
        _check(path, spec, sized)
    except SchematicError:
        path.unlink()
        raise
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
    except (SchematicError, pcells.UnknownCell, SizingError, tech.IllegalWidth) as error:
        message = error.args[0] if error.args else str(error)
        print(f"schematic: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
