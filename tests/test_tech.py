# ----------------------------------------------------------------------
# test_tech.py  Table loaders, grid snapping and gate bands
# ----------------------------------------------------------------------
import copy
import re
import shutil
from pathlib import Path

import pytest

from usefulgatesynth import tech
from usefulgatesynth.errors import UsefulError

GRID = 0.005
ROOT = Path(__file__).resolve().parent.parent
FOREIGN = ROOT / "tests" / "cases" / "tech_foreign_rules.json"


@pytest.fixture(scope="module")
def kit_rules():
    return tech.load_rules()


@pytest.fixture
def kit_template():
    return tech.load_template()


def rules_with(**values):
    table = {"grid": GRID, "rules": {name.replace("_", "."): {"value": value}
                                     for name, value in values.items()}}
    return tech.Rules(table)


# ----------------------------------------------------------------------
# Loaders
# ----------------------------------------------------------------------

def test_rules_load(kit_rules):
    assert kit_rules.grid == 0.005
    assert kit_rules.value("Gat.a") == 0.13
    assert kit_rules.value("LU.a") == 20.0


def test_unknown_rule_is_refused(kit_rules):
    with pytest.raises(UsefulError, match="Gat.z"):
        kit_rules.value("Gat.z")
    with pytest.raises(UsefulError):
        kit_rules.value("gat.a")


def test_missing_rule_file_stops(tmp_path):
    with pytest.raises(UsefulError, match="cannot read"):
        tech.load_rules(tmp_path / "absent.json")


def test_foreign_file_is_refused(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"grid": 0.005, "rules": {}}\n')
    with pytest.raises(UsefulError, match="not a generated"):
        tech.load_rules(path)
    with pytest.raises(UsefulError, match="not a generated"):
        tech.load_template(path)


def test_garbled_rule_file_stops(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"generator": "python -m usefulgatesynth rules x",\n  "grid": 0.005,,\n}\n')
    with pytest.raises(UsefulError, match="line 2"):
        tech.load_rules(path)


def test_rule_without_number_is_refused():
    rules = tech.Rules({"grid": GRID, "rules": {"Gat.a": {"value": "0.13"}}})
    with pytest.raises(UsefulError, match="no numeric value"):
        rules.value("Gat.a")


@pytest.mark.parametrize("name, value, words", [
    ("Gat.b", -0.005, "not a length"),
    ("Gat.b", float("inf"), "not a length"),
    ("Gat.b", 0.183, "off the 0.005 um grid"),
    ("Gat.b", 0.0, "width or space of 0"),
    ("M1.a", 0.0, "width or space of 0"),
])
def test_garbled_rule_value_is_refused(name, value, words):
    rules = tech.Rules({"grid": GRID, "rules": {name: {"value": value, "unit": "um"}}})
    with pytest.raises(UsefulError, match=words):
        rules.value(name)


@pytest.mark.parametrize("name, value", [
    ("M1.c", 0.0),
    ("Gat.b", 0.185),
    ("Gat.b", 0.175),
    ("Act.d", 0.122),
])
def test_rule_values_on_the_grid_are_taken(name, value):
    unit = "um2" if name == "Act.d" else "um"
    rules = tech.Rules({"grid": GRID, "rules": {name: {"value": value, "unit": unit}}})
    assert rules.value(name) == value


def test_template_load(kit_template):
    assert kit_template["rail"]["width"] == 0.44
    assert kit_template["nwell"]["y_low"] == 1.75


def test_relative_path_falls_back_to_the_repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for rules in (tech.load_rules("tech/sg13g2_rules.json"), tech.load_rules()):
        assert rules.grid == 0.005
        assert rules.value("Gat.a") == 0.13
    for template in (tech.load_template("tech/sg13g2_template.json"), tech.load_template()):
        assert template["rail"]["width"] == 0.44
        assert template["nwell"]["y_low"] == 1.75


def test_relative_path_in_the_working_folder_comes_first(tmp_path, monkeypatch):
    (tmp_path / "tech").mkdir()
    shutil.copy(FOREIGN, tmp_path / "tech" / "sg13g2_rules.json")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(UsefulError, match="tech/sg13g2_rules.json is not a generated rule table"):
        tech.load_rules("tech/sg13g2_rules.json")


