# ----------------------------------------------------------------------
# test_rules.py  Rule table probes checked by the kit DRC deck
# ----------------------------------------------------------------------
import importlib
import json
import shutil
from pathlib import Path

import pytest

import probe_canvas as canvas
from probe_canvas import GAP, Marker, Probe, ProbeError

CASES = Path(__file__).parent / "cases"
REPORT = CASES / "rules_report.lyrdb"
TRANSCRIPT = CASES / "rules_transcript.txt"
MODULES = ("probe_active", "probe_metal", "probe_well")


def gather():
    probes, owners, missing = {}, {}, []
    for module in MODULES:
        try:
            found = importlib.import_module(module).PROBES
        except ModuleNotFoundError as error:
            if error.name != module:
                raise
            missing.append(module)
            continue
        for name, probe in found.items():
            owners.setdefault(name, []).append(module)
            probes[name] = probe
    return probes, owners, missing


PROBES, OWNERS, MISSING = gather()
NAMES = sorted(canvas.read_table()[0])
OUTSIDE = [name for name in NAMES if name not in PROBES or PROBES[name].kind != "grid"]


def probe_for(name):
    if name not in PROBES:
        pytest.fail(f"rule {name} has no probe")
    return PROBES[name]


def square(sheet, value, rules):
    sheet.box("Metal1", 0, 0, 1000, 1000)


# ----------------------------------------------------------------------
# Table probes
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def found(tmp_path_factory):
    rules, units = canvas.read_table()
    probes = {name: probe for name, probe in PROBES.items() if name in rules}
    return canvas.run_probes(probes, rules, units, tmp_path_factory.mktemp("probes"))


@pytest.mark.parametrize("module", MODULES)
def test_probe_module_is_present(module):
    assert module not in MISSING, f"tests/{module}.py is missing"


def test_probes_cover_the_table_exactly():
    rules, _ = canvas.read_table()
    assert {name: owners for name, owners in OWNERS.items() if len(owners) > 1} == {}
    assert sorted(set(rules) - set(PROBES)) == []
    assert sorted(set(PROBES) - set(rules)) == []


@pytest.mark.parametrize("name", NAMES)
def test_value_is_clean(found, name):
    probe_for(name)
    assert found[name, "value"] == set()


@pytest.mark.parametrize("name", NAMES)
def test_inside_is_flagged(found, name):
    probe = probe_for(name)
    flags = set(canvas.flags_of(probe, name))
    assert flags <= found[name, "inside"]
    assert found[name, "inside"] <= flags | set(probe.also)


@pytest.mark.parametrize("name", OUTSIDE)
def test_outside(found, name):
    probe = probe_for(name)
    if probe.kind == "exact":
        flags = set(canvas.flags_of(probe, name))
        assert flags <= found[name, "outside"]
        assert found[name, "outside"] <= flags | set(probe.also)
    else:
        assert found[name, "outside"] == set()


# ----------------------------------------------------------------------
# Rule table reading
# ----------------------------------------------------------------------

def write_table(folder, entries, grid=0.005):
    path = folder / "rules.json"
    path.write_text(json.dumps({"grid": grid, "rules": entries}), encoding="utf-8")
    return path


def test_table_in_nanometres(tmp_path):
    entries = {"grid": {"value": 0.005, "unit": "um"}, "X.b": {"value": 0.18, "unit": "um"},
               "X.d": {"value": 0.122, "unit": "um2"}}
    rules, units = canvas.read_table(write_table(tmp_path, entries))
    assert rules == {"grid": 5, "X.b": 180, "X.d": 122000}
    assert units == {"grid": "um", "X.b": "um", "X.d": "um2"}


def test_table_value_finer_than_a_nanometre_is_refused(tmp_path):
    grid = {"value": 0.005, "unit": "um"}
    rules, _ = canvas.read_table(write_table(tmp_path, {"grid": grid, "X.a": {"value": 0.001, "unit": "um"}}))
    assert rules["X.a"] == 1
    with pytest.raises(ProbeError, match="X.a"):
        canvas.read_table(write_table(tmp_path, {"grid": grid, "X.a": {"value": 0.0015, "unit": "um"}}))


@pytest.mark.parametrize("entry", [{"value": 0.2, "unit": "mm"}, {"value": "0.2", "unit": "um"},
                                   {"unit": "um"}, 0.2])
def test_table_entry_garbled_is_refused(tmp_path, entry):
    grid = {"value": 0.005, "unit": "um"}
    with pytest.raises(ProbeError, match="X.a"):
        canvas.read_table(write_table(tmp_path, {"grid": grid, "X.a": entry}))


