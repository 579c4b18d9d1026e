import dataclasses
from pathlib import Path

import pytest

from mirrorcarrysizer import cli
from mirrorcarrysizer.cell import record
from mirrorcarrysizer.cell import widths as sizing_file
from mirrorcarrysizer.characterise.settings import Corner
from mirrorcarrysizer.sizing import bench, loop, spec

from made_up_edges import SS, TT, measured as made_up

CELL = "mi_majb_1"


def _edit(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new, 1))


# The spec

def test_every_central_cell_has_a_spec(sized):
    for cell in ("mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1"):
        cell_spec = spec.load(cell)
        devices = [device for group in cell_spec.groups for device in group.devices]
        assert sorted(devices) == sorted(record.resolve(cell).device_types())
        assert {(arc.pin, arc.output) for arc in cell_spec.arcs} == set(record.resolve(cell).pairs())


# Damaged specs: the text replaced, its replacement, what the error names
@pytest.mark.parametrize("old, new, names", [
    ('devices = ["MN4", "MN5"]', 'devices = ["MN4", "MN9"]', "mi_majb_1 group.n_generate.devices.*MN9"),
    ('devices = ["MN4", "MN5"]', 'devices = []', "mi_majb_1 group.n_generate.devices.*empty"),
    ('devices = ["MN4", "MN5"]', 'devices = ["MN4"]', "mi_majb_1 group.*MN5 in no group"),
    ('devices = ["MN4", "MN5"]', 'devices = ["MN4", "MP5"]', "mi_majb_1 group.n_generate.devices.*mixes"),
    ('pin = "A"\noutput = "Y"', 'pin = "D"\noutput = "Y"', r"mi_majb_1 arc\[0\].pin.*'D'"),
    ('pin = "A"\noutput = "Y"', 'pin = "A"\noutput = "Z"', r"mi_majb_1 arc\[0\].output.*'Z'"),
    ('pin = "A"\noutput = "Y"', 'pin = "B"\noutput = "Y"', r"mi_majb_1 arc\[1\].*twice"),
    ("weight = 2.0", "weight = -0.5", r"mi_majb_1 arc\[2\].weight"),
    ("w_energy = 0.25", "w_energy = -0.25", "mi_majb_1 objective.w_energy"),
    ("w_energy = 0.25\n", "", "mi_majb_1 objective.w_energy.*missing"),
    ("bound_ps = 20\n", "", "mi_majb_1 objective.bound_ps.*missing"),
    ("penalty = 1.0", 'penalty = "high"', "mi_majb_1 objective.penalty"),
    ("iterations = 20", "iterations = 0", "mi_majb_1 iterations"),
])
def test_damaged_spec_is_refused(sized, old, new, names):
    _edit("spec/sizing.toml", old, new)
    with pytest.raises(sizing_file.SizingError, match=names):
        spec.load(CELL)


def test_garbled_spec_is_refused(sized):
    Path("spec/sizing.toml").write_text("[mi_majb_1\niterations = ")
    with pytest.raises(sizing_file.SizingError, match="TOML"):
        spec.load(CELL)


def test_arc_of_no_dependence_is_refused(sized):
    _edit("spec/sizing.toml", 'pin = "REQ"\noutput = "GRANT"', 'pin = "REQ"\noutput = "GRANT"\nload_pf = 0')
    with pytest.raises(sizing_file.SizingError, match=r"mi_prio_1 arc\[2\].load_pf"):
        spec.load("mi_prio_1")


# Widths and steps

@pytest.mark.parametrize("device, width", [("MN1", 0.41), ("MN1", 0.66), ("MN1", 0.83), ("MP1", 2.01)])
def test_width_past_each_end_is_refused(sized, device, width):
    widths = dict(spec.load(CELL).start, **{device: width})
    with pytest.raises(sizing_file.SizingError, match=device):
        sizing_file.check(CELL, widths, "candidate")


def _group(kind):
    return next(group for group in spec.load(CELL).groups if group.kind == kind)


