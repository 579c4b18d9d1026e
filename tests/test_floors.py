import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "mirrorcarrysizer"

# Parts of the package that each part must not import: the cell's facts sit
# below both producers, and the views, reports and commands above them
ABOVE = {
    "pcells": {"cell", "characterise", "sizing", "views", "accept", "compare", "block", "cli"},
    "cell": {"characterise", "sizing", "views", "accept", "compare", "block", "cli"},
    "characterise": {"sizing", "views", "accept", "compare", "block", "cli"},
    "sizing": {"views", "accept", "compare", "block", "cli"},
    "views": {"accept", "compare", "block", "cli"},
}


def imported(text, where):
    """Parts of the package imported by a module's text, where is its path inside the package."""
    found = set()
    base = Path(where).parent.parts
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom) and node.level:
            parts = list(base[:len(base) - node.level + 1]) + (node.module.split(".") if node.module else [])
            found |= {parts[0]} if parts else {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("mirrorcarrysizer."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("mirrorcarrysizer.")}
    return found


@pytest.mark.parametrize("part", sorted(ABOVE))
def test_no_import_runs_upward(part):
    modules = [path.relative_to(PACKAGE) for path in PACKAGE.rglob("*.py")]
    modules = [path for path in modules if path.parts[0].removesuffix(".py") == part]
    assert modules
    upward = {f"{path} imports {name}" for path in modules
              for name in imported((PACKAGE / path).read_text(), path) & ABOVE[part]}
    assert not upward


@pytest.mark.parametrize("line, part", [
    ("from ..views import liberty", "views"),
    ("from ... import accept", "accept"),
    ("from mirrorcarrysizer.sizing import loop", "sizing"),
    ("import mirrorcarrysizer.block.table", "block"),
])
def test_an_upward_import_is_seen(line, part):
    assert part in imported(line, "characterise/session.py")


def test_a_sibling_import_is_its_own_part():
    assert imported("from . import measure", "characterise/session.py") == {"characterise"}
    assert imported("from .. import tech", "characterise/session.py") == {"tech"}
