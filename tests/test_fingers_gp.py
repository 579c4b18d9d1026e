import itertools

import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.pcells import gp
from mirrorcarrysizer.pcells.primitives import SITE, nm

DIFF = (65, 20)
POLY = (66, 20)
BOUNDARY = (235, 4)

# Width groups of spec/sizing.toml
GROUPS = {
    "n_nand": ["MN1", "MN2"],
    "p_nand": ["MP1", "MP2"],
    "n_oai": ["MN3", "MN4", "MN5"],
    "p_oai": ["MP3", "MP4", "MP5"],
    "n_g": ["MN6"],
    "p_g": ["MP6"],
    "n_p": ["MN7"],
    "p_p": ["MP7"],
}

# One and two fingers of each type, at the widest and narrowest totals
WIDEST = {"n": (0.65, 1.30), "p": (1.00, 2.00)}
NARROWEST = {"n": (0.42, 0.84), "p": (0.42, 1.01)}

TUNED = {"MN1": 0.49, "MN2": 0.49, "MN3": 0.65, "MN4": 0.65, "MN5": 0.65, "MN6": 0.45, "MN7": 0.63,
         "MP1": 1.00, "MP2": 1.00, "MP3": 1.00, "MP4": 1.00, "MP5": 1.00, "MP6": 0.96, "MP7": 0.81}


def _combinations(totals):
    for counts in itertools.product((1, 2), repeat=len(GROUPS)):
        widths = {}
        for group, count in zip(GROUPS, counts):
            for device in GROUPS[group]:
                widths[device] = totals[group[0]][count - 1]
        yield "".join(map(str, counts)), widths


def _stacks_fingered():
    widths = dict(TUNED)
    widths.update({device: 0.84 for device in GROUPS["n_nand"] + GROUPS["n_oai"]})
    widths.update({device: 1.16 for device in GROUPS["p_oai"]})
    return widths


CASES = ([(f"widest-{tag}", widths) for tag, widths in _combinations(WIDEST)]
         + [(f"narrowest-{tag}", widths) for tag, widths in _combinations(NARROWEST)]
         + [("stacks-fingered", _stacks_fingered())])


def _region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def _drawn_fingers(layout, widths):
    """Gate heights in nm by device, found by the column each gate stands in."""
    columns, _, _ = gp.arrange(pcells.finger_widths(pcells.definition(gp.NAME), widths))
    by_x = {column.x: column for group in columns for column in group}
    fingers = {name: [] for name in widths}
    for polygon in (_region(layout, DIFF) & _region(layout, POLY)).merged().each():
        box = polygon.bbox()
        column = by_x[box.center().x]
        finger = column.n if box.bottom < 1000 else column.p
        assert finger is not None, f"a gate at x={box.center().x} on a strip its column does not cross"
        fingers[finger[0]].append(box.height())
    return fingers


@pytest.mark.parametrize("widths", [widths for _, widths in CASES], ids=[name for name, _ in CASES])
def test_fingers_add_up_to_the_total(widths):
    layout = pcells.draw(gp.NAME, widths)
    drawn = _drawn_fingers(layout, widths)
    for device, total in widths.items():
        kind = pcells.definition(gp.NAME).device_types()[device]
        expected = [nm(finger) for finger in tech.fingers(kind, total)]
        assert sorted(drawn[device], reverse=True) == expected, device
        assert sum(drawn[device]) == nm(total), device
    outline = _region(layout, BOUNDARY).bbox()
    assert outline.width() % SITE == 0


def test_one_finger_keeps_ten_sites():
    layout = pcells.draw(gp.NAME, TUNED)
    assert _region(layout, BOUNDARY).bbox().width() == 10 * SITE


@pytest.mark.parametrize("device, width", [("MN1", 1.31), ("MN6", 1.31), ("MP4", 2.01), ("MP7", 2.01)])
def test_third_finger_is_refused(device, width):
    widths = dict(TUNED, **{device: width})
    with pytest.raises(tech.IllegalWidth, match=f"{gp.NAME} {device}: {width} um needs 3 fingers"):
        pcells.draw(gp.NAME, widths)


def test_stack_halves_must_agree():
    widths = dict(TUNED, MN1=0.84)
    with pytest.raises(tech.IllegalWidth, match="MN1 and MN2"):
        pcells.draw(gp.NAME, widths)
