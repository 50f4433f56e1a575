# ----------------------------------------------------------------------
# test_plan.py  Pitches, tracks, diffusion and the Metal1 router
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

from usefulgatesynth import plan, tech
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
    monkeypatch.setattr(plan, "plan_order", lambda dims, candidate, iterations: (
        None if candidate["columns"][0] == "B" else real(dims, candidate, iterations)))
    made = plan.make_plan(order, rules, template, bands)
    assert made["order_rank"] == 1
    assert made["columns"][0] == "D"
    assert made["tried"] == ["B B B C C C A A A D D D D"]


def short_gap_list(order):
    order["gaps"]["n"].pop()


def no_gaps(order):
    del order["gaps"]


def unknown_leaf(order):
    order["columns"][4] = "E"


def three_nets_in_a_gap(order):
    order["gaps"]["p"][6] = ["p1", "VDD", "p2"]


@pytest.mark.parametrize("garble", [short_gap_list, no_gaps, unknown_leaf, three_nets_in_a_gap])
def test_garbled_order_is_refused(rules, template, bands, garble):
    order = read_order("b_c_a_d")
    garble(order)
    with pytest.raises(UsefulError):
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
