import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from mirrorcarrysizer import cli
from mirrorcarrysizer.block import readback

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "readback"
DEF = CASES / "block.def"
MAP = ROOT / "block" / "sky130hd_def.map"
LEFS = [CASES / "tech.lef", CASES / "cells.lef"]


def _run(capsys, design=DEF, map_path=MAP, lefs=LEFS):
    argv = ["readback", "--def", str(design), "--map", str(map_path)]
    for lef in lefs:
        argv += ["--lef", str(lef)]
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def _variant(source, path, old, new):
    """A copy of source with one piece of text replaced."""
    text = Path(source).read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def _map(tmp_path, old, new=""):
    return _variant(MAP, tmp_path / "sky130hd_def.map", old, new)


# Clean readback

def test_clean_map_passes(capsys):
    status, out, err = _run(capsys)
    assert (status, err) == (0, "")
    assert out.endswith("readback: pass\n")


def test_clean_map_counts():
    report = readback.check(DEF, MAP, LEFS)
    assert report.problems == []
    assert report.die_polygons == 1
    assert report.def_pins == (3, 3)
    assert report.lef_pins == {"li1": [3, 3], "met1": [5, 5], "nwell": [2, 2], "pwell": [2, 2]}
    assert report.instances == (3, 3)
    assert report.macros == 2


# Die

def test_map_without_diearea(tmp_path, capsys):
    path = _map(tmp_path, "DIEAREA ALL                 235 4\n")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert "readback: no polygon covers the whole die, one was expected on 235/4\n" in err
    assert f"readback: {path} has no DIEAREA entry\n" in err
    assert "readback: the reader has no mapping for purpose 'OUTLINE'" in err
    assert err.endswith("mirrorcarrysizer: readback: fail\n")


def test_outline_is_no_map_keyword(tmp_path, capsys):
    path = _map(tmp_path, "DIEAREA ALL ", "OUTLINE ALL ")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert "readback: no polygon covers the whole die, one was expected on 235/4\n" in err
    assert "readback: the reader has no mapping for purpose 'OUTLINE'" in err


def test_die_read_twice(tmp_path, capsys):
    path = _map(tmp_path, "DIEAREA ALL                 235 4\n",
                "DIEAREA ALL                 235 4\nDIEAREA ALL 236 4\n")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert "readback: 2 polygons cover the whole die, on 235/4, 236/4, and one was expected on 235/4\n" in err


def test_die_on_wrong_layer(tmp_path, capsys):
    path = _map(tmp_path, "DIEAREA ALL                 235 4", "DIEAREA ALL 235 0")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert "readback: the polygon that covers the whole die lies on 235/0, not on 235/4\n" in err


# Pins

def test_pin_sent_to_via_layer(tmp_path, capsys):
    path = _map(tmp_path, "met2   PIN,LEFPIN           69 16", "met2   PIN,LEFPIN           69 44")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert "readback: DEF pin in lands on the via2 layer 69/44\n" in err
    assert "readback: DEF pin in on met2 is not on 69/16, it lies on 69/44\n" in err


def test_map_without_pin_entry_of_a_metal(tmp_path, capsys):
    path = _map(tmp_path, "met3   PIN,LEFPIN           70 16\n")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert "readback: DEF pin out on met3 is not on 70/16, nothing of it was read\n" in err
    assert "readback: DEF pin en on met3 is not on 70/16, nothing of it was read\n" in err
    assert "readback: the reader has no mapping for layer 'met3', purpose 'PIN'" in err


def test_lef_pin_on_unmapped_well(tmp_path, capsys):
    path = _map(tmp_path, "nwell  LEFPIN               64 16\n")
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    for macro in ("rb_inv", "rb_tie"):
        assert f"readback: LEF pin VPB of {macro} on nwell is not on 64/16, nothing of it was read\n" in err
    assert "readback: the reader has no mapping for layer 'nwell', purpose 'LEFPIN'" in err


def test_pin_on_layer_without_pin_datatype(tmp_path, capsys):
    tech = _variant(LEFS[0], tmp_path / "tech.lef", "LAYER li1\n", "LAYER poly\n  TYPE MASTERSLICE ;\nEND poly\n\nLAYER li1\n")
    cells = _variant(LEFS[1], tmp_path / "cells.lef", "      LAYER li1 ;\n        RECT 0.375", "      LAYER poly ;\n        RECT 0.375")
    status, _, err = _run(capsys, lefs=[tech, cells])
    assert status == 1
    assert "readback: LEF pin HI of rb_tie is on poly, which has no pin layer in the kit table\n" in err
    assert "readback: the reader has no mapping for layer 'poly', purpose 'LEFPIN'" in err


# Inputs

@pytest.mark.parametrize("option, kind", [("design", "DEF"), ("map_path", "layer map")])
def test_missing_input(tmp_path, capsys, option, kind):
    missing = tmp_path / "absent"
    status, out, err = _run(capsys, **{option: missing})
    assert (status, out) == (1, "")
    assert err == f"mirrorcarrysizer: no {kind} file {missing}\n"


def test_missing_lef(tmp_path, capsys):
    missing = tmp_path / "absent.lef"
    status, _, err = _run(capsys, lefs=[LEFS[0], missing])
    assert (status, err) == (1, f"mirrorcarrysizer: no LEF file {missing}\n")


def test_default_lefs_follow_flow_home(tmp_path, monkeypatch, capsys):
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "mi_gp_1.lef", tmp_path / "lef")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    status = cli.main(["readback", "--def", str(DEF), "--map", str(MAP)])
    expected = tmp_path / "flow" / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    assert (status, capsys.readouterr().err) == (1, f"mirrorcarrysizer: no LEF file {expected}\n")


