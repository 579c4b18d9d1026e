import itertools

import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.pcells import incb
from mirrorcarrysizer.pcells import primitives as p

CELL = "mi_incb_1"
DIFF = (65, 20)
POLY = (66, 20)
BOUNDARY = (235, 4)
TYPES = {name: kind for name, kind, _, _ in incb.DEVICES}

GROUPS = {
    "n_a_inverter": ["MN1"],
    "p_a_inverter": ["MP1"],
    "n_ci_inverter": ["MN2"],
    "p_ci_inverter": ["MP2"],
    "n_an_inverter": ["MN3"],
    "p_an_inverter": ["MP3"],
    "n_sum": ["MN4", "MN5"],
    "p_sum": ["MP4", "MP5"],
    "n_carry": ["MN6", "MN7"],
    "p_carry": ["MP6", "MP7"],
}
WIDEST = {("n", 1): 0.65, ("n", 2): 1.30, ("p", 1): 1.00, ("p", 2): 2.00}
NARROWEST = {("n", 1): 0.42, ("n", 2): 0.84, ("p", 1): 0.42, ("p", 2): 1.01}


def _widths(counts, table):
    widths = {}
    for group, devices in GROUPS.items():
        for name in devices:
            widths[name] = table[(name[1].lower(), counts[group])]
    return widths


COMBINATIONS = [dict(zip(GROUPS, bits)) for bits in itertools.product((1, 2), repeat=len(GROUPS))]
CASES = [(_widths(counts, table), label)
         for counts in COMBINATIONS
         for table, label in ((WIDEST, "widest"), (NARROWEST, "narrowest"))]
ONE_FINGER = dict.fromkeys(GROUPS, 1)


def _layer(layout, pair):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair)))


def _gates(layout):
    """Gates as (x centre, strip, width in nm)."""
    gates = (_layer(layout, DIFF) & _layer(layout, POLY)).merged()
    boxes = (gate.bbox() for gate in gates.each())
    return sorted((box.center().x, "n" if box.center().y < p.ROW // 2 else "p", box.height()) for box in boxes)


def _expected_gates(widths):
    """Gates the plan puts down, with the device each belongs to."""
    plan = incb.Plan(pcells.finger_widths(pcells.definition(CELL), widths))
    expected = []
    for key, _, n, pw in plan.columns:
        for finger, strip in ((n, "n"), (pw, "p")):
            if finger:
                expected.append((plan[key], strip, finger))
    return expected


@pytest.mark.parametrize("widths,label", CASES, ids=lambda value: value if isinstance(value, str) else "")
def test_fingers_add_up_per_device(widths, label):
    layout = pcells.draw(CELL, widths)
    drawn = {(x, strip): width for x, strip, width in _gates(layout)}
    expected = _expected_gates(widths)
    assert len(drawn) == len(_gates(layout)) == len(expected)

    per_device = {}
    for x, strip, (device, width) in expected:
        assert drawn.get((x, strip)) == width, f"{device}: no gate of {width} nm at x={x}"
        per_device.setdefault(device, []).append(width)
    for device, total in widths.items():
        split = tech.fingers(TYPES[device], total)
        assert sorted(per_device[device]) == sorted(p.nm(finger) for finger in split)
        assert sum(per_device[device]) == p.nm(total)


@pytest.mark.parametrize("widths,label", CASES[::33], ids=lambda value: value if isinstance(value, str) else "")
def test_width_is_whole_sites(widths, label):
    layout = pcells.draw(CELL, widths)
    box = _layer(layout, BOUNDARY).bbox()
    assert box.width() % p.SITE == 0
    assert box.width() == incb.Plan(pcells.finger_widths(pcells.definition(CELL), widths)).width


def test_one_finger_keeps_eleven_sites_and_every_second_finger_takes_twenty_three():
    ones = _widths(ONE_FINGER, WIDEST)
    all_twos = _widths(dict.fromkeys(GROUPS, 2), WIDEST)
    assert _layer(pcells.draw(CELL, ones), BOUNDARY).bbox().width() == 11 * p.SITE
    assert _layer(pcells.draw(CELL, all_twos), BOUNDARY).bbox().width() == 23 * p.SITE


def test_stacks_at_two_fingers_beside_tuned_widths():
    widths = {"MN1": 0.65, "MN2": 0.65, "MN3": 0.50, "MP1": 0.95, "MP2": 0.98, "MP3": 0.70}
    widths.update(dict.fromkeys(GROUPS["n_sum"], 0.84))
    widths.update(dict.fromkeys(GROUPS["p_sum"], 1.16))
    widths.update(dict.fromkeys(GROUPS["n_carry"], 0.42))
    widths.update(dict.fromkeys(GROUPS["p_carry"], 1.16))
    layout = pcells.draw(CELL, widths)
    assert len(_gates(layout)) == 14 + 6
    assert sorted(w for _, _, w in _gates(layout)).count(580) == 8


@pytest.mark.parametrize("device,width", [("MN4", 1.31), ("MP7", 2.01)])
def test_third_finger_is_refused(device, width):
    widths = _widths(dict.fromkeys(GROUPS, 2), WIDEST)
    widths[device] = width
    with pytest.raises(tech.IllegalWidth, match=f"{CELL} {device}: {width} um needs 3 fingers"):
        pcells.draw(CELL, widths)


@pytest.mark.parametrize("group", ["n_sum", "p_sum"])
def test_sum_at_two_fingers_is_drawn_in_whole_sites(group):
    widths = _widths(ONE_FINGER, WIDEST)
    total = 1.30 if group.startswith("n") else 2.00
    widths.update(dict.fromkeys(GROUPS[group], total))
    layout = pcells.draw(CELL, widths)
    gates = _gates(layout)
    strip = group[0]
    assert len(gates) == 14 + 2
    assert sum(w for _, side, w in gates if side == strip) == p.nm(sum(widths[name] for name in widths
                                                                      if name[1].lower() == strip))
    box = _layer(layout, BOUNDARY).bbox()
    assert box.width() % p.SITE == 0
    assert box.width() == incb.Plan(pcells.finger_widths(pcells.definition(CELL), widths)).width


@pytest.mark.parametrize("device,width", [("MN4", 0.84), ("MP5", 1.01)])
def test_stack_with_mixed_finger_counts_is_refused(device, width):
    widths = _widths(ONE_FINGER, WIDEST)
    widths[device] = width
    with pytest.raises(tech.IllegalWidth, match=f"{device} {width:g} um.*same number of fingers"):
        pcells.draw(CELL, widths)
