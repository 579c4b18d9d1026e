"""Reader of Liberty files, enough for our own library and the kit's."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ViewError


class LibertyError(ViewError):
    pass


@dataclass(eq=False)
class Group:
    kind: str
    args: list
    source: str = "<text>"
    line: int = 0
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    repeats: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.args[0] if self.args else None

    @property
    def where(self):
        return f"{self.source}:{self.line}"

    def find(self, kind, name=None):
        """The first group of this kind, and of this name when one is given, or None."""
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def find_all(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def every(self, attribute):
        """Every value an attribute takes in this group, in file order."""
        if attribute in self.repeats:
            return list(self.repeats[attribute])
        if attribute in self.attributes:
            return [self.attributes[attribute]]
        return []

    def __repr__(self):
        return f"Group({self.kind}({', '.join(self.args)}) at {self.where})"


# Tokens

# A backslash at the end of a line joins it to the next, inside a string or out
_TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n\f]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<mark>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"\\/\[]|/(?!\*)|\[[^\]\s]*\])+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)

_JOIN = re.compile(r"\\[ \t]*\r?\n")


def _line(text, offset):
    return text.count("\n", 0, offset) + 1


def _tokens(text, source):
    """(kind, text, offset) of every token, comments and blanks dropped."""
    tokens = []
    append = tokens.append
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space" or kind == "comment":
            continue
        offset = match.start()
        if kind == "bad":
            character = match.group()
            if text.startswith("/*", offset):
                message = "comment is not closed"
            elif character == '"':
                message = "string is not closed on its line"
            elif character == "\\":
                message = "backslash that does not end the line"
            else:
                message = f"unexpected {character!r}"
            raise LibertyError(f"{source}:{_line(text, offset)}: {message}")
        value = match.group()
        if kind == "string":
            value = value[1:-1]
            if "\\" in value:
                value = _JOIN.sub("", value)
        append((kind, value, offset))
    return tokens


# Statements

def parse(text, source="<text>"):
    """The top group of a Liberty text, usually the library."""
    tokens = _tokens(text, source)
    count = len(tokens)
    position = 0
    newlines, counted = 0, 0

    def fail(offset, message):
        raise LibertyError(f"{source}:{_line(text, offset)}: {message}")

    def describe(token):
        kind, value, _ = token
        return f'"{value}"' if kind == "string" else repr(value)

    def arguments(start):
        nonlocal position
        values = []
        while True:
            if position >= count:
                fail(tokens[start][2], "'(' is not closed")
            kind, value, offset = tokens[position]
            if kind == "mark" and value == ")" and not values:
                position += 1
                return values
            if kind not in ("word", "string"):
                fail(offset, f"expected a value, found {describe(tokens[position])}")
            values.append(value)
            position += 1
            if position >= count:
                fail(tokens[start][2], "'(' is not closed")
            kind, value, offset = tokens[position]
            position += 1
            if kind == "mark" and value == ")":
                return values
            if not (kind == "mark" and value == ","):
                fail(offset, f"expected ',' or ')', found {describe(tokens[position - 1])}")

    def semicolon(name):
        nonlocal position
        if position < count and tokens[position][:2] == ("mark", ";"):
            position += 1
            return
        fail(tokens[position - 1][2], f"'{name}' is not ended by ';'")

    def store(group, name, value):
        if name in group.attributes:
            group.repeats.setdefault(name, [group.attributes[name]]).append(value)
        else:
            group.attributes[name] = value

    top, stack = None, []
    while position < count:
        kind, value, offset = tokens[position]

        # Close a group
        if kind == "mark" and value == "}":
            if not stack:
                fail(offset, "'}' closes no group")
            stack.pop()
            position += 1
            continue

        if kind != "word":
            fail(offset, f"stray {describe(tokens[position])}")
        if top is not None and not stack:
            fail(offset, f"stray {value!r} after the closing '}}' of {top.kind}")
        name, start = value, position
        position += 1
        if position >= count:
            fail(offset, f"'{name}' is not a statement")
        mark, mark_value, mark_offset = tokens[position]

        # Simple attribute
        if mark == "mark" and mark_value == ":":
            position += 1
            if not stack:
                fail(offset, f"attribute '{name}' outside any group")
            if position >= count or tokens[position][0] not in ("word", "string"):
                fail(tokens[position][2] if position < count else mark_offset,
                     f"'{name}' has no value")
            store(stack[-1], name, tokens[position][1])
            position += 1
            semicolon(name)
            continue

        if not (mark == "mark" and mark_value == "("):
            fail(mark_offset, f"expected ':' or '(' after '{name}', found {describe(tokens[position])}")
        position += 1
        values = arguments(start + 1)

        # Group
        if position < count and tokens[position][:2] == ("mark", "{"):
            newlines += text.count("\n", counted, offset)
            counted = offset
            group = Group(name, values, source, newlines + 1)
            if stack:
                stack[-1].groups.append(group)
            else:
                top = group
            stack.append(group)
            position += 1
            continue

        # Complex attribute
        if not stack:
            fail(offset, f"attribute '{name}' outside any group")
        semicolon(name)
        store(stack[-1], name, values)

    if stack:
        fail(len(text), f"'{stack[-1].kind}' group from line {stack[-1].line} is not closed")
    if top is None:
        raise LibertyError(f"{source}:1: no group")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(f"{path}:{line}: not UTF-8 text") from None
    return parse(text, str(path))


def check_units(library, units, capacitance=(1.0, "pf")):
    """Refuse a library whose attributes differ from units, or whose capacitive_load_unit is not capacitance."""
    for attribute, unit in units.items():
        if library.attributes.get(attribute) != unit:
            raise LibertyError(f"{library.source}: {attribute} is {library.attributes.get(attribute)!r}, "
                               f"not {unit!r}")
    value = library.attributes.get("capacitive_load_unit")
    try:
        found = (float(value[0]), value[1].lower())
    except (TypeError, IndexError, ValueError, AttributeError):
        found = None
    if found != capacitance:
        raise LibertyError(f"{library.source}: capacitive_load_unit is {value!r}, "
                           f"not {capacitance[0]:g} {capacitance[1]}")


# Tables

def _numbers(group, attribute, text):
    numbers = []
    for item in text.split(","):
        try:
            numbers.append(float(item))
        except ValueError:
            raise LibertyError(f"{group.where}: {group.kind} {attribute} holds {item.strip()!r}, "
                               f"not a number") from None
    return numbers


def _index(group, attribute):
    value = group.attributes.get(attribute)
    if not isinstance(value, list) or not value:
        raise LibertyError(f"{group.where}: {group.kind} has no {attribute}")
    return _numbers(group, attribute, ",".join(value))


def _rows(group):
    value = group.attributes.get("values")
    if not isinstance(value, list) or not value:
        raise LibertyError(f"{group.where}: {group.kind} has no values")
    return value


def table(group):
    """index_1, index_2 and the rows of values (a row per index_1 entry) of a two-index table."""
    index_1, index_2 = _index(group, "index_1"), _index(group, "index_2")
    rows = [_numbers(group, "values", row) for row in _rows(group)]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = " ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{group.where}: {group.kind} has rows of {shape} values for an index of "
                           f"{len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def _on_grid(index, value):
    for position, point in enumerate(index):
        if abs(point - value) <= 1e-6 * max(abs(point), abs(value)):
            return position
    return None


def entry(group, index_1_value, index_2_value):
    """The value at one grid point as (text as written, float); points between the grid are refused."""
    index_1, index_2, rows = table(group)
    row, column = _on_grid(index_1, index_1_value), _on_grid(index_2, index_2_value)
    if row is None or column is None:
        raise LibertyError(f"{group.where}: ({index_1_value:g}, {index_2_value:g}) is not a point of "
                           f"the grid of {group.kind}")
    text = _rows(group)[row].split(",")[column].strip()
    return text, rows[row][column]
