# ----------------------------------------------------------------------
# test_qa.py  Pin access, breaks and refusals of the qa.rb deck
# ----------------------------------------------------------------------
import copy
import json
import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import catalog, cli

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
RULES = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"
TRACKS = CASES / "qa_tracks.tcl"
HAND = tomllib.loads((CASES / "qa_hand.toml").read_text())
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_TRACKS = FLOW_HOME / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"

METAL1_LINE = "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48"
METAL2_LINE = "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42"


def nm(value):
    return round(value * 1000)


def run_qa(variables, leave_out=None):
    command = ["klayout", "-b", "-r", str(ROOT / "layout" / "qa.rb")]
    for name, value in variables.items():
        if name != leave_out:
            command += ["-rd", "%s=%s" % (name, value)]
    result = subprocess.run(command, capture_output=True, text=True)
    out = Path(variables["out"])
    report = json.loads(out.read_text()) if out.exists() else None
    return result.returncode, result.stderr, report, out


# ======================================================================
# Hand-made cells
# ======================================================================

def build_gds(case, path, dbu=0.001, extra_top=False):
    layers = json.loads(TEMPLATE.read_text())["layers"]
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(case["cell"])
    scale = round(0.001 / dbu)
    for shape in case["shapes"]:
        x0, y0, x1, y1 = (nm(value) * scale for value in shape["rect"])
        cell.shapes(layout.layer(*layers[shape["layer"]])).insert(kdb.Box(x0, y0, x1, y1))
    text_layer = layout.layer(*layers["Metal1.text"])
    for label in case["labels"]:
        x, y = (nm(value) * scale for value in label["at"])
        cell.shapes(text_layer).insert(kdb.Text(label["text"], kdb.Trans(x, y)))
    if extra_top:
        layout.create_cell("qa_other_1")
    layout.write(str(path))
    return path


def hand_run(folder, case=HAND, tracks=None, plan=None, **gds_options):
    """Files of one qa.rb run on a hand-made cell; returns the -rd variables."""
    gds = build_gds(case, folder / "cell.gds", **gds_options)
    plan_path = folder / "plan.json"
    if plan is None:
        plan = {"cell": case["cell"], "rows": 1, "breaks": dict(case["breaks"])}
    plan_path.write_text(plan if isinstance(plan, str) else json.dumps(plan))
    tracks_path = folder / "tracks.tcl"
    tracks_path.write_text(tracks if tracks is not None else TRACKS.read_text())
    return {"gds": gds, "plan": plan_path, "rules": RULES, "template": TEMPLATE,
            "tracks": tracks_path, "out": folder / "qa.json"}


def changed(change):
    case = copy.deepcopy(HAND)
    change(case)
    return case


