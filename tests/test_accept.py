import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from mirrorcarrysizer import accept, cli, extract, liberty
from mirrorcarrysizer.cell import kit, record
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.sizing import bench
from mirrorcarrysizer.characterise import session, settings
from mirrorcarrysizer.characterise.settings import CharacteriseError
from mirrorcarrysizer.characterise.tables import lookup

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
REBUILT_TT = ROOT / "build" / "lib" / "mirrorcarry__tt_025C_1v80.lib"
CELLS = ("mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1")
LOAD = 0.00887357


def _balance(cell, B, worst=("A", "Y", (("B", 1),)), corner="tt"):
    """A made-up balance whose worst arc gives B (ns)."""
    return accept.Balance(cell, corner, B, worst, {(*worst, LOAD): {"rise": 0.1 + B, "fall": 0.1}}, LOAD)


def _row(cell, tuned, start, kit_B, corner="tt"):
    nearest = kit.table(ROOT)[cell]
    return accept.Row(nearest, corner, _balance(cell, tuned, corner=corner), _balance(cell, start, corner=corner),
                      _balance(nearest.kit, kit_B, corner=corner))


# B and the misses

def test_balance_takes_the_largest_difference_in_either_order():
    small = {"rise": 0.120, "fall": 0.100}
    large = {"rise": 0.090, "fall": 0.150}
    for first, second in ((small, large), (large, small)):
        edges = {("A", "Y", (("B", 0),), 0.00887357): first, ("B", "Y", (("A", 1),), 0.00887357): second}
        largest, worst = bench.largest_difference(edges, 0.00887357, pytest.fail)
        assert largest == pytest.approx(0.060)
        assert worst[0] == ("B" if second is large else "A")


def test_slowest_edges_of_an_arc_in_either_order():
    fast_rise = {"rise": 0.100, "fall": 0.200}
    slow_rise = {"rise": 0.300, "fall": 0.150}
    for first, second in ((fast_rise, slow_rise), (slow_rise, fast_rise)):
        edges = {("A", "Y", (("B", 0),), LOAD): first, ("A", "Y", (("B", 1),), LOAD): second}
        found = accept.Balance("mi_majb_1", "tt", 0.15, ("A", "Y", (("B", 1),)), edges, LOAD)
        assert found.slowest("A", "Y") == (0.300, 0.200)

    edges = {("A", "Y", (("B", 0),), LOAD): {"rise": 0.1}}
    with pytest.raises(accept.AcceptError, match="^mi_majb_1 at tt: A to Y at .* both output edges"):
        accept.Balance("mi_majb_1", "tt", 0.0, ("A", "Y", (("B", 0),)), edges, LOAD).slowest("A", "Y")


def test_a_start_or_kit_better_than_the_tuned_cell_is_a_miss_in_both_orders():
    better_tuned = _row("mi_majb_1", tuned=0.100, start=0.160, kit_B=0.200)
    assert better_tuned.vs_start_ps == 60.0 and better_tuned.vs_kit_ps == 100.0
    assert better_tuned.misses() == []

    worse_tuned = _row("mi_majb_1", tuned=0.160, start=0.100, kit_B=0.120)
    assert worse_tuned.vs_start_ps == -60.0 and worse_tuned.vs_kit_ps == -40.0
    assert worse_tuned.misses() == [
        "mi_majb_1 at tt: tuned B of 160.000 ps is 60.000 ps worse than the 100.000 ps of its starting sizing",
        "mi_majb_1 at tt: tuned B of 160.000 ps is 40.000 ps worse than the 120.000 ps of sky130_fd_sc_hd__maj3_1",
    ]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("row", ["vs_kit", "vs_start"])
def test_each_figure_just_past_zero_on_each_side(cell, row):
    def made(difference):
        others = dict(start=0.200, kit_B=0.200)
        others["start" if row == "vs_start" else "kit_B"] = 0.100 + difference
        return _row(cell, 0.100, **others)

    figure = f"{cell}_{row}_ps"
    above, at, below = made(1e-6), made(0.0), made(-1e-6)
    assert accept.figures([above])[figure] == 0.001 and above.misses() == []
    assert accept.figures([at])[figure] == 0.0 and at.misses() == []
    assert accept.figures([below])[figure] == -0.001
    assert len(below.misses()) == 1 and below.misses()[0].startswith(f"{cell} at tt: tuned B of 100.000 ps")


