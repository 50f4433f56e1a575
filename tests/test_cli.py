# ----------------------------------------------------------------------
# test_cli.py  Exit status, messages and views of the command line
# ----------------------------------------------------------------------
import hashlib
import importlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import cli, datasheet, ordering
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse

ROOT = Path(__file__).parent.parent
REFUSALS = tomllib.loads((ROOT / "tests" / "cases" / "cli_refusals.toml").read_text())["case"]
REQUESTS = tomllib.loads((ROOT / "tests" / "cases" / "cli_requests.toml").read_text())["case"]
LIMITS = tomllib.loads((ROOT / "tests" / "cases" / "cli_limits.toml").read_text())["case"]
KIT = tomllib.loads((ROOT / "tests" / "cases" / "sizing_kit.toml").read_text())
WORKED = "!(D | A & (B | C))"
VIEWS = {
    "order": "order/us_oa211oi_1.json",
    "schematic": "cdl/us_oa211oi_1.cdl",
    "plan": "plan/us_oa211oi_1.json",
    "gds": "gds/us_oa211oi_1.gds",
    "lef": "lef/us_oa211oi_1.lef",
    "qa": "qa/us_oa211oi_1.json",
    "verilog": "verilog/us_oa211oi_1.v",
}


def run(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "usefulgatesynth", *arguments],
                          capture_output=True, text=True, cwd=folder, env=environment)


def written_files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def run_here(folder, monkeypatch, capsys, *arguments):
    """The command line run in this process, for refusals that need no drawing."""
    monkeypatch.chdir(folder)
    status = cli.main(list(arguments))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def snapshot(folder):
    """Every file and folder under folder, files with their SHA-256."""
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            if path.is_file() else "folder" for path in folder.rglob("*")}


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", REFUSALS, ids=[case["label"] for case in REFUSALS])
def test_expression_refusal_exits_2(tmp_path, case):
    out = tmp_path / "out"
    out.mkdir()
    result = run(tmp_path, "cell", "--expr", case["text"], "--drive", "1",
                 "--name", "us_refused_1", "--out", str(out))
    assert result.returncode == 2, result.stderr
    assert "column %d:" % case["column"] in result.stderr
    for words in case["words"]:
        assert words in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
    assert written_files(tmp_path) == []


