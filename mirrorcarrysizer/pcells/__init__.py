"""The library's PCells, registered in a klayout.db library named mirrorcarry."""

import threading
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from . import device, gp, incb, majb, prio
from .primitives import Drawing, new_layout, nm

LIBRARY = "mirrorcarry"

# KLayout reports an exception raised while a PCell draws and carries on with
# an empty cell, so each one is kept here and raised again by _flat
_failures = []

# Two threads that draw from the PCell library at once crash KLayout, so every
# drawing takes this lock
_drawing = threading.Lock()


@dataclass(frozen=True)
class CellDefinition:
    name: str
    ports: list
    devices: list      # (device, type, gate net, column)
    draw: object
    fingers: int       # most fingers a device of the cell is drawn with
    check: object = None  # refuses finger counts the layout has no place for

    def device_types(self):
        return {name: kind for name, kind, _, _ in self.devices}

    def inputs(self):
        return self.ports[:self.ports.index("VGND")]

    def outputs(self):
        return self.ports[self.ports.index("VPWR") + 1:]


CELLS = {
    module.NAME: CellDefinition(module.NAME, module.PORTS, module.DEVICES, module.draw, module.FINGERS,
                                getattr(module, "check_fingers", None))
    for module in (majb, incb, prio, gp)
}


class UnknownCell(KeyError):
    pass


def definition(cell):
    try:
        return CELLS[cell]
    except KeyError:
        raise UnknownCell(f"unknown cell '{cell}' (cells: {', '.join(sorted(CELLS))})") from None


class CellPCell(db.PCellDeclarationHelper):
    """One cell of the library, with a width parameter per device in um."""

    def __init__(self, cell):
        super().__init__()
        self.definition = definition(cell)
        for name, kind, _, _ in self.definition.devices:
            start = tech.DEVICES[kind].finger_min
            self.param(name, self.TypeDouble, f"{name} width ({kind})", default=start, unit="um")

    def display_text_impl(self):
        return self.definition.name

    def produce_impl(self):
        widths = {name: getattr(self, name) for name, *_ in self.definition.devices}
        try:
            self.definition.draw(Drawing(self.layout, self.cell), finger_widths(self.definition, widths))
        except Exception as error:
            _failures.append(error)
            raise


def declaration(cell):
    """The PCell declaration of one cell, in a class of its own.

    PCellDeclarationHelper.param puts each parameter's accessor on the class,
    by position. Cells that share a class would read each other's positions
    for a device name they have in common, so every cell gets its own class.
    """
    return type(f"CellPCell_{cell}", (CellPCell,), {})(cell)


class MosPCell(db.PCellDeclarationHelper):
    """A lone transistor in a row cell, split into fingers as tech.fingers gives them."""

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device type", default="nfet_01v8",
                   choices=[(name, name) for name in tech.DEVICES])
        self.param("w", self.TypeDouble, "Total width", default=0.42, unit="um")

    def display_text_impl(self):
        return f"{self.device} w={self.w}"

    def produce_impl(self):
        try:
            split = tech.check_width(self.device, self.w)
            if self.device == "pfet_01v8":
                raise tech.IllegalWidth("pfet_01v8: the row's hvtp covers every p strip, so the lone device is hvt only")
            device.draw(Drawing(self.layout, self.cell), tech.DEVICES[self.device].polarity,
                        [nm(finger) for finger in split])
        except Exception as error:
            _failures.append(error)
            raise


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "mirrorcarry cells"
        self.layout().register_pcell("mos", MosPCell())
        for name in CELLS:
            self.layout().register_pcell(name, declaration(name))
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library


def finger_widths(spec, widths):
    """Finger widths of every device in nm, widest first, or IllegalWidth naming the device."""
    missing = [name for name, *_ in spec.devices if name not in widths]
    extra = sorted(set(widths) - {name for name, *_ in spec.devices})
    if missing or extra:
        raise tech.IllegalWidth(f"{spec.name}: no width for {missing}, unknown devices {extra}")
    result = {}
    for name, kind, _, _ in spec.devices:
        try:
            split = tech.check_width(kind, widths[name], where=f"{spec.name} {name}")
        except tech.IllegalWidth as error:
            raise tech.IllegalWidth(str(error), device=name) from None
        if len(split) > spec.fingers:
            raise tech.IllegalWidth(
                f"{spec.name} {name}: {widths[name]} um needs {len(split)} fingers, "
                f"and this cell draws at most {spec.fingers}", device=name)
        result[name] = [nm(finger) for finger in split]

    # finger counts that the cell's layout has no place for
    if spec.check is not None:
        spec.check(result)
    return result


def _flat(name, pcell, parameters):
    """A layout whose only cell, named name, is a flattened variant of a library PCell."""
    with _drawing:
        layout, top = new_layout(name)
        lib = library()
        _failures.clear()
        variant = layout.create_cell(pcell, LIBRARY, parameters)
        if _failures:
            raise _failures.pop()
        if variant is None:
            raise RuntimeError(f"{name}: the PCell library {lib.name()} did not give a variant")
        if variant.bbox().empty():
            raise RuntimeError(f"{name}: the PCell {pcell} drew nothing")
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)
        for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
            layout.delete_cell(index)
    return layout


def draw_device(kind, width, name=None):
    """A row cell holding one transistor drawn by the mos PCell, named name or after the type."""
    tech.check_width(kind, width)
    return _flat(name or kind, "mos", {"device": kind, "w": width})


def sites(layout):
    """Width of a drawn cell in whole sites, from its prBoundary."""
    boundary = layout.layer(*tech.LAYERS["prBoundary.boundary"])
    box = layout.top_cell().bbox_per_layer(boundary)
    width = box.width() * tech.DBU / tech.SITE_WIDTH
    if box.empty() or abs(width - round(width)) > 1e-9:
        raise ValueError(f"{layout.top_cell().name}: prBoundary {box} is not a whole number of sites")
    return round(width)


def draw(cell, widths):
    """Draw a cell at the given widths (um) and return a layout whose only cell is named cell."""
    finger_widths(definition(cell), widths)
    return _flat(cell, cell, dict(widths))
