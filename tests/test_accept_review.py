import re
import shutil
import threading
from pathlib import Path

import pytest

from mirrorcarrysizer import accept, cli, extract
from mirrorcarrysizer.cell import kit
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.sizing import publish
from mirrorcarrysizer.views import gds, schematic

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1")
SKIPPED = {".git", ".venv", "build", "tests", "doc"}


def _balance(cell, B, corner):
    worst = ("A", "Y", (("B", 1),))
    return accept.Balance(cell, corner, B, worst, {(*worst, 0.00887357): {"rise": 0.1 + B, "fall": 0.1}}, 0.00887357)


def _row(cell, tuned, start, kit_B, corner):
    nearest = kit.table(ROOT)[cell]
    return accept.Row(nearest, corner, _balance(cell, tuned, corner), _balance(cell, start, corner),
                      _balance(nearest.kit, kit_B, corner))


def _copy(folder):
    """The project's sources, with build/gds and build/schematic drawn from the committed sizing."""
    shutil.copytree(ROOT, folder, ignore=lambda where, names: [name for name in names
                                                                 if Path(where) == ROOT and name in SKIPPED])
    for cell in CELLS:
        gds.write(cell, folder / "build" / "gds", root=folder)
        schematic.netlist(cell, folder / "build" / "schematic", root=folder)
    return folder


def _widths(netlist, cell):
    """Device widths of one subcircuit, sorted."""
    found, inside = [], False
    for line in extract.statements(Path(netlist).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sky130_fd_pr__" in line:
            found.append(float(re.search(r"\bw=(\S+)", line, re.IGNORECASE).group(1)))
    return sorted(found)


def _fake_measure(seen):
    """Stand-in for the ngspice runs, which keeps the netlist each version was given."""
    def measure(cell_record, netlist, corner, settings, header, folder, version):
        seen[cell_record.name, version, corner.name] = Path(netlist)
        return _balance(cell_record.name, 0.1, corner.name)
    return measure


# Figures of both corners

def test_figures_of_both_corners_do_not_hide_a_tt_miss(monkeypatch, tmp_path, capsys):
    rows = [_row(cell, 0.1, 0.2, 0.09 if (cell, corner) == ("mi_incb_1", "tt") else 0.3, corner)
            for cell in CELLS for corner in ("tt", "ss")]
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(accept, "accept", lambda *args, **kwargs: rows)

    assert cli.main(["accept", "--figures", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "needs exactly one --corner" in printed.err
    with pytest.raises(accept.AcceptError, match="one corner"):
        accept.figures(rows)


# Which cells are judged

def test_a_central_cell_left_out_of_the_kit_spec_is_not_passed_silently(sized, monkeypatch):
    shutil.copy(ROOT / "signoff" / "mirrorcarry.toml", sized / "signoff")
    path = sized / "spec" / "kit.toml"
    text = path.read_text()
    entry = '[cell.mi_gp_1]\nkit = "sky130_fd_sc_hd__ha_1"\npins = { A = "A", B = "B", G = "COUT", P = "SUM" }\n'
    assert entry in text
    path.write_text(text.replace(entry, ""))

    # the check comes before any drawing, extraction or simulation
    def unreached(*args, **kwargs):
        raise AssertionError("acceptance went on without a kit cell for mi_gp_1")

    for name in ("build_tuned", "build_start", "measure"):
        monkeypatch.setattr(accept, name, unreached)

    with pytest.raises(accept.AcceptError, match="^mi_gp_1: spec/kit.toml names no nearest kit cell"):
        accept.accept(("tt",), root=sized, out=sized / "runs", jobs=1)


# The tuned cell that is judged

def test_tuned_netlist_is_drawn_at_the_published_widths(tmp_path, monkeypatch):
    project = _copy(tmp_path / "project")

    # publish the starting widths but leave build/gds and build/schematic as they were
    widths, _ = sizing_file.starting("mi_majb_1", project)
    assert widths != sizing_file.current("mi_majb_1", project)
    publish.publish("mi_majb_1", widths, "starting widths, published without a rebuild", root=project)

    seen = {}
    monkeypatch.chdir(project)
    monkeypatch.setattr(accept, "build_start", lambda cells, folder, root=".": {c: Path("unused") for c in cells})
    monkeypatch.setattr(accept, "measure", _fake_measure(seen))
    accept.accept(("tt",), root=".", out=project / "runs", jobs=1)
    assert _widths(seen["mi_majb_1", "tuned", "tt"], "mi_majb_1") == sorted(widths.values())


# Runs side by side

def test_two_runs_with_the_default_folder_both_finish(tmp_path, monkeypatch):
    project = _copy(tmp_path / "project")
    monkeypatch.chdir(project)
    monkeypatch.setattr(accept, "build_start", lambda cells, folder, root=".": {c: Path("unused") for c in cells})
    monkeypatch.setattr(accept, "measure", _fake_measure({}))

    errors = {}

    def run(corner):
        try:
            accept.accept((corner,), jobs=1)
        except Exception as error:
            errors[corner] = error

    threads = [threading.Thread(target=run, args=(corner,)) for corner in ("tt", "ss")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert errors == {}


# A start that signoff extract refuses

def test_a_refused_start_names_the_cell_and_the_reason(tmp_path, monkeypatch):
    draw = gds.write

    # mi_majb_1 drawn at its tuned widths beside a schematic at its starting ones
    def write(cell, out_dir, root="."):
        return draw(cell, out_dir, root=ROOT if cell == "mi_majb_1" else root)

    monkeypatch.setattr(gds, "write", write)
    with pytest.raises(accept.AcceptError) as caught:
        accept.build_start(["mi_prio_1", "mi_majb_1"], tmp_path / "start", ROOT)
    assert re.match(r"mi_majb_1: signoff extract refused the start cell: the layout does not match the schematic",
                    caught.value.args[0])
