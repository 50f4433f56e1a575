# ----------------------------------------------------------------------
# test_sizing.py  Worst-path widths, fingers and the floor
# ----------------------------------------------------------------------
import copy
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth import catalog, cli, tech
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import build, dual
from usefulgatesynth.ordering import order_cell
from usefulgatesynth.sizing import SizingError, annotate, longest_paths, size

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CASE = tomllib.loads((CASES / "sizing_oa211oi_1.toml").read_text())
WORST = tomllib.loads((CASES / "sizing_worst_paths.toml").read_text())["case"]
KIT = tomllib.loads((CASES / "sizing_kit.toml").read_text())


def sized(expression, drive=1, rows=1, **options):
    values = dict(KIT, **options)
    return size(build(parse(expression)), drive, rows, **values)


# ----------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------

def in_nanometres(values):
    return {
        "inv": {side: round(values["inv"][side] * 1000) for side in ("n", "p")},
        "bands": {side: [round(edge * 1000) for edge in values["bands"][side]] for side in ("n", "p")},
        "floor": round(values["floor"] * 1000),
        "grid": round(values["grid"] * 1000),
        "length": round(values["length"] * 1000),
    }


def test_kit_case_matches_what_the_product_derives():
    rules, template, bands = cli.technology()
    derived = cli.sizing_values(rules, template, bands)
    assert sorted(derived) == sorted(KIT)
    assert in_nanometres(derived) == in_nanometres(KIT)


def test_gate_length_is_gat_a():
    rules, template, bands = cli.technology()
    sizing = size(build(parse(CASE["expression"])), 1, **cli.sizing_values(rules, template, bands))
    assert sizing.length == round(rules.value("Gat.a") * 1000) == 130


def test_devices_take_the_gate_length_of_the_sizing():
    entry = catalog.find(catalog.load(ROOT / "cells" / "catalog.toml"), "us_oa211oi_1")
    devices = order_cell(entry, **dict(KIT, length=0.135))[0].devices()
    assert devices and {device["l"] for device in devices} == {0.135}


def test_gate_length_one_nanometre_off_the_grid_fails():
    assert sized(CASE["expression"], length=0.135).length == 135
    with pytest.raises(SizingError, match=r"gate length 0\.131 um is off the 0\.005 um grid"):
        sized(CASE["expression"], length=0.131)
    with pytest.raises(SizingError, match=r"gate length 0\.134 um is off the 0\.005 um grid"):
        sized(CASE["expression"], length=0.134)


def test_missing_kit_value_fails():
    values = dict(KIT)
    del values["length"]
    with pytest.raises(TypeError, match="length"):
        size(build(parse(CASE["expression"])), 1, **values)


# ----------------------------------------------------------------------
# Worked example
# ----------------------------------------------------------------------

def test_paths_match_exercise_21():
    # 'Exercise 21: complex gate D plus A times (B plus C), sizing and Elmore delays', section 2:
    # Zn 2 for A, B, C and 1 for D; Zp 3r for D, B, C and 2r for A
    tree = parse(CASE["expression"])
    assert longest_paths(tree) == {"D": 1, "A": 2, "B": 2, "C": 2}
    assert longest_paths(dual(tree)) == {"D": 3, "A": 2, "B": 3, "C": 3}


@pytest.mark.parametrize("case", WORST, ids=[case["label"] for case in WORST])
def test_worst_path_with_the_long_branch_either_side(case):
    tree = parse(case["expression"])
    assert longest_paths(tree) == case["path_n"]
    assert longest_paths(dual(tree)) == case["path_p"]

    leaves = sized(case["expression"]).leaves
    assert {leaf: leaves[leaf].path["n"] for leaf in leaves} == case["path_n"]
    assert {leaf: leaves[leaf].path["p"] for leaf in leaves} == case["path_p"]
    assert {leaf: leaves[leaf].target["n"] for leaf in leaves} == case["target_n"]
    assert {leaf: leaves[leaf].target["p"] for leaf in leaves} == case["target_p"]


@pytest.mark.parametrize("leaf", sorted(CASE["leaf"]))
def test_hand_sizing_of_oa211oi_1(leaf):
    expected = CASE["leaf"][leaf]
    sizing = sized(CASE["expression"], CASE["drive"], CASE["rows"])
    size_of = sizing.leaves[leaf]
    assert size_of.path == {"n": expected["path_n"], "p": expected["path_p"]}
    assert size_of.target == {"n": expected["target_n"], "p": expected["target_p"]}
    assert size_of.need == {"n": expected["need_n"], "p": expected["need_p"]}
    assert size_of.fingers == expected["fingers"]
    fingers = sizing.at(leaf)
    assert fingers.finger == {"n": expected["finger_n"], "p": expected["finger_p"]}
    assert fingers.width == {"n": expected["width_n"], "p": expected["width_p"]}


