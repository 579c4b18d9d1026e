"""Acceptance: the tuned balance of each central cell against its starting sizing and its nearest kit cell."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import extract
from .cell import kit, record
from .cell import widths as sizing_file
from .characterise import session as sessions
from .characterise import settings as characterise_settings
from .errors import ViewError
from .sizing import bench, publish
from .views import gds, schematic

CONFIG = Path("signoff/mirrorcarry.toml")
RUNS = Path("build/accept")
CORNERS = ("tt", "ss")
VERSIONS = ("tuned", "start", "kit")
START_SOURCE = "starting sizing of spec/sizing.toml"


class AcceptError(ViewError):
    pass


@dataclass(frozen=True)
class Balance:
    """Every arc of one netlist at one corner, at the reference slew and load."""
    cell: str
    corner: str
    B: float                    # ns, the largest |rise - fall|
    worst: tuple                # (pin, output, side state) that sets B
    edges: dict                 # (pin, output, side state, load) -> {"rise": ns, "fall": ns}
    load: float                 # pF on every output

    def slowest(self, pin, output):
        """The slowest rise and the slowest fall of an arc over its side states, in ns."""
        def fail(message):
            raise AcceptError(f"{self.cell} at {self.corner}: {message}")
        return bench.slowest(self.edges, pin, output, self.load, fail)


def _ps(ns):
    return round(ns * 1000, 3)


@dataclass(frozen=True)
class Row:
    """One central cell at one corner."""
    nearest: kit.Nearest
    corner: str
    tuned: Balance
    start: Balance
    kit: Balance

    @property
    def cell(self):
        return self.nearest.cell

    @property
    def vs_start_ps(self):
        return _ps(self.start.B - self.tuned.B)

    @property
    def vs_kit_ps(self):
        return _ps(self.kit.B - self.tuned.B)

    def misses(self):
        found = []
        for figure, other, name in ((self.vs_start_ps, self.start, "its starting sizing"),
                                    (self.vs_kit_ps, self.kit, self.nearest.kit)):
            if figure < 0:
                found.append(f"{self.cell} at {self.corner}: tuned B of {_ps(self.tuned.B):.3f} ps is "
                             f"{-figure:.3f} ps worse than the {_ps(other.B):.3f} ps of {name}")
        return found


# Measuring one netlist

def measure(cell_record, netlist, corner, settings, header, folder, version):
    """The balance of one subcircuit of netlist, in a run folder of its own."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AcceptError(f"{cell_record.name} ({version}): no extracted netlist {netlist}")
    ports = extract.subcircuit_ports(netlist).get(cell_record.name)
    if ports is None:
        raise AcceptError(f"{cell_record.name} ({version}): {netlist} holds no subcircuit {cell_record.name}")
    missing = [port for port in cell_record.ports if port not in ports]
    if missing:
        raise AcceptError(f"{cell_record.name} ({version}): {netlist} lacks port {', '.join(missing)}")

    run = sessions.Session(cell_record.name, corner, version, netlist.resolve(), list(ports),
                           list(cell_record.inputs), dict(cell_record.functions), Path(folder))
    run.transients = bench.reference_transients(cell_record, corner, settings.reference_slew,
                                                settings.reference_load)
    text = sessions.circuit(run, settings.models, header) + sessions.analyses(run) + sessions.END
    sessions.execute(folder, "\n".join(text), run.fail)
    _, results = sessions.collect(run)

    edges = bench.output_edges(results)
    largest, worst = bench.largest_difference(edges, settings.reference_load, run.fail)
    return Balance(cell_record.name, corner.name, largest, worst, edges, settings.reference_load)


# Netlists

