import re
import shutil
import tomllib
from pathlib import Path

import pytest

from mirrorcarrysizer import tech
from mirrorcarrysizer.cell import arcs
from mirrorcarrysizer.characterise import drive_session, measure, session, settings, tables
from mirrorcarrysizer.views import liberty as liberty_view
from mirrorcarrysizer.characterise.settings import CharacteriseError, Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
GRID = tomllib.loads((ROOT / "spec" / "characterise.toml").read_text())
SLEWS = tuple(GRID["table"]["slews"])
LIGHT = tuple(GRID["table"]["light_loads"])
REFERENCE_SLEW = GRID["reference"]["slew"]
REFERENCE_LOAD = GRID["reference"]["load"]
LOADS = LIGHT + (0.02, 0.05, 0.1)
TT = Corner("tt", "tt", 1.8, 25)
STALE = Path("build/lib/mirrorcarry__tt_025C_1v80.lib")


def _edit(path, pattern, new):
    text, count = re.subn(pattern, new, Path(path).read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} in {path}"
    Path(path).write_text(text)


@pytest.fixture
def char_project(project):
    """The project copy with the limits and the LEF views that characterise reads."""
    shutil.copytree(ROOT / "lef", project / "lef")
    (project / "signoff").mkdir()
    shutil.copy(ROOT / settings.LIMITS, project / settings.LIMITS)
    return project


# Table lookup

def _product_table():
    return [[i * j for j in range(7)] for i in range(7)]


@pytest.mark.parametrize("slew, load", [
    (0.0099, LOADS[0]), (1.5001, LOADS[0]), (SLEWS[0], 0.00049), (SLEWS[0], LOADS[-1] * 1.0001),
])
def test_lookup_refuses_a_point_off_the_table(slew, load):
    """A slew or load just past either end of the table is refused."""
    with pytest.raises(CharacteriseError, match="outside the table"):
        tables.lookup(SLEWS, LOADS, _product_table(), slew, load)


def test_lookup_keeps_the_corners_of_the_table():
    """The ends of both indices are on the table and give the corner values."""
    values = _product_table()
    assert tables.lookup(SLEWS, LOADS, values, SLEWS[0], LOADS[0]) == 0
    assert tables.lookup(SLEWS, LOADS, values, SLEWS[-1], LOADS[-1]) == pytest.approx(36)


def test_lookup_is_bilinear_between_grid_points():
    """Halfway from slew 2 to 3 and a quarter from load 1 to 2 gives the weighted corners."""
    slew = (SLEWS[2] + SLEWS[3]) / 2
    load = LOADS[1] + 0.25 * (LOADS[2] - LOADS[1])

    # corners 2, 3, 4 and 6 weighted 3/8, 3/8, 1/8 and 1/8
    expected = 0.375 * 2 + 0.375 * 3 + 0.125 * 4 + 0.125 * 6
    assert tables.lookup(SLEWS, LOADS, _product_table(), slew, load) == pytest.approx(expected)


# Slowest side state

SLOW = ((("B", 0), ("C", 1)), 0.30, 0.10)
FAST = ((("B", 1), ("C", 0)), 0.20, 0.40)


def test_pick_slowest_takes_the_greater_delay_in_either_order():
    """The slower state wins with its own transition, whichever comes first."""
    assert arcs.pick_slowest([SLOW, FAST]) == SLOW
    assert arcs.pick_slowest([FAST, SLOW]) == SLOW


def test_pick_slowest_refuses_an_empty_list():
    """No side state to choose from is an error."""
    with pytest.raises(ValueError):
        arcs.pick_slowest([])


def _edge(slow, i, j):
    step = 0.01 * i + 0.001 * j
    return session.Edge(0.30 + step, 0.10) if slow else session.Edge(0.20 + step, 0.40 + step)