def move_pin(rect):
    """Pin A as another rectangle, its label at the centre."""
    def change(case):
        for shape in case["shapes"]:
            if shape["rect"] == [0.30, 1.605, 1.20, 1.895]:
                shape["rect"] = list(rect)
        for label in case["labels"]:
            if label["text"] == "A":
                label["at"] = [(rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2]
    return change


def add_shapes(*shapes):
    def change(case):
        case["shapes"] += [{"layer": layer, "rect": list(rect)} for layer, rect in shapes]
    return change


def drop_shapes(layer, rect=None):
    def change(case):
        case["shapes"] = [shape for shape in case["shapes"]
                          if not (shape["layer"] == layer and (rect is None or shape["rect"] == rect))]
    return change


def move_metal2(left):
    def change(case):
        for shape in case["shapes"]:
            if shape["layer"] == "Metal2":
                shape["rect"] = [left, 1.30, left + 0.20, 2.20]
    return change


def shift(dx, dy):
    def change(case):
        for shape in case["shapes"]:
            x0, y0, x1, y1 = shape["rect"]
            shape["rect"] = [round(x0 + dx, 3), round(y0 + dy, 3), round(x1 + dx, 3), round(y1 + dy, 3)]
        for label in case["labels"]:
            label["at"] = [round(label["at"][0] + dx, 3), round(label["at"][1] + dy, 3)]
    return change


def drop_label(text):
    def change(case):
        case["labels"] = [label for label in case["labels"] if label["text"] != text]
    return change


def tracks_with(metal1=METAL1_LINE, metal2=METAL2_LINE, extra=""):
    return "# tracks\n%s\n%s\n%s" % (metal1, metal2, extra)


PIN_A = [0.30, 1.605, 1.20, 1.895]

# Every case is a function of a scratch folder that writes the inputs of
# one run and returns its -rd variables and the variable left out, if any.
VARIANTS = {
    "hand":              lambda f: (hand_run(f), None),

    # pin width at the Metal2 limit of phase x1 N
    "narrow_pin":        lambda f: (hand_run(f, changed(move_pin([0.315, 1.605, 0.880, 1.895]))), None),
    "wide_enough_pin":   lambda f: (hand_run(f, changed(move_pin([0.315, 1.605, 0.885, 1.895]))), None),

    # M2.b to the Metal2 of another net
    "metal2_at_1265":    lambda f: (hand_run(f, changed(move_metal2(1.265))), None),
    "metal2_at_1270":    lambda f: (hand_run(f, changed(move_metal2(1.27))), None),

    # M1.b to the Metal1 of another net, left of the pin
    "metal1_at_140":     lambda f: (hand_run(f, changed(add_shapes(("Metal1", [0.0, 1.40, 0.14, 2.10])))), None),
    "metal1_at_135":     lambda f: (hand_run(f, changed(add_shapes(("Metal1", [0.0, 1.40, 0.135, 2.10])))), None),

    # Metal1 tracks crossing the pin, and the share goal
    "pin_lowered":       lambda f: (hand_run(f, changed(move_pin([0.30, 1.600, 1.20, 1.890]))), None),
    "pin_share_half":    lambda f: (hand_run(f, changed(move_pin([0.30, 1.600, 1.20, 1.940]))), None),
    "pin_share_short":   lambda f: (hand_run(f, changed(move_pin([0.30, 1.600, 1.20, 1.935]))), None),

    # a pin too low for Metal1 end caps in y
    "low_pin":           lambda f: (hand_run(f, changed(move_pin([0.30, 1.625, 1.20, 1.875]))), None),

    # Metal2 of another net above the pin leaves only end caps in x
    "metal2_above_2060": lambda f: (hand_run(f, changed(add_shapes(("Metal2", [0.0, 2.06, 1.10, 2.26])))), None),
    "metal2_above_2055": lambda f: (hand_run(f, changed(add_shapes(("Metal2", [0.0, 2.055, 1.10, 2.255])))), None),

    # Metal2 over the pin, of its own net and of another
    "own_join":          lambda f: (hand_run(f, changed(add_shapes(("Via1", [0.655, 1.655, 0.845, 1.845]),
                                                                   ("Metal2", [0.55, 1.65, 0.95, 1.85])))), None),
    "foreign_join":      lambda f: (hand_run(f, changed(add_shapes(("Metal2", [0.55, 1.65, 0.95, 1.85])))), None),
    "join_to_stub":      lambda f: (hand_run(f, changed(add_shapes(("Metal1", [-0.10, 1.40, 0.14, 2.10]),
                                                                   ("Via1", [-0.075, 1.655, 0.115, 1.845]),
                                                                   ("Via1", [0.655, 1.655, 0.845, 1.845]),
                                                                   ("Metal2", [-0.10, 1.65, 0.95, 1.85])))), None),
    "shifted_cell":      lambda f: (hand_run(f, changed(shift(0.48, -3.78))), None),
    "second_label":      lambda f: (hand_run(f, changed(lambda case: case["labels"].append(
                                        {"text": "A", "at": [0.40, 1.70]}))), None),

    # a landing of at least M2.a when M2.a is over the via and its enclosures
    "wide_metal2_rule":  lambda f: (dict(hand_run(f), rules=with_rule(f, "M2.a", 0.30)), None),

    # breaks against the plan
    "plan_fewer_n":      lambda f: (hand_run(f, plan={"cell": "qa_hand_1", "rows": 1, "breaks": {"n": 0, "p": 0}}), None),
    "plan_more_n":       lambda f: (hand_run(f, plan={"cell": "qa_hand_1", "rows": 1, "breaks": {"n": 2, "p": 0}}), None),
    "plan_more_p":       lambda f: (hand_run(f, plan={"cell": "qa_hand_1", "rows": 1, "breaks": {"n": 1, "p": 1}}), None),
    "no_pmos":           lambda f: (hand_run(f, changed(drop_shapes("Activ", [0.20, 2.20, 1.70, 3.20]))), None),
    "plan_no_breaks":    lambda f: (hand_run(f, plan={"cell": "qa_hand_1", "rows": 1}), None),
    "plan_text_breaks":  lambda f: (hand_run(f, plan={"cell": "qa_hand_1", "rows": 1, "breaks": {"n": "1", "p": 0}}), None),
    "plan_other_cell":   lambda f: (hand_run(f, plan={"cell": "qa_other_1", "rows": 1, "breaks": {"n": 1, "p": 0}}), None),
    "plan_garbled":      lambda f: (hand_run(f, plan='{"cell": "qa_hand_1", "breaks": {"n": 1,'), None),

    # track files
    "tracks_case_file":  lambda f: (dict(hand_run(f), tracks=CASES / "qa_tracks_garbled.tcl"), None),
    "tracks_no_value":   lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.rsplit(" ", 1)[0])), None),
    "tracks_misspelt":   lambda f: (hand_run(f, tracks=tracks_with(metal1=METAL1_LINE.replace("make_tracks",
                                                                                              "make_track"))), None),
    "tracks_other_tcl":  lambda f: (hand_run(f, tracks=tracks_with(extra="set pitch 0.42\n")), None),
    "tracks_option":     lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-y_pitch",
                                                                                              "-z_pitch"))), None),
    "tracks_twice":      lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-y_offset",
                                                                                              "-x_offset"))), None),
    "tracks_unit":       lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_pitch 0.42",
                                                                                              "-x_pitch 0.42um"))), None),
    "tracks_zero":       lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_pitch 0.42",
                                                                                              "-x_pitch 0.0"))), None),
    "tracks_negative":   lambda f: (hand_run(f, tracks=tracks_with(metal1=METAL1_LINE.replace("-y_pitch 0.48",
                                                                                              "-y_pitch -0.48"))), None),
    "tracks_least":      lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_pitch 0.42",
                                                                                              "-x_pitch 0.005"))), None),
    "tracks_off_grid":   lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_pitch 0.42",
                                                                                              "-x_pitch 0.4225"))), None),
    "tracks_on_grid":    lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_pitch 0.42",
                                                                                              "-x_pitch 0.43"))), None),
    "tracks_no_metal1":  lambda f: (hand_run(f, tracks=tracks_with(metal1="")), None),
    "tracks_repeated":   lambda f: (hand_run(f, tracks=tracks_with(extra=METAL2_LINE + "\n")), None),
    "metal2_pitch_site": lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_pitch 0.42",
                                                                                              "-x_pitch 0.48"))), None),
    "metal1_pitch_row":  lambda f: (hand_run(f, tracks=tracks_with(metal1=METAL1_LINE.replace("-y_pitch 0.48",
                                                                                              "-y_pitch 0.42"))), None),
    "metal2_offset":     lambda f: (hand_run(f, tracks=tracks_with(metal2=METAL2_LINE.replace("-x_offset 0.0",
                                                                                              "-x_offset 0.06"))), None),
    "metal1_offset":     lambda f: (hand_run(f, tracks=tracks_with(metal1=METAL1_LINE.replace("-y_offset 0.0",
                                                                                              "-y_offset 0.06"))), None),

    # missing and garbled inputs
    "missing_gds":       lambda f: (dict(hand_run(f), gds=f / "absent.gds"), None),
    "missing_plan":      lambda f: (dict(hand_run(f), plan=f / "absent.json"), None),
    "missing_rules":     lambda f: (dict(hand_run(f), rules=f / "absent_rules.json"), None),
    "missing_template":  lambda f: (dict(hand_run(f), template=f / "absent_template.json"), None),
    "missing_tracks":    lambda f: (dict(hand_run(f), tracks=f / "absent.tcl"), None),
    "no_tracks_option":  lambda f: (hand_run(f), "tracks"),
    "garbled_gds":       lambda f: (dict(hand_run(f), gds=CASES / "qa_tracks.tcl"), None),
    "rule_missing":      lambda f: (dict(hand_run(f), rules=without_rule(f, "V1.c1")), None),
    "rules_no_grid":     lambda f: (dict(hand_run(f), rules=with_rule(f, "M2.a", 0.20, grid=None)), None),
    "site_zero":         lambda f: (dict(hand_run(f), template=template_with(f, 0.0)), None),
    "site_text":         lambda f: (dict(hand_run(f), template=template_with(f, "0.48")), None),
    "plan_list":         lambda f: (hand_run(f, plan=[{"cell": "qa_hand_1"}]), None),
    "no_pins":           lambda f: (hand_run(f, changed(drop_label("A"))), None),
    "label_off_pin":     lambda f: (hand_run(f, changed(drop_shapes("Metal1.pin", PIN_A))), None),
    "pin_without_metal": lambda f: (hand_run(f, changed(drop_shapes("Metal1", PIN_A))), None),
    "no_boundary":       lambda f: (hand_run(f, changed(drop_shapes("prBoundary"))), None),
    "half_nm_dbu":       lambda f: (hand_run(f, dbu=0.0005), None),
    "two_top_cells":     lambda f: (hand_run(f, extra_top=True), None),
}


