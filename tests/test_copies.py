"""Changed copies of the project whose signoff verdict a test states directly."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mirrorcarry.toml"


def _copy(tmp_path):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split()
    copy = tmp_path / "project"
    for name in files:
        source = ROOT / name
        if source.is_file():
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return copy


def _run(args, cwd):
    result = subprocess.run(args, cwd=cwd, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(map(str, args))} failed:\n{result.stdout}\n{result.stderr}"
    return result


def _patch(copy, patch):
    _run(["patch", "-p1", "-i", str(ROOT / patch)], copy)


def _signoff(copy, only):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    subprocess.run(["signoff", "run", CONFIG, "--only", only], cwd=copy, capture_output=True, text=True)
    report = copy / "build/signoff/mirrorcarry/report.json"
    assert report.is_file(), "signoff wrote no report"
    return json.loads(report.read_text())["checks"]


def _build(copy, *views):
    for view in views:
        _run([sys.executable, "-m", "mirrorcarrysizer", view, "mi_majb_1", "mi_prio_1"], copy)


def test_req_grant_bridge_is_drc_clean(tmp_path):
    copy = _copy(tmp_path)
    _patch(copy, "tests/faults/prio_req_grant_bridge.patch")
    _build(copy, "gds")
    checks = _signoff(copy, "drc")
    assert checks["drc"]["status"] == "pass", checks["drc"]


def test_swapped_source_and_drain_still_match(tmp_path):
    copy = _copy(tmp_path)
    _patch(copy, "tests/cases/majb_source_drain_swapped.patch")
    _build(copy, "gds", "schematic")
    netlist = (copy / "build/schematic/mi_majb_1.spice").read_text()
    assert "XMN3 x C Y VNB" in netlist
    checks = _signoff(copy, "lvs")
    assert checks["lvs"]["status"] == "pass", checks["lvs"]


MIXED = {"MN1": 0.42, "MN2": 0.50, "MN3": 0.55, "MN4": 0.60, "MN5": 0.45,
         "MP1": 0.42, "MP2": 0.60, "MP3": 0.70, "MP4": 0.90, "MP5": 0.50}


def test_unequal_widths_stay_drc_clean(tmp_path):
    copy = _copy(tmp_path)
    for cell in ("mi_majb_1", "mi_prio_1"):
        path = copy / "cells" / cell / "sizing.toml"
        lines = [line for line in path.read_text().splitlines() if line.split(" = ")[0] not in MIXED]
        lines += [f"{name} = {width:.2f}" for name, width in MIXED.items()]
        path.write_text("\n".join(lines) + "\n")
    _build(copy, "gds")
    _run([sys.executable, "-m", "mirrorcarrysizer", "lef", "mi_majb_1", "mi_prio_1", "--out", "lef"], copy)
    checks = _signoff(copy, "drc")
    assert checks["drc"]["status"] == "pass", checks["drc"]
