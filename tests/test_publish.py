import re
import shutil
import tomllib
from pathlib import Path

import pytest

from mirrorcarrysizer import cli, lvs_kit
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.sizing.publish import publish, publish_groups
from mirrorcarrysizer.views import gds, schematic

REPO = Path(__file__).resolve().parent.parent
CELL = "mi_prio_1"
SCHEMATIC = Path(f"cells/{CELL}/{CELL}.sch")
SIZING = Path(f"cells/{CELL}/sizing.toml")
SOURCE = "sizing loop, iteration 12 of sizing.csv"

# Every nfet narrowed, one pfet of the stack narrowed
NEW = {**{f"MN{index}": 0.50 for index in range(1, 6)},
       **{f"MP{index}": 1.00 for index in range(1, 6)}, "MP3": 0.90}


@pytest.fixture(autouse=True)
def at_start(prio_at_start):
    return prio_at_start


def files():
    return {path: path.read_bytes() for path in (SCHEMATIC, SIZING)}


def _edit(old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    SCHEMATIC.write_text(text.replace(old, new, 1))


def _block(name):
    match = re.search(rf"^C \{{sky130_fd_pr/[^}}]*\}} [^{{]*\{{name={name}\n.*?^\}}\n",
                      SCHEMATIC.read_text(), re.MULTILINE | re.DOTALL)
    assert match
    return match.group(0)


# Round trip
def test_published_widths_read_back(project):
    before = SCHEMATIC.read_text().splitlines()
    assert publish(CELL, NEW, SOURCE) == (SIZING, SCHEMATIC)

    assert sizing_file.current(CELL) == NEW
    text = SIZING.read_text()
    assert "publish step" in text.splitlines()[0]
    assert tomllib.loads(text)["source"] == SOURCE

    after = SCHEMATIC.read_text().splitlines()
    assert len(after) == len(before)
    changed = {after[index - 1].rpartition("{")[2]: (before[index], after[index])
               for index in range(len(after)) if after[index] != before[index]}
    assert changed == {**{f"name=MN{index}": ("W=0.65", "W=0.50") for index in range(1, 6)},
                       "name=MP3": ("W=1.00", "W=0.90")}


# Refusals, each leaving both files as they were
def _remove_mn3():
    SCHEMATIC.write_text(SCHEMATIC.read_text().replace(_block("MN3"), ""))


def _add_mn6():
    SCHEMATIC.write_text(SCHEMATIC.read_text() + _block("MN5").replace("name=MN5", "name=MN6"))


@pytest.mark.parametrize("garble, message", [
    (_remove_mn3, "mi_prio_1: MN3 not in the schematic"),
    (lambda: _edit("name=MN2\n", "name=MN1\n"), "mi_prio_1: MN1 is named twice"),
    (lambda: _edit("name=MN3\nW=0.65\n", "name=MN3\n"), "mi_prio_1: MN3 has no W"),
    (lambda: _edit("name=MN3\nW=0.65\n", "name=MN3\nW=0.65\nW=0.65\n"), "mi_prio_1: MN3 has 2 W"),
    (_add_mn6, "mi_prio_1: MN6 of the schematic has no width"),
], ids=["device missing", "named twice", "no W", "two W", "extra transistor"])
def test_bad_schematic_is_refused(project, garble, message):
    garble()
    before = files()
    with pytest.raises(sizing_file.SizingError, match=message):
        publish(CELL, NEW, SOURCE)
    assert files() == before
    assert not list(SCHEMATIC.parent.glob(".*"))


# One step past each end of a device's range, and into the nfet hole
@pytest.mark.parametrize("device, width", [("MN1", 0.41), ("MN1", 0.66), ("MN1", 1.31), ("MP1", 2.01)])
def test_undrawable_width_is_refused(project, device, width):
    before = files()
    with pytest.raises(sizing_file.SizingError, match=rf"mi_prio_1 {device}:.*{width}"):
        publish(CELL, {**NEW, device: width}, SOURCE)
    assert files() == before


def test_width_list_must_match_the_cell(project):
    before = files()
    with pytest.raises(sizing_file.SizingError, match="mi_prio_1 has no width for MP5"):
        publish(CELL, {name: width for name, width in NEW.items() if name != "MP5"}, SOURCE)
    assert files() == before


# A sizing set by the designer
def test_set_groups_are_published_with_their_fingers(project):
    publish_groups(CELL, {"p_grant": 1.16, "n_nor": 0.84})
    widths = sizing_file.current(CELL)
    assert (widths["MP3"], widths["MP4"], widths["MN1"], widths["MN2"]) == (1.16, 1.16, 0.84, 0.84)
    assert widths["MP5"] == 1.00 and widths["MN5"] == 0.65
    assert tomllib.loads(SIZING.read_text())["source"] == "set by the designer: n_nor 0.84 um, p_grant 1.16 um"
    for name, width, fingers in (("MP3", "1.16", 2), ("MN1", "0.84", 2), ("MP5", "1.00", 1)):
        block = _block(name)
        assert f"\nW={width}\n" in block and f"\nnf={fingers}\n" in block, block


@pytest.mark.parametrize("setting, message", [
    ("p_wide=1.16", "mi_prio_1: no width group p_wide"),
    ("n_nor=0.70", "mi_prio_1 group n_nor at 0.7 um.*cannot be drawn"),
    ("n_nor=1.31", "mi_prio_1 group n_nor at 1.31 um.*past the group's largest"),
    ("p_nor=2.01", "mi_prio_1 group p_nor at 2.01 um.*past the group's largest"),
    ("p_nor=wide", "mi_prio_1: --set p_nor=wide is not GROUP=WIDTH"),
    ("p_nor", "mi_prio_1: --set p_nor is not GROUP=WIDTH"),
])
def test_set_refusals_leave_both_files(project, capsys, setting, message):
    before = files()
    assert cli.main(["publish", CELL, "--set", "p_grant=1.16", "--set", setting]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert files() == before


# LVS with the kit's netgen setup
def _views(root):
    gds.write(CELL, root / "build" / "gds", root)
    return schematic.netlist(CELL, root / "build" / "schematic", root)


def test_published_cell_passes_lvs(project):
    # extract runs magic/extract.tcl from beside the package, not from root, so
    # this copy only keeps the project whole
    shutil.copytree(REPO / "magic", project / "magic")
    publish(CELL, NEW, SOURCE, project)
    _views(project)
    result = lvs_kit.check(CELL, project)
    assert result.passed, result.message()


def test_sizing_alone_is_refused_by_the_netlister(project):
    old = SCHEMATIC.read_bytes()
    publish(CELL, NEW, SOURCE, project)
    SCHEMATIC.write_bytes(old)
    with pytest.raises(schematic.SchematicError, match="XMN[1-5] has W=0.65 but .* has 0.5"):
        _views(project)