def test_table_missing_or_garbled_is_refused(tmp_path):
    with pytest.raises(ProbeError):
        canvas.read_table(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"grid": 0.005, "rules": {', encoding="utf-8")
    with pytest.raises(ProbeError):
        canvas.read_table(path)
    with pytest.raises(ProbeError, match="no rules"):
        canvas.read_table(write_table(tmp_path, {}))


def test_table_grid_must_match_grid_rule(tmp_path):
    entries = {"grid": {"value": 0.005, "unit": "um"}}
    assert canvas.read_table(write_table(tmp_path, entries))[0] == {"grid": 5}
    with pytest.raises(ProbeError, match="differs from the grid rule"):
        canvas.read_table(write_table(tmp_path, entries, grid=0.01))
    with pytest.raises(ProbeError, match="no grid rule"):
        canvas.read_table(write_table(tmp_path, {"X.a": {"value": 0.2, "unit": "um"}}))


# ----------------------------------------------------------------------
# Cases and canvas
# ----------------------------------------------------------------------

RULES = {"grid": 5, "X.a": 100, "X.d": 1000}
UNITS = {"grid": "um", "X.a": "um", "X.d": "um2"}


@pytest.mark.parametrize("kind, name, expected", [
    ("min", "X.a", {"value": 100, "inside": 95, "outside": 105}),
    ("max", "X.a", {"value": 100, "inside": 105, "outside": 95}),
    ("exact", "X.a", {"value": 100, "inside": 95, "outside": 105}),
    ("min", "X.d", {"value": 1000, "inside": 975, "outside": 1025}),
    ("grid", "grid", {"value": 5, "inside": 6}),
])
def test_cases_step_one_grid_unit(kind, name, expected):
    assert canvas.cases(Probe(kind, square), name, RULES, UNITS) == expected


def test_unknown_kind_is_refused():
    with pytest.raises(ProbeError, match="kind"):
        canvas.cases(Probe("least", square), "X.a", RULES, UNITS)


def test_flags_default_to_the_rule_name():
    assert canvas.flags_of(Probe("min", square), "X.a") == ("X.a",)
    assert canvas.flags_of(Probe("grid", square, flags=("f",)), "grid") == ("f",)


@pytest.fixture
def sheet():
    layout = canvas.kdb.Layout()
    layout.dbu = canvas.DBU
    cell = layout.create_cell(canvas.TOP)
    return canvas.Canvas(layout, cell, canvas.read_layers(), (0, 0), (2000, 1000), "probe X.a")


def test_canvas_refuses_unknown_layer(sheet):
    sheet.box("Activ", 0, 0, 100, 100)
    with pytest.raises(ProbeError, match="Metal9"):
        sheet.box("Metal9", 0, 0, 100, 100)


def test_canvas_keeps_to_the_span(sheet):
    sheet.box("Activ", 0, 0, 2000, 1000)
    for corners in [(0, 0, 2001, 1000), (0, 0, 2000, 1001), (-1, 0, 100, 100), (0, -1, 100, 100)]:
        with pytest.raises(ProbeError, match="outside span"):
            sheet.box("Activ", *corners)
    with pytest.raises(ProbeError, match="outside span"):
        sheet.polygon("Activ", [(0, 0), (2001, 0), (0, 100)])


@pytest.mark.parametrize("coordinate", [1.5, 100.0, True, "100"])
def test_canvas_wants_integer_nanometres(sheet, coordinate):
    with pytest.raises(ProbeError, match="integer"):
        sheet.box("Activ", 0, 0, coordinate, 100)


def test_canvas_refuses_empty_shapes(sheet):
    with pytest.raises(ProbeError, match="empty"):
        sheet.box("Activ", 100, 0, 100, 100)
    with pytest.raises(ProbeError, match="empty"):
        sheet.box("Activ", 0, 100, 100, 50)
    with pytest.raises(ProbeError, match="no area"):
        sheet.polygon("Activ", [(0, 0), (100, 0), (200, 0)])


@pytest.mark.parametrize("reaches", [(GAP // 2, 100), (100, GAP // 2)])
def test_gap_must_be_twice_the_longest_rule(tmp_path, reaches):
    probes = {"X.a": Probe("min", square, (1000, 1000)), "X.b": Probe("min", square, (1000, 1000))}
    rules = {"grid": 5, "X.a": reaches[0], "X.b": reaches[1]}
    units = {name: "um" for name in rules}
    canvas.draw(probes, rules, units, tmp_path / "inside.gds")
    rules = {name: value + 5 if value == GAP // 2 else value for name, value in rules.items()}
    with pytest.raises(ProbeError, match="gap"):
        canvas.draw(probes, rules, units, tmp_path / "past.gds")


# ----------------------------------------------------------------------
# Layouts the deck cannot read
# ----------------------------------------------------------------------

@pytest.fixture
def garbage(tmp_path):
    path = tmp_path / "garbage.gds"
    shutil.copy(CASES / "rules_unreadable.txt", path)
    return path


def test_drawn_probes_are_readable(tmp_path):
    rules, units = canvas.read_table()
    probes = {name: probe for name, probe in PROBES.items() if name in rules}
    canvas.draw(probes, rules, units, tmp_path / "probes.gds")
    assert canvas.check_layout(tmp_path / "probes.gds") == canvas.TOP


def test_garbage_layout_is_refused(garbage):
    with pytest.raises(ProbeError, match="cannot be read"):
        canvas.check_layout(garbage)


def test_empty_layout_is_refused(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(ProbeError, match="cannot be read"):
        canvas.check_layout(path)


def test_layout_with_two_top_cells_is_refused(tmp_path):
    layout = canvas.kdb.Layout()
    layout.create_cell("A")
    layout.create_cell("B")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ProbeError, match="one top cell"):
        canvas.check_layout(tmp_path / "two.gds")


def test_deck_run_on_garbage_raises(garbage, tmp_path):
    with pytest.raises(ProbeError, match="exit status"):
        canvas.run_deck(garbage, tmp_path / "run")


# ----------------------------------------------------------------------
# Deck transcript
# ----------------------------------------------------------------------

@pytest.fixture
def transcript():
    return TRANSCRIPT.read_text(encoding="utf-8")


def without(text, fragment):
    assert fragment in text
    return "\n".join(line for line in text.splitlines() if fragment not in line)


def test_violations_verdict_with_status_one_passes(transcript):
    assert canvas.check_transcript(1, transcript) == "dirty"


def test_clean_verdict_with_status_zero_passes(transcript):
    clean = transcript.replace(canvas.VERDICT_DIRTY, canvas.VERDICT_CLEAN)
    assert canvas.check_transcript(0, clean) == "clean"


@pytest.mark.parametrize("status", [0, 2, -9])
def test_violations_verdict_needs_status_one(transcript, status):
    with pytest.raises(ProbeError, match="exit status"):
        canvas.check_transcript(status, transcript)


def test_status_one_without_verdict_raises(transcript):
    with pytest.raises(ProbeError, match="exit status 1"):
        canvas.check_transcript(1, without(transcript, canvas.VERDICT_DIRTY))


@pytest.mark.parametrize("deck", sorted(canvas.DECKS))
def test_deck_that_did_not_complete_raises(transcript, deck):
    with pytest.raises(ProbeError, match=deck):
        canvas.check_transcript(1, without(transcript, canvas.DECKS[deck]))


def test_swallowed_deck_failure_raises(transcript):
    failed = transcript + "\n19-Dec-2026 23:44:26 | ERROR   | sg13g2_maximal generated an exception: 1\n"
    with pytest.raises(ProbeError, match="failed inside"):
        canvas.check_transcript(1, failed)


# ----------------------------------------------------------------------
# Reports and slots
# ----------------------------------------------------------------------

def report_copy(folder, old=None, new=None, name="probes_PROBES_full.lyrdb"):
    text = REPORT.read_text(encoding="utf-8")
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / name
    path.write_text(text, encoding="utf-8")
    return path


@pytest.fixture
def slots():
    rules, units = canvas.read_table()
    probes = {name: Probe("min", square, (6000, 6000)) for name in ("Act.a", "Act.b", "Act.c")}
    return canvas.arrange(probes, rules, units)


def test_report_markers_in_nanometres():
    top, categories, markers = canvas.read_report(REPORT)
    assert top == canvas.TOP
    assert categories == {"Act.a", "Act.b", "Act.c"}
    assert markers == [Marker("Act.a", (47000, 1000, 47145, 4000)),
                       Marker("Act.b", (1000, 47000, 1150, 50000)),
                       Marker("Act.c", (47590, 93000, 47815, 93600))]


def test_markers_sorted_into_their_slots(slots):
    _, _, markers = canvas.read_report(REPORT)
    found = canvas.sort_markers(markers, slots)
    assert {key: value for key, value in found.items() if value} == {
        ("Act.a", "inside"): {"Act.a"}, ("Act.b", "value"): {"Act.b"}, ("Act.c", "inside"): {"Act.c"}}
    assert len(found) == 9


def test_garbled_marker_raises():
    with pytest.raises(ProbeError, match="cannot be parsed"):
        canvas.read_report(CASES / "rules_report_garbled.lyrdb")


@pytest.mark.parametrize("old, new, message", [
    ("<category>'Act.c'</category>", "<category>'Act.x'</category>", "not declared"),
    ("<cell>PROBES</cell>\n   <visited>", "<cell>OTHER</cell>\n   <visited>", "not in top cell"),
    ("<value>polygon: (1,47;1,50;1.15,50;1.15,47)</value>", "", "no value"),
    ("<value>polygon: (1,47;", "<value>path: (1,47;", "cannot be parsed"),
    ("<value>polygon: (1,47;", "<value>polygon: (1,x;", "cannot be parsed"),
    ("<top-cell>PROBES</top-cell>", "", "not a KLayout report"),
    ("</report-database>", "", "cannot be read"),
])
def test_faulty_report_raises(tmp_path, old, new, message):
    with pytest.raises(ProbeError, match=message):
        canvas.read_report(report_copy(tmp_path, old, new))


def test_missing_report_raises(tmp_path):
    (tmp_path / "transcript.txt").write_text("", encoding="utf-8")
    with pytest.raises(ProbeError, match="no .lyrdb"):
        canvas.read_reports(tmp_path)


def test_reports_merged_from_every_file(tmp_path):
    report_copy(tmp_path, name="probes_PROBES_main.lyrdb")
    report_copy(tmp_path, "'Act.c'</category>", "'Act.a'</category>", name="probes_PROBES_sg13g2_maximal.lyrdb")
    categories, markers = canvas.read_reports(tmp_path)
    assert categories == {"Act.a", "Act.b", "Act.c"}
    assert [marker.category for marker in markers] == ["Act.a", "Act.b", "Act.c", "Act.a", "Act.b", "Act.a"]


def test_report_of_another_top_cell_raises(tmp_path):
    text = REPORT.read_text(encoding="utf-8").replace("PROBES", "OTHER")
    (tmp_path / "other.lyrdb").write_text(text, encoding="utf-8")
    assert canvas.read_report(tmp_path / "other.lyrdb")[0] == "OTHER"
    with pytest.raises(ProbeError, match="expected 'PROBES'"):
        canvas.read_reports(tmp_path)


def test_marker_outside_every_slot_raises(slots):
    _, _, markers = canvas.read_report(REPORT)
    with pytest.raises(ProbeError, match="no single probe slot"):
        canvas.sort_markers(markers, [slot for slot in slots if slot.rule != "Act.c"])


def test_marker_at_the_slot_border(slots):
    first = next(slot for slot in slots if (slot.rule, slot.case) == ("Act.a", "value"))
    edge = first.x + first.span[0] + GAP // 2
    found = canvas.sort_markers([Marker("Act.a", (edge - 10, 0, edge, 10))], slots)
    assert found["Act.a", "value"] == {"Act.a"}
    with pytest.raises(ProbeError, match="no single probe slot"):
        canvas.sort_markers([Marker("Act.a", (edge - 10, 0, edge + 1, 10))], slots)


def test_verdict_must_agree_with_markers():
    marker = Marker("Act.a", (0, 0, 10, 10))
    canvas.check_agreement("dirty", [marker])
    canvas.check_agreement("clean", [])
    with pytest.raises(ProbeError, match="0 markers"):
        canvas.check_agreement("dirty", [])
    with pytest.raises(ProbeError, match="1 markers"):
        canvas.check_agreement("clean", [marker])


def test_probe_category_absent_from_reports_raises():
    probes = {"Act.a": Probe("min", square), "Act.c": Probe("exact", square, also=("CntB.a",))}
    canvas.require_categories(probes, {"Act.a", "Act.c", "CntB.a"})
    with pytest.raises(ProbeError, match="'Act.c'"):
        canvas.require_categories(probes, {"Act.a", "CntB.a"})
    with pytest.raises(ProbeError, match="'CntB.a'"):
        canvas.require_categories(probes, {"Act.a", "Act.c"})


# ----------------------------------------------------------------------
# Area outlines of the metal probes
# ----------------------------------------------------------------------

def metal():
    return importlib.import_module("probe_metal")


def polygon_area(points):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))) // 2


@pytest.mark.parametrize("area", [89975, 90000, 90025, 143975, 144000, 144025])
def test_area_outline_is_exact_and_wide_enough(area):
    import klayout.db as kdb

    points = metal().outline(area, 160, 5)
    assert polygon_area(points) == area
    assert all(x % 5 == 0 and y % 5 == 0 for x, y in points)
    region = kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in points]))
    assert region.width_check(160).is_empty()


@pytest.mark.parametrize("area, words", [
    (90010, "whole number of grid squares"),
    (0, "positive"),
    (24025, "at least 160 nm wide"),
])
def test_area_outline_refuses(area, words):
    with pytest.raises(ProbeError, match=words):
        metal().outline(area, 160, 5)


def test_missing_deck_values_raise(monkeypatch, tmp_path):
    module = metal()
    monkeypatch.setattr(module, "DECK_VALUES", tmp_path / "missing.json")
    with pytest.raises(ProbeError, match="cannot read deck value M1_e_w"):
        module.deck_value("M1_e_w")