def signoff_extract(cells, out, to, root=".", views=None, what="tuned"):
    """Extract cells with signoff extract into to/CELL.spice; views points the configuration's
    layout and schematic at another folder of built views."""
    out, to = Path(out).resolve(), Path(to).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if shutil.which("signoff") is None:
        raise AcceptError(f"{', '.join(cells)}: signoff is not on PATH")
    command = ["signoff", "extract", str(CONFIG), *cells, "-j", "1", "--out", str(out), "--to", str(to)]
    if views is not None:
        command[3:3] = ["-D", f"views={Path(views).resolve()}"]
    result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            errors="replace")
    log = out / "extract.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        refused = re.findall(r"(?m)^\s*FAIL\s+(\S+?):\s*(.*)$", result.stdout + result.stderr)
        if refused:
            cell, reason = refused[0]
            raise AcceptError(f"{cell}: signoff extract refused the {what} cell: {reason} (log {log})")
        raise AcceptError(f"{', '.join(cells)}: signoff extract of the {what} cells failed with exit status "
                          f"{result.returncode} (log {log})")
    paths = {}
    for cell in cells:
        paths[cell] = to / f"{cell}.spice"
        if not paths[cell].is_file():
            raise AcceptError(f"{cell}: signoff extract wrote no netlist {paths[cell]} (log {log})")
    return paths


def draw(cells, folder, root=".", widths=None):
    """GDS and schematic netlist of each cell in folder/gds and folder/schematic. With widths
    (cell -> widths), each cell's schematic and sizing file are first copied to folder/cells and
    published there at those widths."""
    root, folder = Path(root), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for cell in cells:
        source = root
        if widths is not None:
            source = folder
            original, target = root / "cells" / cell, folder / "cells" / cell
            target.mkdir(parents=True)
            for name in (f"{cell}.sch", f"{cell}.sym"):
                if not (original / name).is_file():
                    raise AcceptError(f"{cell}: {original / name} is missing, so the start cannot be built")
                shutil.copy(original / name, target / name)
            publish.publish(cell, widths[cell], START_SOURCE, root=folder)
        gds.write(cell, folder / "gds", root=source)
        schematic.netlist(cell, folder / "schematic", root=source)


def build_start(cells, folder, root="."):
    """Draw each cell at its starting widths, with a copy of its schematic at the same widths, in
    folder, and extract them there as signoff extracts the tuned cells."""
    starting = {cell: sizing_file.starting(cell, root)[0] for cell in cells}
    draw(cells, folder, root, starting)
    return signoff_extract(cells, Path(folder) / "extract", Path(folder) / "extracted", root, views=folder,
                           what="start")


def build_tuned(cells, kits, folder, root="."):
    """Draw each cell at the widths of its sizing file in folder, and extract them there with the
    kit cells."""
    draw(cells, folder, root)
    return signoff_extract(cells + kits, Path(folder) / "extract", Path(folder) / "extracted", root,
                           views=folder)


# The report

def _jobs(jobs):
    return jobs or len(os.sched_getaffinity(0))


def default_out(corner_names):
    """A run folder of each set of corners, so that runs of other corners can go side by side."""
    return RUNS / "_".join(corner_names)


