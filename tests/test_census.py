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


# Kit blocks

KIT_REFERENCE = CASES / "kit_reference.v"
KIT_ROUTED = CASES / "kit_routed.v"


def test_census_of_the_twin_source():
    assert census.count(ROOT / census.TWIN_REFERENCE) == {
        "sky130_fd_sc_hd__ha_1": 24, "sky130_fd_sc_hd__and2b_1": 16, "sky130_fd_sc_hd__or2_1": 16,
        "sky130_fd_sc_hd__maj3_1": 4, "sky130_fd_sc_hd__inv_1": 8, "sky130_fd_sc_hd__buf_2": 1,
    }


def test_clean_kit_netlist_passes():
    counts = census.check_kit(KIT_ROUTED, KIT_REFERENCE)
    assert counts["sky130_fd_sc_hd__ha_1"] == 4
    assert counts["sky130_fd_sc_hd__conb_1"] == 1


@pytest.mark.parametrize("reference", [None, KIT_REFERENCE], ids=["alone", "with its source"])
def test_kit_netlist_with_our_cell_fails(tmp_path, reference):
    # the slice's maj3_1 mapped onto mi_majb_1, as ABC maps it when the flow hands it our Liberty
    routed = tmp_path / "kit_with_majb.v"
    text = KIT_ROUTED.read_text()
    assert text.count("sky130_fd_sc_hd__maj3_1 maj0 ") == 1
    routed.write_text(text.replace("sky130_fd_sc_hd__maj3_1 maj0 ", "mi_majb_1 maj0 "))
    with pytest.raises(census.CensusError, match="kit_with_majb.v: our cell mi_majb_1 has 1 instance"):
        census.check_kit(routed, reference)


KIT_UNEQUAL = {
    "one half adder fewer": (lambda routed: _without(routed, "inc1"),
                             "sky130_fd_sc_hd__ha_1 has 3 instances where .*kit_reference.v has 4"),
    "one or2 more": (lambda routed: routed.replace("endmodule", " sky130_fd_sc_hd__or2_1 spare0 (.A(x),\n    .B(y));\nendmodule"),
                     "sky130_fd_sc_hd__or2_1 has 3 instances where .*kit_reference.v has 2"),
}


@pytest.mark.parametrize("case", sorted(KIT_UNEQUAL))
def test_kit_netlist_unlike_its_source_fails(tmp_path, case):
    edit, message = KIT_UNEQUAL[case]
    routed = tmp_path / "routed.v"
    routed.write_text(edit(KIT_ROUTED.read_text()))
    census.check_kit(routed)
    with pytest.raises(census.CensusError, match=message):
        census.check_kit(routed, KIT_REFERENCE)


KIT_GARBLED = {
    "no module statement": (lambda text: "// placed, not yet routed\n", "no module statement"),
    "instance without a name": (lambda text: text.replace("or2_1 prio0_higher (", "or2_1 ("),
                                "unparsed instance line 'sky130_fd_sc_hd__or2_1 \\(.A"),
    "no instance": (lambda text: text.split(" sky130_fd_sc_hd__conb_1")[0] + "endmodule\n", "routed.v: no instance"),
}


@pytest.mark.parametrize("case", sorted(KIT_GARBLED))
def test_garbled_kit_netlist_fails(tmp_path, case):
    edit, message = KIT_GARBLED[case]
    routed = tmp_path / "routed.v"
    routed.write_text(edit(KIT_ROUTED.read_text()))
    with pytest.raises(census.CensusError, match=message):
        census.check_kit(routed)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(census.CensusError, match="6_final.v is missing"):
        census.check_kit(tmp_path / "6_final.v")
    with pytest.raises(census.CensusError, match="kit_reference.v is missing"):
        census.check_kit(KIT_ROUTED, tmp_path / "kit_reference.v")


# The routed kit blocks themselves

def _routed(relative, target):
    routed = ROOT / relative
    if not routed.is_file():
        pytest.fail(f"{routed} is missing, run `make {target}` first")
    return routed


def test_routed_kit_twin_census():
    counts = census.check_kit(_routed(census.TWIN_ROUTED, "block-twin"), ROOT / census.TWIN_REFERENCE)
    assert counts["sky130_fd_sc_hd__maj3_1"] == 4


def test_routed_synthesised_block_census():
    census.check_kit(_routed(census.SYNTH_ROUTED, "block-synth"))
