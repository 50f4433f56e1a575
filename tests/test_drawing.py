# ----------------------------------------------------------------------
# test_drawing.py  GDS drawn by draw_cell.rb from a plan
# ----------------------------------------------------------------------
import copy
import json
import subprocess
from pathlib import Path

import klayout.db as kdb
import networkx as nx
import pytest

from usefulgatesynth import catalog, cli, plan, tech

ROOT = Path(__file__).parent.parent
ORDER = ROOT / "tests" / "cases" / "plan_oa211oi_order.json"
RULES = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"
GRID = 5


def draw(plan_path, out, rules=RULES, template=TEMPLATE, leave_out=None):
    variables = {"plan": plan_path, "rules": rules, "template": template, "out": out}
    command = ["klayout", "-b", "-r", str(ROOT / "layout" / "draw_cell.rb")]
    for name, value in variables.items():
        if name != leave_out:
            command += ["-rd", "%s=%s" % (name, value)]
    return subprocess.run(command, capture_output=True, text=True)


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def kit():
    rules = tech.load_rules()
    template = tech.load_template()
    return rules, template, tech.bands(rules, template)


@pytest.fixture(scope="module")
def cell_plan(kit):
    rules, template, bands = kit
    return plan.make_plan(json.loads(ORDER.read_text()), rules, template, bands)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, cell_plan):
    folder = tmp_path_factory.mktemp("drawn")
    plan.write_plan(cell_plan, folder / "plan.json")
    result = draw(folder / "plan.json", folder / "cell.gds")
    assert result.returncode == 0, result.stderr
    return folder / "cell.gds"


def written(tmp_path, cell_plan, change=None):
    changed = copy.deepcopy(cell_plan)
    if change:
        change(changed)
    path = tmp_path / "plan.json"
    plan.write_plan(changed, path)
    return path


def pitches(rules):
    r = lambda name: nm(rules.value(name))
    return {"contacted": r("Gat.a") + 2 * r("Cnt.f") + r("Cnt.a"),
            "break": r("Gat.a") + 2 * (r("Cnt.f") + r("Cnt.a") + r("Cnt.c")) + r("Act.b")}


# ----------------------------------------------------------------------
# Gate columns
# ----------------------------------------------------------------------

def column_centres(gds, template, y):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    layer = layout.find_layer(*template["layers"]["GatPoly"])
    region = kdb.Region(cell.begin_shapes_rec(layer))
    bounds = cell.bbox()
    strip = region & kdb.Region(kdb.Box(bounds.left, y - 10, bounds.right, y + 10))
    return sorted((polygon.bbox() for polygon in strip.each()), key=lambda box: box.left)


@pytest.mark.parametrize("row", ["row_n", "row_p"])
def test_gate_columns_sit_on_the_plan(kit, cell_plan, drawn, row):
    rules, template, _ = kit
    y = nm([track["y"] for track in cell_plan["tracks"] if track["name"] == row][0])
    boxes = column_centres(drawn, template, y)
    planned = [nm(gate["x"]) for gate in cell_plan["gates"]]
    assert len(planned) == 13
    assert [box.center().x for box in boxes] == planned
    assert {box.width() for box in boxes} == {nm(rules.value("Gat.a"))}
    assert set(cell_plan["gap_kinds"][1:-1]) == {"contacted"}
    assert [right - left for left, right in zip(planned, planned[1:])] == [pitches(rules)["contacted"]] * 12


# ----------------------------------------------------------------------
# Pitch limit
# ----------------------------------------------------------------------

def place_last_gate(kind, distance):
    # The last gap is relabelled, so a break is tried on the same plan.
    def change(changed):
        changed["gap_kinds"][-2] = kind
        changed["gates"][-1]["x"] = round(changed["gates"][-2]["x"] + distance / 1000, 3)
    return change


