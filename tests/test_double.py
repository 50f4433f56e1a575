# ----------------------------------------------------------------------
# test_double.py  Double-height template, mirrored plans and cells
# ----------------------------------------------------------------------
import copy
import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import catalog, cli, double, plan, tech
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import generated_json

ROOT = Path(__file__).parent.parent
RULES = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"
DOUBLE = ROOT / "tech" / "sg13g2_template_double.json"
SITES = ROOT / "lef" / "us_sites.lef"
CATALOG = ROOT / "cells" / "catalog.toml"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TRACKS = FLOW_HOME / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"

nm = plan.nm


@pytest.fixture(scope="module")
def rules():
    return tech.load_rules(RULES)


@pytest.fixture(scope="module")
def single():
    return tech.load_template(TEMPLATE)


@pytest.fixture(scope="module")
def derived(single, rules):
    return double.derive(single, rules)


# ======================================================================
# Template
# ======================================================================

def test_rails_and_tie_strips(derived):
    rails = [(rail["net"], nm(rail["y"])) for rail in derived["rail"]["rails"]]
    assert rails == [("VSS", 0), ("VDD", 3780), ("VSS", 7560)]
    assert nm(derived["mirror_y"]) == 3780

    # full substrate ties under the outer rails, NWell ties at the ends of the middle one
    strips = derived["ties"]["strips"]
    assert [(strip["net"], strip["span"]) for strip in strips] == [
        ("VSS", "full"), ("VDD", "ends"), ("VSS", "full")]
    for strip, (_, y) in zip(strips, rails):
        assert nm(strip["activ_y_low"]) + nm(strip["activ_y_high"]) == 2 * y


def test_bands_mirror_about_the_middle_rail(derived):
    bands = {side: [[nm(edge) for edge in band] for band in derived["bands"][side]] for side in ("n", "p")}
    (n_low, n_high), (p_low, p_high) = bands["n"], bands["p"]
    assert n_low[1] < p_low[0] and p_low[1] < 3780 < p_high[0] and p_high[1] < n_high[0]
    assert n_high == [7560 - n_low[1], 7560 - n_low[0]]
    assert p_high == [7560 - p_low[1], 7560 - p_low[0]]


def test_one_nwell_over_both_pmos_bands_and_the_middle_rail(derived, rules):
    well = derived["nwell"]
    assert isinstance(well, dict)
    low, high = nm(well["y_low"]), nm(well["y_high"])
    rail_half = nm(derived["rail"]["width"]) // 2
    (n_low, n_high), (p_low, p_high) = derived["bands"]["n"], derived["bands"]["p"]
    assert low <= nm(p_low[0]) and high >= nm(p_high[1])
    assert low < 3780 - rail_half and high > 3780 + rail_half
    assert low - nm(n_low[1]) >= nm(rules.value("NW.d")) and nm(n_high[0]) - high >= nm(rules.value("NW.d"))


