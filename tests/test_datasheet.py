# ----------------------------------------------------------------------
# test_datasheet.py  Kit comparison rows of the cell datasheet
# ----------------------------------------------------------------------
import copy

import pytest

from usefulgatesynth.datasheet import kit_row, qa_rows
from usefulgatesynth.errors import UsefulError

SITE = 0.48
MACROS = {
    "sg13g2_or2_1": {"size": (2.40, 3.78)},
    "sg13g2_a21oi_1": {"size": (2.40, 3.78)},
    "sg13g2_inv_1": {"size": (1.44, 3.78)},
    "sg13g2_tall": {"size": (1.44, 7.56)},
    "sg13g2_bare": {"pins": {}},
}


def test_composition_adds_widths_side_by_side():
    row = kit_row(MACROS, ["sg13g2_or2_1", "sg13g2_a21oi_1"], SITE)
    assert row["name"] == "sg13g2_or2_1 + sg13g2_a21oi_1"
    assert (row["sites"], row["width"], row["height"]) == (10, 4.80, 3.78)
    assert row["area"] == pytest.approx(18.144)


def test_unequal_widths_in_both_orders():
    one = kit_row(MACROS, ["sg13g2_inv_1", "sg13g2_a21oi_1"], SITE)
    other = kit_row(MACROS, ["sg13g2_a21oi_1", "sg13g2_inv_1"], SITE)
    assert one["sites"] == other["sites"] == 8
    assert one["area"] == pytest.approx(other["area"]) == pytest.approx(3.84 * 3.78)


def test_single_cell_is_the_nearest_gate_row():
    assert kit_row(MACROS, ["sg13g2_inv_1"], SITE)["sites"] == 3


@pytest.mark.parametrize("cells, words", [
    (["sg13g2_or2_1", "sg13g2_nokit_1"], "no MACRO sg13g2_nokit_1"),
    (["sg13g2_bare"], "no MACRO sg13g2_bare with a SIZE"),
    (["sg13g2_inv_1", "sg13g2_tall"], "differ in height"),
])
def test_bad_composition_fails(cells, words):
    with pytest.raises(UsefulError, match=words):
        kit_row(MACROS, cells, SITE)


# ----------------------------------------------------------------------
# QA rows
# ----------------------------------------------------------------------

QA = {
    "phases": ["x0 r0 N", "x0 r0 FS"],
    "pins": {
        "A": {"metal2_least": 2, "least_phase": "x0 r0 FS", "metal1_share": 0.5},
        "Y": {"metal2_least": 1, "least_phase": "x0 r0 N", "metal1_share": 0.25},
    },
    "breaks": {"drawn": {"n": 1, "p": 0}, "plan": {"n": 1, "p": 0}},
    "metal2_shapes": 1,
    "pass": True,
    "failures": [],
}


def test_qa_rows_keep_every_pin_and_count():
    pins, summary = qa_rows(QA)
    assert [(pin["name"], pin["least"], pin["phase"], pin["share"]) for pin in pins] == [
        ("A", 2, "x0 r0 FS", 0.5), ("Y", 1, "x0 r0 N", 0.25)]
    assert summary == {"drawn": {"n": 1, "p": 0}, "planned": {"n": 1, "p": 0}, "metal2": 1,
                       "passed": True, "failures": [], "phases": 2}


@pytest.mark.parametrize("remove", ["pins", "breaks", "metal2_shapes", "pass", "phases"])
def test_qa_report_without_a_section_fails(remove):
    report = copy.deepcopy(QA)
    del report[remove]
    with pytest.raises(UsefulError, match="the QA report has no"):
        qa_rows(report)


def test_qa_pin_without_a_count_fails():
    report = copy.deepcopy(QA)
    del report["pins"]["Y"]["metal2_least"]
    with pytest.raises(UsefulError, match="metal2_least"):
        qa_rows(report)


def test_qa_report_without_pins_fails():
    report = copy.deepcopy(QA)
    report["pins"] = {}
    with pytest.raises(UsefulError, match="lists no pins"):
        qa_rows(report)
