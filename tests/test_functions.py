import pytest

from mirrorcarrysizer.cell import functions


def _vectors(names):
    for number in range(2 ** len(names)):
        yield {name: (number >> index) & 1 for index, name in enumerate(names)}


def test_precedence_is_libertys():
    # ! binds first, then ^, then &, then |
    tree = functions.parse("A | B & C ^ !D")
    assert tree == ("or", ("pin", "A"), ("and", ("pin", "B"), ("xor", ("pin", "C"), ("not", ("pin", "D")))))
    for values in _vectors("ABCD"):
        expected = values["A"] | (values["B"] & (values["C"] ^ (1 - values["D"])))
        assert functions.evaluate(tree, values) == expected


def test_parentheses_override_precedence():
    tree = functions.parse("(A | B) & C")
    assert functions.evaluate(tree, {"A": 1, "B": 0, "C": 0}) == 0
    assert functions.evaluate(tree, {"A": 1, "B": 0, "C": 1}) == 1


def test_verilog_keeps_the_grouping():
    assert functions.verilog(functions.parse("!((A&B) | (B&C) | (A&C))")) == "~((A & B) | (B & C) | (A & C))"
    assert functions.verilog(functions.parse("A | B & C ^ !D")) == "A | (B & (C ^ ~D))"
    assert functions.verilog(functions.parse("REQ&!HI")) == "REQ & ~HI"


@pytest.mark.parametrize("text", ["", "A &", "A && B", "(A | B", "A | B)", "A B", "A + B", "A'", "1A", "A & !"])
def test_garbled_expression_is_refused(text):
    with pytest.raises(ValueError):
        functions.parse(text)


def test_pins():
    assert functions.pins(functions.parse("!(REQ | HI) ^ REQ")) == {"REQ", "HI"}
