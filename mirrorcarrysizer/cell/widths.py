"""Device widths of each cell: the starting sizing and the cell's own sizing file."""

from pathlib import Path

from .. import tech
from ..errors import read_toml
from ..pcells import definition, finger_widths

SPEC = Path("spec/sizing.toml")


class SizingError(ValueError):
    pass


def _read(path):
    return read_toml(path, SizingError)


def _widths(table, cell, where):
    spec = definition(cell)
    if not isinstance(table, dict):
        raise SizingError(f"{where}: [width] table is missing for {cell}")
    names = {name for name, *_ in spec.devices}
    missing = sorted(names - set(table))
    extra = sorted(set(table) - names)
    if missing:
        raise SizingError(f"{where}: {cell} has no width for {', '.join(missing)}")
    if extra:
        raise SizingError(f"{where}: {cell} has no device {', '.join(extra)}")
    widths = {}
    for name, kind, _, _ in spec.devices:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{where}: {cell} {name} width {value!r} is not a number of um")
        try:
            tech.check_width(kind, value, where=f"{where}: {cell} {name}")
        except tech.IllegalWidth as error:
            raise SizingError(str(error)) from None
        widths[name] = float(value)
    return widths


def check(cell, widths, where):
    """Widths of a cell as floats, refused unless the PCell can draw every device at them.

    A total that tech can split but the cell cannot draw, such as one that
    needs more fingers than the cell's FINGERS, is refused here as well.
    """
    checked = _widths(widths, cell, where)
    try:
        finger_widths(definition(cell), checked)
    except tech.IllegalWidth as error:
        raise SizingError(f"{where}: {error}") from None
    return checked


def starting(cell, root="."):
    """The starting widths of a cell from the sizing spec, and the reason given for them."""
    path = Path(root) / SPEC
    data = _read(path)
    entry = data.get(cell)
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: no starting sizing for {cell}")
    reason = entry.get("reason")
    if not isinstance(reason, str) or not reason.strip():
        raise SizingError(f"{path}: {cell} starting sizing has no reason")
    return check(cell, entry.get("width"), str(path)), reason


def current(cell, root="."):
    """The widths the cell is drawn with, from cells/CELL/sizing.toml."""
    definition(cell)
    path = Path(root) / "cells" / cell / "sizing.toml"
    data = _read(path)
    if data.get("cell") != cell:
        raise SizingError(f"{path}: names cell {data.get('cell')!r}, expected {cell!r}")
    return check(cell, data.get("width"), str(path))


def cells(root="."):
    """The cells that the sizing spec sizes, in its order."""
    return [name for name, entry in _read(Path(root) / SPEC).items() if isinstance(entry, dict)]
