"""LEF abstract of a row cell, taken from its GDS."""

import argparse
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from .. import pcells, tech
from ..errors import ViewError

BOUNDARY = tech.LAYERS["prBoundary.boundary"]

SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
RAILS = ("VPWR", "VGND")

# Label layer and the pin layer its labels must sit on
PIN_LAYERS = {
    "li1.label": "li1.pin",
    "met1.label": "met1.pin",
    "nwell.label": "nwell.pin",
    "pwell.label": "pwell.pin",
}

NM = 1000  # dbu per um


class LefError(ViewError):
    pass


@dataclass
class Pin:
    name: str
    shapes: dict = field(default_factory=dict)   # LEF layer name -> Region
    gate_area: int = 0                           # dbu^2
    diff_area: int = 0                           # dbu^2


def _gds(layer):
    number, datatype = tech.LAYERS[layer] if isinstance(layer, str) else layer
    return f"{number}/{datatype}"


# Reading

def read(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: GDS file is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not readable as GDS ({str(error).splitlines()[0]})") from None
    if round(layout.dbu / tech.DBU, 6) != 1:
        raise LefError(f"{path}: the database unit is {layout.dbu} um, not {tech.DBU} um")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path}: there is no cell {cell} in it")
    return layout, top


def _index(layout, layer):
    number, datatype = tech.LAYERS[layer] if isinstance(layer, str) else layer
    return layout.find_layer(number, datatype)


def _region(layout, top, layer):
    index = _index(layout, layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top, layer):
    index = _index(layout, layer)
    if index is None:
        return []
    labels = [(text.string, db.Point(text.x, text.y))
              for text in db.Texts(top.begin_shapes_rec(index)).each()]
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


# Boundary

def _um(value):
    return Decimal(value).scaleb(-3)


def outline(layout, top, layer=BOUNDARY):
    """The cell's boundary box, checked against the row template."""
    boundary = _region(layout, top, layer)
    if boundary.is_empty():
        raise LefError(f"{top.name}: no prBoundary shape on {_gds(layer)}")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{top.name}: the prBoundary on {_gds(layer)} is not a single box")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: the prBoundary starts at ({box.left}, {box.bottom}) dbu, "
                       "not at the origin")
    site, row = round(tech.SITE_WIDTH * NM), round(tech.ROW_HEIGHT * NM)
    if box.width() % site:
        raise LefError(f"{top.name}: width {_um(box.width())} um is not a whole number "
                       f"of {tech.SITE_WIDTH} um sites")
    if box.height() != row:
        raise LefError(f"{top.name}: height {_um(box.height())} um is not the row height "
                       f"{tech.ROW_HEIGHT} um")
    return box


# Pins

def _pin_shapes(layout, top, ports):
    """Pin polygons of each port by the labels on them, for every label layer."""
    found = {}
    for label_layer, pin_layer in PIN_LAYERS.items():
        polygons = list(_region(layout, top, pin_layer).each())
        owners = [None] * len(polygons)
        for name, point in _labels(layout, top, label_layer):
            where = f"label {name} at ({point.x}, {point.y}) on {_gds(label_layer)}"
            if name not in ports:
                raise LefError(f"{top.name}: {where} names no port of the cell")
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(f"{top.name}: {where} has no {_gds(pin_layer)} pin shape under it")
            for index in hits:
                if owners[index] not in (None, name):
                    raise LefError(f"{top.name}: the pin shape under {where} also carries "
                                   f"label {owners[index]}")
                owners[index] = name
        for polygon, owner in zip(polygons, owners):
            if owner is None:
                box = polygon.bbox()
                raise LefError(f"{top.name}: pin shape {box} on {_gds(pin_layer)} has no label")
            found.setdefault(owner, {}).setdefault(label_layer, []).append(polygon)

    for name in ports:
        layers = set(found.get(name, {}))
        if name == "VPB":
            wanted = {"nwell.label"}
        elif name == "VNB":
            wanted = {"pwell.label"}
        elif name in RAILS:
            wanted = {"met1.label"}
        else:
            wanted = {"li1.label", "met1.label"}
        if not layers:
            allowed = " or ".join(_gds(layer) for layer in sorted(wanted))
            raise LefError(f"{top.name}: port {name} has no label on {allowed}")
        if layers - wanted:
            stray = ", ".join(_gds(layer) for layer in sorted(layers - wanted))
            raise LefError(f"{top.name}: port {name} is labelled on {stray}, where it does not belong")
    return found


