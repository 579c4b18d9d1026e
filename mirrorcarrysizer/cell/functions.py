"""Logic functions of the cells' outputs, read from spec/functions.toml."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import pcells
from ..errors import ViewError, read_toml

TABLE = Path("spec/functions.toml")


class FunctionError(ViewError):
    pass


# Expressions, as nested tuples: ("pin", name), ("not", x), ("and" | "or" | "xor", x, y)

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")
# Liberty binds ! first, then ^, then &, then |
_BINARY = [("|", "or"), ("&", "and"), ("^", "xor")]


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise ValueError(f"unexpected {text[position:].strip()[:10]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def parse(text):
    """Parse a Liberty expression such as "!(A&B) | C" into nested tuples."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("empty expression")
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None:
            raise ValueError("expression ends too early")
        if expected is not None and token != expected:
            raise ValueError(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def binary(level):
        if level == len(_BINARY):
            return unary()
        symbol, name = _BINARY[level]
        left = binary(level + 1)
        while peek() == symbol:
            take()
            left = (name, left, binary(level + 1))
        return left

    def unary():
        token = peek()
        if token == "!":
            take()
            return ("not", unary())
        if token == "(":
            take()
            inner = binary(0)
            take(")")
            return inner
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise ValueError(f"expected a pin name, found {token!r}")
        take()
        return ("pin", token)

    tree = binary(0)
    if peek() is not None:
        raise ValueError(f"unexpected {peek()!r}")
    return tree


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return int(values[tree[1]])
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def verilog(tree):
    """The expression in Verilog, with every compound operand in parentheses."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        inner = verilog(tree[1])
        return f"~{inner}" if tree[1][0] == "pin" else f"~({inner})"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    operands = []
    for branch in tree[1:]:
        text = verilog(branch)
        simple = branch[0] in ("pin", "not") or branch[0] == kind
        operands.append(text if simple else f"({text})")
    return f" {operator} ".join(operands)


# The table

@dataclass(frozen=True)
class Function:
    output: str
    text: str
    tree: tuple


def _read(cell, root):
    path = Path(root) / TABLE
    return path, read_toml(path, FunctionError, prefix=f"{cell}: ")


def table(cell, root="."):
    """The function of every output of a cell, checked against the cell's ports."""
    try:
        spec = pcells.definition(cell)
    except pcells.UnknownCell as error:
        raise FunctionError(error.args[0]) from None
    path, data = _read(cell, root)
    strangers = sorted(name for name in data if name not in pcells.CELLS)
    if strangers:
        raise FunctionError(f"{cell}: {path} names {', '.join(strangers)}, not cells of the library")
    entry = data.get(cell)
    if not isinstance(entry, dict):
        raise FunctionError(f"{cell}: {path} has no functions for it")

    inputs, outputs = set(spec.inputs()), spec.outputs()
    unknown = sorted(set(entry) - set(outputs))
    if unknown:
        raise FunctionError(f"{cell}: {path} gives a function for {', '.join(unknown)}, "
                            f"which is not an output of the cell")
    functions = []
    for output in outputs:
        if output not in entry:
            raise FunctionError(f"{cell}: {path} has no function for output {output}")
        text = entry[output]
        try:
            tree = parse(text)
        except ValueError as error:
            raise FunctionError(f"{cell}: {path} {output} = {text!r}: {error}") from None
        stray = sorted(pins(tree) - inputs)
        if stray:
            raise FunctionError(f"{cell}: {path} {output} = {text!r} names {', '.join(stray)}, "
                                f"which is not an input of the cell")
        functions.append(Function(output, text, tree))
    return functions


def truth_table(cell, root="."):
    """Every input vector of a cell, in the order of its ports, with the outputs it gives."""
    spec = pcells.definition(cell)
    functions = table(cell, root)
    rows = []
    for bits in itertools.product((0, 1), repeat=len(spec.inputs())):
        values = dict(zip(spec.inputs(), bits))
        rows.append((bits, tuple(evaluate(f.tree, values) for f in functions)))
    return rows