# Steps on the legal totals: across the nfet hole both ways, onto a second pfet
# finger and back, and held at each end of a group's range
@pytest.mark.parametrize("kind, width, delta, expected", [
    ("nfet_01v8", 0.65, 0.16, 0.84), ("nfet_01v8", 0.84, -0.16, 0.65),
    ("nfet_01v8", 0.65, 0.01, 0.84), ("nfet_01v8", 0.84, -0.01, 0.65),
    ("nfet_01v8", 0.64, 0.01, 0.65), ("nfet_01v8", 0.85, -0.01, 0.84),
    ("nfet_01v8", 0.57, 0.16, 0.84), ("nfet_01v8", 0.92, -0.16, 0.65),
    ("nfet_01v8", 0.42, -0.01, None), ("nfet_01v8", 1.30, 0.01, None), ("nfet_01v8", 1.22, 0.16, 1.30),
    ("pfet_01v8_hvt", 1.00, 0.01, 1.01), ("pfet_01v8_hvt", 1.01, -0.01, 1.00),
    ("pfet_01v8_hvt", 1.00, 0.16, 1.16), ("pfet_01v8_hvt", 2.00, 0.16, None),
])
def test_steps_stay_on_the_legal_totals(sized, kind, width, delta, expected):
    assert loop.move(width, delta, spec.load(CELL).legal(_group(kind))) == expected


def test_no_step_lands_in_the_hole(sized):
    legal = spec.load(CELL).legal(_group("nfet_01v8"))
    for width in legal:
        for step in loop.STEPS:
            for sign in (1, -1):
                found = loop.move(width, sign * step, legal)
                assert found is None or not 0.655 < found < 0.835, (width, sign * step, found)


def test_legal_totals_reach_the_groups_largest(sized):
    cell_spec = spec.load(CELL)
    nfets, pfets = cell_spec.legal(_group("nfet_01v8")), cell_spec.legal(_group("pfet_01v8_hvt"))
    assert (nfets[0], nfets[-1], pfets[0], pfets[-1]) == (0.42, 1.30, 0.42, 2.00)
    assert 0.65 in nfets and 0.84 in nfets and not [w for w in nfets if 0.655 < w < 0.835]


@pytest.mark.parametrize("old, new, names", [
    ("max = 1.30", "max = 0.75", "n_generate.max.*0.75 um cannot be drawn"),
    ("max = 1.30", 'max = "wide"', "n_generate.max.*'wide'"),
    ("max = 1.30", "max = 0.42", "n_generate.max.*below the starting width"),
    ("max = 1.30\n", "", "n_generate.max.*None"),
    ("max = 1.30", "max = 1.30\nmin = 0.42", "n_generate.*unknown key min"),
])
def test_damaged_group_bound_is_refused(sized, old, new, names):
    _edit("spec/sizing.toml", old, new)
    with pytest.raises(sizing_file.SizingError, match=names):
        spec.load(CELL)


@pytest.mark.parametrize("group, width, names", [
    ("n_carry", 0.66, "group n_carry at 0.66 um.*cannot be drawn"),
    ("n_carry", 1.31, "group n_carry at 1.31 um.*past the group's largest"),
    ("p_carry", 2.01, "group p_carry at 2.01 um.*past the group's largest"),
])
def test_refused_candidate_names_its_group(sized, group, width, names):
    cell_spec = spec.load(CELL)
    groups = dict(cell_spec.group_widths(cell_spec.start), **{group: width})
    with pytest.raises(sizing_file.SizingError, match=names):
        cell_spec.draw(groups)


def test_a_total_past_the_cells_fingers_names_its_group(sized):
    # a largest of 1.31 um passes the spec, and the PCell's two-finger limit refuses it
    _edit("spec/sizing.toml", "max = 1.30", "max = 1.31")
    cell_spec = spec.load(CELL)
    groups = dict(cell_spec.group_widths(cell_spec.start), n_generate=1.31)
    with pytest.raises(sizing_file.SizingError, match="group n_generate at 1.31 um: mi_majb_1 MN[45]: "
                       "1.31 um needs 3 fingers, and this cell draws at most 2"):
        cell_spec.draw(groups)


def test_refused_candidate_stops_the_loop(sized, tmp_path):
    search = loop.Loop(CELL, out=tmp_path)
    groups = dict(search.spec.group_widths(search.spec.start), n_carry=0.70)
    with pytest.raises(sizing_file.SizingError, match="candidate .*could not be drawn.*n_carry at 0.7 um"):
        search.evaluate([groups])


# Figures from made-up edges

def _point(cell_spec, delay, sites=7):
    cell = record.resolve(cell_spec.cell)
    runs, measured = made_up(cell, cell_spec, delay)
    return loop.Point({}, sites, bench.figures(cell, cell_spec, runs, measured))


def _flat(rise=0.2, fall=0.1):
    return lambda corner, pin, state, output, edge, load: rise if edge == "rise" else fall


