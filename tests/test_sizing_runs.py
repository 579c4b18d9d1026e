import os
import re
import shutil
import stat
import tomllib
from pathlib import Path

import pytest

from mirrorcarrysizer import cli, compare, extract, liberty
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.characterise import session
from mirrorcarrysizer.sizing import bench, loop

ROOT = Path(__file__).resolve().parents[1]
CELL = "mi_majb_1"
SOURCES = ("cells", "spec")
KEPT = ("cells/mi_majb_1/sizing.toml", "cells/mi_majb_1/mi_majb_1.sch", "cells/mi_majb_1/sizing.csv")

# The --iterations of the flipped_balance_sign fault in signoff/mirrorcarry.toml
ITERATIONS = 3


def _copy(folder, iterations=None):
    for name in SOURCES:
        shutil.copytree(ROOT / name, folder / name)
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "mirrorcarry.limits.toml", folder / "signoff")
    if iterations is None:
        return folder
    path = folder / "spec" / "sizing.toml"
    text = path.read_text()
    old = f"[{CELL}]\niterations = "
    assert old in text
    head, tail = text.split(old, 1)
    path.write_text(head + old + str(iterations) + tail[tail.index("\n"):])
    return folder


def _jobs():
    return min(2, len(os.sched_getaffinity(0)))


@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    """Two loops on mi_majb_1 from its starting widths, each in a copy of its own and capped as the fault is."""
    found = []
    for name in ("first", "second"):
        folder = _copy(tmp_path_factory.mktemp(name))
        found.append((folder, loop.Loop(CELL, _jobs(), folder, folder / "build" / "sizing", ITERATIONS)))
        found[-1][1].log = found[-1][1].run()
    return found


@pytest.fixture(scope="module")
def from_committed(tmp_path_factory):
    """One iteration on mi_majb_1 from its committed widths, where every pfet group stands at 1.00 um."""
    folder = _copy(tmp_path_factory.mktemp("committed"))
    search = loop.Loop(CELL, _jobs(), folder, folder / "build" / "sizing", 1, start=sizing_file.current(CELL, folder))
    search.log = search.run()
    return search


def test_one_iteration_measures_a_second_pfet_finger(from_committed):
    p_groups = [group.name for group in from_committed.spec.groups if group.kind.startswith("pfet")]
    assert all(from_committed.start.groups[name] == 1.00 for name in p_groups)
    fingered = [point for point in from_committed.points.values()
                if any(point.groups[name] > 1.00 for name in p_groups)]
    assert fingered, "no candidate took a pfet group past one finger"
    for point in fingered:
        assert point.figures.B > 0 and point.figures.D > 0 and point.sites >= from_committed.start.sites


def _rows(text):
    lines = text.splitlines()
    header = lines[1].split(",")
    wall = header.index("wall_s")
    return [line.split(",")[:wall] for line in lines]


def test_two_runs_write_equal_logs(two_runs):
    (_, first), (_, second) = two_runs
    assert len(first.log.rows) == ITERATIONS + 1
    assert _rows(first.log.text()) == _rows(second.log.text())
    assert first.log.rows[-1]["J"] < first.log.rows[0]["J"]


def test_fault_runs_the_same_iterations():
    config = tomllib.loads((ROOT / "signoff" / "mirrorcarry.toml").read_text())
    fault, = [entry for entry in config["fault"] if entry["name"] == "flipped_balance_sign"]
    assert re.search(rf"\bsize {CELL} --iterations {ITERATIONS}\b", fault["build"]), fault["build"]


def _kept(run, row):
    """The point whose widths a row of the log holds."""
    found = [point for point in run.points.values()
             if all(f"{width:.2f}" == row[f"w_{group}"] for group, width in point.groups.items())]
    assert len(found) == 1, row["iteration"]
    return found[0]


def test_loop_deck_has_no_lib_line(two_runs):
    """The loop's own session loads the ss section's files one by one, not through `.lib`."""
    folder, _ = two_runs[0]
    text = (folder / "build" / "sizing" / CELL / "candidate_0000" / "ngspice" / "session.sp").read_text()
    assert not [line for line in text.splitlines() if line.strip().lower().startswith(".lib")]
    assert "parameters_fet_ss.spice" in text and "parameters_fet_tt.spice" not in text


def test_loop_lowers_balance_at_every_corner(two_runs):
    """The unpatched loop lowers B within the fault's iterations, so a rise in the fault's copy comes from the sign."""
    _, run = two_runs[0]
    start, last = _kept(run, run.log.rows[0]), _kept(run, run.log.rows[-1])
    assert run.log.rows[-1]["iteration"] == str(ITERATIONS)
    assert last.figures.B < start.figures.B
    for corner in run.corners:
        assert last.figures.balance[corner.name] < start.figures.balance[corner.name], corner.name


