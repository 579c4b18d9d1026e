import math
import shutil
from pathlib import Path

import pytest

from mirrorcarrysizer import liberty
from mirrorcarrysizer.cell import arcs, functions, record
from mirrorcarrysizer.characterise import order, session
from mirrorcarrysizer.characterise.settings import CharacteriseError, Corner, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HALF_ADDER = CASES / "order" / "rc_half_adder.spice"
TT = Corner("tt", "tt", 1.8, 25)
PORTS = ["A", "CI", "VGND", "VNB", "VPB", "VPWR", "CO", "S"]


def _arc(pin="CI", output="S", sense=arcs.NEGATIVE, state=(("A", 1),)):
    return arcs.Arc(output, pin, sense, state)


def _row(delay_ps, liberty_ps):
    case = order.Case(_arc(), (("A", 1),), "rise", "A", 0.01, 0.0005)
    return order.Row(case, "tt", delay_ps / 1000, liberty_ps / 1000)


# Limits

@pytest.mark.parametrize("delay, table, miss", [
    (105.01, 100, True), (104.99, 100, False), (94.99, 100, True), (95.01, 100, False),
    (32.01, 30, True), (31.99, 30, False), (27.99, 30, True), (28.01, 30, False),
])
def test_a_row_misses_past_both_five_percent_and_two_ps(delay, table, miss):
    assert _row(delay, table).miss is miss


def test_worst_is_the_largest_share_in_either_order():
    small, large = _row(101, 100), _row(31.5, 30)
    assert order.worst([small, large]) is large
    assert order.worst([large, small]) is large
    below = _row(90, 100)
    assert order.worst([large, below]) is below
    assert order.worst([below, large]) is below


def test_worst_on_a_tie_is_the_first():
    first, second = _row(103, 100), _row(103, 100)
    assert order.worst([first, second]) is first
    assert order.worst([second, first]) is second


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        order.worst([])


# Cases and deck

def test_every_arc_of_mi_incb_1_is_made_by_each_of_its_inputs():
    found = order.cases(record.resolve("mi_incb_1", ROOT), [(0.01, 0.0005)])
    assert len(found) == 6 * 2 * 2
    ci_to_s = {(case.edge, case.last) for case in found
               if (case.arc.pin, case.arc.output, case.state) == ("CI", "S", (("A", 1),))}
    assert ci_to_s == {("rise", "CI"), ("rise", "A"), ("fall", "CI"), ("fall", "A")}


def test_an_arc_with_two_side_states_is_refused():
    with pytest.raises(CharacteriseError, match="2 side states"):
        order.cases(record.resolve("mi_majb_1", ROOT), [(0.01, 0.0005)])


def test_grid_is_the_diagonal_start_and_the_reference():
    settings = load(ROOT)
    points = order.grid(settings)
    assert points == [(settings.slews[0], settings.light_loads[0]), (settings.slews[1], settings.light_loads[1]),
                      (settings.reference_slew, settings.reference_load)]


def _half_adder(tmp_path, netlist=HALF_ADDER):
    table = {"S": functions.Function("S", "A^CI", functions.parse("A^CI")),
             "CO": functions.Function("CO", "A&CI", functions.parse("A&CI"))}
    return session.Session("rc_half_adder", TT, "order", Path(netlist).resolve(), PORTS, ["A", "CI"], table,
                           tmp_path / "run")


def test_side_input_moves_first_when_it_is_last(tmp_path):
    case = order.Case(_arc(), (("A", 1),), "rise", "A", 0.01, 0.0005)
    lines = order.control(_half_adder(tmp_path), "case_0", case)
    ramp = session.full_ramp(0.01)
    assert f"alter @vin_a[pulse] = [ 0 1.8 {session.START:.9g}n {ramp:.9g}n" in "\n".join(lines)
    assert f"alter @vin_ci[pulse] = [ 0 1.8 {session.START + order.LEAD:.9g}n" in "\n".join(lines)


def test_pin_moves_away_and_back_when_it_is_last(tmp_path):
    case = order.Case(_arc(), (("A", 1),), "fall", "CI", 0.01, 0.0005)
    text = "\n".join(order.control(_half_adder(tmp_path), "case_0", case))
    ramp = session.full_ramp(0.01)
    assert "alter @vin_a[pulse] = [ 1.8 1.8 " in text
    assert (f"alter @vin_ci[pulse] = [ 0 1.8 {session.START:.9g}n {ramp:.9g}n {ramp:.9g}n "
            f"{order.LEAD - ramp:.9g}n") in text


def test_a_ramp_too_long_for_the_lead_fails(tmp_path):
    slew = 0.6 * order.LEAD / 2
    for long in (slew, 1.5):
        case = order.Case(_arc(), (("A", 1),), "rise", "A", long, 0.0005)
        with pytest.raises(CharacteriseError, match="leaves no settled state"):
            order.control(_half_adder(tmp_path), "case_0", case)
    short = order.Case(_arc(), (("A", 1),), "rise", "A", slew * 0.99, 0.0005)
    assert order.control(_half_adder(tmp_path), "case_0", short)


# Measuring

