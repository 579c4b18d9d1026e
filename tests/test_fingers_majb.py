import itertools

import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.pcells import majb
from mirrorcarrysizer.pcells import primitives as p

CELL = "mi_majb_1"
GROUPS = {
    "n_generate": ("MN4", "MN5"), "n_propagate": ("MN1", "MN2"), "n_carry": ("MN3",),
    "p_generate": ("MP4", "MP5"), "p_propagate": ("MP1", "MP2"), "p_carry": ("MP3",),
}

# Totals of one and two fingers at either end of each type's range
ENDS = {
    "widest": {("n", 1): 0.65, ("n", 2): 1.30, ("p", 1): 1.00, ("p", 2): 2.00},
    "narrowest": {("n", 1): 0.42, ("n", 2): 0.84, ("p", 1): 0.42, ("p", 2): 1.01},
}


def _sizing_params():
    for end, totals in ENDS.items():
        for counts in itertools.product((1, 2), repeat=len(GROUPS)):
            widths = {}
            for (group, devices), count in zip(GROUPS.items(), counts):
                for device in devices:
                    widths[device] = totals[group[0], count]
            yield pytest.param(widths, id=end + "-" + "".join(map(str, counts)))
    stacked = dict.fromkeys(("MN1", "MN2", "MN3"), 0.42) | dict.fromkeys(("MP1", "MP2", "MP3"), 1.00)
    yield pytest.param(stacked | {"MN4": 0.84, "MN5": 0.84, "MP4": 1.16, "MP5": 1.16}, id="stacked")


SIZINGS = list(_sizing_params())


def _kind(device):
    return "nfet_01v8" if device.startswith("MN") else "pfet_01v8_hvt"


def _gates(layout):
    """Gate boxes by strip, keyed by centre x, with their widths in nm."""
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    gates = {"n": {}, "p": {}}
    for polygon in (diff & poly).merged().each():
        box = polygon.bbox()
        assert polygon.is_box() and box.width() == p.GATE
        strip = "n" if box.top <= p.NWELL_BOTTOM else "p"
        gates[strip][box.center().x] = box.height()
    return gates


@pytest.mark.parametrize("widths", SIZINGS)
def test_gates_add_up_to_each_total(widths):
    layout = pcells.draw(CELL, widths)
    gates = _gates(layout)
    n_by_column, p_by_column = majb._fingers(pcells.finger_widths(pcells.definition(CELL), widths))
    cols, _ = majb._centres(n_by_column, p_by_column)
    assert len(gates["n"]) + len(gates["p"]) == sum(len(tech.fingers(_kind(d), w)) for d, w in widths.items())
    for name, n_device, p_device, _ in majb.COLUMNS:
        for strip, device in (("n", n_device), ("p", p_device)):
            drawn = gates[strip].get(cols.get(name), 0)
            assert drawn == (n_by_column if strip == "n" else p_by_column)[name], (name, strip)
    for device, total in widths.items():
        strip = "n" if device.startswith("MN") else "p"
        columns = [name for name, n_device, p_device, _ in majb.COLUMNS
                   if device in (n_device, p_device) and name in cols]
        found = [gates[strip][cols[name]] for name in columns if cols[name] in gates[strip]]
        assert len(found) == len(tech.fingers(_kind(device), total)), device
        assert sum(found) == round(total * 1000), device


@pytest.mark.parametrize("widths", SIZINGS)
def test_width_is_whole_sites(widths):
    layout = pcells.draw(CELL, widths)
    sites = pcells.sites(layout)
    if all(len(tech.fingers(_kind(d), w)) == 1 for d, w in widths.items()):
        assert sites == 7
    else:
        assert 7 < sites <= 14


@pytest.mark.parametrize("device, width", [("MN4", 1.31), ("MN3", 1.31), ("MP1", 2.01), ("MP5", 2.01)])
def test_a_third_finger_is_refused_by_name(device, width):
    widths = {name: 0.42 for name, *_ in majb.DEVICES} | {device: width}
    with pytest.raises(tech.IllegalWidth, match=rf"{CELL} {device}: {width} um needs 3 fingers"):
        pcells.draw(CELL, widths)


def _band(track):
    half = p.MCON // 2 + p.M1_SIDE
    return track - half, track + half


# met1 that may lie over each pin: its own strap, and the runs the one-finger
# cell already passes over Y
OVER_PINS = {
    "A": [],
    "B": [_band(majb.B_TRACK)],
    "C": [],
    "Y": [_band(majb.X_TRACK), _band(majb.B_TRACK), _band(majb.Y_TRACK), _band(majb.Z_TRACK)],
}


@pytest.mark.parametrize("widths", SIZINGS)
def test_no_new_met1_over_a_pin(widths):
    layout = pcells.draw(CELL, widths)
    top = layout.top_cell()
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["met1.drawing"])))
    pins = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["li1.pin"])))
    labels = [s.text for s in top.shapes(layout.layer(*tech.LAYERS["li1.label"])).each() if s.is_text()]
    assert sorted({label.string for label in labels}) == sorted(OVER_PINS)
    for pin in pins.each():
        name = next(label.string for label in labels if pin.bbox().contains(label.x, label.y))
        covered = met1 & db.Region(pin)
        for bottom, top_y in OVER_PINS[name]:
            covered -= db.Region(db.Box(pin.bbox().left, bottom, pin.bbox().right, top_y))
        assert covered.is_empty(), name
