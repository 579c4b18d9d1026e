"""Command line of mirrorcarrysizer."""

import argparse
import sys
from pathlib import Path

from . import pcells, tech
from .cell.widths import SizingError
from .block import census, msb_carry, readback
from .errors import ViewError
from .views import gds, lef, schematic, verilog


# Views written one file a cell into build/VIEW
VIEWS = [
    ("gds", "draw cells into GDS", gds.write),
    ("schematic", "netlist the xschem schematics for LVS", schematic.netlist),
    ("verilog", "write the Verilog models from the function table", verilog.write),
]


def _view(writer):
    def run(args):
        for cell in args.cells:
            print(writer(cell, args.out))
    return run


def _lef(args):
    for cell in args.cells:
        out = Path(args.out) / f"{cell}.lef"
        lef.write(cell, Path(args.gds) / f"{cell}.gds", out)
        print(out)


def _lvs_kit(args):
    from . import lvs_kit
    return lvs_kit.main(args.cells)


def _characterise(args):
    from .views import liberty
    for path in liberty.write(args.cells, args.corner or ["tt", "ss"], args.jobs, out=args.out, lib_dir=args.lib):
        print(path)


def _input_order(args):
    from .characterise import order
    rows = order.run(args.cells, args.corner or ["tt", "ss"], lib_dir=args.lib, jobs=args.jobs, out=args.out)
    text = order.report(rows)
    print(text)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "input_order.txt").write_text(text + "\n")
    return 1 if any(row.miss for row in rows) else 0


def _compare(args):
    from . import compare
    print(compare.write(out=args.out, jobs=args.jobs))


def _census(args):
    counts = census.count(args.netlist)
    width = max([len("cell"), *map(len, counts)])
    print(f"{'cell':<{width}}  count")
    for cell in sorted(counts):
        print(f"{cell:<{width}}  {counts[cell]:>5}")
    print(f"{'total':<{width}}  {sum(counts.values()):>5}")


def _readback(args):
    report = readback.check(args.def_file, args.map, args.lef)
    print(report.table())
    if report.problems:
        for problem in report.problems:
            print(f"readback: {problem}", file=sys.stderr)
        raise readback.ReadbackError("readback: fail")
    print("readback: pass")


def _msb_carry(args):
    out = Path(args.out or f"build/msb_carry/{args.design}_{args.corner}")
    if args.sta_only:
        sta = msb_carry.sta_only(args.corner, out, args.results, args.design)
        print(f"sta_rise_ns = {sta.rise:.4f}")
        print(f"sta_fall_ns = {sta.fall:.4f}")
        return
    sta, spice, error = msb_carry.compare(args.corner, out, args.header, args.cells, args.results, args.design)
    print(f"sta_rise_ns = {sta.rise:.4f}")
    print(f"sta_fall_ns = {sta.fall:.4f}")
    print(f"spice_rise_ns = {spice.rise:.4f}")
    print(f"spice_fall_ns = {spice.fall:.4f}")
    print(f"rise_error_pct = {error['rise']:.3f}")
    print(f"fall_error_pct = {error['fall']:.3f}")


def _block_table(args):
    from .block import table
    print(table.write(args.out, jobs=args.jobs))


def _size(args):
    from .sizing import loop
    path, log = loop.size(args.cell, args.jobs, out=args.out, iterations=args.iterations)
    first, last = log.rows[0], log.rows[-1]
    width = max(len(column) for column in log.columns)
    print(f"{'':<{width}}  {'start':>10}  {'kept':>10}")
    figures = log.columns.index(f"B_{log.loop.corners[0].name}_ps")
    for column in log.columns[4:]:
        if column.startswith("w_") or log.columns.index(column) >= figures and not column.startswith("worst_"):
            print(f"{column:<{width}}  {first[column]:>10}  {last[column]:>10}")
    print(f"iterations {last['iteration']}, candidates {len(log.loop.points)}")
    print(path)


def _publish(args):
    from .sizing import loop, publish
    if args.set:
        settings = {}
        for setting in args.set:
            group, _, text = setting.partition("=")
            try:
                settings[group] = float(text)
            except ValueError:
                raise SizingError(f"{args.cell}: --set {setting} is not GROUP=WIDTH with a width in um") from None
        paths = publish.publish_groups(args.cell, settings)
    else:
        widths, iteration = loop.chosen(args.cell)
        paths = publish.publish(args.cell, widths, f"sizing loop, iteration {iteration} of sizing.csv")
    for path in paths:
        print(path)


def _accept(args):
    from . import accept
    from .characterise import settings
    corners = args.corner or list(accept.CORNERS)
    if args.figures and len(corners) != 1:
        raise accept.AcceptError("--figures prints one corner's figures, so it needs exactly one --corner")
    out = Path(args.out or accept.default_out(corners))
    rows = accept.accept(corners, out=out, jobs=args.jobs, header=args.header, netlist=args.cells)
    report = accept.text(rows, settings.load())
    (out / "acceptance.txt").write_text(report)
    if args.figures:
        for name, value in accept.figures(rows).items():
            print(f"{name} = {value:.3f}")
        return 0
    print(report, end="")
    return 1 if accept.misses(rows) else 0


