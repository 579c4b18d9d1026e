import re
from pathlib import Path

import pytest

from mirrorcarrysizer import liberty, tech
from mirrorcarrysizer.errors import ViewError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty" / "mirrorcarry__tt_025C_1v80.lib"
SLEW, LOAD = 0.0531329, 0.00887357


# Our case

@pytest.fixture(scope="module")
def case():
    return liberty.read(CASE)


def test_case_library(case):
    assert (case.kind, case.args) == ("library", ["mirrorcarry__tt_025C_1v80"])
    assert case.source == str(CASE)
    assert case.every("define") == [["def_sim_opt", "library", "string"]]
    assert case.attributes["technology"] == ["cmos"]
    assert case.attributes["capacitive_load_unit"] == ["1.0000000000", "pf"]
    assert case.attributes["time_unit"] == "1ns"
    assert case.every("voltage_map") == [["VPWR", "1.8000000000"], ["VGND", "0.0000000000"]]
    assert [cell.name for cell in case.find_all("cell")] == ["mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1"]
    assert case.find("cell", "nokit_cell_1") is None


def test_case_cell(case):
    cell = case.find("cell", "mi_majb_1")
    assert cell.attributes["area"] == "8.7584"
    leakage = cell.find_all("leakage_power")
    assert len(leakage) == 8
    assert leakage[0].attributes == {"value": "0.0010300000", "when": "!A&!B&!C"}
    assert cell.find("pg_pin", "VPWR").attributes["pg_type"] == "primary_power"
    assert cell.find("pin", "B").attributes["capacitance"] == "0.0021000000"

    output = cell.find("pin", "Y")
    assert output.attributes["function"] == "!((A&B) | (B&C) | (A&C))"
    timings = output.find_all("timing")
    assert [t.attributes["related_pin"] for t in timings] == ["A", "B", "C"]
    assert {t.attributes["timing_sense"] for t in timings} == {"negative_unate"}
    assert output.find("internal_power").find("rise_power").name == "power_outputs_1"

    rise = timings[0].find("cell_rise")
    assert rise.kind == "cell_rise" and rise.args == ["del_1_7_7"]
    assert len(rise.attributes["values"]) == 7
    assert rise.attributes["values"][3].count(",") == 6
    index_1, index_2, values = liberty.table(rise)
    assert len(index_1) == len(values) == 7 and {len(row) for row in values} == {7}
    assert index_1[2] == SLEW and index_2[3] == LOAD
    assert values[2][3] == 0.100599976
    assert liberty.entry(rise, SLEW, LOAD) == ("0.1005999760", 0.100599976)
    assert liberty.entry(rise, 0.01, 0.05) == ("0.3381000000", 0.3381)
    assert liberty.entry(timings[0].find("cell_fall"), SLEW, LOAD)[0] == "0.0740022340"


def test_entry_matches_within_a_millionth(case):
    rise = case.find("cell", "mi_majb_1").find("pin", "Y").find("timing").find("cell_rise")
    assert liberty.entry(rise, SLEW * (1 + 5e-7), LOAD * (1 - 5e-7))[0] == "0.1005999760"
    with pytest.raises(liberty.LibertyError):
        liberty.entry(rise, SLEW * (1 + 5e-6), LOAD)


def test_xor_case_has_both_senses(case):
    timings = case.find("cell", "mi_incb_1").find("pin", "S").find_all("timing")
    assert [(t.attributes["related_pin"], t.attributes["timing_sense"]) for t in timings] == [
        ("A", "positive_unate"), ("A", "negative_unate"), ("CI", "positive_unate"), ("CI", "negative_unate")]
    index_1, index_2, values = liberty.table(timings[1].find("cell_rise"))
    assert (len(index_1), len(index_2), len(values)) == (3, 3, 3)


# The kit's library

@pytest.fixture(scope="module")
def kit():
    return liberty.read(tech.kit_file("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"))


