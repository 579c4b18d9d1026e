"""Command line of mirrorcarrysizer."""

import argparse
import sys

from . import pcells, sizing, tech
from .errors import ViewError


def _gds(args):
    from .views import gds
    for cell in args.cells:
        print(gds.write(cell, args.out))


def _schematic(args):
    from .views import schematic
    for cell in args.cells:
        print(schematic.netlist(cell, args.out))


def _verilog(args):
    from .views import verilog
    for cell in args.cells:
        print(verilog.write(cell, args.out))


def _lef(args):
    from pathlib import Path
    from .views import lef
    for cell in args.cells:
        out = Path(args.out) / f"{cell}.lef"
        lef.write(cell, Path(args.gds) / f"{cell}.gds", out)
        print(out)


def _lvs_kit(args):
    from . import lvs_kit
    return lvs_kit.main(args.cells)


def _cells(args):
    for name in sorted(pcells.CELLS):
        print(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirrorcarrysizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("cells", help="list the library's cells")
    command.set_defaults(run=_cells)

    command = commands.add_parser("gds", help="draw cells into GDS")
    command.add_argument("cells", nargs="+")
    command.add_argument("--out", default="build/gds")
    command.set_defaults(run=_gds)

    command = commands.add_parser("schematic", help="netlist the xschem schematics for LVS")
    command.add_argument("cells", nargs="+")
    command.add_argument("--out", default="build/schematic")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("verilog", help="write the Verilog models from the function table")
    command.add_argument("cells", nargs="+")
    command.add_argument("--out", default="build/verilog")
    command.set_defaults(run=_verilog)

    command = commands.add_parser("lef", help="write the LEF abstracts from the GDS")
    command.add_argument("cells", nargs="+")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--out", default="build/lef")
    command.set_defaults(run=_lef)

    command = commands.add_parser("lvs-kit", help="LVS with Magic's ports and the kit's netgen setup")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=_lvs_kit)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (pcells.UnknownCell, sizing.SizingError, tech.IllegalWidth, tech.MissingKit,
            ViewError) as error:
        message = error.args[0] if error.args else str(error)
        print(f"mirrorcarrysizer: {message}", file=sys.stderr)
        return 1
    return status or 0
