# ----------------------------------------------------------------------
# test_liberty.py  Liberty and specify views from result files
# ----------------------------------------------------------------------
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usefulgatesynth import liberty, verilog
from usefulgatesynth.catalog import Entry, load
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import output, parse
from usefulgatesynth.liberty import (LibertyError, ResultError, liberty_function, parse_liberty, read_liberty,
                                     read_result, render_library, specify_timing, write_views)

ROOT = Path(__file__).parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
NAND2 = FIXTURES / "char_result_nand2.json"
A21OI = FIXTURES / "char_result_a21oi.json"
CELLS = ["t_nand2_1", "t_a21oi_1"]
ENTRIES = [
    Entry("t_nand2_1", "!(A & B)", ("A", "B"), 1, 1, "", "sg13g2_nand2_1", "central"),
    Entry("t_a21oi_1", "!(A & B | C)", ("A", "B", "C"), 1, 1, "", "sg13g2_a21oi_1", "central"),
]

# unequal widths and heights, so that a wrong area shows
SIZES = {"t_nand2_1": (1.92, 3.78), "t_a21oi_1": (2.88, 7.56)}
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def fixture_result(path, corner="tt"):
    """A fixture moved to a corner; the ss copy is 1.5 times slower so that the corners differ."""
    data = json.loads(Path(path).read_text())
    vdd, temp = CORNERS[corner]
    data.update(corner=corner, process=corner, vdd=vdd, temp=temp, kit_liberty=str(liberty.kit_liberty(corner)))
    if corner == "ss":
        for arc in data["arcs"]:
            for group in arc["states"] + [arc["default"]]:
                for key in TIMING:
                    group[key] = [[float("%.6g" % (value * 1.5)) for value in row] for row in group[key]]
    return data


def both(corner="tt"):
    return [fixture_result(NAND2, corner), fixture_result(A21OI, corner)]


@pytest.fixture
def lef(tmp_path):
    path = tmp_path / "cells.lef"
    lines = ["VERSION 5.7 ;"]
    for cell, (width, height) in SIZES.items():
        lines += [f"MACRO {cell}", "  CLASS CORE ;", f"  SIZE {width} BY {height} ;", f"END {cell}"]
    path.write_text("\n".join(lines + ["END LIBRARY"]) + "\n")
    return path