def _majb_results(slow_state, quiet=()):
    """One result for every pin, sensitising state and grid point of mi_majb_1.

    The slow state draws more energy and charge than the other, and each state in quiet is
    added at the lightest load as a state that moves no output.
    """
    results = []
    for arc in arcs.arcs("mi_majb_1", ROOT):
        for state in arc.states:
            more = 0.001 if state == slow_state else 0.0
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    run = session.Transient(f"{arc.pin}_{i}{j}", arc.pin, state, slew, {"Y": load},
                                            hold=1, settle=1, step=0.01, loads_index=j)
                    edge = _edge(state == slow_state, i, j)
                    results.append(session.Result(
                        run, edges={("Y", "rise"): edge, ("Y", "fall"): edge},
                        energy={"rise": 0.002 + more, "fall": 0.001 + more},
                        switching={"rise": {"Y": -1}, "fall": {"Y": 1}},
                        charge={"rise": 0.0017 + more, "fall": 0.0016 + more}))
    for pin, state in quiet:
        for i, slew in enumerate(SLEWS):
            run = session.Transient(f"{pin}_quiet_{i}", pin, state, slew, {"Y": LOADS[0]},
                                    hold=1, settle=1, step=0.01, loads_index=0)
            results.append(session.Result(run, edges={}, energy={"rise": -0.007 - i * 1e-4, "fall": 0.007},
                                          switching={"rise": {}, "fall": {}}, charge={"rise": 0.001, "fall": 0.001}))
    return results


@pytest.mark.parametrize("slow_state", [SLOW[0], FAST[0]], ids=["first_state_slow", "second_state_slow"])
def test_assemble_keeps_the_slower_side_state(slow_state):
    """Every entry of the A to Y tables is the slower state's delay with that state's transition."""
    made = tables.CellTables("mi_majb_1", TT, SLEWS, {"Y": LOADS})
    reference = (REFERENCE_SLEW, LIGHT.index(REFERENCE_LOAD))
    tables.assemble(made, arcs.arcs("mi_majb_1", ROOT), _majb_results(slow_state), reference)

    group = made.timing["Y", "A", arcs.NEGATIVE]
    for i in range(7):
        for j in range(7):
            slow = _edge(True, i, j)
            assert group["cell_rise"][i][j] == slow.delay
            assert group["rise_transition"][i][j] == slow.transition
            assert group["cell_fall"][i][j] == slow.delay
            assert group["fall_transition"][i][j] == slow.transition


@pytest.mark.parametrize("slow_state", [SLOW[0], FAST[0]], ids=["first_state_slow", "second_state_slow"])
def test_assemble_keeps_each_state_energy_and_the_larger_charge(slow_state):
    """Each side state keeps its own energy table, and the pin capacitance is the larger state's charge."""
    made = tables.CellTables("mi_majb_1", TT, SLEWS, {"Y": LOADS})
    reference = (REFERENCE_SLEW, LIGHT.index(REFERENCE_LOAD))
    tables.assemble(made, arcs.arcs("mi_majb_1", ROOT), _majb_results(slow_state), reference)

    assert made.capacitance["A"] == (0.0027, 0.0026)
    for state in (SLOW[0], FAST[0]):
        more = 0.001 if state == slow_state else 0.0
        group = made.power["Y", "A", state]
        assert group["rise_power"][3][4] == 0.001 + more
        assert group["fall_power"][3][4] == 0.002 + more


def test_assemble_gives_a_quiet_state_to_the_input_pin():
    """A state in which A moves no output becomes input energy of A over the slews, with no timing."""
    quiet = (("B", 0), ("C", 0))
    made = tables.CellTables("mi_majb_1", TT, SLEWS, {"Y": LOADS})
    reference = (REFERENCE_SLEW, LIGHT.index(REFERENCE_LOAD))
    tables.assemble(made, arcs.arcs("mi_majb_1", ROOT), _majb_results(SLOW[0], [("A", quiet)]), reference)

    assert made.input_power["A", quiet]["rise_power"] == [-0.007 - i * 1e-4 for i in range(7)]
    assert made.input_power["A", quiet]["fall_power"] == [0.007] * 7
    assert ("Y", "A", quiet) not in made.power
    assert made.capacitance["A"] == (0.0027, 0.0026)


# Limits

CROSSING_LOADS = [1.0, 2.0, 3.0, 4.0]


def test_crossing_load_refuses_a_first_point_past_the_limit():
    """A slew already past the limit at the lightest load is an error."""
    with pytest.raises(CharacteriseError, match="output Y.*already past"):
        tables.crossing_load(CROSSING_LOADS, [1.5001, 1.6, 1.7, 1.8], 1.5, "output Y")


def test_crossing_load_just_short_at_the_first_point():
    """A first point just under the limit crosses just after the lightest load."""
    found = tables.crossing_load(CROSSING_LOADS, [1.4999, 2.0, 2.5, 3.0], 1.5, "output Y")
    assert found == pytest.approx(1.0 + 0.0001 / 0.5001)


