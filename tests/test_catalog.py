# ----------------------------------------------------------------------
# test_catalog.py  Catalogue loading and its refusals
# ----------------------------------------------------------------------
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from usefulgatesynth.catalog import CatalogError, Entry, find, load
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).parent.parent
GARBLED = tomllib.loads((ROOT / "tests" / "cases" / "catalog_garbled.toml").read_text())["case"]


def test_catalogue_loads():
    entries = load(ROOT / "cells" / "catalog.toml")
    assert len(entries) == 10
    first = entries[0]
    assert first == Entry(
        name="us_oa211oi_1",
        expression="!(D | A & (B | C))",
        inputs=("A", "B", "C", "D"),
        drive=1,
        rows=1,
        late="",
        nearest="sg13g2_a21oi_1",
        release="central",
        composed=(("sg13g2_or2_1", "sg13g2_a21oi_1"), ("sg13g2_o21ai_1", "sg13g2_nor2b_1")),
    )
    assert [entry.composed for entry in entries if entry.release == "next"] == [()] * 6
    assert [entry.name for entry in entries if entry.rows == 2] == [
        "us_nand4_4", "us_nor4_4", "us_a222oi_2", "us_nand6_1"]
    assert {entry.release for entry in entries} == {"central", "next"}


def test_default_path_is_the_repository_catalogue(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert [entry.name for entry in load()] == [entry.name for entry in load(ROOT / "cells" / "catalog.toml")]


def test_find():
    entries = load(ROOT / "cells" / "catalog.toml")
    assert find(entries, "us_nand6_1").drive == 1
    with pytest.raises(CatalogError, match="us_nokit_1"):
        find(entries, "us_nokit_1")


def test_late_input_accepted():
    entry = load(ROOT / "tests" / "cases" / "catalog_late.toml")[0]
    assert (entry.name, entry.late, entry.inputs) == ("us_nand3_late_1", "C", ("A", "B", "C"))


@pytest.mark.parametrize("case", GARBLED, ids=[case["label"] for case in GARBLED])
def test_garbled_catalogue_fails(tmp_path, case):
    path = tmp_path / "catalog.toml"
    path.write_text(case["text"])
    with pytest.raises(CatalogError) as caught:
        load(path)
    for words in case["words"]:
        assert words in str(caught.value)


def test_missing_catalogue_fails(tmp_path):
    with pytest.raises(CatalogError, match="no such catalogue"):
        load(tmp_path / "nothing.toml")
    assert issubclass(CatalogError, UsefulError)


# ----------------------------------------------------------------------
# Names and limits
# ----------------------------------------------------------------------

REFUSED = tomllib.loads((ROOT / "tests" / "cases" / "catalog_refused.toml").read_text())["case"]
NUMBERS = tomllib.loads((ROOT / "tests" / "cases" / "catalog_numbers.toml").read_text())["case"]


@pytest.mark.parametrize("case", REFUSED + NUMBERS, ids=[case["label"] for case in REFUSED + NUMBERS])
def test_reserved_name_or_limit_fails(tmp_path, case):
    path = tmp_path / "catalog.toml"
    path.write_text(case["text"])
    with pytest.raises(CatalogError) as caught:
        load(path)
    for words in case["words"]:
        assert words in str(caught.value)


def test_cells_just_inside_the_limits_load():
    entries = load(ROOT / "tests" / "cases" / "catalog_inside.toml")
    assert [(entry.name, entry.drive, len(entry.inputs)) for entry in entries] == [
        ("us_nand6_4", 4, 6), ("us_nand2_n", 1, 2), ("us_nor2_y", 1, 2)]


def test_committed_double_height_cells_still_load():
    entries = load(ROOT / "cells" / "catalog.toml")
    assert find(entries, "us_nand4_4").rows == 2 and find(entries, "us_nand4_4").drive == 4


def test_given_kit_is_used():
    path = ROOT / "tests" / "cases" / "catalog_late.toml"
    assert load(path, kit={"sg13g2_nand3_1"})[0].nearest == "sg13g2_nand3_1"
    with pytest.raises(CatalogError, match="'nearest' sg13g2_nand3_1 is not a cell of the kit"):
        load(path, kit={"sg13g2_nand2_1"})


def test_missing_kit_lef_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UsefulError, match="kit LEF .*sg13g2_stdcell.lef does not exist"):
        load(ROOT / "cells" / "catalog.toml")


def test_catalogue_that_is_a_folder_fails(tmp_path):
    with pytest.raises(CatalogError, match="a folder, not a catalogue file"):
        load(tmp_path)


def test_catalogue_not_in_utf8_fails():
    with pytest.raises(CatalogError, match="not UTF-8 text"):
        load(ROOT / "tests" / "cases" / "catalog_latin1.toml")


def test_same_cell_ignores_white_space_only():
    entry = find(load(ROOT / "cells" / "catalog.toml"), "us_oa211oi_1")
    assert entry.same_cell(replace(entry, expression="!(D|A&(B|C))", nearest="", release=""))
    for change in ({"expression": "!(D | A & (C | B))"}, {"inputs": ("D", "A", "B", "C")},
                   {"drive": 2}, {"rows": 2}, {"late": "A"}):
        assert not entry.same_cell(replace(entry, **change)), change