@pytest.mark.parametrize("leaf", sorted(CASE["raised"]))
def test_raised_finger_count_recomputes_widths(leaf):
    expected = CASE["raised"][leaf]
    fingers = sized(CASE["expression"]).at(leaf, expected["fingers"])
    assert fingers.finger == {"n": expected["finger_n"], "p": expected["finger_p"]}
    assert fingers.width == {"n": expected["width_n"], "p": expected["width_p"]}


def test_fewer_fingers_than_needed_fail():
    with pytest.raises(SizingError, match="at least 3 fingers"):
        sized(CASE["expression"]).at("B", 2)
    with pytest.raises(SizingError, match="no device"):
        sized(CASE["expression"]).at("E")


def test_drive_scales_widths():
    sizing = sized(CASE["expression"], drive=2)
    assert sizing.leaves["D"].target == {"n": 1480, "p": 6720}
    assert sizing.leaves["D"].fingers == 6


# ----------------------------------------------------------------------
# Band limits
# ----------------------------------------------------------------------

def test_width_at_nmos_band_height_fits_one_finger():
    assert sized("!(A)", inv={"n": 0.96, "p": 0.5}).leaves["A"].fingers == 1


def test_width_one_grid_step_over_nmos_band_adds_a_finger():
    sizing = sized("!(A)", inv={"n": 0.965, "p": 0.5})
    assert sizing.leaves["A"].need["n"] == 2
    assert sizing.at("A").finger["n"] == 485


def test_width_one_grid_step_over_pmos_band_adds_a_finger():
    assert sized("!(A)", inv={"n": 0.5, "p": 1.24}).leaves["A"].fingers == 1
    assert sized("!(A)", inv={"n": 0.5, "p": 1.245}).leaves["A"].fingers == 2


def test_larger_need_sets_fingers_in_both_orders():
    nmos_wider = sized("!(A)", inv={"n": 2.0, "p": 0.5}).leaves["A"]
    pmos_wider = sized("!(A)", inv={"n": 0.5, "p": 3.0}).leaves["A"]
    assert (nmos_wider.need, nmos_wider.fingers) == ({"n": 3, "p": 1}, 3)
    assert (pmos_wider.need, pmos_wider.fingers) == ({"n": 1, "p": 3}, 3)


def test_band_off_the_grid_adds_a_finger_after_rounding():
    # 1925 / 2 = 962.5 fits a 963 nm band but rounds up to 965
    sizing = sized("!(A)", inv={"n": 1.925, "p": 0.5}, bands={"n": (0.48, 1.443), "p": (2.06, 3.30)})
    assert sizing.leaves["A"].need["n"] == 2
    assert sizing.leaves["A"].fingers == 3
    assert sizing.at("A").finger["n"] == 645


def template_with_band_height(rules, template, side, height):
    """A copy of the template whose side band is height nm tall, the other edge kept."""
    changed = copy.deepcopy(template)
    low, high = (round(edge * 1000) for edge in tech.bands(rules, template)[side])
    shrink = high - low - height
    if side == "p":
        # the pMOS band ends pSD.i below the top of the pMOS pSD
        changed["psd"]["pmos"]["y_high"] = (round(template["psd"]["pmos"]["y_high"] * 1000) - shrink) / 1000
    else:
        # the nMOS band starts pSD.j above the top of the tie pSD
        changed["psd"]["tie"]["y_high"] = (round(template["psd"]["tie"]["y_high"] * 1000) + shrink) / 1000
    low, high = (round(edge * 1000) for edge in tech.bands(rules, changed)[side])
    assert high - low == height
    return changed