def with_rule(folder, name, value, grid=0.005):
    table = json.loads(RULES.read_text())
    table["rules"][name]["value"] = value
    table["grid"] = grid
    path = folder / "rules.json"
    path.write_text(json.dumps(table))
    return path


def template_with(folder, site_width):
    template = json.loads(TEMPLATE.read_text())
    template["site"]["width"] = site_width
    path = folder / "template.json"
    path.write_text(json.dumps(template))
    return path


def without_rule(folder, name):
    table = json.loads(RULES.read_text())
    del table["rules"][name]
    path = folder / "rules.json"
    path.write_text(json.dumps(table))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # klayout takes seconds to start, so every case runs once, two at a time
    root = tmp_path_factory.mktemp("qa")
    jobs = {}
    for name, make in VARIANTS.items():
        folder = root / name
        folder.mkdir()
        jobs[name] = make(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda job: run_qa(*job), jobs.values())
    return dict(zip(jobs, results))


def passed(runs, name):
    returncode, stderr, report, _ = runs[name]
    assert returncode == 0, stderr
    assert report["pass"] is True and report["failures"] == []
    return report


def failed(runs, name, words):
    returncode, stderr, report, _ = runs[name]
    assert returncode == 1, stderr
    assert words in stderr
    assert report["pass"] is False
    assert any(words in failure for failure in report["failures"])
    return report


