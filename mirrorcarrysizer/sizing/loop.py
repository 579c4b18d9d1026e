"""The sizing loop: a pattern search over a cell's width groups, judged by the objective J."""

import csv
import io
import os
import shutil
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import bench, spec as sizing_spec
from .. import extract, pcells, tech
from ..cell import arcs as arc_table, record
from ..cell.widths import SPEC, SizingError, check
from ..characterise.settings import CharacteriseError, load as load_settings
from ..errors import ViewError

RUNS = Path("build/sizing")
LOG = "sizing.csv"
STEPS = (0.16, 0.08, 0.04, 0.02, 0.01)      # um, each taken when the one before gains nothing
SITE_AREA = tech.SITE_WIDTH * tech.ROW_HEIGHT


@dataclass
class Point:
    groups: dict                # group -> um
    sites: int
    figures: bench.Figures
    J: float = 0.0


def move(width, delta, legal):
    """The legal width one step from width, held at the ends of the range, or None."""
    target = round(width + delta, 2)
    if delta > 0:
        found = next((w for w in legal if w >= target), legal[-1])
    else:
        found = next((w for w in reversed(legal) if w <= target), legal[0])
    return None if found == width else found


def log_path(cell, root="."):
    return Path(root) / "cells" / cell / LOG


class Loop:
    def __init__(self, cell, jobs=1, root=".", out=RUNS, iterations=None, start=None):
        self.root = Path(root)
        self.spec = sizing_spec.load(cell, root)
        self.begin = self.spec.start if start is None else check(cell, start, "start")
        self.iterations = self.spec.iterations if iterations is None else iterations
        if (isinstance(self.iterations, bool) or not isinstance(self.iterations, int)
                or not 1 <= self.iterations <= self.spec.iterations):
            raise SizingError(f"{cell}: a cap of {iterations!r} iterations lies outside 1 to "
                              f"{self.spec.iterations}, the count in {SPEC}")
        self.cell = record.resolve(cell, root)
        try:
            self.settings = load_settings(root)
        except CharacteriseError as error:
            raise SizingError(f"{cell}: {error}") from None
        self.corners = list(self.settings.corners.values())
        self.legal = {group.name: self.spec.legal(group) for group in self.spec.groups}
        self.jobs = max(1, jobs)
        self.folder = Path(out) / cell
        self.points = {}
        self.start = None

    # One candidate

    def _key(self, groups):
        return tuple(groups[group.name] for group in self.spec.groups)

    def _draw(self, groups, folder):
        """GDS of a candidate in its run folder, and its width in sites."""
        layout = self.spec.draw(groups)
        folder.mkdir(parents=True)
        gds = folder / f"{self.cell.name}.gds"
        layout.write(str(gds))
        return gds, pcells.sites(layout)

    def _measure(self, gds, folder):
        netlist = extract.extract(gds, self.cell.name, folder, mode="pex")
        ports = extract.subcircuit_ports(netlist)[self.cell.name]
        return bench.measure(self.cell, self.spec, netlist, ports, self.corners, self.settings.models,
                             folder / "ngspice")

    def _describe(self, groups):
        return ", ".join(f"{name} {width:.2f}" for name, width in groups.items())

    def evaluate(self, candidates):
        """Points of every candidate, new ones run in parallel in their own folders."""
        new = []
        for groups in candidates:
            key = self._key(groups)
            if key in self.points or any(key == self._key(g) for g, _, _ in new):
                continue
            folder = self.folder / f"candidate_{len(self.points) + len(new):04d}"
            try:
                gds, sites = self._draw(groups, folder)
            except (SizingError, RuntimeError, ValueError) as error:
                raise SizingError(f"{self.cell.name}: candidate ({self._describe(groups)}) "
                                  f"could not be drawn: {error}") from None
            new.append((groups, gds, sites))

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self._measure, gds, gds.parent): (groups, sites) for groups, gds, sites in new}
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            for future in futures:
                groups, sites = futures[future]
                error = future.exception() if future in done else None
                if error is not None:
                    for other in futures:
                        other.cancel()
                    detail = str(error) if isinstance(error, ViewError) else f"{type(error).__name__}: {error}"
                    raise SizingError(f"{self.cell.name}: candidate ({self._describe(groups)}) "
                                      f"failed: {detail}") from error
            results = [(futures[future], future.result()) for future in futures]

        for (groups, sites), figures in results:
            point = Point(dict(groups), sites, figures)
            self.points[self._key(groups)] = point
        for point in self.points.values():
            if self.start is not None:
                point.J = bench.objective(self.spec, point, self.start)
        return [self.points[self._key(groups)] for groups in candidates]

    # The search

    def run(self, log=None):
        """Search from the starting widths and return the rows of the log."""
        # only what an earlier loop left is removed, whatever folder --out names
        cells = (self.root / "cells").resolve()
        if self.folder.resolve().is_relative_to(cells) or cells.is_relative_to(self.folder.resolve()):
            raise SizingError(f"{self.cell.name}: run folder {self.folder} would hold or lie in {cells}")
        for old in self.folder.glob("candidate_*"):
            shutil.rmtree(old)
        (self.folder / LOG).unlink(missing_ok=True)
        self.folder.mkdir(parents=True, exist_ok=True)
        writer = Log(self, log)

        began = time.monotonic()
        self.start, = self.evaluate([self.spec.group_widths(self.begin)])
        figures = self.start.figures
        for name, value in (("D", figures.D), ("B", figures.B), ("energy", figures.E), ("leakage", figures.L),
                            ("area", self.start.sites)):
            if not value > 0:
                raise SizingError(f"{self.cell.name}: the starting sizing gives {name} = {value}, "
                                  "which cannot normalise its term of J")
        self.start.J = bench.objective(self.spec, self.start, self.start)
        current = self.start
        writer.row(0, None, 0, "start", current, time.monotonic() - began)

        steps = list(STEPS)
        for iteration in range(1, self.iterations + 1):
            began = time.monotonic()
            step = steps[0]
            labels, candidates = [], []
            for group in self.spec.groups:
                for sign, mark in ((1, "+"), (-1, "-")):
                    width = move(current.groups[group.name], sign * step, self.legal[group.name])
                    if width is not None:
                        labels.append(f"{group.name}{mark}")
                        candidates.append({**current.groups, group.name: width})
            points = self.evaluate(candidates)

            # the first of equal candidates wins, so the path never depends on timing
            best = None
            for label, point in zip(labels, points):
                if best is None or point.J < best[1].J:
                    best = (label, point)
            if best is not None and best[1].J < current.J:
                current = best[1]
                writer.row(iteration, step, len(candidates), best[0], current, time.monotonic() - began)
                continue
            writer.row(iteration, step, len(candidates), "none", current, time.monotonic() - began)
            steps.pop(0)
            if not steps:
                break
        return writer


