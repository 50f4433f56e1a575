# ----------------------------------------------------------------------
# test_sizing.py  Worst-path widths, fingers and the floor
# ----------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import build, dual
from usefulgatesynth.sizing import SizingError, annotate, longest_paths, size

CASES = Path(__file__).parent / "cases"
CASE = tomllib.loads((CASES / "sizing_oa211oi_1.toml").read_text())
WORST = tomllib.loads((CASES / "sizing_worst_paths.toml").read_text())["case"]


def sized(expression, drive=1, rows=1, **options):
    return size(build(parse(expression)), drive, rows, **options)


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

def test_double_height_sizes_each_nmos_copy_at_half_width():
    sizing = sized("!(A & B & C & D)", drive=4, rows=2)
    assert sizing.double_height and sizing.copies == {"n": 2, "p": 1}
    leaf = sizing.leaves["A"]
    assert leaf.target == {"n": 5920, "p": 4480}
    assert leaf.need == {"n": 7, "p": 2}
    assert sizing.at("A").finger == {"n": 850, "p": 640}


def test_double_height_pmos_band_is_an_argument():
    sizing = sized("!(A | B | C | D)", drive=4, rows=2, double_p_band=(2.06, 4.54))
    assert sizing.height["p"] == 2480
    assert sizing.leaves["A"].need["p"] == 8


# ----------------------------------------------------------------------
# Graph annotation
# ----------------------------------------------------------------------

def test_annotate_writes_widths_and_fingers():
    networks = build(parse(CASE["expression"]))
    sizing = size(networks, 1)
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