def refused(runs, name, words):
    returncode, stderr, report, out = runs[name]
    assert returncode == 2, stderr
    assert stderr.startswith("qa: ")
    assert words in stderr
    assert "Traceback" not in stderr and report is None and not out.exists()


def count(report, phase, layer="metal2", pin="A"):
    return report["pins"][pin]["%s_counts" % layer][report["phases"].index(phase)]


# ----------------------------------------------------------------------
# Hand count
# ----------------------------------------------------------------------

def test_hand_count(runs):
    report = passed(runs, "hand")
    hand = HAND["hand"]
    pin = report["pins"]["A"]
    assert list(report["pins"]) == ["A"]
    assert len(report["phases"]) == hand["phases"]
    assert pin["metal2_least"] == hand["metal2_least"]
    assert pin["least_phase"] == hand["least_phase"]
    assert pin["metal2_counts"].count(2) == hand["metal2_twos"]
    assert pin["metal2_counts"].count(1) == hand["metal2_ones"]
    assert [count(report, "x%d r0 N" % k) for k in range(7)] == hand["metal2_n"]
    assert [count(report, "x%d r0 FN" % k) for k in range(7)] == hand["metal2_fn"]
    assert [count(report, "x0 r%d N" % r, "metal1") for r in range(8)] == hand["metal1_n"]
    assert [count(report, "x0 r%d FS" % r, "metal1") for r in range(8)] == hand["metal1_fs"]
    assert pin["metal1_share"] == hand["metal1_share"]
    assert pin["metal1_goal_met"] is False
    assert report["metal2_shapes"] == hand["metal2_shapes"]
    assert report["breaks"] == {"drawn": HAND["breaks"], "plan": HAND["breaks"]}


