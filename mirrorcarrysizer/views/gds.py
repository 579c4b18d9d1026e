"""GDS of a cell, drawn by its PCell at the widths of its sizing file."""

from pathlib import Path

from .. import pcells, sizing


def write(cell, out_dir="build/gds", root="."):
    widths = sizing.current(cell, root)
    layout = pcells.draw(cell, widths)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.gds"
    layout.write(str(path))
    return path
