# ----------------------------------------------------------------------
# test_expr.py  Expression parser and its refusals
# ----------------------------------------------------------------------
import itertools
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import ExpressionError, Node, conducts, output, parse, render

CASES = Path(__file__).parent / "cases"
REFUSALS = tomllib.loads((CASES / "expr_refusals.toml").read_text())["case"]


def shape(node: Node):
    if node.kind == "leaf":
        return node.leaf
    return (node.kind, [shape(child) for child in node.children])


# ----------------------------------------------------------------------
# Trees
# ----------------------------------------------------------------------

def test_worked_example_tree():
    tree = parse("!(D | A & (B | C))")
    assert shape(tree) == ("parallel", ["D", ("series", ["A", ("parallel", ["B", "C"])])])


def test_and_binds_tighter_than_or():
    assert shape(parse("!(A | B & C)")) == ("parallel", ["A", ("series", ["B", "C"])])
    assert shape(parse("!(A & B | C)")) == ("parallel", [("series", ["A", "B"]), "C"])


def test_alternative_operators():
    assert shape(parse("!(A * B + C)")) == shape(parse("!(A & B | C)"))


def test_nested_groups_flatten():
    tree = parse("!(A & (B & C) | D | (E | F))")
    assert shape(tree) == ("parallel", [("series", ["A", "B", "C"]), "D", "E", "F"])
    assert shape(parse("!(((A1 & A2)))")) == ("series", ["A1", "A2"])


def test_repeated_input_gets_one_device_per_appearance():
    tree = parse("!(A & B | A & C | B & C | A)")
    assert [leaf.leaf for leaf in tree.leaves()] == ["A", "B", "A_2", "C", "B_2", "C_2", "A_3"]
    assert [leaf.name for leaf in tree.leaves()] == ["A", "B", "A", "C", "B", "C", "A"]
    assert tree.inputs() == ["A", "B", "C"]


def test_inverter_and_whitespace():
    assert shape(parse("  !( A )  ")) == "A"
    assert shape(parse("!A")) == "A"


def test_names_with_digits():
    assert parse("!(A12 | B1C)").inputs() == ["A12", "B1C"]


# ----------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------

def test_output_matches_boolean_function():
    tree = parse("!(D | A & (B | C))")
    for a, b, c, d in itertools.product((False, True), repeat=4):
        values = {"A": a, "B": b, "C": c, "D": d}
        assert output(tree, values) == (not (d or (a and (b or c))))


def test_render_round_trip():
    for text in ("!(D | A & (B | C))", "!((A1 | A2) & (B1 | B2) & C1)", "!(A & B & C & D)"):
        tree = parse(text)
        assert shape(parse(f"!({render(tree)})")) == shape(tree)


def test_missing_value_fails():
    with pytest.raises(UsefulError, match="no value given for input B"):
        conducts(parse("!(A & B)"), {"A": True})


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", REFUSALS, ids=[repr(case["text"]) for case in REFUSALS])
def test_refusal_names_column(case):
    with pytest.raises(ExpressionError) as caught:
        parse(case["text"])
    assert caught.value.column == case["column"]
    assert str(caught.value).startswith(f"column {case['column']}: ")
    for words in case["words"]:
        assert words in str(caught.value)


def test_refusal_is_a_useful_error():
    assert issubclass(ExpressionError, UsefulError)


def test_non_string_is_refused():
    with pytest.raises(ExpressionError, match="empty expression"):
        parse(None)


def test_non_inverting_suggestion_is_itself_accepted():
    with pytest.raises(ExpressionError) as caught:
        parse("A | B")
    suggestion = str(caught.value).split("write ")[1].split(" with ")[0]
    tree = parse(suggestion)
    assert shape(tree) == ("series", ["AN", "BN"])


def test_leaves_count_every_occurrence():
    tree = parse("!(A & B | C & (A | B))")
    assert len(tree.leaves()) == 5
    assert tree.inputs() == ["A", "B", "C"]