def test_report_names_its_generator(runs):
    _, _, _, out = runs["hand"]
    assert out.read_text().startswith('{"generator": "klayout -b -r layout/qa.rb",\n')


def test_every_phase_counts_the_same_in_every_row(runs):
    # Metal2 tracks run along y, so the row and the mirror in y move no Metal2 access point
    report = runs["hand"][2]
    counts = report["pins"]["A"]["metal2_counts"]
    by_x = {}
    for phase, value in zip(report["phases"], counts):
        sites, _, orientation = phase.split()
        mirrored = orientation in ("FN", "S")
        by_x.setdefault((sites, mirrored), set()).add(value)
    assert all(len(values) == 1 for values in by_x.values())


# ----------------------------------------------------------------------
# Limits of a Metal2 access point
# ----------------------------------------------------------------------

def test_pin_one_step_too_narrow_fails(runs):
    report = failed(runs, "narrow_pin", "pin A has no Metal2 access point in 32 of 224 phases, first x1 r0 N")
    assert report["pins"]["A"]["metal2_least"] == 0
    assert count(report, "x1 r0 N") == 0
    assert count(report, "x2 r0 FN") == 0
    assert count(report, "x0 r0 N") == 1


def test_pin_just_wide_enough_passes(runs):
    report = passed(runs, "wide_enough_pin")
    assert report["pins"]["A"]["metal2_least"] == 1
    assert count(report, "x1 r0 N") == 1


@pytest.mark.parametrize("name, expected", [("metal2_at_1265", 1), ("metal2_at_1270", 2)])
def test_metal2_landing_keeps_m2b_from_another_net(runs, name, expected):
    # the track at 0.96 needs the wire at 0.96 + 0.10 + 0.21 = 1.27 or further
    assert count(passed(runs, name), "x5 r0 N") == expected


@pytest.mark.parametrize("name, expected", [("metal1_at_140", 1), ("metal1_at_135", 2)])
def test_metal1_landing_keeps_m1b_from_another_net(runs, name, expected):
    # the landing on the track at 0.42 starts at 0.315, so 0.135 is the last clear edge
    assert count(passed(runs, name), "x0 r0 N") == expected


def test_low_pin_takes_metal1_end_caps_in_x(runs):
    # 0.25 um is too low for end caps in y, so the centres run from 0.445 to 0.93
    report = passed(runs, "low_pin")
    assert count(report, "x0 r0 N") == 1
    assert count(report, "x6 r0 N") == 2
    assert report["pins"]["A"]["metal2_least"] == 1


@pytest.mark.parametrize("name, expected", [("metal2_above_2060", 2), ("metal2_above_2055", 1)])
def test_metal2_above_leaves_end_caps_in_x(runs, name, expected):
    # At 2.06 a landing with end caps in x fits at y 1.75 beside the Metal1 end
    # caps in y; at 2.055 it must drop to 1.745, which loses the track at 0.42.
    report = passed(runs, name)
    assert count(report, "x0 r0 N") == expected
    assert report["metal2_shapes"] == 2


def test_metal2_of_the_pins_own_net_does_not_block(runs):
    report = passed(runs, "own_join")
    assert report["pins"]["A"]["metal2_counts"] == runs["hand"][2]["pins"]["A"]["metal2_counts"]
    assert report["metal2_shapes"] == 2


def test_metal2_of_another_net_over_the_pin_fails(runs):
    report = failed(runs, "foreign_join", "pin A has no Metal2 access point in 224 of 224 phases, first x0 r0 N")
    assert set(report["pins"]["A"]["metal2_counts"]) == {0}


def test_metal1_joined_through_own_metal2_does_not_block(runs):
    # The stub left of the pin comes within M1.b of the landing on the track at
    # 0.42, but it is the pin's own net through the Metal2 join.
    report = passed(runs, "join_to_stub")
    assert count(report, "x0 r0 N") == 2


