from pathlib import Path

import klayout.db as db
import pytest

from mirrorcarrysizer import tech
from mirrorcarrysizer.extract import ExtractionError, extract, subcircuit_ports
from mirrorcarrysizer.views import gds as gds_view

REPO = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_1"
INV_PORTS = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}


def kit_gds():
    return tech.kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def inv_without_pin(path, label="A"):
    """Write the kit's inv_1 to path with the li1 pin shapes (67/16) under label removed."""
    source = db.Layout()
    source.read(str(kit_gds()))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(INV)
    top.copy_tree(source.cell(INV))
    spots = [shape.text.trans.disp.to_p() for shape in top.shapes(layout.layer(67, 5)).each()
             if shape.is_text() and shape.text_string == label]
    pins = top.shapes(layout.layer(67, 16))
    under_label = [shape for shape in pins.each()
              if any(shape.polygon.inside(spot) for spot in spots)]
    assert under_label
    for shape in under_label:
        pins.erase(shape)
    layout.write(str(path))
    return path


def fake_magic(folder, body):
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


# Ports from pin shapes
def test_kit_inv_ports(tmp_path):
    netlist = extract(kit_gds(), INV, tmp_path)
    assert set(subcircuit_ports(netlist)[INV]) == INV_PORTS


@pytest.mark.parametrize("label", ["A", "Y"])
def test_label_without_pin_shape_is_no_port(tmp_path, label):
    gds = inv_without_pin(tmp_path / "inv_1.gds", label)
    netlist = extract(gds, INV, tmp_path / "run")
    assert set(subcircuit_ports(netlist)[INV]) == INV_PORTS - {label}


def test_run_folder_per_call(tmp_path):
    gds = inv_without_pin(tmp_path / "inv_1.gds")
    first = extract(gds, INV, tmp_path / "run")
    second = extract(gds, INV, tmp_path / "run")
    assert first.parent != second.parent
    assert (first.parent / f"{INV}.ext").is_file()


# Modes
def test_pex_keeps_wiring_capacitance(tmp_path):
    gds = gds_view.write("mi_majb_1", tmp_path / "gds", root=REPO)
    lvs = extract(gds, "mi_majb_1", tmp_path / "run", mode="lvs").read_text()
    pex = extract(gds, "mi_majb_1", tmp_path / "run", mode="pex").read_text()
    capacitors = [line for line in pex.splitlines() if line.startswith("C")]
    assert capacitors
    assert not [line for line in lvs.splitlines() if line.startswith("C")]


def test_unknown_mode(tmp_path):
    with pytest.raises(ExtractionError, match="unknown extraction mode"):
        extract(kit_gds(), INV, tmp_path, mode="rc")


# Inputs that must fail
def test_missing_cell(tmp_path):
    gds = inv_without_pin(tmp_path / "inv_1.gds")
    with pytest.raises(ExtractionError, match="sky130_fd_sc_hd__inv_2 is not in"):
        extract(gds, "sky130_fd_sc_hd__inv_2", tmp_path / "run")


def test_missing_gds(tmp_path):
    with pytest.raises(ExtractionError, match="no GDS file"):
        extract(tmp_path / "none.gds", INV, tmp_path)


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 20)
    with pytest.raises(ExtractionError, match="Error while reading"):
        extract(gds, INV, tmp_path / "run")


def test_missing_kit(tmp_path, monkeypatch):
    gds = inv_without_pin(tmp_path / "inv_1.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ExtractionError, match="not under PDK_ROOT"):
        extract(gds, INV, tmp_path / "run")


# Magic itself failing
def test_magic_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ExtractionError, match="magic is not on PATH"):
        extract(kit_gds(), INV, tmp_path)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "exit status 3"),
    ("echo 'Error while reading cell'", "Error while reading cell"),
    ("exit 0", "wrote no netlist"),
    ("printf '.subckt other A\\n.ends\\n' > \"$OUT/$CELL.spice\"", "has no .subckt"),
])
def test_magic_failures(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", body)))
    with pytest.raises(ExtractionError, match=message):
        extract(kit_gds(), INV, tmp_path / "run")