@pytest.mark.parametrize("kind", ["contacted", "break"])
def test_gate_just_closer_than_the_pitch_is_refused(kit, cell_plan, tmp_path, kind):
    pitch = pitches(kit[0])[kind]
    path = written(tmp_path, cell_plan, place_last_gate(kind, pitch - GRID))
    result = draw(path, tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "gates 11 and 12 are %.3f um apart" % ((pitch - GRID) / 1000) in result.stderr
    assert "the %s pitch is %.3f um" % (kind, pitch / 1000) in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_gates_just_further_than_the_pitch_are_drawn(kit, cell_plan, tmp_path):
    # The first gap stays contacted and the last becomes a break, each 5 nm
    # wide of its limit, so one drawing covers both.
    _, template, _ = kit
    pitch = pitches(kit[0])

    def change(changed):
        place_last_gate("break", pitch["break"] + GRID)(changed)
        changed["gates"][0]["x"] = round(changed["gates"][1]["x"] - (pitch["contacted"] + GRID) / 1000, 3)

    result = draw(written(tmp_path, cell_plan, change), tmp_path / "cell.gds")
    assert result.returncode == 0, result.stderr
    y = nm([track["y"] for track in cell_plan["tracks"] if track["name"] == "row_n"][0])
    centres = [box.center().x for box in column_centres(tmp_path / "cell.gds", template, y)]
    assert centres[1] - centres[0] == pitch["contacted"] + GRID
    assert centres[-1] - centres[-2] == pitch["break"] + GRID


# ----------------------------------------------------------------------
# Poly space of a strap
# ----------------------------------------------------------------------

def strap_end(input_name, key, x):
    def change(changed):
        strap = [item for item in changed["poly_straps"] if item["input"] == input_name][0]
        strap[key] = x
    return change


# B's last gate is at 1.56 um and C's first at 2.07 um. Each case leaves exactly
# Gat.b between the strap and the nearest poly of the other input, then 5 nm
# less. Right of B's strap that is the 0.30 um pad of C, whose left edge is
# at 1.92 um, so the check of the whole drawn poly refuses it.
STRAP_ENDS = {
    "B_right": (("B", "x1", 1.675), ("B", "x1", 1.68),
                "drawn GatPoly shapes come 0.175 um apart"),
    "C_left": (("C", "x0", 1.87), ("C", "x0", 1.865),
               "poly strap of C comes within 0.180 um of the gate of B"),
}


@pytest.mark.parametrize("case", sorted(STRAP_ENDS))
def test_strap_within_the_poly_space_of_another_gate_is_refused(kit, cell_plan, tmp_path, case):
    rules = kit[0]
    gates = {gate["x"] for gate in cell_plan["gates"]}
    assert {1.56, 2.07} <= gates
    inside, past, words = STRAP_ENDS[case]
    assert rules.value("Gat.b") == 0.18
    result = draw(written(tmp_path, cell_plan, strap_end(*inside)), tmp_path / "inside.gds")
    assert result.returncode == 0, result.stderr
    result = draw(written(tmp_path, cell_plan, strap_end(*past)), tmp_path / "past.gds")
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "past.gds").exists()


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


@pytest.fixture(scope="module")
def planned(kit):
    # The carry gate tries dozens of candidates before it routes, so every test shares one plan.
    rules, template, bands = kit
    made = {}

    def plan_of(name):
        if name not in made:
            entry = catalog.Entry(name, REPEATED[name], ("A", "B", "C"), 1, 1, "", "", "")
            orders = cli.order_entry(entry, rules, template, bands)
            offered = orders[0].to_json(alternatives=False)
            offered["alternatives"] = [order.to_json(alternatives=False) for order in orders[1:CANDIDATES]]
            made[name] = plan.make_plan(offered, rules, template, bands)
        return made[name]
    return plan_of


@pytest.fixture(scope="module", params=sorted(REPEATED))
def repeated(request, tmp_path_factory, kit, planned):
    made = planned(request.param)
    folder = tmp_path_factory.mktemp(request.param)
    plan.write_plan(made, folder / "plan.json")
    result = draw(folder / "plan.json", folder / "cell.gds")
    assert result.returncode == 0, result.stderr
    return made, read_layers(folder / "cell.gds", kit[1])


