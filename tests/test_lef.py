# ----------------------------------------------------------------------
# test_lef.py  LEF abstracts written by write_lef.rb
# ----------------------------------------------------------------------
import copy
import json
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import catalog, cli

ROOT = Path(__file__).parent.parent
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"
INVERTER = tomllib.loads((ROOT / "tests" / "cases" / "lef_inv.toml").read_text())


def write_lef(gds, cdl, out):
    command = ["klayout", "-b", "-r", str(ROOT / "layout" / "write_lef.rb"),
               "-rd", "gds=%s" % gds, "-rd", "cdl=%s" % cdl,
               "-rd", "template=%s" % TEMPLATE, "-rd", "out=%s" % out]
    return subprocess.run(command, capture_output=True, text=True)


def nm(value):
    return round(value * 1000)


def pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def pin_block(text, name):
    found = re.search(r"^  PIN %s$(.*?)^  END %s$" % (name, name), text, re.M | re.S)
    assert found, "no PIN %s" % name
    return found.group(1)


def antenna(text, name, kind):
    found = re.findall(r"%s ([0-9.]+) LAYER Metal1 ;" % kind, pin_block(text, name))
    assert len(found) <= 1
    return float(found[0]) if found else None


# ----------------------------------------------------------------------
# Small inverter
# ----------------------------------------------------------------------

def build_gds(case, path):
    layers = json.loads(TEMPLATE.read_text())["layers"]
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for shape in case["shapes"]:
        x0, y0, x1, y1 = (nm(value) for value in shape["rect"])
        cell.shapes(layout.layer(*layers[shape["layer"]])).insert(kdb.Box(x0, y0, x1, y1))
    text_layer = layout.layer(*layers["Metal1.text"])
    for label in case["labels"]:
        x, y = (nm(value) for value in label["at"])
        cell.shapes(text_layer).insert(kdb.Text(label["text"], kdb.Trans(x, y)))
    layout.write(str(path))
    return path


def write_cdl(case, path, ports=None, cell=None):
    lines = ["* %s for the LEF writer tests" % case["cell"],
             ".SUBCKT %s %s" % (cell or case["cell"], " ".join(ports or case["ports"])),
             "*.PININFO " + case["pininfo"]]
    lines += case["devices"] + [".ENDS", ""]
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("ports", [["Y", "A", "VDD", "VSS"], ["VSS", "VDD", "A", "Y"]],
                         ids=["output_first", "rails_first"])
def test_inverter_abstract(tmp_path, ports):
    gds = build_gds(INVERTER, tmp_path / "cell.gds")
    cdl = write_cdl(INVERTER, tmp_path / "cell.cdl", ports=ports)
    result = write_lef(gds, cdl, tmp_path / "cell.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "cell.lef").read_text()

    assert pins(text) == ports
    assert "MACRO lef_inv_1" in text
    assert "SIZE 1.44 BY 3.78 ;" in text
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "Y")

    hand = INVERTER["antenna"]
    assert antenna(text, "A", "ANTENNAGATEAREA") == pytest.approx(hand["A"], abs=5e-5)
    assert antenna(text, "Y", "ANTENNADIFFAREA") == pytest.approx(hand["Y"], abs=5e-5)
    assert antenna(text, "A", "ANTENNADIFFAREA") is None
    assert antenna(text, "Y", "ANTENNAGATEAREA") is None
    for rail in ("VDD", "VSS"):
        assert antenna(text, rail, "ANTENNAGATEAREA") is None
        assert antenna(text, rail, "ANTENNADIFFAREA") is None


def label_off_pin(case):
    for label in case["labels"]:
        if label["text"] == "Y":
            label["at"] = case["off_pin"]


def label_missing(case):
    case["labels"] = [label for label in case["labels"] if label["text"] != "A"]


@pytest.mark.parametrize("change, cell, words", [
    (label_off_pin, None, "label Y is not on a Metal1 pin shape"),
    (label_missing, None, "port A has no label"),
    (None, "lef_other_1", "has no .SUBCKT lef_inv_1"),
], ids=["label_off_pin", "port_without_label", "cdl_without_cell"])
def test_inverter_refusals(tmp_path, change, cell, words):
    case = copy.deepcopy(INVERTER)
    if change:
        change(case)
    gds = build_gds(case, tmp_path / "cell.gds")
    cdl = write_cdl(case, tmp_path / "cell.cdl", cell=cell)
    result = write_lef(gds, cdl, tmp_path / "cell.lef")
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "cell.lef").exists()


def test_directions_come_from_the_cells_own_pininfo(tmp_path):
    # A library CDL holds other cells, and the one after this cell swaps A and Y.
    gds = build_gds(INVERTER, tmp_path / "cell.gds")
    cdl = write_cdl(INVERTER, tmp_path / "cell.cdl")
    other = [".SUBCKT lef_buf_1 A Y VDD VSS", "*.PININFO A:O Y:I VDD:B VSS:B", ".ENDS", ""]
    cdl.write_text(cdl.read_text() + "\n".join(other))
    result = write_lef(gds, cdl, tmp_path / "cell.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "cell.lef").read_text()
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "Y")
    assert antenna(text, "A", "ANTENNAGATEAREA") == pytest.approx(INVERTER["antenna"]["A"], abs=5e-5)


# ----------------------------------------------------------------------
# us_oa211oi_1
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def oa211oi_views(tmp_path_factory):
    entry = catalog.find(catalog.load(ROOT / "cells" / "catalog.toml"), "us_oa211oi_1")
    _, _, paths = cli.build_cell(entry, tmp_path_factory.mktemp("views"))
    return paths


def test_oa211oi_gate_areas(oa211oi_views):
    order = json.loads(oa211oi_views["order"].read_text())
    text = oa211oi_views["lef"].read_text()
    length = 0.13
    for name in order["inputs"]:
        devices = [device for device in order["devices"] if device["gate"] == name]
        assert {device["type"] for device in devices} == {"nmos", "pmos"}
        assert {device["l"] for device in devices} == {length}
        width = sum(device["w"] for device in devices)
        assert antenna(text, name, "ANTENNAGATEAREA") == pytest.approx(width * length, abs=1e-4), name
    assert antenna(text, order["output"], "ANTENNADIFFAREA") > 0


def test_oa211oi_pins_follow_the_schematic(oa211oi_views):
    subckt = [line.split() for line in oa211oi_views["schematic"].read_text().splitlines()
              if line.upper().startswith(".SUBCKT")]
    assert len(subckt) == 1 and subckt[0][1] == "us_oa211oi_1"
    assert pins(oa211oi_views["lef"].read_text()) == subckt[0][2:]
