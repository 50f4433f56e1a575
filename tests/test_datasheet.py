# ----------------------------------------------------------------------
# test_datasheet.py  Kit comparison rows of the cell datasheet
# ----------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from usefulgatesynth import liberty, names
from usefulgatesynth.datasheet import kit_row, qa_rows, render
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


# ----------------------------------------------------------------------
# Timing and power section
# ----------------------------------------------------------------------

FIXTURE = Path(__file__).parent / "fixtures" / "char_result_a21oi.json"
CELL = "t_a21oi_1"
ORDER = {
    "cell": CELL, "rows": 1, "drive": 1, "expression": "!(A & B | C)", "output": "Y",
    "leaves": {name: {"fingers": 1, "n": {"width": 0.74}, "p": {"width": 1.12}} for name in "ABC"},
}
PLAN = {"columns": ["A", "B", "C"], "breaks": {"n": 0, "p": 0}, "metal2": []}


@pytest.fixture
def views(tmp_path):
    """LEF and typical Liberty of the fixture cell."""
    lef = tmp_path / "t_a21oi_1.lef"
    pins = "".join(f"  PIN {name}\n    DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.2442 ;\n  END {name}\n" for name in "ABC")
    lef.write_text(f"VERSION 5.7 ;\nMACRO {CELL}\n  SIZE 2.88 BY 3.78 ;\n  PIN Y\n    DIRECTION OUTPUT ;\n"
                   f"  END Y\n{pins}END {CELL}\nEND LIBRARY\n")
    result = json.loads(FIXTURE.read_text())
    result["kit_liberty"] = str(liberty.kit_liberty("tt"))
    library = tmp_path / "us_gates_typ_1p20V_25C.lib"
    library.write_text(liberty.render_library("tt", [result], liberty.kit_liberty("tt"), [lef]))
    return lef, library, result


def sheet(lef, timing=None):
    return render(ORDER, PLAN, lef, names.kit_lef(), "sg13g2_a21oi_1", SITE, (), QA, timing)


def table_rows(text):
    section = text.split("## 5 Timing and power", 1)[1]
    rows = [line.split("|")[1:-1] for line in section.splitlines() if line.startswith("| ") and "---" not in line]
    return {(row[0].strip(), row[1].strip()): [cell.strip() for cell in row[2:]] for row in rows[1:]}


def test_section_lists_the_cell_and_the_kit_gate(views):
    lef, library, result = views
    timing = liberty.datasheet_timing(library, CELL, liberty.kit_liberty("tt"), "sg13g2_a21oi_1")
    text = sheet(lef, timing)
    assert "us_gates_typ_1p20V_25C.lib" in text and "sg13g2_stdcell_typ_1p20V_25C.lib" in text
    assert "0.0186 ns" in text and "0.0234 pF" in text
    rows = table_rows(text)
    assert sorted(rows) == sorted([(CELL, pin) for pin in "ABC"] + [("sg13g2_a21oi_1", pin) for pin in ("A1", "A2", "B1")])

    # own cell from the default groups at row 0, column 1
    for arc in result["arcs"]:
        default, power = arc["default"], arc["internal_power"]
        expected = ["%.1f" % (default[key][0][1] * 1000) for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        expected.append("%.2f" % ((power["rise_power"][0][1] + power["fall_power"][0][1]) * 1000))
        expected.append("%.2f" % (result["pins"][arc["pin"]]["capacitance"] * 1000))
        assert rows[(CELL, arc["pin"])] == expected

    # sg13g2_a21oi_1, related pin A1, read by hand from the kit's typical Liberty: cell_rise row
    # "0.0469064, 0.178705, ..." at index_1 0.0186, and capacitance 0.00301392
    assert rows[("sg13g2_a21oi_1", "A1")][0] == "178.7"
    assert rows[("sg13g2_a21oi_1", "A1")][1] == "134.3"
    assert rows[("sg13g2_a21oi_1", "A1")][5] == "3.01"


def test_kit_gate_uses_its_group_without_when(views):
    _, library, _ = views
    timing = liberty.datasheet_timing(library, CELL, liberty.kit_liberty("tt"), "sg13g2_a21oi_1")
    kit = {row["pin"]: row for row in timing["rows"] if row["cell"] == "sg13g2_a21oi_1"}
    # B1 also has groups with when; the one without gives cell_fall 0.0743898 at this point
    assert kit["B1"]["cell_fall"] == 0.0743898


def test_kit_gate_on_another_load_grid_is_refused(views):
    _, library, _ = views
    # the drive-2 gate's index_2 is 0.001, 0.0468, ..., so 0.0234 pF is not on its grid
    with pytest.raises(UsefulError, match=r"index_2\[1\] is not 0.0234 pF"):
        liberty.datasheet_timing(library, CELL, liberty.kit_liberty("tt"), "sg13g2_a21oi_2")


def test_missing_library_is_refused(views, tmp_path):
    with pytest.raises(UsefulError, match="does not exist"):
        liberty.datasheet_timing(tmp_path / "nokit.lib", CELL, liberty.kit_liberty("tt"), "sg13g2_a21oi_1")


def test_cell_missing_from_the_library_is_refused(views):
    _, library, _ = views
    with pytest.raises(UsefulError, match="has no cell t_other_1"):
        liberty.datasheet_timing(library, "t_other_1", liberty.kit_liberty("tt"), "sg13g2_a21oi_1")


def test_without_timing_the_section_is_absent(views):
    lef, library, _ = views
    plain = sheet(lef)
    assert "## 5" not in plain and "Timing and power" not in plain
    assert plain.endswith("Every pin has a Metal2 access point in every phase.\n")
    timed = sheet(lef, liberty.datasheet_timing(library, CELL, liberty.kit_liberty("tt"), "sg13g2_a21oi_1"))
    assert timed.startswith(plain + "\n## 5 Timing and power\n")