def test_crossing_load_never_reached():
    """A last point just under the limit gives no crossing."""
    assert tables.crossing_load(CROSSING_LOADS, [0.5, 0.8, 1.2, 1.4999], 1.5, "output Y") is None


def test_crossing_load_just_past_at_the_last_point():
    """A last point just past the limit crosses just before the heaviest load."""
    found = tables.crossing_load(CROSSING_LOADS, [0.5, 0.8, 1.2, 1.5001], 1.5, "output Y")
    assert found == pytest.approx(3.0 + 0.3 / 0.3001)


def test_crossing_load_interpolates_between_points():
    """Halfway from 1.0 to 2.0 ns between 2 and 3 pF is 2.5 pF."""
    assert tables.crossing_load(CROSSING_LOADS, [0.5, 1.0, 2.0, 3.0], 1.5, "output Y") == pytest.approx(2.5)


@pytest.mark.parametrize("loads, values", [([1.0], [0.5]), ([1.0, 2.0], [0.5])])
def test_crossing_load_needs_a_value_a_load(loads, values):
    """One load, or a load without a value, is an error."""
    with pytest.raises(CharacteriseError, match="output Y"):
        tables.crossing_load(loads, values, 1.5, "output Y")


@pytest.mark.parametrize("max_load", [2 * REFERENCE_LOAD, 1.9 * REFERENCE_LOAD])
def test_load_index_refuses_a_max_load_without_room(max_load):
    """A max load not above twice the reference load is an error."""
    with pytest.raises(CharacteriseError, match="no room"):
        tables.load_index(LIGHT, REFERENCE_LOAD, max_load)


def test_load_index_keeps_the_light_loads_and_steps_in_equal_ratios():
    """Eight times the reference gives the light loads, then two, four and eight times the reference."""
    index = tables.load_index(LIGHT, REFERENCE_LOAD, 8 * REFERENCE_LOAD)
    assert index[:4] == LIGHT
    assert index[4:] == pytest.approx((2 * REFERENCE_LOAD, 4 * REFERENCE_LOAD, 8 * REFERENCE_LOAD))


def test_load_index_rises_or_is_refused_for_a_lighter_reference():
    """With the lightest load as reference, the index still rises, or the call is refused."""
    try:
        index = tables.load_index(LIGHT, LIGHT[0], 2.4 * LIGHT[0])
    except CharacteriseError:
        return
    assert all(b > a for a, b in zip(index, index[1:])), index


def _transition_group(last_row, rise):
    """Four timing tables whose last slew row is last_row, in rise or fall transition."""
    tall = [[9.0] * 7 for _ in range(6)]
    low = [0.1] * 7
    group = {"cell_rise": [[0.2] * 7] * 7, "cell_fall": [[0.2] * 7] * 7}
    group["rise_transition"] = tall + [last_row if rise else low]
    group["fall_transition"] = tall + [low if rise else last_row]
    return group


@pytest.mark.parametrize("order", ["A_first", "B_first"])
def test_max_capacitance_takes_the_worst_group(order):
    """The worst transition over both arcs of Y sets its max_capacitance, in either order."""
    gentle = ("Y", "A", arcs.NEGATIVE), _transition_group([0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.4], rise=True)
    steep = ("Y", "B", arcs.NEGATIVE), _transition_group([0.5, 0.6, 0.7, 0.8, 1.0, 1.4, 2.0], rise=False)
    made = tables.CellTables("mi_majb_1", TT, SLEWS, {"Y": LOADS})
    made.timing = dict([gentle, steep] if order == "A_first" else [steep, gentle])

    tables.max_capacitance(made, 1.5)
    assert made.max_capacitance["Y"] == pytest.approx(LOADS[5] + (LOADS[6] - LOADS[5]) / 6)


def test_max_capacitance_is_the_last_load_when_never_reached():
    """Transitions under the limit up to the last load give the last load."""
    made = tables.CellTables("mi_majb_1", TT, SLEWS, {"Y": LOADS})
    made.timing = {("Y", "A", arcs.NEGATIVE): _transition_group([0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.4], rise=True)}
    tables.max_capacitance(made, 1.5)
    assert made.max_capacitance["Y"] == LOADS[-1]


# Measurements

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
RAMP = [0.0, 0.0, 0.6, 1.2, 1.8, 1.8, 1.8]


