"""Review cases against the sizing loop as built."""

import dataclasses
import os
import stat
from pathlib import Path

import pytest

from mirrorcarrysizer import cli, compare, extract, liberty
from mirrorcarrysizer.cell import record
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.characterise import session
from mirrorcarrysizer.characterise.settings import CharacteriseError
from mirrorcarrysizer.sizing import bench, loop, spec

from made_up_edges import TT, measured as made_up

ROOT = Path(__file__).resolve().parents[1]
CELL = "mi_majb_1"



# The search

def _stubbed(monkeypatch):
    """Draw and measure replaced by a made-up cell, so the search runs without Magic or ngspice.
    The made-up B shrinks as the p groups grow, so the p groups want to pass the top of their range."""
    cell = record.resolve(CELL)
    state = cell.sensitising("A")[0]
    drawn = {}

    def draw(self, groups, folder):
        folder.mkdir(parents=True)
        drawn[folder.name] = dict(groups)
        return folder / f"{CELL}.gds", 7

    def measure(self, gds, folder):
        groups = drawn[folder.name]
        strength = sum(width for name, width in groups.items() if name.startswith("p_"))
        balance = 0.3 - 0.05 * strength
        arcs = {(pin, output, corner): (0.2, 0.2 - balance)
                for pin, output in cell.pairs() for corner in ("tt", "ss")}
        return bench.Figures(arcs, {"tt": balance, "ss": balance},
                             {"tt": ("A", "Y", state), "ss": ("A", "Y", state)},
                             {"tt": 0.2, "ss": 0.3}, {"tt": 7.0, "ss": 6.0}, {"tt": 11.0, "ss": 12.0})

    monkeypatch.setattr(loop.Loop, "_draw", draw)
    monkeypatch.setattr(loop.Loop, "_measure", measure)
    return drawn


@pytest.mark.xfail(strict=True, reason="listed miss: the svt switch of a whole p strip is stage 4e "
                   "(signoff/pending spec:sizing:svt_switch)")
def test_search_offers_a_strip_switch_to_pfet_01v8(sized, monkeypatch):
    drawn = _stubbed(monkeypatch)
    search = loop.Loop(CELL, 1, sized, sized / "build" / "sizing")
    search.spec = dataclasses.replace(search.spec, iterations=1)
    search.run()

    # a candidate that switches a p strip names pfet_01v8 as its group's model
    assert len(drawn) > 1
    assert any(value == "pfet_01v8" for groups in drawn.values() for value in groups.values())


def test_nfet_below_the_model_bins_is_refused():
    # the kit draws 0.36 um nfets under areaid.sc, but the combined models bin nfet_01v8 from 0.42 um
    with pytest.raises(sizing_file.SizingError, match="MN1"):
        sizing_file.check(CELL, dict(spec.load(CELL, ROOT).start, MN1=0.36), "candidate")
    cell_spec = spec.load(CELL, ROOT)
    assert all(cell_spec.legal(group)[0] == 0.42 for group in cell_spec.groups)


# Figures

def _leakage(folder, runs, models, gmin):
    text = bench.deck(runs, models).replace(f"option gmin={bench.LEAKAGE_GMIN:g}", f"option gmin={gmin}")
    session.execute(folder, text, runs[0].fail)
    means = {}
    for run in runs:
        states, _ = session.collect(run)
        means[run.corner.name] = sum(states.values()) / len(states)
    return means


def test_leakage_is_the_devices_and_not_gmin(sized):
    search = loop.Loop(CELL, 1, sized, sized / "build" / "sizing")
    folder = sized / "build" / "leakage"
    gds, _ = search._draw(search.spec.group_widths(sizing_file.current(CELL)), folder / "cell")
    netlist = extract.extract(gds, CELL, folder / "cell", mode="pex")
    ports = extract.subcircuit_ports(netlist)[CELL]

    # leakage states only, at the loop's gmin, at a gmin a thousand times larger and at ngspice's default
    results = {}
    for gmin in (f"{bench.LEAKAGE_GMIN:g}", "1e-15", "1e-12"):
        runs = bench.plan(search.cell, search.spec, netlist, ports, search.corners, folder / gmin)
        for run in runs:
            run.transients = []
        results[gmin] = _leakage(folder / gmin, runs, search.settings.models, gmin)
    loops, low, default = results.values()
    for corner in loops:
        assert loops[corner] == pytest.approx(low[corner], rel=0.1), corner
        assert default[corner] > 1.4 * loops[corner], corner

    # at the default gmin the same runs give the committed Liberty's figure (nW)
    library = liberty.read(ROOT / "lib" / "mirrorcarry__tt_025C_1v80.lib")
    point = (search.spec.slew, search.spec.load)
    assert default["tt"] == pytest.approx(compare.figures(library, CELL, point).leakage, rel=0.01)


def test_own_load_edge_missing_is_named(sized):
    cell_spec = spec.load("mi_incb_1")
    cell = record.resolve("mi_incb_1")
    runs, measured = made_up(cell, cell_spec, lambda corner, pin, state, output, edge, load:
                             0.2 if edge == "rise" else 0.1, corners=(TT,))

    # CI to CO at its own 6.1 fF load gives two rising edges and no falling one
    own = next(result for result in measured["tt"][1] if result.run.loads["CO"] != cell_spec.load)
    own.switching["fall"] = dict(own.switching["rise"])
    with pytest.raises(CharacteriseError, match="CI to CO"):
        bench.figures(cell, cell_spec, runs, measured)


# Failures

def test_run_folder_under_cells_leaves_the_cell_alone(sized, tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    magic = tools / "magic"
    magic.write_text("#!/bin/sh\nexit 0\n")
    magic.chmod(magic.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    kept = {path.name: path.read_bytes() for path in (sized / "cells" / CELL).iterdir()}

    assert cli.main(["size", CELL, "-j", "1", "--out", "cells"]) == 1
    assert "would hold or lie in" in capsys.readouterr().err
    for name, text in kept.items():
        path = sized / "cells" / CELL / name
        assert path.is_file() and path.read_bytes() == text, name
