"""Our central cells beside their nearest kit cells, at the reference point of the Liberty tables."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, liberty, tech
from .characterise import settings as characterise_settings
from .characterise.tables import lookup
from .errors import ViewError
from .cell.kit import table as kit_table

CORNERS = ("tt", "ss")
KIT_LIBRARY = "sky130_fd_sc_hd"
OURS = "lib/{library}.lib"
OUT = Path("doc/kit_comparison.rst")
RUNS = Path("build/compare/leakage")

# Units of both libraries, checked on reading
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}
CAPACITANCE_UNIT = (1.0, "pf")


class CompareError(ViewError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    rise: float     # ns
    fall: float     # ns


@dataclass(frozen=True)
class Figures:
    cell: str
    arcs: tuple
    capacitances: dict  # input pin -> pF
    area: float         # um2
    leakage: float      # nW

    @property
    def rise(self):
        return max(arc.rise for arc in self.arcs)

    @property
    def fall(self):
        return max(arc.fall for arc in self.arcs)

    @property
    def balance(self):
        return max(abs(arc.rise - arc.fall) for arc in self.arcs)

    @property
    def capacitance(self):
        return max(self.capacitances.values())


@dataclass(frozen=True)
class CornerTable:
    condition: str
    ours: str           # paths as written in the table's title
    kit: str
    pairs: list         # (our Figures, kit Figures)
    simulated: dict     # kit cell -> leakage in nW by our characteriser's run


# Reading one cell

def _number(group, attribute):
    text = group.attributes.get(attribute)
    if not isinstance(text, str):
        raise CompareError(f"{group.where}: {group.kind} {group.name} has no {attribute}")
    try:
        return float(text)
    except ValueError:
        raise CompareError(f"{group.where}: {attribute} {text!r} is not a number") from None


def _delay(timing, table, point, what):
    group = timing.find(table)
    if group is None:
        raise CompareError(f"{timing.where}: the timing group of {what} has no {table}")
    try:
        return lookup(*liberty.table(group), *point)
    except ViewError as error:
        raise CompareError(f"{group.where}: {table} of {what}: {error}") from None


def check_units(library):
    try:
        liberty.check_units(library, UNITS, CAPACITANCE_UNIT)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def figures(library, cell, point):
    """Figures of one cell of a library at point, (slew ns, load pF), read by bilinear lookup."""
    group = library.find("cell", cell)
    if group is None:
        raise CompareError(f"{library.source}: no cell {cell}")

    arcs, capacitances = [], {}
    for pin in group.find_all("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            capacitances[pin.name] = _number(pin, "capacitance")
        for timing in pin.find_all("timing"):
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense", "")
            what = f"{cell} {related} to {pin.name}"
            arcs.append(Arc(related, pin.name, sense, _delay(timing, "cell_rise", point, what),
                            _delay(timing, "cell_fall", point, what)))
    if not arcs:
        raise CompareError(f"{group.where}: cell {cell} has no timing group")
    if not capacitances:
        raise CompareError(f"{group.where}: cell {cell} has no input pin")
    return Figures(cell, tuple(arcs), capacitances, _number(group, "area"),
                   _number(group, "cell_leakage_power"))


# Both libraries at both corners

def _kit_path(kit, condition):
    name = f"{KIT_LIBRARY}__{condition}.lib"
    try:
        path = tech.kit_file("libs.ref", KIT_LIBRARY, "lib", name, kit=kit)
    except tech.MissingKit as error:
        raise CompareError(f"kit Liberty {name}: {error}") from None
    return path, f"$PDK_ROOT/{kit}/libs.ref/{KIT_LIBRARY}/lib/{name}"


def _read(path):
    library = liberty.read(path)
    check_units(library)
    return library


def kit_leakage(root, settings, corners, cells, jobs=None):
    """Leakage in nW of each kit cell at each corner, keyed (corner name, cell), by our
    characteriser's leakage run on the netlist that signoff extract wrote. cells maps each
    kit cell to its input pins."""
    root = Path(root)
    for cell in cells:
        characterise.extracted(cell, root)
    jobs = jobs or len(os.sched_getaffinity(0))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise.simulate_leakage, cell, corner, inputs, settings, root, root / RUNS):
                   (corner.name, cell) for corner in corners for cell, inputs in cells.items()}
        try:
            return {key: future.result()[0] for future, key in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def compare(root=".", kit=None, simulate=kit_leakage, jobs=None):
    """The figures of every central cell and its nearest kit cell at tt and ss, with the kit
    cells' leakage from simulate(root, settings, corners, {cell: inputs}, jobs)."""
    root = Path(root)
    settings = characterise_settings.load(root)
    kit = kit or settings.kit
    point = (settings.reference_slew, settings.reference_load)

    corners = []
    for name in CORNERS:
        if name not in settings.corners:
            raise CompareError(f"the limits have no {name} corner (corners: {', '.join(settings.corners)})")
        corners.append(settings.corners[name])
    ours = [OURS.format(library=corner.library) for corner in corners]
    kits = [_kit_path(kit, corner.condition) for corner in corners]

    # ours first, so that a missing file fails before the seconds it takes to read the kit's
    our_libraries = [_read(root / path) for path in ours]
    kit_libraries = [_read(path) for path, _ in kits]

    nearest = {cell: entry.kit for cell, entry in kit_table(root).items()}
    found = [[(figures(mine, cell, point), figures(theirs, kit_cell, point)) for cell, kit_cell in nearest.items()]
             for mine, theirs in zip(our_libraries, kit_libraries)]
    inputs = {theirs.cell: tuple(theirs.capacitances) for pairs in found for _, theirs in pairs}
    simulated = simulate(root, settings, corners, inputs, jobs)

    tables = []
    for corner, shown, (_, kit_shown), pairs in zip(corners, ours, kits, found):
        leakage = {cell: value for (name, cell), value in simulated.items() if name == corner.name}
        tables.append(CornerTable(corner.condition, shown, kit_shown, pairs, leakage))
    return point, tables