def test_end_tie_meets_act_d_and_encloses_its_contact(derived, rules):
    ties = derived["ties"]
    strip = ties["strips"][1]
    length = nm(ties["end_length"])
    height = nm(strip["activ_y_high"]) - nm(strip["activ_y_low"])
    grid = nm(rules.grid)
    area = round(rules.value("Act.d") * 1e6)
    assert length % grid == 0
    assert length * height >= area
    assert (length - grid) * height < area

    # Cnt.c on every side of the one contact
    enclosure = nm(rules.value("Cnt.c"))
    centre, size = nm(ties["contact_offset"]), nm(ties["contact_size"])
    assert centre - size // 2 >= enclosure
    assert length - (centre + size // 2) >= enclosure
    assert height - size >= 2 * enclosure


def test_site(derived):
    assert derived["site"] == {"name": "us_DoubleSite", "width": 0.48, "height": 7.56,
                               "symmetry": "X Y", "class": "CORE"}


def test_committed_template_is_current(tmp_path):
    out = tmp_path / "double.json"
    double.generate(TEMPLATE, RULES, out)
    assert DOUBLE.read_text() == out.read_text()


@pytest.mark.parametrize("key, value", [
    ("well", (3.635, 3.935)),
    ("well", (3.63, 3.935)),
    ("well", (3.625, 3.93)),
    ("vdd_y", 3.785),
    ("vdd_y", 3.775),
    ("vss_y", 0.005),
])
def test_single_template_off_the_mirror_refused(single, rules, key, value):
    changed = copy.deepcopy(single)
    if key == "well":
        changed["ties"]["well"].update(activ_y_low=value[0], activ_y_high=value[1])
    else:
        changed["rail"][key] = value
    with pytest.raises(double.DoubleError):
        double.derive(changed, rules)


def test_load_refuses_the_single_template():
    with pytest.raises(UsefulError, match="not a generated double-height template"):
        double.load(TEMPLATE)


@pytest.mark.parametrize("body, words", [
    ("rows_1", "is not a double-height template"),
    ("no_row", "is not a double-height template"),
    ("garbled", "not valid JSON"),
    ("missing", "cannot read"),
])
def test_load_refuses_other_files(tmp_path, derived, body, words):
    path = tmp_path / "double.json"
    if body == "rows_1":
        path.write_text(generated_json(double.GENERATOR, dict(derived, rows=1)))
    elif body == "no_row":
        path.write_text(generated_json(double.GENERATOR, {key: value for key, value in derived.items()
                                                          if key != "row"}))
    elif body == "garbled":
        path.write_text(generated_json(double.GENERATOR, derived)[:-40])
    with pytest.raises(UsefulError, match=words):
        double.load(path)


# ======================================================================
# Site LEF
# ======================================================================

def test_site_lef_is_current():
    assert SITES.read_text() == double.site_lef(double.load(DOUBLE))


def test_site_lef_matches_the_template():
    text = SITES.read_text()
    site = double.load(DOUBLE)["site"]
    assert re.findall(r"^SITE (\S+)$", text, re.M) == [site["name"]]
    assert re.findall(r"^END (\S+)$", text, re.M) == [site["name"], "LIBRARY"]
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert (nm(float(size.group(1))), nm(float(size.group(2)))) == (nm(site["width"]), nm(site["height"]))
    assert re.search(r"^  SYMMETRY (.+) ;$", text, re.M).group(1) == site["symmetry"]
    assert re.search(r"^  CLASS (\S+) ;$", text, re.M).group(1) == site["class"]


# ======================================================================
# Mirrored plan
# ======================================================================

# lower half of a three-input NAND, in um
HALF = {
    "activ": [{"type": "n", "rect": [0.43, 0.48, 2.66, 1.22]},
              {"type": "p", "rect": [0.43, 2.06, 2.66, 3.3]}],
    "gates": [{"input": "A", "x": 0.945, "y0": 0.3, "y1": 3.48},
              {"input": "B", "x": 1.455, "y0": 0.3, "y1": 3.48},
              {"input": "C", "x": 1.965, "y0": 0.3, "y1": 3.48}],
    "poly_straps": [],
    "poly_contacts": [{"leaves": ["A"], "net": "A", "x": 0.945, "y": 1.75},
                      {"leaves": ["B"], "net": "B", "x": 1.455, "y": 1.75},
                      {"leaves": ["C"], "net": "C", "x": 1.965, "y": 1.75}],
    "activ_contacts": [{"net": "Y", "side": "n", "x": 0.69, "y": 0.86},
                       {"net": "n1", "side": "n", "x": 1.2, "y": 0.86},
                       {"net": "n2", "side": "n", "x": 1.71, "y": 0.86},
                       {"net": "VSS", "side": "n", "x": 2.22, "y": 0.86},
                       {"net": "VDD", "side": "p", "x": 0.69, "y": 2.92},
                       {"net": "Y", "side": "p", "x": 1.2, "y": 2.92},
                       {"net": "VDD", "side": "p", "x": 1.71, "y": 2.92},
                       {"net": "Y", "side": "p", "x": 2.22, "y": 2.92}],
    "metal1": [{"net": "VSS", "from": [2.22, 0.0], "to": [2.22, 0.86]},
               {"net": "VDD", "from": [0.69, 2.92], "to": [0.69, 3.78]},
               {"net": "VDD", "from": [1.71, 2.92], "to": [1.71, 3.78]},
               {"net": "n1", "from": [1.2, 0.86], "to": [1.2, 1.2]},
               {"net": "Y", "from": [0.69, 0.86], "to": [0.69, 2.58]},
               {"net": "Y", "from": [0.69, 2.58], "to": [2.22, 2.58]},
               {"net": "Y", "from": [1.2, 2.92], "to": [1.2, 2.58]},
               {"net": "Y", "from": [2.22, 2.92], "to": [2.22, 2.58]},
               {"net": "A", "from": [0.945, 1.75], "to": [1.455, 1.75]}],
    "pins": [{"net": "Y", "rect": [0.43, 1.605, 1.1, 1.895]},
             {"net": "A", "rect": [1.2, 1.605, 1.35, 1.895]},
             {"net": "B", "rect": [1.62, 1.605, 1.77, 1.895]},
             {"net": "C", "rect": [2.13, 1.605, 2.28, 1.895]}],
    "metal2": [],
    "vias": [],
}

ORDER = {
    "inputs": ["A", "B", "C"],
    "output": "Y",
    "leaves": {"A": {"n": {"nets": ["Y", "n1"]}, "p": {"nets": ["Y", "VDD"]}},
               "B": {"n": {"nets": ["n1", "n2"]}, "p": {"nets": ["Y", "VDD"]}},
               "C": {"n": {"nets": ["n2", "VSS"]}, "p": {"nets": ["Y", "VDD"]}}},
}

BOTH = {"n": 2, "p": 2}


@pytest.fixture(scope="module")
def dims(rules):
    template = double.load(DOUBLE)
    bands = tech.bands(rules, template["row"])
    return plan.Dimensions(rules, template["row"], bands, end_tie=nm(template["ties"]["end_length"]))


def mirrored(dims, half=HALF, copies=BOTH):
    return double.mirror_plan(copy.deepcopy(half), ORDER, double.load(DOUBLE), dict(copies), dims)


def flip(y):
    return round(7.56 - y, 3)


def upper(items, key="y"):
    return [item for item in items if item[key] > 3.78]


def wire_top(wire):
    return max(wire["from"][1], wire["to"][1])


def test_upper_half_is_the_mirror(dims):
    result = mirrored(dims)
    renamed = {"n1": "n3", "n2": "n4"}
    assert [item["rect"] for item in result["activ"][2:]] == [
        [x0, flip(y1), x1, flip(y0)] for x0, y0, x1, y1 in (item["rect"] for item in HALF["activ"])]
    assert result["activ_contacts"][len(HALF["activ_contacts"]):] == [
        dict(item, y=flip(item["y"]), net=renamed.get(item["net"], item["net"])) for item in HALF["activ_contacts"]]
    assert result["metal1"][len(HALF["metal1"]):] == [
        dict(wire, net=renamed.get(wire["net"], wire["net"]),
             **{"from": [wire["from"][0], flip(wire["from"][1])], "to": [wire["to"][0], flip(wire["to"][1])]})
        for wire in HALF["metal1"] if wire["net"] != "A"]


def test_inputs_stay_in_the_lower_half(dims):
    result = mirrored(dims)
    assert result["poly_contacts"] == HALF["poly_contacts"]
    assert result["poly_straps"] == HALF["poly_straps"]
    assert all(wire_top(wire) < 3.78 for wire in result["metal1"] if wire["net"] in ORDER["inputs"])
    assert [pin["net"] for pin in result["pins"] if pin["rect"][1] > 3.78] == ["Y"]


def test_gates_run_through_both_halves(dims):
    result = mirrored(dims)
    assert [(gate["y0"], gate["y1"]) for gate in result["gates"]] == [(0.3, 7.26)] * 3


@pytest.mark.parametrize("copies, dropped, rail", [
    ({"n": 2, "p": 1}, "p", "VDD"),
    ({"n": 1, "p": 2}, "n", "VSS"),
])
def test_network_drawn_once_leaves_the_upper_half(dims, copies, dropped, rail):
    result = mirrored(dims, copies=copies)
    kept = "n" if dropped == "p" else "p"
    assert [item["type"] for item in result["activ"] if item["rect"][1] > 3.78] == [kept]
    assert {item["side"] for item in upper(result["activ_contacts"])} == {kept}
    assert not [wire for wire in result["metal1"] if wire["net"] == rail and wire_top(wire) > 3.78]
    assert result["copies"] == copies


def test_nmos_drawn_once_has_no_upper_internal_nets(dims):
    result = mirrored(dims, copies={"n": 1, "p": 2})
    nets = {item["net"] for item in upper(result["activ_contacts"])}
    nets |= {wire["net"] for wire in result["metal1"] if wire_top(wire) > 3.78}
    assert not {net for net in nets if re.fullmatch(r"n\d+", net)}


def test_strap_joins_the_two_output_bars(dims):
    result = mirrored(dims)
    bars = [pin["rect"] for pin in result["pins"] if pin["net"] == "Y"]
    assert bars == [HALF["pins"][0]["rect"], [0.43, flip(1.895), 1.1, flip(1.605)]]
    (strap,) = [wire["rect"] for wire in result["metal2"] if wire["net"] == "Y"]
    vias = [via for via in result["vias"] if via["net"] == "Y"]
    assert len(vias) == 2
    half_via = dims.via / 2
    for via, bar in zip(vias, bars):
        x, y = nm(via["x"]), nm(via["y"])
        assert nm(bar[0]) <= x - half_via and x + half_via <= nm(bar[2])
        assert nm(bar[1]) <= y - half_via and y + half_via <= nm(bar[3])
        assert nm(strap[0]) <= x - half_via and x + half_via <= nm(strap[2])
        assert nm(strap[1]) <= y - half_via and y + half_via <= nm(strap[3])
    assert nm(strap[1]) < 3780 < nm(strap[3])


def other_wire(strap, dims, position):
    """A Metal2 wire of A beside, or across, the output strap."""
    x0, x1 = nm(strap[0]), nm(strap[2])
    edges = {
        "across": (x0 - 500, x1 + 500),
        "left at M2.b": (x0 - dims.m2_space - dims.m2_wire, x0 - dims.m2_space),
        "left one step in": (x0 - dims.m2_space - dims.m2_wire + dims.grid, x0 - dims.m2_space + dims.grid),
        "right at M2.b": (x1 + dims.m2_space, x1 + dims.m2_space + dims.m2_wire),
        "right one step in": (x1 + dims.m2_space - dims.grid, x1 + dims.m2_space + dims.m2_wire - dims.grid),
    }[position]
    return {"net": "A", "rect": [edges[0] / 1000, 2.2, edges[1] / 1000, 2.6]}


@pytest.mark.parametrize("position, refused", [
    ("across", True),
    ("left at M2.b", False),
    ("left one step in", True),
    ("right at M2.b", False),
    ("right one step in", True),
])
def test_metal2_of_another_net_near_the_strap(dims, position, refused):
    strap = mirrored(dims)["metal2"][-1]["rect"]
    half = dict(HALF, metal2=[other_wire(strap, dims, position)])
    if refused:
        with pytest.raises(double.DoubleError, match="M2.b"):
            mirrored(dims, half)
    else:
        assert mirrored(dims, half)["metal2"][-1]["rect"] == strap


@pytest.mark.parametrize("bars", [0, 2])
def test_output_bars_other_than_one_refused(dims, bars):
    pins = [pin for pin in HALF["pins"] if pin["net"] != "Y"]
    pins += [{"net": "Y", "rect": [0.43, 1.605 - 0.48 * index, 1.1, 1.895 - 0.48 * index]} for index in range(bars)]
    with pytest.raises(double.DoubleError, match="%d pin bars of Y" % bars):
        mirrored(dims, dict(HALF, pins=pins))


# ======================================================================
# Built us_nand4_4
# ======================================================================

@pytest.fixture(scope="module")
def nand4(tmp_path_factory):
    entry = catalog.find(catalog.load(CATALOG), "us_nand4_4")
    _, cell_plan, paths = cli.build_cell(entry, tmp_path_factory.mktemp("nand4"))
    return cell_plan, paths


def devices(cdl):
    found = {}
    for line in Path(cdl).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            found.setdefault(fields[5], []).append(fields[1:4])
    return found


INTERNAL = re.compile(r"^[np]\d+$")


def internal(group):
    return {net for drain, _, source in group for net in (drain, source) if INTERNAL.match(net)}


def test_schematic_holds_both_copies_of_each_network(nand4):
    found = devices(nand4[1]["schematic"])
    assert sorted((model, len(group)) for model, group in found.items()) == [
        ("sg13_lv_nmos", 8), ("sg13_lv_pmos", 8)]
    for group in found.values():
        lower, upper_copy = group[:4], group[4:]
        assert [gate for _, gate, _ in lower] == [gate for _, gate, _ in upper_copy]
        assert not internal(lower) & internal(upper_copy)
    assert internal(found["sg13_lv_nmos"][:4]) == {"n1", "n2", "n3"}


def test_upper_half_contacts_name_the_second_copy(nand4):
    cell_plan, paths = nand4
    second = internal(devices(paths["schematic"])["sg13_lv_nmos"][4:])
    nets = {item["net"] for item in upper(cell_plan["activ_contacts"]) if INTERNAL.match(item["net"])}
    assert nets and nets <= second


def lef_pin(text, name):
    found = re.search(r"^  PIN %s$(.*?)^  END %s$" % (name, name), text, re.M | re.S)
    assert found, "no PIN %s" % name
    layers = {}
    for layer, body in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT [^;]+;\n)+)", found.group(1)):
        layers[layer] = [[nm(float(value)) for value in rect.split()]
                         for rect in re.findall(r"RECT ([^;]+) ;", body)]
    return layers


