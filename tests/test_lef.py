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

from usefulgatesynth import catalog, cli, tech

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


def test_oa211oi_abstract_equals_the_released_one(oa211oi_views):
    assert oa211oi_views["lef"].read_bytes() == (ROOT / "lef" / "us_oa211oi_1.lef").read_bytes()


def test_oa211oi_pins_follow_the_schematic(oa211oi_views):
    subckt = [line.split() for line in oa211oi_views["schematic"].read_text().splitlines()
              if line.upper().startswith(".SUBCKT")]
    assert len(subckt) == 1 and subckt[0][1] == "us_oa211oi_1"
    assert pins(oa211oi_views["lef"].read_text()) == subckt[0][2:]


# ----------------------------------------------------------------------
# Repeated inputs
# ----------------------------------------------------------------------

# the second is the carry gate of the mirror adder
REPEATED = {
    "x_lit_1": "!(A&B | A&C)",
    "x_carry_1": "!(A&B | C&(A|B))",
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # The carry gate tries dozens of candidates before it routes, so every test shares one build.
    views = {}

    def build(name):
        if name not in views:
            entry = catalog.Entry(name, REPEATED[name], ("A", "B", "C"), 1, 1, "", "", "")
            _, cell_plan, paths = cli.build_cell(entry, tmp_path_factory.mktemp(name))
            views[name] = (cell_plan, paths)
        return views[name]
    return build


@pytest.fixture(scope="module", params=sorted(REPEATED))
def repeated_views(request, built):
    return built(request.param)


def port_rects(text, name):
    """Metal1 RECTs of a PIN."""
    return [tuple(value / 1000 for value in rect) for rect in layer_rects(pin_block(text, name))["Metal1"]]


def test_repeated_input_has_one_pin_in_schematic_order(repeated_views):
    _, paths = repeated_views
    subckt = [line.split() for line in paths["schematic"].read_text().splitlines()
              if line.upper().startswith(".SUBCKT")]
    assert pins(paths["lef"].read_text()) == subckt[0][2:]
    assert len(set(subckt[0][2:])) == len(subckt[0][2:])


def test_repeated_input_pin_covers_every_pad_of_its_own_net(repeated_views):
    cell_plan, paths = repeated_views
    text = paths["lef"].read_text()
    order = json.loads(paths["order"].read_text())
    leaves = [data["input"] for data in order["leaves"].values()]
    assert len(leaves) > len(set(leaves))
    runs = [leaf for index, leaf in enumerate(order["columns"])
            if index == 0 or order["leaves"][order["columns"][index - 1]]["input"] != order["leaves"][leaf]["input"]]
    assert len(cell_plan["poly_contacts"]) == len(runs)
    for name in order["inputs"]:
        rects = port_rects(text, name)
        for pad in cell_plan["poly_contacts"]:
            inside = any(x0 <= pad["x"] <= x1 and y0 <= pad["y"] <= y1 for x0, y0, x1, y1 in rects)
            assert inside == (pad["net"] == name), (name, pad)


def test_repeated_input_gate_area_counts_every_leaf(repeated_views):
    _, paths = repeated_views
    order = json.loads(paths["order"].read_text())
    text = paths["lef"].read_text()
    for name in order["inputs"]:
        devices = [device for device in order["devices"] if device["gate"] == name]
        area = sum(device["w"] * device["l"] for device in devices)
        assert antenna(text, name, "ANTENNAGATEAREA") == pytest.approx(area, abs=1e-4), name


def layer_rects(block):
    """RECTs of a PIN or OBS block by layer."""
    rects = {}
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
            rects.setdefault(layer, [])
        elif words[:1] == ["RECT"]:
            rects[layer].append(tuple(nm(float(value)) for value in words[1:5]))
    return rects


def obstruction(text):
    found = re.search(r"^  OBS$(.*?)^  END$", text, re.M | re.S)
    return found.group(1) if found else ""


def test_split_input_pin_holds_its_via1_and_metal2(repeated_views):
    cell_plan, paths = repeated_views
    text = paths["lef"].read_text()
    joined = {wire["net"] for wire in cell_plan["metal2"]}
    assert bool(joined) == (cell_plan["joins"] == "metal2")
    for name in json.loads(paths["order"].read_text())["inputs"]:
        rects = layer_rects(pin_block(text, name))
        if name not in joined:
            assert sorted(rects) == ["Metal1"], name
            continue
        assert list(rects) == ["Metal1", "Via1", "Metal2"], name
        assert rects["Metal2"] == [tuple(nm(value) for value in wire["rect"])
                                   for wire in cell_plan["metal2"] if wire["net"] == name]
        centres = sorted(((x0 + x1) // 2, (y0 + y1) // 2) for x0, y0, x1, y1 in rects["Via1"])
        assert centres == sorted((nm(via["x"]), nm(via["y"])) for via in cell_plan["vias"] if via["net"] == name)
    assert set(layer_rects(obstruction(text))) <= {"Metal1"}


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def test_no_obstruction_touches_a_pin(repeated_views):
    _, paths = repeated_views
    text = paths["lef"].read_text()
    blocked = layer_rects(obstruction(text))
    assert blocked.get("Metal1")
    for name in pins(text):
        for layer, rects in layer_rects(pin_block(text, name)).items():
            for rect in rects:
                assert not [other for other in blocked.get(layer, []) if touching(rect, other)], (name, layer, rect)


# ----------------------------------------------------------------------
# Refusals of a cell with Metal2 joins
# ----------------------------------------------------------------------

def changed_gds(paths, tmp_path, change):
    template = json.loads(TEMPLATE.read_text())
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    change(layout, layout.top_cell(), lambda name: layout.layer(*template["layers"][name]))
    out = tmp_path / "cell.gds"
    layout.write(str(out))
    return out


def test_via_from_a_pin_to_foreign_metal_is_refused(built, tmp_path):
    cell_plan, paths = built("x_carry_1")
    wire = cell_plan["metal2"][0]
    bars = [pin for pin in cell_plan["pins"] if pin["net"] != wire["net"]
            and wire["rect"][0] < pin["rect"][0] and pin["rect"][2] < wire["rect"][2]]
    assert bars, "no pin bar of another input lies under the Metal2 of %s" % wire["net"]
    x0, y0, x1, y1 = (nm(value) for value in bars[0]["rect"])
    side = nm(tech.load_rules().value("V1.a"))

    def change(layout, cell, index):
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        cell.shapes(index("Via1")).insert(kdb.Box(x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2))

    result = write_lef(changed_gds(paths, tmp_path, change), paths["schematic"], tmp_path / "cell.lef")
    assert result.returncode != 0
    assert "a Via1 of port %s joins it to metal outside its pin shapes" % wire["net"] in result.stderr
    assert not (tmp_path / "cell.lef").exists()


def test_metal2_label_off_its_pin_is_refused(built, tmp_path):
    _, paths = built("x_carry_1")

    def change(layout, cell, index):
        for shape in cell.shapes(index("Metal2.text")).each():
            shape.text = kdb.Text(shape.text.string, kdb.Trans(shape.text.trans.disp.x, 3000))

    result = write_lef(changed_gds(paths, tmp_path, change), paths["schematic"], tmp_path / "cell.lef")
    assert result.returncode != 0
    assert re.search(r"label \S+ is not on a Metal2 pin shape", result.stderr)
    assert not (tmp_path / "cell.lef").exists()


def test_metal2_of_two_ports_is_refused(built, tmp_path):
    _, paths = built("x_carry_1")

    # a loose Metal2 pin above the pin track, labelled for two inputs
    def change(layout, cell, index):
        for name in ("Metal2", "Metal2.pin"):
            cell.shapes(index(name)).insert(kdb.Box(1000, 2900, 2000, 3100))
        for port in ("A", "B"):
            cell.shapes(index("Metal2.text")).insert(kdb.Text(port, kdb.Trans(1500, 3000)))

    result = write_lef(changed_gds(paths, tmp_path, change), paths["schematic"], tmp_path / "cell.lef")
    assert result.returncode != 0
    assert re.search(r"ports (A and B|B and A) share Metal2", result.stderr)
    assert not (tmp_path / "cell.lef").exists()