def test_crossing_on_a_straight_ramp():
    """The ramp of 0.6 V a step passes 0.9 V at 2.5, in its own direction and window only."""
    assert measure.crossing(TIME, RAMP, 0.9, True, 0.0, 6.0) == pytest.approx(2.5)
    assert measure.crossing(TIME, RAMP[::-1], 0.9, False, 0.0, 6.0) == pytest.approx(3.5)
    assert measure.crossing(TIME, RAMP, 0.9, False, 0.0, 6.0) is None
    assert measure.crossing(TIME, RAMP, 0.9, True, 2.6, 6.0) is None
    assert measure.crossing(TIME, RAMP, 0.9, True, 0.0, 2.4) is None


def test_edge_of_a_rising_ramp():
    """50% at 2.5 and 20% to 80% from 1.6 to 3.4 on a 1.8 V ramp."""
    middle, slew = measure.edge(TIME, RAMP, 1.8, True, 0.0, 6.0)
    assert middle == pytest.approx(2.5)
    assert slew == pytest.approx(1.8)


def test_edge_of_a_falling_ramp():
    """The mirrored ramp falls through 50% at 3.5 with the same slew."""
    middle, slew = measure.edge(TIME, RAMP[::-1], 1.8, False, 0.0, 6.0)
    assert middle == pytest.approx(3.5)
    assert slew == pytest.approx(1.8)


def test_edge_of_a_flat_wave_is_none():
    """A wave that stays low has no edge."""
    assert measure.edge(TIME, [0.0] * 7, 1.8, True, 0.0, 6.0) is None


