import os
import stat
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mirrorcarrysizer import pcells, tech
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.views import schematic

CELLS = sorted(pcells.CELLS)
MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}


def _edit(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_the_cell(project, cell):
    path = schematic.netlist(cell, "build/schematic")
    assert path == Path("build/schematic") / f"{cell}.spice"
    assert not list(Path("build/schematic").glob("home-*"))

    spec = pcells.definition(cell)
    subcircuit = schematic.read_netlist(path, cell)
    assert subcircuit.ports == spec.ports
    assert sorted(subcircuit.devices) == sorted(f"X{name}" for name, *_ in spec.devices)
    widths = sizing_file.current(cell)
    for name, kind, _, _ in spec.devices:
        device = subcircuit.devices[f"X{name}"]
        assert device.model == MODELS[kind]
        assert float(device.parameters["W"]) == widths[name]
        assert device.parameters["L"] == "0.15"
        assert device.parameters["nf"] == str(len(tech.fingers(kind, widths[name])))


# One step above and one below the sizing file
@pytest.mark.parametrize("device, drawn, sized", [("MN3", "0.66", "0.65"), ("MP2", "0.99", "1.00")])
def test_width_differing_from_sizing_is_refused(prio_at_start, device, drawn, sized):
    _edit("cells/mi_prio_1/mi_prio_1.sch", f"name={device}\nW={sized}", f"name={device}\nW={drawn}")
    with pytest.raises(schematic.SchematicError, match=rf"X{device} has W={drawn} but .* has {float(sized):g}"):
        schematic.netlist("mi_prio_1", "build/schematic")
    assert not Path("build/schematic/mi_prio_1.spice").exists()


def test_missing_schematic_fails(project):
    Path("cells/mi_prio_1/mi_prio_1.sch").unlink()
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.netlist("mi_prio_1", "build/schematic")


def test_missing_symbol_fails(project):
    Path("cells/mi_prio_1/mi_prio_1.sym").unlink()
    with pytest.raises(schematic.SchematicError, match="symbol is missing"):
        schematic.netlist("mi_prio_1", "build/schematic")


@pytest.mark.parametrize("garble", ["text", "truncated", "instance"])
def test_garbled_schematic_fails(project, garble):
    path = Path("cells/mi_prio_1/mi_prio_1.sch")
    text = path.read_text()
    if garble == "text":
        path.write_text("this is not a schematic\n")
    elif garble == "truncated":
        path.write_text(text[:text.index("name=MN3") + 12])
    else:
        path.write_text(text.replace("C {sky130_fd_pr/nfet_01v8.sym} 680", "C {sky130_fd_pr/nfet_01v8.sym} x680", 1))
    with pytest.raises(schematic.SchematicError):
        schematic.netlist("mi_prio_1", "build/schematic")


def test_unknown_symbol_fails(project):
    _edit("cells/mi_prio_1/mi_prio_1.sch", "sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_01v9.sym")
    with pytest.raises(schematic.SchematicError, match="Symbol not found"):
        schematic.netlist("mi_prio_1", "build/schematic")


def test_port_order_differing_from_the_cell_fails(project):
    path = Path("cells/mi_prio_1/mi_prio_1.sym")
    lines = path.read_text().splitlines(keepends=True)
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5")]
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    path.write_text("".join(lines))
    with pytest.raises(schematic.SchematicError, match="has ports HI REQ"):
        schematic.netlist("mi_prio_1", "build/schematic")


@pytest.fixture
def fake_xschem(project, monkeypatch):
    """An xschem on PATH that fails in the way FAKE_XSCHEM names."""
    bin_dir = project / "bin"
    bin_dir.mkdir()
    script = bin_dir / "xschem"
    script.write_text(
        "#!/bin/sh\n"
        "while [ $# -gt 0 ]; do\n"
        "  case $1 in -o) out=$2; shift;; -N) name=$2; shift;; esac\n"
        "  shift\n"
        "done\n"
        "case $FAKE_XSCHEM in\n"
        "  fail) exit 1;;\n"
        "  empty) printf '.subckt mi_prio_1 %s\\n.ends\\n' \"$FAKE_PORTS\" > \"$out/$name\";;\n"
        "esac\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_PORTS", " ".join(pcells.definition("mi_prio_1").ports))
    return monkeypatch


@pytest.mark.parametrize("mode, message", [
    ("fail", "exited with 1"),
    ("silent", "wrote no netlist"),
    ("empty", "has 0 devices"),
])
def test_xschem_failures_are_reported(fake_xschem, mode, message):
    fake_xschem.setenv("FAKE_XSCHEM", mode)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.netlist("mi_prio_1", "build/schematic")


def test_missing_xschem_fails(project, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "empty"))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.netlist("mi_prio_1", "build/schematic")


def test_missing_kit_fails(project, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    with pytest.raises(schematic.SchematicError, match="xschemrc cannot be found"):
        schematic.netlist("mi_prio_1", "build/schematic")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(schematic.SchematicError, match="PDK_ROOT is not set"):
        schematic.netlist("mi_prio_1", "build/schematic")


def test_runs_at_once(project):
    jobs = [(cell, f"build/schematic/{index}") for index in range(2) for cell in CELLS]
    with ThreadPoolExecutor(len(jobs)) as pool:
        paths = list(pool.map(lambda job: schematic.netlist(*job), jobs))
    assert all(path.stat().st_size > 0 for path in paths)


def test_command_line(project, capsys):
    assert schematic.main(["mi_majb_1", "mi_prio_1", "--out", "build/cli"]) == 0
    assert capsys.readouterr().out.split() == ["build/cli/mi_majb_1.spice", "build/cli/mi_prio_1.spice"]
    assert schematic.main(["mi_nocell_1", "--out", "build/cli"]) == 1
    assert "unknown cell" in capsys.readouterr().err