def read_layers(gds, template):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    regions = {}
    for name in ("GatPoly", "Activ", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin"):
        # Copied, because a region built on an iterator dies with its layout.
        regions[name] = kdb.Region()
        index = layout.find_layer(*template["layers"][name])
        if index is not None:
            regions[name].insert(cell.begin_shapes_rec(index))
    for key, name in (("labels", "Metal1.text"), ("metal2_labels", "Metal2.text")):
        regions[key] = {}
        index = layout.find_layer(*template["layers"][name])
        for shape in cell.shapes(index).each() if index is not None else []:
            if shape.is_text():
                regions[key].setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return regions


def poly_by_input(made, layers):
    """Merged GatPoly pieces, each with the inputs of the gates it touches."""
    owner = {nm(gate["x"]): gate["input"] for gate in made["gates"]}
    channels = layers["GatPoly"] & layers["Activ"]
    pieces = []
    for polygon in layers["GatPoly"].merged().each():
        touched = channels.interacting(kdb.Region(polygon))
        inputs = {owner[box.center().x] for box in (part.bbox() for part in touched.each())}
        pieces.append((polygon, inputs))
    return pieces


def runs(made):
    inputs = [gate["input"] for gate in made["gates"]]
    return [name for index, name in enumerate(inputs) if index == 0 or inputs[index - 1] != name]


def test_poly_of_each_input_touches_only_its_own_gates(repeated):
    made, layers = repeated
    pieces = poly_by_input(made, layers)
    assert len(pieces) == len(runs(made))
    for polygon, inputs in pieces:
        assert len(inputs) == 1, (polygon, inputs)
    assert sorted(inputs.pop() for _, inputs in pieces) == sorted(runs(made))


def test_every_run_poly_has_one_contact(repeated):
    made, layers = repeated
    poly_contacts = layers["Cont"].not_interacting(layers["Activ"])
    for polygon, inputs in poly_by_input(made, layers):
        assert poly_contacts.interacting(kdb.Region(polygon)).count() == 1, inputs


def pads_by_input(made, layers):
    poly_contacts = layers["Cont"].not_interacting(layers["Activ"])
    pads = {}
    for polygon, inputs in poly_by_input(made, layers):
        pads.setdefault(inputs.pop(), kdb.Region()).insert(poly_contacts.interacting(kdb.Region(polygon)))
    return pads


def metal_pieces(layers):
    """Metal1 of every piece of Metal1, Via1 and Metal2 that is connected."""
    metal1 = [kdb.Region(polygon) for polygon in layers["Metal1"].merged().each()]
    metal2 = [kdb.Region(polygon) for polygon in layers["Metal2"].merged().each()]
    graph = nx.Graph()
    graph.add_nodes_from(("Metal1", index) for index in range(len(metal1)))
    graph.add_nodes_from(("Metal2", index) for index in range(len(metal2)))
    for via in layers["Via1"].each():
        cut = kdb.Region(via)
        below = [index for index, piece in enumerate(metal1) if not piece.interacting(cut).is_empty()]
        above = [index for index, piece in enumerate(metal2) if not piece.interacting(cut).is_empty()]
        graph.add_edges_from((("Metal1", a), ("Metal2", b)) for a in below for b in above)
    pieces = []
    for component in nx.connected_components(graph):
        region = kdb.Region()
        for layer, index in component:
            if layer == "Metal1":
                region += metal1[index]
        pieces.append(region.merged())
    return pieces


def probe(point):
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def test_metal_of_an_inputs_pads_is_one_piece(repeated):
    made, layers = repeated
    diffusion_contacts = layers["Cont"].interacting(layers["Activ"])
    pads = pads_by_input(made, layers)
    joined = {wire["net"] for wire in made["metal2"]}
    assert sorted(pads) == sorted(made["ports"][1:-2])
    for name, own in pads.items():
        holding = [piece for piece in metal_pieces(layers) if not piece.interacting(own).is_empty()]
        assert len(holding) == 1, name
        piece = holding[0]
        assert own.not_interacting(piece).is_empty(), name
        for other, foreign in pads.items():
            if other != name:
                assert piece.interacting(foreign).is_empty(), (name, other)
        assert piece.interacting(diffusion_contacts).is_empty(), name

        # one label of the input, or one on every pad of an input joined on Metal2, each on a pin of the piece
        points = layers["labels"][name]
        assert len(points) == (own.count() if name in joined else 1), name
        for point in points:
            pin = layers["Metal1.pin"].interacting(probe(point))
            assert pin.count() == 1 and (pin - piece).is_empty(), name


def test_metal2_of_an_input_touches_no_other_net(kit, repeated):
    rules = kit[0]
    made, layers = repeated
    pads = pads_by_input(made, layers)
    joined = {wire["net"] for wire in made["metal2"]}
    assert bool(joined) == (made["joins"] == "metal2")
    metal2 = layers["Metal2"].merged()
    assert metal2.count() == len(joined)
    for polygon in metal2.each():
        wire = kdb.Region(polygon)
        below = layers["Metal1"].merged().interacting(layers["Via1"].interacting(wire))
        nets = {name for name, own in pads.items() if not below.interacting(own).is_empty()}
        labels = {name for name, points in layers["metal2_labels"].items()
                  for point in points if not wire.interacting(probe(point)).is_empty()}
        assert len(nets) == 1 and labels == nets, (nets, labels)
        assert below.interacting(layers["Cont"].interacting(layers["Activ"])).is_empty()
        assert (wire - layers["Metal2.pin"]).is_empty()
    assert metal2.space_check(nm(rules.value("M2.b"))).is_empty()


def test_vias_sit_inside_metal1_and_metal2_by_the_rule_values(kit, repeated):
    rules = kit[0]
    made, layers = repeated
    r = lambda name: nm(rules.value(name))
    assert layers["Via1"].count() == len(made["vias"])
    for via in layers["Via1"].each():
        assert via.bbox().width() == via.bbox().height() == r("V1.a")
        cut = kdb.Region(via)
        for layer, side, endcap in (("Metal1", "V1.c", "V1.c1"), ("Metal2", "M2.c", "M2.c1")):
            metal = layers[layer].merged()
            assert (cut.sized(r(side)) - metal).is_empty(), (layer, via)
            ends_x = (cut.sized(r(endcap), 0, 2) - metal).is_empty()
            ends_y = (cut.sized(0, r(endcap), 2) - metal).is_empty()
            assert ends_x or ends_y, (layer, via)


# ----------------------------------------------------------------------
# Via1 enclosure in the plan
# ----------------------------------------------------------------------

def first_via(changed):
    return min(changed["vias"], key=lambda via: via["x"])


def via_moved_left(changed):
    first_via(changed)["x"] = round(first_via(changed)["x"] - GRID / 1000, 3)


def bar_around_first_via(rules, narrower):
    # V1.c at both sides of the via, and the pin bar height above and below
    def change(changed):
        via = first_via(changed)
        x = nm(via["x"])
        low = nm(rules.value("V1.a")) // 2
        bar = [pin for pin in changed["pins"] if pin["net"] == via["net"]
               and nm(pin["rect"][0]) < x < nm(pin["rect"][2])][0]
        bar["rect"][0] = (x - low - nm(rules.value("V1.c"))) / 1000
        bar["rect"][2] = (x - low + nm(rules.value("V1.a")) + nm(rules.value("V1.c")) - narrower) / 1000
    return change


def test_via_just_past_its_metal2_endcap_is_refused(planned, tmp_path):
    made = planned("x_carry_1")
    assert made["vias"]
    result = draw(written(tmp_path, made, via_moved_left), tmp_path / "cell.gds")
    assert result.returncode != 0
    via = first_via(made)
    assert "Via1 of %s at %.3f %.3f um lies in no Metal2 wire of its own net" % (
        via["net"], via["x"] - GRID / 1000, via["y"]) in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_via_just_past_the_side_of_its_pin_bar_is_refused(kit, planned, tmp_path):
    rules = kit[0]
    made = planned("x_carry_1")
    result = draw(written(tmp_path, made, bar_around_first_via(rules, 0)), tmp_path / "inside.gds")
    assert result.returncode == 0, result.stderr
    result = draw(written(tmp_path, made, bar_around_first_via(rules, GRID)), tmp_path / "past.gds")
    assert result.returncode != 0
    assert "lies in no pin bar of its own net" in result.stderr
    assert not (tmp_path / "past.gds").exists()


def test_plan_without_a_via_list_is_refused(planned, tmp_path):
    def change(changed):
        del changed["vias"]
    result = draw(written(tmp_path, planned("x_carry_1"), change), tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "plan has no vias list" in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_template_without_the_via_layer_is_refused(planned, tmp_path):
    template = json.loads(TEMPLATE.read_text())
    del template["layers"]["Via1"]
    changed = tmp_path / "template.json"
    changed.write_text(json.dumps(template))
    result = draw(written(tmp_path, planned("x_carry_1")), tmp_path / "cell.gds", template=changed)
    assert result.returncode != 0
    assert "layer Via1 is not in the template" in result.stderr
    assert not (tmp_path / "cell.gds").exists()


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_rule_table_without_a_drawn_rule_is_refused(cell_plan, tmp_path):
    table = json.loads(RULES.read_text())
    del table["rules"]["Cnt.f"]
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(table))
    result = draw(written(tmp_path, cell_plan), tmp_path / "cell.gds", rules=rules)
    assert result.returncode != 0
    assert "rule Cnt.f is not in the rule table" in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_plan_with_an_unknown_gap_kind_is_refused(cell_plan, tmp_path):
    def change(changed):
        changed["gap_kinds"][5] = "diagonal"
    result = draw(written(tmp_path, cell_plan, change), tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "unknown gap kind diagonal" in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_missing_argument_is_refused(cell_plan, tmp_path):
    result = draw(written(tmp_path, cell_plan), tmp_path / "cell.gds", leave_out="template")
    assert result.returncode != 0
    assert "missing -rd template=" in result.stderr
    assert not (tmp_path / "cell.gds").exists()