def test_loop_session_equals_a_tt_deck(two_runs):
    """Every figure at tt from the loop's ss-then-tt session, against a deck that loads tt alone."""
    folder, run = two_runs[0]
    netlist, = (folder / "build" / "sizing" / CELL / "candidate_0000").glob("extract-pex-*/mi_majb_1.spice")
    ports = extract.subcircuit_ports(netlist)[CELL]
    tt = run.settings.corners["tt"]
    alone = bench.plan(run.cell, run.spec, netlist, ports, [tt], folder / "build" / "tt_alone")
    text = bench.deck(alone, run.settings.models)
    assert "parameters_fet_tt.spice" in text and "parameters_fet_ss.spice" not in text and "alterparam" not in text
    session.execute(alone[0].folder, text, alone[0].fail)
    figures = bench.figures(run.cell, run.spec, alone, {"tt": session.collect(alone[0])})

    start = run.start.figures
    assert start.worst["tt"] == figures.worst["tt"]
    for pin, output in run.cell.pairs():
        assert start.arcs[pin, output, "tt"] == pytest.approx(figures.arcs[pin, output, "tt"], rel=0.005)
    for name in ("balance", "delay", "energy", "leakage"):
        assert getattr(start, name)["tt"] == pytest.approx(getattr(figures, name)["tt"], rel=0.005), name


def test_loop_agrees_with_the_tt_liberty(tmp_path):
    """Every arc at the committed widths against lib/ at the reference point, within 1%: a netlist
    without wiring capacitance is 3% to 6% faster, and a swapped edge is off by more than half."""
    folder = _copy(tmp_path, iterations=1)
    run = loop.Loop(CELL, _jobs(), folder, folder / "build" / "sizing")
    current = sizing_file.current(CELL, folder)
    point, = run.evaluate([run.spec.group_widths(current)])
    library = liberty.read(ROOT / "lib" / "mirrorcarry__tt_025C_1v80.lib")
    figures = compare.figures(library, CELL, (run.spec.slew, run.spec.load))
    assert len(figures.arcs) == 3
    for arc in figures.arcs:
        rise, fall = point.figures.arcs[arc.pin, arc.output, "tt"]
        assert rise == pytest.approx(arc.rise, rel=0.01), arc
        assert fall == pytest.approx(arc.fall, rel=0.01), arc

    # the loop's leakage runs at a gmin of its own, so it is held to the Liberty in test_sizing_review.py
    assert point.sites * loop.SITE_AREA == pytest.approx(figures.area)


def test_publish_takes_the_last_row(two_runs):
    folder, run = two_runs[0]
    log = folder / "cells" / CELL / "sizing.csv"
    log.write_text(run.log.text())
    cwd = Path.cwd()
    os.chdir(folder)
    try:
        assert cli.main(["publish", CELL]) == 0
        widths = sizing_file.current(CELL)
    finally:
        os.chdir(cwd)
    last = run.log.rows[-1]
    assert widths == run.spec.widths({group.name: float(last[f"w_{group.name}"]) for group in run.spec.groups})
    assert f"iteration {ITERATIONS} of sizing.csv" in (folder / "cells" / CELL / "sizing.toml").read_text()


# Failures leave the committed files as they were

def _tool(folder, name, text):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{text}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.fixture
def broken(tmp_path, monkeypatch):
    folder = _copy(tmp_path / "project", iterations=2)
    (folder / "cells" / CELL / "sizing.csv").write_text("# an earlier log\niteration\n0\n")
    before = {name: (folder / name).read_bytes() for name in KEPT}
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.chdir(folder)
    yield folder, tools
    for name in KEPT:
        assert (folder / name).read_bytes() == before[name], name
    assert not list((folder / "cells" / CELL).glob("*.new")), "a half-written file is left"


# A Magic that writes no netlist, and an ngspice that fails
@pytest.mark.parametrize("tool, script, expected", [
    ("magic", "exit 0", "no netlist"),
    ("ngspice", "echo 'Error: no such vector'; exit 1", "ngspice failed"),
])
def test_failed_tool_stops_the_loop(broken, monkeypatch, capsys, tool, script, expected):
    _, tools = broken
    _tool(tools, tool, script)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    assert cli.main(["size", CELL, "-j", "1"]) == 1
    error = capsys.readouterr().err
    assert "candidate (n_generate 0.65" in error and expected in error


def test_garbled_spec_stops_the_loop(broken, capsys):
    folder, _ = broken
    path = folder / "spec" / "sizing.toml"
    path.write_text(path.read_text().replace("w_area = 0.25", "w_area = ", 1))
    assert cli.main(["size", CELL, "-j", "1"]) == 1
    assert "TOML" in capsys.readouterr().err
