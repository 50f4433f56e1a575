# ----------------------------------------------------------------------
# test_catalog.py  Catalogue loading and its refusals
# ----------------------------------------------------------------------
import tomllib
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
    )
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
