from pathlib import Path

import klayout.db as db
import pytest

from mirrorcarrysizer import lvs_kit, tech
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.extract import extract
from mirrorcarrysizer.lvs_kit import LvsError, compare, read_report
from mirrorcarrysizer.views import gds as gds_view

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "lvs"
INV = "sky130_fd_sc_hd__inv_1"


# Report reader
def test_match():
    result = read_report(CASES / "match.report", "mi_prio_1")
    assert result.passed, result.message()


@pytest.mark.parametrize("case, line", [
    ("device_mismatch", "Final result: Netlists do not match."),
    ("property_error", "Property errors were found."),
    ("pin_failure", "Final result: Top level cell failed pin matching."),
    ("pin_failure", "(no pin, node is REQ)                      |REQ"),
    ("truncated", "no final result in the report"),
    ("two_results", "2 final results in one report"),
    ("garbled", "unreadable pin row: REQ REQ"),
])
def test_failing_report(case, line):
    result = read_report(CASES / f"{case}.report", "mi_prio_1")
    assert not result.passed
    assert line in result.problems


def test_empty_report():
    result = read_report(CASES / "empty.report", "mi_prio_1")
    assert not result.passed
    assert "is empty" in result.message()


def test_missing_report(tmp_path):
    result = read_report(tmp_path / "none.report", "mi_prio_1")
    assert not result.passed
    assert "no report" in result.message()


def test_report_of_another_cell():
    result = read_report(CASES / "match.report", "mi_majb_1")
    assert result.problems == ["no pin table for mi_majb_1 in the report"]


# Kit cell
def library():
    return tech.kit_root() / "libs.ref" / "sky130_fd_sc_hd"


