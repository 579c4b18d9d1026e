"""Publish step of the sizing loop: widths into cells/CELL/sizing.toml and the W of cells/CELL/CELL.sch."""

import os
import re
import stat
import tempfile
import tomllib
from pathlib import Path

from .. import pcells, tech
from ..cell.widths import SizingError, check, current
from . import spec as sizing_spec

TRANSISTOR_SYMBOL = re.compile(r"sky130_fd_pr/[np]fet")


# Reading the schematic

def _close(text, start, cell):
    """Index just past the brace that closes the field opened at start.

    xschem does not nest braces in a field, it escapes them with a backslash,
    so the first brace that is not escaped closes the field.
    """
    index = start + 1
    while index < len(text):
        if text[index] == "\\":
            index += 2
        elif text[index] == "}":
            return index + 1
        else:
            index += 1
    raise SizingError(f"{cell}: schematic has a field with no closing brace")


def _instances(text, cell):
    """(symbol, property start, property end) of every C record."""
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue

        # A record runs to the first newline outside braces
        tag = text[index]
        fields = []
        while index < len(text) and text[index] != "\n":
            if text[index] == "{":
                end = _close(text, index, cell)
                fields.append((index + 1, end - 1))
                index = end
            else:
                index += 1

        if tag == "C":
            if len(fields) != 2:
                raise SizingError(f"{cell}: schematic has an instance record that cannot be read")
            (symbol_start, symbol_end), (start, end) = fields
            yield text[symbol_start:symbol_end], start, end


def _attributes(text, start, end):
    """(key, value start, value end) of every key=value in a property string."""
    index = start
    while index < end:
        if text[index].isspace():
            index += 1
            continue
        key_start = index
        while index < end and not text[index].isspace() and text[index] != "=":
            index += 2 if text[index] == "\\" else 1
        key = text[key_start:index]
        if index >= end or text[index] != "=":
            continue

        index += 1
        value_start = index
        if index < end and text[index] == '"':
            index += 1
            while index < end and text[index] != '"':
                index += 2 if text[index] == "\\" else 1
            index += 1
        else:
            while index < end and not text[index].isspace():
                index += 2 if text[index] == "\\" else 1
        yield key, value_start, min(index, end)


# Writing the widths

def _number(cell, name, width):
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise SizingError(f"{cell} {name}: width {width!r} is not a number of um")
    written = f"{width:.2f}"
    if abs(float(written) - width) > 1e-9:
        raise SizingError(f"{cell} {name}: width {width} um is not on the 0.01 um grid")
    return written


def schematic_text(text, cell, widths):
    """The schematic text with the W (total) and nf of every transistor set from widths (um by device name)."""
    types = pcells.definition(cell).device_types()
    devices = set(types)
    edits = {}
    for symbol, start, end in _instances(text, cell):
        attributes = list(_attributes(text, start, end))
        names = [text[value_start:value_end] for key, value_start, value_end in attributes if key == "name"]
        if not (TRANSISTOR_SYMBOL.search(symbol) or set(names) & (devices | set(widths))):
            continue

        if not names:
            raise SizingError(f"{cell}: a {symbol} instance has no name")
        if len(names) > 1:
            raise SizingError(f"{cell}: one instance is named {' and '.join(names)}")
        name = names[0]
        if name not in widths:
            raise SizingError(f"{cell}: {name} of the schematic has no width to publish")
        if name in edits:
            raise SizingError(f"{cell}: {name} is named twice in the schematic")
        edits[name] = []
        for attribute, value in (("W", _number(cell, name, widths[name])),
                                 ("nf", str(len(tech.fingers(types[name], widths[name]))))):
            values = [(start, end) for key, start, end in attributes if key == attribute]
            if not values:
                raise SizingError(f"{cell}: {name} has no {attribute} in the schematic")
            if len(values) > 1:
                raise SizingError(f"{cell}: {name} has {len(values)} {attribute} in the schematic")
            edits[name].append((*values[0], value))

    missing = sorted(set(widths) - set(edits))
    if missing:
        raise SizingError(f"{cell}: {', '.join(missing)} not in the schematic")

    # Keep the quotes of a quoted value
    pieces = []
    last = 0
    for start, end, value in sorted(edit for each in edits.values() for edit in each):
        if text[start] == '"':
            start, end = start + 1, end - 1
        pieces += [text[last:start], value]
        last = end
    pieces.append(text[last:])
    return "".join(pieces)


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def sizing_text(cell, widths, source):
    """Text of cells/CELL/sizing.toml for widths (um by device name)."""
    if not isinstance(source, str) or not source.strip():
        raise SizingError(f"{cell}: publish needs a source for the widths")
    if any(ord(character) < 32 or ord(character) == 127 for character in source):
        raise SizingError(f"{cell}: source {source!r} must be one line of plain text")
    quoted = source.replace("\\", "\\\\").replace('"', '\\"')
    lines = [
        f"# Sizing of {cell}, written by the sizing loop's publish step",
        f'cell = "{cell}"',
        f'source = "{quoted}"',
        "",
        "[width]",
    ]
    lines += [f"{name} = {_number(cell, name, widths[name])}" for name in sorted(widths, key=_natural)]
    return "\n".join(lines) + "\n"


