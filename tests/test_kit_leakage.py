import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mirrorcarrysizer import compare, liberty, pcells
from mirrorcarrysizer.cell import functions
from mirrorcarrysizer.characterise import leakage_states, settings, simulate_leakage
from mirrorcarrysizer.characterise.settings import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
OURS = "mi_majb_1"
KIT = "sky130_fd_sc_hd__maj3_1"
DEMO_PORTS = "A B VGND VNB VPB VPWR Y"


def _project(root):
    shutil.copytree(ROOT / "spec", root / "spec")
    (root / "signoff").mkdir()
    shutil.copy(ROOT / settings.LIMITS, root / settings.LIMITS)
    (root / "build" / "extracted").mkdir(parents=True)
    return root


# Cross-check against our Liberty and an earlier run on maj3_1

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Leakage of mi_majb_1 and maj3_1 at tt, ours from make cells and the kit's extracted here."""
    root = _project(tmp_path_factory.mktemp("leakage"))
    extracted = root / "build" / "extracted"
    ours = ROOT / "build" / "extracted" / f"{OURS}.spice"
    if not ours.is_file():
        pytest.fail(f"no extracted netlist {ours}; run make cells first")
    shutil.copy(ours, extracted)

    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run([signoff, "extract", "signoff/mirrorcarry.toml", KIT, "-j", "1",
                             "--out", str(root / "extract-kit"), "--to", str(extracted)],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract {KIT} failed: {(result.stdout + result.stderr)[-400:]}"

    found = settings.load(root)
    tt = found.corners["tt"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {cell: pool.submit(simulate_leakage, cell, tt, ("A", "B", "C"), found, root, root / "runs")
                for cell in (OURS, KIT)}
        return {cell: run.result() for cell, run in runs.items()}


def test_our_cell_agrees_with_our_liberty(simulated):
    library = liberty.read(ROOT / "lib" / "mirrorcarry__tt_025C_1v80.lib")
    written = float(library.find("cell", OURS).attributes["cell_leakage_power"])
    mean, states = simulated[OURS]
    assert len(states) == 8
    assert mean == pytest.approx(written, rel=0.03)


def test_kit_cell_near_its_earlier_run(simulated):
    # our leakage runs on the extracted maj3_1 gave 22.7 pW at tt when the gap to the kit's 2.09 pW was found
    mean, states = simulated[KIT]
    assert len(states) == 8
    assert mean == pytest.approx(0.0227, rel=0.03)


# Runs against a stand-in ngspice

def _demo(root, ports=DEMO_PORTS):
    (root / "build" / "extracted" / "demo.spice").write_text(f".subckt demo {ports}\n.ends\n")


def _fake_ngspice(root, monkeypatch, files):
    """An ngspice on PATH that writes the given files into its run folder and nothing else."""
    folder = root / "fake"
    folder.mkdir()
    lines = ["#!/bin/sh"]
    for name, text in files.items():
        lines.append(f"printf '{text}' > {name}")
    script = folder / "ngspice"
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def _currents(drain, well):
    return f" vgnd i(vvpwr) i(vvpb)\\n 0.0 {drain!r} {well!r}\\n"


def _run(root, inputs=("A", "B")):
    found = settings.load(root)
    return simulate_leakage("demo", found.corners["tt"], inputs, found, root, root / "runs")


def test_mean_by_hand(tmp_path, monkeypatch):
    root = _project(tmp_path)
    _demo(root)

    # state k draws (k + 1) pA from VPWR and 0.5 pA from VPB, so (k + 1.5) pA at 1.8 V
    _fake_ngspice(root, monkeypatch, {f"leakage_{k}.txt": _currents(-(k + 1) * 1e-12, -0.5e-12)
                                      for k in range(4)})
    mean, states = _run(root)
    assert mean == pytest.approx(1.8 * 3.0e-3, rel=1e-9)
    assert states[("A", 0), ("B", 1)] == pytest.approx(1.8 * 2.5e-3, rel=1e-9)
    assert states[("A", 1), ("B", 0)] == pytest.approx(1.8 * 3.5e-3, rel=1e-9)

    deck = (root / "runs" / "demo" / "tt" / "session.sp").read_text()
    assert deck.count("\nop\n") == 4
    assert "alter vin_a dc=1.8\nalter vin_b dc=0\nop\nwrdata leakage_2.txt i(vvpwr) i(vvpb)" in deck
    assert "set num_threads=1" in deck and "\ntran " not in deck


def test_garbled_output_names_the_file_and_line(tmp_path, monkeypatch):
    root = _project(tmp_path)
    _demo(root)
    files = {f"leakage_{k}.txt": _currents(-1e-12, -1e-12) for k in range(4)}
    files["leakage_2.txt"] = " vgnd i(vvpwr) i(vvpb)\\n 0.0 -1.0e-12 nan-ish\\n"
    _fake_ngspice(root, monkeypatch, files)
    with pytest.raises(CharacteriseError, match=r"^demo at tt, leakage run: leakage_2\.txt line 2: "
                                                r"'0\.0 -1\.0e-12 nan-ish' is not a number$"):
        _run(root)


def test_missing_output_file_is_named(tmp_path, monkeypatch):
    root = _project(tmp_path)
    _demo(root)
    _fake_ngspice(root, monkeypatch, {f"leakage_{k}.txt": _currents(-1e-12, -1e-12) for k in (0, 1, 3)})
    with pytest.raises(CharacteriseError, match=r"^demo at tt, leakage run: ngspice wrote no leakage_2\.txt$"):
        _run(root)


def test_missing_supply_column_is_named(tmp_path, monkeypatch):
    root = _project(tmp_path)
    _demo(root)
    files = {f"leakage_{k}.txt": _currents(-1e-12, -1e-12) for k in range(4)}
    files["leakage_0.txt"] = " vgnd i(vvpwr)\\n 0.0 -1e-12\\n"
    _fake_ngspice(root, monkeypatch, files)
    with pytest.raises(CharacteriseError, match=r"^demo at tt, leakage run: leakage_0\.txt lacks the supply currents$"):
        _run(root)


# Refusals before ngspice

def test_missing_netlist_is_named(tmp_path):
    root = _project(tmp_path)
    found = settings.load(root)
    tt = found.corners["tt"]
    with pytest.raises(CharacteriseError, match=rf"^{KIT}: no extracted netlist .*build/extracted/{KIT}\.spice; "
                                                r"run signoff extract first$"):
        compare.kit_leakage(root, found, [tt], {KIT: ("A", "B", "C")}, jobs=1)
    assert not (root / compare.RUNS).exists()


def test_netlist_without_a_pin_is_named(tmp_path):
    root = _project(tmp_path)
    _demo(root, ports="A VGND VNB VPB VPWR Y")
    with pytest.raises(CharacteriseError, match=r"^demo: the extracted netlist .*demo\.spice lacks port B$"):
        _run(root)


def test_netlist_without_a_supply_is_named(tmp_path):
    root = _project(tmp_path)
    _demo(root, ports="A B VGND VNB VPWR Y")
    with pytest.raises(CharacteriseError, match=r"^demo: the extracted netlist .*demo\.spice lacks port VPB$"):
        _run(root)


# Input states

def test_states_of_three_inputs():
    states = leakage_states(("A1", "A2", "B1"))
    assert len({state for _, state in states}) == 8
    assert states[0] == ("leakage_0", (("A1", 0), ("A2", 0), ("B1", 0)))
    assert states[6] == ("leakage_6", (("A1", 1), ("A2", 1), ("B1", 0)))


def test_states_follow_the_truth_table_of_our_cells():
    for cell in ("mi_majb_1", "mi_prio_1"):
        states = leakage_states(pcells.definition(cell).inputs())
        bits = [tuple(level for _, level in state) for _, state in states]
        assert bits == [row[0] for row in functions.truth_table(cell, ROOT)]
