"""Changed copies of the project whose signoff verdict a test states directly."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mirrorcarrysizer import pcells

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mirrorcarry.toml"
CELLS = sorted(pcells.CELLS)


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
        _run([sys.executable, "-m", "mirrorcarrysizer", view, *CELLS], copy)


def test_req_grant_bridge_is_drc_clean(tmp_path):
    copy = _copy(tmp_path)
    _patch(copy, "tests/faults/prio_req_grant_bridge.patch")
    _build(copy, "gds")
    checks = _signoff(copy, "drc")
    assert checks["drc"]["status"] == "pass", checks["drc"]


# Patches that lvs must still pass
STILL_MATCH = {
    "source_drain_swapped": ("tests/cases/majb_source_drain_swapped.patch", "mi_majb_1", "XMN3 x C Y VNB"),
    "req_hi_swapped": ("tests/faults/prio_req_hi_swapped.patch", "mi_prio_1", "XMN1 n1 HI VGND VNB"),
}


@pytest.mark.parametrize("case", sorted(STILL_MATCH))
def test_patched_copy_still_matches(tmp_path, case):
    patch, cell, line = STILL_MATCH[case]
    copy = _copy(tmp_path)
    _patch(copy, patch)
    _build(copy, "gds", "schematic")
    assert line in (copy / "build" / "schematic" / f"{cell}.spice").read_text()
    checks = _signoff(copy, "lvs")
    assert checks["lvs"]["status"] == "pass", checks["lvs"]


# Unequal neighbours, one finger each
N_WIDTHS = [0.42, 0.50, 0.55, 0.60, 0.45, 0.65, 0.52, 0.58]
P_WIDTHS = [0.42, 0.60, 0.70, 0.90, 0.50, 1.00, 0.80, 0.65]


def _mixed(cell):
    widths, counts = {}, {"n": 0, "p": 0}
    for name, kind, _, _ in pcells.definition(cell).devices:
        polarity = "n" if kind.startswith("nfet") else "p"
        table = N_WIDTHS if polarity == "n" else P_WIDTHS
        widths[name] = table[counts[polarity] % len(table)]
        counts[polarity] += 1
    return widths


def test_unequal_widths_stay_clean(tmp_path):
    copy = _copy(tmp_path)
    for cell in CELLS:
        mixed = _mixed(cell)
        path = copy / "cells" / cell / "sizing.toml"
        lines = [line for line in path.read_text().splitlines() if line.split(" = ")[0] not in mixed]
        lines += [f"{name} = {width:.2f}" for name, width in mixed.items()]
        path.write_text("\n".join(lines) + "\n")

        # The schematic takes the same widths, as the sizing loop's publish step will write them
        schematic = copy / "cells" / cell / f"{cell}.sch"
        text = schematic.read_text()
        for name, width in mixed.items():
            text, count = re.subn(rf"(name={name}\nW=)[0-9.]+", rf"\g<1>{width:.2f}", text)
            assert count == 1, f"{cell} {name}: no W attribute in {schematic.name}"
        schematic.write_text(text)

    _build(copy, "gds", "schematic")
    _run([sys.executable, "-m", "mirrorcarrysizer", "lef", *CELLS, "--out", "lef"], copy)
    checks = _signoff(copy, "drc,lvs")
    assert checks["drc"]["status"] == "pass", checks["drc"]
    assert checks["lvs"]["status"] == "pass", checks["lvs"]