# Files

def _replace(texts, cell):
    """Write each file through a temp file beside it, and replace none until every one is written."""
    temps = {}
    try:
        for path, text in texts.items():
            handle, name = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
            temps[path] = Path(name)
            with os.fdopen(handle, "wb") as file:
                file.write(text.encode())
            mode = stat.S_IMODE(path.stat().st_mode) if path.exists() else 0o644
            os.chmod(name, mode)
        for path, temp in temps.items():
            os.replace(temp, path)
    except OSError as error:
        raise SizingError(f"{cell}: publish could not write ({error})") from None
    finally:
        for temp in temps.values():
            temp.unlink(missing_ok=True)


def publish(cell, widths, source, root="."):
    """Write widths (um by device name) into the cell's sizing file and schematic.

    Both texts are made and checked before either file is written, so a refused
    width or schematic leaves both files as they were.
    """
    folder = Path(root) / "cells" / cell
    sizing_path = folder / "sizing.toml"
    schematic_path = folder / f"{cell}.sch"
    checked = check(cell, widths, "publish")

    try:
        old = schematic_path.read_bytes().decode()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{schematic_path}: schematic cannot be read ({error})") from None
    schematic = schematic_text(old, cell, checked)
    sizing = sizing_text(cell, checked, source)

    # Read the new sizing back as sizing.current will
    data = tomllib.loads(sizing)
    if data["source"] != source or check(cell, data["width"], str(sizing_path)) != checked:
        raise SizingError(f"{sizing_path}: new text does not read back as published")

    _replace({schematic_path: schematic, sizing_path: sizing}, cell)
    return sizing_path, schematic_path


def publish_groups(cell, settings, root="."):
    """Publish the cell's current sizing with some groups set by the designer, without a log.

    settings maps group names to totals in um. Each is refused, and both files
    left as they were, unless the group exists and the PCell draws the total
    within the group's largest.
    """
    if not settings:
        raise SizingError(f"{cell}: publish --set names no group")
    cell_spec = sizing_spec.load(cell, root)
    known = {group.name for group in cell_spec.groups}
    unknown = sorted(set(settings) - known)
    if unknown:
        raise SizingError(f"{cell}: no width group {', '.join(unknown)} (groups: {', '.join(sorted(known))})")
    for name, width in settings.items():
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise SizingError(f"{cell} group {name}: {width!r} is not a width in um")

    groups = dict(cell_spec.group_widths(current(cell, root)), **settings)
    cell_spec.draw(groups)
    source = "set by the designer: " + ", ".join(f"{name} {settings[name]:.2f} um" for name in sorted(settings))
    return publish(cell, cell_spec.widths(groups), source, root)