def test_relative_path_found_nowhere_stops(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    absent = re.escape(str(ROOT / "tech" / "absent.json"))
    with pytest.raises(UsefulError, match=f"cannot read rule table {absent}: "):
        tech.load_rules("tech/absent.json")


# ----------------------------------------------------------------------
# Snapping
# ----------------------------------------------------------------------

def test_float_error_does_not_move_a_step():
    assert 0.1 + 0.2 != 0.3
    assert tech.snap_up(0.1 + 0.2, GRID) == 0.3
    assert tech.snap_down(0.1 + 0.2, GRID) == 0.3
    assert tech.snap(0.1 + 0.2, GRID) == 0.3
    assert tech.snap_down(0.7 - 0.4, GRID) == 0.3
    assert tech.snap_up(0.15 + 0.07 + 0.18, GRID) == 0.4


def test_just_past_a_grid_point():
    assert tech.snap_up(0.3001, GRID) == 0.305
    assert tech.snap_down(0.3049, GRID) == 0.3
    assert tech.snap_up(0.300001, GRID) == 0.305
    assert tech.snap_down(0.304999, GRID) == 0.3


def test_nearest_and_halfway():
    assert tech.snap(0.3024, GRID) == 0.3
    assert tech.snap(0.3026, GRID) == 0.305
    assert tech.snap(0.3025, GRID) == 0.305
    assert tech.snap(-0.3025, GRID) == -0.305
    assert tech.snap(-0.3024, GRID) == -0.3
    assert tech.snap(0.0, GRID) == 0.0


def test_negative_values():
    assert tech.snap_up(-0.301, GRID) == -0.3
    assert tech.snap_down(-0.301, GRID) == -0.305
    assert tech.snap_up(-0.3, GRID) == -0.3


def test_bad_grid_or_value_stops():
    with pytest.raises(UsefulError):
        tech.snap_up(0.3, 0.0025)
    with pytest.raises(UsefulError):
        tech.snap_up(0.3, 0.0)
    with pytest.raises(UsefulError):
        tech.snap_down(float("nan"), GRID)
    with pytest.raises(UsefulError):
        tech.snap("0.3", GRID)


# ----------------------------------------------------------------------
# Gate bands
# ----------------------------------------------------------------------

def test_kit_bands(kit_rules, kit_template):
    assert tech.bands(kit_rules, kit_template) == {"n": (0.48, 1.44), "p": (2.06, 3.30)}


def test_band_candidates_win_in_turn(kit_rules, kit_template):
    # substrate tie Activ top + Gat.d + Gat.c against tie pSD top + pSD.j
    tie_wins = copy.deepcopy(kit_template)
    tie_wins["ties"]["substrate"]["activ_y_high"] = 0.30
    assert tech.bands(kit_rules, tie_wins)["n"] == (0.55, 1.44)
    psd_wins = copy.deepcopy(kit_template)
    psd_wins["ties"]["substrate"]["activ_y_high"] = 0.20
    psd_wins["psd"]["tie"]["y_high"] = 0.25
    assert tech.bands(kit_rules, psd_wins)["n"] == (0.55, 1.44)
    level = copy.deepcopy(kit_template)
    level["ties"]["substrate"]["activ_y_high"] = 0.23
    assert tech.bands(kit_rules, level)["n"] == (0.48, 1.44)

    # well tie Activ bottom - Gat.d - Gat.c against pMOS pSD top - pSD.i
    tie_wins = copy.deepcopy(kit_template)
    tie_wins["ties"]["well"]["activ_y_low"] = 3.50
    assert tech.bands(kit_rules, tie_wins)["p"] == (2.06, 3.25)
    psd_wins = copy.deepcopy(kit_template)
    psd_wins["psd"]["pmos"]["y_high"] = 3.40
    assert tech.bands(kit_rules, psd_wins)["p"] == (2.06, 3.10)


def test_band_edges_follow_nwell(kit_rules, kit_template):
    moved = copy.deepcopy(kit_template)
    moved["nwell"]["y_low"] = 1.80
    assert tech.bands(kit_rules, moved) == {"n": (0.48, 1.49), "p": (2.11, 3.30)}


def test_band_follows_rules():
    rules = rules_with(Gat_c=0.2, Gat_d=0.1, pSD_i=0.25, pSD_j=0.35, NW_c=0.3, NW_d=0.4)
    template = {"ties": {"substrate": {"activ_y_high": 0.15}, "well": {"activ_y_low": 3.63}},
                "psd": {"tie": {"y_high": 0.18}, "pmos": {"y_high": 3.6}},
                "nwell": {"y_low": 1.75}}
    # n: max(0.15 + 0.1 + 0.2, 0.18 + 0.35) to 1.75 - 0.4
    # p: 1.75 + 0.3 to min(3.63 - 0.1 - 0.2, 3.6 - 0.25)
    assert tech.bands(rules, template) == {"n": (0.53, 1.35), "p": (2.05, 3.33)}


def test_empty_band_stops(kit_rules, kit_template):
    squeezed = copy.deepcopy(kit_template)
    squeezed["nwell"]["y_low"] = 0.79
    with pytest.raises(UsefulError, match="nMOS gate band is empty"):
        tech.bands(kit_rules, squeezed)
    just_open = copy.deepcopy(kit_template)
    just_open["nwell"]["y_low"] = 0.795
    assert tech.bands(kit_rules, just_open)["n"] == (0.48, 0.485)


def test_template_without_key_stops(kit_rules, kit_template):
    del kit_template["psd"]["tie"]
    with pytest.raises(UsefulError, match="psd.tie.y_high"):
        tech.bands(kit_rules, kit_template)


def test_band_refuses_unknown_rule(kit_template):
    rules = rules_with(Gat_c=0.18)
    with pytest.raises(UsefulError, match="not in the rule table"):
        tech.bands(rules, kit_template)


# ----------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------

def test_kit_pitches(kit_rules):
    assert tech.pitches(kit_rules) == {"contacted": 0.51, "break": 1.02, "uncontacted": 0.48}


def test_pitch_arithmetic_against_table(kit_rules):
    value = kit_rules.value
    found = tech.pitches(kit_rules)
    assert found["contacted"] == round(value("Gat.a") + 2 * value("Cnt.f") + value("Cnt.a"), 6)
    assert found["break"] == round(value("Gat.a") + 2 * (value("Cnt.f") + value("Cnt.a")
                                                        + value("Cnt.c")) + value("Act.b"), 6)
    assert found["uncontacted"] == round(value("Cnt.a") + 2 * value("Cnt.d") + value("Gat.b"), 6)


def test_pitch_arithmetic_with_other_values():
    rules = rules_with(Gat_a=0.15, Gat_b=0.2, Cnt_a=0.17, Cnt_c=0.08, Cnt_d=0.06,
                       Cnt_f=0.12, Act_b=0.22)
    # 0.15 + 2 x 0.12 + 0.17, 0.15 + 2 x (0.12 + 0.17 + 0.08) + 0.22, 0.17 + 2 x 0.06 + 0.2
    assert tech.pitches(rules) == {"contacted": 0.56, "break": 1.11, "uncontacted": 0.49}