# Tables

COLUMNS = [
    ("Cell", None),
    ("Rise delay (ps)", lambda f: f"{f.rise * 1000:.1f}"),
    ("Fall delay (ps)", lambda f: f"{f.fall * 1000:.1f}"),
    (r"\|rise - fall\| (ps)", lambda f: f"{f.balance * 1000:.1f}"),
    ("Input capacitance (fF)", lambda f: f"{f.capacitance * 1000:.2f}"),
    ("Area (um2)", lambda f: f"{f.area:.4f}"),
]
LEAKAGE_COLUMNS = ["Our cell", "Our Liberty (pW)", "Kit cell", "Kit Liberty (pW)", "Kit simulated (pW)"]


def list_table_row(lines, cells):
    """One row of an RST list-table."""
    lines.append(f"   * - {cells[0]}")
    lines.extend(f"     - {cell}" for cell in cells[1:])


def _picowatts(nanowatts):
    return f"{nanowatts * 1000:.2f}"


def text(point, corners):
    slew, load = point
    lines = [
        ".. Generated by mirrorcarrysizer compare (make compare) from the Liberty files named below"
        f" and ngspice runs in {RUNS}; rebuild it, do not edit.",
        "",
        f"Every figure is read at an input slew of {slew * 1000:g} ps and a load of {load * 1000:g} fF,",
        "by bilinear lookup in the grid of each timing table. The rise and fall delays",
        "are the worst over all timing groups of the cell, and \\|rise - fall\\| is the",
        "largest difference between the rise and fall delay of one timing group. The",
        "input capacitance is the largest capacitance of the cell's input pins.",
        "",
        "The leakage tables give the leakage on three bases. Our Liberty's figure is",
        "the cell_leakage_power written by our characteriser, the mean over all input",
        "states of the supply power that ngspice finds at DC on the netlist extracted",
        "by signoff extract, with the kit's combined models at the corner. The kit's",
        "Liberty figure is the kit's own cell_leakage_power, from a characterisation",
        "whose bench we do not have. The kit's simulated figure is our characteriser's",
        "leakage run on the kit cell's netlist from signoff extract, made by make",
        "compare in the same way as ours. Our Liberty and the kit's simulated figure",
        "therefore rest on one method and can be set against each other, while the",
        "kit's Liberty figure cannot. Both simulations keep ngspice's default gmin of",
        "1e-12 S, which the simulator places across every junction of a transistor, so",
        "the simulated figures include up to 1.8 pA a junction at 1.8 V beside the",
        "devices' own leakage.",
    ]
    for corner in corners:
        lines += [
            "",
            f".. list-table:: {corner.condition}, read from {corner.ours} and {corner.kit}",
            "   :header-rows: 1",
            "",
        ]
        list_table_row(lines, [heading for heading, _ in COLUMNS])
        for ours, theirs in corner.pairs:
            for found in (ours, theirs):
                list_table_row(lines, [found.cell] + [show(found) for _, show in COLUMNS[1:]])

        lines += [
            "",
            f".. list-table:: Leakage at {corner.condition}, the kit simulated in {RUNS}",
            "   :header-rows: 1",
            "",
        ]
        list_table_row(lines, LEAKAGE_COLUMNS)
        for ours, theirs in corner.pairs:
            if theirs.cell not in corner.simulated:
                raise CompareError(f"no simulated leakage of {theirs.cell} at {corner.condition}")
            list_table_row(lines, [ours.cell, _picowatts(ours.leakage), theirs.cell, _picowatts(theirs.leakage),
                         _picowatts(corner.simulated[theirs.cell])])
    lines.append("")
    return "\n".join(lines)


def write(root=".", out=OUT, kit=None, jobs=None):
    point, corners = compare(root, kit, jobs=jobs)
    path = Path(root) / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(point, corners))
    return path
