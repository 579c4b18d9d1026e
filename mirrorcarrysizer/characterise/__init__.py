"""Characterisation of the cells into Liberty tables, by ngspice on the netlists from signoff extract."""

import itertools
import os
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from .. import extract
from ..cell import arcs, record
from . import session, tables
from .settings import CharacteriseError, load

EXTRACTED = Path("build/extracted")
DRIVE_CORNER = "tt"
MARGIN = 0.2                      # ns added to every settling estimate


def extracted(cell, root):
    path = (Path(root) / EXTRACTED / f"{cell}.spice").resolve()
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no extracted netlist {path}; run signoff extract first")
    ports = extract.subcircuit_ports(path).get(cell)
    if ports is None:
        raise CharacteriseError(f"{cell}: {path} holds no subcircuit {cell}")
    return path, ports


def _session(cell, corner, name, root, out):
    netlist, ports = extracted(cell, root)
    cell_record = record.resolve(cell, root)
    missing = sorted((set(cell_record.inputs) | set(cell_record.outputs)) - set(ports))
    if missing:
        raise CharacteriseError(f"{cell}: the extracted netlist lacks port {', '.join(missing)}")
    folder = Path(out) / cell / corner.name / name
    return session.Session(cell, corner, name, netlist, ports, list(cell_record.inputs),
                           dict(cell_record.functions), folder)


def _states(cell_session, pin, switching=True):
    """Side states of pin that switch at least one output, or that switch none."""
    found = []
    for state in arcs.side_states(cell_session.inputs, pin):
        if (cell_session.levels(pin, state, 0) != cell_session.levels(pin, state, 1)) == switching:
            found.append(state)
    return found


def leakage_states(inputs):
    """Every state of the inputs, in counting order with the last input fastest, each with its tag."""
    states = itertools.product((0, 1), repeat=len(inputs))
    return [(f"leakage_{number}", tuple(zip(inputs, bits))) for number, bits in enumerate(states)]


def simulate_leakage(cell, corner, inputs, settings, root=".", out="build/leakage"):
    """Leakage of an extracted cell at a corner in nW, the mean over every input state as in our
    Liberty, and the leakage of each state."""
    netlist, ports = extracted(cell, root)
    missing = [pin for pin in list(inputs) + list(session.SUPPLIES) if pin not in ports]
    if missing:
        raise CharacteriseError(f"{cell}: the extracted netlist {netlist} lacks port {', '.join(missing)}")

    # outputs need no function, because the run holds no transient
    outputs = {port: None for port in ports if port not in inputs and port not in session.SUPPLIES}
    run = session.Session(cell, corner, "leakage", netlist, ports, list(inputs), outputs,
                          Path(out) / cell / corner.name)
    run.leakage_states = leakage_states(run.inputs)
    states, _ = session.run(run, settings.models)
    return sum(states.values()) / len(states), states


def drive_session(cell, settings, root, out):
    """All pins at the largest slew over the ladder of loads, at the typical corner."""
    corner = settings.corners[DRIVE_CORNER]
    run = _session(cell, corner, "drive", root, out)
    slew = settings.slews[-1]
    for pin in run.inputs:
        for number, state in enumerate(_states(run, pin)):
            for k, load in enumerate(settings.ladder):
                wait_ns = session.drive_wait(slew, load)
                run.transients.append(session.Transient(
                    f"{pin}_{number}_{k}", pin, state, slew, {o: load for o in run.outputs},
                    hold=wait_ns, settle=wait_ns, step=session.max_step(session.full_ramp(slew))))
    return run


def pin_session(cell, corner, pin, settings, index, settle, root, out, leakage):
    run = _session(cell, corner, pin, root, out)
    if leakage:
        run.leakage_states = leakage_states(run.inputs)
    for number, state in enumerate(_states(run, pin)):
        for i, slew in enumerate(settings.slews):
            ramp = session.full_ramp(slew)
            for j in range(7):
                loads = {o: index[o][j] for o in run.outputs}
                longest = max(tables.interpolate(settle[o], loads[o]) for o in run.outputs)
                # ss is slower than the typical corner of the drive run
                wait_ns = ramp + 3 * longest * (1.5 if corner.name != DRIVE_CORNER else 1) + MARGIN
                run.transients.append(session.Transient(
                    f"{pin}_{number}_{i}{j}", pin, state, slew, loads, hold=wait_ns, settle=wait_ns,
                    step=session.max_step(ramp), loads_index=j))

    # states that move no output give the pin's own energy, at the lightest loads only
    for number, state in enumerate(_states(run, pin, switching=False)):
        for i, slew in enumerate(settings.slews):
            ramp = session.full_ramp(slew)
            loads = {o: index[o][0] for o in run.outputs}
            wait_ns = ramp + 1 + MARGIN
            run.transients.append(session.Transient(
                f"{pin}_quiet{number}_{i}", pin, state, slew, loads,
                hold=wait_ns, settle=wait_ns, step=session.max_step(ramp), loads_index=0))
    return run


def characterise(cells, corner_names, jobs=None, root=".", out="build/char"):
    """The tables of cells at the named corners, as (corner, tables of each cell) a corner."""
    settings = load(root)
    unknown = [name for name in corner_names if name not in settings.corners]
    if unknown:
        raise CharacteriseError(f"no corner {', '.join(unknown)} in the limits "
                                f"(corners: {', '.join(settings.corners)})")
    if DRIVE_CORNER not in settings.corners:
        raise CharacteriseError(f"the limits have no {DRIVE_CORNER} corner for the drive runs")
    corners = [settings.corners[name] for name in corner_names]
    records = {cell: record.resolve(cell, root) for cell in cells}
    for cell in cells:
        extracted(cell, root)
    jobs = jobs or len(os.sched_getaffinity(0))

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(session.run, drive_session(cell, settings, root, out), settings.models):
                   ("drive", cell, None, None) for cell in cells}
        index, settle = {}, {}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    kind, cell, corner, pin = pending.pop(future)
                    leakage, found = future.result()
                    if kind == "drive":
                        ladder = settings.ladder
                        outputs = list(records[cell].outputs)
                        limits, settle[cell] = tables.drive(found, outputs, ladder, settings.max_transition, cell)
                        index[cell] = {o: tables.load_index(settings.light_loads, settings.reference_load,
                                                            limits[o]) for o in outputs}
                        for corner in corners:
                            for number, pin in enumerate(records[cell].inputs):
                                run = pin_session(cell, corner, pin, settings, index[cell], settle[cell],
                                                  root, out, leakage=number == 0)
                                pending[pool.submit(session.run, run, settings.models)] = ("pin", cell, corner, pin)
                    else:
                        results[cell, corner.name, pin] = (leakage, found)
        except BaseException:
            for future in pending:
                future.cancel()
            raise

    made_tables = []
    for corner in corners:
        cell_tables = []
        for cell in cells:
            found = [r for (c, k, _), (_, rs) in results.items() if (c, k) == (cell, corner.name) for r in rs]
            leakage = {}
            for (c, k, _), (states, _) in results.items():
                if (c, k) == (cell, corner.name):
                    leakage.update(states)
            made = tables.CellTables(cell, corner, settings.slews, index[cell], leakage=leakage)
            reference = (settings.reference_slew, settings.light_loads.index(settings.reference_load))
            tables.assemble(made, records[cell].arcs, found, reference)
            tables.max_capacitance(made, settings.max_transition)
            cell_tables.append(made)
        made_tables.append((corner, cell_tables))
    return made_tables