@pytest.mark.parametrize("side, edge, at_edge, shorter", [
    # pMOS: 3360 = 3 x 1120 for D, B and C and 2240 = 2 x 1120 for A
    ("p", 1120, {"D": 3, "A": 2, "B": 3, "C": 3}, {"D": 4, "A": 3, "B": 4, "C": 4}),
    # nMOS: 1480 = 2 x 740 for A; D, B and C keep the 3 fingers of their pMOS
    ("n", 740, {"D": 3, "A": 2, "B": 3, "C": 3}, {"D": 3, "A": 3, "B": 3, "C": 3}),
])
def test_oa211oi_1_fingers_change_one_grid_step_under_the_band_edge(side, edge, at_edge, shorter):
    rules, template, _ = cli.technology()
    entry = catalog.find(catalog.load(ROOT / "cells" / "catalog.toml"), "us_oa211oi_1")
    networks = build(parse(entry.expression))
    shorter_edge = edge - round(rules.grid * 1000)
    found = {}
    for height in (edge, shorter_edge):
        changed = template_with_band_height(rules, template, side, height)
        values = cli.sizing_values(rules, changed, tech.bands(rules, changed))
        sizing = size(networks, entry.drive, entry.rows, **values)
        assert sizing.height[side] == height
        found[height] = {leaf: sizing.leaves[leaf].fingers for leaf in sizing.leaves}
    assert found == {edge: at_edge, shorter_edge: shorter}


# ----------------------------------------------------------------------
# Grid and floor
# ----------------------------------------------------------------------

def test_finger_rounds_up_to_the_grid():
    sizing = sized(CASE["expression"])
    assert sizing.finger_width(1480, 3) == 495
    assert sizing.finger_width(1470, 3) == 490
    assert sizing.finger_width(1471, 3) == 495


def test_finger_floor_limits():
    sizing = sized(CASE["expression"])
    assert sizing.finger_width(900, 3) == 300
    assert sizing.finger_width(895, 3) == 300
    assert sizing.finger_width(903, 3) == 305


def test_finger_under_floor_grows_the_device():
    fingers = sized(CASE["expression"]).at("D")
    assert fingers.finger["n"] == 300
    assert fingers.width["n"] == 900


def test_floor_at_the_band_height_sizes():
    bands = {"n": (0.48, 1.44), "p": (2.06, 3.30)}
    sizing = sized("!(A & B)", floor=0.96, bands=bands)
    assert sizing.floor == sizing.height["n"] == 960
    assert sizing.at("A").finger == {"n": 960, "p": 960}
    with pytest.raises(SizingError, match=r"finger floor 0\.965 um is wider than the nMOS band \(0\.960 um\)"):
        sized("!(A & B)", floor=0.965, bands=bands)


def test_floor_at_the_pmos_band_height_sizes():
    # A pMOS band lower than the nMOS band, so the pMOS side sets the limit
    bands = {"n": (0.48, 1.44), "p": (2.06, 2.96)}
    sizing = sized("!(A & B)", floor=0.90, bands=bands)
    assert sizing.height["p"] == 900
    assert sizing.at("A").finger == {"n": 900, "p": 900}
    with pytest.raises(SizingError, match=r"finger floor 0\.905 um is wider than the pMOS band \(0\.900 um\)"):
        sized("!(A & B)", floor=0.905, bands=bands)


def test_floor_is_an_argument():
    fingers = sized(CASE["expression"], floor=0.25).at("D")
    assert fingers.finger["n"] == 250 and fingers.width["n"] == 750


# ----------------------------------------------------------------------
# Double height
# ----------------------------------------------------------------------

def test_double_height_sizes_both_networks_of_nand4_4_at_half_width():
    # 4 x 4 x 740 = 11840, 5920 a half, 7 fingers of 850 nm in the 960 nm band;
    # 4 x 1120 = 4480, 2240 a half, 7 fingers of 320 nm, above 7 x 300 = 2100
    sizing = sized("!(A & B & C & D)", drive=4, rows=2)
    assert sizing.double_height and sizing.copies == {"n": 2, "p": 2}
    assert sizing.height == {"n": 960, "p": 1240}
    leaf = sizing.leaves["A"]
    assert leaf.target == {"n": 5920, "p": 2240}
    assert leaf.need == {"n": 7, "p": 2}
    assert sizing.at("A").finger == {"n": 850, "p": 320}


# A network goes into one half when the half width of any of its devices
# lies under F x floor, F being that device's least finger count with both
# networks halved. A half width equal to F x floor keeps both halves.
@pytest.mark.parametrize("name, copies", [
    # nMOS 6 x 740 = 4440, half 2220, F = 3; pMOS half 560 < 3 x 300 = 900
    ("us_nand6_1", {"n": 2, "p": 1}),
    # pMOS 4 x 4 x 1120 = 17920, half 8960, F = 8; nMOS half 1480 < 8 x 300 = 2400
    ("us_nor4_4", {"n": 1, "p": 2}),
    ("us_nand4_4", {"n": 2, "p": 2}),
])
def test_double_height_copies_of_the_catalogue_cells(name, copies):
    entry = catalog.find(catalog.load(ROOT / "cells" / "catalog.toml"), name)
    assert entry.rows == 2
    sizing = size(build(parse(entry.expression)), entry.drive, entry.rows, **KIT)
    assert sizing.copies == copies


