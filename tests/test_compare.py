import re
import shutil
from pathlib import Path

import pytest

from mirrorcarrysizer import cli, compare, liberty
from mirrorcarrysizer.cell import kit

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty" / "mirrorcarry__tt_025C_1v80.lib"
LIBRARIES = ("mirrorcarry__tt_025C_1v80.lib", "mirrorcarry__ss_100C_1v60.lib")
POINT = (0.0531329, 0.00887357)

# Stand-in for the kit's simulated leakage, nW, distinct by corner and cell
SIMULATED = {"tt": {"sky130_fd_sc_hd__maj3_1": 0.0227, "sky130_fd_sc_hd__ha_1": 0.0283,
                    "sky130_fd_sc_hd__a21oi_1": 0.0075},
             "ss": {"sky130_fd_sc_hd__maj3_1": 0.0234, "sky130_fd_sc_hd__ha_1": 0.0306,
                    "sky130_fd_sc_hd__a21oi_1": 0.0112}}


def _project(root, libraries=LIBRARIES):
    shutil.copytree(ROOT / "spec", root / "spec")
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "mirrorcarry.limits.toml", root / "signoff")
    (root / "lib").mkdir()
    for name in libraries:
        shutil.copy(CASE, root / "lib" / name)
    return root


def _stand_in(root, settings, corners, cells, jobs):
    asked.append({cell: tuple(inputs) for cell, inputs in cells.items()})
    return {(corner.name, cell): SIMULATED[corner.name][cell] for corner in corners for cell in cells}


asked = []


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """The comparison with the test Liberty standing in for ours at both corners, and fixed
    figures for the kit's simulated leakage."""
    root = _project(tmp_path_factory.mktemp("compare"))
    point, corners = compare.compare(root, simulate=_stand_in)
    return point, corners, compare.text(point, corners)


def _leakage_rows(text, condition):
    """Rows of the leakage table of one corner, each a list of its cells."""
    block = text.split(f".. list-table:: Leakage at {condition}", 1)[1].split("\n\n.. ", 1)[0]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


# Worst figures

def test_worst_picks_in_both_orders():
    first = compare.Arc("A", "Y", "negative_unate", rise=0.30, fall=0.10)
    second = compare.Arc("B", "Y", "negative_unate", rise=0.20, fall=0.45)
    for arcs, capacitances in (((first, second), {"A": 0.002, "B": 0.003}),
                               ((second, first), {"B": 0.003, "A": 0.002})):
        found = compare.Figures("demo", arcs, capacitances, area=1.0, leakage=0.001)
        assert (found.rise, found.fall, found.capacitance) == (0.30, 0.45, 0.003)
        assert found.balance == pytest.approx(0.25)


# Refusals

def test_missing_cell():
    with pytest.raises(compare.CompareError, match=r"mirrorcarry__tt_025C_1v80\.lib: no cell mi_majb_2$"):
        compare.figures(liberty.read(CASE), "mi_majb_2", POINT)


def test_missing_simulated_leakage(compared):
    point, corners, _ = compared
    short = compare.CornerTable(corners[1].condition, corners[1].ours, corners[1].kit, corners[1].pairs,
                                {"sky130_fd_sc_hd__maj3_1": 0.0234, "sky130_fd_sc_hd__ha_1": 0.0306})
    with pytest.raises(compare.CompareError,
                       match=r"^no simulated leakage of sky130_fd_sc_hd__a21oi_1 at ss_100C_1v60$"):
        compare.text(point, [corners[0], short])


def test_missing_file(tmp_path, monkeypatch, capsys):
    _project(tmp_path, libraries=LIBRARIES[:1])
    monkeypatch.chdir(tmp_path)
    assert cli.main(["compare"]) == 1
    assert capsys.readouterr().err == "mirrorcarrysizer: lib/mirrorcarry__ss_100C_1v60.lib: no such file\n"
    assert not (tmp_path / compare.OUT).exists()


