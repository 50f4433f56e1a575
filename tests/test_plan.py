# ----------------------------------------------------------------------
# test_plan.py  Pitches, tracks, diffusion, router and Metal2 joins
# ----------------------------------------------------------------------
import copy
import itertools
import json
import math
import re
import os
import subprocess
import sys
from pathlib import Path

import networkx as nx
import pytest

from usefulgatesynth import catalog, cli, plan, tech
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
ORDERS = {
    "b_c_a_d": CASES / "plan_oa211oi_order.json",
    "d_a_c_b": CASES / "plan_oa211oi_dacb_order.json",
}


@pytest.fixture(scope="module")
def rules():
    return tech.load_rules()


@pytest.fixture(scope="module")
def template():
    return tech.load_template()


@pytest.fixture(scope="module")
def bands(rules, template):
    return tech.bands(rules, template)


@pytest.fixture(scope="module")
def dims(rules, template, bands):
    return plan.Dimensions(rules, template, bands)


def rule_nm(rules, name):
    return round(rules.value(name) * 1000)


def nm(value):
    return round(value * 1000)


def read_order(label):
    return json.loads(ORDERS[label].read_text())


def with_band(bands, side, low=None, high=None):
    changed = dict(bands)
    old_low, old_high = bands[side]
    changed[side] = (old_low if low is None else low / 1000, old_high if high is None else high / 1000)
    return changed


# ----------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------

def expected_pitches(rules):
    r = lambda name: rule_nm(rules, name)
    return {
        "contacted": r("Gat.a") + 2 * r("Cnt.f") + r("Cnt.a"),
        "break": r("Gat.a") + 2 * (r("Cnt.f") + r("Cnt.a") + r("Cnt.c")) + r("Act.b"),
        "uncontacted": r("Cnt.a") + 2 * r("Cnt.d") + r("Gat.b"),
    }


def test_kit_pitches_follow_the_rule_table(rules, dims):
    expected = expected_pitches(rules)
    assert expected == {"contacted": 510, "break": 1020, "uncontacted": 480}
    assert dims.pitch == expected
    assert tech.pitches(rules) == {kind: value / 1000 for kind, value in expected.items()}


def altered_rules(rules):
    # Every rule in the pitches gets its own value, so a swapped name shows.
    # Gat.a and Cnt.a are odd in nanometres, so a halved term must not round.
    table = {"grid": rules.grid, "rules": copy.deepcopy(rules.entries)}
    altered = {"Gat.a": 0.135, "Gat.b": 0.19, "Cnt.a": 0.165, "Cnt.c": 0.075,
               "Cnt.d": 0.065, "Cnt.f": 0.115, "Act.b": 0.215}
    for name, value in altered.items():
        table["rules"][name]["value"] = value
    return tech.Rules(table)


def test_table_pitches_follow_altered_rules(rules):
    changed = altered_rules(rules)
    expected = expected_pitches(changed)
    assert expected == {"contacted": 530, "break": 1060, "uncontacted": 485}
    assert tech.pitches(changed) == {kind: value / 1000 for kind, value in expected.items()}


def test_planner_pitches_follow_altered_rules(rules, template, bands):
    changed = altered_rules(rules)
    assert plan.Dimensions(changed, template, bands).pitch == expected_pitches(changed)


def test_missing_pitch_rule_is_refused(rules, template, bands):
    table = {"grid": rules.grid, "rules": copy.deepcopy(rules.entries)}
    del table["rules"]["Cnt.f"]
    with pytest.raises(UsefulError, match="Cnt.f"):
        tech.pitches(tech.Rules(table))
    with pytest.raises(UsefulError, match="Cnt.f"):
        plan.Dimensions(tech.Rules(table), template, bands)


# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

def test_kit_tracks(rules, template, bands, dims):
    tracks = dims.tracks()
    y = dict(tracks)
    pitch = rule_nm(rules, "M1.a") + rule_nm(rules, "M1.b")
    rail_half = round(template["rail"]["width"] * 1000) // 2
    outer = rail_half + rule_nm(rules, "M1.e") + rule_nm(rules, "M1.a") // 2

    assert y["outer_n"] == round(template["rail"]["vss_y"] * 1000) + outer == 520
    assert y["outer_p"] == round(template["rail"]["vdd_y"] * 1000) - outer == 3260
    assert y["row_n"] == y["outer_n"] + pitch
    assert y["row_p"] == y["outer_p"] - pitch

    middle = (bands["n"][1] + bands["p"][0]) / 2 * 1000
    grid = round(rules.grid * 1000)
    assert abs(y["pin"] - middle) < grid
    assert y["pin"] % grid == 0

    names = [name for name, _ in tracks]
    assert names[:2] == ["outer_n", "row_n"] and names[-2:] == ["row_p", "outer_p"]
    assert names.count("pin") == 1


def pin_moved(bands, y):
    # the pin track lands midway between the bands, so moving one band edge moves it
    high_n = round(bands["n"][1] * 1000)
    low_p = round(bands["p"][0] * 1000)
    if y < (high_n + low_p) // 2:
        return with_band(bands, "n", high=2 * y - low_p)
    return with_band(bands, "p", low=2 * y - high_n)


@pytest.mark.parametrize("pin_y", [None, 1550, 1900], ids=["kit", "pin_low", "pin_high"])
def test_tracks_keep_their_spacing(rules, template, bands, pin_y):
    # 1.55 um and 1.90 um put an inner track within 25 nm of the pin clearance
    if pin_y is not None:
        bands = pin_moved(bands, pin_y)
    tracks = plan.Dimensions(rules, template, bands).tracks()
    assert pin_y is None or dict(tracks)["pin"] == pin_y
    width = rule_nm(rules, "M1.a")
    space = rule_nm(rules, "M1.b")
    pin_height = max(rule_nm(rules, "V1.a") + 2 * rule_nm(rules, "V1.c"),
                     rule_nm(rules, "Cnt.a") + 2 * rule_nm(rules, "M1.c"))
    for (lower, low_y), (upper, high_y) in zip(tracks, tracks[1:]):
        need = width + space
        if "pin" in (lower, upper):
            need = pin_height // 2 + space + width // 2
            assert need > width + space
        assert high_y - low_y >= need, (lower, upper)


def row_limits(rules, dims):
    y = dict(dims.tracks())
    reach = rule_nm(rules, "Cnt.a") // 2 + rule_nm(rules, "Cnt.c")
    return {"n": (y["row_n"] - reach, y["row_n"] + reach), "p": (y["row_p"] - reach, y["row_p"] + reach)}


