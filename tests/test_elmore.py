# ----------------------------------------------------------------------
# test_elmore.py  Elmore estimator against hand-worked cases
# ----------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth.elmore import ElmoreError, Process, delays, inverter, node_caps
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import build

ROOT = Path(__file__).parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "elmore_worked.toml").read_text())


def gate(case):
    networks = build(parse(case["expression"]))
    for side, factors in (("n", case["zn"]), ("p", case["zp"])):
        for _, _, leaf, data in networks.graph(side).edges(keys=True, data=True):
            data["width"] = factors[leaf] * case["length"]
    return networks


def process(case, **changes):
    values = {name: case[name] for name in ("rn0", "rp0", "cd0", "length", "cext")}
    values.update(changes)
    return Process(**values)


def within(found, tphl, tplh, tolerance=1.0):
    return abs(found.tphl - tphl) <= tolerance and abs(found.tplh - tplh) <= tolerance


# ----------------------------------------------------------------------
# Hand-worked cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["worked", "nand2"])
def test_delays_match_the_hand_figures(name):
    case = CASES[name]
    found = delays(gate(case), process(case))
    assert abs(found.shape_factors - case["shape_factors"]) <= 0.1
    assert abs(found.tphl - case["tphl"]) <= 1.0
    assert abs(found.tplh - case["tplh"]) <= 1.0


def test_worked_example_paths_and_nodes():
    case = CASES["worked"]
    networks = gate(case)
    caps = node_caps(networks, process(case))
    assert caps["Y"] == pytest.approx(15.13, abs=0.01)
    assert caps["n1"] == pytest.approx(3.0, abs=0.01)
    assert caps["p1"] == pytest.approx(9.68, abs=0.01)
    assert caps["p2"] == pytest.approx(7.26, abs=0.01)

    found = delays(networks, process(case))
    assert found.fall.devices == ("B", "A") or found.fall.devices == ("C", "A")
    assert found.fall.nodes == ("n1", "Y")
    assert found.rise.devices == ("C", "B", "D")
    assert found.rise.nodes == ("p2", "p1", "Y")


def test_reference_inverter():
    case = CASES["worked"]
    fall, rise = inverter(process(case), case["length"], case["r"] * case["length"])
    assert abs(fall - case["inverter"]) <= 1.0
    assert abs(rise - case["inverter"]) <= 1.0


def test_internal_nodes_add_13_ps_to_the_fall():
    # counting the output node alone would give about 136 ps
    case = CASES["worked"]
    found = delays(gate(case), process(case))
    assert found.tphl - case["output_only"] > 12.0


# ----------------------------------------------------------------------
# Swapped edges
# ----------------------------------------------------------------------

def test_rise_and_fall_are_not_swapped():
    case = CASES["worked"]
    found = delays(gate(case), process(case))
    assert within(found, case["tphl"], case["tplh"])
    assert not within(found, case["tplh"], case["tphl"])


def test_swapped_unit_resistances_miss_the_hand_figures():
    case = CASES["worked"]
    swapped = delays(gate(case), process(case, rn0=case["rp0"], rp0=case["rn0"]))
    assert not within(swapped, case["tphl"], case["tplh"])


def test_worst_path_is_the_slowest_in_both_orders():
    # widen B then C: the slower of the two parallel pull-down paths sets tpHL
    case = CASES["worked"]
    results = []
    for slow in ("B", "C"):
        networks = gate(case)
        for _, _, leaf, data in networks.pdn.edges(keys=True, data=True):
            if leaf == slow:
                data["width"] /= 2
        found = delays(networks, process(case))
        assert found.fall.devices == (slow, "A")
        results.append(found.tphl)
    assert results[0] == pytest.approx(results[1])
    assert results[0] > case["tphl"]


# ----------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, words", [
    ({"rn0": -13.0}, "rn0 must be positive"),
    ({"rp0": 0.0}, "rp0 must be positive"),
    ({"cd0": -2.0}, "cd0 must be positive"),
    ({"length": 0.0}, "length must be positive"),
    ({"cext": None}, "cext must be a number"),
    ({"cext": -1.0}, "cext must be positive"),
    ({"rn0": math.nan}, "rn0 must be a number"),
    ({"rn0": "13"}, "rn0 must be a number"),
])
def test_garbled_process_fails(changes, words):
    with pytest.raises(ElmoreError, match=words) as refusal:
        process(CASES["worked"], **changes)
    assert isinstance(refusal.value, UsefulError)


def test_missing_cext_fails():
    values = {name: CASES["worked"][name] for name in ("rn0", "rp0", "cd0", "length")}
    with pytest.raises(TypeError):
        Process(**values)


def test_zero_cext_is_accepted():
    case = CASES["worked"]
    assert delays(gate(case), process(case, cext=0.0)).tphl < case["tphl"]


@pytest.mark.parametrize("width", [None, 0.0, -0.5])
def test_device_without_width_fails(width):
    case = CASES["worked"]
    networks = gate(case)
    for _, _, leaf, data in networks.pun.edges(keys=True, data=True):
        if leaf == "B":
            data["width"] = width
    with pytest.raises(ElmoreError, match="pMOS device B has no positive width"):
        delays(networks, process(case))


def test_network_without_a_path_fails():
    case = CASES["nand2"]
    networks = gate(case)
    networks.pdn.remove_edge("n1", "VSS", key="B")
    networks.pdn.add_edge("n1", "n9", key="B", drain="n1", source="n9", width=0.5)
    with pytest.raises(ElmoreError, match="nMOS network has no path from VSS to Y"):
        delays(networks, process(case))


@pytest.mark.parametrize("wn, wp", [(0.0, 1.0), (1.0, -1.0), (None, 1.0)])
def test_inverter_refuses_bad_widths(wn, wp):
    with pytest.raises(ElmoreError, match="inverter"):
        inverter(process(CASES["worked"]), wn, wp)