def _cells(args):
    for name in sorted(pcells.CELLS):
        print(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirrorcarrysizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("cells", help="list the library's cells")
    command.set_defaults(run=_cells)

    for view, text, writer in VIEWS:
        command = commands.add_parser(view, help=text)
        command.add_argument("cells", nargs="+")
        command.add_argument("--out", default=f"build/{view}")
        command.set_defaults(run=_view(writer))

    command = commands.add_parser("lef", help="write the LEF abstracts from the GDS")
    command.add_argument("cells", nargs="+")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--out", default="build/lef")
    command.set_defaults(run=_lef)

    command = commands.add_parser("lvs-kit", help="LVS with Magic's ports and the kit's netgen setup")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=_lvs_kit)

    command = commands.add_parser("characterise", help="characterise cells into Liberty with ngspice")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", action="append", help="a corner of the limits (default: tt and ss)")
    command.add_argument("-j", "--jobs", type=int, help="ngspice sessions at once (default: the cores)")
    command.add_argument("--out", default="build/char", help="run folders")
    command.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    command.set_defaults(run=_characterise)

    command = commands.add_parser("input-order", help="arc delays with the side state made by each input's "
                                  "edge, against the Liberty")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", action="append", help="a corner of the limits (default: tt and ss)")
    command.add_argument("--lib", default="lib", help="folder of the Liberty files")
    command.add_argument("-j", "--jobs", type=int, help="ngspice sessions at once (default: the cores)")
    command.add_argument("--out", default="build/order", help="run folders and input_order.txt")
    command.set_defaults(run=_input_order)

    command = commands.add_parser("size", help="size a cell's devices by the loop of spec/sizing.toml")
    command.add_argument("cell")
    command.add_argument("-j", "--jobs", type=int, help="candidates at once (default: the cores)")
    command.add_argument("--out", default="build/sizing", help="run folders")
    command.add_argument("--iterations", type=int, metavar="N",
                         help="stop after at most N iterations, 1 up to the spec's count (default: that count)")
    command.set_defaults(run=_size)

    command = commands.add_parser("publish", help="write the widths the loop kept, or those set here, "
                                  "into sizing.toml and the .sch")
    command.add_argument("cell")
    command.add_argument("--set", action="append", metavar="GROUP=WIDTH",
                         help="a group's total in um, repeatable; the other groups keep the cell's sizing")
    command.set_defaults(run=_publish)

    command = commands.add_parser("accept", help="the tuned balance against the start and the kit, with every miss")
    command.add_argument("--corner", action="append", help="a corner of the limits (default: tt and ss)")
    command.add_argument("--header", help="models, temperature and vdd of the one corner (default: written from it)")
    command.add_argument("--cells", help="netlist of our cells and the kit cells (default: drawn from the "
                         "sizing files and extracted with the kit cells by signoff extract)")
    command.add_argument("--out", help="run folders and acceptance.txt (default: build/accept/CORNERS)")
    command.add_argument("-j", "--jobs", type=int, help="ngspice sessions at once (default: the cores)")
    command.add_argument("--figures", action="store_true",
                         help="print the balance bench's figures alone, and leave misses to their judge")
    command.set_defaults(run=_accept)

    command = commands.add_parser("compare", help="set the central cells beside their nearest kit cells")
    command.add_argument("--out", default="doc/kit_comparison.rst", help="the generated table")
    command.add_argument("-j", "--jobs", type=int, help="ngspice leakage runs at once (default: the cores)")
    command.set_defaults(run=_compare)

    command = commands.add_parser("census", help="count the instances of each cell in a Verilog netlist")
    command.add_argument("netlist", nargs="?", default=str(census.ROUTED),
                         help="the netlist (default: the routed block)")
    command.set_defaults(run=_census)

    command = commands.add_parser("readback", help="read the routed DEF back into KLayout and check the die and pins")
    command.add_argument("--def", dest="def_file", default=str(readback.DEF), help="the routed DEF")
    command.add_argument("--map", default=str(readback.MAP), help="KLayout's LEF/DEF layer map")
    command.add_argument("--lef", action="append",
                         help="a LEF to read, repeatable (default: the platform's tech and merged LEF and lef/mi_*.lef)")
    command.set_defaults(run=_readback)

    command = commands.add_parser("msb-carry", help="inc to cout of a routed block by OpenSTA and by ngspice")
    command.add_argument("--corner", required=True, help="a corner of the limits")
    command.add_argument("--results", default=str(msb_carry.RESULTS), help="the flow's results folder")
    command.add_argument("--design", default="mi_incprio16", help="the block's top module")
    command.add_argument("--header", help="models, temperature and vdd (default: written from the corner)")
    command.add_argument("--cells", action="append",
                         help="our cells' extracted netlist, repeatable (default: build/extracted/mi_*.spice)")
    command.add_argument("--out", help="run folder (default: build/msb_carry/DESIGN_CORNER)")
    command.add_argument("--sta-only", action="store_true", help="OpenSTA's arrivals alone")
    command.set_defaults(run=_msb_carry)

    command = commands.add_parser("block-table", help="our block beside the two kit blocks, at tt and ss")
    command.add_argument("--out", default="doc/block_table.rst", help="the generated table")
    command.add_argument("-j", "--jobs", type=int, default=2, help="runs at once")
    command.set_defaults(run=_block_table)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (pcells.UnknownCell, SizingError, tech.IllegalWidth, tech.MissingKit,
            ViewError, readback.ReadbackError) as error:
        message = error.args[0] if error.args else str(error)
        print(f"mirrorcarrysizer: {message}", file=sys.stderr)
        return 1
    return status or 0
