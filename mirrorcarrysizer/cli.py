"""Command line of mirrorcarrysizer."""

import argparse
import sys

from . import pcells, sizing, tech


def _gds(args):
    from .views import gds
    for cell in args.cells:
        print(gds.write(cell, args.out))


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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (pcells.UnknownCell, sizing.SizingError, tech.IllegalWidth) as error:
        message = error.args[0] if error.args else str(error)
        print(f"mirrorcarrysizer: {message}", file=sys.stderr)
        return 1
    return 0