def kit_netlist(folder):
    """The kit's SPICE subcircuit of inv_1, cut out into folder."""
    lines = (library() / "spice" / "sky130_fd_sc_hd.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {INV} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    path = folder / f"{INV}.spice"
    path.write_text("\n".join(lines[start:end + 1]) + "\n")
    return path


def test_kit_inv_matches(tmp_path):
    layout = extract(library() / "gds" / "sky130_fd_sc_hd.gds", INV, tmp_path / "run")
    result = compare(layout, kit_netlist(tmp_path), INV, tmp_path / "lvs")
    assert result.passed, result.message()


def test_kit_inv_without_pin_shape_fails(tmp_path):
    source = db.Layout()
    source.read(str(library() / "gds" / "sky130_fd_sc_hd.gds"))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(INV)
    top.copy_tree(source.cell(INV))
    pins = top.shapes(layout.layer(67, 16))
    under_a = [shape for shape in pins.each() if shape.box == db.Box(360, 1105, 530, 1275)]
    assert len(under_a) == 1
    pins.erase(under_a[0])
    gds = tmp_path / "inv_1.gds"
    layout.write(str(gds))

    netlist = extract(gds, INV, tmp_path / "run")
    result = compare(netlist, kit_netlist(tmp_path), INV, tmp_path / "lvs")
    assert not result.passed
    assert "Final result: Top level cell failed pin matching." in result.problems
    assert "(no pin, node is A)" in " ".join(result.problems)


# Our cells
DEVICES = {
    "mi_majb_1": (["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], """
        MN1 x A VGND VNB
        MN2 x B VGND VNB
        MN3 Y C x VNB
        MN4 Y B n1 VNB
        MN5 n1 A VGND VNB
        MP1 z A VPWR VPB
        MP2 z B VPWR VPB
        MP3 Y C z VPB
        MP4 Y B p1 VPB
        MP5 p1 A VPWR VPB"""),
    "mi_incb_1": (["A", "CI", "VGND", "VNB", "VPB", "VPWR", "CO", "S"], """
        MN1 an A VGND VNB
        MN2 cin CI VGND VNB
        MN3 abuf an VGND VNB
        MN4 S CI an VNB
        MN5 S cin abuf VNB
        MN6 CO an VGND VNB
        MN7 CO cin VGND VNB
        MP1 an A VPWR VPB
        MP2 cin CI VPWR VPB
        MP3 abuf an VPWR VPB
        MP4 S cin an VPB
        MP5 S CI abuf VPB
        MP6 VPWR an p3 VPB
        MP7 p3 cin CO VPB"""),
    "mi_prio_1": (["REQ", "HI", "VGND", "VNB", "VPB", "VPWR", "GRANT", "HI_OUT"], """
        MN1 n1 REQ VGND VNB
        MN2 n1 HI VGND VNB
        MN3 GRANT HI VGND VNB
        MN4 GRANT n1 VGND VNB
        MN5 HI_OUT n1 VGND VNB
        MP1 m1 REQ VPWR VPB
        MP2 n1 HI m1 VPB
        MP3 GRANT HI m2 VPB
        MP4 m2 n1 VPWR VPB
        MP5 HI_OUT n1 VPWR VPB"""),
    "mi_gp_1": (["A", "B", "VGND", "VNB", "VPB", "VPWR", "G", "P"], """
        MN1 x A n1 VNB
        MN2 n1 B VGND VNB
        MN3 xn x n2 VNB
        MN4 n2 A VGND VNB
        MN5 n2 B VGND VNB
        MN6 G x VGND VNB
        MN7 P xn VGND VNB
        MP1 x A VPWR VPB
        MP2 x B VPWR VPB
        MP3 xn x VPWR VPB
        MP4 VPWR A p1 VPB
        MP5 p1 B xn VPB
        MP6 G x VPWR VPB
        MP7 P xn VPWR VPB"""),
}
MODELS = {"MN": "sky130_fd_pr__nfet_01v8", "MP": "sky130_fd_pr__pfet_01v8_hvt"}


def build(root, cell):
    """Draw cell into root/build/gds and write its device list to root/build/schematic."""
    gds_view.write(cell, root / "build" / "gds", root=REPO)
    ports, devices = DEVICES[cell]
    widths = sizing_file.current(cell, REPO)
    lines = [f"* {cell} device list", f".subckt {cell} {' '.join(ports)}"]
    for device in devices.split("\n")[1:]:
        name, *nets = device.split()
        lines.append(f"X{name} {' '.join(nets)} {MODELS[name[:2]]} w={widths[name]} l=0.15")
    lines.append(".ends")
    folder = root / "build" / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_cell_matches(tmp_path, cell):
    build(tmp_path, cell)
    result = lvs_kit.check(cell, root=tmp_path)
    assert result.passed, result.message()


def test_missing_schematic(tmp_path):
    build(tmp_path, "mi_prio_1")
    (tmp_path / "build" / "schematic" / "mi_prio_1.spice").unlink()
    with pytest.raises(LvsError, match="no schematic netlist"):
        lvs_kit.check("mi_prio_1", root=tmp_path)


def test_netgen_missing(tmp_path, monkeypatch):
    netlist = kit_netlist(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LvsError, match="netgen is not on PATH"):
        compare(netlist, netlist, INV, tmp_path)


# Command line
@pytest.mark.parametrize("cells", [["mi_prio_1", "nosuchcell"], ["nosuchcell", "mi_prio_1"]])
def test_main_fails_on_any_cell(tmp_path, monkeypatch, capsys, cells):
    build(tmp_path, "mi_prio_1")
    monkeypatch.chdir(tmp_path)
    assert lvs_kit.main(cells) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert "mi_prio_1: match" in lines
    assert "nosuchcell: error, no layout build/gds/nosuchcell.gds" in lines


def test_main_passes(tmp_path, monkeypatch, capsys):
    for cell in DEVICES:
        build(tmp_path, cell)
    monkeypatch.chdir(tmp_path)
    assert lvs_kit.main(sorted(DEVICES)) == 0
    assert capsys.readouterr().out.splitlines() == [f"{cell}: match" for cell in sorted(DEVICES)]
