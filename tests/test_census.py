import re
from pathlib import Path

import pytest

from mirrorcarrysizer import cli
from mirrorcarrysizer.block import census

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
REFERENCE = CASES / "reference.v"
ROUTED = CASES / "routed.v"
CONFIG = ROOT / census.CONFIG

EXTRA_INCB = " mi_incb_1 spare0 (.A(net1),\n    .CI(inc));\nendmodule"


def _without(text, instance):
    """The netlist text with the statement of `instance` taken out."""
    edited, found = re.subn(rf"^ *\S+ {re.escape(instance)} \(.*?\);\n", "", text,
                            flags=re.MULTILINE | re.DOTALL)
    assert found == 1
    return edited


# Census

def test_census_of_the_routed_case():
    assert census.count(ROUTED) == {
        "mi_incb_1": 3, "mi_prio_1": 2, "mi_majb_1": 1, "mi_gp_1": 1,
        "sky130_fd_sc_hd__buf_1": 2, "sky130_fd_sc_hd__clkbuf_2": 1, "sky130_fd_sc_hd__conb_1": 1,
        "sky130_fd_sc_hd__tapvpwrvgnd_1": 2, "sky130_ef_sc_hd__decap_12": 1,
        "sky130_fd_sc_hd__fill_2": 1, "sky130_fd_sc_hd__fill_1": 1,
    }


def test_census_of_the_block_source():
    assert census.count(ROOT / census.REFERENCE) == {
        "mi_incb_1": 20, "mi_prio_1": 16, "mi_majb_1": 4, "mi_gp_1": 4,
        "sky130_fd_sc_hd__inv_1": 4, "sky130_fd_sc_hd__buf_2": 1,
    }


def test_central_cells_come_from_the_configuration():
    assert census.central_cells(CONFIG) == ["mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1"]


def test_census_table(capsys):
    assert cli.main(["census", str(ROUTED)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert rows[0] == ["cell", "count"]
    assert ["mi_incb_1", "3"] in rows
    assert rows[-1] == ["total", "16"]


# Check against the source

def test_clean_routed_netlist_passes():
    counts = census.check(ROUTED, REFERENCE, CONFIG)
    assert counts["mi_prio_1"] == 2


# Each case writes (routed, reference) texts and names the cell that the check must report.
UNEQUAL = {
    "central cell missing from both": (
        lambda routed: _without(routed, "gp0"),
        lambda reference: _without(reference, "gp0"),
        "central cell mi_gp_1 has no instance",
    ),
    "central cell missing from the routed netlist": (
        lambda routed: _without(routed, "maj0"),
        lambda reference: reference,
        "mi_majb_1 has 0 instances where .*reference.v has 1",
    ),
    "one instance fewer": (
        lambda routed: _without(routed, "sum0"),
        lambda reference: reference,
        "mi_incb_1 has 2 instances where .*reference.v has 3",
    ),
    "one instance more": (
        lambda routed: routed.replace("endmodule", EXTRA_INCB),
        lambda reference: reference,
        "mi_incb_1 has 4 instances where .*reference.v has 3",
    ),
}


@pytest.mark.parametrize("case", sorted(UNEQUAL))
def test_unequal_census_fails(tmp_path, case):
    edit_routed, edit_reference, message = UNEQUAL[case]
    routed = tmp_path / "routed.v"
    reference = tmp_path / "reference.v"
    routed.write_text(edit_routed(ROUTED.read_text()))
    reference.write_text(edit_reference(REFERENCE.read_text()))
    with pytest.raises(census.CensusError, match=message):
        census.check(routed, reference, CONFIG)


def test_kit_cells_may_differ(tmp_path):
    routed = tmp_path / "routed.v"
    routed.write_text(_without(ROUTED.read_text(), "input2").replace("clkbuf_2 cibuf", "buf_4 cibuf"))
    census.check(routed, REFERENCE, CONFIG)


# Unreadable netlists

GARBLED = {
    "no module statement": (lambda text: "// placed, not yet routed\n", "no module statement"),
    "instance without a name": (lambda text: text.replace("mi_gp_1 gp0 (", "mi_gp_1 ("),
                                "line 64: unparsed instance line 'mi_gp_1 \\(.A\\(x\\),'"),
    "behaviour in a netlist": (lambda text: text.replace("endmodule", " always @(x) s = x;\nendmodule"),
                               "unparsed instance line 'always"),
    "parenthesis lost": (lambda text: text.replace(".S(\\sum[0] ));", ".S(\\sum[0] );"),
                         "without its closing ';'"),
    "no endmodule": (lambda text: text.replace("endmodule", ""), "module mi_incprio2 has no endmodule"),
    "nested module": (lambda text: text + "module top (x);\n input x;\n mi_incprio2 cut (.x(x));\nendmodule\n",
                      "not flat.*mi_incprio2"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, case):
    edit, message = GARBLED[case]
    routed = tmp_path / "routed.v"
    routed.write_text(edit(ROUTED.read_text()))
    with pytest.raises(census.CensusError, match=message):
        census.check(routed, REFERENCE, CONFIG)


def test_undecodable_netlist_fails(tmp_path):
    routed = tmp_path / "routed.v"
    routed.write_bytes(ROUTED.read_bytes() + b"\xff\xfe\n")
    with pytest.raises(census.CensusError, match="cannot be read"):
        census.count(routed)


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "6_final.v"
    with pytest.raises(census.CensusError, match="6_final.v is missing"):
        census.check(missing, REFERENCE, CONFIG)
    with pytest.raises(census.CensusError, match="reference.v is missing"):
        census.check(ROUTED, tmp_path / "reference.v", CONFIG)
    assert cli.main(["census", str(missing)]) == 1
    assert "6_final.v is missing" in capsys.readouterr().err


# The routed block itself

def test_routed_block_census():
    routed = ROOT / census.ROUTED
    if not routed.is_file():
        pytest.fail(f"{routed} is missing, run `make block` first")
    census.check(routed, ROOT / census.REFERENCE, CONFIG)
