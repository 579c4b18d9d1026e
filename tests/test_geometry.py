from pathlib import Path

import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.pcells import primitives as p

CELLS = sorted(pcells.CELLS)
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", params=CELLS)
def drawn(request):
    cell = request.param
    return cell, pcells.draw(cell, sizing_file.current(cell, root=ROOT))


def _shapes(layout, name):
    return db.Region(layout.top_cell().shapes(layout.layer(*tech.LAYERS[name])))


def _texts(layout, name):
    cell = layout.top_cell()
    return [(s.text.string, s.text.x, s.text.y)
            for s in cell.shapes(layout.layer(*tech.LAYERS[name])).each() if s.is_text()]


def _boundary(layout):
    return _shapes(layout, "prBoundary.boundary").bbox()


def test_width_is_whole_sites(drawn):
    _, layout = drawn
    box = _boundary(layout)
    assert (box.left, box.bottom, box.height()) == (0, 0, p.ROW)
    assert box.width() % p.SITE == 0


def test_rails(drawn):
    _, layout = drawn
    width = _boundary(layout).width()
    met1 = _shapes(layout, "met1.drawing")
    li1 = _shapes(layout, "li1.drawing")
    for y in (0, p.ROW):
        assert (db.Region(db.Box(0, y - 240, width, y + 240)) - met1).is_empty()
        assert (db.Region(db.Box(0, y - 85, width, y + 85)) - li1).is_empty()


def test_boundary_layers_cover_the_cell(drawn):
    _, layout = drawn
    box = _boundary(layout)
    assert _shapes(layout, "areaid.sc").bbox() == box
    nwell = _shapes(layout, "nwell.drawing").bbox()
    assert nwell.left < 0 and nwell.right > box.right and nwell.top > box.top


SUPPLY = {
    "VPWR": ("met1.pin", "met1.label"),
    "VGND": ("met1.pin", "met1.label"),
    "VPB": ("nwell.pin", "nwell.label"),
    "VNB": ("pwell.pin", "pwell.label"),
}


def test_every_port_is_a_pin_shape_with_its_label(drawn):
    cell, layout = drawn
    for port in pcells.definition(cell).ports:
        pin, label = SUPPLY.get(port, ("li1.pin", "li1.label"))
        shapes = _shapes(layout, pin)
        texts = [(x, y) for name, x, y in _texts(layout, label) if name == port]
        assert texts, f"{port} has no label on {label}"
        assert any(shapes.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()
                   for x, y in texts), f"{port} label has no {pin} shape under it"


def test_signal_pins_sit_on_li1(drawn):
    _, layout = drawn
    pins = _shapes(layout, "li1.pin")
    assert not pins.is_empty()
    assert (pins - _shapes(layout, "li1.drawing")).is_empty()
