import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mirrorcarrysizer import liberty, pcells
from mirrorcarrysizer.cell import functions
from mirrorcarrysizer.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty" / "mirrorcarry__tt_025C_1v80.lib"
CELLS = sorted(pcells.CELLS)

# Reference point of spec/characterise.toml, ns and pF
SLEW, LOAD = 0.0531329, 0.00887357

PATH = re.compile(r"^\s*(?:if \((?P<condition>[!&\w]+)\) )?\((?P<pin>\w+) (?P<sign>[+-])=> (?P<output>\w+)\)"
                  r" = \((?P<rise>[-+.\deE]+), (?P<fall>[-+.\deE]+)\);$")
SENSES = {"+": "positive_unate", "-": "negative_unate"}


def _condition(names, bits):
    return "&".join(name if bit else f"!{name}" for name, bit in zip(names, bits))


def check_specify(liberty_path, verilog_text, slew=SLEW, load=LOAD):
    """Hold a model's specify block against the Liberty it was written from.

    Every arc that the Liberty function of an output has, in every side state,
    must have exactly one path, and every path's (rise, fall) must be the text
    of cell_rise and cell_fall at the reference point of the one timing group
    that covers it.
    """
    cell = re.search(r"^module (\w+) \($", verilog_text, re.MULTILINE).group(1)
    block = re.search(r"^\s*specify\n(.*?)^\s*endspecify$", verilog_text, re.MULTILINE | re.DOTALL)
    assert block, f"{cell}: no specify block"
    paths = {}
    for line in block.group(1).splitlines():
        if not line.strip():
            continue
        match = PATH.match(line)
        assert match, f"{cell}: specify line not understood: {line!r}"
        key = (match["output"], match["pin"], match["condition"] or "")
        assert key not in paths, f"{cell}: two paths for {key}"
        paths[key] = match

    cell_group = liberty.read(liberty_path).find("cell", cell)
    assert cell_group is not None, f"{cell}: not in {liberty_path}"
    inputs = pcells.definition(cell).inputs()
    expected = set()
    for output in pcells.definition(cell).outputs():
        pin_group = cell_group.find("pin", output)
        tree = functions.parse(pin_group.attributes["function"])
        timings = pin_group.find_all("timing")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, bits))
                low = functions.evaluate(tree, {**state, pin: 0})
                high = functions.evaluate(tree, {**state, pin: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                condition = _condition(others, bits)
                expected.add((output, pin, condition))
                path = paths.get((output, pin, condition))
                assert path, f"{cell}: no path from {pin} to {output} at {condition or 'any state'}"
                assert SENSES[path["sign"]] == sense, f"{cell}: {path.group(0).strip()} should be {sense}"

                covering = [t for t in timings
                            if t.attributes["related_pin"] == pin and t.attributes["timing_sense"] == sense
                            and ("when" not in t.attributes
                                 or functions.evaluate(functions.parse(t.attributes["when"]), state))]
                assert len(covering) == 1, f"{cell}: {pin} to {output} at {condition}: {covering}"
                for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
                    index_1, index_2, values = liberty.table(covering[0].find(table))
                    row = next(i for i, value in enumerate(index_1) if abs(value - slew) <= 1e-6 * slew)
                    column = next(j for j, value in enumerate(index_2) if abs(value - load) <= 1e-6 * load)
                    text = covering[0].find(table).attributes["values"][row].split(",")[column].strip()
                    assert path[edge] == text, f"{cell}: {path.group(0).strip()} {edge} should be {text}"
                    assert float(path[edge]) == values[row][column]
    assert set(paths) == expected, f"{cell}: paths for no arc: {sorted(set(paths) - expected)}"


# The committed models against the committed tt Liberty

@pytest.mark.parametrize("cell", CELLS)
def test_committed_specify_delays_are_the_committed_liberty_entries(cell):
    check_specify(ROOT / verilog.LIBERTY, (ROOT / "verilog" / f"{cell}.v").read_text())


# The generator against the test Liberty

@pytest.mark.parametrize("cell", CELLS)
def test_specify_delays_are_the_liberty_entries(liberty_project, cell):
    check_specify(CASE, verilog.text(cell, liberty_project))


def test_case_tells_rise_from_fall():
    # A swap of rise and fall could not be seen on a case whose two tables agree
    for cell in liberty.read(CASE).find_all("cell"):
        for pin in cell.find_all("pin"):
            for timing in pin.find_all("timing"):
                rise = liberty.entry(timing.find("cell_rise"), SLEW, LOAD)[1]
                fall = liberty.entry(timing.find("cell_fall"), SLEW, LOAD)[1]
                assert rise != fall, timing


def _swap_first_path(text):
    return re.sub(r"= \(([\d.]+), ([\d.]+)\);", r"= (\2, \1);", text, count=1)


@pytest.mark.parametrize("fault", [
    _swap_first_path,
    lambda text: re.sub(r"\n\s*if \(!CI\) \(A \+=> S\)[^\n]*", "", text),
    lambda text: text.replace("(A -=> S)", "(A +=> S)"),
    lambda text: text.replace("if (CI) (A -=> S)", "if (!CI) (A -=> S)"),
    lambda text: text.replace("0.1352482600", "0.135248260"),
], ids=["rise and fall swapped", "path missing", "wrong sense", "wrong condition", "digits changed"])
def test_check_sees_a_wrong_block(liberty_project, fault):
    text = verilog.text("mi_incb_1", liberty_project)
    check_specify(CASE, text)
    wrong = fault(text)
    assert wrong != text
    with pytest.raises(AssertionError):
        check_specify(CASE, wrong)


def test_xor_output_gets_both_senses(liberty_project):
    lines = [line.strip() for line in verilog.text("mi_incb_1", liberty_project).splitlines()]
    assert lines[lines.index("specify") + 1:lines.index("endspecify")] == [
        "if (CI) (A +=> CO) = (0.1179241180, 0.0869953405);",
        "if (A) (CI +=> CO) = (0.1236988320, 0.0913263760);",
        "if (!CI) (A +=> S) = (0.1294735460, 0.0956574115);",
        "if (CI) (A -=> S) = (0.1352482600, 0.0999884470);",
        "if (!A) (CI +=> S) = (0.1410229740, 0.1043194825);",
        "if (A) (CI -=> S) = (0.1467976880, 0.1086505180);",
    ]


def test_one_sense_cell_paths(liberty_project):
    lines = [line.strip() for line in verilog.text("mi_majb_1", liberty_project).splitlines()]
    assert lines[lines.index("specify") + 1:lines.index("endspecify")] == [
        "if (!B&C) (A -=> Y) = (0.1005999760, 0.0740022340);",
        "if (B&!C) (A -=> Y) = (0.1005999760, 0.0740022340);",
        "if (!A&C) (B -=> Y) = (0.1063746900, 0.0783332695);",
        "if (A&!C) (B -=> Y) = (0.1063746900, 0.0783332695);",
        "if (!A&B) (C -=> Y) = (0.1121494040, 0.0826643050);",
        "if (A&!B) (C -=> Y) = (0.1121494040, 0.0826643050);",
    ]


# Edits of the test Liberty

LIBERTY = Path("lib/mirrorcarry__tt_025C_1v80.lib")


def _timing_span(text, cell, output, pin, sense):
    """Start and end of the lines of one arc's timing group in a Liberty text."""
    position = text.index(f'pin ("{output}")', text.index(f'cell ("{cell}")'))
    while True:
        start = text.index("timing () {", position)
        depth = 0
        for end, character in enumerate(text[start:], start):
            depth += {"{": 1, "}": -1}.get(character, 0)
            if depth == 0 and character == "}":
                break
        group = text[start:end + 1]
        if f'related_pin : "{pin}";' in group and f'timing_sense : "{sense}";' in group:
            return text.rindex("\n", 0, start) + 1, end + 2
        position = end


def _edit_liberty(change):
    LIBERTY.write_text(change(LIBERTY.read_text()))


def _drop(cell, output, pin, sense):
    def change(text):
        start, end = _timing_span(text, cell, output, pin, sense)
        return text[:start] + text[end:]
    return change


def _split_by_when(text):
    """mi_majb_1's A arc as two groups, one for each side state, the second with its own delays."""
    start, end = _timing_span(text, "mi_majb_1", "Y", "A", "negative_unate")
    group = text[start:end]
    first = group.replace('timing_type : "combinational";',
                          'timing_type : "combinational";\n                when : "!B&C";')
    second = group.replace('timing_type : "combinational";',
                           'timing_type : "combinational";\n                when : "B&!C";')
    second = second.replace("0.1005999760", "0.2005999760").replace("0.0740022340", "0.1740022340")
    return text[:start] + first + second + text[end:]


def test_when_splits_the_states(liberty_project):
    _edit_liberty(_split_by_when)
    text = verilog.text("mi_majb_1", liberty_project)
    assert "        if (!B&C) (A -=> Y) = (0.1005999760, 0.0740022340);" in text
    assert "        if (B&!C) (A -=> Y) = (0.2005999760, 0.1740022340);" in text
    check_specify(liberty_project / LIBERTY, text)


def _add_positive_arc(text):
    start, end = _timing_span(text, "mi_majb_1", "Y", "A", "negative_unate")
    extra = text[start:end].replace('"negative_unate"', '"positive_unate"')
    return text[:end] + extra + text[end:]


REFUSALS = {
    "arc without a timing group": (
        "mi_incb_1", _drop("mi_incb_1", "S", "CI", "negative_unate"),
        r"mi_incb_1: .*no timing group for CI to S \(negative_unate\) at A"),
    "output without a pin group": (
        "mi_prio_1", lambda text: text.replace('pin ("HI_OUT")', 'pin ("LO_OUT")'),
        "mi_prio_1: output HI_OUT is not a pin"),
    "sense no state gives": (
        "mi_majb_1", _add_positive_arc,
        r"mi_majb_1: timing group at .*mirrorcarry__tt_025C_1v80\.lib:\d+ is positive_unate from A to Y"),
    "when that leaves a state out": (
        "mi_majb_1", lambda text: _split_by_when(text).replace('when : "B&!C";', 'when : "B&C";'),
        r"mi_majb_1: .*no timing group for A to Y \(negative_unate\) at B&!C"),
    "two groups for one state": (
        "mi_majb_1", lambda text: _split_by_when(text).replace('when : "B&!C";', 'when : "C";'),
        r"mi_majb_1: A to Y \(negative_unate\) at !B&C has more than one timing group"),
    "non-unate group": (
        "mi_gp_1", lambda text: text.replace('related_pin : "B";\n                timing_sense : "negative_unate"',
                                             'related_pin : "B";\n                timing_sense : "non_unate"'),
        "mi_gp_1: P timing at .*non_unate"),
    "related pin not an input": (
        "mi_prio_1", lambda text: text.replace('related_pin : "HI";', 'related_pin : "VPWR";', 1),
        "mi_prio_1: GRANT timing at .*'VPWR' is not an input"),
    "cell missing": (
        "mi_prio_1", lambda text: text.replace('cell ("mi_prio_1")', 'cell ("nokit_prio_1")'),
        "mi_prio_1: not a cell of"),
    "cell_fall missing": (
        "mi_gp_1", lambda text: text.replace("cell_fall (", "cell_drop ("),
        "mi_gp_1: timing group at .* has no cell_fall"),
    "garbled Liberty": (
        "mi_gp_1", lambda text: text.replace("area : 12.5120;", "area : 12.5120"),
        r"mi_gp_1: .*mirrorcarry__tt_025C_1v80\.lib:\d+: 'area' is not ended by ';'"),
}


@pytest.mark.parametrize("name", sorted(REFUSALS))
def test_refusal_writes_no_file(liberty_project, name):
    cell, change, message = REFUSALS[name]
    stale = verilog.write(cell, "build/verilog")
    _edit_liberty(change)
    with pytest.raises(verilog.SpecifyError, match=message):
        verilog.write(cell, "build/verilog")
    assert not stale.exists()


def test_missing_liberty_writes_no_file(liberty_project):
    stale = verilog.write("mi_majb_1", "build/verilog")
    LIBERTY.unlink()
    with pytest.raises(verilog.SpecifyError, match=r"mi_majb_1: .*mirrorcarry__tt_025C_1v80\.lib: no such file"):
        verilog.write("mi_majb_1", "build/verilog")
    assert not stale.exists()


@pytest.mark.parametrize("old, new, message", [
    ("load = 0.00887357", "load = 0.006", r"mi_majb_1: .*lib:\d+: \(0\.0531329, 0\.006\) is not a point of the grid"),
    ("slew = 0.0531329", "slew = 0.04", r"mi_majb_1: .*lib:\d+: \(0\.04, 0\.00887357\) is not a point of the grid"),
    ("[reference]", "[nearby]", r"mi_majb_1: .*characterise\.toml \[reference\] slew must be"),
])
def test_reference_off_the_grid_writes_no_file(liberty_project, old, new, message):
    stale = verilog.write("mi_majb_1", "build/verilog")
    settings = Path("spec/characterise.toml")
    assert old in settings.read_text()
    settings.write_text(settings.read_text().replace(old, new))
    with pytest.raises(verilog.SpecifyError, match=message):
        verilog.write("mi_majb_1", "build/verilog")
    assert not stale.exists()


def test_missing_reference_writes_no_file(liberty_project):
    Path("spec/characterise.toml").unlink()
    with pytest.raises(verilog.SpecifyError, match="mi_majb_1: .*characterise.toml is missing"):
        verilog.write("mi_majb_1", "build/verilog")
    assert not Path("build/verilog/mi_majb_1.v").exists()


# The delays in a simulator

def test_simulator_takes_rise_and_fall_in_order(liberty_project):
    model = verilog.write("mi_prio_1", "build", liberty_project)
    bench = Path("build/bench_timing.v")
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "    reg REQ, HI;",
        "    wire GRANT, HI_OUT;",
        "    mi_prio_1 dut (.REQ(REQ), .HI(HI), .GRANT(GRANT), .HI_OUT(HI_OUT));",
        "    always @(GRANT) $display(\"%0.3f %b\", $realtime, GRANT);",
        "    initial begin",
        "        REQ = 0; HI = 0;",
        "        #10 REQ = 1;",
        "        #10 REQ = 0;",
        "        #10 $finish(0);",
        "    end",
        "endmodule",
        "",
    ]))
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH")
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", "build/timing.vvp", str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([vvp, "-n", "build/timing.vvp"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # The simulator keeps whole picoseconds
    timing = liberty.read(CASE).find("cell", "mi_prio_1").find("pin", "GRANT").find("timing")
    assert timing.attributes["related_pin"] == "REQ"
    rise = liberty.entry(timing.find("cell_rise"), SLEW, LOAD)[1]
    fall = liberty.entry(timing.find("cell_fall"), SLEW, LOAD)[1]
    assert result.stdout.splitlines()[-2:] == [f"{10 + rise:.3f} 1", f"{20 + fall:.3f} 0"]