def test_default_lefs_need_ours(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["readback", "--def", str(DEF), "--map", str(MAP)]) == 1
    assert capsys.readouterr().err == "mirrorcarrysizer: no LEF matches lef/mi_*.lef\n"


@pytest.mark.parametrize("line", ["via2 VIA 69", "met1 NETS 68 20", "met1 NET 68 20 extra", "NAME met1/NET 68 5"])
def test_garbled_map_line(tmp_path, capsys, line):
    path = _map(tmp_path, "via2   VIA                  69 44", line)
    status, _, err = _run(capsys, map_path=path)
    assert status == 1
    assert re.fullmatch(rf"mirrorcarrysizer: {re.escape(str(path))}:\d+: not a layer map entry: {re.escape(line)}\n", err)


def test_unknown_macro(tmp_path, capsys):
    design = _variant(DEF, tmp_path / "block.def", "u3 rb_tie", "u3 rb_nand")
    status, _, err = _run(capsys, design=design)
    assert status == 1
    assert err == (f"mirrorcarrysizer: {design}: instance u3 is of macro rb_nand, "
                   "which none of the LEFs defines\n")


def test_component_count_mismatch(tmp_path, capsys):
    design = _variant(DEF, tmp_path / "block.def", "COMPONENTS 3 ;", "COMPONENTS 4 ;")
    status, _, err = _run(capsys, design=design)
    assert (status, err) == (1, f"mirrorcarrysizer: {design}: COMPONENTS declares 4 statements and lists 3\n")


# The planted fault of the sign-off configuration

def test_outline_fault_says_what_the_check_prints(tmp_path, capsys):
    config = tomllib.loads((ROOT / "signoff" / "mirrorcarry.toml").read_text())
    fault = next(entry for entry in config["fault"] if entry["name"] == "outline_map")
    assert fault["command"] == "make readback"
    (tmp_path / "block").mkdir()
    shutil.copy(MAP, tmp_path / "block")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / fault["patch"])], cwd=tmp_path,
                   check=True, capture_output=True)

    status, _, err = _run(capsys, map_path=tmp_path / "block" / "sky130hd_def.map")
    assert status == 1
    assert f"readback: {fault['says']}" in err


# Reader messages

def test_reader_messages():
    lines = ["Warning: No mapping for layer 'met3', purpose 'PIN' - layer is ignored (line=12, cell=, file=x.def)",
             "Warning: No mapping for purpose 'OUTLINE' - layer is ignored",
             "Warning: Reading layer map file x.map, line 3 not understood - skipped"]
    assert readback.reader_problems(lines) == [
        "the reader has no mapping for layer 'met3', purpose 'PIN' (line=12, cell=, file=x.def)",
        "the reader has no mapping for purpose 'OUTLINE'",
        "unexpected reader message: Warning: Reading layer map file x.map, line 3 not understood - skipped",
    ]


# The committed map against the platform's tech LEF and the kit's layer table

def _kit_layers():
    table = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    found = re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", table.read_text())
    return {(layer, purpose): (int(number), int(datatype)) for layer, purpose, number, datatype in found}


def _tech_layers():
    flow = Path(os.environ.get("FLOW_HOME") or readback.FLOW_HOME)
    text = (flow / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef").read_text()
    return dict(re.findall(r"^LAYER (\w+)\s+TYPE (\w+) ;", text, re.M))


def _mapped(entries):
    """(map name, purpose) -> set of (layer, datatype) that the map gives it."""
    mapped = {}
    for _, name, purposes, layers, datatypes in entries:
        for purpose in purposes:
            key = ("NAME", purpose) if name == "NAME" else (name, purpose)
            mapped.setdefault(key, set()).update((number, datatype) for number in layers for datatype in datatypes)
    return mapped


def test_map_names_every_tech_layer_with_kit_numbers():
    kit = _kit_layers()
    mapped = _mapped(readback.read_map(MAP))
    layers = _tech_layers()
    assert sorted(name for name, kind in layers.items() if kind == "ROUTING") == \
        ["li1", "met1", "met2", "met3", "met4", "met5"]
    assert sorted(name for name, kind in layers.items() if kind == "CUT") == \
        ["mcon", "via", "via2", "via3", "via4"]

    for name, kind in layers.items():
        if kind == "ROUTING":
            for purpose in ("NET", "SPNET", "VIA"):
                assert mapped[name, purpose] == {kit[name, "drawing"]}
            for purpose in ("PIN", "LEFPIN"):
                assert mapped[name, purpose] == {kit[name, "pin"]} == {readback.PIN_LAYERS[name]}
                assert mapped["NAME", f"{name}/{purpose}"] == {kit[name, "label"]}
        elif kind == "CUT":
            assert mapped[name, "VIA"] == {kit[name, "drawing"]} == {readback.VIA_LAYERS[name]}
    assert mapped["DIEAREA", "ALL"] == {kit["prBoundary", "boundary"]} == {readback.OUTLINE}


def test_map_sends_body_pins_to_kit_well_pins():
    kit = _kit_layers()
    mapped = _mapped(readback.read_map(MAP))
    for well in ("nwell", "pwell"):
        assert mapped[well, "LEFPIN"] == {kit[well, "pin"]} == {readback.PIN_LAYERS[well]}
        assert mapped["NAME", f"{well}/LEFPIN"] == {kit[well, "label"]}