def band_cases(rules, dims, bands):
    grid = round(rules.grid * 1000)
    limits = row_limits(rules, dims)
    high_n = round(bands["n"][1] * 1000)
    low_p = round(bands["p"][0] * 1000)
    pad_reach = rule_nm(rules, "Cnt.a") // 2 + rule_nm(rules, "Cnt.e")
    cases = []
    for side, word in (("n", "nMOS contact row"), ("p", "pMOS contact row")):
        low, high = limits[side]
        cases.append((with_band(bands, side, low=low), with_band(bands, side, low=low + grid), word))
        cases.append((with_band(bands, side, high=high), with_band(bands, side, high=high - grid), word))
    # the poly track squeezed from above and from below
    fits = with_band(bands, "p", low=high_n + 2 * pad_reach)
    cases.append((fits, with_band(bands, "p", low=high_n + 2 * pad_reach - grid), "poly contact track"))
    fits = with_band(bands, "n", high=low_p - 2 * pad_reach)
    cases.append((fits, with_band(bands, "n", high=low_p - 2 * pad_reach + grid), "poly contact track"))
    return cases


@pytest.mark.parametrize("index", range(6), ids=[
    "n_low", "n_high", "p_low", "p_high", "poly_from_above", "poly_from_below"])
def test_band_just_past_a_limit_is_refused(rules, template, dims, bands, index):
    fits, past, words = band_cases(rules, dims, bands)[index]
    plan.Dimensions(rules, template, fits).tracks()
    with pytest.raises(UsefulError, match=words):
        plan.Dimensions(rules, template, past).tracks()


def with_rules(rules, **values):
    table = {"grid": rules.grid, "rules": copy.deepcopy(rules.entries)}
    for name, value in values.items():
        table["rules"][name.replace("_", ".")]["value"] = value
    return tech.Rules(table)


def with_well_edge(template, step):
    changed = copy.deepcopy(template)
    changed["nwell"]["y_low"] = (nm(template["nwell"]["y_low"]) + step) / 1000
    return changed


@pytest.mark.parametrize("step", [0, -5, 5], ids=["kit", "well_one_step_low", "well_one_step_high"])
def test_pad_track_clears_both_bands_exactly_at_the_limit(rules, template, step):
    # Cnt.e is raised until the pad reach is half the gap NW.d + NW.c between the bands
    gap = rule_nm(rules, "NW.d") + rule_nm(rules, "NW.c")
    cnt_e = gap // 2 - rule_nm(rules, "Cnt.a") // 2
    tight = with_rules(rules, Cnt_e=cnt_e / 1000)
    pad_reach = rule_nm(tight, "Cnt.a") // 2 + rule_nm(tight, "Cnt.e")
    assert 2 * pad_reach == gap

    moved = with_well_edge(template, step)
    bands = tech.bands(tight, moved)
    high_n, low_p = nm(bands["n"][1]), nm(bands["p"][0])
    assert high_n == nm(template["nwell"]["y_low"]) + step - rule_nm(rules, "NW.d")
    pin = dict(plan.Dimensions(tight, moved, bands).tracks())["pin"]
    assert (pin - high_n, low_p - pin) == (pad_reach, pad_reach)


@pytest.mark.parametrize("rule", ["NW.c", "NW.d"], ids=["pmos_band_one_step_low", "nmos_band_one_step_high"])
def test_pad_track_one_grid_step_short_is_refused(rules, template, rule):
    gap = rule_nm(rules, "NW.d") + rule_nm(rules, "NW.c")
    cnt_e = gap // 2 - rule_nm(rules, "Cnt.a") // 2
    shorter = with_rules(rules, Cnt_e=cnt_e / 1000, **{rule.replace(".", "_"): (rule_nm(rules, rule) - round(rules.grid * 1000)) / 1000})
    bands = tech.bands(shorter, template)
    assert nm(bands["p"][0]) - nm(bands["n"][1]) == gap - round(rules.grid * 1000)
    with pytest.raises(UsefulError, match="poly contact track"):
        plan.Dimensions(shorter, template, bands).tracks()


def test_template_just_past_a_limit_is_refused(rules, template, dims, bands):
    limits = row_limits(rules, dims)

    # a wider rail pushes the nMOS row up
    tight = with_band(bands, "n", high=limits["n"][1])
    wider = copy.deepcopy(template)
    wider["rail"]["width"] = round(template["rail"]["width"] + 0.01, 3)
    plan.Dimensions(rules, template, tight).tracks()
    with pytest.raises(UsefulError, match="nMOS contact row"):
        plan.Dimensions(rules, wider, tight).tracks()

    # a lower cell pulls the pMOS row down
    tight = with_band(bands, "p", low=limits["p"][0])
    lower = copy.deepcopy(template)
    lower["site"]["height"] = round(template["site"]["height"] - rules.grid, 3)
    plan.Dimensions(rules, template, tight).tracks()
    with pytest.raises(UsefulError, match="pMOS contact row"):
        plan.Dimensions(rules, lower, tight).tracks()


# ----------------------------------------------------------------------
# Diffusion
# ----------------------------------------------------------------------

def switch_point(rules, dims, side):
    low, high = dims.band[side]
    row_low, row_high = row_limits(rules, dims)[side]
    return row_high - low if side == "n" else high - row_low


@pytest.mark.parametrize("side", ["n", "p"])
def test_finger_extent_either_side_of_the_switch(rules, dims, side):
    grid = round(rules.grid * 1000)
    low, high = dims.band[side]
    row = dict(dims.tracks())["row_" + side]
    contact_half = rule_nm(rules, "Cnt.a") // 2
    enclosure = rule_nm(rules, "Cnt.c")
    switch = switch_point(rules, dims, side)

    # narrow: the far edge keeps exactly Cnt.c beyond the contact row
    for finger in (switch - grid, rule_nm(rules, "Cnt.a") + 2 * enclosure):
        bottom, top = plan.finger_extent(dims, side, finger)
        assert top - bottom == finger
        if side == "n":
            assert top == row + contact_half + enclosure
            assert bottom <= row - contact_half - enclosure and bottom > low
        else:
            assert bottom == row - contact_half - enclosure
            assert top >= row + contact_half + enclosure and top < high

    # wide: on the band edge, still covering the row
    for finger in (switch, switch + grid):
        bottom, top = plan.finger_extent(dims, side, finger)
        assert top - bottom == finger
        if side == "n":
            assert bottom == low and top >= row + contact_half + enclosure
        else:
            assert top == high and bottom <= row - contact_half - enclosure


