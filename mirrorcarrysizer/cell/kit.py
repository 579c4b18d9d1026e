"""Nearest kit cell of each central cell, with its pin map and functions, from spec/kit.toml."""

from dataclasses import dataclass
from pathlib import Path

from .. import pcells
from . import functions
from ..errors import ViewError, read_toml

TABLE = Path("spec/kit.toml")
KIT_PREFIX = "sky130_fd_sc_hd__"


class KitError(ViewError):
    pass


@dataclass(frozen=True)
class Nearest:
    cell: str
    kit: str
    pins: dict                  # our pin -> kit pin
    functions: dict             # kit output -> functions.Function

    @property
    def kit_inputs(self):
        return sorted(set().union(*(functions.pins(function.tree) for function in self.functions.values())))

    def ours(self, kit_pin):
        """Our pin that the kit pin stands for, or None."""
        return next((pin for pin, other in self.pins.items() if other == kit_pin), None)


def _read(root):
    path = Path(root) / TABLE
    return path, read_toml(path, KitError)


def _kit_functions(path, kit, entry):
    if not isinstance(entry, dict) or not entry:
        raise KitError(f"{path}: kit cell {kit} has no functions under [kit.{kit}]")
    found = {}
    for output, text in entry.items():
        try:
            found[output] = functions.Function(output, text, functions.parse(text))
        except ValueError as error:
            raise KitError(f"{path}: {kit} {output} = {text!r}: {error}") from None
    return found


def table(root="."):
    """Every central cell's nearest kit cell, in the order of the file."""
    path, data = _read(root)
    strangers = sorted(set(data) - {"cell", "kit"})
    if strangers:
        raise KitError(f"{path}: unknown table {', '.join(strangers)}")
    cells, kits = data.get("cell"), data.get("kit")
    if not isinstance(cells, dict) or not isinstance(kits, dict):
        raise KitError(f"{path}: needs both [cell.NAME] and [kit.NAME] tables")

    found = {}
    for cell, entry in cells.items():
        try:
            definition = pcells.definition(cell)
        except pcells.UnknownCell as error:
            raise KitError(f"{path}: {error.args[0]}") from None
        if not isinstance(entry, dict) or set(entry) != {"kit", "pins"}:
            raise KitError(f"{path}: {cell} needs exactly kit and pins")
        kit, pins = entry["kit"], entry["pins"]
        if not isinstance(kit, str) or not kit.startswith(KIT_PREFIX):
            raise KitError(f"{path}: {cell} kit {kit!r} is not a cell of sky130_fd_sc_hd")
        if kit not in kits:
            raise KitError(f"{path}: {cell} names {kit}, which has no [kit.{kit}] functions")
        nearest = Nearest(cell, kit, {}, _kit_functions(path, kit, kits[kit]))

        if not isinstance(pins, dict) or not pins:
            raise KitError(f"{path}: {cell} pins must map our pins to the kit's")
        kit_pins = set(nearest.kit_inputs) | set(nearest.functions)
        ports = set(definition.inputs()) | set(definition.outputs())
        for ours, theirs in pins.items():
            if ours not in ports:
                raise KitError(f"{path}: {cell} pins name {ours}, which is not a signal port of {cell}")
            if theirs not in kit_pins:
                raise KitError(f"{path}: {cell} pins map {ours} to {theirs!r}, which is not a pin of {kit}")
        if len(set(pins.values())) != len(pins):
            raise KitError(f"{path}: {cell} pins map two of our pins to one kit pin")
        found[cell] = Nearest(cell, kit, dict(pins), nearest.functions)

    unused = sorted(set(kits) - {nearest.kit for nearest in found.values()})
    if unused:
        raise KitError(f"{path}: [kit.{unused[0]}] is the nearest cell of none of ours")
    return found


def nearest(cell, root="."):
    found = table(root)
    if cell not in found:
        raise KitError(f"{cell}: {Path(root) / TABLE} names no nearest kit cell for it")
    return found[cell]
