import dataclasses
import klayout.db as db
import pytest

from mirrorcarrysizer import pcells, tech

DIFF = (65, 20)
POLY = (66, 20)


def _region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def _gates(layout):
    gates = (_region(layout, DIFF) & _region(layout, POLY)).merged()
    return sorted((box.width(), box.height()) for box in (p.bbox() for p in gates.each()))


def test_device_at_065_is_one_finger():
    assert _gates(pcells.draw_device("nfet_01v8", 0.65)) == [(150, 650)]


def test_device_at_084_is_two_fingers_of_042():
    assert _gates(pcells.draw_device("nfet_01v8", 0.84)) == [(150, 420), (150, 420)]


@pytest.mark.parametrize("width", [0.66, 0.83])
def test_device_in_the_gap_is_refused(width):
    with pytest.raises(tech.IllegalWidth, match=f"nfet_01v8.*{width}"):
        pcells.draw_device("nfet_01v8", width)


def _widths(cell, **changes):
    widths = {name: 0.65 if kind.startswith("nfet") else 1.0
              for name, kind, _, _ in pcells.definition(cell).devices}
    widths.update(changes)
    return widths


CELLS = sorted(pcells.CELLS)


def _first_nfet(cell):
    return next(name for name, kind, _, _ in pcells.definition(cell).devices if kind.startswith("nfet"))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_draws_every_device(cell):
    layout = pcells.draw(cell, _widths(cell))
    assert [c.name for c in layout.each_cell()] == [cell]
    assert len(_gates(layout)) == len(pcells.definition(cell).devices)


@pytest.mark.parametrize("width", [0.66, 0.83])
@pytest.mark.parametrize("cell", CELLS)
def test_cell_refuses_an_illegal_width(cell, width):
    device = _first_nfet(cell)
    with pytest.raises(tech.IllegalWidth, match=f"{cell} {device}.*{width}"):
        pcells.draw(cell, _widths(cell, **{device: width}))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_refuses_a_finger_more_than_it_draws(cell):
    device = _first_nfet(cell)
    most = pcells.definition(cell).fingers
    width = {1: 0.84, 2: 1.31}[most]
    with pytest.raises(tech.IllegalWidth, match=f"{device}.*{most + 1} fingers.*at most {most}"):
        pcells.draw(cell, _widths(cell, **{device: width}))


def test_cell_draws_narrow_devices():
    layout = pcells.draw("mi_prio_1", _widths("mi_prio_1", MN1=0.42, MP2=0.42))
    assert sorted(_gates(layout))[:2] == [(150, 420), (150, 420)]


def test_cell_refuses_missing_widths():
    widths = _widths("mi_prio_1")
    del widths["MP5"]
    with pytest.raises(tech.IllegalWidth, match="MP5"):
        pcells.draw("mi_prio_1", widths)


def test_unknown_cell():
    with pytest.raises(pcells.UnknownCell):
        pcells.draw("mi_nope_1", {})


def _gate_columns(layout, polarity):
    """Gate heights of one strip, left to right."""
    gates = (_region(layout, DIFF) & _region(layout, POLY)).merged()
    boxes = [polygon.bbox() for polygon in gates.each()]
    strip = [box for box in boxes if (box.bottom < 1000) == (polarity == "n")]
    return [box.height() for box in sorted(strip, key=lambda box: box.left)]


@pytest.mark.parametrize("cell", CELLS)
def test_each_width_reaches_its_own_device(cell):
    for name, kind, _, column in pcells.definition(cell).devices:
        layout = pcells.draw(cell, _widths(cell, **{name: 0.42}))
        heights = _gate_columns(layout, kind[0])
        assert heights[column] == 420, f"{cell} {name}: narrowed, but column {column} is {heights}"
        assert heights.count(420) == 1, f"{cell} {name}: {heights}"


def test_an_error_inside_the_pcell_is_raised(monkeypatch):
    # KLayout itself only prints an exception raised in produce_impl and returns an empty cell
    definition = pcells.definition("mi_prio_1")

    def broken(drawing, widths):
        raise ValueError("gates at 100 and 200 nm differ in width")

    declaration = pcells.library().layout().pcell_declaration("mi_prio_1")
    monkeypatch.setattr(declaration, "definition", dataclasses.replace(definition, draw=broken))
    with pytest.raises(ValueError, match="gates at 100 and 200 nm"):
        pcells.draw("mi_prio_1", _widths("mi_prio_1"))


def test_cells_drawn_from_several_threads_at_once():
    # without the drawing lock, two threads in create_cell crashed the interpreter
    from concurrent.futures import ThreadPoolExecutor
    expected = _gates(pcells.draw("mi_gp_1", _widths("mi_gp_1")))
    with ThreadPoolExecutor(max_workers=4) as pool:
        found = list(pool.map(lambda _: _gates(pcells.draw("mi_gp_1", _widths("mi_gp_1"))), range(16)))
    assert found == [expected] * 16
