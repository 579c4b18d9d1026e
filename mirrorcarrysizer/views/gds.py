"""GDS of a cell, drawn by its PCell at the widths of its sizing file."""

from pathlib import Path

from .. import pcells
from ..cell.widths import current


def write(cell, out_dir="build/gds", root="."):
    widths = current(cell, root)
    layout = pcells.draw(cell, widths)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.gds"
    layout.write(str(path))
    return path
