# ----------------------------------------------------------------------
# test_cli.py  Exit status, messages and views of the command line
# ----------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import datasheet
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).parent.parent
REFUSALS = tomllib.loads((ROOT / "tests" / "cases" / "cli_refusals.toml").read_text())["case"]
WORKED = "!(D | A & (B | C))"
VIEWS = {
    "order": "order/us_oa211oi_1.json",
    "schematic": "cdl/us_oa211oi_1.cdl",
    "plan": "plan/us_oa211oi_1.json",
    "gds": "gds/us_oa211oi_1.gds",
    "lef": "lef/us_oa211oi_1.lef",
    "verilog": "verilog/us_oa211oi_1.v",
}


def run(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "usefulgatesynth", *arguments],
                          capture_output=True, text=True, cwd=folder, env=environment)


def written_files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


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


def test_missing_kit_lef_is_refused(tmp_path):
    with pytest.raises(UsefulError, match="does not exist"):
        datasheet.lef_macros(tmp_path / "nokit.lef")
