import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from mirrorcarrysizer import extract, lvs_kit, pcells, tech
from mirrorcarrysizer.sizing import spec
from mirrorcarrysizer.sizing.publish import publish
from mirrorcarrysizer.views import gds, lef, schematic

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1")

# Every group of every central cell at one nfet and one pfet total: each end of
# one and of two fingers, one finger beside two on the other strip, and the
# stacked groups at two fingers
SIZINGS = {
    "narrowest": (0.42, 0.42),
    "widest_one_finger": (0.65, 1.00),
    "narrowest_two_fingers": (0.84, 1.01),
    "widest_two_fingers": (1.30, 2.00),
    "p_two_n_one": (0.42, 2.00),
    "n_two_p_one": (1.30, 0.42),
    "stacked": (0.84, 1.16),
}


def _widths(cell, n_total, p_total):
    """Device widths with every group at its type's total, or at the group's largest below it."""
    cell_spec = spec.load(cell, ROOT)
    return cell_spec.widths({group.name: min(n_total if group.kind.startswith("nfet") else p_total, group.largest)
                             for group in cell_spec.groups})


def test_every_group_reaches_two_fingers():
    short = [f"{cell} {group.name} {group.largest:.2f}" for cell in CELLS for group in spec.load(cell, ROOT).groups
             if group.largest < {"nfet_01v8": 1.30, "pfet_01v8_hvt": 2.00}[group.kind]]
    assert not short


@pytest.fixture(scope="module", params=sorted(SIZINGS))
def drawn(request, tmp_path_factory):
    """The four cells at one sizing in a project copy, with their LEFs, judged by signoff's drc, lvs
    and abutment."""
    folder = tmp_path_factory.mktemp(request.param)
    for name in ("cells", "spec"):
        shutil.copytree(ROOT / name, folder / name)
    config = tomllib.loads((ROOT / "signoff" / "mirrorcarry.toml").read_text())
    lines = ['kind = "cells"', 'kit = "sky130"', f'name = "fingers_{request.param}"', "", "[library]",
             "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
             'layout = "build/gds/{cell}.gds"', 'schematic = "build/schematic/{cell}.spice"',
             'lef = ["lef/{cell}.lef"]']
    for entry in config["cell"]:
        lines += ["", "[[cell]]", f'name = "{entry["name"]}"', f'ports = "{entry["ports"]}"']
    (folder / "fingers.toml").write_text("\n".join(lines) + "\n")

    widths = {}
    for cell in CELLS:
        widths[cell] = _widths(cell, *SIZINGS[request.param])
        publish(cell, widths[cell], f"finger test, {request.param}", folder)
        path = gds.write(cell, folder / "build" / "gds", folder)
        schematic.netlist(cell, folder / "build" / "schematic", folder)
        lef.write(cell, path, folder / "lef" / f"{cell}.lef")
    result = subprocess.run(["signoff", "run", "fingers.toml", "--only", "drc,lvs,abutment"], cwd=folder,
                            capture_output=True, text=True)
    return folder, widths, result


@pytest.mark.parametrize("check", ["drc", "lvs", "abutment"])
def test_signoff_passes_the_drawn_check(drawn, check):
    _, _, result = drawn
    assert re.search(rf"^PASS\s+{check}\s+(\d+) of \1 items passed", result.stdout, re.M), result.stdout
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_fingers_add_up_to_the_totals(drawn, cell):
    folder, widths, _ = drawn
    netlist = extract.extract(folder / "build" / "gds" / f"{cell}.gds", cell, folder / "extracted")
    kinds = pcells.definition(cell).device_types()
    for kind in set(kinds.values()):
        found = [float(word[2:]) for statement in extract.statements(netlist.read_text())
                 if f"sky130_fd_pr__{kind}" in statement.split() for word in statement.split() if word.startswith("w=")]
        totals = [widths[cell][name] for name in kinds if kinds[name] == kind]
        assert sum(found) == pytest.approx(sum(totals), abs=1e-6), kind
        assert len(found) == sum(len(tech.fingers(kind, total)) for total in totals), kind


def _nets(netlist, cell):
    """Nets of a flat subcircuit: every node of every device line, and the ports."""
    found = set(extract.subcircuit_ports(netlist)[cell])
    for statement in extract.statements(Path(netlist).read_text()):
        words = statement.split()
        if words and words[0][0] in "XxMm" and not words[0].startswith(".") and len(words) > 5:
            found |= set(words[1:5])
    return found


@pytest.mark.parametrize("drawn", ["stacked"], indirect=True)
@pytest.mark.parametrize("cell", CELLS)
def test_stacked_fingers_match_with_one_net_a_node(drawn, cell):
    folder, _, _ = drawn
    result = lvs_kit.check(cell, folder)
    assert result.passed, result.message()
    layout = extract.extract(folder / "build" / "gds" / f"{cell}.gds", cell, folder / "nets", mode="lvs")
    assert len(_nets(layout, cell)) == len(_nets(folder / "build" / "schematic" / f"{cell}.spice", cell))


# Each group alone at the edges of the hole, of two fingers and of the group's range
EDGES = {"nfet_01v8": (0.65, 0.66, 0.83, 0.84, 1.30, 1.31), "pfet_01v8_hvt": (2.00, 2.01, 2.08)}
HOLE = (0.66, 0.83)


@pytest.mark.parametrize("cell", CELLS)
def test_each_group_at_the_edges_is_drawn_or_refused_by_name(cell):
    cell_spec = spec.load(cell, ROOT)
    start = cell_spec.group_widths(cell_spec.start)
    for group in cell_spec.groups:
        for width in EDGES[group.kind]:
            groups = dict(start, **{group.name: width})
            if width not in HOLE and width <= group.largest:
                layout = cell_spec.draw(groups)
                assert pcells.sites(layout) >= 1
                continue
            reason = "cannot be drawn" if width in HOLE else "past the group's largest"
            with pytest.raises(spec.SizingError, match=rf"{cell} group {group.name} at {width} um: .*{reason}"):
                cell_spec.draw(groups)