class _Nets:
    """Nets of a cell through diff/poly, licon1, li1, mcon and met1."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in ("diff.drawing", "poly.drawing", "licon1.drawing", "li1.drawing", "li1.pin",
                     "mcon.drawing", "met1.drawing", "met1.pin"):
            self.layers[name] = self.l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
        layer = self.layers
        source_drain = layer["diff.drawing"] - layer["poly.drawing"]
        self.l2n.register(source_drain, "sd")
        layer["sd"] = source_drain

        for name in ("sd", "poly.drawing", "licon1.drawing", "li1.drawing", "li1.pin",
                     "mcon.drawing", "met1.drawing", "met1.pin"):
            self.l2n.connect(layer[name])
        for lower, upper in (("sd", "licon1.drawing"), ("poly.drawing", "licon1.drawing"),
                             ("licon1.drawing", "li1.drawing"), ("li1.drawing", "li1.pin"),
                             ("li1.drawing", "mcon.drawing"), ("mcon.drawing", "met1.drawing"),
                             ("met1.drawing", "met1.pin")):
            self.l2n.connect(layer[lower], layer[upper])
        self.l2n.extract_netlist()

        circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.nets = list(circuit.each_net()) if circuit else []
        self.gates = _region(layout, top, "diff.drawing") & _region(layout, top, "poly.drawing")

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True).merged()

    def of(self, polygon, pin_layer):
        """The net whose pin shapes overlap a pin polygon."""
        probe = db.Region(polygon)
        for net in self.nets:
            if not self.shapes(net, pin_layer).overlapping(probe).is_empty():
                return net
        raise RuntimeError(f"pin shape {polygon.bbox()} on {_gds(pin_layer)} is in no extracted net")


def pins(layout, top, ports):
    """Geometry and antenna areas of every port, traced from its labelled pin shapes."""
    found = _pin_shapes(layout, top, ports)
    nets = _Nets(layout, top)
    result = {}
    owner = {}

    for name in ports:
        pin = Pin(name)
        result[name] = pin
        if name == "VPB":
            wells = db.Region(found[name]["nwell.label"])
            pin.shapes["nwell"] = _region(layout, top, "nwell.drawing").interacting(wells)
            if pin.shapes["nwell"].is_empty():
                raise LefError(f"{top.name}: the VPB pin shape lies on no nwell")
            continue
        if name == "VNB":
            pin.shapes["pwell"] = db.Region(found[name]["pwell.label"]).merged()
            continue

        joined = set()
        li1, met1 = db.Region(), db.Region()
        for label_layer, polygons in sorted(found[name].items()):
            pin_layer = PIN_LAYERS[label_layer]
            conductor = pin_layer.replace(".pin", ".drawing")
            for polygon in polygons:
                net = nets.of(polygon, pin_layer)
                if nets.shapes(net, conductor).overlapping(db.Region(polygon)).is_empty():
                    raise LefError(f"{top.name}: pin shape {polygon.bbox()} of {name} lies on no "
                                   f"{_gds(conductor)} shape")
                key = net.cluster_id
                if owner.get(key, name) != name:
                    raise LefError(f"{top.name}: ports {owner[key]} and {name} are on one net")
                owner[key] = name
                if key in joined:
                    continue
                joined.add(key)
                li1 += nets.shapes(net, "li1.drawing")
                met1 += nets.shapes(net, "met1.drawing")
                pin.gate_area += (nets.gates & nets.shapes(net, "poly.drawing")).area()
                pin.diff_area += nets.shapes(net, "sd").area()
        pin.shapes["met1"] = met1.merged()
        if name not in RAILS:
            pin.shapes["li1"] = li1.merged()
    return result


# Writing

def rectangles(region, where):
    """Rectangles of a Manhattan region as horizontal strips joined upwards, sorted top down."""
    strips = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise LefError(f"{where}: shape {polygon.bbox()} is not Manhattan")
            strips.append(piece.bbox())
    strips.sort(key=lambda box: (box.left, box.right, box.bottom))
    boxes = []
    for box in strips:
        below = boxes[-1] if boxes else None
        if below and (below.left, below.right, below.top) == (box.left, box.right, box.bottom):
            boxes[-1] = db.Box(box.left, below.bottom, box.right, box.top)
        else:
            boxes.append(box)
    return sorted(boxes, key=lambda box: (-box.top, box.left, -box.bottom, box.right))


def _number(value):
    return f"{_um(value):.3f}"


def _area(value):
    return f"{Decimal(value).scaleb(-6):.6f}"


def _geometry(lines, shapes, where):
    for layer, region in shapes:
        boxes = rectangles(region, where)
        if not boxes:
            continue
        lines.append(f"      LAYER {layer} ;")
        for box in boxes:
            corners = " ".join(_number(value) for value in (box.left, box.bottom, box.right, box.top))
            lines.append(f"        RECT {corners} ;")


def macro(layout, top, ports, inputs, outputs, boundary_layer=BOUNDARY):
    """LEF text of one cell, with the header and END LIBRARY."""
    name = top.name
    box = outline(layout, top, boundary_layer)
    traced = pins(layout, top, ports)

    lines = [
        f"# Generated by mirrorcarrysizer.views.lef from the GDS of {name}",
        "VERSION 5.7 ;",
        "  NOWIREEXTENSIONATPIN ON ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_number(box.width())} BY {_number(box.height())} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {tech.SITE_NAME} ;",
    ]

    for port in ports:
        pin = traced[port]
        if port in inputs:
            direction = "INPUT"
        elif port in outputs:
            direction = "OUTPUT"
        else:
            direction = "INOUT"
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {direction} ;")
        lines.append(f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;")
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")

        # Antenna areas
        if port in inputs and not pin.gate_area:
            raise LefError(f"{name}: input {port} reaches no transistor gate")
        if port in outputs and not pin.diff_area:
            raise LefError(f"{name}: output {port} reaches no diffusion")
        if port not in SUPPLY_USE:
            if pin.gate_area:
                lines.append(f"    ANTENNAGATEAREA {_area(pin.gate_area)} ;")
            if pin.diff_area:
                lines.append(f"    ANTENNADIFFAREA {_area(pin.diff_area)} ;")

        lines.append("    PORT")
        _geometry(lines, sorted(pin.shapes.items()), f"{name} {port}")
        lines.append("    END")
        lines.append(f"  END {port}")

    # Everything on li1 and met1 that no signal pin and no rail holds
    taken = {"li1": db.Region(), "met1": db.Region()}
    for port, pin in traced.items():
        for layer in ("li1", "met1"):
            if layer in pin.shapes:
                taken[layer] += pin.shapes[layer]
    obstructions = [
        ("li1", _region(layout, top, "li1.drawing") - taken["li1"]),
        ("met1", _region(layout, top, "met1.drawing") - taken["met1"]),
    ]
    body = []
    _geometry(body, obstructions, f"{name} OBS")
    if body:
        lines.append("  OBS")
        lines.extend(body)
        lines.append("  END")

    lines.append(f"END {name}")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(cell, gds_path, out_path, boundary_layer=BOUNDARY):
    spec = pcells.definition(cell)
    layout, top = read(gds_path, cell)
    text = macro(layout, top, spec.ports, spec.inputs(), spec.outputs(), boundary_layer)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(text.encode("ascii"))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mirrorcarrysizer.views.lef",
                                     description="write the LEF abstract of cells from their GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(write(cell, Path(args.gds) / f"{cell}.gds", Path(args.out) / f"{cell}.lef"))
    except (LefError, pcells.UnknownCell) as error:
        print(f"mirrorcarrysizer.views.lef: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