def test_build_of_an_unknown_cell_exits_2(tmp_path):
    result = run(tmp_path, "build", "us_nokit_1", "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "us_nokit_1" in result.stderr and "not in the catalogue" in result.stderr
    assert written_files(tmp_path) == []


def damaged_catalogue(tmp_path):
    text = (ROOT / "cells" / "catalog.toml").read_text()
    entry = text.index('name       = "us_o22ai_1"')
    drive = text.index("drive      = 1", entry)
    path = tmp_path / "catalog.toml"
    path.write_text(text[:drive] + 'drive      = "one"' + text[drive + len("drive      = 1"):])
    return path


def test_build_with_a_garbled_catalogue_exits_2(tmp_path):
    catalogue = damaged_catalogue(tmp_path)
    result = run(tmp_path, "build", "us_oa211oi_1", "--catalog", str(catalogue),
                 "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "us_o22ai_1" in result.stderr and "'drive' must be a positive integer" in result.stderr
    assert "Traceback" not in result.stderr
    assert written_files(tmp_path) == ["catalog.toml"]


def test_build_with_a_missing_catalogue_exits_2(tmp_path):
    result = run(tmp_path, "build", "us_oa211oi_1", "--catalog", str(tmp_path / "absent.toml"),
                 "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "no such catalogue" in result.stderr
    assert written_files(tmp_path) == []


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

def test_cell_writes_every_view_and_a_summary(tmp_path):
    out = tmp_path / "out"
    result = run(tmp_path, "cell", "--expr", WORKED, "--drive", "1", "--name", "us_oa211oi_1",
                 "--inputs", "A B C D", "--out", str(out))
    assert result.returncode == 0, result.stderr
    listed = sorted(str(Path(line.split()[-1]).relative_to(out)) for line in result.stdout.splitlines()[1:])
    assert written_files(out) == listed
    assert set(VIEWS.values()) <= set(listed)
    for view in VIEWS.values():
        assert (out / view).stat().st_size > 0, view
    assert sorted(path.name for path in out.iterdir()) == ["cdl", "doc", "gds", "lef", "order", "plan", "qa", "verilog"]

    order = json.loads((out / VIEWS["order"]).read_text())
    cell_plan = json.loads((out / VIEWS["plan"]).read_text())
    template = json.loads((ROOT / "tech" / "sg13g2_template.json").read_text())
    site = round(template["site"]["width"] * 1000)
    width = round(cell_plan["width"] * 1000)
    assert width % site == 0
    gate_order = list(dict.fromkeys(order["columns"]))
    assert cell_plan["columns"] == order["columns"]
    fingers = [(leaf, order["leaves"][leaf]["fingers"]) for leaf in gate_order]
    breaks = {side: sum(len(gap) == 2 for gap in order["gaps"][side]) for side in ("n", "p")}
    assert sum(order["leaves"][leaf]["fingers"] for leaf in gate_order) == len(order["columns"])

    summary = result.stdout.splitlines()[0]
    assert summary.startswith("us_oa211oi_1: %d sites (" % (width // site))
    assert "gate order %s," % " ".join(gate_order) in summary
    counts = re.search(r"fingers ([^,]*),", summary).group(1).split()
    assert len(counts) == len(fingers)
    for text, (leaf, count) in zip(counts, fingers):
        assert re.fullmatch(r"%s:?%d" % (leaf, count), text), (text, leaf, count)
    assert summary.endswith("breaks nMOS %d pMOS %d" % (breaks["n"], breaks["p"]))

    layout = kdb.Layout()
    layout.read(str(out / VIEWS["gds"]))
    assert [cell.name for cell in layout.top_cells()] == ["us_oa211oi_1"]
    assert "MACRO us_oa211oi_1" in (out / VIEWS["lef"]).read_text()
    assert ".SUBCKT us_oa211oi_1 Y A B C D VDD VSS" in (out / VIEWS["schematic"]).read_text()
    assert "module us_oa211oi_1" in (out / VIEWS["verilog"]).read_text()


def test_missing_klayout_is_a_clear_refusal(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "usefulgatesynth", "build", "us_oa211oi_1", "--out", str(tmp_path / "out")],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "klayout is not on PATH" in result.stderr
    assert not (tmp_path / "out" / "gds").exists()


def test_missing_track_file_is_a_clear_refusal(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "usefulgatesynth", "build", "us_oa211oi_1", "--out", str(tmp_path / "out")],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "make_tracks.tcl does not exist; set FLOW_HOME" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out" / "gds").exists()


def test_failing_pin_is_built_and_reported(tmp_path):
    result = run(tmp_path, "build", "x_carry_1", "--catalog", str(ROOT / "tests" / "cases" / "repeated_inputs.toml"),
                 "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert "qa: x_carry_1: pin B has no Metal2 access point" in result.stderr
    report = json.loads((tmp_path / "out" / "qa" / "x_carry_1.json").read_text())
    assert report["pass"] is False
    sheet = (tmp_path / "out" / "doc" / "cells" / "x_carry_1.md").read_text()
    assert "The QA deck fails the cell: pin B has no Metal2 access point" in sheet


def test_missing_kit_lef_is_refused(tmp_path):
    with pytest.raises(UsefulError, match="does not exist"):
        datasheet.lef_macros(tmp_path / "nokit.lef")


def test_datasheet_lef_reader_skips_property_definitions():
    macros = datasheet.lef_macros(ROOT / "tests" / "cases" / "names_kit.lef")
    assert sorted(macros) == ["sg13g2_inv_1", "sg13g2_nand2_1"]
    assert macros["sg13g2_nand2_1"]["size"] == (1.44, 3.78)


@pytest.mark.parametrize("line", ["SIZE 1.44 3.78 ;", "SIZE 1.44 BY ;", "SIZE wide BY 3.78 ;"])
def test_datasheet_lef_reader_refuses_a_garbled_size(tmp_path, line):
    text = (ROOT / "tests" / "cases" / "names_kit.lef").read_text().replace("SIZE 1.44 BY 3.78 ;", line)
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    with pytest.raises(UsefulError, match="line [0-9]+: cannot read 'SIZE"):
        datasheet.lef_macros(path)


# ----------------------------------------------------------------------
# Names and options
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", REQUESTS, ids=[case["label"] for case in REQUESTS])
def test_cell_request_refusal_exits_2(tmp_path, monkeypatch, capsys, case):
    status, stdout, stderr = run_here(tmp_path, monkeypatch, capsys, "cell", *case["arguments"],
                                      "--out", str(tmp_path / "out"))
    assert status == 2, stderr
    assert stderr.startswith("usefulgatesynth: ") and stderr.count("usefulgatesynth") == 1
    for words in case["words"]:
        assert words in stderr
    assert stdout == ""
    assert list(tmp_path.iterdir()) == []


def request(*arguments):
    return cli.cell_request(cli.make_parser().parse_args(["cell", *arguments]))


def test_requests_just_inside_the_limits_pass():
    assert request("--expr", "!(A & B)", "--drive", "4", "--name", "us_nand2_4").drive == 4
    assert request("--expr", "!(A & B)", "--drive", "1", "--name", "us_nand2_1x").drive == 1
    assert request("--expr", "!(A & B)", "--rows", "2", "--name", "us_nand2_2x").rows == 2
    nand6 = request("--expr", "!(A & B & C & D & E & F)", "--name", "us_nand6_1x")
    assert nand6.inputs == ("A", "B", "C", "D", "E", "F")
    assert request("--expr", "!(N & P1A | YB)", "--late", "YB", "--name", "us_nets_1").late == "YB"


def test_request_equal_to_a_catalogue_cell_takes_its_entry():
    entry = request("--expr", "!(D|A&(B|C))", "--inputs", "A B C D", "--name", "us_oa211oi_1")
    assert (entry.expression, entry.nearest) == ("!(D | A & (B | C))", "sg13g2_a21oi_1")


def test_argument_error_has_one_prefix(tmp_path):
    result = run(tmp_path, "cell", "--expr", "!(A & B)", "--name", "us_nand2_1x", "--drive", "x")
    assert result.returncode == 2
    assert result.stderr == "usefulgatesynth cell: argument --drive: invalid int value: 'x'\n"
    result = run(tmp_path)
    assert result.returncode == 2
    assert result.stderr == "usefulgatesynth: the following arguments are required: command\n"
    assert written_files(tmp_path) == []


# ----------------------------------------------------------------------
# Size limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", LIMITS, ids=[case["label"] for case in LIMITS])
def test_limit_refusal_exits_2(tmp_path, case):
    result = run(tmp_path, "cell", *case["arguments"], "--out", str(tmp_path / "out"))
    assert result.returncode == 2, result.stderr
    for words in case["words"]:
        assert words in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_size_just_inside_each_limit_passes():
    assert ordering.check_size(parse("!(A & B & C & D & E & F)")) == 720
    assert ordering.check_size(parse("!(A & B & C & D & E & F)"), late="F") == 120
    assert ordering.check_size(parse("!(A & B | C & (A | B))")) == 16
    assert ordering.check_size(parse("!(A & B | C & D | E & A)")) == 48
    assert ordering.check_size(parse("!((A | B | C) & D | A & B & C)")) == 144


def test_size_just_past_each_limit_fails(monkeypatch):
    with pytest.raises(ordering.OrderError, match="8 input occurrences.*limit is 7"):
        ordering.check_size(parse("!(A & B | C & D | E & F | A & B)"))
    with pytest.raises(ordering.OrderError, match="1440 combinations of series orders; the limit is 720"):
        ordering.check_size(parse("!(A & B & C & D & E & F | A)"))
    with pytest.raises(ordering.OrderError, match="has 7 inputs.*limit is 6"):
        ordering.check_size(parse("!(A & B & C & D & E & F & G)"))
    monkeypatch.setattr(ordering, "COMBINATION_LIMIT", 719)
    with pytest.raises(ordering.OrderError, match="720 combinations of series orders; the limit is 719"):
        ordering.check_size(parse("!(A & B & C & D & E & F)"))
    assert ordering.check_size(parse("!(A & B & C & D & E & F)"), late="A") == 120


def test_order_cell_refuses_before_sizing(monkeypatch):
    def never(*arguments, **options):
        raise AssertionError("sized a gate past the limits")

    monkeypatch.setattr(ordering, "size", never)
    entry = cli.catalog.Entry("us_big_1", "!(A & B | C & D | E & F | A & B)", ("A", "B", "C", "D", "E", "F"),
                              1, 1, "", "", "")
    with pytest.raises(ordering.OrderError, match="8 input occurrences"):
        ordering.order_cell(entry, **KIT)


def test_order_entry_passes_the_rule_table_and_template(monkeypatch):
    # every value moved off the kit's, so a constant in the product shows
    passed = {}
    monkeypatch.setattr(ordering, "order_cell", lambda entry, **values: passed.update(values))
    rules, template, bands = cli.technology()
    table = {"grid": 0.001, "rules": json.loads(json.dumps(rules.entries))}
    for name, value in (("Gat.a", 0.133), ("Cnt.a", 0.161), ("Cnt.c", 0.072)):
        table["rules"][name]["value"] = value
    changed = json.loads(json.dumps(template))
    changed["inv_1"].update(wn=0.745, wp=1.125)
    entry = cli.catalog.find(cli.catalog.load(cli.CATALOG), "us_oa211oi_1")
    cli.order_entry(entry, cli.tech.Rules(table), changed, bands)
    assert passed["bands"] is bands
    assert passed["inv"] == {"n": 0.745, "p": 1.125}
    assert (passed["length"], passed["grid"]) == (0.133, 0.001)
    assert round(passed["floor"] * 1000) == 161 + 2 * 72


@pytest.mark.parametrize("key", ["wn", "wp"])
def test_template_without_an_inverter_width_is_refused(key):
    rules, template, bands = cli.technology()
    changed = json.loads(json.dumps(template))
    del changed["inv_1"][key]
    with pytest.raises(UsefulError, match="cell template has no inv_1.%s" % key):
        cli.sizing_values(rules, changed, bands)
    del changed["inv_1"]
    with pytest.raises(UsefulError, match="cell template has no inv_1"):
        cli.sizing_values(rules, changed, bands)


def test_rule_table_without_gat_a_is_refused():
    rules, template, bands = cli.technology()
    table = {"grid": rules.grid, "rules": {name: entry for name, entry in rules.entries.items() if name != "Gat.a"}}
    with pytest.raises(UsefulError, match="rule Gat.a is not in the rule table"):
        cli.sizing_values(cli.tech.Rules(table), template, bands)


def test_double_height_cell_builds_on_the_double_site(tmp_path):
    result = run(tmp_path, "cell", "--expr", "!(A & B)", "--rows", "2", "--name", "us_nand2_2r",
                 "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    lef = (tmp_path / "out" / "lef" / "us_nand2_2r.lef").read_text()
    assert "SITE us_DoubleSite ;" in lef and " BY 7.56 ;" in lef
    assert "LAYER Metal2 ;" in lef.split("PIN Y")[1].split("END Y")[0]


def test_double_height_without_its_template_is_refused_before_the_search(tmp_path, monkeypatch, capsys):
    searched = []
    monkeypatch.setattr(ordering, "choose", lambda *arguments, **options: searched.append(1))
    monkeypatch.setattr(cli, "DOUBLE", tmp_path / "missing.json")
    status, stdout, stderr = run_here(tmp_path, monkeypatch, capsys, "cell", "--expr", "!(A & B & C & D & E & F)",
                                      "--rows", "2", "--name", "us_nand6_2", "--out", str(tmp_path / "out"))
    assert status == 2
    assert "double-height template" in stderr and "missing.json" in stderr and stdout == ""
    assert searched == []
    assert sorted(path.name for path in tmp_path.iterdir()) == []


# ----------------------------------------------------------------------
# Output folder and catalogue files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("where, words", [
    ("file", "is a file"),
    ("file/views", "lies under the file"),
    ("/proc/usefulgatesynth", "cannot use /proc/usefulgatesynth as the output folder"),
])
def test_unusable_output_folder_is_refused_before_drawing(tmp_path, where, words):
    (tmp_path / "file").write_text("not a folder\n")
    # without klayout on PATH a check made after drawing would report klayout instead
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "usefulgatesynth", "cell", "--expr", WORKED, "--name", "us_oa211oi_5",
         "--out", where], capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert result.returncode == 2, result.stderr
    assert words in result.stderr and "Traceback" not in result.stderr
    assert written_files(tmp_path) == ["file"]
    assert (tmp_path / "file").read_text() == "not a folder\n"


def test_refusal_after_making_the_output_folder_removes_it(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "usefulgatesynth", "cell", "--expr", "!(A & B)", "--name", "us_nand2_1x",
         "--out", "new/views"], capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert result.returncode == 2
    assert "klayout is not on PATH" in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("catalogue, words", [
    (".", "a folder, not a catalogue file"),
    ("tests/cases/catalog_latin1.toml", "not UTF-8 text"),
])
def test_unreadable_catalogue_exits_2(tmp_path, catalogue, words):
    result = run(tmp_path, "build", "us_nand2_1", "--catalog", str(ROOT / catalogue), "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert words in result.stderr and "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------
# Refusals leave an earlier build alone
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def earlier_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("earlier")
    result = run(folder, "build", "us_oa211oi_1")
    assert result.returncode == 0, result.stderr
    return folder / "build"


def copy_of(earlier_build, tmp_path):
    shutil.copytree(earlier_build, tmp_path / "build")
    before = snapshot(tmp_path / "build")
    assert set(VIEWS.values()) <= set(before)
    return before


def test_missing_nearest_kit_cell_leaves_build_unchanged(tmp_path, earlier_build):
    before = copy_of(earlier_build, tmp_path)
    text = (ROOT / "cells" / "catalog.toml").read_text()
    (tmp_path / "catalog.toml").write_text(text.replace('"sg13g2_a21oi_1"', '"sg13g2_nothere_1"', 1))
    result = run(tmp_path, "build", "us_oa211oi_1", "--catalog", "catalog.toml")
    assert result.returncode == 2
    assert "sg13g2_nothere_1" in result.stderr and "Traceback" not in result.stderr
    assert snapshot(tmp_path / "build") == before


def test_missing_kit_leaves_build_unchanged(tmp_path, earlier_build):
    before = copy_of(earlier_build, tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT="/nonexistent")
    result = subprocess.run([sys.executable, "-m", "usefulgatesynth", "build", "us_oa211oi_1"],
                            capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert result.returncode == 2
    assert "kit LEF /nonexistent/ihp-sg13g2/" in result.stderr and "does not exist" in result.stderr
    assert snapshot(tmp_path / "build") == before


def test_failure_after_drawing_leaves_build_unchanged(tmp_path, earlier_build, monkeypatch, capsys):
    before = copy_of(earlier_build, tmp_path)

    def fail(*arguments, **options):
        raise UsefulError("datasheet refused")

    monkeypatch.setattr(datasheet, "render", fail)
    status, stdout, stderr = run_here(tmp_path, monkeypatch, capsys, "build", "us_oa211oi_1")
    assert status == 2 and "datasheet refused" in stderr
    assert snapshot(tmp_path / "build") == before


# ----------------------------------------------------------------------
# Install
# ----------------------------------------------------------------------

def test_runs_from_any_folder(tmp_path):
    result = run(tmp_path, "--help")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage: usefulgatesynth")
    assert list(tmp_path.iterdir()) == []


def test_console_script_is_the_command_line():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    module, function = project["project"]["scripts"]["usefulgatesynth"].split(":")
    assert getattr(importlib.import_module(module), function) is cli.main
    assert "$(PYTHON) -m pip install --quiet -e ." in (ROOT / "Makefile").read_text()