def test_lef_site_and_size(nand4):
    cell_plan, paths = nand4
    text = Path(paths["lef"]).read_text()
    assert re.findall(r"^  SITE (\S+) ;$", text, re.M) == ["us_DoubleSite"]
    width, height = (nm(float(value)) for value in re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M).groups())
    assert height == 7560
    assert width == nm(cell_plan["width"]) and width % 480 == 0


def test_output_strap_in_the_lef(nand4):
    cell_plan, paths = nand4
    layers = lef_pin(Path(paths["lef"]).read_text(), "Y")
    assert sorted(layers) == ["Metal1", "Metal2", "Via1"]
    bars = sorted(pin["rect"] for pin in cell_plan["pins"] if pin["net"] == "Y")
    assert len(bars) == 2
    (strap,) = layers["Metal2"]
    assert strap[1] < 3780 < strap[3]
    for bar in bars:
        x0, y0, x1, y1 = (nm(value) for value in bar)
        assert strap[0] < x1 and x0 < strap[2] and strap[1] <= y0 and y1 <= strap[3]
    assert len(layers["Via1"]) == 2
    for via in layers["Via1"]:
        assert strap[0] <= via[0] and via[2] <= strap[2] and strap[1] <= via[1] and via[3] <= strap[3]


def test_other_pins_on_metal1_only(nand4):
    cell_plan, paths = nand4
    text = Path(paths["lef"]).read_text()
    for name in set(cell_plan["ports"]) - {"Y"}:
        assert sorted(lef_pin(text, name)) == ["Metal1"], name


