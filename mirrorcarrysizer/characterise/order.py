"""Arc delays with the side state made by each input's own edge, against the Liberty.

The characteriser starts from the side state's operating point, which hides
charge that an earlier edge leaves on a node inside the cell.
"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import liberty
from ..cell import arcs, record
from . import measure, session
from .settings import CharacteriseError, load

LEAD = 3.0                      # ns from the edge that makes the side state to the pin's edge
RELATIVE = 0.05                 # the specification's 5%
ABSOLUTE = 0.002                # or 2 ps, in ns
POINTS = 2                      # grid points from the start of the table's diagonal


@dataclass(frozen=True)
class Case:
    arc: arcs.Arc
    state: tuple                # side state, ((input, level), ...)
    edge: str                   # "rise" or "fall" of the pin
    last: str                   # the input whose edge made the side state
    slew: float                 # ns
    load: float                 # pF on every output

    @property
    def output_edge(self):
        rising = (self.edge == "rise") == (self.arc.sense == arcs.POSITIVE)
        return "rise" if rising else "fall"


@dataclass(frozen=True)
class Row:
    case: Case
    corner: str
    delay: float                # ns, 50% of the pin to 50% of the output
    liberty: float              # ns, the table's entry

    @property
    def error(self):
        return self.delay - self.liberty

    @property
    def miss(self):
        return abs(self.error) > RELATIVE * self.liberty and abs(self.error) > ABSOLUTE


def worst(rows):
    """The row furthest from its table as a share of the entry; the first one on a tie."""
    if not rows:
        raise CharacteriseError("no rows to choose from")
    return max(rows, key=lambda row: abs(row.error) / row.liberty)


def cases(cell_record, points):
    """Every arc and side state, both pin edges, each input last, at each (slew, load)."""
    found = []
    for arc in cell_record.arcs:
        if len(arc.states) != 1:
            raise CharacteriseError(f"{cell_record.name}: {arc.pin} to {arc.output} {arc.sense} has "
                                    f"{len(arc.states)} side states, and its Liberty group holds the "
                                    f"slowest alone, so no state can be set beside it")
        state = arc.states[0]
        for edge in ("rise", "fall"):
            for last in [arc.pin] + [name for name, _ in state]:
                found += [Case(arc, state, edge, last, slew, load) for slew, load in points]
    return found


def grid(settings):
    """The first POINTS points of the table's diagonal and the reference point."""
    points = list(zip(settings.slews[:POINTS], settings.light_loads[:POINTS]))
    return points + [(settings.reference_slew, settings.reference_load)]


# Deck

def _source(name, before, after, start, ramp, width, vdd):
    """One step of an input from before to after at start, and back after width (ns) where given."""
    stay = width if width is not None else 1e6
    return (f"alter @vin_{name.lower()}[pulse] = [ {before * vdd:g} {after * vdd:g} {start:.9g}n "
            f"{ramp:.9g}n {ramp:.9g}n {stay:.9g}n {10 * stay:.9g}n ]")


def timing(case):
    """Start of the first edge, of the pin's edge, and the end of the transient, in ns."""
    ramp = session.full_ramp(case.slew)
    first = session.START
    edge = first + LEAD
    return first, edge, edge + ramp + session.drive_wait(case.slew, case.load)


def control(cell_session, tag, case):
    vdd = cell_session.corner.vdd
    ramp = session.full_ramp(case.slew)
    if ramp >= LEAD / 2:
        raise CharacteriseError(f"a ramp of {ramp:.4g} ns leaves no settled state in the {LEAD:g} ns "
                                f"before the pin moves")
    first, edge, stop = timing(case)
    before = 0 if case.edge == "rise" else 1
    lines = [""]
    for name, level in case.state:
        if name == case.last:
            lines.append(_source(name, 1 - level, level, first, ramp, None, vdd))
        else:
            lines.append(_source(name, level, level, first, ramp, None, vdd))
    if case.last == case.arc.pin:
        lines.append(_source(case.arc.pin, 1 - before, before, first, ramp, LEAD - ramp, vdd))
    else:
        lines.append(_source(case.arc.pin, before, 1 - before, edge, ramp, None, vdd))
    for output in cell_session.outputs:
        lines.append(f"alter cload_{output.lower()} = {case.load:.9g}p")
    vectors = [f"v({case.arc.pin.lower()})"] + [f"v({output.lower()})" for output in cell_session.outputs]
    step = session.max_step(ramp)
    lines += [f"tran {step:.9g}n {stop:.9g}n 0 {step:.9g}n", f"wrdata {tag}.txt {' '.join(vectors)}",
              "destroy all"]
    return lines


def deck(cell_session, models, tagged):
    lines = session.circuit(cell_session, models)
    for tag, case in tagged:
        lines += control(cell_session, tag, case)
    return "\n".join(lines + session.END)


# Measuring