def test_integral_of_a_triangle_between_samples():
    """The triangle 0, 2, 0 over 0.5 to 1.5 holds two trapezoids of 0.75."""
    assert measure.integral([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.5, 1.5) == pytest.approx(1.5)
    assert measure.integral([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("start, end", [(-0.1, 1.0), (0.5, 2.1), (1.0, 1.0)])
def test_integral_refuses_a_window_off_the_samples(start, end):
    """A window past the samples, or an empty one, is an error."""
    with pytest.raises(CharacteriseError, match="cannot integrate"):
        measure.integral([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], start, end)


def test_read_columns_by_vector_name(tmp_path):
    """A wrdata file gives one column a vector."""
    path = tmp_path / "A_0_00.txt"
    path.write_text(" time v(y)\n 0.0 1.8\n 1e-09 0.9\n")
    assert measure.read_columns(path) == {"time": [0.0, 1e-9], "v(y)": [1.8, 0.9]}


@pytest.mark.parametrize("text, message", [
    ("time v(y)\n0.0 1.8\n1e-09 1.8x\n", "A_0_00.txt line 3: .* not a number"),
    ("time v(y)\n0.0 1.8\n1e-09\n", "A_0_00.txt line 3: 1 values for 2 vectors"),
    ("time v(y)\n", "A_0_00.txt holds no data"),
], ids=["garbled", "short_row", "no_rows"])
def test_read_columns_refuses_a_broken_file(tmp_path, text, message):
    """A garbled line, a short row or a file without rows is refused with the file named."""
    path = tmp_path / "A_0_00.txt"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        measure.read_columns(path)


def test_read_columns_refuses_a_missing_file(tmp_path):
    """A file that ngspice did not write is named."""
    with pytest.raises(CharacteriseError, match="A_0_00.txt"):
        measure.read_columns(tmp_path / "A_0_00.txt")


# Settings

SPEC = "spec/characterise.toml"

BROKEN_SETTINGS = {
    "unknown kit": (SPEC, r'^kit = ".*"$', 'kit = "nokit"', "nokit"),
    "garbled toml": (SPEC, r"^\[table\]$", "[table", "not readable as TOML"),
    "six slews": (SPEC, r", 1\.5\]$", "]", "seven slews"),
    "reference slew off the grid": (SPEC, r"^slew = .*$", "slew = 0.05", r"\[reference\]"),
    "two reference slews": (SPEC, r"^slew = .*$", "slew = [0.0531329, 0.122474]",
                            r"\[reference\] slew must be one number"),
    "limits without corners": (str(settings.LIMITS), r"(^\[\[corner\]\]\n(?:.+\n)+\n?){2}", "",
                               "defines no corner"),
}


def test_settings_of_the_project(char_project):
    """The project's settings give the kit's grid and both corners of the limits."""
    found = settings.load(char_project)
    assert found.slews == SLEWS
    assert found.light_loads == LIGHT
    assert sorted(found.corners) == ["ss", "tt"]
    assert found.models.is_file()


@pytest.mark.parametrize("case", sorted(BROKEN_SETTINGS))
def test_broken_settings_are_refused(char_project, case):
    """Each broken setting stops the load with a message that names it."""
    path, pattern, new, message = BROKEN_SETTINGS[case]
    _edit(char_project / path, pattern, new)
    with pytest.raises(CharacteriseError, match=message):
        settings.load(char_project)


def test_missing_settings_file(char_project):
    """No settings file is an error naming it."""
    (char_project / SPEC).unlink()
    with pytest.raises(CharacteriseError, match="characterise.toml is missing"):
        settings.load(char_project)


def test_corner_names_are_the_kit_library_names(char_project):
    """Every corner of the limits names an operating point that the kit's own Liberty files use."""
    found = settings.load(char_project)
    kit_lib = tech.kit_root(found.kit) / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for corner in found.corners.values():
        assert (kit_lib / f"sky130_fd_sc_hd__{corner.condition}.lib").is_file(), corner.condition


def test_corner_name_below_zero():
    """A corner below 0 C is named as the kit names it."""
    assert Corner("ss", "ss", 1.6, -40).condition == "ss_n40C_1v60"


# Run failures

def _characterise(root, corners=("tt",)):
    return liberty_view.write(["mi_majb_1"], list(corners), jobs=1, root=root,
                        out=root / "build" / "char", lib_dir=root / "build" / "lib")


def _netlist(root, text):
    path = root / "build" / "extracted" / "mi_majb_1.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _case(root, name):
    _netlist(root, (CASES / name).read_text())


def _stale(root):
    path = root / STALE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("stale\n")
    return path


def test_missing_netlist_names_the_cell(char_project):
    """No extracted netlist stops the run before ngspice, with the stale Liberty file gone."""
    stale = _stale(char_project)
    with pytest.raises(CharacteriseError, match="mi_majb_1: no extracted netlist"):
        _characterise(char_project)
    assert not stale.exists()


def test_netlist_of_another_cell_names_the_cell(char_project):
    """A netlist that holds another subcircuit only is refused."""
    _netlist(char_project, ".subckt mi_prio_1 REQ HI VGND VNB VPB VPWR GRANT HI_OUT\n.ends\n")
    stale = _stale(char_project)
    with pytest.raises(CharacteriseError, match="mi_majb_1: .* holds no subcircuit mi_majb_1"):
        _characterise(char_project)
    assert not stale.exists()


def test_netlist_without_the_output_port_names_it(char_project):
    """A subcircuit that lacks the output port is refused before ngspice."""
    _netlist(char_project, ".subckt mi_majb_1 A B C VGND VNB VPB VPWR\n.ends\n")
    stale = _stale(char_project)
    with pytest.raises(CharacteriseError, match="mi_majb_1: the extracted netlist lacks port Y"):
        _characterise(char_project)
    assert not stale.exists()


def test_unknown_corner_leaves_no_liberty_file(char_project):
    """A corner missing from the limits stops the run with the stale Liberty file gone."""
    stale = _stale(char_project)
    with pytest.raises(CharacteriseError, match="nocorner"):
        _characterise(char_project, corners=("tt", "nocorner"))
    assert not stale.exists()


def test_output_that_never_switches_names_cell_corner_and_pin(char_project):
    """A measurement that finds no output edge stops the run at its cell, corner and pin."""
    _case(char_project, "mi_majb_1_stuck_output.spice")
    stale = _stale(char_project)
    with pytest.raises(CharacteriseError, match=r"mi_majb_1 at tt, pin [ABC]\b.*no falling edge of Y"):
        _characterise(char_project)
    assert not stale.exists()


def test_ngspice_failure_names_cell_corner_and_run(char_project):
    """A netlist that ngspice cannot parse stops the run at its cell, corner and run."""
    _case(char_project, "mi_majb_1_garbled.spice")
    stale = _stale(char_project)
    with pytest.raises(CharacteriseError, match="mi_majb_1 at tt, drive run: ngspice failed"):
        _characterise(char_project)
    assert not stale.exists()


def test_line_that_ngspice_ignores_fails_the_session(char_project):
    """A netlist line that ngspice drops with a warning is a failed session, not a quiet pass."""
    _case(char_project, "mi_majb_1_ignored_line.spice")
    found = settings.load(char_project)
    run = drive_session("mi_majb_1", found, char_project, char_project / "build" / "char")
    run.transients.clear()
    with pytest.raises(CharacteriseError, match="mi_majb_1 at tt, drive run: ngspice"):
        session.run(run, found.models)