@pytest.mark.parametrize("order", [(0.05, 0.08), (0.08, 0.05)])
def test_balance_is_the_worst_state(sized, order):
    cell_spec = spec.load(CELL)
    states = record.resolve(CELL).sensitising("A")

    def delay(corner, pin, state, output, edge, load):
        difference = order[states.index(state)] if pin == "A" else 0.01
        return 0.1 + difference if edge == "rise" else 0.1

    figures = _point(cell_spec, delay).figures
    assert figures.B == pytest.approx(0.08)
    assert figures.worst["tt"] == ("A", "Y", states[order.index(0.08)])


@pytest.mark.parametrize("tt, ss", [(0.03, 0.06), (0.06, 0.03)])
def test_balance_is_the_worst_corner(sized, tt, ss):
    def delay(corner, pin, state, output, edge, load):
        return 0.1 + (tt if corner == "tt" else ss) if edge == "fall" else 0.1

    figures = _point(spec.load(CELL), delay).figures
    assert figures.balance == pytest.approx({"tt": tt, "ss": ss})
    assert figures.B == pytest.approx(0.06)


def test_balance_ignores_an_arcs_own_load(sized):
    cell_spec = spec.load("mi_incb_1")
    own = [arc for arc in cell_spec.arcs if arc.load != cell_spec.load]
    assert own, "mi_incb_1 names a load of its own for CI to CO"

    def delay(corner, pin, state, output, edge, load):
        if load != cell_spec.load:
            return 0.5 if edge == "rise" else 0.1
        return 0.11 if edge == "rise" else 0.1

    figures = _point(cell_spec, delay).figures
    assert figures.B == pytest.approx(0.01)
    assert figures.delay["tt"] > 0.11


def test_penalty_starts_past_the_bound():
    assert bench.balance_term(0.020, 0.020, 3.0) == 0.020
    assert bench.balance_term(0.019, 0.020, 3.0) == 0.019
    assert bench.balance_term(0.021, 0.020, 3.0) == pytest.approx(0.021 + 3 * 0.001)


def test_arc_weight_changes_the_objective(sized):
    cell_spec = spec.load(CELL)

    def slow_carry(corner, pin, state, output, edge, load):
        return (0.3 if pin == "C" else 0.2) if edge == "rise" else 0.1

    start = _point(cell_spec, _flat())
    values = []
    for weight in (2.0, 5.0):
        arcs = tuple(dataclasses.replace(arc, weight=weight) if arc.pin == "C" else arc for arc in cell_spec.arcs)
        weighted = dataclasses.replace(cell_spec, arcs=arcs)
        point = _point(weighted, slow_carry)
        values.append(bench.objective(weighted, point, start))
    assert values[1] > values[0]


def test_objective_is_one_a_weight_at_the_start(sized):
    cell_spec = spec.load(CELL)
    start = _point(cell_spec, _flat())
    assert bench.objective(cell_spec, start, start) == pytest.approx(
        sum(cell_spec.weights.values()) + cell_spec.weights["w_balance"] * cell_spec.penalty
        * (0.1 - cell_spec.bound) / 0.1)


def test_objective_of_a_made_up_point(sized):
    """D 25% up, B halved, E and L 10% down and one site more, by hand: 1.25 + 0.5 + 1.5 x 0.9 + 8/7."""
    cell_spec = spec.load(CELL)
    cell_spec = dataclasses.replace(cell_spec, bound=0.0, penalty=0.0, weights={
        "w_delay": 1.0, "w_balance": 1.0, "w_energy": 1.0, "w_leakage": 0.5, "w_area": 1.0})
    start = _point(cell_spec, _flat(0.2, 0.1))
    point = _point(cell_spec, _flat(0.2125, 0.1625), sites=8)
    for name in ("energy", "leakage"):
        setattr(point.figures, name, {k: 0.9 * v for k, v in getattr(start.figures, name).items()})
    assert bench.objective(cell_spec, point, start) == pytest.approx(1.25 + 0.5 + 1.5 * 0.9 + 8 / 7)


def test_flipped_pin_edge_would_not_pass_as_balance(sized):
    """An output edge taken from the wrong pin edge shows as a missing edge, not a figure."""
    cell_spec = spec.load(CELL)
    cell = record.resolve(CELL)
    runs, measured = made_up(cell, cell_spec, _flat())
    result = measured["tt"][1][0]
    result.switching["rise"] = {output: -direction for output, direction in result.switching["rise"].items()}
    with pytest.raises(Exception, match="B=0, C=1 gave only a rise edge"):
        bench.figures(cell, cell_spec, runs, measured)