@pytest.mark.parametrize("expression, inv, copies", [
    # !(A & B): nMOS half 1920, F = 2; pMOS half against 2 x 300 = 600
    ("!(A & B)", {"n": 1.92, "p": 1.20}, {"n": 2, "p": 2}),
    ("!(A & B)", {"n": 1.92, "p": 1.19}, {"n": 2, "p": 1}),
    # !(A | B): pMOS half 2480, F = 2; nMOS half against 600
    ("!(A | B)", {"n": 1.20, "p": 2.48}, {"n": 2, "p": 2}),
    ("!(A | B)", {"n": 1.19, "p": 2.48}, {"n": 1, "p": 2}),
])
def test_double_height_half_width_at_and_under_the_floor(expression, inv, copies):
    assert sized(expression, rows=2, inv=inv).copies == copies


# one grid step over F x floor (605 against 600)
@pytest.mark.parametrize("expression, inv", [
    ("!(A & B)", {"n": 1.92, "p": 1.21}),
    ("!(A | B)", {"n": 1.21, "p": 2.48}),
])
def test_double_height_half_width_one_step_over_the_floor(expression, inv):
    assert sized(expression, rows=2, inv=inv).copies == {"n": 2, "p": 2}


def test_double_height_takes_one_device_under_the_floor_for_the_network():
    # nMOS halves: D 370 under 2 x 300 (F 2 from its pMOS half 1680), A, B and C 740
    sizing = sized(CASE["expression"], rows=2)
    assert sizing.copies == {"n": 1, "p": 2}
    assert {leaf: sizing.leaves[leaf].target["n"] for leaf in sizing.leaves} == {
        "D": 740, "A": 1480, "B": 1480, "C": 1480}


def test_single_row_draws_each_network_once():
    assert sized("!(A & B & C & D)", drive=4).copies == {"n": 1, "p": 1}


# ----------------------------------------------------------------------
# Graph annotation
# ----------------------------------------------------------------------

def test_annotate_writes_widths_and_fingers():
    networks = build(parse(CASE["expression"]))
    sizing = size(networks, 1, **KIT)
    annotate(networks, sizing, {"A": 3})
    pdn_a = networks.pdn.get_edge_data("Y", "n1", key="A")
    pun_d = networks.pun.get_edge_data("Y", "p1", key="D")
    assert (pdn_a["fingers"], pdn_a["width"]) == (3, 1.485)
    assert (pun_d["fingers"], pun_d["width"]) == (3, 3.36)


# ----------------------------------------------------------------------
# Garbled arguments
# ----------------------------------------------------------------------

@pytest.mark.parametrize("options, words", [
    ({"drive": 0}, "drive must be a positive integer"),
    ({"drive": 5}, "drive must be a positive integer of at most 4, got 5"),
    ({"drive": 1.5}, "drive must be a positive integer"),
    ({"drive": True}, "drive must be a positive integer"),
    ({"rows": 3}, "rows must be 1 or 2"),
    ({"inv": {"n": 0.74}}, "no pMOS width"),
    ({"inv": {"n": -0.74, "p": 1.12}}, "positive length"),
    ({"inv": {"n": 0.7405, "p": 1.12}}, "whole number of nanometres"),
    ({"inv": {"n": "wide", "p": 1.12}}, "positive length"),
    ({"bands": {"n": (1.44, 0.48), "p": (2.06, 3.30)}}, "upper limit above"),
    ({"bands": {"n": (0.48, 1.44)}}, "no pMOS band"),
    ({"bands": {"n": 0.96, "p": (2.06, 3.30)}}, "must be a pair"),
    ({"floor": 1.0}, "wider than the nMOS band"),
    ({"grid": 0}, "positive length"),
    ({"length": 0}, "gate length must be a positive length"),
    ({"length": "short"}, "gate length must be a positive length"),
    ({"length": None}, "gate length must be a positive length"),
    ({"inv": None}, "no nMOS width"),
    ({"bands": None}, "no nMOS band"),
])
def test_garbled_arguments_fail(options, words):
    arguments = {"drive": 1, "rows": 1}
    arguments.update(options)
    drive = arguments.pop("drive")
    rows = arguments.pop("rows")
    with pytest.raises(UsefulError, match=words) as refusal:
        sized(CASE["expression"], drive, rows, **arguments)
    assert type(refusal.value) is SizingError
    assert issubclass(SizingError, UsefulError)