def test_kit_half_adder(kit):
    assert kit.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(kit.find_all("cell")) == 428
    assert kit.attributes["default_wire_load_mode"] == "top"
    assert kit.find("wire_load", "Small").every("fanout_length")[5] == ["6", "84.2649"]

    cell = kit.find("cell", "sky130_fd_sc_hd__ha_1")
    assert cell.attributes["area"] == "12.512000000"
    assert cell.find("pin", "SUM").attributes["function"] == "(A&!B) | (!A&B)"
    timings = cell.find("pin", "SUM").find_all("timing")
    assert [(t.attributes["related_pin"], t.attributes["timing_sense"]) for t in timings] == [
        ("A", "positive_unate"), ("A", "negative_unate"), ("B", "positive_unate"), ("B", "negative_unate")]

    carry = cell.find("pin", "COUT").find("timing")
    assert carry.attributes["related_pin"] == "A"
    assert liberty.entry(carry.find("cell_rise"), SLEW, LOAD) == ("0.1806865000", 0.1806865)

    # SUM drives a larger load range, so our reference load is not on its grid
    with pytest.raises(liberty.LibertyError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib:\d+: .*not a point"):
        liberty.entry(timings[0].find("cell_rise"), SLEW, LOAD)


# Lexical details

def test_comments_strings_and_continuations():
    text = (
        '/* head */ library (demo) {\n'
        '    define(sim_opt, timing, string);\n'
        '    define(driver_model, library, string);\n'
        '    note : "one, two; three" ; /* a comment with { and " inside */\n'
        '    /* spread\n'
        '       over lines */\n'
        '    long_name : "first half \\\n'
        'second half";\n'
        '    index_1 ("1, 2", \\\n'
        '             "3, 4");\n'
        '    mode : top;\n'
        '    bus (d[7:0]) { width : 8; }\n'
        '}\n'
    )
    top = liberty.parse(text, "demo.lib")
    assert top.kind == "library" and top.args == ["demo"]
    assert top.every("define") == [["sim_opt", "timing", "string"], ["driver_model", "library", "string"]]
    assert top.attributes["note"] == "one, two; three"
    assert top.attributes["long_name"] == "first half second half"
    assert top.attributes["index_1"] == ["1, 2", "3, 4"]
    assert top.attributes["mode"] == "top"
    bus = top.find("bus", "d[7:0]")
    assert bus.line == 12 and bus.where == "demo.lib:12"
    assert bus.attributes == {"width": "8"}
    assert top.every("absent") == []


def test_errors_are_view_errors():
    assert issubclass(liberty.LibertyError, ViewError)


# Garbled input, as (text, line of the fault, message)

GOOD = 'library ("demo") {\n    cell ("c") {\n        area : 1.0;\n    }\n}\n'

GARBLED = {
    "group not closed": ('library ("demo") {\n    cell ("c") {\n        area : 1.0;\n}\n', 5,
                         "'library' group from line 1 is not closed"),
    "brace closing nothing": (GOOD + "}\n", 6, "closes no group"),
    "simple attribute without semicolon": (GOOD.replace("area : 1.0;", "area : 1.0"), 3,
                                           "'area' is not ended by ';'"),
    "complex attribute without semicolon": (GOOD.replace("area : 1.0;", 'index_1 ("1, 2")\n        area : 1.0;'),
                                            3, "'index_1' is not ended by ';'"),
    "stray semicolon": (GOOD.replace("    }\n}", "    }\n    ;\n}"), 5, "stray ';'"),
    "stray string": (GOOD.replace("area : 1.0;", '"area" : 1.0;'), 3, 'stray "area"'),
    "stray word after the library": (GOOD + "trailer\n", 6, "stray 'trailer'"),
    "attribute without a value": (GOOD.replace("area : 1.0;", "area : ;"), 3, "'area' has no value"),
    "name without a statement": (GOOD.replace("area : 1.0;", "area 1.0;"), 3, "expected ':' or '\\('"),
    "string not closed": (GOOD.replace("area : 1.0;", 'function : "A&B;'), 3, "string is not closed"),
    "comment not closed": (GOOD.replace("area : 1.0;", "area : 1.0; /* open"), 3, "comment is not closed"),
    "argument list not closed": (GOOD.replace("area : 1.0;", 'index_1 ("1, 2";'), 3, "expected ',' or '\\)'"),
    "stray backslash": (GOOD.replace("area : 1.0;", "area : 1.0; \\ x"), 3, "backslash"),
    "empty": ("/* nothing */\n", 1, "no group"),
}


@pytest.mark.parametrize("case_name", sorted(GARBLED))
def test_garbled_input_names_file_and_line(tmp_path, case_name):
    text, line, message = GARBLED[case_name]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(path))}:{line}: .*{message}"):
        liberty.read(path)


def test_good_input_reads(tmp_path):
    path = tmp_path / "good.lib"
    path.write_text(GOOD)
    assert liberty.read(path).find("cell", "c").attributes == {"area": "1.0"}


def test_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(path))}: no such file"):
        liberty.read(path)


# Tables

TABLE = '''library (demo) {
    cell_rise (del) {
        index_1 ("0.01, 0.02");
        index_2 ("0.1, 0.2, 0.3");
        values ("1.0, 2.0, 3.0", \\
                "4.0, 5.0, 6.0");
    }
}
'''


def _table(text):
    return liberty.parse(text, "table.lib").find("cell_rise")


def test_table_rows_follow_index_1():
    index_1, index_2, values = liberty.table(_table(TABLE))
    assert index_1 == [0.01, 0.02] and index_2 == [0.1, 0.2, 0.3]
    assert values == [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]
    assert liberty.entry(_table(TABLE), 0.02, 0.1) == ("4.0", 4.0)


@pytest.mark.parametrize("old, new", [
    ('"4.0, 5.0, 6.0"', '"4.0, 5.0"'),
    (', \\\n                "4.0, 5.0, 6.0"', ""),
    ('index_2 ("0.1, 0.2, 0.3")', 'index_2 ("0.1, 0.2")'),
])
def test_table_shape_mismatch(old, new):
    assert old in TABLE
    with pytest.raises(liberty.LibertyError, match=r"^table\.lib:2: cell_rise has rows of"):
        liberty.table(_table(TABLE.replace(old, new)))


@pytest.mark.parametrize("old, new, message", [
    ('        index_2 ("0.1, 0.2, 0.3");\n', "", "no index_2"),
    ('"1.0, 2.0, 3.0"', '"1.0, x, 3.0"', "'x', not a number"),
])
def test_table_refuses_incomplete_tables(old, new, message):
    with pytest.raises(liberty.LibertyError, match=rf"^table\.lib:2: .*{message}"):
        liberty.table(_table(TABLE.replace(old, new)))


@pytest.mark.parametrize("point", [(0.015, 0.1), (0.01, 0.25), (0.03, 0.3)])
def test_entry_off_the_grid(point):
    with pytest.raises(liberty.LibertyError, match=r"^table\.lib:2: .*not a point of the grid of cell_rise"):
        liberty.entry(_table(TABLE), *point)