# The deck

def _library(folder):
    """A model library of two sections, each with a parameter and a file of its own."""
    for process in ("tt", "ss"):
        (folder / f"{process}.spice").write_text(f"* {process} models\n")
    sections = [f".lib {process}\n.param corner_factor=1 {process}_only=1\n.include {process}.spice\n.endl {process}\n"
                for process in ("tt", "ss")]
    path = folder / "models.lib"
    path.write_text("\n".join(sections))
    return path


def test_deck_loads_ss_once_and_reaches_tt_by_corner_factor(sized):
    cell = record.resolve(CELL)
    runs = bench.plan(cell, spec.load(CELL), "cell.spice", list(cell.ports), [TT, SS], "unused")
    text = bench.deck(runs, _library(sized))
    assert not [line for line in text.splitlines() if line.lower().startswith(".lib")]
    assert text.count(".param corner_factor=1 ss_only=1") == 1 and "tt_only" not in text
    assert text.count(".include") == 2 and f'.include "{sized / "ss.spice"}"' in text
    tt = text.index("* corner tt")
    assert text.index("* corner ss") < tt < text.index("alterparam corner_factor=0") < text.index("reset")
    assert "option temp=25" in text[tt:] and "alter vvpwr dc=1.8" in text[tt:]


def test_deck_refuses_two_other_processes(sized):
    cell = record.resolve(CELL)
    ff = Corner("ff", "ff", 1.95, -40.0)
    runs = bench.plan(cell, spec.load(CELL), "cell.spice", list(cell.ports), [TT, SS, ff], "unused")
    with pytest.raises(Exception, match="one other process"):
        bench.deck(runs, "models.lib")


# The log

def test_missing_or_garbled_log_is_refused(sized):
    Path("cells/mi_majb_1/sizing.csv").unlink(missing_ok=True)
    with pytest.raises(sizing_file.SizingError, match="no sizing log"):
        loop.chosen(CELL)
    Path("cells/mi_majb_1/sizing.csv").write_text("# log\niteration,w_n_generate\n0,0.65,0.49\n")
    with pytest.raises(sizing_file.SizingError, match="row 0"):
        loop.chosen(CELL)
    Path("cells/mi_majb_1/sizing.csv").write_text("# log\niteration,w_n_generate\n0,0.65\n")
    with pytest.raises(sizing_file.SizingError, match="n_propagate"):
        loop.chosen(CELL)


@pytest.mark.parametrize("zero", ["balance", "leakage"])
def test_start_that_cannot_normalise_is_refused(sized, zero):
    run = loop.Loop(CELL, 1, ".", "build/sizing")
    start = _point(run.spec, _flat())
    setattr(start.figures, zero, {name: 0.0 for name in getattr(start.figures, zero)})
    run.evaluate = lambda candidates: [start]
    with pytest.raises(sizing_file.SizingError, match="cannot normalise"):
        run.run()
    assert not Path("cells/mi_majb_1/sizing.csv.new").exists()


# The iteration cap

@pytest.mark.parametrize("cap", [0, 21])
def test_cap_outside_the_spec_is_refused(sized, capsys, cap):
    assert spec.load(CELL).iterations == 20
    assert cli.main(["size", CELL, "--iterations", str(cap), "-j", "1"]) == 1
    error = capsys.readouterr().err
    assert f"{CELL}: a cap of {cap} iterations lies outside 1 to 20" in error
    assert not Path("build/sizing").exists()


@pytest.mark.parametrize("cap", [1, 20])
def test_cap_just_inside_the_spec_is_kept(sized, monkeypatch, cap):
    """Every iteration gains, so only the cap can stop the search."""
    start = _point(spec.load(CELL), _flat())
    calls = []

    def evaluate(self, candidates):
        calls.append(len(candidates))
        return [loop.Point(dict(groups), start.sites, start.figures, J=-len(calls)) for groups in candidates]

    monkeypatch.setattr(loop.Loop, "evaluate", evaluate)
    assert cli.main(["size", CELL, "--iterations", str(cap), "-j", "1"]) == 0
    rows = loop.read_log("cells/mi_majb_1/sizing.csv")
    assert [row["iteration"] for row in rows] == [str(number) for number in range(cap + 1)]
    assert "none" not in [row["move"] for row in rows]
    assert len(calls) == cap + 1
