import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.views import lef

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(pcells.CELLS)
KIT_CELL = "sky130_fd_sc_hd__inv_1"


def drawn(cell):
    layout = pcells.draw(cell, sizing_file.current(cell, ROOT))
    return layout, layout.cell(cell)


def write_lef(tmp_path, cell, change=None):
    layout, top = drawn(cell)
    if change:
        change(layout, top)
    gds_path = tmp_path / f"{cell}.gds"
    layout.write(str(gds_path))
    return lef.write(cell, gds_path, tmp_path / f"{cell}.lef")


def read_lef(path):
    """Pin and OBS regions per layer, by klayout's own LEF reader."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.produce_pin_props = True
    config.pin_property_name = "pin"
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)
    pins, obstructions = {}, {}
    for index in layout.layer_indexes():
        name, _, purpose = layout.get_info(index).name.partition(".")
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                continue
            if purpose == "PIN":
                held = pins.setdefault(shape.property("pin"), {})
                held.setdefault(name, db.Region()).insert(shape.polygon)
            elif purpose == "OBS":
                obstructions.setdefault(name, db.Region()).insert(shape.polygon)
    return pins, obstructions


# Changes to a drawn cell

def shapes(layout, top, name):
    return top.shapes(layout.layer(*tech.LAYERS[name]))


def erase(layout, top, name, keep=lambda shape: False):
    held = shapes(layout, top, name)
    for shape in [shape for shape in held.each() if not keep(shape)]:
        held.erase(shape)


def label_at(layout, top, port):
    for shape in shapes(layout, top, "li1.label").each():
        if shape.is_text() and shape.text_string == port:
            return db.Point(shape.text.x, shape.text.y)
    raise AssertionError(f"no label {port}")


def pin_box(layout, top, port):
    point = label_at(layout, top, port)
    held = shapes(layout, top, "li1.pin").each()
    return next(shape.box for shape in held if shape.box.contains(point))


def drop_pin_shape(layout, top):
    point = label_at(layout, top, "C")
    erase(layout, top, "li1.pin", lambda shape: not shape.box.contains(point))


def drop_label(layout, top):
    erase(layout, top, "li1.label", lambda shape: shape.text_string != "C")


def drop_port(layout, top):
    drop_pin_shape(layout, top)
    drop_label(layout, top)


def label_of_no_port(layout, top):
    shapes(layout, top, "li1.label").insert(db.Text("D", db.Trans(label_at(layout, top, "A"))))


def two_labels_on_a_pin(layout, top):
    shapes(layout, top, "li1.label").insert(db.Text("B", db.Trans(label_at(layout, top, "A"))))


def add_pin(box, port):
    def change(layout, top):
        shapes(layout, top, "li1.pin").insert(box)
        shapes(layout, top, "li1.label").insert(db.Text(port, db.Trans(box.center())))
    return change


def short_a_to_b(layout, top):
    left, right = pin_box(layout, top, "A").center(), pin_box(layout, top, "B").center()
    shapes(layout, top, "li1.drawing").insert(db.Box(left.x, left.y - 85, right.x, left.y + 85))


def drop_contacts(port):
    def change(layout, top):
        box = pin_box(layout, top, port)
        erase(layout, top, "licon1.drawing", lambda shape: not shape.box.inside(box))
    return change


def drop_nwell(layout, top):
    erase(layout, top, "nwell.drawing")


def diagonal_li1(layout, top):
    corners = [db.Point(-600, 1000), db.Point(-400, 1000), db.Point(-400, 1200)]
    shapes(layout, top, "li1.drawing").insert(db.Polygon(corners))


def finer_unit(layout, top):
    layout.dbu = 0.0005


def rename(layout, top):
    top.name = "other"


def set_boundary(grow_x=0, grow_y=0, shift=0, extra=False, drop=False):
    def change(layout, top):
        box = top.bbox_per_layer(layout.layer(*tech.LAYERS["areaid.sc"]))
        erase(layout, top, "prBoundary.boundary")
        if drop:
            return
        boundary = shapes(layout, top, "prBoundary.boundary")
        boundary.insert(db.Box(shift, 0, box.right + grow_x + shift, box.top + grow_y))
        if extra:
            boundary.insert(db.Box(-1000, 0, -540, 2720))
    return change


REFUSED = {
    "label without pin shape": (drop_pin_shape, "label C .* has no 67/16 pin shape under it"),
    "pin shape without label": (drop_label, "pin shape .* on 67/16 has no label"),
    "port without label": (drop_port, "port C has no label on 67/5 or 68/5"),
    "label of no port": (label_of_no_port, "label D .* names no port"),
    "pin shape of two ports": (two_labels_on_a_pin, "also carries label"),
    "body port on li1": (add_pin(db.Box(145, -85, 315, 85), "VNB"), "port VNB is labelled on 67/5"),
    "pin shape off li1": (add_pin(db.Box(-500, 1100, -400, 1200), "C"), "of C lies on no 67/20 shape"),
    "shorted ports": (short_a_to_b, "ports A and B are on one net"),
    "input on no gate": (drop_contacts("A"), "input A reaches no transistor gate"),
    "output on no diffusion": (drop_contacts("Y"), "output Y reaches no diffusion"),
    "no nwell": (drop_nwell, "VPB pin shape lies on no nwell"),
    "diagonal li1": (diagonal_li1, "is not Manhattan"),
    "no boundary": (set_boundary(drop=True), "no prBoundary"),
    "boundary off the origin": (set_boundary(shift=460), "not at the origin"),
    "two boundary boxes": (set_boundary(extra=True), "not a single box"),
    "width just past a site": (set_boundary(grow_x=5), "not a whole number of 0.46 um sites"),
    "height just above the row": (set_boundary(grow_y=5), "not the row height"),
    "height just below the row": (set_boundary(grow_y=-5), "not the row height"),
    "finer database unit": (finer_unit, "database unit is 0.0005 um"),
    "renamed cell": (rename, "there is no cell mi_majb_1"),
}


# The cells' LEF

@pytest.mark.parametrize("cell", CELLS)
def test_size_is_whole_sites_of_the_row(tmp_path, cell):
    text = write_lef(tmp_path, cell).read_text()
    assert text.startswith("# Generated by mirrorcarrysizer.views.lef")
    width, height = map(Decimal, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    assert width > 0 and width % Decimal("0.46") == 0
    assert height == Decimal("2.72")


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_a_pin_with_its_direction(tmp_path, cell):
    spec = pcells.definition(cell)
    wanted = []
    for port in spec.ports:
        direction = "INPUT" if port in spec.inputs() else "OUTPUT" if port in spec.outputs() else "INOUT"
        wanted.append((port, direction))
    text = write_lef(tmp_path, cell).read_text()
    assert re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;", text, re.M) == wanted


@pytest.mark.parametrize("cell", CELLS)
def test_pins_and_obs_cover_the_layout(tmp_path, cell):
    pins, obstructions = read_lef(write_lef(tmp_path, cell))
    layout, top = drawn(cell)
    for name in ("li1", "met1"):
        held = db.Region()
        for layers in pins.values():
            held += layers.get(name, db.Region())
        blocked = obstructions.get(name, db.Region())
        drawing = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[f"{name}.drawing"])))
        assert (held & blocked).is_empty()
        assert ((held + blocked) ^ drawing).is_empty()


def test_majb_b_holds_its_met1_and_internal_met1_is_obs(tmp_path):
    pins, obstructions = read_lef(write_lef(tmp_path, "mi_majb_1"))
    pads = pins["B"]["li1"].merged()
    assert pads.count() == 2
    assert pins["B"]["met1"].merged().count() == 1
    assert pins["B"]["met1"].interacting(pads).count() == 1
    assert pins["A"].keys() == {"li1"}
    internal = obstructions["met1"].merged()
    assert internal.count() == 2
    for port in ("VPWR", "VGND"):
        assert (internal & pins[port]["met1"]).is_empty()


def test_writer_gives_the_same_bytes_twice(tmp_path):
    first = write_lef(tmp_path, "mi_majb_1").read_bytes()
    second = write_lef(tmp_path, "mi_majb_1").read_bytes()
    assert first == second


def test_boundary_of_one_more_site_is_taken(tmp_path):
    text = write_lef(tmp_path, "mi_majb_1", set_boundary(grow_x=460)).read_text()
    assert "SIZE 3.680 BY 2.720 ;" in text


# Refusals

@pytest.mark.parametrize("case", REFUSED)
def test_faulty_cell_is_refused(tmp_path, case):
    change, message = REFUSED[case]
    with pytest.raises(lef.LefError, match=message):
        write_lef(tmp_path, "mi_majb_1", change)
    assert not (tmp_path / "mi_majb_1.lef").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="GDS file is missing"):
        lef.write("mi_majb_1", tmp_path / "mi_majb_1.gds", tmp_path / "mi_majb_1.lef")
    assert lef.main(["mi_majb_1", "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, garble):
    path = tmp_path / "mi_majb_1.gds"
    drawn("mi_majb_1")[0].write(str(path))
    stream = path.read_bytes()
    path.write_bytes(b"garbled\n" * 8 if garble == "text" else stream[:len(stream) // 2])
    with pytest.raises(lef.LefError, match="not readable as GDS"):
        lef.write("mi_majb_1", path, tmp_path / "mi_majb_1.lef")
    assert not (tmp_path / "mi_majb_1.lef").exists()


# A second computation of the pin geometry, on a cell of the kit

def kit_li1_areas(lef_text, cell):
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", lef_text, re.S | re.M).group(1)
    areas = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", macro, re.S | re.M):
        for block in re.findall(r"LAYER li1 ;\n((?:\s+RECT .*\n)+)", body):
            for corners in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block):
                x0, y0, x1, y1 = map(Decimal, corners)
                areas[pin] = areas.get(pin, 0) + (x1 - x0) * (y1 - y0)
    return areas


def test_kit_inverter_pins_match_the_kit_lef():
    library = tech.kit_root() / "libs.ref" / "sky130_fd_sc_hd"
    layout, top = lef.read(library / "gds" / "sky130_fd_sc_hd.gds", KIT_CELL)
    assert lef.outline(layout, top, (236, 0)).width() == 1380
    traced = lef.pins(layout, top, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    kit = kit_li1_areas((library / "lef" / "sky130_fd_sc_hd.lef").read_text(), KIT_CELL)
    for port in ("A", "Y"):
        area = Decimal(traced[port].shapes["li1"].area()).scaleb(-6)
        assert area > 0 and area == kit[port]
    assert traced["A"].gate_area * 1e-6 == pytest.approx(0.2475, rel=0.01)
    assert traced["Y"].diff_area * 1e-6 == pytest.approx(0.429, rel=0.01)
