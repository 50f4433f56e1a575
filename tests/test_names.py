# ----------------------------------------------------------------------
# test_names.py  Reserved input and cell names, kit cell list
# ----------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth import names
from usefulgatesynth.errors import UsefulError

CASES = Path(__file__).parent / "cases"
TABLE = tomllib.loads((CASES / "names_reserved.toml").read_text())
KIT = names.kit_cells(CASES / "names_kit.lef")


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", TABLE["refused_input"], ids=[case["name"] for case in TABLE["refused_input"]])
def test_reserved_input_is_refused(case):
    with pytest.raises(names.NamingError) as caught:
        names.check_input(case["name"])
    for words in case["words"]:
        assert words in str(caught.value)


@pytest.mark.parametrize("name", TABLE["accepted_inputs"])
def test_ordinary_input_is_accepted(name):
    names.check_input(name)


def test_input_list_is_refused_at_its_first_reserved_name():
    names.check_inputs(["A", "B"])
    with pytest.raises(names.NamingError, match="input VSS"):
        names.check_inputs(["A", "VSS", "N2"])
    assert issubclass(names.NamingError, UsefulError)


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", TABLE["refused_cell"], ids=[repr(case["name"]) for case in TABLE["refused_cell"]])
def test_reserved_cell_name_is_refused(case):
    with pytest.raises(names.NamingError) as caught:
        names.check_cell_name(case["name"], KIT)
    for words in case["words"]:
        assert words in str(caught.value)


@pytest.mark.parametrize("name", TABLE["accepted_cells"])
def test_ordinary_cell_name_is_accepted(name):
    names.check_cell_name(name, KIT)


def test_every_cell_of_the_real_kit_is_reserved():
    kit = names.kit_cells()
    assert "sg13g2_inv_1" in kit and "sg13g2_a21oi_1" in kit
    for cell in kit:
        with pytest.raises(names.NamingError, match="cell of the kit library"):
            names.check_cell_name(cell, kit)
        with pytest.raises(names.NamingError, match="lower-case"):
            names.check_cell_name(cell.upper(), kit)


def test_keyword_table_holds_both_standards():
    assert len(names.VERILOG_KEYWORDS) == 248
    assert {"module", "uwire", "cell", "pulsestyle_ondetect"} <= set(names.VERILOG_2005.split())
    assert {"logic", "unique0", "soft", "interconnect"} <= set(names.SYSTEMVERILOG.split())


# ----------------------------------------------------------------------
# Kit LEF
# ----------------------------------------------------------------------

def test_kit_cells_skip_property_definitions():
    assert KIT == {"sg13g2_inv_1", "sg13g2_nand2_1"}


def test_kit_lef_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert names.kit_lef() == tmp_path / "ihp-sg13g2" / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    with pytest.raises(UsefulError) as caught:
        names.kit_cells()
    assert str(caught.value) == "kit LEF %s does not exist" % names.kit_lef()


@pytest.mark.parametrize("lef, words", [
    ("absent.lef", "does not exist"),
    ("names_nomacro.lef", "holds no MACRO"),
    ("names_latin1.lef", "is not UTF-8"),
    (".", "cannot read kit LEF"),
])
def test_unusable_kit_lef_is_refused(lef, words):
    path = CASES / lef
    with pytest.raises(UsefulError) as caught:
        names.kit_cells(path)
    assert words in str(caught.value) and str(path) in str(caught.value)


def test_template_without_kit_lef_is_refused():
    with pytest.raises(UsefulError, match="sources.lef"):
        names.kit_lef({"sources": {}})
