"""The sizing spec of a cell: width groups, arc weights, objective, bound and iteration limit."""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import pcells, tech
from ..cell import functions, record
from ..cell.widths import SPEC, SizingError, _read, starting
from ..characterise.settings import CharacteriseError, reference

WEIGHTS = ("w_delay", "w_balance", "w_energy", "w_leakage", "w_area")


@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple
    kind: str                   # device type, such as nfet_01v8
    reason: str
    largest: float              # um, the largest total the loop may try


@dataclass(frozen=True)
class ArcWeight:
    pin: str
    output: str
    weight: float
    load: float                 # pF on the output for D; the reference load where the spec names none


@dataclass(frozen=True)
class CellSpec:
    cell: str
    start: dict                 # device -> um
    groups: tuple
    arcs: tuple
    weights: dict               # w_delay ... w_area
    bound: float                # ns, on B
    penalty: float              # k, on B beyond the bound
    iterations: int
    slew: float                 # ns, reference input slew
    load: float                 # pF, reference load on every output

    def widths(self, group_widths):
        """Device widths from group widths."""
        return {device: group_widths[group.name] for group in self.groups for device in group.devices}

    def group_widths(self, device_widths):
        return {group.name: device_widths[group.devices[0]] for group in self.groups}

    def draw(self, group_widths):
        """The cell drawn at group widths (um), refused with the group and width named."""
        for group in self.groups:
            width = group_widths[group.name]
            if width > group.largest + 1e-9:
                raise SizingError(f"{self.cell} group {group.name} at {width} um: past the group's "
                                  f"largest total of {group.largest:.2f} um in {SPEC}")
        try:
            return pcells.draw(self.cell, self.widths(group_widths))
        except tech.IllegalWidth as error:
            owner = next((group.name for group in self.groups if error.device in group.devices), None)
            if owner is None:
                raise SizingError(f"{self.cell}: {error}") from None
            raise SizingError(f"{self.cell} group {owner} at {group_widths[owner]} um: {error}") from None

    def legal(self, group):
        """Totals the loop may give a group, in um: every legal total up to its largest."""
        return tech.legal_widths(group.kind, group.largest)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load(cell, root="."):
    """The sizing spec of cell, with the reference point of spec/characterise.toml."""
    path = Path(root) / SPEC
    data = _read(path)
    try:
        cell_record = record.resolve(cell, root)
    except (pcells.UnknownCell, functions.FunctionError) as error:
        raise SizingError(f"{path}: {error.args[0]}") from None
    start, _ = starting(cell, root)
    entry = data[cell]

    def fail(key, message):
        raise SizingError(f"{path}: {cell} {key}: {message}")

    try:
        slew, reference_load = reference(root)
    except CharacteriseError as error:
        raise SizingError(f"{cell}: {error}") from None

    # Width groups
    types = cell_record.device_types()
    groups, owner = [], {}
    table = entry.get("group")
    if not isinstance(table, dict) or not table:
        fail("group", "no width groups")
    for name, group in table.items():
        key = f"group.{name}"
        if not isinstance(group, dict):
            fail(key, "must be a table with devices and reason")
        devices = group.get("devices")
        if not isinstance(devices, list) or not devices:
            fail(f"{key}.devices", "the group is empty")
        reason = group.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            fail(f"{key}.reason", "no reason given")
        for device in devices:
            if device not in types:
                fail(f"{key}.devices", f"no device {device!r} in the cell")
            if device in owner:
                fail(f"{key}.devices", f"{device} is in group {owner[device]} too")
            owner[device] = name
        kinds = {types[device] for device in devices}
        if len(kinds) != 1:
            fail(f"{key}.devices", f"mixes device types {', '.join(sorted(kinds))}")
        widths = {start[device] for device in devices}
        if len(widths) != 1:
            fail(f"{key}.devices", "the devices start at different widths")
        kind = kinds.pop()
        largest = group.get("max")
        if not _number(largest):
            fail(f"{key}.max", f"{largest!r} is not a largest total in um")
        try:
            tech.check_width(kind, largest)
        except tech.IllegalWidth as error:
            fail(f"{key}.max", str(error))
        if largest < min(widths):
            fail(f"{key}.max", f"{largest} um lies below the starting width {min(widths)} um")
        unknown = sorted(set(group) - {"devices", "max", "reason"})
        if unknown:
            fail(key, f"unknown key {', '.join(unknown)}")
        groups.append(Group(name, tuple(devices), kind, reason, float(largest)))
    loose = [device for device in types if device not in owner]
    if loose:
        fail("group", f"{', '.join(loose)} in no group")

    # Arcs and their weights for D
    pairs = cell_record.pairs()
    arcs, seen = [], set()
    listed = entry.get("arc")
    if not isinstance(listed, list) or not listed:
        fail("arc", "no arcs")
    for number, arc in enumerate(listed):
        key = f"arc[{number}]"
        if not isinstance(arc, dict):
            fail(key, "must be a table with pin, output and weight")
        pin, output = arc.get("pin"), arc.get("output")
        if pin not in cell_record.inputs:
            fail(f"{key}.pin", f"{pin!r} is not an input of the cell")
        if output not in cell_record.outputs:
            fail(f"{key}.output", f"{output!r} is not an output of the cell")
        if (pin, output) not in pairs:
            fail(key, f"{output} does not depend on {pin}")
        if (pin, output) in seen:
            fail(key, f"{pin} to {output} is listed twice")
        seen.add((pin, output))
        weight = arc.get("weight")
        if not _number(weight) or weight < 0:
            fail(f"{key}.weight", f"{weight!r} is not a weight of zero or more")
        arc_load = arc.get("load_pf", reference_load)
        if not _number(arc_load) or arc_load <= 0:
            fail(f"{key}.load_pf", f"{arc_load!r} is not a load in pF")
        unknown = sorted(set(arc) - {"pin", "output", "weight", "load_pf"})
        if unknown:
            fail(key, f"unknown key {', '.join(unknown)}")
        arcs.append(ArcWeight(pin, output, float(weight), float(arc_load)))
    missing = [f"{pin} to {output}" for pin, output in pairs if (pin, output) not in seen]
    if missing:
        fail("arc", f"no weight for {', '.join(missing)}")
    if not any(arc.weight > 0 for arc in arcs):
        fail("arc", "every arc weight is zero")

    # Objective
    objective = entry.get("objective")
    if not isinstance(objective, dict):
        fail("objective", "the objective table is missing")
    weights = {}
    for name in WEIGHTS:
        value = objective.get(name)
        if value is None:
            fail(f"objective.{name}", "missing")
        if not _number(value) or value < 0:
            fail(f"objective.{name}", f"{value!r} is not a weight of zero or more")
        weights[name] = float(value)
    bound = objective.get("bound_ps")
    if bound is None:
        fail("objective.bound_ps", "the bound on B is missing")
    if not _number(bound) or bound < 0:
        fail("objective.bound_ps", f"{bound!r} is not a bound in ps")
    penalty = objective.get("penalty")
    if penalty is None:
        fail("objective.penalty", "the penalty factor is missing")
    if not _number(penalty) or penalty < 0:
        fail("objective.penalty", f"{penalty!r} is not a factor of zero or more")
    unknown = sorted(set(objective) - set(WEIGHTS) - {"bound_ps", "penalty"})
    if unknown:
        fail("objective", f"unknown key {', '.join(unknown)}")

    iterations = entry.get("iterations")
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        fail("iterations", f"{iterations!r} is not a count of one or more")

    return CellSpec(cell, start, tuple(groups), tuple(arcs), weights, bound / 1000, float(penalty),
                    iterations, slew, reference_load)