def test_metal2_landing_is_at_least_m2a_wide(runs):
    # 0.30 wide, so the centre may come no nearer the wire at 1.24 than 0.15 + 0.21
    report = passed(runs, "wide_metal2_rule")
    assert count(report, "x6 r0 N") == 1
    assert count(report, "x0 r0 N") == 2


def test_boundary_off_the_origin_counts_the_same(runs):
    report = passed(runs, "shifted_cell")
    hand = runs["hand"][2]
    for layer in ("metal2_counts", "metal1_counts"):
        assert report["pins"]["A"][layer] == hand["pins"]["A"][layer]


def test_second_label_on_one_pin_counts_once(runs):
    report = passed(runs, "second_label")
    assert report["pins"]["A"]["metal2_counts"] == runs["hand"][2]["pins"]["A"]["metal2_counts"]


# ----------------------------------------------------------------------
# Metal1 access points
# ----------------------------------------------------------------------

def test_pin_lowered_one_step_gains_two_metal1_rows(runs):
    # the tracks at 1.68 in rows 4 N and 3 FS now cross over the whole 0.16
    report = passed(runs, "pin_lowered")
    assert count(report, "x0 r4 N", "metal1") == 1
    assert count(report, "x0 r3 FS", "metal1") == 1
    assert report["pins"]["A"]["metal1_share"] == 0.375


@pytest.mark.parametrize("name, share, met", [("pin_share_half", 0.5, True), ("pin_share_short", 0.375, False)])
def test_metal1_share_goal(runs, name, share, met):
    pin = passed(runs, name)["pins"]["A"]
    assert pin["metal1_share"] == share
    assert pin["metal1_goal_met"] is met


# ----------------------------------------------------------------------
# Diffusion breaks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("plan_fewer_n", "nMOS breaks: 1 drawn, 0 in the plan"),
    ("plan_more_n", "nMOS breaks: 1 drawn, 2 in the plan"),
    ("plan_more_p", "pMOS breaks: 0 drawn, 1 in the plan"),
])
def test_break_count_differs_from_the_plan(runs, name, words):
    report = failed(runs, name, words)
    assert report["breaks"]["drawn"] == {"n": 1, "p": 0}


@pytest.mark.parametrize("name, words", [
    ("no_pmos", "no Activ in the pMOS band"),
    ("plan_no_breaks", "has no breaks"),
    ("plan_text_breaks", "has no breaks"),
    ("plan_other_cell", 'is for "qa_other_1", not qa_hand_1'),
    ("plan_garbled", "is not valid JSON"),
])
def test_break_inputs_refused(runs, name, words):
    refused(runs, name, words)


# ----------------------------------------------------------------------
# Track files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("tracks_case_file", "qa_tracks_garbled.tcl line 6 is not a make_tracks line"),
    ("tracks_no_value", "line 3 is not a make_tracks line"),
    ("tracks_misspelt", "line 2 is not a make_tracks line"),
    ("tracks_other_tcl", "line 4 is not a make_tracks line: set pitch 0.42"),
    ("tracks_option", "has the unknown option -z_pitch"),
    ("tracks_twice", "gives -x_offset twice"),
    ("tracks_unit", "gives -x_pitch the value 0.42um, not a number"),
    ("tracks_zero", "gives -x_pitch 0.0 um, not above 0"),
    ("tracks_negative", "gives -y_pitch -0.48 um, not above 0"),
    ("tracks_off_grid", "gives -x_pitch 0.4225 um, off the 5 nm grid"),
    ("tracks_no_metal1", "has no make_tracks line for Metal1"),
    ("tracks_repeated", "line 4 repeats the tracks of Metal2"),
])
def test_track_file_refused(runs, name, words):
    refused(runs, name, words)


@pytest.mark.parametrize("name, phases", [
    ("tracks_least", 1 * 8 * 4),
    ("tracks_on_grid", 43 * 8 * 4),
    ("metal2_pitch_site", 1 * 8 * 4),
    ("metal1_pitch_row", 7 * 1 * 4),
])
def test_phases_follow_the_track_pitches(runs, name, phases):
    # sites 0.48 by 3.78: lcm(0.48, 0.43) = 43 sites, lcm(3.78, 0.42) = 1 row
    assert len(passed(runs, name)["phases"]) == phases