def test_figures_name_every_row_of_the_limits():
    rows = [_row(cell, 0.1, 0.2, 0.3) for cell in CELLS]
    names = {f"balance.{name}" for name in accept.figures(rows)}
    limits = (ROOT / "signoff" / "mirrorcarry.limits.toml").read_text()
    assert names == set(re.findall(r'figure = "(balance\.\w+)"', limits))


def test_report_lists_each_miss(tmp_path):
    rows = [_row("mi_majb_1", 0.1, 0.2, 0.3), _row("mi_prio_1", 0.15, 0.2, 0.125, "ss")]
    text = accept.text(rows, settings.load(ROOT))
    assert "misses:\n  mi_prio_1 at ss: tuned B of 150.000 ps is 25.000 ps worse than the 125.000 ps of " \
           "sky130_fd_sc_hd__a21oi_1\n" in text
    assert "misses: none" in accept.text(rows[:1], settings.load(ROOT))


@pytest.mark.parametrize("missed", [False, True])
def test_command_exits_non_zero_on_a_miss_and_figures_alone_do_not(monkeypatch, tmp_path, capsys, missed):
    rows = [_row(cell, 0.1, 0.2, 0.09 if missed and cell == "mi_gp_1" else 0.3, corner)
            for cell in CELLS for corner in ("tt", "ss")]
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(accept, "accept", lambda *args, **kwargs: rows)
    assert cli.main(["accept", "--out", str(tmp_path)]) == (1 if missed else 0)
    printed = capsys.readouterr().out
    assert ("mi_gp_1 at tt: tuned B of 100.000 ps is 10.000 ps worse" in printed) == missed
    assert (tmp_path / "acceptance.txt").read_text() == printed

    monkeypatch.setattr(accept, "accept", lambda *args, **kwargs: [row for row in rows if row.corner == "tt"])
    assert cli.main(["accept", "--figures", "--corner", "tt", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8 and all(re.fullmatch(r"mi_\w+_vs_(kit|start)_ps = -?\d+\.\d{3}", line) for line in lines)


# The spec of the kit cells

def test_kit_functions_are_those_of_the_kit_liberty():
    path = liberty.read(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
                        / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    for nearest in kit.table(ROOT).values():
        cell = path.find("cell", nearest.kit)
        written = {pin.name: pin.attributes.get("function") for pin in cell.find_all("pin")
                   if pin.attributes.get("direction") == "output"}
        assert {output: function.text for output, function in nearest.functions.items()} == written


@pytest.mark.parametrize("edit, message", [
    (('pins = { A = "A", B = "B", C = "C", Y = "X" }', 'pins = { A = "A", B = "B", C = "C", Y = "Z" }'),
     r"mi_majb_1 pins map Y to 'Z', which is not a pin of sky130_fd_sc_hd__maj3_1"),
    (('pins = { REQ = "A1", HI = "B1", GRANT = "Y" }', 'pins = { REQ = "A1", LO = "B1", GRANT = "Y" }'),
     r"mi_prio_1 pins name LO, which is not a signal port of mi_prio_1"),
    (('kit = "sky130_fd_sc_hd__a21oi_1"', 'kit = "nokit__a21oi_1"'),
     r"mi_prio_1 kit 'nokit__a21oi_1' is not a cell of sky130_fd_sc_hd"),
    (('COUT = "(A&B)"', 'COUT = "(A&&B)"'), r"sky130_fd_sc_hd__ha_1 COUT = '\(A&&B\)'"),
    (("[cell.mi_gp_1]", "[cell.mi_gp_1\n"), r"spec/kit.toml is not readable as TOML"),
], ids=["kit pin", "our pin", "kit name", "function", "garbled"])
def test_a_damaged_kit_spec_names_the_cell(tmp_path, edit, message):
    shutil.copytree(ROOT / "spec", tmp_path / "spec")
    path = tmp_path / "spec" / "kit.toml"
    old, new = edit
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(kit.KitError, match=message):
        kit.table(tmp_path)


# Runs on the extracted cells

def _extracted(*cells):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    if not all(path.is_file() for path in paths):
        pytest.fail("run make extract first")
    return paths


def _tt(folder):
    limits = settings.load(ROOT)
    corner = limits.corners["tt"]
    return limits, corner, session.corner_header(corner, limits.models, Path(folder) / "header.spice")


def test_start_is_drawn_and_extracted_at_its_starting_widths(tmp_path):
    paths = accept.build_start(["mi_majb_1"], tmp_path / "start", ROOT)
    widths, _ = sizing_file.starting("mi_majb_1", ROOT)
    found = {}
    for line in extract.statements(paths["mi_majb_1"].read_text()):
        if line.startswith("X") and "sky130_fd_pr__" in line:
            found.setdefault(line.split()[5], []).append(float(re.search(r"\bw=(\S+)", line).group(1)))
    assert sorted(width for values in found.values() for width in values) == sorted(widths.values())
    assert (tmp_path / "start" / "cells" / "mi_majb_1" / "sizing.toml").read_text().count(accept.START_SOURCE) == 1
    assert sizing_file.current("mi_majb_1", ROOT) != widths, "the tuned cell should differ from its start"


def test_a_missing_start_names_the_cell(project, tmp_path):
    path = project / "spec" / "sizing.toml"
    text = path.read_text()
    head, tail = text.split("[mi_incb_1.width]", 1)
    path.write_text(head + "[mi_incb_1.sideways]" + tail)
    with pytest.raises(sizing_file.SizingError, match="mi_incb_1"):
        accept.build_start(["mi_incb_1"], tmp_path / "start", project)


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """maj3_1 and a21oi_1 as signoff extracts them, ha_1 left out."""
    folder = tmp_path_factory.mktemp("kit")
    kits = ["sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__a21oi_1"]
    return list(accept.signoff_extract(kits, folder / "extract", folder / "extracted", ROOT, what="kit").values())


def test_a_netlist_without_a_kit_cell_names_the_cells_that_need_it(tmp_path, kit_netlists):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in _extracted(*CELLS) + kit_netlists))
    with pytest.raises(accept.AcceptError, match=r"^mi_incb_1, mi_gp_1: .* holds no netlist of the kit cell "
                                                 r"sky130_fd_sc_hd__ha_1$"):
        accept.accept(["tt"], ROOT, tmp_path / "runs", 1, header=_tt(tmp_path)[2], netlist=netlist)


def test_a_failed_ngspice_names_the_cell_and_version(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'fatal: no models' >&2\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    limits, corner, header = _tt(tmp_path)
    netlist, = _extracted("mi_majb_1")
    with pytest.raises(CharacteriseError, match=r"^mi_majb_1 at tt, start run: ngspice failed"):
        accept.measure(record.resolve("mi_majb_1", ROOT), netlist, corner, limits, header, tmp_path / "run", "start")


def test_a_netlist_without_the_cell_names_it(tmp_path):
    limits, corner, header = _tt(tmp_path)
    netlist, = _extracted("mi_gp_1")
    with pytest.raises(accept.AcceptError, match=r"^mi_majb_1 \(tuned\): .* holds no subcircuit mi_majb_1"):
        accept.measure(record.resolve("mi_majb_1", ROOT), netlist, corner, limits, header, tmp_path / "run", "tuned")
    with pytest.raises(accept.AcceptError, match=r"^mi_majb_1 \(kit\): no extracted netlist"):
        accept.measure(record.resolve("mi_majb_1", ROOT), tmp_path / "none.spice", corner, limits, header,
                       tmp_path / "run", "kit")


def test_tuned_arc_agrees_with_the_rebuilt_liberty(tmp_path):
    """The most unbalanced arc of mi_prio_1 at tt, against cell_rise and cell_fall of the Liberty
    that make lib rebuilt, at the reference point. A swapped edge is off by far more than 1%."""
    if not REBUILT_TT.is_file():
        pytest.fail(f"run make lib first; {REBUILT_TT} is missing")
    limits, corner, header = _tt(tmp_path)
    netlist, = _extracted("mi_prio_1")
    cell = record.resolve("mi_prio_1", ROOT)
    found = accept.measure(cell, netlist, corner, limits, header, tmp_path / "run", "tuned")

    arcs = {(pin, output): found.slowest(pin, output) for pin, output in cell.pairs()}
    (pin, output), (rise, fall) = max(arcs.items(), key=lambda item: abs(item[1][0] - item[1][1]))
    assert abs(rise - fall) > 0.05 * (rise + fall) / 2

    point = (limits.reference_slew, limits.reference_load)
    group = liberty.read(REBUILT_TT).find("cell", "mi_prio_1")
    timing = next(timing for pin_group in group.find_all("pin") for timing in pin_group.find_all("timing")
                  if pin_group.name == output and timing.attributes.get("related_pin") == pin)
    written = [lookup(*liberty.table(timing.find(table)), *point) for table in ("cell_rise", "cell_fall")]
    assert rise == pytest.approx(written[0], rel=0.01)
    assert fall == pytest.approx(written[1], rel=0.01)