def _ps(value):
    return f"{1000 * value:.2f}"


class Log:
    """Rows of sizing.csv, also written to the run folder as the loop goes."""

    def __init__(self, loop, path=None):
        self.loop = loop
        self.path = Path(path) if path else loop.folder / LOG
        spec, cell = loop.spec, loop.cell
        corners = [corner.name for corner in loop.corners]
        self.columns = ["iteration", "step_um", "candidates", "move"]
        self.columns += [f"w_{group.name}" for group in spec.groups]
        for pin, output in cell.pairs():
            for corner in corners:
                self.columns += [f"{pin}_{output}_rise_{corner}_ps", f"{pin}_{output}_fall_{corner}_ps"]
        self.columns += [f"B_{corner}_ps" for corner in corners] + ["B_ps"]
        self.columns += [f"worst_{corner}" for corner in corners]
        self.columns += [f"D_{corner}_ps" for corner in corners] + ["D_ps"]
        self.columns += [f"energy_{corner}_fJ" for corner in corners]
        self.columns += [f"leakage_{corner}_pW" for corner in corners]
        self.columns += ["area_sites", "area_um2", "J", "wall_s"]
        self.rows = []
        self.title = (f"# Sizing log of {cell.name}, written by mirrorcarrysizer size; "
                      f"row 0 is the starting sizing and each row after it the point kept by that iteration")

    def row(self, iteration, step, candidates, label, point, wall):
        figures = point.figures
        values = [iteration, "" if step is None else f"{step:.2f}", candidates, label]
        values += [f"{point.groups[group.name]:.2f}" for group in self.loop.spec.groups]
        for pin, output in self.loop.cell.pairs():
            for corner in self.loop.corners:
                rise, fall = figures.arcs[pin, output, corner.name]
                values += [_ps(rise), _ps(fall)]
        values += [_ps(figures.balance[corner.name]) for corner in self.loop.corners] + [_ps(figures.B)]
        for corner in self.loop.corners:
            pin, output, state = figures.worst[corner.name]
            values.append(f"{pin} to {output} at {arc_table.condition(state) or 'no side input'}")
        values += [_ps(figures.delay[corner.name]) for corner in self.loop.corners] + [_ps(figures.D)]
        values += [f"{figures.energy[corner.name]:.3f}" for corner in self.loop.corners]
        values += [f"{figures.leakage[corner.name]:.3f}" for corner in self.loop.corners]
        values += [point.sites, f"{point.sites * SITE_AREA:.4f}", f"{point.J:.6f}", f"{wall:.1f}"]
        self.rows.append(dict(zip(self.columns, [str(value) for value in values])))
        self.path.write_text(self.text())

    def text(self):
        buffer = io.StringIO()
        buffer.write(self.title + "\n")
        writer = csv.DictWriter(buffer, self.columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(self.rows)
        return buffer.getvalue()


def read_log(path):
    """Rows of a sizing log, as dicts of text."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing log; run mirrorcarrysizer size first")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SizingError(f"{path}: the sizing log holds no rows")
    for number, row in enumerate(rows):
        if None in row or None in row.values():
            raise SizingError(f"{path}: row {number} does not match the header")
    return rows


def chosen(cell, root="."):
    """Device widths of the point the loop kept last, and the iteration that kept it."""
    spec = sizing_spec.load(cell, root)
    path = log_path(cell, root)
    last = read_log(path)[-1]
    groups = {}
    for group in spec.groups:
        text = last.get(f"w_{group.name}")
        try:
            groups[group.name] = float(text)
        except (TypeError, ValueError):
            raise SizingError(f"{path}: the last row has no width for group {group.name}") from None
    return spec.widths(groups), last["iteration"]


def size(cell, jobs=None, root=".", out=RUNS, iterations=None):
    """Run the loop on cell and write cells/CELL/sizing.csv when it ends."""
    loop = Loop(cell, jobs or len(os.sched_getaffinity(0)), root, out, iterations)
    writer = loop.run()
    target = log_path(cell, root)
    temporary = target.with_suffix(".csv.new")
    temporary.write_text(writer.text())
    os.replace(temporary, target)
    return target, writer