def delay(cell_session, case, columns):
    """The pin-to-output delay of one case, in ns, after checking that every output had settled."""
    vdd = cell_session.corner.vdd
    _, edge, _ = timing(case)
    before = 0 if case.edge == "rise" else 1
    try:
        time = columns["time"]
        pin = columns[f"v({case.arc.pin.lower()})"]
        waves = {output: columns[f"v({output.lower()})"] for output in cell_session.outputs}
    except KeyError as error:
        raise CharacteriseError(f"ngspice wrote no vector {error.args[0]}") from None

    # the side state has settled before the pin moves, and the new state at the end
    for moment, level in ((edge * session.NS, before), (time[-1], 1 - before)):
        expected = cell_session.levels(case.arc.pin, case.state, level)
        for output, wave in waves.items():
            value = measure.value_at(time, wave, moment)
            if abs(value - expected[output] * vdd) > 2 * session.SETTLED * vdd:
                raise CharacteriseError(f"{output} is at {value:.3f} V, not {expected[output] * vdd:g} V, "
                                        f"at {moment / session.NS:.4g} ns")

    window = (edge * session.NS, time[-1])
    middle = measure.crossing(time, pin, 0.5 * vdd, case.edge == "rise", *window)
    if middle is None:
        raise CharacteriseError(f"{case.arc.pin} does not cross 50% on its {case.edge}")
    found = measure.edge(time, waves[case.arc.output], vdd, case.output_edge == "rise", *window)
    if found is None:
        raise CharacteriseError(f"no {case.output_edge} of {case.arc.output}")
    return (found[0] - middle) / session.NS


def table_entry(library, cell, case):
    """The Liberty's delay of the case's arc, sense and output edge at its slew and load, in ns."""
    cell_group = library.find("cell", cell)
    if cell_group is None:
        raise CharacteriseError(f"{library.where}: no cell {cell}")
    pin_group = cell_group.find("pin", case.arc.output)
    if pin_group is None:
        raise CharacteriseError(f"{cell_group.where}: no pin {case.arc.output}")
    groups = [group for group in pin_group.find_all("timing")
              if group.attributes.get("related_pin") == case.arc.pin
              and group.attributes.get("timing_sense") == case.arc.sense]
    if len(groups) != 1:
        raise CharacteriseError(f"{pin_group.where}: {len(groups)} timing groups of {case.arc.pin} "
                                f"{case.arc.sense}, not one")
    table = groups[0].find(f"cell_{case.output_edge}")
    if table is None:
        raise CharacteriseError(f"{groups[0].where}: no cell_{case.output_edge}")
    try:
        return liberty.entry(table, case.slew, case.load)[1]
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None


# Running

def simulate(cell_session, tagged, models):
    """Run the tagged cases of one session and return the delay of each, in ns."""
    def fail(message):
        raise CharacteriseError(f"{cell_session.cell} at {cell_session.corner.name}: {message}")

    folder = Path(cell_session.folder)
    session.execute(folder, deck(cell_session, models, tagged), fail)
    delays = []
    for tag, case in tagged:
        try:
            delays.append(delay(cell_session, case, measure.read_columns(folder / f"{tag}.txt")))
        except CharacteriseError as error:
            fail(f"{tag}: {error}")
    for tag, _ in tagged:
        (folder / f"{tag}.txt").unlink()
    return delays


def run_corner(cell, corner, settings, library, root=".", out="build/order"):
    """Every case of a cell at one corner, as rows against the Liberty."""
    from . import _session

    cell_record = record.resolve(cell, root)
    cell_session = _session(cell, corner, "order", root, out)
    tagged = [(f"case_{number}", case) for number, case in enumerate(cases(cell_record, grid(settings)))]
    entries = [table_entry(library, cell, case) for _, case in tagged]
    delays = simulate(cell_session, tagged, settings.models)
    return [Row(case, corner.name, found, entry) for (_, case), found, entry in zip(tagged, delays, entries)]


def run(cells, corner_names, lib_dir="lib", jobs=None, root=".", out="build/order"):
    settings = load(root)
    unknown = [name for name in corner_names if name not in settings.corners]
    if unknown:
        raise CharacteriseError(f"no corner {', '.join(unknown)} in the limits")
    work = []
    for name in corner_names:
        corner = settings.corners[name]
        library = liberty.read(Path(root) / lib_dir / f"{corner.library}.lib")
        liberty.check_units(library, {"time_unit": "1ns"})
        work += [(cell, corner, library) for cell in cells]
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda item: run_corner(item[0], item[1], settings, item[2], root, out), work)
        return [row for rows in found for row in rows]


# Report

def report(rows):
    """A table of every row, then the worst row and every miss."""
    lines = ["| corner | arc | side state | pin edge | last | slew (ps) | load (fF) | delay (ps) | "
             "Liberty (ps) | error |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        case = row.case
        lines.append(f"| {row.corner} | {case.arc.pin} to {case.arc.output} | {arcs.condition(case.state)} | "
                     f"{case.edge} | {case.last} | {case.slew * 1000:.1f} | {case.load * 1000:.2f} | "
                     f"{row.delay * 1000:.2f} | {row.liberty * 1000:.2f} | "
                     f"{100 * row.error / row.liberty:+.1f}%{' miss' if row.miss else ''} |")
    top = worst(rows)
    lines += ["", f"worst: {describe(top)}"]
    misses = [row for row in rows if row.miss]
    lines.append(f"misses: {len(misses)} of {len(rows)}" if misses else f"misses: none of {len(rows)}")
    lines += [f"  {describe(row)}" for row in misses]
    return "\n".join(lines)


def describe(row):
    case = row.case
    return (f"{row.corner} {case.arc.pin} {case.edge} to {case.arc.output} {case.output_edge} with "
            f"{arcs.condition(case.state)}, {case.last} last, at {case.slew * 1000:.1f} ps and "
            f"{case.load * 1000:.2f} fF: {row.delay * 1000:.2f} ps against {row.liberty * 1000:.2f} ps "
            f"({100 * row.error / row.liberty:+.1f}%, {row.error * 1000:+.2f} ps)")
