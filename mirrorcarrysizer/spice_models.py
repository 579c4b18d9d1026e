"""One corner's device models, read from its section of the kit's SPICE model library."""

import re
from pathlib import Path

from .errors import ViewError

# For a `.lib FILE SECTION` line ngspice reads every section of the file and every file that they
# include, about 8 s a deck on sky130.lib.spice. The section's own lines, with the paths made whole,
# load the same models in a small fraction of that.
SECTION = re.compile(r"\.lib\s+(\S+)\s*$", re.IGNORECASE)
END = re.compile(r"\.endl\b(\s+(\S+))?\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"\.param\s", re.IGNORECASE)
INCLUDE = re.compile(r"\.inc(lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)


class ModelLibraryError(ViewError):
    pass


def corner_lines(library, corner):
    """The .param and .include lines of the library's section for corner, in the section's order,
    each include made absolute against the library's folder."""
    path = Path(library).resolve()

    def fail(message):
        raise ModelLibraryError(f"{path}, corner {corner}: {message}")

    if not path.is_file():
        fail("no such model library")
    lines = path.read_text(errors="replace").splitlines()

    # the section's opening line
    starts = [number for number, line in enumerate(lines)
              if (match := SECTION.match(line.strip())) and match[1].lower() == corner.lower()]
    if not starts:
        fail(f"the library has no section .lib {corner}")
    if len(starts) > 1:
        fail(f"the library has {len(starts)} sections .lib {corner}, on lines "
             f"{', '.join(str(number + 1) for number in starts)}")

    found = []
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        if not line or line.startswith("*"):
            continue
        end = END.match(line)
        if end:
            if end[2] and end[2].lower() != corner.lower():
                fail(f"line {number + 1} closes section {end[2]} instead")
            return found
        if PARAMETER.match(line):
            found.append(line)
            continue
        include = INCLUDE.match(line)
        if include:
            target = path.parent / include[2].strip("\"'")
            if not target.is_file():
                fail(f"line {number + 1} includes {target}, which is missing")
            found.append(f'.include "{target}"')
            continue
        fail(f"line {number + 1} is not understood: {line}")
    fail(f"the section .lib {corner} on line {starts[0] + 1} has no .endl")