def write_result(out, data):
    path = liberty.result_path(out, data["cell"], data["corner"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
    return path


def write_library(folder, corner, lef):
    path = folder / f"{liberty.LIBRARIES[corner][0]}.lib"
    path.write_text(render_library(corner, both(corner), liberty.kit_liberty(corner), [lef]))
    return path


def sta_read(path):
    """Problem lines of OpenSTA's read_liberty and the number of cells it read."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) must be on PATH"
    script = path.parent / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "cells read [llength [get_lib_cells */*]]"\n')
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    problems = [line for line in lines if "Warning" in line or "Error" in line]
    if run.returncode != 0:
        problems.append(f"exit status {run.returncode}")
    counts = [int(line.split()[-1]) for line in lines if line.startswith("cells read ")]
    return problems, counts


def yosys_read(path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys must be on PATH"
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    problems = [line for line in lines if "warning" in line.lower() or "error" in line.lower()]
    if run.returncode != 0:
        problems.append(f"exit status {run.returncode}")
    return problems, lines


# ----------------------------------------------------------------------
# Readers of other tools
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_the_library_without_warning(tmp_path, lef, corner):
    path = write_library(tmp_path, corner, lef)
    assert 'when : "(A * !B)";' in path.read_text()
    problems, counts = sta_read(path)
    assert problems == []
    assert counts == [2]


def test_opensta_check_sees_a_planted_warning(tmp_path, lef):
    path = write_library(tmp_path, "tt", lef)
    path.write_text(path.read_text().replace('related_pin : "B";', 'related_pin : "Q";', 1))
    problems, _ = sta_read(path)
    assert any("Q" in line for line in problems)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_the_library_without_warning(tmp_path, lef, corner):
    problems, lines = yosys_read(write_library(tmp_path, corner, lef))
    assert problems == []
    assert "Imported 2 cell types from liberty file." in lines


def test_yosys_check_sees_a_planted_error(tmp_path, lef):
    path = write_library(tmp_path, "tt", lef)
    path.write_text(path.read_text().replace("    area : ", "    area ", 1))
    problems, _ = yosys_read(path)
    assert problems


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_library_reads_back_in_catalogue_order(lef, corner):
    results = both(corner)
    library = parse_liberty(render_library(corner, results, liberty.kit_liberty(corner), [lef]))
    assert [cell.name for cell in library.groups("cell")] == CELLS
    for result in results:
        cell = library.group("cell", result["cell"])
        output_pin = cell.group("pin", "Y")
        timings = [group for group in output_pin.groups("timing") if group.attribute("when") is None]
        assert [group.attribute("related_pin") for group in timings] == result["inputs"]
        for group, arc in zip(timings, result["arcs"]):
            assert group.attribute("timing_sense") == "negative_unate"
            assert group.attribute("timing_type") == "combinational"
            assert group.attribute("sdf_cond") is None
            for key in TIMING:
                table = group.groups(key)[0]
                assert table.name == liberty.DELAY_TEMPLATE
                assert liberty._table(library, table, key)[2] == arc["default"][key]
        powers = output_pin.groups("internal_power")
        assert [group.attribute("related_pin") for group in powers] == result["inputs"]
        for group, arc in zip(powers, result["arcs"]):
            for key in ("rise_power", "fall_power"):
                table = group.groups(key)[0]
                assert table.name == liberty.POWER_TEMPLATE
                assert liberty._table(library, table, key)[2] == arc["internal_power"][key]


def test_leakage_groups_cover_every_state(lef):
    result = fixture_result(A21OI)
    library = parse_liberty(render_library("tt", [result], liberty.kit_liberty("tt"), [lef]))
    cell = library.group("cell", "t_a21oi_1")
    groups = cell.groups("leakage_power")
    assert [group.attribute("when") for group in groups] == [
        "!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]
    assert [float(group.attribute("value")) for group in groups] == [entry["value"] for entry in result["leakage"]]
    assert float(cell.attribute("cell_leakage_power")) == result["cell_leakage_power"]


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner, voltage, temperature", [("tt", "1.2", "25"), ("ss", "1.08", "125")])
def test_header_equals_the_kit_at_the_corner(lef, corner, voltage, temperature):
    library = parse_liberty(render_library(corner, both(corner), liberty.kit_liberty(corner), [lef]))
    kit = read_liberty(liberty.kit_liberty(corner))
    for name in sorted(liberty.HEADER - {"capacitive_load_unit"}):
        assert library.attribute(name) == kit.attribute(name), name
    assert library.complex("capacitive_load_unit") == ["1", "pf"]
    assert [library.attribute(name) for name in ("time_unit", "voltage_unit", "current_unit",
                                                 "leakage_power_unit", "pulling_resistance_unit")] == [
        "1ns", "1V", "1uA", "1pW", "1kohm"]
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert library.attribute(name) == "50"
    assert library.attribute("slew_lower_threshold_pct_rise") == "20"
    assert library.attribute("slew_upper_threshold_pct_fall") == "80"
    assert (library.attribute("nom_voltage"), library.attribute("nom_temperature")) == (voltage, temperature)
    assert library.attribute("default_max_transition") == "2.5074"

    conditions = library.group("operating_conditions", library.name)
    assert conditions is not None
    assert (conditions.attribute("voltage"), conditions.attribute("temperature")) == (voltage, temperature)
    assert library.attribute("default_operating_conditions") == library.name
    for kind, name in (("lu_table_template", "TIMING_DELAY_7x7ds1"), ("power_lut_template", "POWER_7x7ds1")):
        ours, theirs = library.group(kind, name), kit.group(kind, name)
        assert ours.items == theirs.items


def test_library_name_is_the_file_name(tmp_path, lef):
    report = write_views({corner: {data["cell"]: data for data in both(corner)} for corner in CORNERS},
                         CELLS, tmp_path / "build", ENTRIES, [lef])
    assert sorted(report["libraries"]) == ["ss", "tt"]
    for corner, path in report["libraries"].items():
        assert path.name == liberty.LIBRARIES[corner][0] + ".lib"
        text = path.read_text()
        assert text.splitlines()[0] == "/* generated by python -m usefulgatesynth.liberty (usefulgatesynth/liberty.py) */"
        assert parse_liberty(text).name == path.stem
    assert report["libraries"]["tt"].name == "us_gates_typ_1p20V_25C.lib"
    assert report["libraries"]["ss"].name == "us_gates_slow_1p08V_125C.lib"


@pytest.mark.parametrize("line, message", [
    ("  slew_derate_from_library : 1;\n", "no header attribute slew_derate_from_library"),
    ("  nom_voltage : 1.2;\n", "no header attribute nom_voltage"),
    ("  capacitive_load_unit (1,pf);\n", "no header attribute capacitive_load_unit"),
    ("  power_lut_template (POWER_7x7ds1) {\n", "line"),
])
def test_kit_liberty_without_a_header_part_is_refused(tmp_path, lef, line, message):
    text = liberty.kit_liberty("tt").read_text()
    assert line in text
    kit = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    kit.write_text(text.replace(line, "", 1))
    with pytest.raises(LibertyError, match=message):
        render_library("tt", both(), kit, [lef])


def test_kit_liberty_without_the_power_template_is_refused(tmp_path, lef):
    text = liberty.kit_liberty("tt").read_text()
    kit = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    kit.write_text(text.replace("power_lut_template (POWER_7x7ds1)", "power_lut_template (POWER_OTHER)", 1))
    with pytest.raises(LibertyError, match="no power_lut_template POWER_7x7ds1"):
        render_library("tt", both(), kit, [lef])


def test_missing_kit_liberty_is_refused(tmp_path, lef):
    with pytest.raises(LibertyError, match="does not exist"):
        render_library("tt", both(), tmp_path / "nokit.lib", [lef])


@pytest.mark.parametrize("change, message", [
    ({"vdd": 1.081}, "vdd 1.081 differs from the kit's nom_voltage 1.08"),
    ({"vdd": 1.2}, "vdd 1.2 differs"),
    ({"temp": 124.9}, "temp 124.9 differs from the kit's nom_temperature 125"),
    ({"corner": "tt"}, "the result is for corner tt"),
    ({"kit_liberty": "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p35V_125C.lib"},
     "read kit Liberty"),
])
def test_result_of_another_corner_is_refused(lef, change, message):
    result = fixture_result(A21OI, "ss")
    result.update(change)
    with pytest.raises(LibertyError, match=re.escape(message)):
        render_library("ss", [result], liberty.kit_liberty("ss"), [lef])


@pytest.mark.parametrize("key, position, value", [
    ("index_2", 6, 0.31), ("index_2", 0, 0.0011), ("index_1", 6, 2.5), ("index_1", 0, 0.0187)])
def test_index_other_than_the_kit_is_refused(lef, key, position, value):
    result = fixture_result(NAND2)
    result[key][position] = value
    with pytest.raises(LibertyError, match=f"{key} .* differs from the kit's TIMING_DELAY_7x7ds1 {key}"):
        render_library("tt", [result], liberty.kit_liberty("tt"), [lef])


def test_unknown_corner_is_refused(lef):
    with pytest.raises(LibertyError, match="corner 'ff' has no Liberty"):
        render_library("ff", both(), liberty.kit_liberty("tt"), [lef])


# ----------------------------------------------------------------------
# Area, function and pins
# ----------------------------------------------------------------------

def test_area_is_the_lef_size_product(lef):
    library = parse_liberty(render_library("tt", both(), liberty.kit_liberty("tt"), [lef]))
    areas = {cell: float(library.group("cell", cell).attribute("area")) for cell in CELLS}
    for cell, (width, height) in SIZES.items():
        assert areas[cell] == pytest.approx(width * height, rel=1e-6)
    assert areas["t_nand2_1"] != pytest.approx(areas["t_a21oi_1"])


def test_cell_missing_from_the_lef_is_refused(tmp_path, lef):
    other = tmp_path / "other.lef"
    other.write_text(lef.read_text().replace("MACRO t_a21oi_1", "MACRO t_other_1"))
    with pytest.raises(LibertyError, match="has MACRO t_a21oi_1 with a SIZE"):
        render_library("tt", both(), liberty.kit_liberty("tt"), [other])


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(UsefulError, match="does not exist"):
        render_library("tt", both(), liberty.kit_liberty("tt"), [tmp_path / "none.lef"])


def test_function_in_liberty_syntax():
    assert liberty_function("!(D | A & (B | C))") == "!(D+(A*(B+C)))"
    assert liberty_function("!((A1 | A2) & (B1 | B2))") == "!((A1+A2)*(B1+B2))"
    assert liberty_function("!(A & B | C)") == "!((A*B)+C)"


def yosys_table(tmp_path, function, inputs):
    """Truth table of a Liberty function as Yosys reads it."""
    path = tmp_path / "function.lib"
    pins = "".join(f"    pin ({name}) {{ direction : input; }}\n" for name in inputs)
    path.write_text("library (function) {\n  cell (t_cell) {\n    area : 1;\n" + pins
                    + f'    pin (Y) {{ direction : output; function : "{function}"; }}\n  }}\n}}\n')
    yosys = shutil.which("yosys")
    assert yosys, "Yosys must be on PATH"
    run = subprocess.run([yosys, "-p", f"read_liberty {path}; hierarchy -top t_cell; "
                          f"eval -table {','.join(inputs)} -show Y"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = {}
    for line in run.stdout.splitlines():
        found = re.fullmatch(r"\s*((?:1'[01]\s+)+)\|\s+1'([01])\s*", line)
        if found:
            bits = tuple(int(word[-1]) for word in found.group(1).split())
            table[bits] = int(found.group(2))
    return table


EXPRESSIONS = sorted({entry.expression for entry in load(ROOT / "cells" / "catalog.toml")}
                     | {"!(D | A & (B | C))", "!(A & B | C)", "!(A & B)"})


@pytest.mark.parametrize("expression", EXPRESSIONS)
def test_function_truth_table_in_yosys(tmp_path, expression):
    tree = parse(expression)
    inputs = tree.inputs()
    table = yosys_table(tmp_path, liberty_function(expression), inputs)
    assert len(table) == 2 ** len(inputs)
    for bits, value in table.items():
        assert value == int(output(tree, dict(zip(inputs, map(bool, bits))))), f"{expression} at {bits}"


def test_yosys_table_sees_a_wrong_function(tmp_path):
    table = yosys_table(tmp_path, "!(A+B)", ["A", "B"])
    assert table[(1, 0)] != int(output(parse("!(A & B)"), {"A": True, "B": False}))


def test_pins_carry_capacitance_and_ranges(lef):
    results = both()
    library = parse_liberty(render_library("tt", results, liberty.kit_liberty("tt"), [lef]))
    for result in results:
        cell = library.group("cell", result["cell"])
        assert [pin.name for pin in cell.groups("pin")] == result["inputs"] + ["Y"]
        for name in result["inputs"]:
            pin, expected = cell.group("pin", name), result["pins"][name]
            assert pin.attribute("direction") == "input"
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert float(pin.attribute(key)) == expected[key], (name, key)
            for key in ("rise_capacitance_range", "fall_capacitance_range"):
                assert [float(value) for value in pin.complex(key)] == expected[key], (name, key)
            assert pin.attribute("max_transition") == "2.5074"
        output_pin = cell.group("pin", "Y")
        assert output_pin.attribute("direction") == "output"
        assert output_pin.attribute("function") == liberty_function(result["function"])
        assert (output_pin.attribute("max_capacitance"), output_pin.attribute("min_capacitance")) == ("0.3", "0.001")
    assert library.group("cell", "t_a21oi_1").group("pin", "Y").attribute("function") == "!((A*B)+C)"


# ----------------------------------------------------------------------
# Groups of the faster side states
# ----------------------------------------------------------------------

OA211OI = FIXTURES / "char_result_us_oa211oi_1_tt.json"

# Screening figures of the slowest state (ns). Written as decimals, 95% of
# each falls a rounding step under 0.95 times it in binary.
SLOWEST = {"low": 0.0466, "high": 1.4004}


def screened(level, changes=()):
    points = {point: {figure: value for figure in liberty.DELAY_TABLES} for point, value in SLOWEST.items()}
    for point, figure, value in changes:
        points[point][figure] = value
    return {"state": {"B": level}, "points": points}


def arc_of(screening):
    """An arc of the screened states with equal cell_rise and cell_fall tables, so that only the screening counts."""
    flat = [[0.5] * 7 for _ in range(7)]
    states = [{"state": entry["state"], "cell_rise": flat, "cell_fall": flat} for entry in screening]
    return {"pin": "A", "screening": screening, "states": states}


def timing_groups(library, cell, pin):
    output_pin = library.group("cell", cell).group("pin", "Y")
    return [group for group in output_pin.groups("timing") if group.attribute("related_pin") == pin]


@pytest.mark.parametrize("faster_first", [True, False], ids=["faster_first", "faster_second"])
@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("point", ["low", "high"])
@pytest.mark.parametrize("percent, own", [(4, False), (5, False), (5.01, True), (6, True)])
def test_state_past_the_margin_gets_its_own_group(percent, own, point, edge, faster_first):
    faster = screened(1, [(point, edge, round(SLOWEST[point] * (100 - percent) / 100, 9))])
    slower = screened(0)
    screening = [faster, slower] if faster_first else [slower, faster]
    assert liberty.faster_states(arc_of(screening)) == ([{"B": 1}] if own else [])


@pytest.mark.parametrize("figure", ["rise_transition", "fall_transition"])
def test_faster_transition_alone_gets_no_group(figure):
    screening = [screened(0), screened(1, [("low", figure, 0.5 * SLOWEST["low"])])]
    assert liberty.faster_states(arc_of(screening)) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_state_slowest_at_one_point_both_get_groups(order):
    entries = [screened(0, [("low", "cell_fall", 0.9 * SLOWEST["low"])]),
               screened(1, [("high", "cell_rise", 0.9 * SLOWEST["high"])])]
    screening = [entries[number] for number in order]
    assert liberty.faster_states(arc_of(screening)) == [entry["state"] for entry in screening]


def test_single_state_gets_no_group():
    assert liberty.faster_states(arc_of([screened(0)])) == []


# Table of the slowest state, from SLOWEST at [0][0] to SLOWEST at [6][6]
SLOWEST_TABLE = [[SLOWEST["low"] + (SLOWEST["high"] - SLOWEST["low"]) * (row + column) / 12 for column in range(7)]
                 for row in range(7)]


def shaped(level, factor, inside=None, edges=("cell_rise", "cell_fall")):
    """A state at factor times the slowest at both screened points and every table point but one.

    inside is (row, column, factor) of that one point.
    """
    tables = {}
    for edge in ("cell_rise", "cell_fall"):
        scale = factor if edge in edges else 1.0
        table = [[value * scale for value in row] for row in SLOWEST_TABLE]
        if inside is not None and edge in edges:
            row, column, special = inside
            table[row][column] = SLOWEST_TABLE[row][column] * special
        tables[edge] = table
    screen = screened(level, [(point, edge, tables[edge][row][column])
                              for point, (row, column) in (("low", (0, 0)), ("high", (6, 6)))
                              for edge in ("cell_rise", "cell_fall")])
    return screen, {"state": {"B": level}, **tables}


def arc_from(entries, faster_first):
    entries = entries if faster_first else entries[::-1]
    return {"pin": "A", "screening": [screen for screen, _ in entries], "states": [state for _, state in entries]}


@pytest.mark.parametrize("faster_first", [True, False], ids=["faster_first", "faster_second"])
@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("factor, inside, own", [
    (0.97, (6, 0, 0.92), True),
    (0.97, (3, 4, 0.92), True),
    (0.96, None, False),
    (0.96, (6, 0, 0.95), False),
    (0.96, (6, 0, 0.9499), True),
    (1.0, (0, 6, 0.94), True),
], ids=["3pct_8pct_at_6_0", "3pct_8pct_at_3_4", "4pct_everywhere", "5pct_at_6_0", "5.01pct_at_6_0",
        "6pct_at_0_6"])
def test_state_faster_inside_the_table_gets_its_own_group(factor, inside, own, edge, faster_first):
    faster = shaped(1, factor, inside, edges=(edge,))
    arc = arc_from([faster, shaped(0, 1.0)], faster_first)
    assert liberty.faster_states(arc) == ([{"B": 1}] if own else [])


@pytest.mark.parametrize("faster_first", [True, False], ids=["first", "second"])
def test_table_point_is_held_against_the_greatest_there(faster_first):
    # state 0 is slowest everywhere but at [6][0], where it lies 8% under state 1
    first = shaped(0, 1.0, (6, 0, 0.92))
    second = shaped(1, 0.97, (6, 0, 1.0))
    arc = arc_from([first, second], faster_first)
    assert liberty.faster_states(arc) == [{"B": 0}]


@pytest.mark.parametrize("faster_first", [True, False], ids=["faster_first", "faster_second"])
@pytest.mark.parametrize("value, own", [(-0.0073, False), (-0.00735, False), (-0.007351, True), (-0.0075, True)],
                         ids=["4pct", "5pct", "5.01pct", "7pct"])
def test_negative_entry_is_held_against_the_size_of_the_greatest(value, own, faster_first):
    # a slow ramp into a light load gives a delay under zero
    slower = shaped(0, 1.0, (6, 0, 1.0))
    faster = shaped(1, 1.0, (6, 0, 1.0))
    slower[1]["cell_fall"][6][0], faster[1]["cell_fall"][6][0] = -0.007, value
    arc = arc_from([faster, slower], faster_first)
    assert liberty.faster_states(arc) == ([{"B": 1}] if own else [])


def test_single_state_with_a_negative_entry_gets_no_group():
    alone = shaped(0, 1.0)
    alone[1]["cell_fall"][6][0] = -0.00717705
    assert liberty.faster_states(arc_from([alone], True)) == []


def reshape(result, pin, scale):
    """result with every state of pin a copy of the first, cell_rise and cell_fall scaled by scale(number, row, column).

    The screening follows the tables at [0][0] and [6][6], and the default group is drawn again.
    """
    arc = next(arc for arc in result["arcs"] if arc["pin"] == pin)
    base = json.loads(json.dumps(arc["states"][0]))
    base_points = json.loads(json.dumps(arc["screening"][0]["points"]))
    assert [entry["state"] for entry in arc["screening"]] == [entry["state"] for entry in arc["states"]]
    for number, (entry, screen) in enumerate(zip(arc["states"], arc["screening"])):
        for table in liberty.DELAY_TABLES:
            factor = (lambda row, column: scale(number, row, column)) if table in liberty.STATE_DELAYS else (
                lambda row, column: 1.0)
            entry[table] = [[value * factor(row, column) for column, value in enumerate(values)]
                            for row, values in enumerate(base[table])]
            for point, (row, column) in (("low", (0, 0)), ("high", (6, 6))):
                screen["points"][point][table] = base_points[point][table] * factor(row, column)

    # default group of the greatest entries
    named = {"cell_rise": "slowest_rise", "cell_fall": "slowest_fall",
             "rise_transition": "slowest_rise_transition", "fall_transition": "slowest_fall_transition"}
    for table, name in named.items():
        for row in range(7):
            for column in range(7):
                values = [entry[table][row][column] for entry in arc["states"]]
                slowest = values.index(max(values))
                arc["default"][table][row][column] = values[slowest]
                arc["default"][name][row][column] = slowest
    return result


def inside_only(faster, factor):
    """scale giving state faster 3% at every point but [6][0], where it has factor."""
    def scale(number, row, column):
        if number != faster:
            return 1.0
        return factor if (row, column) == (6, 0) else 0.97
    return scale


@pytest.mark.parametrize("faster", [0, 2], ids=["first", "last"])
def test_group_of_a_state_faster_inside_is_written(lef, faster):
    result = liberty.check_result(reshape(fixture_result(A21OI), "C", inside_only(faster, 0.92)), "reshaped")
    library = parse_liberty(render_library("tt", [result], liberty.kit_liberty("tt"), [lef]))
    groups = timing_groups(library, "t_a21oi_1", "C")
    state = result["arcs"][2]["states"][faster]["state"]
    assert [group.attribute("when") for group in groups] == [liberty.when_expression(state, ["A", "B", "C"]), None]
    assert liberty.check_default_groups(library, "reshaped") == 1

    # the same state at 4% everywhere has none
    result = reshape(fixture_result(A21OI), "C", inside_only(faster, 0.96))
    library = parse_liberty(render_library("tt", [result], liberty.kit_liberty("tt"), [lef]))
    assert [group.attribute("when") for group in timing_groups(library, "t_a21oi_1", "C")] == [None]


def test_when_and_sdf_cond_in_the_kit_form():
    inputs = ["A1", "A2", "B1", "B2"]
    assert liberty.when_expression({"B2": 0, "A2": 1, "A1": 0}, inputs) == "(!A1 * A2 * !B2)"
    assert liberty.sdf_condition({"B2": 0, "A2": 1, "A1": 0}, inputs) == "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b0)"
    kit = read_liberty(liberty.kit_liberty("tt")).group("cell", "sg13g2_a21oi_1").group("pin", "Y")
    group = next(group for group in kit.groups("timing") if group.attribute("when") == "(A1 * !A2)")
    state = {"A1": 1, "A2": 0}
    assert liberty.when_expression(state, ["A1", "A2", "B1"]) == group.attribute("when")
    assert liberty.sdf_condition(state, ["A1", "A2", "B1"]) == group.attribute("sdf_cond")


def test_groups_are_written_as_the_kit_writes_them(lef):
    result = fixture_result(A21OI)
    library = parse_liberty(render_library("tt", [result], liberty.kit_liberty("tt"), [lef]))
    kit = read_liberty(liberty.kit_liberty("tt"))
    kit_groups = timing_groups(kit, "sg13g2_a21oi_1", "B1")
    assert [group.attribute("when") is None for group in kit_groups] == [False, False, False, True]

    # the screening of C puts every state more than 5% under the slowest at one point
    arc = result["arcs"][2]
    assert liberty.faster_states(arc) == [entry["state"] for entry in arc["states"]]
    groups = timing_groups(library, "t_a21oi_1", "C")
    assert [group.attribute("when") for group in groups] == ["(!A * !B)", "(!A * B)", "(A * !B)", None]
    assert [group.attribute("sdf_cond") for group in groups] == [
        "(A == 1'b0 && B == 1'b0)", "(A == 1'b0 && B == 1'b1)", "(A == 1'b1 && B == 1'b0)", None]
    attributes = [[item[1] for item in group.items if item[0] == "simple"] for group in groups]
    assert attributes[0] == [item[1] for item in kit_groups[0].items if item[0] == "simple"]
    assert attributes[3] == [item[1] for item in kit_groups[3].items if item[0] == "simple"]
    for group, entry in zip(groups, arc["states"] + [arc["default"]]):
        assert [item[1].kind for item in group.items if item[0] == "group"] == list(TIMING)
        for key in TIMING:
            table = group.groups(key)[0]
            assert table.name == liberty.DELAY_TEMPLATE
            assert liberty._table(library, table, key)[2] == entry[key]

    # one side state each, so no group of their own
    for pin in ("A", "B"):
        assert [group.attribute("when") for group in timing_groups(library, "t_a21oi_1", pin)] == [None]
    assert [group.attribute("when") for group in library.group("cell", "t_a21oi_1").group("pin", "Y")
            .groups("internal_power")] == [None, None, None]


def uniform(faster, factor):
    """scale giving state faster factor at every point."""
    return lambda number, row, column: factor if number == faster else 1.0


@pytest.mark.parametrize("typical, slow", [(0.96, 0.94), (0.94, 0.96)], ids=["6pct_at_ss", "6pct_at_tt"])
def test_group_chosen_at_one_corner_is_written_at_both(tmp_path, lef, typical, slow):
    results = {corner: {data["cell"]: data for data in both(corner)} for corner in CORNERS}
    reshape(results["tt"]["t_a21oi_1"], "C", uniform(1, typical))
    reshape(results["ss"]["t_a21oi_1"], "C", uniform(1, slow))
    assert [liberty.faster_states(results[corner]["t_a21oi_1"]["arcs"][2]) for corner in ("tt", "ss")] == (
        [[], [{"A": 0, "B": 1}]] if slow < typical else [[{"A": 0, "B": 1}], []])
    out = tmp_path / "build"
    report = write_views(results, CELLS, out, ENTRIES, [lef])
    for corner in CORNERS:
        library = read_liberty(report["libraries"][corner])
        groups = timing_groups(library, "t_a21oi_1", "C")
        assert [group.attribute("sdf_cond") for group in groups] == ["(A == 1'b0 && B == 1'b1)", None], corner
    model = (out / "verilog" / "t_a21oi_1.v").read_text()
    assert "\t\tif ((A == 1'b0 && B == 1'b1)) (C => Y) = (" in model
    assert "\t\tifnone (C => Y) = (" in model


def test_state_4pct_faster_at_both_corners_has_no_group(tmp_path, lef):
    results = {corner: {data["cell"]: data for data in both(corner)} for corner in CORNERS}
    for corner in CORNERS:
        reshape(results[corner]["t_a21oi_1"], "C", uniform(1, 0.96))
    out = tmp_path / "build"
    report = write_views(results, CELLS, out, ENTRIES, [lef])
    for corner in CORNERS:
        groups = timing_groups(read_liberty(report["libraries"][corner]), "t_a21oi_1", "C")
        assert [group.attribute("when") for group in groups] == [None], corner
    assert " if (" not in (out / "verilog" / "t_a21oi_1.v").read_text()


def test_group_of_a_state_untabulated_at_another_corner_is_refused(lef):
    typical, slow = fixture_result(A21OI), fixture_result(A21OI, "ss")
    groups = liberty.group_states([typical, slow])
    groups["t_a21oi_1"]["C"].append({"A": 1, "B": 1})
    with pytest.raises(LibertyError, match=re.escape("t_a21oi_1 at ss pin C: state {'A': 1, 'B': 1} has a timing "
                                                     "group at another corner and is not tabulated at this one")):
        render_library("ss", [slow], liberty.kit_liberty("ss"), [lef], groups)
    del groups["t_a21oi_1"]["B"]
    with pytest.raises(LibertyError, match="t_a21oi_1 at tt pin B: no choice of timing groups"):
        render_library("tt", [typical], liberty.kit_liberty("tt"), [lef], groups)
    with pytest.raises(LibertyError, match="no choice of timing groups for t_a21oi_1"):
        render_library("tt", [typical], liberty.kit_liberty("tt"), [lef], {})


@pytest.fixture
def oa211oi_lef(tmp_path):
    path = tmp_path / "us_oa211oi_1.lef"
    path.write_text("VERSION 5.7 ;\nMACRO us_oa211oi_1\n  SIZE 3.84 BY 3.78 ;\nEND us_oa211oi_1\nEND LIBRARY\n")
    return path


def test_real_oa211oi_gives_the_fast_side_state_of_a_its_own_group(oa211oi_lef):
    result = read_result(OA211OI, "us_oa211oi_1", "tt")
    assert result["generator"].startswith("copy of build/char/us_oa211oi_1/tt/result.json")
    library = parse_liberty(render_library("tt", [result], liberty.kit_liberty("tt"), [oa211oi_lef]))
    groups = timing_groups(library, "us_oa211oi_1", "A")
    own = [group for group in groups if group.attribute("when") == "(B * C * !D)"]
    default = [group for group in groups if group.attribute("when") is None]
    assert len(own) == 1 and len(default) == 1
    assert own[0].attribute("sdf_cond") == "(B == 1'b1 && C == 1'b1 && D == 1'b0)"

    # cell_fall (A rising) at both screening points and at the specify point
    own_fall = liberty._table(library, own[0].groups("cell_fall")[0], "own")[2]
    default_fall = liberty._table(library, default[0].groups("cell_fall")[0], "default")[2]
    for row, column in ((0, 0), (6, 6), (0, 1)):
        assert own_fall[row][column] < default_fall[row][column], (row, column)
    assert {"B": 1, "C": 1, "D": 0} in liberty.faster_states(result["arcs"][0])
    tabulated = next(entry for entry in result["arcs"][0]["states"] if entry["state"] == {"B": 1, "C": 1, "D": 0})
    assert own_fall == [[float("%.6g" % value) for value in row] for row in tabulated["cell_fall"]]


# ----------------------------------------------------------------------
# Specify
# ----------------------------------------------------------------------

PATH = re.compile(r"\t\t(?:ifnone )?\((\w+) => Y\) = \(([^,]+), ([^)]+)\);")


def test_specify_delays_are_the_typical_default_entry(tmp_path, lef):
    out = tmp_path / "build"
    report = write_views({corner: {data["cell"]: data for data in both(corner)} for corner in CORNERS},
                         CELLS, out, ENTRIES, [lef])
    assert report["verilog"] == [out / "verilog" / f"{cell}.v" for cell in CELLS]
    typical = read_liberty(report["libraries"]["tt"])
    for path in (NAND2, A21OI):
        data = fixture_result(path)
        text = (out / "verilog" / f"{data['cell']}.v").read_text()
        found = PATH.findall(text)
        expected = []
        for arc in data["arcs"]:
            rise, fall = arc["default"]["cell_rise"][0][1], arc["default"]["cell_fall"][0][1]
            assert rise != fall
            expected.append((arc["pin"], "%.6g" % rise, "%.6g" % fall))
        assert found == expected

        # the same entry read from the written library
        output_pin = typical.group("cell", data["cell"]).group("pin", "Y")
        defaults = [group for group in output_pin.groups("timing") if group.attribute("when") is None]
        assert len(defaults) == len(found)
        for (pin, rise, fall), timing in zip(found, defaults):
            assert timing.attribute("related_pin") == pin
            assert float(rise) == liberty._table(typical, timing.groups("cell_rise")[0], "")[2][0][1]
            assert float(fall) == liberty._table(typical, timing.groups("cell_fall")[0], "")[2][0][1]

        comment = [line.strip() for line in text.splitlines() if line.strip().startswith("// delays")]
        assert comment == ["// delays from us_gates_typ_1p20V_25C, TIMING_DELAY_7x7ds1 cell_rise and cell_fall "
                           "at index_1 0.0186 ns and index_2 0.0234 pF"]
        assert text.index("specify") > text.index("assign Y")


def test_specify_is_not_read_from_the_slow_library(tmp_path, lef):
    out = tmp_path / "build"
    write_views({corner: {data["cell"]: data for data in both(corner)} for corner in CORNERS},
                CELLS, out, ENTRIES, [lef])
    slow = fixture_result(A21OI, "ss")["arcs"][0]["default"]["cell_rise"][0][1]
    found = PATH.findall((out / "verilog" / "t_a21oi_1.v").read_text())
    assert found[0][0] == "A" and float(found[0][1]) != slow


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.0186, ', 'index_1 ("0.0187, ', r"index_1\[0\] is not 0.0186 ns"),
    ('index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3")',
     'index_2 ("0.001, 0.0235, 0.039, 0.0648, 0.108, 0.18, 0.3")', r"index_2\[1\] is not 0.0234 pF"),
    ('index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3")',
     'index_2 ("0.001, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.3")', r"index_2\[1\] is not 0.0234 pF"),
])
def test_specify_entry_on_another_grid_is_refused(lef, old, new, message):
    text = render_library("tt", both(), liberty.kit_liberty("tt"), [lef])
    assert old in text
    library = parse_liberty(text.replace(old, new))
    with pytest.raises(LibertyError, match=message):
        specify_timing(library, "t_nand2_1", "changed library")


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_specify_entry_from_two_templates_is_refused(lef, table):
    text = render_library("tt", both(), liberty.kit_liberty("tt"), [lef])
    changed = text.replace(f"{table} (TIMING_DELAY_7x7ds1)", f"{table} (TIMING_OTHER)", 1)
    assert changed != text
    with pytest.raises(LibertyError, match="use the templates"):
        specify_timing(parse_liberty(changed), "t_nand2_1", "changed library")
    assert specify_timing(parse_liberty(text), "t_nand2_1", "library")["template"] == "TIMING_DELAY_7x7ds1"


@pytest.mark.parametrize("old, new, message", [
    # a template that writes no conditional path
    ("{% for branch in path.conditions %}", "{% for branch in [] %}",
     "cell t_a21oi_1 pin C condition (A == 1'b0 && B == 1'b0): Liberty has a timing group with this sdf_cond "
     "and Verilog no conditional path"),
    # a template that gives conditional paths the default delays
    ("({{ branch.rise }}, {{ branch.fall }})", "({{ path.rise }}, {{ path.fall }})",
     "cell t_a21oi_1 pin C condition (A == 1'b0 && B == 1'b1): Verilog rise delay"),
], ids=["no_conditional_path", "default_delays"])
def test_write_views_checks_every_model_it_writes(tmp_path, lef, monkeypatch, old, new, message):
    templates = tmp_path / "templates"
    shutil.copytree(verilog.TEMPLATES, templates)
    template = templates / "cell.v.j2"
    assert old in template.read_text()
    template.write_text(template.read_text().replace(old, new))
    monkeypatch.setattr(verilog, "TEMPLATES", templates)
    out = tmp_path / "build"
    with pytest.raises(LibertyError, match=re.escape(message)):
        write_views({"tt": {data["cell"]: data for data in both()}}, CELLS, out, ENTRIES, [lef])
    assert not (out / "verilog" / "t_a21oi_1.v").exists()


def test_result_on_another_grid_is_refused_by_write_views(tmp_path, lef):
    results = both()
    results[1]["index_1"][0] = 0.0187
    with pytest.raises(LibertyError, match="index_1"):
        write_views({"tt": {data["cell"]: data for data in results}}, CELLS, tmp_path / "build", ENTRIES, [lef])
    assert not (tmp_path / "build" / "verilog").exists()


def test_specify_model_simulates_with_its_function(tmp_path, lef):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    out = tmp_path / "build"
    write_views({"tt": {data["cell"]: data for data in both()}}, CELLS, out, ENTRIES, [lef])
    model = out / "verilog" / "t_a21oi_1.v"
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/10ps\nmodule bench;\n  reg A, B, C;\n  wire Y;\n  integer i;\n"
        "  t_a21oi_1 dut (.Y(Y), .A(A), .B(B), .C(C));\n"
        "  initial begin\n    for (i = 0; i < 8; i = i + 1) begin\n      {A, B, C} = i;\n"
        "      #5 $display(\"%0d %b\", i, Y);\n    end\n  end\nendmodule\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run([iverilog, "-g2005", "-gspecify", "-o", str(binary), str(model), str(bench)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = dict(line.split() for line in run.stdout.splitlines() if re.fullmatch(r"\d+ [01xz]", line))
    tree = parse("!(A & B | C)")
    assert len(rows) == 8
    for number in range(8):
        values = {"A": bool(number & 4), "B": bool(number & 2), "C": bool(number & 1)}
        assert rows[str(number)] == str(int(output(tree, values)))


# ----------------------------------------------------------------------
# Committed libraries
# ----------------------------------------------------------------------

COMMITTED = {corner: ROOT / "lib" / f"{names[0]}.lib" for corner, names in liberty.LIBRARIES.items()}
BUILT = ["us_oa211oi_1", "us_o22ai_1", "us_a211oi_1", "us_nand4_4"]


def group_lines(lines, cell, pin, when):
    """First and last line of the timing group of a cell with this related pin and when (None: the default)."""
    start = lines.index(f"  cell ({cell}) {{")
    number = start + 1
    while number < len(lines) and not lines[number].startswith("  cell ("):
        if lines[number] == "      timing () {":
            end = lines.index("      }", number)
            block = lines[number:end]
            found = {key: next((line.split('"')[1] for line in block if line.strip().startswith(f"{key} :")), None)
                     for key in ("related_pin", "when")}
            if found == {"related_pin": pin, "when": when}:
                return number, end
            number = end
        number += 1
    raise AssertionError(f"no timing group of {cell} pin {pin} when {when}")


def set_entry(text, cell, pin, when, kind, row, column, value):
    lines = text.split("\n")
    start, end = group_lines(lines, cell, pin, when)
    table = next(number for number in range(start, end) if lines[number].startswith(f"        {kind} ("))
    line = lines[table + 4 + row]
    quoted = re.search(r'"([^"]*)"', line)
    values = quoted.group(1).split(", ")
    values[column] = repr(value)
    lines[table + 4 + row] = line[:quoted.start(1)] + ", ".join(values) + line[quoted.end(1):]
    return "\n".join(lines)


def entries_at(library, cell, pin, kind, row, column):
    """{when: entry} of every timing group of a cell's pin at one table point."""
    return {group.attribute("when"): liberty._table(library, group.groups(kind)[0], kind)[2][row][column]
            for group in timing_groups(library, cell, pin)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_libraries_keep_every_default_at_or_over_its_groups(corner):
    library = read_liberty(COMMITTED[corner])
    assert [cell.name for cell in library.groups("cell")] == BUILT
    assert liberty.check_default_groups(library, str(COMMITTED[corner])) == 20


@pytest.mark.parametrize("kind", TIMING)
@pytest.mark.parametrize("row, column", [(0, 0), (6, 0), (3, 5)])
@pytest.mark.parametrize("cell, pin", [("us_oa211oi_1", "D"), ("us_o22ai_1", "B1")])
def test_default_entry_under_a_group_fails(cell, pin, row, column, kind):
    text = COMMITTED["tt"].read_text()
    entries = entries_at(parse_liberty(text), cell, pin, kind, row, column)
    greatest = max(value for when, value in entries.items() if when is not None)
    place = f"changed.lib: cell {cell} pin {pin} {kind} at index_1 "

    # just inside the tolerance
    within = parse_liberty(set_entry(text, cell, pin, None, kind, row, column, greatest * (1 - 1e-10)))
    assert liberty.check_default_groups(within, "changed.lib") == 20

    # just past it
    lowered = greatest * (1 - 1e-8)
    changed = parse_liberty(set_entry(text, cell, pin, None, kind, row, column, lowered))
    with pytest.raises(LibertyError) as refusal:
        liberty.check_default_groups(changed, "changed.lib")
    message = str(refusal.value)
    assert message.startswith(place), message
    assert f"([{row}][{column}]): the default group's {lowered!r} is under {greatest!r}" in message


@pytest.mark.parametrize("swap", [False, True], ids=["written_order", "swapped"])
def test_default_between_two_groups_fails_on_the_greater(swap):
    text = COMMITTED["tt"].read_text()
    cell, pin, kind = "us_oa211oi_1", "A", "cell_fall"
    library = parse_liberty(text)
    whens = [group.attribute("when") for group in timing_groups(library, cell, pin)][:2]
    assert whens == ["(B * !C * !D)", "(B * C * !D)"]
    entries = entries_at(library, cell, pin, kind, 6, 0)
    least, greatest = sorted(entries[when] for when in whens)
    assert least < greatest
    changed = set_entry(text, cell, pin, None, kind, 6, 0, (least + greatest) / 2)
    if swap:
        lines = changed.split("\n")
        first, second = (group_lines(lines, cell, pin, when) for when in whens)
        lines[first[0]:second[1] + 1] = lines[second[0]:second[1] + 1] + lines[first[0]:first[1] + 1]
        changed = "\n".join(lines)
        swapped = timing_groups(parse_liberty(changed), cell, pin)
        assert [group.attribute("when") for group in swapped][:2] == whens[::-1]
    slower = next(when for when in whens if entries[when] == greatest)
    with pytest.raises(LibertyError, match=re.escape(f"is under {greatest!r} of the group when {slower}")):
        liberty.check_default_groups(parse_liberty(changed), "changed.lib")


def _drop_table(text):
    lines = text.split("\n")
    start, end = group_lines(lines, "us_oa211oi_1", "A", "(B * C * !D)")
    table = next(number for number in range(start, end) if lines[number].startswith("        rise_transition ("))
    del lines[table:table + 13]
    return "\n".join(lines)


def _drop_default(text):
    lines = text.split("\n")
    start, end = group_lines(lines, "us_a211oi_1", "C1", None)
    del lines[start:end + 1]
    return "\n".join(lines)


def _other_index(text):
    lines = text.split("\n")
    start, end = group_lines(lines, "us_o22ai_1", "A2", "(!A1 * B1 * !B2)")
    table = next(number for number in range(start, end) if lines[number].startswith("        fall_transition ("))
    assert "0.0234" in lines[table + 2]
    lines[table + 2] = lines[table + 2].replace("0.0234", "0.0235")
    return "\n".join(lines)


def _no_related_pin(text):
    lines = text.split("\n")
    start, _ = group_lines(lines, "us_o22ai_1", "B2", "(A1 * A2 * !B1)")
    assert lines[start + 1] == '        related_pin : "B2";'
    del lines[start + 1]
    return "\n".join(lines)


@pytest.mark.parametrize("change, message", [
    (_drop_table, "changed.lib: cell us_oa211oi_1 pin A when (B * C * !D): expected one rise_transition table, "
                  "found 0"),
    (_drop_default, "changed.lib: cell us_a211oi_1 pin C1: expected one timing group of related pin C1 without when"),
    (_other_index, "changed.lib: cell us_o22ai_1 pin A2 fall_transition: the group when (!A1 * B1 * !B2) has other "
                   "indexes"),
    (_no_related_pin, "changed.lib: cell us_o22ai_1 pin Y: the timing group when (A1 * A2 * !B1) has no related_pin"),
], ids=["no_table", "no_default", "other_index", "no_related_pin"])
def test_garbled_groups_fail_the_default_check(change, message):
    text = COMMITTED["ss"].read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.check_default_groups(parse_liberty(changed), "changed.lib")


def test_write_views_checks_every_library_it_writes(tmp_path, lef, monkeypatch):
    render = liberty.render_library

    def lowered(corner, *arguments):
        text = render(corner, *arguments)
        if corner != "ss":
            return text
        library = parse_liberty(text)
        entry = entries_at(library, "t_a21oi_1", "C", "cell_rise", 2, 3)
        return set_entry(text, "t_a21oi_1", "C", None, "cell_rise", 2, 3, 0.5 * entry["(!A * B)"])

    monkeypatch.setattr(liberty, "render_library", lowered)
    out = tmp_path / "build"
    results = {corner: {data["cell"]: data for data in both(corner)} for corner in CORNERS}
    path = liberty.library_path(out, "ss")
    with pytest.raises(LibertyError, match=re.escape(f"{path}: cell t_a21oi_1 pin C cell_rise at index_1 ")):
        write_views(results, CELLS, out, ENTRIES, [lef])
    assert not path.exists()


@pytest.mark.parametrize("cell", BUILT)
def test_committed_libraries_give_a_cell_the_same_groups_at_both_corners(cell):
    found = {}
    for corner, path in COMMITTED.items():
        groups = read_liberty(path).group("cell", cell).group("pin", "Y").groups("timing")
        found[corner] = sorted((group.attribute("related_pin"), group.attribute("when"), group.attribute("sdf_cond"))
                               for group in groups if group.attribute("when") is not None)
    assert found["tt"] == found["ss"]
    assert len(found["tt"]) == {"us_oa211oi_1": 6, "us_o22ai_1": 10, "us_a211oi_1": 4, "us_nand4_4": 0}[cell]


# ----------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------

def test_fixtures_are_read():
    for path, cell in ((NAND2, "t_nand2_1"), (A21OI, "t_a21oi_1")):
        data = read_result(path, cell, "tt")
        assert data["cell"] == cell
        assert data["generator"].startswith("hand-written fixture for tests/test_liberty.py")


def test_result_in_its_folder_is_read(tmp_path):
    path = write_result(tmp_path, fixture_result(A21OI, "ss"))
    assert path == tmp_path / "char" / "t_a21oi_1" / "ss" / "result.json"
    assert read_result(path)["corner"] == "ss"


def _set(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


def _drop(path):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        del data[last]
    return change


def _swap_leakage(data):
    data["leakage"][1], data["leakage"][2] = data["leakage"][2], data["leakage"][1]


def _short_row(data):
    data["arcs"][0]["default"]["cell_rise"][3].pop()


def _nudge_default(data):
    data["arcs"][2]["default"]["cell_fall"][4][5] += 0.001


C_DEFAULT = ["arcs", 2, "default"]


def _lesser_transition(data):
    # the default names a state whose transition is not the greatest at that point
    arc = data["arcs"][2]
    values = [state["rise_transition"][3][3] for state in arc["states"]]
    least = values.index(min(values))
    assert min(values) < max(values)
    arc["default"]["slowest_rise_transition"][3][3] = least
    arc["default"]["rise_transition"][3][3] = values[least]


REFUSALS = [
    ("missing_arcs", _drop(["arcs"]), "key 'arcs' is missing"),
    ("missing_runs", _drop(["runs"]), "key 'runs' is missing"),
    ("missing_range", _drop(["pins", "B", "fall_capacitance_range"]), "key 'pins.B.fall_capacitance_range' is missing"),
    ("missing_default_table", _drop(C_DEFAULT + ["rise_transition"]), "key 'arcs[2].default.rise_transition' is missing"),
    ("missing_runs_done", _drop(["runs", "done"]), "key 'runs.done' is missing"),
    ("seven_by_six", _short_row, "key 'arcs[0].default.cell_rise' row 3 must hold 7 values, got 6"),
    ("six_rows", _drop(["arcs", 1, "internal_power", "fall_power", 6]),
     "key 'arcs[1].internal_power.fall_power' must hold 7 rows, got 6"),
    ("string_in_table", _set(["arcs", 1, "states", 0, "fall_power", 2, 4], "0.1"),
     "key 'arcs[1].states[0].fall_power[2][4]' must be a number, got '0.1'"),
    ("boolean_in_table", _set(C_DEFAULT + ["cell_rise", 0, 0], True), "must be a number, got True"),
    ("null_in_table", _set(["arcs", 0, "internal_power", "rise_power", 6, 6], None), "must be a number, got None"),
    ("another_cell", _set(["cell"], "t_nand2_1"), "key 'cell' names t_nand2_1, expected t_a21oi_1"),
    ("another_corner", _set(["corner"], "ss"), "key 'corner' names ss, expected tt"),
    ("short_index", _drop(["index_2", 6]), "key 'index_2' must hold 7 values, got 6"),
    ("falling_index", _set(["index_1", 1], 0.0185), "key 'index_1' must rise strictly"),
    ("equal_index", _set(["index_2", 2], 0.0234), "key 'index_2' must rise strictly"),
    ("zero_index", _set(["index_2", 0], 0), "key 'index_2[0]' must be above zero"),
    ("output_z", _set(["output"], "Z"), "key 'output' must be 'Y'"),
    ("function_inputs", _set(["function"], "!(A & B)"), "key 'function' has the inputs ['A', 'B']"),
    ("function_garbled", _set(["function"], "A & B | C"), "key 'function' does not parse"),
    ("leakage_order", _swap_leakage, "key 'leakage[1].state' must be {'A': 0, 'B': 0, 'C': 1}"),
    ("leakage_count", _drop(["leakage", 7]), "key 'leakage' must hold 8 states, got 7"),
    ("leakage_bit", _set(["leakage", 3, "state", "B"], 2), "key 'leakage[3].state.B' must be 0 or 1"),
    ("arc_order", _set(["arcs", 0, "pin"], "B"), "key 'arcs[0].pin' must be A (arcs in input order)"),
    ("arc_count", _drop(["arcs", 2]), "key 'arcs' must hold one arc per input (3), got 2"),
    ("arc_sense", _set(["arcs", 1, "sense"], "positive_unate"), "key 'arcs[1].sense' must be 'negative_unate'"),
    ("state_not_sensitising", _set(["arcs", 2, "states", 1, "state"], {"A": 1, "B": 1}),
     "key 'arcs[2].states[1].state' {'A': 1, 'B': 1} does not sensitise C"),
    ("state_with_own_pin", _set(["arcs", 0, "states", 0, "state"], {"A": 1, "B": 1, "C": 0}),
     "key 'arcs[0].states[0].state' must give exactly the inputs ['B', 'C']"),
    ("no_states", _set(["arcs", 0, "states"], []), "key 'arcs[0].states' must list at least one side state"),
    ("default_not_named_state", _nudge_default, "key 'arcs[2].default.cell_fall[4][5]' differs from state"),
    ("slowest_past_last", _set(C_DEFAULT + ["slowest_rise", 1, 1], 3), "key 'arcs[2].default.slowest_rise[1][1]' must index one of 3 states"),
    ("slowest_negative", _set(C_DEFAULT + ["slowest_fall", 0, 0], -1), "must index one of 3 states"),
    ("slowest_other_state", _set(C_DEFAULT + ["slowest_rise", 6, 6], 1), "key 'arcs[2].default.cell_rise[6][6]' differs from state 1"),
    ("transition_not_greatest", _lesser_transition, "key 'arcs[2].default.rise_transition[3][3]' is not the greatest"),
    ("zero_capacitance", _set(["pins", "A", "rise_capacitance"], 0.0), "key 'pins.A.rise_capacitance' must be above zero"),
    ("range_reversed", _set(["pins", "C", "fall_capacitance_range"], [0.0031, 0.0030]),
     "key 'pins.C.fall_capacitance_range' has min 0.0031 above max 0.003"),
    ("range_three", _set(["pins", "C", "rise_capacitance_range"], [0.001, 0.002, 0.003]), "must be [min, max]"),
    ("extra_pin", _set(["inputs"], ["A", "B", "C", "A"]), "key 'inputs' must list distinct input names"),
    ("vdd_text", _set(["vdd"], "1.2"), "key 'vdd' must be a number"),
    ("pins_list", _set(["pins"], []), "key 'pins' must be an object, got list"),
    ("empty_process", _set(["process"], ""), "key 'process' must be a non-empty string"),
    ("screening_not_list", _set(["arcs", 0, "screening"], {}), "key 'arcs[0].screening' must be a list"),
    ("screening_short", _drop(["arcs", 2, "screening", 1]),
     "key 'arcs[2].screening' must hold one entry per tabulated state (3), got 2"),
    ("screening_no_high", _drop(["arcs", 2, "screening", 0, "points", "high"]),
     "key 'arcs[2].screening[0].points.high' is missing"),
    ("screening_no_fall", _drop(["arcs", 1, "screening", 0, "points", "low", "cell_fall"]),
     "key 'arcs[1].screening[0].points.low.cell_fall' is missing"),
    ("screening_text", _set(["arcs", 2, "screening", 2, "points", "high", "cell_rise"], "2.5"),
     "key 'arcs[2].screening[2].points.high.cell_rise' must be a number"),
    ("screening_zero", _set(["arcs", 2, "screening", 1, "points", "low", "cell_fall"], 0.0),
     "key 'arcs[2].screening[1].points.low.cell_fall' must be above zero"),
    ("screening_other_state", _set(["arcs", 2, "screening", 0, "state"], {"A": 1, "B": 1}),
     "key 'arcs[2].screening[0].state' {'A': 1, 'B': 1} is not a tabulated state"),
    ("screening_twice", _set(["arcs", 2, "screening", 1, "state"], {"A": 0, "B": 0}),
     "key 'arcs[2].screening[1].state' {'A': 0, 'B': 0} is screened twice"),
    ("state_twice", _set(["arcs", 2, "states", 2, "state"], {"A": 0, "B": 1}),
     "key 'arcs[2].states[2].state' {'A': 0, 'B': 1} is tabulated twice"),
]


@pytest.mark.parametrize("change, message", [refusal[1:] for refusal in REFUSALS], ids=[refusal[0] for refusal in REFUSALS])
def test_garbled_result_is_refused(tmp_path, change, message):
    data = fixture_result(A21OI)
    change(data)
    path = liberty.result_path(tmp_path, "t_a21oi_1", "tt")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    with pytest.raises(ResultError) as refusal:
        read_result(path)
    assert str(refusal.value).startswith(f"{path}: ")
    assert message in str(refusal.value)


def test_slowest_state_that_is_named_passes(tmp_path):
    data = fixture_result(A21OI)
    assert data["arcs"][2]["default"]["slowest_rise"][0][0] == 2
    path = write_result(tmp_path, data)
    assert read_result(path)["arcs"][2]["default"]["slowest_rise"][0][0] == 2


@pytest.mark.parametrize("text, message", [
    ('{"cell": NaN}', "not a JSON result"),
    ("[1, 2", "not a JSON result"),
    ("[1, 2]", "not a JSON object"),
])
def test_result_that_is_not_a_json_object_is_refused(tmp_path, text, message):
    path = tmp_path / "char" / "t_a21oi_1" / "tt" / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(ResultError, match=re.escape(f"{path}: ")) as refusal:
        read_result(path)
    assert message in str(refusal.value)


def test_result_file_without_generator_is_refused(tmp_path):
    data = fixture_result(A21OI)
    del data["generator"]
    path = write_result(tmp_path, data)
    with pytest.raises(ResultError, match=re.escape(f"{path}: key 'generator' is missing")):
        read_result(path)


def test_result_given_in_memory_is_checked(tmp_path, lef):
    results = both()
    del results[0]["generator"]
    results[1]["arcs"][1]["states"][0]["cell_rise"][2][2] = "slow"
    with pytest.raises(ResultError, match=re.escape("result of t_a21oi_1 at tt: key 'arcs[1].states[0].cell_rise[2][2]'")):
        write_views({"tt": {data["cell"]: data for data in results}}, CELLS, tmp_path / "build", ENTRIES, [lef])
    assert not (tmp_path / "build" / "lib").exists()


def test_result_given_in_memory_for_another_cell_is_refused(tmp_path, lef):
    results = both()
    with pytest.raises(ResultError, match=re.escape("result of t_nand2_1 at tt: key 'cell' names t_a21oi_1")):
        write_views({"tt": {"t_nand2_1": results[1], "t_a21oi_1": results[1]}}, CELLS, tmp_path / "build",
                    ENTRIES, [lef])


def test_missing_result_file_is_refused(tmp_path):
    path = tmp_path / "char" / "t_a21oi_1" / "tt" / "result.json"
    with pytest.raises(ResultError, match=re.escape(f"{path}: no such result file")):
        read_result(path)


# ----------------------------------------------------------------------
# Views with a failed cell
# ----------------------------------------------------------------------

@pytest.mark.parametrize("missing", CELLS)
def test_missing_cell_is_left_out_and_named(tmp_path, lef, capsys, missing):
    out = tmp_path / "build"
    results = {data["cell"]: data for data in both()}
    results[missing] = None
    report = write_views({"tt": results}, CELLS, out, ENTRIES, [lef])
    kept = [cell for cell in CELLS if cell != missing]
    library = read_liberty(out / "lib" / "us_gates_typ_1p20V_25C.lib")
    assert [cell.name for cell in library.groups("cell")] == kept
    assert report["missing"] == {missing: ["tt"]}
    assert report["verilog"] == [out / "verilog" / f"{kept[0]}.v"]
    assert not (out / "verilog" / f"{missing}.v").exists()
    assert not (out / "lib" / "us_gates_slow_1p08V_125C.lib").exists()
    errors = capsys.readouterr().err
    assert f"liberty: {missing} has no result at tt" in errors
    assert kept[0] not in errors


def test_cell_absent_from_the_results_is_named(tmp_path, lef, capsys):
    out = tmp_path / "build"
    report = write_views({"tt": {"t_a21oi_1": fixture_result(A21OI)}, "ss": {"t_a21oi_1": fixture_result(A21OI, "ss")}},
                         CELLS, out, ENTRIES, [lef])
    assert report["missing"] == {"t_nand2_1": ["tt", "ss"]}
    assert capsys.readouterr().err.count("liberty: t_nand2_1 has no result") == 2


def test_corner_without_any_cell_writes_no_library(tmp_path, lef):
    out = tmp_path / "build"
    report = write_views({"tt": {cell: None for cell in CELLS}}, CELLS, out, ENTRIES, [lef])
    assert report["libraries"] == {} and report["verilog"] == []
    assert report["missing"] == {cell: ["tt"] for cell in CELLS}
    assert not (out / "lib").exists()


def test_result_that_differs_from_the_catalogue_is_refused(tmp_path, lef):
    entries = [ENTRIES[0], Entry("t_a21oi_1", "!(A & C | B)", ("A", "B", "C"), 1, 1, "", "sg13g2_a21oi_1", "central")]
    with pytest.raises(LibertyError, match="differ from the catalogue's"):
        write_views({"tt": {data["cell"]: data for data in both()}}, CELLS, tmp_path / "build", entries, [lef])


def test_cell_outside_the_catalogue_is_refused(tmp_path, lef):
    with pytest.raises(LibertyError, match="cell t_nand2_1: not in the catalogue"):
        write_views({"tt": {data["cell"]: data for data in both()}}, CELLS, tmp_path / "build", ENTRIES[1:], [lef])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

@pytest.fixture
def tree(tmp_path):
    """A build folder with LEF files and a catalogue of the two fixture cells."""
    out = tmp_path / "build"
    for cell, (width, height) in SIZES.items():
        path = out / "lef" / f"{cell}.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"VERSION 5.7 ;\nMACRO {cell}\n  SIZE {width} BY {height} ;\nEND {cell}\nEND LIBRARY\n")
    catalogue = tmp_path / "catalog.toml"
    blocks = []
    for entry in ENTRIES:
        inputs = ", ".join(f'"{name}"' for name in entry.inputs)
        blocks.append(f'[[cell]]\nname = "{entry.name}"\nexpression = "{entry.expression}"\ninputs = [{inputs}]\n'
                      f'drive = 1\nrows = 1\nlate = ""\nnearest = "{entry.nearest}"\nrelease = "central"\n')
    catalogue.write_text("\n".join(blocks))
    return out, catalogue


def test_command_rebuilds_both_libraries(tree, capsys):
    out, catalogue = tree
    for corner in CORNERS:
        for data in both(corner):
            write_result(out, data)
    status = liberty.main(["--cells", *CELLS, "--out", str(out), "--catalog", str(catalogue)])
    assert status == 0, capsys.readouterr().err
    for corner in CORNERS:
        library = read_liberty(liberty.library_path(out, corner))
        assert [cell.name for cell in library.groups("cell")] == CELLS
    assert "specify" in (out / "verilog" / "t_nand2_1.v").read_text()


def test_command_with_a_missing_result_exits_1(tree, capsys):
    out, catalogue = tree
    for corner in CORNERS:
        write_result(out, fixture_result(NAND2, corner))
    status = liberty.main(["--cells", *CELLS, "--out", str(out), "--catalog", str(catalogue)])
    assert status == 1
    errors = capsys.readouterr().err
    assert "t_a21oi_1 has no result at tt" in errors and "t_a21oi_1 has no result at ss" in errors
    for corner in CORNERS:
        assert [cell.name for cell in read_liberty(liberty.library_path(out, corner)).groups("cell")] == ["t_nand2_1"]


def test_command_with_a_garbled_result_exits_2(tree, capsys):
    out, catalogue = tree
    for corner in CORNERS:
        for data in both(corner):
            write_result(out, data)
    path = liberty.result_path(out, "t_a21oi_1", "ss")
    path.write_text(path.read_text().replace('"negative_unate"', '"positive_unate"', 1))
    status = liberty.main(["--cells", *CELLS, "--out", str(out), "--catalog", str(catalogue)])
    assert status == 2
    assert f"{path}: key 'arcs[0].sense'" in capsys.readouterr().err
    assert not (out / "lib").exists()


# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

def test_reader_keeps_groups_and_attributes():
    library = parse_liberty('/* note */\nlibrary (x) {\n  time_unit : "1ns";\n  cap (1,pf);\n'
                            '  cell (c) {\n    values ( \\\n      "1, 2", \\\n      "3, 4" \\\n    );\n  }\n}\n')
    assert library.name == "x"
    assert library.attribute("time_unit") == "1ns"
    assert library.complex("cap") == ["1", "pf"]
    assert library.group("cell", "c").complex("values") == ['"1, 2"', '"3, 4"']
    assert library.attribute("missing") is None and library.group("cell", "d") is None


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  time_unit : 1ns\n}\n", "line 3: expected ';', found '}'"),
    ("library (x) {\n  cell (c) {\n    area : 1;\n  }\n", "unexpected end of file, expected '}'"),
    ("library (x) {\n  time_unit : ;\n}\n", "line 2: attribute time_unit has no value"),
    ('library (x) {\n  name : "open;\n}\n', "line 2: unexpected character '\"'"),
    ("library (x) {\n  cap (1,,pf);\n}\n", "line 2: expected a value in cap"),
    ("library (x) {\n}\nlibrary (y) {\n}\n", "expected exactly one library group"),
    ("", "expected exactly one library group"),
    ("library (x) {\n}\n}\n", "line 3: unexpected '}'"),
    ("library (x) {\n  /* open\n}\n", "line 2: unexpected character '/'"),
])
def test_reader_refuses_garbled_text(text, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        parse_liberty(text, "garbled.lib")


@pytest.mark.parametrize("index_2, values, message", [
    ("0.1, 0.2", '"1, 2", "3, 4"', ""),
    ("0.1, x", '"1, 2", "3, 4"', "is not a list of numbers"),
    ("0.1, inf", '"1, 2", "3, 4"', "holds a value that is not finite"),
    ("0.1, 0.2", '"1, 2", "3"', "values do not match its indexes"),
    ("0.1, 0.2", '"1, 2"', "values do not match its indexes"),
    ("0.1, 0.2, 0.3", '"1, 2", "3, 4"', "values do not match its indexes"),
])
def test_garbled_table_is_refused(index_2, values, message):
    library = parse_liberty('library (x) {\n  cell (c) {\n    t (T) {\n      index_1 ("0.1, 0.2");\n'
                            f'      index_2 ("{index_2}");\n      values ({values});\n    }}\n  }}\n}}\n')
    table = library.group("cell", "c").groups("t")[0]
    if not message:
        assert liberty._table(library, table, "table.lib") == ([0.1, 0.2], [0.1, 0.2], [[1, 2], [3, 4]])
        return
    with pytest.raises(LibertyError, match=message):
        liberty._table(library, table, "garbled.lib")