def accept(corner_names=CORNERS, root=".", out=None, jobs=None, header=None, netlist=None):
    """Rows of every central cell at each corner. Without netlist, ours are drawn from their
    sizing files and extracted with the kit cells by signoff extract; a header, for one corner,
    brings the models."""
    root, out = Path(root), Path(out or default_out(corner_names))
    settings = characterise_settings.load(root)
    table = kit.table(root)
    cells = sizing_file.cells(root)
    missing = [cell for cell in cells if cell not in table]
    if missing:
        raise AcceptError(f"{', '.join(missing)}: {kit.TABLE} names no nearest kit cell, so acceptance "
                          f"cannot judge it")
    kits = list(dict.fromkeys(table[cell].kit for cell in cells))
    if header is not None and len(corner_names) != 1:
        raise AcceptError("a header serves one corner only")
    corners = []
    for name in corner_names:
        if name not in settings.corners:
            raise AcceptError(f"no corner {name} in the limits (corners: {', '.join(settings.corners)})")
        corners.append(settings.corners[name])

    # netlists of each version, the kit cells' read first
    if netlist is None:
        tuned = build_tuned(cells, kits, out / "tuned", root)
    else:
        tuned = {cell: Path(netlist) for cell in cells + kits}
    kit_records = {}
    for kit_cell in kits:
        users = [cell for cell in cells if table[cell].kit == kit_cell]
        ports = extract.subcircuit_ports(tuned[kit_cell]).get(kit_cell) if tuned[kit_cell].is_file() else None
        if ports is None:
            raise AcceptError(f"{', '.join(users)}: {tuned[kit_cell]} holds no netlist of the kit cell {kit_cell}")
        try:
            kit_records[kit_cell] = record.kit_record(table[users[0]], ports)
        except kit.KitError as error:
            raise AcceptError(f"{', '.join(users)}: {error.args[0]}") from None
    start = build_start(cells, out / "start", root)

    headers = {}
    for corner in corners:
        if header is None:
            (out / corner.name).mkdir(parents=True, exist_ok=True)
            headers[corner.name] = sessions.corner_header(corner, settings.models, out / corner.name / "header.spice")
        else:
            headers[corner.name] = Path(header)
        sessions.check_header(headers[corner.name], corner)

    # one task a version, cell and corner
    ours = {cell: record.resolve(cell, root) for cell in cells}
    tasks = {}
    for corner in corners:
        for cell in cells:
            for version, path in (("tuned", tuned[cell]), ("start", start[cell])):
                tasks[corner.name, version, cell] = (ours[cell], path)
        for kit_cell in kits:
            tasks[corner.name, "kit", kit_cell] = (kit_records[kit_cell], tuned[kit_cell])

    by_name = {corner.name: corner for corner in corners}
    with ThreadPoolExecutor(max_workers=_jobs(jobs)) as pool:
        futures = {key: pool.submit(measure, cell_record, path, by_name[key[0]], settings, headers[key[0]],
                                    out / key[0] / key[1] / key[2], key[1])
                   for key, (cell_record, path) in tasks.items()}
        try:
            found = {key: future.result() for key, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    return [Row(table[cell], corner.name, found[corner.name, "tuned", cell], found[corner.name, "start", cell],
                found[corner.name, "kit", table[cell].kit])
            for cell in cells for corner in corners]


def figures(rows):
    """The figures of the balance bench at its one corner, by name, in ps."""
    corners = sorted({row.corner for row in rows})
    if len(corners) != 1:
        raise AcceptError(f"the bench's figures name no corner, so they come from one corner, not {corners}")
    found = {}
    for row in rows:
        for name, value in ((f"{row.cell}_vs_kit_ps", row.vs_kit_ps), (f"{row.cell}_vs_start_ps", row.vs_start_ps)):
            if name in found:
                raise AcceptError(f"{row.cell}: two rows at {row.corner} give {name}")
            found[name] = value
    return found


def misses(rows):
    return [miss for row in rows for miss in row.misses()]


def _arc(balance, nearest=None):
    pin, output, state = balance.worst
    if nearest is not None:
        pin = f"{pin} ({nearest.ours(pin)})" if nearest.ours(pin) else pin
        output = f"{output} ({nearest.ours(output)})" if nearest.ours(output) else output
    side = " ".join(f"{name}={level}" for name, level in state)
    return f"{pin} to {output}" + (f", {side}" if side else "")


COLUMNS = ("cell", "corner", "start B", "tuned B", "kit cell", "kit B", "vs start", "vs kit",
           "tuned worst arc", "kit worst arc")


def text(rows, settings):
    lines = [
        f"Acceptance at an input slew of {settings.reference_slew * 1000:g} ps with "
        f"{settings.reference_load * 1000:g} fF on every output.",
        "B is the largest |rise - fall| in ps over every arc in every side state that sensitises it.",
        "vs start and vs kit are the other B less the tuned B, and must not be negative.",
        "",
    ]
    table = [COLUMNS]
    for row in rows:
        table.append((row.cell, row.corner, f"{_ps(row.start.B):.3f}", f"{_ps(row.tuned.B):.3f}", row.nearest.kit,
                      f"{_ps(row.kit.B):.3f}", f"{row.vs_start_ps:.3f}", f"{row.vs_kit_ps:.3f}",
                      _arc(row.tuned), _arc(row.kit, row.nearest)))
    widths = [max(len(line[column]) for line in table) for column in range(len(COLUMNS))]
    for line in table:
        lines.append("  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip())

    found = misses(rows)
    lines += ["", "misses:" if found else "misses: none"]
    lines += [f"  {miss}" for miss in found]
    return "\n".join(lines) + "\n"
