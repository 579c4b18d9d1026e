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
    "n_sum": ["MN3", "MN4", "MN5", "MN6"],
    "p_sum": ["MP3", "MP4", "MP5", "MP6"],
    "n_carry": ["MN7", "MN8"],
    "p_carry": ["MP7", "MP8"],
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


def test_one_finger_keeps_eleven_sites_and_second_fingers_take_twenty_or_twenty_seven():
    ones = _widths(ONE_FINGER, WIDEST)
    twos = _widths(dict(dict.fromkeys(GROUPS, 2), p_sum=1), WIDEST)
    all_twos = _widths(dict.fromkeys(GROUPS, 2), WIDEST)
    assert _layer(pcells.draw(CELL, ones), BOUNDARY).bbox().width() == 11 * p.SITE
    assert _layer(pcells.draw(CELL, twos), BOUNDARY).bbox().width() == 20 * p.SITE
    assert _layer(pcells.draw(CELL, all_twos), BOUNDARY).bbox().width() == 27 * p.SITE


def test_stacks_at_two_fingers_beside_tuned_widths():
    widths = {"MN1": 0.65, "MN2": 0.65, "MP1": 0.95, "MP2": 0.98, "MP3": 1.00, "MP4": 1.00,
              "MP5": 1.00, "MP6": 1.00}
    widths.update(dict.fromkeys(incb.N_SUM, 0.84))
    widths.update(dict.fromkeys(incb.N_CARRY, 0.42))
    widths.update(dict.fromkeys(incb.P_CARRY, 1.16))
    layout = pcells.draw(CELL, widths)
    assert len(_gates(layout)) == 16 + 4 + 2
    assert sorted(w for _, _, w in _gates(layout)).count(580) == 4


@pytest.mark.parametrize("device,width", [("MN3", 1.31), ("MP7", 2.01)])
def test_third_finger_is_refused(device, width):
    widths = _widths(dict.fromkeys(GROUPS, 2), WIDEST)
    widths[device] = width
    with pytest.raises(tech.IllegalWidth, match=f"{CELL} {device}: {width} um needs 3 fingers"):
        pcells.draw(CELL, widths)


def test_p_sum_at_two_fingers_is_drawn_in_whole_sites():
    widths = _widths(ONE_FINGER, WIDEST)
    widths.update(dict.fromkeys(incb.P_SUM, 1.16))
    layout = pcells.draw(CELL, widths)
    gates = _gates(layout)
    assert len(gates) == 16 + 4
    assert [w for _, strip, w in gates if strip == "p"].count(580) == 8
    assert sum(w for _, strip, w in gates if strip == "p") == p.nm(4 * 1.16 + 4 * 1.00)
    box = _layer(layout, BOUNDARY).bbox()
    assert box.width() % p.SITE == 0
    assert box.width() == incb.Plan(pcells.finger_widths(pcells.definition(CELL), widths)).width


@pytest.mark.parametrize("device,width", [("MN4", 0.84), ("MP5", 1.01)])
def test_stack_with_mixed_finger_counts_is_refused(device, width):
    widths = _widths(ONE_FINGER, WIDEST)
    widths[device] = width
    with pytest.raises(tech.IllegalWidth, match=f"{device} {width:g} um.*same number of fingers"):
        pcells.draw(CELL, widths)