def pair_order(widths, wide_left):
    leaves = {
        "W": {"input": "A", "fingers": 1, "n": {"finger": widths["n"][0]}, "p": {"finger": widths["p"][0]}},
        "N": {"input": "B", "fingers": 1, "n": {"finger": widths["n"][1]}, "p": {"finger": widths["p"][1]}},
    }
    return {
        "columns": ["W", "N"] if wide_left else ["N", "W"],
        "leaves": leaves,
        "gaps": {"n": [["VSS"], ["n1"], ["Y"]], "p": [["VDD"], ["p1"], ["Y"]]},
    }


WIDTHS = {
    "kit_fingers": {"n": (0.495, 0.30), "p": (1.12, 0.75)},
    "band_edge_against_row": {"n": (0.60, 0.30), "p": (1.12, 0.40)},
}


@pytest.mark.parametrize("kind", ["contacted", "uncontacted"])
@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("widths", WIDTHS.values(), ids=WIDTHS.keys())
def test_wide_finger_stops_short_of_a_narrow_gate(rules, dims, kind, wide_left, widths):
    gate = rule_nm(rules, "Gat.a")
    extension = rule_nm(rules, "Act.c")
    poly_space = rule_nm(rules, "Gat.d")
    gates = [2000, 2000 + dims.pitch[kind]]
    rects, _ = plan.activ_rects(dims, pair_order(widths, wide_left), gates, ["end", kind, "end"])
    wide, narrow = (0, 1) if wide_left else (1, 0)
    for side in ("n", "p"):
        wide_rect, narrow_rect = rects[side][wide], rects[side][narrow]
        if wide_left:
            end = wide_rect[2]
            assert end - (gates[wide] + gate // 2) >= extension
            assert (gates[narrow] - gate // 2) - end >= poly_space
        else:
            end = wide_rect[0]
            assert (gates[wide] - gate // 2) - end >= extension
            assert end - (gates[narrow] + gate // 2) >= poly_space
        # the narrow strip reaches under the wide gate, so the diffusion stays whole
        assert min(wide_rect[2], narrow_rect[2]) > max(wide_rect[0], narrow_rect[0])
        assert narrow_rect[3] - narrow_rect[1] < wide_rect[3] - wide_rect[1]


def test_contacts_only_where_a_net_leaves_its_gap():
    order = {"gaps": {
        "n": [["n7"], ["n8"], ["VSS"], ["n9"], ["n9"], ["Y"], ["n10", "n12"], ["n12"], ["n13"]],
        "p": [["p7"], ["VDD"], ["p8"], ["Y"], ["p9"]],
    }}
    assert plan.needs_contact(order) == {
        "n": [[True], [False], [True], [True], [True], [True], [False, True], [True], [True]],
        "p": [[True], [True], [False], [True], [True]],
    }


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------

@pytest.fixture(scope="module", params=sorted(ORDERS))
def routed(request, dims):
    order = read_order(request.param)
    result = plan.plan_order(dims, order)
    assert result is not None, "%s does not route" % request.param
    return order, result


def test_every_net_is_one_tree_over_its_contacts(routed):
    _, result = routed
    contacts = {}
    for item in result["diffusion"]:
        contacts.setdefault(item["net"], set()).add((item["column"], item["track"]))
    names = {net.name for net in result["nets"]}
    assert set(contacts) - {"VSS", "VDD"} <= names

    for net in result["nets"]:
        graph = nx.Graph()
        graph.add_nodes_from(net.nodes)
        graph.add_edges_from(net.edges)
        assert set(graph.nodes) == net.nodes, net.name
        assert nx.is_tree(graph), net.name
        for a, b in net.edges:
            assert abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1, (net.name, a, b)
        assert contacts.get(net.name, set()) <= net.nodes, net.name
        for terminal in net.terminals:
            assert set(terminal) & net.nodes, net.name
        if net.pin is not None:
            assert set(net.pin) <= net.nodes


def test_no_grid_node_has_two_nets(routed):
    _, result = routed
    owner = dict(result["fixed"])
    for net in result["nets"]:
        for node in net.nodes:
            assert owner.setdefault(node, net.name) == net.name, (node, owner[node], net.name)
    for item in result["extra_contacts"]:
        node = (item["column"], item["track"])
        assert owner.setdefault(node, item["net"]) == item["net"], (node, owner[node], item["net"])
    for side, rail in (("n", "VSS"), ("p", "VDD")):
        assert result["rail_columns"][side]
        for column in result["rail_columns"][side]:
            outer = [index for index, (name, _) in enumerate(result["tracks"]) if name == "outer_" + side][0]
            assert owner[(column, outer)] == rail


def test_each_input_has_one_pin_beside_its_own_gate(routed):
    order, result = routed
    xs = [column["x"] for column in result["columns"]]
    pin_track = [index for index, (name, _) in enumerate(result["tracks"]) if name == "pin"][0]
    nets = {net.name: net for net in result["nets"]}
    for name in order["inputs"]:
        own = [x for x, leaf in zip(result["gates"], order["columns"])
               if order["leaves"][leaf]["input"] == name]
        (left, left_track), (right, right_track) = sorted(nets[name].pin)
        assert left_track == right_track == pin_track
        assert right == left + 1
        assert any(xs[left] < x < xs[right] for x in own), name


def test_plan_pins_and_pads(rules, template, bands, routed):
    order, _ = routed
    made = plan.make_plan(order, rules, template, bands)
    pin_height = max(rule_nm(rules, "V1.a") + 2 * rule_nm(rules, "V1.c1"),
                     rule_nm(rules, "Cnt.a") + 2 * rule_nm(rules, "M1.c"))
    half = rule_nm(rules, "M1.a") // 2
    columns = [round(column["x"] * 1000) for column in made["routing_columns"]]
    neighbours = list(zip(columns, columns[1:]))
    for pin in made["pins"]:
        x0, y0, x1, y1 = (round(value * 1000) for value in pin["rect"])
        assert y1 - y0 == pin_height
        assert (x0 + half, x1 - half) in neighbours
    for name in order["inputs"]:
        own = [gate["x"] for gate in made["gates"] if gate["input"] == name]
        assert len(own) == order["leaves"][name]["fingers"]
        assert [pin["net"] for pin in made["pins"]].count(name) == 1
        pads = [pad for pad in made["poly_contacts"] if pad["net"] == name]
        assert len(pads) == 1 and pads[0]["x"] in own
    assert [pin["net"] for pin in made["pins"]].count(order["output"]) == 1


def test_two_runs_give_the_same_plan(rules, template, bands, routed):
    order, _ = routed
    first = plan.make_plan(copy.deepcopy(order), rules, template, bands)
    second = plan.make_plan(copy.deepcopy(order), rules, template, bands)
    assert json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)


def test_plan_does_not_depend_on_the_hash_seed(rules, template, bands):
    script = (
        "import json, sys\n"
        "from usefulgatesynth import plan, tech\n"
        "rules = tech.load_rules()\n"
        "template = tech.load_template()\n"
        "bands = tech.bands(rules, template)\n"
        "for path in sys.argv[1:]:\n"
        "    order = json.load(open(path))\n"
        "    print(json.dumps(plan.make_plan(order, rules, template, bands), sort_keys=True))\n"
    )
    paths = [str(ORDERS[label]) for label in sorted(ORDERS)]
    outputs = []
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT))
        result = subprocess.run([sys.executable, "-c", script] + paths, capture_output=True,
                                text=True, cwd=ROOT, env=environment)
        assert result.returncode == 0, result.stderr
        outputs.append(result.stdout)
    assert outputs[0] == outputs[1]
    here = [json.dumps(plan.make_plan(read_order(label), rules, template, bands), sort_keys=True)
            for label in sorted(ORDERS)]
    assert outputs[0].splitlines() == here


def test_no_iterations_lists_every_order_tried(rules, template, bands):
    order = read_order("b_c_a_d")
    order["alternatives"] = [read_order("d_a_c_b")]
    with pytest.raises(plan.RoutingError) as caught:
        plan.make_plan(order, rules, template, bands, iterations=0)
    message = str(caught.value)
    assert "us_oa211oi_1" in message
    assert "B B B C C C A A A D D D D" in message
    assert "D D D A A A C C C B B B" in message
    assert isinstance(caught.value, UsefulError)


def test_second_order_is_taken_when_the_first_fails(rules, template, bands, monkeypatch):
    order = read_order("b_c_a_d")
    order["alternatives"] = [read_order("d_a_c_b")]
    real = plan.plan_order
    monkeypatch.setattr(plan, "plan_order", lambda dims, candidate, *options: (
        None if candidate["columns"][0] == "B" else real(dims, candidate, *options)))
    made = plan.make_plan(order, rules, template, bands)
    assert made["order_rank"] == 1
    assert made["columns"][0] == "D"
    assert made["tried"] == ["B B B C C C A A A D D D D (Metal1)"]
    assert made["joins"] == "metal1"


def short_gap_list(order):
    order["gaps"]["n"].pop()


def no_gaps(order):
    del order["gaps"]


def unknown_leaf(order):
    order["columns"][4] = "E"


def three_nets_in_a_gap(order):
    order["gaps"]["p"][6] = ["p1", "VDD", "p2"]


def split_leaf(order):
    order["columns"][2], order["columns"][3] = order["columns"][3], order["columns"][2]


@pytest.mark.parametrize("garble", [short_gap_list, no_gaps, unknown_leaf, three_nets_in_a_gap, split_leaf])
def test_garbled_order_is_refused(rules, template, bands, garble):
    order = read_order("b_c_a_d")
    garble(order)
    with pytest.raises(UsefulError):
        plan.make_plan(order, rules, template, bands)


def test_leaf_split_by_another_is_refused_by_name(rules, template, bands):
    order = read_order("b_c_a_d")
    split_leaf(order)
    assert order["columns"][:4] == ["B", "B", "C", "B"]
    with pytest.raises(UsefulError, match="columns of leaf B are not side by side"):
        plan.make_plan(order, rules, template, bands)


# ----------------------------------------------------------------------
# Metal1 spacing in the plan
# ----------------------------------------------------------------------

def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def closest_foreign_pair(shapes):
    closest = None
    for (net_a, a), (net_b, b) in itertools.combinations(shapes, 2):
        if net_a == net_b:
            continue
        gap = distance(a, b)
        if closest is None or gap < closest[0]:
            closest = (gap, net_a, a, net_b, b)
    return closest


def metal1_shapes(made, rules, template):
    nm = lambda value: round(value * 1000)
    width = rule_nm(rules, "M1.a")
    contact = rule_nm(rules, "Cnt.a")
    pad_x = contact + 2 * rule_nm(rules, "M1.c1")
    pad_y = contact + 2 * rule_nm(rules, "M1.c")
    shapes = []

    # wires as centre lines; a rail tooth is a contact pad wide
    for wire in made["metal1"]:
        (ax, ay), (bx, by) = ([nm(v) for v in wire["from"]], [nm(v) for v in wire["to"]])
        across = (pad_x if wire.get("width") == "contact" else width) // 2
        half_x, half_y = (across, width // 2) if ax == bx else (width // 2, across)
        shapes.append((wire["net"], (min(ax, bx) - half_x, min(ay, by) - half_y,
                                     max(ax, bx) + half_x, max(ay, by) + half_y)))

    for pad in made["activ_contacts"] + made["poly_contacts"]:
        x, y = nm(pad["x"]), nm(pad["y"])
        shapes.append((pad["net"], (x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2)))
    for pin in made["pins"]:
        shapes.append((pin["net"], tuple(nm(v) for v in pin["rect"])))

    half = nm(template["rail"]["width"]) // 2
    for net, key in (("VSS", "vss_y"), ("VDD", "vdd_y")):
        y = nm(template["rail"][key])
        shapes.append((net, (0, y - half, nm(made["width"]), y + half)))
    return shapes


def test_spacing_check_sees_a_gap_just_short(rules):
    space = rule_nm(rules, "M1.b")
    shapes = [("A", (0, 0, 160, 160)), ("B", (160 + space, 0, 320 + space, 160))]
    assert closest_foreign_pair(shapes)[0] == space
    shapes[1] = ("B", (160 + space - 5, 0, 320 + space, 160))
    assert closest_foreign_pair(shapes)[0] < space

    # corner to corner, 127 nm each way
    corner = [("A", (0, 0, 160, 160)), ("B", (287, 287, 400, 400))]
    assert space - 1 < closest_foreign_pair(corner)[0] < space

    # the nearer of two neighbours wins in either listing order
    three = [("A", (0, 0, 160, 160)), ("B", (360, 0, 520, 160)), ("C", (-345, 0, -185, 160))]
    for listing in (three, three[::-1]):
        gap, net_a, _, net_b, _ = closest_foreign_pair(listing)
        assert (gap, {net_a, net_b}) == (185, {"A", "C"})


@pytest.mark.parametrize("label", sorted(ORDERS))
def test_metal1_of_different_nets_keeps_m1_b(rules, template, bands, label):
    made = plan.make_plan(read_order(label), rules, template, bands)
    shapes = metal1_shapes(made, rules, template)
    nets = {net for net, _ in shapes}
    assert {"Y", "A", "B", "C", "D", "VDD", "VSS"} <= nets
    gap, net_a, a, net_b, b = closest_foreign_pair(shapes)
    assert gap >= rule_nm(rules, "M1.b"), "%s %s and %s %s are %.0f nm apart" % (net_a, a, net_b, b, gap)


# ----------------------------------------------------------------------
# Pin bars against the block's Metal2 tracks
# ----------------------------------------------------------------------

def metal2_pitch():
    """x pitch of the flow's Metal2 tracks on this platform."""
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    found = re.search(r"make_tracks\s+Metal2\s.*-x_pitch\s+([0-9.]+)", path.read_text())
    assert found, "no Metal2 line in %s" % path
    return round(float(found.group(1)) * 1000)


def test_every_pin_bar_takes_a_via_in_every_x_phase(rules, template, bands):
    made = plan.make_plan(read_order("b_c_a_d"), rules, template, bands)
    via = rule_nm(rules, "V1.a")
    height = via + 2 * rule_nm(rules, "V1.c1")
    side = via + 2 * rule_nm(rules, "V1.c")
    pitch = metal2_pitch()
    assert made["pins"]
    for pin in made["pins"]:
        x0, y0, x1, y1 = (round(value * 1000) for value in pin["rect"])
        assert y1 - y0 >= height, pin
        # via centres may lie anywhere in a window of this length
        assert (x1 - x0) - side >= pitch, pin


# ----------------------------------------------------------------------
# Router details
# ----------------------------------------------------------------------

def test_steiner_starts_at_the_cheaper_node_of_the_first_terminal():
    columns = [{"x": 1000 * index, "gap": index, "part": "centre"} for index in range(3)]
    grid = plan.Grid(columns, [("low", 0), ("high", 1000)])
    for cheap, dear in (((0, 0), (2, 0)), ((2, 0), (0, 0))):
        prices = {cheap: 1, dear: 5}
        net = plan.Net("T", [[(0, 0), (2, 0)], [(1, 1)]])
        nodes, edges, _ = plan.steiner(grid, net, lambda node: prices.get(node, 3), set())
        assert cheap in nodes and dear not in nodes, cheap
        assert (1, 1) in nodes


def pin_groups_net():
    # the second group shares a node with the pin pair, the third lies apart
    return plan.Net("A", [], pins=[[((0, 0), (1, 0))], [((1, 0), (2, 0))],
                                   [((3, 1), (2, 1)), ((2, 0), (3, 0))]])


@pytest.mark.parametrize("blocked, third", [
    (set(), ((2, 0), (3, 0))),
    ({(3, 0)}, ((2, 1), (3, 1))),
], ids=["near_pair", "far_pair"])
def test_steiner_meets_every_pin_group_with_a_whole_pair(blocked, third):
    columns = [{"x": 1000 * index, "gap": index, "part": "centre"} for index in range(4)]
    grid = plan.Grid(columns, [("low", 0), ("high", 1000)])
    nodes, edges, pads = plan.steiner(grid, pin_groups_net(), lambda node: 1, blocked)
    assert pads == [((0, 0), (1, 0)), ((1, 0), (2, 0)), third]
    for pair in pads:
        assert set(pair) <= nodes and pair in edges
    tree = nx.Graph(list(edges))
    assert set(tree.nodes) == nodes and nx.is_tree(tree)
    assert not nodes & blocked


def test_steiner_gives_up_on_a_blocked_pin_group():
    columns = [{"x": 1000 * index, "gap": index, "part": "centre"} for index in range(4)]
    grid = plan.Grid(columns, [("low", 0), ("high", 1000)])
    assert plan.steiner(grid, pin_groups_net(), lambda node: 1, {(3, 0), (3, 1)}) is None


def two_columns_with_a_break(wide_left):
    # the wide finger is 0.96 um, the narrow one the 0.30 um contact floor
    fingers = {"n": (0.96, 0.30), "p": (1.12, 0.75)}
    if not wide_left:
        fingers = {side: pair[::-1] for side, pair in fingers.items()}
    leaves = {name: {"input": name, "fingers": 1, "n": {"finger": fingers["n"][index]},
                     "p": {"finger": fingers["p"][index]}}
              for index, name in enumerate("AB")}
    return {"cell": "x_break_1", "rows": 1, "inputs": ["A", "B"], "output": "Y",
            "columns": ["A", "B"], "leaves": leaves,
            "gaps": {"n": [["VSS"], ["Y", "n1"], ["VSS"]], "p": [["Y"], ["VDD"], ["Y"]]}}


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
def test_contact_range_beside_a_break_keeps_to_its_own_finger(dims, wide_left):
    order = two_columns_with_a_break(wide_left)
    gates, kinds, columns, _, _ = plan.place_columns(dims, order)
    assert kinds == ["end", "break", "end"]
    _, extents = plan.activ_rects(dims, order, gates, kinds)
    parts = {column["part"]: column for column in columns if column["gap"] == 1}
    wide, narrow = ("left", "right") if wide_left else ("right", "left")
    assert plan.contact_range(dims, order, extents, "n", 1, parts[wide]) == (630, 1290)
    assert plan.contact_range(dims, order, extents, "n", 1, parts[narrow]) == (860, 860)

    # the pMOS strip runs on through the gap, so both fingers bound it
    for part in ("left", "right"):
        assert plan.contact_range(dims, order, extents, "p", 1, parts[part]) == (2700, 3150)


# ----------------------------------------------------------------------
# Input runs
# ----------------------------------------------------------------------

def runs_of(order):
    """(input, column indices) of every run of neighbouring columns with one input."""
    runs = []
    for index, leaf in enumerate(order["columns"]):
        name = order["leaves"][leaf]["input"]
        if runs and runs[-1][0] == name:
            runs[-1][1].append(index)
        else:
            runs.append((name, [index]))
    return runs


def split_of(order):
    names = [name for name, _ in runs_of(order)]
    return [name for name in order["inputs"] if names.count(name) > 1]


def test_neighbouring_leaves_of_one_input_make_one_run():
    inputs = {"A": "A", "A_2": "A", "B": "B", "B_2": "B", "C": "C"}
    order = {"inputs": ["A", "B", "C"], "columns": ["A_2", "A_2", "B_2", "B", "B", "A", "C"],
             "leaves": {leaf: {"input": name} for leaf, name in inputs.items()}}
    assert plan.input_runs(order) == [("A", ["A_2"], [0, 1]), ("B", ["B_2", "B"], [2, 3, 4]),
                                      ("A", ["A"], [5]), ("C", ["C"], [6])]
    assert plan.split_inputs(order) == ["A"]
    assert plan.pad_columns(order) == 2 * (4 + 1)


# ----------------------------------------------------------------------
# Repeated inputs
# ----------------------------------------------------------------------

# the second is the carry gate of the mirror adder
REPEATED = {
    "x_lit_1": "!(A&B | A&C)",
    "x_carry_1": "!(A&B | C&(A|B))",
}

# candidates the command line offers the planner
CANDIDATES = 64


def chosen_order(name, expression, inputs, drive, rules, template, bands):
    entry = catalog.Entry(name, expression, inputs, drive, 1, "", "", "")
    orders = cli.order_entry(entry, rules, template, bands)
    offered = orders[0].to_json(alternatives=False)
    offered["alternatives"] = [order.to_json(alternatives=False) for order in orders[1:CANDIDATES]]
    return offered


def leaf_runs(columns):
    runs = {}
    for index, leaf in enumerate(columns):
        runs.setdefault(leaf, []).append(index)
    return runs


@pytest.fixture(scope="module")
def planned(rules, template, bands):
    # The carry gate tries dozens of candidates before it routes, so every test shares one plan.
    made = {}

    def plan_of(name):
        if name not in made:
            offered = chosen_order(name, REPEATED[name], ("A", "B", "C"), 1, rules, template, bands)
            cell_plan = plan.make_plan(offered, rules, template, bands)
            candidate = ([offered] + offered["alternatives"])[cell_plan["order_rank"]]
            made[name] = (offered, candidate, cell_plan)
        return made[name]
    return plan_of


@pytest.fixture(scope="module", params=sorted(REPEATED))
def repeated(request, planned):
    _, candidate, made = planned(request.param)
    assert candidate["columns"] == made["columns"]
    return candidate, made


def test_repeated_input_leaves_stand_side_by_side(repeated):
    order, _ = repeated
    inputs = [data["input"] for data in order["leaves"].values()]
    assert len(inputs) > len(set(inputs))
    for indices in leaf_runs(order["columns"]).values():
        assert indices == list(range(indices[0], indices[-1] + 1))
    runs = runs_of(order)
    assert all(before[0] != after[0] for before, after in zip(runs, runs[1:]))


def test_no_poly_strap_spans_a_gate_of_another_run(repeated):
    order, made = repeated
    runs = runs_of(order)
    assert len(made["poly_straps"]) == len(runs)
    spanned = []
    for strap in made["poly_straps"]:
        under = [index for index, gate in enumerate(made["gates"]) if strap["x0"] <= gate["x"] <= strap["x1"]]
        assert (strap["input"], under) in runs, strap
        assert strap["leaves"] == list(dict.fromkeys(order["columns"][index] for index in under))
        spanned.append((strap["input"], under))
    assert sorted(spanned) == sorted(runs)


def test_every_run_has_exactly_one_poly_contact(repeated):
    order, made = repeated
    xs = [gate["x"] for gate in made["gates"]]
    runs = runs_of(order)
    assert len(made["poly_contacts"]) == len(runs)
    for name, indices in runs:
        own = [pad for pad in made["poly_contacts"] if pad["x"] in [xs[index] for index in indices]]
        assert len(own) == 1, (name, indices)
        assert own[0]["net"] == name


def test_router_meets_every_run_with_a_pad_pair(dims, repeated):
    order, made = repeated
    result = plan.plan_order(dims, order, joins=made["joins"])
    assert result is not None
    pin_track = result["pin_track"]
    for name, indices in runs_of(order):
        edges = set().union(*(net.edges for net in result["nets"] if net.name == name))
        beside = []
        for index in indices:
            left = max(ci for ci, column in enumerate(result["columns"]) if column["x"] < result["gates"][index])
            beside.append(((left, pin_track), (left + 1, pin_track)))
        assert any(pair in edges for pair in beside), (name, indices)


def connected_pieces(rects):
    graph = nx.Graph()
    graph.add_nodes_from(range(len(rects)))
    for a, b in itertools.combinations(range(len(rects)), 2):
        if distance(rects[a], rects[b]) == 0:
            graph.add_edge(a, b)
    return [[rects[index] for index in piece] for piece in nx.connected_components(graph)]


def test_metal1_of_an_input_is_one_piece_unless_joined_on_metal2(rules, template, repeated):
    order, made = repeated
    shapes = metal1_shapes(made, rules, template)
    joined = {wire["net"] for wire in made["metal2"]}
    for name in order["inputs"]:
        pieces = connected_pieces([rect for net, rect in shapes if net == name])
        pads = [pad for pad in made["poly_contacts"] if pad["net"] == name]
        assert len(pads) == sum(1 for run in runs_of(order) if run[0] == name)
        counts = []
        for piece in pieces:
            counts.append(sum(1 for pad in pads
                              if any(r[0] <= nm(pad["x"]) <= r[2] and r[1] <= nm(pad["y"]) <= r[3] for r in piece)))
        assert sorted(counts) == ([1] * len(pads) if name in joined else [len(pads)]), name


def test_repeated_input_has_a_pin_on_every_metal1_piece(repeated):
    order, made = repeated
    names = [pin["net"] for pin in made["pins"]]
    runs = runs_of(order)
    expected = [order["output"]]
    for name in order["inputs"]:
        count = sum(1 for run in runs if run[0] == name)
        expected += [name] * (count if name in split_of(order) and made["joins"] == "metal2" else 1)
    assert sorted(names) == sorted(expected)


def test_repeated_input_metal1_keeps_m1_b(rules, template, repeated):
    _, made = repeated
    gap, net_a, a, net_b, b = closest_foreign_pair(metal1_shapes(made, rules, template))
    assert gap >= rule_nm(rules, "M1.b"), "%s %s and %s %s are %.0f nm apart" % (net_a, a, net_b, b, gap)


# ----------------------------------------------------------------------
# Metal2 joins
# ----------------------------------------------------------------------

def test_metal1_joins_leave_metal2_out(planned):
    _, candidate, made = planned("x_lit_1")
    assert split_of(candidate) == []
    assert made["joins"] == "metal1"
    assert made["metal2"] == [] and made["vias"] == []


def test_carry_gate_takes_metal2_joins_after_metal1_fails(planned):
    offered, candidate, made = planned("x_carry_1")
    candidates = [offered] + offered["alternatives"]
    assert len(candidates) == CANDIDATES
    assert made["joins"] == "metal2" and made["spare_columns"] == 0
    assert candidate["columns"] == made["columns"]

    # Metal1 on the first nine, then Metal2 joins on every candidate with a split input
    labels = [" ".join(order["columns"]) for order in candidates]
    expected = ["%s (Metal1)" % label for label in labels[:9]]
    expected += ["%s (Metal2 joins of %s)" % (label, " ".join(split_of(order)))
                 for label, order in zip(labels[:made["order_rank"]], candidates) if split_of(order)]
    assert made["tried"] == expected


def test_routing_error_lists_every_candidate_and_how(rules, template, bands, planned):
    offered, _, _ = planned("x_carry_1")
    candidates = [offered] + offered["alternatives"]
    with pytest.raises(plan.RoutingError) as caught:
        plan.make_plan(offered, rules, template, bands, iterations=0)
    assert isinstance(caught.value, UsefulError)
    message = str(caught.value)
    assert message.startswith("x_carry_1 does not route on Metal1 or with Metal2 joins; orders tried: ")
    labels = [" ".join(order["columns"]) for order in candidates]
    expected = ["%s (Metal1)" % label for label in labels[:9]]
    expected += ["%s (Metal2 joins of %s)" % (label, " ".join(split_of(order)))
                 for label, order in zip(labels, candidates) if split_of(order)]
    assert len(expected) == 9 + CANDIDATES
    assert message.split("orders tried: ", 1)[1].split("; ") == expected


def test_metal2_wire_joins_a_via_on_every_pad_of_a_split_input(rules, planned):
    _, candidate, made = planned("x_carry_1")
    r = lambda name: rule_nm(rules, name)
    pin_y = nm([track["y"] for track in made["tracks"] if track["name"] == "pin"][0])
    split = split_of(candidate)
    assert split and sorted(wire["net"] for wire in made["metal2"]) == sorted(split)
    assert {via["net"] for via in made["vias"]} == set(split)
    for wire in made["metal2"]:
        name = wire["net"]
        x0, y0, x1, y1 = (nm(value) for value in wire["rect"])
        bars = [[nm(value) for value in pin["rect"]] for pin in made["pins"] if pin["net"] == name]
        vias = sorted(nm(via["x"]) for via in made["vias"] if via["net"] == name)
        assert len(bars) == len(vias) == sum(1 for run in runs_of(candidate) if run[0] == name)
        assert y0 < pin_y < y1 and y1 - y0 >= max(r("M2.a"), r("V1.a") + 2 * r("M2.c"))
        assert all(nm(via["y"]) == pin_y for via in made["vias"])

        # a Via1 with its endcaps at the wire ends, and one in every pin bar
        low = r("V1.a") // 2
        assert x0 == vias[0] - low - r("M2.c1")
        assert x1 == vias[-1] - low + r("V1.a") + r("M2.c1")
        for x in vias:
            holding = [bar for bar in bars if bar[0] + r("V1.c") <= x - low and x - low + r("V1.a") <= bar[2] - r("V1.c")
                       and bar[1] + r("V1.c1") <= pin_y - low and pin_y - low + r("V1.a") <= bar[3] - r("V1.c1")]
            assert len(holding) == 1, (name, x)


def bar_at(dims, x):
    """A pin bar on the pin track with its middle at x."""
    y = dict(dims.tracks())["pin"]
    return (x - 335, y - dims.low(dims.pin_height), x + 335, y + dims.high(dims.pin_height))


def rules_with(rules, values):
    table = {"grid": rules.grid, "rules": copy.deepcopy(rules.entries)}
    for name, value in values.items():
        table["rules"][name]["value"] = value
    return tech.Rules(table)


@pytest.mark.parametrize("left", ["A", "B"], ids=["A_left", "B_left"])
def test_metal2_wires_of_two_inputs_keep_m2_b(rules, dims, left):
    right = "B" if left == "A" else "A"
    via = rule_nm(rules, "V1.a")
    endcap = rule_nm(rules, "M2.c1")
    grid = round(rules.grid * 1000)

    # the right input's wire starts exactly M2.b after the left one's ends, then one grid step closer
    start = 3000 + (via - via // 2) + endcap + rule_nm(rules, "M2.b") + via // 2 + endcap
    bars = {left: [bar_at(dims, 1000), bar_at(dims, 3000)], right: [bar_at(dims, start), bar_at(dims, start + 2000)]}
    wires, vias = plan.metal2_joins(dims, bars)
    ends = dict(wires)
    assert ends[right][0] - ends[left][2] == rule_nm(rules, "M2.b")
    assert sorted(x for _, x, _ in vias) == [1000, 3000, start, start + 2000]

    bars[right] = [bar_at(dims, start - grid), bar_at(dims, start + 2000)]
    with pytest.raises(plan.JoinError, match="Metal2 of %s and %s overlap" % (left, right)):
        plan.metal2_joins(dims, bars)


def test_metal2_wire_inside_another_is_refused(dims):
    bars = {"A": [bar_at(dims, 1000), bar_at(dims, 6000)], "B": [bar_at(dims, 3000), bar_at(dims, 4500)]}
    with pytest.raises(plan.JoinError, match="Metal2 of A and B overlap"):
        plan.metal2_joins(dims, bars)


def test_metal2_wire_under_m2_d_is_refused(rules, template, bands):
    # vias 2 um apart give a wire 2 um + V1.a + 2 M2.c1 long
    length = 2000 + rule_nm(rules, "V1.a") + 2 * rule_nm(rules, "M2.c1")
    width = max(rule_nm(rules, "M2.a"), rule_nm(rules, "V1.a") + 2 * rule_nm(rules, "M2.c"))
    area = length * width / 1e6
    for value, fits in ((area, True), (round(area + 0.0001, 4), False)):
        dims = plan.Dimensions(rules_with(rules, {"M2.d": value}), template, bands)
        bars = {"A": [bar_at(dims, 1000), bar_at(dims, 3000)]}
        if fits:
            ((_, rect),), _ = plan.metal2_joins(dims, bars)
            assert (rect[2] - rect[0]) * (rect[3] - rect[1]) == round(area * 1e6)
        else:
            with pytest.raises(plan.JoinError, match="Metal2 of A covers .* under M2.d"):
                plan.metal2_joins(dims, bars)


def test_vias_closer_than_v1_b_are_refused(rules, template, bands):
    space = (2000 - rule_nm(rules, "V1.a")) / 1000
    for value, fits in ((space, True), (round(space + rules.grid, 3), False)):
        dims = plan.Dimensions(rules_with(rules, {"V1.b": value}), template, bands)
        bars = {"A": [bar_at(dims, 1000), bar_at(dims, 3000)]}
        if fits:
            assert len(plan.metal2_joins(dims, bars)[1]) == 2
        else:
            with pytest.raises(plan.JoinError, match="Via1s of A at 1.000 um and of A at 3.000 um are closer than V1.b"):
                plan.metal2_joins(dims, bars)


@pytest.mark.parametrize("name", ["V1.b", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d"])
def test_missing_metal2_rule_is_refused(rules, template, bands, name):
    table = {"grid": rules.grid, "rules": copy.deepcopy(rules.entries)}
    del table["rules"][name]
    with pytest.raises(UsefulError, match="rule %s is not in the rule table" % re.escape(name)):
        plan.Dimensions(tech.Rules(table), template, bands)


# ----------------------------------------------------------------------
# Spare columns
# ----------------------------------------------------------------------

def one_leaf_order(fingers):
    leaf = {"input": "A", "fingers": fingers, "n": {"finger": 0.74}, "p": {"finger": 1.12}}
    return {"cell": "x_inv", "rows": 1, "inputs": ["A"], "output": "Y",
            "columns": ["A"] * fingers, "leaves": {"A": leaf},
            "gaps": {"n": [[("VSS", "Y")[index % 2]] for index in range(fingers + 1)],
                     "p": [[("VDD", "Y")[index % 2]] for index in range(fingers + 1)]}}


@pytest.mark.parametrize("fingers, spares", [(1, 2), (2, 1), (3, 0)])
def test_spare_columns_give_each_pad_and_the_pin_two_nodes(dims, fingers, spares):
    # one leaf and the output pin need four routing columns
    _, _, columns, width, _ = plan.place_columns(dims, one_leaf_order(fingers), spares=True)
    assert len(columns) == 4
    assert [column["part"] for column in columns].count("spare") == spares
    xs = [column["x"] for column in columns]
    assert all(right - left == dims.pitch["contacted"] for left, right in zip(xs, xs[1:]))
    assert xs[0] >= dims.margin and width - xs[-1] >= dims.margin
    assert plan.plan_order(dims, one_leaf_order(fingers), spares=True) is not None

    # without them a short cell has too few pin track nodes to route
    _, _, columns, _, _ = plan.place_columns(dims, one_leaf_order(fingers))
    assert len(columns) == 4 - spares
    assert (plan.plan_order(dims, one_leaf_order(fingers)) is None) == (spares > 0)


def test_two_leaves_of_two_fingers_take_one_spare(dims):
    order = one_leaf_order(2)
    order["leaves"]["B"] = dict(order["leaves"]["A"], input="B")
    order["inputs"].append("B")
    order["columns"] = ["A", "A", "B", "B"]
    order["gaps"] = {"n": [["Y"], ["n1"], ["Y"], ["n1"], ["VSS"]], "p": [["VDD"], ["Y"], ["VDD"], ["Y"], ["VDD"]]}
    _, _, columns, _, _ = plan.place_columns(dims, order, spares=True)
    assert [column["part"] for column in columns].count("spare") == 1
    assert len(columns) == 6
    assert plan.plan_order(dims, order, spares=True) is not None


def test_spare_columns_count_runs_not_leaves(dims):
    # A and A_2 stand side by side and share one pad
    order = one_leaf_order(1)
    order["leaves"]["A_2"] = dict(order["leaves"]["A"])
    order["leaves"]["B"] = dict(order["leaves"]["A"], input="B")
    order["inputs"].append("B")
    order["columns"] = ["A", "A_2", "B"]
    order["gaps"] = {"n": [["VSS"], ["Y"], ["VSS"], ["Y"]], "p": [["VDD"], ["Y"], ["VDD"], ["Y"]]}
    _, _, columns, _, _ = plan.place_columns(dims, order, spares=True)
    assert len(columns) == 2 * (2 + 1)
    assert [column["part"] for column in columns].count("spare") == 2


@pytest.mark.parametrize("drive", [1, 2])
def test_inverter_routes_and_has_one_pad(rules, template, bands, dims, drive):
    order = chosen_order("x_inv_%d" % drive, "!A", ("A",), drive, rules, template, bands)
    assert plan.plan_order(dims, order, spares=True) is not None
    made = plan.make_plan(order, rules, template, bands)
    assert made["order_rank"] == 0
    assert [pad["net"] for pad in made["poly_contacts"]] == ["A"]
    assert sorted(pin["net"] for pin in made["pins"]) == ["A", "Y"]
    gap, *_ = closest_foreign_pair(metal1_shapes(made, rules, template))
    assert gap >= rule_nm(rules, "M1.b")

    # spares came only after the order failed without them
    assert made["spare_columns"] > 0
    assert made["tried"] == ["%s (Metal1)" % " ".join(order["columns"])]


def test_cell_that_routes_without_spares_gets_none(rules, template, bands, dims):
    order = chosen_order("x_nand2_2", "!(A & B)", ("A", "B"), 2, rules, template, bands)
    made = plan.make_plan(order, rules, template, bands)
    assert made["order_rank"] == 0 and made["tried"] == []
    _, _, columns, width, _ = plan.place_columns(dims, order)
    assert made["spare_columns"] == 0
    assert nm(made["width"]) == width
    assert len(made["routing_columns"]) == len(columns)
