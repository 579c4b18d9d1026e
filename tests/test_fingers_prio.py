import itertools

import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.pcells import primitives as p

CELL = "mi_prio_1"
DIFF = (65, 20)
POLY = (66, 20)
GROUPS = {
    "n_nor": ["MN1", "MN2"],
    "p_nor": ["MP1", "MP2"],
    "n_hi_out": ["MN5"],
    "p_hi_out": ["MP5"],
    "n_grant": ["MN3", "MN4"],
    "p_grant": ["MP3", "MP4"],
}
TODAY = {"MN1": 0.49, "MN2": 0.49, "MN3": 0.42, "MN4": 0.42, "MN5": 0.48,
         "MP1": 1.00, "MP2": 1.00, "MP3": 1.00, "MP4": 1.00, "MP5": 1.00}
# One finger and two, for nfets and pfets
WIDEST = ((0.65, 1.30), (1.00, 2.00))
NARROWEST = ((0.42, 0.84), (0.42, 1.01))


def _combinations(totals):
    (n_one, n_two), (p_one, p_two) = totals
    for counts in itertools.product((1, 2), repeat=len(GROUPS)):
        widths = {}
        for (group, devices), count in zip(GROUPS.items(), counts):
            one, two = (n_one, n_two) if group.startswith("n") else (p_one, p_two)
            widths.update({device: one if count == 1 else two for device in devices})
        yield widths


CASES = [*_combinations(WIDEST), *_combinations(NARROWEST),
         dict(TODAY, MP1=1.16, MP2=1.16, MP3=1.16, MP4=1.16)]


def _region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def _gate_nets(layout):
    """Poly of each gate net, told apart by the HI and REQ pins; n1 has none."""
    poly = _region(layout, POLY).merged()
    texts = layout.top_cell().shapes(layout.layer(*tech.LAYERS["li1.label"]))
    nets = {}
    for shape in texts.each():
        if shape.is_text() and shape.text.string in ("HI", "REQ"):
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            nets[shape.text.string] = poly.interacting(db.Region(point))
    nets["n1"] = poly - nets["HI"] - nets["REQ"]
    return nets


def _fingers(layout, widths):
    """Finger widths in nm of every device, read off the drawn gates.

    Gates of one net on one strip belong to its devices in column order,
    left to right.
    """
    diff = _region(layout, DIFF)
    gates = {}
    for net, poly in _gate_nets(layout).items():
        boxes = sorted((g.bbox() for g in (diff & poly).merged().each()), key=lambda box: box.left)
        for box in boxes:
            assert box.width() == p.GATE
            polarity = "n" if box.bottom < p.PAD[0] else "p"
            gates.setdefault((polarity, net), []).append(box.height())

    result = {}
    devices = sorted(pcells.definition(CELL).devices, key=lambda row: row[3])
    for (polarity, net), heights in gates.items():
        for name, kind, gate, _ in devices:
            if gate == net and kind.startswith(f"{polarity}fet"):
                count = len(tech.fingers(kind, widths[name]))
                result[name], heights = heights[:count], heights[count:]
        assert not heights, f"{polarity} {net}: gates left over"
    return result


@pytest.mark.parametrize("widths", CASES)
def test_gates_add_up_to_each_device(widths):
    drawn = _fingers(pcells.draw(CELL, widths), widths)
    for name, kind, _, _ in pcells.definition(CELL).devices:
        split = [p.nm(finger) for finger in tech.fingers(kind, widths[name])]
        assert drawn[name] == split, f"{name} at {widths[name]} um"
        assert sum(drawn[name]) == p.nm(widths[name])


@pytest.mark.parametrize("widths", CASES)
def test_width_is_whole_sites(widths):
    layout = pcells.draw(CELL, widths)
    box = _region(layout, tech.LAYERS["prBoundary.boundary"]).bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, p.ROW)
    assert box.width() % p.SITE == 0
    assert box.width() // p.SITE in range(7, 14)


@pytest.mark.parametrize("widths", CASES)
def test_pins_stay_open_to_met1(widths):
    """Every signal pin keeps a place for a via that met1 of the cell does not crowd."""
    layout = pcells.draw(CELL, widths)
    pins = _region(layout, tech.LAYERS["li1.pin"])
    met1 = _region(layout, tech.LAYERS["met1.drawing"]).sized(p.nm(p.R.met1_space))
    for pin in pins.each():
        room = (db.Region(pin) - met1).sized(-p.MCON // 2 + 1)
        assert not room.is_empty(), f"pin at {pin.bbox()} is buried under met1"


def test_one_finger_is_unchanged():
    layout = pcells.draw(CELL, TODAY)
    assert _region(layout, tech.LAYERS["prBoundary.boundary"]).bbox().width() == 7 * p.SITE
    assert (_region(layout, DIFF) & _region(layout, POLY)).merged().count() == 10


@pytest.mark.parametrize("device, width", [("MN1", 1.31), ("MN4", 1.31), ("MP2", 2.01), ("MP5", 2.01)])
def test_a_third_finger_is_refused(device, width):
    with pytest.raises(tech.IllegalWidth, match=f"{CELL} {device}: {width} um needs 3 fingers"):
        pcells.draw(CELL, dict(TODAY, **{device: width}))
