"""Our central cells beside their nearest kit cells, at the reference point of the Liberty tables."""

from dataclasses import dataclass
from pathlib import Path

from . import liberty, tech
from .characterise import settings as characterise_settings
from .characterise.tables import lookup
from .errors import ViewError

NEAREST = {
    "mi_majb_1": "sky130_fd_sc_hd__maj3_1",
    "mi_incb_1": "sky130_fd_sc_hd__ha_1",
    "mi_prio_1": "sky130_fd_sc_hd__a21oi_1",
    "mi_gp_1": "sky130_fd_sc_hd__ha_1",
}
CORNERS = ("tt", "ss")
KIT_LIBRARY = "sky130_fd_sc_hd"
OURS = "lib/{library}.lib"
OUT = Path("doc/kit_comparison.rst")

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
    for attribute, unit in UNITS.items():
        if library.attributes.get(attribute) != unit:
            raise CompareError(f"{library.source}: {attribute} is {library.attributes.get(attribute)!r}, "
                               f"not {unit!r}")
    value = library.attributes.get("capacitive_load_unit")
    try:
        unit = (float(value[0]), value[1].lower())
    except (TypeError, IndexError, ValueError, AttributeError):
        unit = None
    if unit != CAPACITANCE_UNIT:
        raise CompareError(f"{library.source}: capacitive_load_unit is {value!r}, not 1 pf")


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


def compare(root=".", kit=None):
    """The figures of every central cell and its nearest kit cell at tt and ss."""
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

    tables = []
    for corner, shown, (_, kit_shown), mine, theirs in zip(corners, ours, kits, our_libraries, kit_libraries):
        pairs = [(figures(mine, cell, point), figures(theirs, nearest, point))
                 for cell, nearest in NEAREST.items()]
        tables.append(CornerTable(corner.condition, shown, kit_shown, pairs))
    return point, tables


# Table

COLUMNS = [
    ("Cell", None),
    ("Rise delay (ps)", lambda f: f"{f.rise * 1000:.1f}"),
    ("Fall delay (ps)", lambda f: f"{f.fall * 1000:.1f}"),
    (r"\|rise - fall\| (ps)", lambda f: f"{f.balance * 1000:.1f}"),
    ("Input capacitance (fF)", lambda f: f"{f.capacitance * 1000:.2f}"),
    ("Area (um2)", lambda f: f"{f.area:.4f}"),
    ("Leakage (pW)", lambda f: f"{f.leakage * 1000:.2f}"),
]


def _row(lines, cells):
    lines.append(f"   * - {cells[0]}")
    lines.extend(f"     - {cell}" for cell in cells[1:])


def text(point, corners):
    slew, load = point
    lines = [
        ".. Generated by mirrorcarrysizer compare (make compare) from the Liberty files named below;"
        " rebuild it, do not edit.",
        "",
        f"Every figure is read at an input slew of {slew * 1000:g} ps and a load of {load * 1000:g} fF,",
        "by bilinear lookup in the grid of each timing table. The rise and fall delays",
        "are the worst over all timing groups of the cell, and \\|rise - fall\\| is the",
        "largest difference between the rise and fall delay of one timing group. The",
        "input capacitance is the largest capacitance of the cell's input pins, and the",
        "leakage is the cell_leakage_power of the cell.",
    ]
    for corner in corners:
        lines += [
            "",
            f".. list-table:: {corner.condition}, read from {corner.ours} and {corner.kit}",
            "   :header-rows: 1",
            "",
        ]
        _row(lines, [heading for heading, _ in COLUMNS])
        for ours, theirs in corner.pairs:
            for found in (ours, theirs):
                _row(lines, [found.cell] + [show(found) for _, show in COLUMNS[1:]])
    lines.append("")
    return "\n".join(lines)


def write(root=".", out=OUT, kit=None):
    point, corners = compare(root, kit)
    path = Path(root) / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(point, corners))
    return path
