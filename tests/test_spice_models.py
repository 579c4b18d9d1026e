import re
from pathlib import Path

import pytest

from mirrorcarrysizer import pcells
from mirrorcarrysizer.cell import functions, record
from mirrorcarrysizer.characterise import extracted, session, settings
from mirrorcarrysizer.sizing import bench, spec
from mirrorcarrysizer.spice_models import ModelLibraryError, corner_lines

ROOT = Path(__file__).resolve().parents[1]
CELL, PIN, OUTPUT = "mi_majb_1", "A", "Y"
AGREEMENT = 0.001


def _library(folder, text):
    path = folder / "models" / "kit.lib.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _model_files(folder, *names):
    for name in names:
        path = folder / "models" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\n")


# A made-up library

SECTIONS = """* two corners
.lib tt
.param corner_factor=1
.include continuous/parameters_tt.spice
.include continuous/models.spice
.endl tt

* slow corner
.lib ss
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_ss.spice
* the shared models
.include "continuous/models.spice"
.include corners/ss.spice
.endl ss
"""


def test_lines_keep_the_section_order_with_whole_paths(tmp_path):
    _model_files(tmp_path, "continuous/parameters_tt.spice", "continuous/parameters_ss.spice",
                 "continuous/models.spice", "corners/ss.spice")
    library = _library(tmp_path, SECTIONS)
    folder = library.parent.resolve()
    assert corner_lines(library, "ss") == [
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        f'.include "{folder / "continuous" / "parameters_ss.spice"}"',
        f'.include "{folder / "continuous" / "models.spice"}"',
        f'.include "{folder / "corners" / "ss.spice"}"',
    ]


def test_missing_library_names_file_and_corner(tmp_path):
    path = tmp_path / "absent.lib.spice"
    with pytest.raises(ModelLibraryError, match=rf"^{re.escape(str(path))}, corner ss: no such model library$"):
        corner_lines(path, "ss")


def test_missing_section_names_file_and_corner(tmp_path):
    library = _library(tmp_path, SECTIONS)
    with pytest.raises(ModelLibraryError, match=rf"^{re.escape(str(library))}, corner ff: .*no section \.lib ff$"):
        corner_lines(library, "ff")


def test_section_given_twice_is_refused(tmp_path):
    library = _library(tmp_path, SECTIONS + SECTIONS.split("* slow corner\n")[1])
    with pytest.raises(ModelLibraryError, match=r", corner ss: the library has 2 sections \.lib ss, on lines 9, 18$"):
        corner_lines(library, "ss")


def test_section_without_its_end_names_file_and_corner(tmp_path):
    _model_files(tmp_path, "continuous/parameters_ss.spice", "continuous/models.spice", "corners/ss.spice")
    library = _library(tmp_path, SECTIONS.replace(".endl ss\n", ""))
    with pytest.raises(ModelLibraryError, match=rf"^{re.escape(str(library))}, corner ss: .*has no \.endl$"):
        corner_lines(library, "ss")


@pytest.mark.parametrize("line", [".lib ../other.lib ss", ".option scale=1e-6", "+ corner_factor=2",
                                  "xmodel a b sky130_fd_pr__cap_mim_m3_1"])
def test_unknown_line_in_the_section_fails(tmp_path, line):
    _model_files(tmp_path, "continuous/parameters_ss.spice", "continuous/models.spice", "corners/ss.spice")
    library = _library(tmp_path, SECTIONS.replace(".include corners/ss.spice\n", f".include corners/ss.spice\n{line}\n"))
    with pytest.raises(ModelLibraryError, match=rf"^{re.escape(str(library))}, corner ss: line 17 is not understood"):
        corner_lines(library, "ss")


def test_missing_include_names_file_and_corner(tmp_path):
    _model_files(tmp_path, "continuous/parameters_ss.spice", "continuous/models.spice")
    library = _library(tmp_path, SECTIONS)
    with pytest.raises(ModelLibraryError, match=rf"^{re.escape(str(library))}, corner ss: line 16 includes .*corners/ss\.spice"):
        corner_lines(library, "ss")


# The kit's library

@pytest.fixture(scope="module")
def found():
    return settings.load(ROOT)


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_kit_section_in_its_order(found, process):
    lines = corner_lines(found.models, process)
    text = found.models.read_text()
    section = text[text.index(f"\n.lib {process}\n"):]
    section = section[:section.index(f"\n.endl {process}\n")]
    includes = [line.split(None, 1)[1].strip('"') for line in lines if line.startswith(".include")]
    named = [Path(line.split()[1]) for line in section.splitlines() if line.startswith(".include")]
    assert [Path(path) for path in includes] == [found.models.resolve().parent / name for name in named]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert [line for line in lines if line.startswith(".param")] == \
        [line for line in section.splitlines() if line.startswith(".param")]
    assert f"parameters_fet_{process}.spice" in "".join(includes)


def test_loop_deck_has_no_lib_line(found):
    cell = record.resolve(CELL)
    corners = list(found.corners.values())
    runs = bench.plan(cell, spec.load(CELL, ROOT), "cell.spice", list(cell.ports), corners, "unused")
    text = bench.deck(runs, found.models)
    assert not [line for line in text.splitlines() if line.strip().lower().startswith(".lib")]
    assert "parameters_fet_ss.spice" in text and "parameters_fet_tt.spice" not in text


def test_corner_header_has_no_lib_line(found, tmp_path):
    ss = found.corners["ss"]
    text = session.corner_header(ss, found.models, tmp_path / "header.spice").read_text()
    lines = text.splitlines()
    assert lines[0] == f"* {ss.condition}" and lines[-2:] == [".temp 100", ".param vdd=1.6"]
    assert lines[1:-2] == corner_lines(found.models, "ss")


# One arc through the section's lines and through .lib

def _arc(found, corner, folder, through_lib):
    netlist, ports = extracted(CELL, ROOT)
    outputs = {f.output: f for f in functions.table(CELL, ROOT)}
    run = session.Session(CELL, corner, PIN, netlist, ports, pcells.definition(CELL).inputs(), outputs, folder)
    state = next(state for state in [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
                 if run.levels(PIN, state, 0)[OUTPUT] != run.levels(PIN, state, 1)[OUTPUT])
    slew, load = found.reference_slew, found.reference_load
    wait = session.drive_wait(slew, load)
    run.transients.append(session.Transient("arc", PIN, state, slew, {o: load for o in outputs},
                                            hold=wait, settle=wait, step=session.max_step(session.full_ramp(slew))))
    text = session.deck(run, found.models)
    if through_lib:
        models = "\n".join(corner_lines(found.models, corner.process))
        assert models in text
        text = text.replace(models, f'.lib "{found.models}" {corner.process}')
    session.execute(folder, text, run.fail)
    _, (result,) = session.collect(run)
    return {edge: result.edges[OUTPUT, edge].delay for edge in ("rise", "fall")}


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_one_arc_agrees_with_a_lib_deck(found, tmp_path, monkeypatch, name):
    corner = found.corners[name]
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    included = _arc(found, corner, tmp_path / "included", through_lib=False)
    library = _arc(found, corner, tmp_path / "library", through_lib=True)
    for edge in ("rise", "fall"):
        assert included[edge] == pytest.approx(library[edge], rel=AGREEMENT), edge

    # ngspice writes the model check (bsim4v5.out at ss) into its working directory, which must be the run folder
    assert not list(elsewhere.iterdir())
