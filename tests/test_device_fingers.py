import re
import shutil
import subprocess

import klayout.db as db
import pytest

from mirrorcarrysizer import extract, pcells, tech
from mirrorcarrysizer.views import lef

DIFF = (65, 20)
POLY = (66, 20)
TYPES = ("nfet_01v8", "pfet_01v8_hvt")

# Each end of every finger count up to 3.00 um, and 2.08 um, the first pfet total
# whose three fingers differ
JUDGED = {
    "nfet_01v8": (0.42, 0.65, 0.84, 1.30, 1.31, 1.95, 1.96, 2.60, 2.61, 3.00),
    "pfet_01v8_hvt": (0.42, 1.00, 1.01, 2.00, 2.01, 2.08, 3.00),
}


def _name(kind, width):
    return f"{kind}_w{round(width * 100):03d}"


def _gates(layout):
    """Gate widths in um, left to right."""
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    boxes = sorted((polygon.bbox() for polygon in (diff & poly).merged().each()), key=lambda box: box.left)
    return [box.height() / 1000 for box in boxes]


@pytest.mark.parametrize("kind", TYPES)
def test_every_total_is_drawn_as_its_fingers(kind):
    for width in tech.legal_widths(kind, 3.00):
        layout = pcells.draw_device(kind, width)
        gates = _gates(layout)
        assert sorted(gates, reverse=True) == pytest.approx(tech.fingers(kind, width)), width
        assert sum(gates) == pytest.approx(width), width
        assert pcells.sites(layout) >= 1


@pytest.mark.parametrize("kind, width", [("nfet_01v8", 0.66), ("nfet_01v8", 0.83), ("pfet_01v8_hvt", 0.41)])
def test_a_total_that_cannot_be_drawn_is_refused(kind, width):
    with pytest.raises(tech.IllegalWidth, match=f"{kind}: width {width}"):
        pcells.draw_device(kind, width)


@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """The judged totals as row cells, with LEFs, and signoff's drc run on them."""
    folder = tmp_path_factory.mktemp("devices")
    names = []
    for kind, widths in JUDGED.items():
        for width in widths:
            name = _name(kind, width)
            gds = folder / "gds" / f"{name}.gds"
            gds.parent.mkdir(exist_ok=True)
            pcells.draw_device(kind, width, name).write(str(gds))
            layout, top = lef.read(gds, name)
            (folder / "lef").mkdir(exist_ok=True)
            (folder / "lef" / f"{name}.lef").write_text(lef.macro(layout, top, ["VGND", "VNB", "VPB", "VPWR"], [], []))
            names.append(name)
    cells = ", ".join(f'"{name}"' for name in names)
    (folder / "devices.toml").write_text(
        f'kind = "cells"\nkit = "sky130"\nname = "devices"\n\n[library]\ncells = [{cells}]\n'
        f'layout = "gds/{{cell}}.gds"\nschematic = ""\nlef = ["lef/{{cell}}.lef"]\n')
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "run", "devices.toml", "--only", "drc"], cwd=folder,
                            capture_output=True, text=True)
    return folder, names, result


def test_signoff_drc_passes_every_judged_total(judged):
    _, names, result = judged
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(rf"^PASS\s+drc\s+{len(names)} of {len(names)} items passed", result.stdout, re.M), result.stdout


@pytest.mark.parametrize("kind, width", [(kind, width) for kind, widths in JUDGED.items() for width in widths])
def test_extracted_fingers_add_up_to_the_total(judged, kind, width):
    folder, _, _ = judged
    name = _name(kind, width)
    netlist = extract.extract(folder / "gds" / f"{name}.gds", name, folder / "extracted")
    found = [float(word[2:]) for statement in extract.statements(netlist.read_text())
             if f"sky130_fd_pr__{kind}" in statement.split() for word in statement.split() if word.startswith("w=")]
    assert len(found) == len(tech.fingers(kind, width))
    assert sum(found) == pytest.approx(width, abs=1e-6)