def test_unknown_kit(tmp_path):
    _project(tmp_path)
    with pytest.raises(compare.CompareError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib: kit 'nokit' is not under"):
        compare.compare(tmp_path, kit="nokit")


# Values

def test_our_arc_at_the_reference_point(compared):
    _, corners, text = compared
    ours = corners[0].pairs[0][0]
    # C to Y cell_rise and cell_fall of the test Liberty, row 0.0531329 ns, column 0.00887357 pF
    arc = next(arc for arc in ours.arcs if arc.pin == "C")
    assert (arc.rise, arc.fall) == (0.112149404, 0.082664305)
    assert ours.rise == arc.rise

    row = text.split("   * - mi_majb_1\n", 1)[1].splitlines()
    assert row[:2] == ["     - 112.1", "     - 82.7"]


def test_kit_value_is_bilinear(compared):
    _, corners, _ = compared
    half_adder = corners[0].pairs[1][1]
    assert half_adder.cell == "sky130_fd_sc_hd__ha_1"
    arc = next(arc for arc in half_adder.arcs if (arc.pin, arc.output, arc.sense) == ("A", "SUM", "positive_unate"))

    # cell_rise of A to SUM in the kit's tt Liberty, rows 0.0230506 and 0.0531329 ns,
    # columns 0.00353507 and 0.00939965 pF
    slew, load = POINT
    u = (slew - 0.0230506) / (0.0531329 - 0.0230506)
    v = (load - 0.00353507) / (0.00939965 - 0.00353507)
    expected = ((1 - u) * (1 - v) * 0.1189114 + (1 - u) * v * 0.1566521
                + u * (1 - v) * 0.1295127 + u * v * 0.1672374)
    assert arc.rise == pytest.approx(expected, rel=1e-12)


def test_generated_file_names_its_sources(compared):
    _, corners, text = compared
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by mirrorcarrysizer compare")
    for corner in corners:
        assert f"read from lib/mirrorcarry__{corner.condition}.lib and $PDK_ROOT/sky130A/libs.ref/" \
               f"sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner.condition}.lib" in text
    assert [corner.condition for corner in corners] == ["tt_025C_1v80", "ss_100C_1v60"]


# Leakage on its three bases

def test_kit_cells_simulated_once_with_their_inputs(compared):
    assert asked == [{"sky130_fd_sc_hd__maj3_1": ("A", "B", "C"), "sky130_fd_sc_hd__ha_1": ("A", "B"),
                      "sky130_fd_sc_hd__a21oi_1": ("A1", "A2", "B1")}]


def test_leakage_table_sets_the_bases_side_by_side(compared):
    _, corners, text = compared
    header = ["Our cell", "Our Liberty (pW)", "Kit cell", "Kit Liberty (pW)", "Kit simulated (pW)"]

    # cell_leakage_power of mi_majb_1 and mi_prio_1 in the test Liberty, 0.0012345 and 0.0024345 nW
    tt = _leakage_rows(text, "tt_025C_1v80")
    assert tt[0] == header
    assert tt[1] == ["mi_majb_1", "1.23", "sky130_fd_sc_hd__maj3_1", "2.09", "22.70"]
    assert tt[3] == ["mi_prio_1", "2.43", "sky130_fd_sc_hd__a21oi_1", "1.65", "7.50"]
    ss = _leakage_rows(text, "ss_100C_1v60")
    assert ss[1] == ["mi_majb_1", "1.23", "sky130_fd_sc_hd__maj3_1", "3673.97", "23.40"]
    assert [row[2] for row in ss[1:]] == [entry.kit for entry in kit.table(ROOT).values()]
    assert corners[1].simulated == SIMULATED["ss"]


def test_text_names_the_basis_of_each_column(compared):
    _, _, text = compared
    prose = " ".join(text.split("\n\n")[2].split())
    assert "Our Liberty's figure is the cell_leakage_power written by our characteriser" in prose
    assert "The kit's Liberty figure is the kit's own cell_leakage_power" in prose
    assert "The kit's simulated figure is our characteriser's leakage run on the kit cell's netlist" in prose
    assert "Leakage (pW)" not in text


def test_makefile_extracts_every_kit_cell():
    makefile = (ROOT / "Makefile").read_text()
    found = re.search(r"^KIT_CELLS := (.*)$", makefile, re.MULTILINE)
    assert found, "the Makefile sets no KIT_CELLS"
    assert sorted(found.group(1).split()) == sorted({entry.kit for entry in kit.table(ROOT).values()})
    assert "signoff extract $(CONFIG) $(KIT_CELLS)" in makefile.split("\ncompare:", 1)[1].split("\n\n", 1)[0]