def test_qa_report_passes(nand4):
    report = json.loads(Path(nand4[1]["qa"]).read_text())
    assert report["pass"] is True, report["failures"]
    assert report["contacts_under_rails"] == 0
    assert len(report["phases"]) == 224


# ======================================================================
# Contacts under rails
# ======================================================================

def run_qa(gds, cell_plan, folder, template=DOUBLE):
    assert TRACKS.is_file(), "no make_tracks.tcl at %s (FLOW_HOME)" % TRACKS
    out = folder / "qa.json"
    command = ["klayout", "-b", "-r", str(ROOT / "layout" / "qa.rb"),
               "-rd", "gds=%s" % gds, "-rd", "plan=%s" % cell_plan, "-rd", "rules=%s" % RULES,
               "-rd", "template=%s" % template, "-rd", "tracks=%s" % TRACKS, "-rd", "out=%s" % out]
    result = subprocess.run(command, capture_output=True, text=True)
    report = json.loads(out.read_text()) if out.exists() else None
    return result.returncode, result.stderr, report


def move_contact(gds, source, target, out, rules):
    """Copy of the GDS with one Cont moved, and a Metal1 pad drawn at its new place."""
    layers = double.load(DOUBLE)["layers"]
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    contacts = cell.shapes(layout.layer(*layers["Cont"]))
    found = [shape for shape in contacts.each() if shape.bbox().center() == kdb.Point(*source)]
    assert len(found) == 1, "no single Cont at %s" % (source,)
    contacts.erase(found[0])

    # The old pad is part of the merged Metal1 of its net, so it stays.
    size = nm(rules.value("Cnt.a"))
    pad_x = size + 2 * nm(rules.value("M1.c1"))
    pad_y = size + 2 * nm(rules.value("M1.c"))
    x, y = target
    contacts.insert(kdb.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    cell.shapes(layout.layer(*layers["Metal1"])).insert(
        kdb.Box(x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2))
    layout.write(str(out))
    return out


def lower_contact(cell_plan, side):
    item = next(item for item in cell_plan["activ_contacts"]
                if item["side"] == side and item["net"] == "Y" and item["y"] < 3.78)
    return nm(item["x"]), nm(item["y"])


def target(position, cell_plan, rules):
    template = double.load(DOUBLE)
    width, end = nm(cell_plan["width"]), nm(template["ties"]["end_length"])
    half, grid = nm(rules.value("Cnt.a")) // 2, nm(rules.grid)
    lower_tie, _, upper_tie = template["ties"]["strips"]
    top, bottom = nm(lower_tie["activ_y_high"]), nm(upper_tie["activ_y_low"])
    x = lower_contact(cell_plan, "n")[0]
    return {
        "VDD mid-cell": (width // 2 // grid * grid, 3780),
        "VDD left end tie": (end - half, 3780),
        "VDD one step past the left end tie": (end - half + grid, 3780),
        "VDD right end tie": (width - end + half, 3780),
        "VDD one step past the right end tie": (width - end + half - grid, 3780),
        "VSS on the tie": (x, top - half),
        "VSS one step off the tie": (x, top - half + grid),
        "VSS just off the tie": (x, top + half),
        "upper VSS just off the tie": (x, bottom - half),
    }[position]


def test_unmodified_gds_passes(nand4, tmp_path):
    cell_plan, paths = nand4
    returncode, stderr, report = run_qa(paths["gds"], paths["plan"], tmp_path)
    assert returncode == 0, stderr
    assert report["contacts_under_rails"] == 0


# The VSS rail is wider than its tie strip, so a contact can lie under it off the tie.
@pytest.mark.parametrize("position, rail, flagged", [
    ("VDD mid-cell", "VDD", True),
    ("VDD left end tie", "VDD", False),
    ("VDD one step past the left end tie", "VDD", True),
    ("VDD right end tie", "VDD", False),
    ("VDD one step past the right end tie", "VDD", True),
    ("VSS on the tie", "VSS", False),
    ("VSS one step off the tie", "VSS", True),
    ("VSS just off the tie", "VSS", True),
    ("upper VSS just off the tie", "VSS", True),
])
def test_contact_moved_under_a_rail(nand4, rules, tmp_path, position, rail, flagged):
    cell_plan, paths = nand4
    template = double.load(DOUBLE)
    strip = template["ties"]["strips"][0]
    rail_half = nm(template["rail"]["width"]) // 2
    assert rail_half > nm(strip["activ_y_high"])

    source = lower_contact(cell_plan, "p" if rail == "VDD" else "n")
    gds = move_contact(paths["gds"], source, target(position, cell_plan, rules), tmp_path / "moved.gds", rules)
    returncode, stderr, report = run_qa(gds, paths["plan"], tmp_path)
    if flagged:
        assert returncode == 1, stderr
        assert report["contacts_under_rails"] == 1
        assert len(report["failures"]) == 1 and "under the %s rail" % rail in report["failures"][0]
    else:
        assert returncode == 0, stderr
        assert report["contacts_under_rails"] == 0


@pytest.mark.parametrize("change, words", [
    ("end length missing", "ties.end_length"),
    ("strip span garbled", "span"),
    ("strip edge missing", "activ_y_low"),
    ("rail list empty", "rail"),
])
def test_garbled_double_template_refused(nand4, tmp_path, change, words):
    cell_plan, paths = nand4
    template = json.loads(DOUBLE.read_text())
    if change == "end length missing":
        del template["ties"]["end_length"]
    elif change == "strip span garbled":
        template["ties"]["strips"][1]["span"] = "end"
    elif change == "strip edge missing":
        del template["ties"]["strips"][1]["activ_y_low"]
    else:
        template["rail"]["rails"] = []
    path = tmp_path / "double.json"
    path.write_text(json.dumps(template))
    returncode, stderr, report = run_qa(paths["gds"], paths["plan"], tmp_path, template=path)
    assert returncode == 2, stderr
    assert stderr.startswith("qa: ") and words in stderr
    assert report is None


def test_single_row_cell_has_no_contact_under_a_rail(tmp_path):
    entry = catalog.find(catalog.load(CATALOG), "us_o22ai_1")
    _, _, paths = cli.build_cell(entry, tmp_path)
    report = json.loads(Path(paths["qa"]).read_text())
    assert report["pass"] is True, report["failures"]
    assert report["contacts_under_rails"] == 0


# ======================================================================
# Findings of the review of the double-height change
# ======================================================================

@pytest.mark.parametrize("cell, template", [("us_nand4_4", TEMPLATE), ("us_o22ai_1", DOUBLE)])
def test_qa_refuses_a_template_of_the_other_height(nand4, tmp_path, cell, template):
    if cell == "us_nand4_4":
        paths = nand4[1]
    else:
        _, _, paths = cli.build_cell(catalog.find(catalog.load(CATALOG), cell), tmp_path / "views")
    returncode, stderr, report = run_qa(paths["gds"], paths["plan"], tmp_path, template=template)
    assert returncode == 2, stderr
    assert "high, the template's site" in stderr and report is None


def test_qa_refuses_a_plan_without_rows(nand4, tmp_path):
    cell_plan = json.loads(Path(nand4[1]["plan"]).read_text())
    del cell_plan["rows"]
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(cell_plan))
    returncode, stderr, report = run_qa(nand4[1]["gds"], path, tmp_path)
    assert returncode == 2 and "rows" in stderr and report is None


def test_qa_fails_activ_in_the_band_of_a_network_drawn_once(nand4, tmp_path):
    # the plan says the pMOS is drawn once, but the layout holds it in both halves
    cell_plan = json.loads(Path(nand4[1]["plan"]).read_text())
    cell_plan["copies"] = {"n": 2, "p": 1}
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(cell_plan))
    returncode, stderr, report = run_qa(nand4[1]["gds"], path, tmp_path)
    assert returncode == 1, stderr
    assert any("pMOS band at 4.26 um holds Activ" in failure for failure in report["failures"])


def test_double_cell_is_swept_over_every_row_phase_of_a_single_row(nand4):
    # 7 x offsets, the 8 Metal1 phases of a 3.78 um row and four orientations
    report = json.loads(Path(nand4[1]["qa"]).read_text())
    assert len(report["phases"]) == 7 * 8 * 4
    assert {phase.split()[1] for phase in report["phases"]} == {"r%d" % row for row in range(8)}


def test_copies_follow_the_least_finger_count_before_the_order_adds_one(nand4):
    # pMOS half 2.24 um >= 7 x 0.30 at the least count, so both halves hold it;
    # the order then gives A and D 8 fingers, each floored to 0.30 um
    order = json.loads(Path(nand4[1]["order"]).read_text())
    assert order["copies"] == {"n": 2, "p": 2}
    fingers = {leaf: data["fingers"] for leaf, data in order["leaves"].items()}
    assert fingers == {"A": 8, "B": 7, "C": 7, "D": 8}
    assert order["leaves"]["A"]["p"]["width"] == 2.40 and order["leaves"]["B"]["p"]["width"] == 2.24
