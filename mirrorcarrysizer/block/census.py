"""Cell census of a block's Verilog netlist, and its checks against the block's source."""

import re
import tomllib
from collections import Counter
from pathlib import Path

from ..errors import ViewError
from . import RESULTS, SYNTH_RESULTS, TWIN_RESULTS

ROUTED = RESULTS / "6_final.v"
REFERENCE = Path("block/mi_incprio16.v")
TWIN_ROUTED = TWIN_RESULTS / "6_final.v"
TWIN_REFERENCE = Path("block/twin/mi_incprio16.v")
SYNTH_ROUTED = SYNTH_RESULTS / "6_final.v"
CONFIG = Path("signoff/mirrorcarry.toml")

# Our library's cells, as dont_touch.tcl finds them
PREFIX = "mi_"

DECLARATIONS = {
    "input", "output", "inout", "wire", "reg", "tri", "tri0", "tri1", "wand", "wor", "uwire",
    "supply0", "supply1", "assign", "parameter", "localparam", "integer", "genvar",
}

# An escaped name runs from its backslash to the next white space and may hold
# brackets and semicolons, so it is taken whole. Directives are dropped with their
# line, so both branches of an `ifdef would count; the flow's netlists have none.
TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<directive>`[^\n]*)
    | (?P<escaped>\\\S+)
    | (?P<string>"(?:\\.|[^"\\])*")
    | (?P<word>[A-Za-z_][\w$]*)
    | (?P<number>[0-9'][\w']*)
    | (?P<symbol>.)
""", re.VERBOSE | re.DOTALL)

SKIPPED = {"space", "comment", "attribute", "directive"}
OPENING = {"(": ")", "[": "]", "{": "}"}


class CensusError(ViewError):
    """A netlist could not be read, or its census does not match the block's source."""


def _tokens(text):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind not in SKIPPED:
            tokens.append((kind, match.group(), line))
        line += match.group().count("\n")
    return tokens


def _statements(path, tokens):
    statement = []
    closing = []
    for token in tokens:
        kind, text, line = token
        if not statement and text == "endmodule":
            yield [token]
            continue
        statement.append(token)
        if kind != "symbol":
            continue
        if text in OPENING:
            closing.append(OPENING[text])
        elif text in OPENING.values():
            if not closing or closing.pop() != text:
                raise CensusError(f"{path} line {line}: unbalanced {text!r}")
        elif text == ";" and not closing:
            yield statement
            statement = []
    if statement:
        raise CensusError(f"{path} line {statement[0][2]}: statement without its closing ';'")


def _group_end(statement, start):
    """Index just past the parenthesised group that opens at `start`."""
    depth = 0
    for index in range(start, len(statement)):
        text = statement[index][1]
        if text == "(":
            depth += 1
        elif text == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    return None


def _name(token):
    kind, text, _ = token
    if kind == "word":
        return text
    if kind == "escaped":
        return text[1:]
    return None


def _instance(statement):
    """The cell type of an instance statement, or None when it is not one."""
    if len(statement) < 5 or _name(statement[0]) is None:
        return None
    index = 1
    if statement[index][1] == "#":
        if statement[index + 1][1] != "(":
            return None
        index = _group_end(statement, index + 1)
        if index is None or index + 1 >= len(statement):
            return None
    if _name(statement[index]) is None or statement[index + 1][1] != "(":
        return None
    end = _group_end(statement, index + 1)
    if end != len(statement) - 1:
        return None
    return _name(statement[0])


def count(path):
    """Instances of each cell type in the Verilog netlist at `path`."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CensusError(f"netlist {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CensusError(f"netlist {path} cannot be read: {error}") from None
    lines = text.splitlines()

    counts = Counter()
    modules = set()
    module = None
    for statement in _statements(path, _tokens(text)):
        first = statement[0][1]
        line = statement[0][2]
        if first == "module":
            if module is not None:
                raise CensusError(f"{path} line {line}: module inside module {module}")
            module = _name(statement[1]) if len(statement) > 1 else None
            if module is None:
                raise CensusError(f"{path} line {line}: module statement without a name")
            modules.add(module)
        elif first == "endmodule":
            if module is None:
                raise CensusError(f"{path} line {line}: endmodule without its module")
            module = None
        elif module is None:
            raise CensusError(f"{path} line {line}: statement outside a module")
        elif first not in DECLARATIONS:
            cell = _instance(statement)
            if cell is None:
                raise CensusError(f"{path} line {line}: unparsed instance line {lines[line - 1].strip()!r}")
            counts[cell] += 1

    if module is not None:
        raise CensusError(f"{path}: module {module} has no endmodule")
    if not modules:
        raise CensusError(f"{path} has no module statement")

    # Instances of a module of the same file would hide its cells from the count.
    nested = sorted(modules & set(counts))
    if nested:
        raise CensusError(f"{path} is not flat, it instantiates its own module {nested[0]}")
    return counts


def central_cells(config=CONFIG):
    """The central cells of the library, from [library] cells of the sign-off configuration."""
    try:
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except FileNotFoundError:
        raise CensusError(f"{config} is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CensusError(f"{config} cannot be read: {error}") from None
    except (KeyError, TypeError):
        raise CensusError(f"{config} has no [library] cells") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise CensusError(f"{config}: [library] cells is not a list of cell names")
    return cells


def _unlike(routed_counts, reference_counts, cells, reference):
    return [f"{cell} has {routed_counts[cell]} instances where {reference} has {reference_counts[cell]}"
            for cell in cells if routed_counts[cell] != reference_counts[cell]]


def check(routed=ROUTED, reference=REFERENCE, config=CONFIG):
    """The census of the routed netlist, once it holds our cells as the block's source does."""
    central = central_cells(config)
    routed_counts = count(routed)
    reference_counts = count(reference)

    problems = []
    for cell in central:
        if routed_counts[cell] == 0:
            problems.append(f"central cell {cell} has no instance")
    ours = sorted(cell for cell in routed_counts.keys() | reference_counts.keys() if cell.startswith(PREFIX))
    problems += _unlike(routed_counts, reference_counts, ours, reference)
    if problems:
        raise CensusError(f"{routed}: " + ", ".join(problems))
    return routed_counts


def check_kit(routed, reference=None):
    """The census of a routed kit block, once it holds none of our cells and, given the
    block's source, as many instances of each of its cells as the source has."""
    routed_counts = count(routed)
    problems = []
    if not routed_counts:
        problems.append("no instance")
    for cell in sorted(routed_counts):
        if cell.startswith(PREFIX):
            instances = "1 instance" if routed_counts[cell] == 1 else f"{routed_counts[cell]} instances"
            problems.append(f"our cell {cell} has {instances}")
    if reference is not None:
        reference_counts = count(reference)
        problems += _unlike(routed_counts, reference_counts, sorted(reference_counts), reference)
    if problems:
        raise CensusError(f"{routed}: " + ", ".join(problems))
    return routed_counts