def _rc_delay(slew, tau):
    """50% to 50% delay of an RC low-pass driven by a straight ramp, in ns. The bench's load
    adds to the low-pass's own capacitance."""
    ramp = session.full_ramp(slew)
    at_ramp_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    assert at_ramp_end < 0.5
    return ramp + tau * math.log((1 - at_ramp_end) / 0.5) - ramp / 2


def test_delay_of_the_rc_half_adder_matches_the_hand_figure(tmp_path):
    models = load(ROOT).models
    tagged = []
    for edge in ("rise", "fall"):
        for last in ("CI", "A"):
            tagged.append((f"case_{len(tagged)}", order.Case(_arc(), (("A", 1),), edge, last, 0.01, 0.0005)))
    tagged.append((f"case_{len(tagged)}", order.Case(_arc("A", "CO", arcs.POSITIVE, (("CI", 1),)),
                                                     (("CI", 1),), "fall", "CI", 0.01, 0.0005)))
    delays = order.simulate(_half_adder(tmp_path), tagged, models)
    for found in delays:
        assert found == pytest.approx(_rc_delay(0.01, 10e3 * (10e-15 + 0.0005e-12) / 1e-9), rel=0.01)


def test_an_output_still_moving_when_the_pin_moves_fails(tmp_path):
    slow = tmp_path / "slow.spice"
    slow.write_text(HALF_ADDER.read_text().replace("csum S VGND 10f", "csum S VGND 10p"))
    case = order.Case(_arc(), (("A", 1),), "rise", "A", 0.01, 0.0005)
    with pytest.raises(CharacteriseError, match="not 1.8 V"):
        order.simulate(_half_adder(tmp_path, slow), [("case_0", case)], load(ROOT).models)


def test_a_missing_vector_fails(tmp_path):
    case = order.Case(_arc(), (("A", 1),), "rise", "A", 0.01, 0.0005)
    with pytest.raises(CharacteriseError, match="no vector v\\(s\\)"):
        order.delay(_half_adder(tmp_path), case, {"time": [0.0, 1e-9], "v(ci)": [0.0, 1.8], "v(co)": [0.0, 0.0]})


def test_a_missing_netlist_fails(tmp_path):
    case = order.Case(_arc(), (("A", 1),), "rise", "A", 0.01, 0.0005)
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        order.simulate(_half_adder(tmp_path, tmp_path / "none.spice"), [("case_0", case)], load(ROOT).models)


# Liberty

def test_entry_is_the_group_of_the_sense_and_output_edge():
    library = liberty.read(ROOT / "lib" / "mirrorcarry__tt_025C_1v80.lib")
    falling = order.Case(_arc(), (("A", 1),), "rise", "A", 0.01, 0.0005)
    rising = order.Case(_arc(), (("A", 1),), "fall", "A", 0.01, 0.0005)
    positive = order.Case(_arc(sense=arcs.POSITIVE, state=(("A", 0),)), (("A", 0),), "rise", "A", 0.01, 0.0005)
    values = {order.table_entry(library, "mi_incb_1", case) for case in (falling, rising, positive)}
    assert len(values) == 3


def test_a_point_off_the_grid_or_a_missing_cell_fails():
    library = liberty.read(ROOT / "lib" / "mirrorcarry__tt_025C_1v80.lib")
    off = order.Case(_arc(), (("A", 1),), "rise", "A", 0.011, 0.0005)
    with pytest.raises(CharacteriseError, match="not a point"):
        order.table_entry(library, "mi_incb_1", off)
    with pytest.raises(CharacteriseError, match="no cell"):
        order.table_entry(library, "nokit_cell", off)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        order.run(["mi_incb_1"], ["tt"], lib_dir=str(tmp_path), root=ROOT, out=tmp_path / "runs")


def test_a_liberty_in_other_units_fails(tmp_path):
    text = (ROOT / "lib" / "mirrorcarry__tt_025C_1v80.lib").read_text()
    for old, new in (('time_unit : "1ns"', 'time_unit : "1ps"'),
                     ('capacitive_load_unit (1.0000000000, "pf")', 'capacitive_load_unit (1.0000000000, "ff")')):
        folder = tmp_path / new.split()[0]
        folder.mkdir()
        assert old in text
        (folder / "mirrorcarry__tt_025C_1v80.lib").write_text(text.replace(old, new))
        with pytest.raises(liberty.LibertyError, match=new.split()[0]):
            order.run(["mi_incb_1"], ["tt"], lib_dir=str(folder), root=ROOT, out=tmp_path / "runs")


# The command; make input-order runs it on mi_incb_1 in make test

@pytest.mark.parametrize("delay, status", [(105.01, 1), (104.99, 0)])
def test_the_command_fails_on_a_miss_and_keeps_its_report(monkeypatch, tmp_path, delay, status):
    from mirrorcarrysizer import cli
    monkeypatch.setattr(order, "run", lambda *args, **kwargs: [_row(101, 100), _row(delay, 100)])
    assert cli.main(["input-order", "mi_incb_1", "--out", str(tmp_path)]) == status
    report = (tmp_path / "input_order.txt").read_text()
    assert ("misses: 1 of 2" in report) == bool(status)