def test_track_offsets_move_the_access_points(runs):
    # Metal2 from 0.06: in phase x1 N the tracks at 0.42 and 0.84 fall on the pin
    assert count(passed(runs, "metal2_offset"), "x1 r0 N") == 2
    # Metal1 from 0.06: in row 4 N a track lies at 1.74
    assert count(passed(runs, "metal1_offset"), "x0 r4 N", "metal1") == 1


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("missing_gds", "GDS"),
    ("missing_plan", "plan"),
    ("missing_rules", "rule table"),
    ("missing_template", "cell template"),
    ("missing_tracks", "track file"),
])
def test_missing_input_refused(runs, name, words):
    refused(runs, name, words)
    assert "does not exist" in runs[name][1]


@pytest.mark.parametrize("name, words", [
    ("no_tracks_option", "missing -rd tracks=..."),
    ("garbled_gds", "cannot read the GDS"),
    ("rule_missing", "rule V1.c1 is not in the rule table"),
    ("rules_no_grid", "has no grid"),
    ("site_zero", "cell template site is 0 by 3780 nm"),
    ("site_text", "cell template site.width is not a length"),
    ("plan_list", "is not a JSON object"),
    ("no_pins", "has no signal pin labels"),
    ("label_off_pin", "label A is not on a Metal1 pin shape"),
    ("pin_without_metal", "the pin shape of A has no Metal1 under it"),
    ("no_boundary", "has no prBoundary shape"),
    ("half_nm_dbu", "database unit, not 0.001"),
    ("two_top_cells", "holds 2 top cells"),
])
def test_garbled_input_refused(runs, name, words):
    refused(runs, name, words)


# ======================================================================
# Built cells on the platform's tracks
# ======================================================================

def qa_of_views(paths, folder):
    assert PLATFORM_TRACKS.is_file(), "no make_tracks.tcl at %s (FLOW_HOME)" % PLATFORM_TRACKS
    variables = {"gds": paths["gds"], "plan": paths["plan"], "rules": RULES, "template": TEMPLATE,
                 "tracks": PLATFORM_TRACKS, "out": folder / "qa.json"}
    return run_qa(variables)


@pytest.fixture(scope="module")
def oa211oi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("oa211oi")
    entry = catalog.find(catalog.load(ROOT / "cells" / "catalog.toml"), "us_oa211oi_1")
    _, cell_plan, paths = cli.build_cell(entry, folder)
    return cell_plan, qa_of_views(paths, folder)


def test_oa211oi_passes(oa211oi):
    cell_plan, (returncode, stderr, report, _) = oa211oi
    assert returncode == 0, stderr
    assert report["pass"] is True
    assert len(report["phases"]) == 7 * 8 * 4
    assert sorted(report["pins"]) == sorted(set(cell_plan["ports"]) - {"VDD", "VSS"})
    assert all(pin["metal2_least"] >= 1 for pin in report["pins"].values())
    assert report["breaks"]["drawn"] == report["breaks"]["plan"] == cell_plan["breaks"]
    assert report["metal2_shapes"] == len(cell_plan["metal2"])


@pytest.fixture(scope="module")
def carry(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carry")
    entry = catalog.find(catalog.load(CASES / "repeated_inputs.toml"), "x_carry_1")
    _, cell_plan, paths = cli.build_cell(entry, folder)
    return cell_plan, qa_of_views(paths, folder)


def test_carry_breaks_and_metal2_match_the_plan(carry):
    cell_plan, (_, stderr, report, _) = carry
    assert report is not None, stderr
    assert report["breaks"]["drawn"] == report["breaks"]["plan"] == cell_plan["breaks"]
    assert cell_plan["joins"] == "metal2"
    assert report["metal2_shapes"] == len(cell_plan["metal2"]) == 1


@pytest.mark.parametrize("pin", ["A", "B", "C", "Y"])
def test_carry_pin_has_metal2_access_in_every_phase(carry, pin):
    _, (_, stderr, report, _) = carry
    assert report is not None, stderr
    assert report["pins"][pin]["metal2_least"] >= 1, report["failures"]
