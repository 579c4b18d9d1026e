"""What the package knows of a cell: its widths, functions, arcs, kit cell and record."""
