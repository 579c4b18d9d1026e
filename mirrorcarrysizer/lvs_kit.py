"""LVS of a cell's GDS against its schematic netlist, with netgen and the kit's setup file."""

import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tech
from .extract import ExtractionError, extract, kit_file
from .errors import ViewError

MATCH = "Circuits match uniquely."

# Lines netgen writes only when something did not match
FAILURE_MARKS = (
    "(no matching",
    "(no pin",
    "**mismatch",
    "do not match",
    "port errors",
    "property errors",
    "failed pin matching",
    "failed matching",
    "failed to match",
    "altered to match",
)


class LvsError(ViewError):
    pass


@dataclass
class Result:
    cell: str
    report: Path
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def summary(self):
        if self.passed:
            return f"{self.cell}: match"
        return f"{self.cell}: mismatch, report {self.report}"

    def message(self):
        return self.summary() + "".join(f"\n  {line}" for line in self.problems)


def setup_file():
    try:
        return kit_file("libs.tech", "netgen", f"{tech.KIT}_setup.tcl")
    except ExtractionError as error:
        raise LvsError(str(error)) from None


# Report reader
def _final_result(lines, problems):
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        problems.append("no final result in the report")
        return
    if len(finals) > 1:
        problems.append(f"{len(finals)} final results in one report")
        problems.extend(lines[index] for index in finals)
        return

    index = finals[0]
    verdict = lines[index][len("Final result:"):].strip()
    rest = lines[index + 1:]
    if not verdict:
        while rest and not rest[0].strip():
            rest = rest[1:]
        verdict = rest[0].strip() if rest else ""
        rest = rest[1:]
    if verdict != MATCH:
        problems.append(f"Final result: {verdict or '(nothing)'}")

    # netgen ends a clean result with a lone period
    problems.extend(line for line in rest if line.strip() not in ("", "."))


def _pin_table(lines, cell, problems):
    """Check the last pin table of the top cell: equal names in every row, lists equivalent."""
    start = None
    for index, line in enumerate(lines[:-1]):
        if line.strip() == "Subcircuit pins:":
            columns = [part.strip() for part in lines[index + 1].split("|")]
            if len(columns) == 2 and columns[0] == f"Circuit 1: {cell}":
                start = index + 1
    if start is None:
        problems.append(f"no pin table for {cell} in the report")
        return

    header = lines[start]
    columns = [part.strip() for part in header.split("|")]
    if columns[1] != f"Circuit 2: {cell}":
        problems.append(header.rstrip())
    body = lines[start + 1:]
    if not body or set(body[0].replace("|", "").strip()) != {"-"}:
        problems.append(f"pin table for {cell} has no column rule")
        return

    rows = 0
    verdict = None
    for index, line in enumerate(body[1:], start=1):
        text = line.strip()
        if text and set(text) == {"-"}:
            following = [later.strip() for later in body[index + 1:] if later.strip()]
            verdict = following[0] if following else ""
            break
        columns = [part.strip() for part in line.split("|")]
        if len(columns) != 2 or not all(columns):
            problems.append(f"unreadable pin row: {line.rstrip()}")
            continue
        rows += 1
        left, right = columns
        if left != right or left.startswith("(") or right.startswith("("):
            problems.append(text)
    if verdict is None:
        problems.append(f"pin table for {cell} is not closed")
    elif verdict != "Cell pin lists are equivalent.":
        problems.append(verdict)
    if rows == 0:
        problems.append(f"pin table for {cell} lists no pins")


def read_report(report, cell):
    """Result of a netgen report, passed only on a unique match with every pin matched."""
    report = Path(report)
    result = Result(cell, report)
    problems = result.problems
    if not report.is_file():
        problems.append(f"no report {report}")
        return result
    text = report.read_text(errors="replace")
    if not text.strip():
        problems.append(f"report {report} is empty")
        return result
    lines = text.splitlines()

    _final_result(lines, problems)
    _pin_table(lines, cell, problems)
    for line in lines:
        if any(mark in line.lower() for mark in FAILURE_MARKS) and line.strip() not in problems:
            problems.append(line.strip())
    return result


# Comparison
def compare(layout_netlist, schematic_netlist, cell, out_dir):
    """Run netgen on the two netlists of cell and read its report."""
    netgen = shutil.which("netgen")
    if netgen is None:
        raise LvsError("netgen is not on PATH")
    setup = setup_file()
    layout = Path(layout_netlist).resolve()
    schematic = Path(schematic_netlist).resolve()
    for path in (layout, schematic):
        if not path.is_file():
            raise LvsError(f"no netlist {path}")
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    report = out / f"{cell}.lvs.report"
    for path in (layout, schematic, setup, report):
        # netgen splits each "file cell" argument on white space
        if any(character.isspace() for character in str(path)):
            raise LvsError(f"netgen cannot take a path with spaces: {path}")
    report.unlink(missing_ok=True)

    command = [netgen, "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
               str(setup), str(report)]
    result = subprocess.run(command, cwd=out, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace")
    log = out / f"{cell}.netgen.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LvsError(f"netgen exited with status {result.returncode} on {cell} (log {log})")
    return read_report(report, cell)


def check(cell, root="."):
    """Extract build/gds/CELL.gds and compare it with build/schematic/CELL.spice."""
    build = Path(root) / "build"
    gds = build / "gds" / f"{cell}.gds"
    schematic = build / "schematic" / f"{cell}.spice"
    if not gds.is_file():
        raise LvsError(f"no layout {gds}")
    if not schematic.is_file():
        raise LvsError(f"no schematic netlist {schematic}")
    out = build / "lvs" / cell
    shutil.rmtree(out, ignore_errors=True)
    layout = extract(gds, cell, out, mode="lvs")
    return compare(layout, schematic, cell, out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m mirrorcarrysizer.lvs_kit",
        description="LVS of build/gds/CELL.gds against build/schematic/CELL.spice")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        try:
            result = check(cell)
        except (LvsError, ExtractionError) as error:
            first, *rest = str(error).splitlines() or [type(error).__name__]
            print(f"{cell}: error, {first}")
            for line in rest:
                print(line, file=sys.stderr)
            failed += 1
            continue
        print(result.summary())
        for line in result.problems:
            print(f"  {line}", file=sys.stderr)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
