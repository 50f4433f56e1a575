# ----------------------------------------------------------------------
# test_drawing.py  GDS drawn by draw_cell.rb from a plan
# ----------------------------------------------------------------------
import copy
import json
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import plan, tech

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
