# ----------------------------------------------------------------------
# test_rule_table.py  Rule table generation from the DRC decks
# ----------------------------------------------------------------------
import json
import os
import shutil
from pathlib import Path

import pytest

from usefulgatesynth import rules
from usefulgatesynth.errors import UsefulError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"
COMMITTED = Path(__file__).parents[1] / "tech" / "sg13g2_rules.json"

DEFAULT = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
MAXIMAL = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"


@pytest.fixture
def small_kit(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    shutil.copytree(CASES / "rules_kit", kit)
    return kit


def edit(kit, relative, old, new):
    path = kit / relative
    text = path.read_text(encoding="utf-8")
    assert old in text
    path.write_text(text.replace(old, new, 1), encoding="utf-8")


def line_holding(kit, relative, fragment):
    for number, line in enumerate((kit / relative).read_text(encoding="utf-8").splitlines(), 1):
        if fragment in line and not line.lstrip().startswith("#"):
            return number
    raise AssertionError(fragment)


# ----------------------------------------------------------------------
# Real kit
# ----------------------------------------------------------------------

def test_kit_values():
    table = rules.collect(KIT)
    assert table["Gat.a"]["value"] == 0.13
    assert table["Gat.b"]["value"] == 0.18
    assert table["Cnt.f"]["value"] == 0.11
    assert table["pSD.j"]["value"] == 0.30
    assert table["Act.d"]["value"] == 0.122
    assert table["Act.d"]["unit"] == "um2"
    assert table["M1.d"]["unit"] == "um2"
    assert table["Gat.b"]["unit"] == "um"
    assert set(table) == set(rules.RULES)


def test_kit_sources():
    table = rules.collect(KIT)
    assert table["Cnt.f"]["file"] == DEFAULT
    assert table["Cnt.f"]["also"]["file"] == MAXIMAL
    assert "also" not in table["Gat.b"]
    assert table["M2.c1"]["file"] == MAXIMAL
    assert "also" not in table["M2.c1"]
    assert table["M2.a"]["value"] == 0.2
    assert table["M2.a"]["text"] == "Min. Metal2 width"
    assert table["Gat.b"]["text"] == "Min. GatPoly space or notch"
    default_lines = (KIT / DEFAULT).read_text().splitlines()
    assert '"Gat_b"' in default_lines[table["Gat.b"]["line"] - 1]
    maximal_lines = (KIT / MAXIMAL).read_text().splitlines()
    assert '"Cnt.f"' in maximal_lines[table["Cnt.f"]["also"]["line"] - 1]


def test_committed_table_is_fresh():
    assert COMMITTED.read_text(encoding="utf-8") == rules.render(KIT, rules.collect(KIT))


def test_output_format(tmp_path):
    out = tmp_path / "rules.json"
    assert rules.main(["--kit", str(KIT), "--out", str(out)]) == 0
    text = out.read_text(encoding="utf-8")
    first = text.splitlines()[0]
    assert first == ('{"generator": "python -m usefulgatesynth rules '
                     '(usefulgatesynth/rules.py); do not edit",')
    table = json.loads(text)
    assert table["kit"] == "ihp-sg13g2"
    assert table["grid"] == 0.005
    assert list(table["rules"]) == sorted(table["rules"])
    second = tmp_path / "again.json"
    rules.main(["--kit", str(KIT), "--out", str(second)])
    assert second.read_bytes() == out.read_bytes()


def test_wrong_kit_stops(tmp_path):
    with pytest.raises(UsefulError, match="nokit"):
        rules.main(["--kit", str(tmp_path / "nokit"), "--out", str(tmp_path / "out.json")])


def test_bad_option_stops():
    with pytest.raises(UsefulError):
        rules.main(["--colour", "blue"])


def test_unset_pdk_root_stops(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UsefulError, match="PDK_ROOT"):
        rules.main(["--out", str(tmp_path / "out.json")])


# ----------------------------------------------------------------------
# Small kit built from tests/cases/rules_kit
# ----------------------------------------------------------------------

def test_small_kit_precedence(small_kit):
    table = rules.collect(small_kit)
    # tech_mod gives Gat_a 0.15, the default table 0.13 and wins
    assert table["Gat.a"]["value"] == 0.13
    assert table["Gat.a"]["file"] == DEFAULT
    assert table["LU.a"]["file"] == TECH
    assert table["LU.a"]["line"] == line_holding(small_kit, TECH, '"LU_a"')
    assert table["M2.c1"]["file"] == MAXIMAL
    assert table["NW.b"]["text"] == "Min. NWell space or notch (same net)"


def test_small_kit_skips_commented_deck_line(small_kit):
    table = rules.collect(small_kit)
    assert table["Cnt.f"]["value"] == 0.11
    assert table["Cnt.f"]["also"]["line"] == line_holding(small_kit, MAXIMAL, '"Cnt.f"')


def test_missing_rule_stops(small_kit):
    edit(small_kit, DEFAULT, '        "Gat_d": 0.07,\n', "")
    with pytest.raises(UsefulError, match=r"Gat\.d"):
        rules.collect(small_kit)


def test_missing_maximal_only_rule_stops(small_kit):
    edit(small_kit, MAXIMAL, 'output("M2.c1"', 'output("M2.c9"')
    with pytest.raises(UsefulError, match=r"M2\.c1"):
        rules.collect(small_kit)


def test_garbled_table_value_stops(small_kit):
    edit(small_kit, DEFAULT, '"Gat_b": 0.18', '"Gat_b": "0.18x"')
    line = line_holding(small_kit, DEFAULT, '"Gat_b"')
    with pytest.raises(UsefulError, match=rf"sg13g2_tech_default\.json line {line}\b"):
        rules.collect(small_kit)


def test_garbled_overridden_value_stops(small_kit):
    edit(small_kit, TECH, '"Gat_b": 0.18', '"Gat_b": null')
    line = line_holding(small_kit, TECH, '"Gat_b"')
    with pytest.raises(UsefulError, match=rf"sg13g2_tech_mod\.json line {line}\b"):
        rules.collect(small_kit)


def test_broken_json_stops(small_kit):
    edit(small_kit, DEFAULT, '"Cnt_c": 0.07,', '"Cnt_c": 0.0.7,')
    line = line_holding(small_kit, DEFAULT, '"Cnt_c"')
    with pytest.raises(UsefulError, match=rf"sg13g2_tech_default\.json line {line}\b"):
        rules.collect(small_kit)


def test_garbled_deck_value_stops(small_kit):
    edit(small_kit, MAXIMAL, "Metal2 area (µm²) = 0.144", "Metal2 area (µm²) = 0.1.44")
    line = line_holding(small_kit, MAXIMAL, '"M2.d"')
    with pytest.raises(UsefulError, match=rf"sg13g2_maximal\.drc line {line}\b"):
        rules.collect(small_kit)


def test_unrelated_garbled_key_is_ignored(small_kit):
    table = rules.collect(small_kit)
    assert "Ant_note" not in table


@pytest.mark.parametrize("deck_value", ["0.12", "0.10"])
def test_disagreement_stops_with_both_values(small_kit, deck_value):
    edit(small_kit, MAXIMAL, "space to GatPoly = 0.11", f"space to GatPoly = {deck_value}")
    table_line = line_holding(small_kit, DEFAULT, '"Cnt_f"')
    deck_line = line_holding(small_kit, MAXIMAL, '"Cnt.f"')
    with pytest.raises(UsefulError) as raised:
        rules.collect(small_kit)
    message = str(raised.value)
    assert "Cnt.f" in message
    assert "0.11" in message and deck_value in message
    assert f"sg13g2_tech_default.json line {table_line}" in message
    assert f"sg13g2_maximal.drc line {deck_line}" in message


def test_equal_values_in_other_notation_agree(small_kit):
    edit(small_kit, MAXIMAL, "space to GatPoly = 0.11", "space to GatPoly = 0.110")
    assert rules.collect(small_kit)["Cnt.f"]["value"] == 0.11


def test_missing_source_file_stops(small_kit):
    (small_kit / MAXIMAL).unlink()
    with pytest.raises(UsefulError, match="sg13g2_maximal.drc"):
        rules.collect(small_kit)
