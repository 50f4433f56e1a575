# ----------------------------------------------------------------------
# test_characterise.py  Characteriser runs, figures and failures
# ----------------------------------------------------------------------
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from usefulgatesynth import catalog
from usefulgatesynth import characterise as char
from usefulgatesynth.characterise import CellFailure, CharacterisationError, Copy, Corner

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
PATCH = ROOT / "tests" / "faults" / "energy_on_falling_edge.patch"
CATALOG = FIXTURES / "char_catalog.toml"
NAND2 = FIXTURES / "char_us_nand2_1.spice"
CELL = "us_o22ai_1"
TT = Corner("tt", "tt", 1.2, 25.0)
SS = Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs")

# Gate capacitance per gate width at L = 0.13 um, corner tt: Cg0 of doc/elmore.md, section 2 (Calibration)
CG0_FF_PER_UM = 1.662
GATE_LENGTH   = 0.13


def fixture_lines(name):
    """A fixture file without its first line, which says where it came from."""
    return (FIXTURES / name).read_text().splitlines()[1:]


def kit_tables(corner=TT):
    return char.read_kit_liberty(char.kit_liberty_path(corner))


def entry(name=CELL, path=char.CATALOG):
    return catalog.find(catalog.load(path), name)


def hand_run(folder, deck):
    """Values printed by a deck written here, run with signoff's .spiceinit; an error fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(fixture_lines("signoff_spiceinit")) + "\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|failed|not available", line)]
    assert done.returncode == 0 and not problems, f"ngspice in {folder}: {problems[:3] or done.returncode}"
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout)}


# ======================================================================
# Extracted netlist and the shared row-0 run
# ======================================================================

@pytest.fixture(scope="module")
def extracted():
    """build/extracted/us_o22ai_1.spice, extracted again where it is missing or older than the GDS."""
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make cells")
    if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on PATH, so the extracted netlist cannot be made")
        done = subprocess.run(["signoff", "extract", "signoff/usefulgatesynth.toml", CELL], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
        assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist


def build_with(folder, netlists):
    """A build folder holding copies of the given extracted netlists, by cell."""
    (folder / "extracted").mkdir(parents=True, exist_ok=True)
    for cell, path in netlists.items():
        shutil.copyfile(path, folder / "extracted" / f"{cell}.spice")
    return folder


@pytest.fixture(scope="module")
def row_zero(tmp_path_factory, extracted):
    """Row 0 of A1 of us_o22ai_1 at tt, as the characteriser runs it, with its run folder."""
    build = build_with(tmp_path_factory.mktemp("row0"), {CELL: extracted})
    outcome = char.characterise([entry()], [TT], build, jobs=2, pins=["A1"], rows=[0])
    assert not outcome.failures, outcome.failures
    folder = build / "char" / CELL / "tt" / "A1_row0"
    deck = (folder / "A1_row0.sp").read_text()
    window = re.search(r"meas tran fe_s0_l0 integ i\(vdd_s0_l0\) from=(\S+)n to=(\S+)n", deck)
    return {
        "result": outcome.results["tt"][CELL],
        "folder": folder,
        "build": build,
        "window": float(window.group(2)) - float(window.group(1)),
        "states": char.sensitising_states(entry().expression, list(entry().inputs), "A1"),
    }


def run_window(folder, deck):
    """Length (ns) of one edge window of a run's deck."""
    text = (folder / deck).read_text()
    window = re.search(r"meas tran fe_s0_l0 integ i\(vdd_s0_l0\) from=(\S+)n to=(\S+)n", text)
    return float(window.group(2)) - float(window.group(1))


@pytest.fixture(scope="module")
def ss_rows(tmp_path_factory, extracted):
    """Rows 0, 5 and 6 of A1 of us_o22ai_1 at ss, as the characteriser runs them."""
    build = build_with(tmp_path_factory.mktemp("ss"), {CELL: extracted})
    outcome = char.characterise([entry()], [SS], build, jobs=2, pins=["A1"], rows=[0, 5, 6])
    assert not outcome.failures, outcome.failures
    folder = build / "char" / CELL / "ss"
    return {
        "result": outcome.results["ss"][CELL],
        "build": build,
        "windows": {row: run_window(folder / f"A1_row{row}", f"A1_row{row}.sp") for row in (0, 5, 6)},
        "states": char.sensitising_states(entry().expression, list(entry().inputs), "A1"),
    }


def row_values(row_zero):
    """Every measure of the row-0 run, read from its measure file."""
    kit = kit_tables()
    names = [name for number in range(len(row_zero["states"])) for column in range(len(kit.index_2))
             for name in char.copy_measures(f"s{number}_l{column}")]
    text = (row_zero["folder"] / "measures.txt").read_text()
    return char.read_measures(text, names, "row 0")


# ======================================================================
# Corners, header and .spiceinit
# ======================================================================

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_header_equals_signoffs(name):
    corner = char.load_corners()[name]
    assert char.model_header(corner) == fixture_lines(f"signoff_header_{name}.sp")


def test_spiceinit_equals_signoffs():
    assert char.spiceinit().splitlines() == fixture_lines("signoff_spiceinit")


def test_corners_of_the_limits_file():
    corners = char.load_corners()
    assert corners["ss"] == Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs", "typ")
    assert corners["tt"] == TT


def limits_variant(tmp_path, old, new):
    text = char.LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ('process = "ss"', 'process = "xx"'),
    ("vdd     = 1.2\n", ""),
    ("vdd     = 1.2", 'vdd     = "1.2"'),
    ('res     = "wcs"', 'res     = "nokit"'),
    ("[[corner]]", "[[corner]"),
], ids=["process xx", "no vdd", "vdd text", "res section", "not TOML"])
def test_garbled_corner_stops_with_status_2(tmp_path, capsys, old, new):
    limits = limits_variant(tmp_path, old, new)
    status = char.main(["--cells", CELL, "--limits", str(limits), "--out", str(tmp_path / "build"),
                        "--results-only"])
    assert status == 2
    assert str(limits) in capsys.readouterr().err
    assert not (tmp_path / "build" / "char").exists()


def test_unknown_corner_and_cell_stop_with_status_2(tmp_path, capsys):
    assert char.main(["--cells", CELL, "--corners", "ff", "--out", str(tmp_path), "--results-only"]) == 2
    assert "no corner ff" in capsys.readouterr().err
    assert char.main(["--cells", "us_none_1", "--out", str(tmp_path), "--results-only"]) == 2
    assert "us_none_1" in capsys.readouterr().err


# ======================================================================
# Kit Liberty
# ======================================================================

@pytest.mark.parametrize("corner", [TT, Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs")], ids=["tt", "ss"])
def test_kit_indexes_and_thresholds(corner):
    kit = kit_tables(corner)
    assert Path(kit.path).name == {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
                                   "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}[corner.name]
    assert kit.index_1 == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert kit.index_2 == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert (kit.input_rise, kit.input_fall, kit.output_rise, kit.output_fall) == (50, 50, 50, 50)
    assert (kit.lower_rise, kit.lower_fall, kit.upper_rise, kit.upper_fall) == (20, 20, 80, 80)
    assert kit.derate == 1
    assert kit.ramp(0.0186, "rise") == pytest.approx(0.031)


DELAY_BLOCK = """lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }"""


def kit_variant(tmp_path, old, new):
    text = char.kit_liberty_path(TT).read_text()
    header = text[:text.index("\n  cell (")]
    assert old in header
    path = tmp_path / "kit.lib"
    path.write_text(header.replace(old, new, 1) + "\n}\n")
    return path


def test_kit_header_alone_is_read(tmp_path):
    assert char.read_kit_liberty(kit_variant(tmp_path, "nom_voltage", "nom_voltage")).index_2[-1] == 0.3


@pytest.mark.parametrize("old, new, words", [
    ("lu_table_template (TIMING_DELAY_7x7ds1)", "lu_table_template (TIMING_DELAY_7x7)", "no lu_table_template"),
    ("power_lut_template (POWER_7x7ds1)", "power_lut_template (POWER_7x7)", "no power_lut_template"),
    (DELAY_BLOCK, DELAY_BLOCK.replace("0.0966, 0.174", "0.0966, O.174"), "garbled"),
    (DELAY_BLOCK, DELAY_BLOCK.replace("0.18, 0.3\");", "0.18, 0.3\")"), "index_2"),
    (DELAY_BLOCK, DELAY_BLOCK.replace("0.0234, 0.039", "0.039, 0.0234"), "increasing"),
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : eighty", "not a number"),
    ("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 80", "not below"),
    ("time_unit : \"1ns\"", "time_unit : \"1ps\"", "time_unit"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", "capacitive_load_unit"),
], ids=["no delay template", "no power template", "garbled index_1", "index_2 unreadable", "index_2 order",
        "threshold text", "thresholds crossed", "time unit", "load unit"])
def test_kit_liberty_refused(tmp_path, old, new, words):
    with pytest.raises(CharacterisationError) as refusal:
        char.read_kit_liberty(kit_variant(tmp_path, old, new))
    assert words in str(refusal.value)
    assert str(tmp_path / "kit.lib") in str(refusal.value)


def test_missing_kit_liberty_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read the kit Liberty"):
        char.read_kit_liberty(tmp_path / "nokit.lib")


# ======================================================================
# Sensitising states
# ======================================================================

def test_states_of_oa211oi():
    inputs = ["A", "B", "C", "D"]
    states = char.sensitising_states("!(D | A & (B | C))", inputs, "A")
    assert [(state["B"], state["C"], state["D"]) for state in states] == [(0, 1, 0), (1, 0, 0), (1, 1, 0)]
    assert len(char.sensitising_states("!(D | A & (B | C))", inputs, "D")) == 5


@pytest.mark.parametrize("pin", ["A", "B", "C", "D"])
def test_states_of_nand4(pin):
    states = char.sensitising_states("!(A & B & C & D)", ["A", "B", "C", "D"], pin)
    assert states == [{name: 1 for name in "ABCD" if name != pin}]


def test_states_need_the_expressions_inputs():
    with pytest.raises(CharacterisationError):
        char.sensitising_states("!(A & B)", ["A", "C"], "A")


def test_leakage_states_first_input_most_significant():
    assert char.input_states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_leakage_counts_the_power_of_every_source():
    # signoff's check takes all sources, so the inputs' gate leakage belongs in the figure
    cell = char.Cell("us_nand2_1", "!(A & B)", ("A", "B"), NAND2, ("Y", "A", "B", "VDD", "VSS"))
    text, names = char.leakage_deck(cell, TT, "leakage.sp")
    assert names == ["lk_s0", "lk_s1", "lk_s2", "lk_s3"]
    assert "let lk_s3 = 1.2 * i(vdd_s3) + 1.2 * i(va_s3) + 1.2 * i(vb_s3)" in text
    assert "let lk_s0 = 1.2 * i(vdd_s0) + 0 * i(va_s0) + 0 * i(vb_s0)" in text


# ======================================================================
# Default group and pin capacitance
# ======================================================================

def synthetic(rise, fall, scale=1.0):
    """A state of 7 x 7 tables; transitions carry the delay times 10 so that their source shows."""
    def table(value):
        return [[value(row, column) for column in range(7)] for row in range(7)]
    return {
        "cell_rise": table(rise),
        "rise_transition": table(lambda row, column: 10 * rise(row, column)),
        "cell_fall": table(fall),
        "fall_transition": table(lambda row, column: 10 * fall(row, column)),
        "rise_power": table(lambda row, column: scale),
        "fall_power": table(lambda row, column: 2 * scale),
    }


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slow first", "slow second"])
def test_default_group_takes_the_slower_state(order):
    slow = synthetic(lambda row, column: 1.0 + row + column, lambda row, column: 0.5 + row)
    fast = synthetic(lambda row, column: 0.9 + row + column, lambda row, column: 0.4 + row)
    states = [slow, fast] if order == (0, 1) else [fast, slow]
    group = char.default_group(states)
    for row in range(7):
        for column in range(7):
            assert group["cell_rise"][row][column] == 1.0 + row + column
            assert group["rise_transition"][row][column] == 10 * (1.0 + row + column)
            assert group["cell_fall"][row][column] == 0.5 + row
            assert group["slowest_rise"][row][column] == order.index(0)
            assert group["slowest_fall"][row][column] == order.index(0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["crossing first", "crossing second"])
def test_default_group_follows_the_slower_state_point_by_point(order):
    # slower in rise on the upper left, faster on the lower right; the opposite in fall
    crossing = synthetic(lambda row, column: 2.0 - 0.1 * (row + column), lambda row, column: 0.1 * (row + column))
    level = synthetic(lambda row, column: 1.3, lambda row, column: 0.65)
    states = [crossing, level] if order == (0, 1) else [level, crossing]
    group = char.default_group(states)
    for row in range(7):
        for column in range(7):
            rise = 2.0 - 0.1 * (row + column)
            fall = 0.1 * (row + column)
            assert group["cell_rise"][row][column] == max(rise, 1.3)
            assert group["rise_transition"][row][column] == 10 * max(rise, 1.3)
            assert group["cell_fall"][row][column] == max(fall, 0.65)
            assert group["fall_transition"][row][column] == 10 * max(fall, 0.65)
            assert group["slowest_rise"][row][column] == order[0 if rise > 1.3 else 1]
            assert group["slowest_fall"][row][column] == order[0 if fall > 0.65 else 1]


def test_tie_goes_to_the_first_state():
    first = synthetic(lambda row, column: 1.0, lambda row, column: 1.0)
    second = synthetic(lambda row, column: 1.0, lambda row, column: 1.0)
    second["rise_transition"][3][3] = 99.0
    group = char.default_group([first, second])
    assert group["slowest_rise"][3][3] == 0 and group["cell_rise"][3][3] == 1.0
    assert group["slowest_rise_transition"][3][3] == 1 and group["rise_transition"][3][3] == 99.0
    assert group["slowest_rise_transition"][2][2] == 0 and group["slowest_fall_transition"][3][3] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slow first", "slow second"])
def test_default_transition_is_the_greatest_over_the_states(order):
    # us_o22ai_1 A1 at ss, point (0,0): B1B2 = 11 rises in 82.3 ps with a 63.7 ps transition, 01 in 77.8 ps with 80.3 ps
    slow = synthetic(lambda row, column: 0.0823 + row, lambda row, column: 0.05 + row)
    quick = synthetic(lambda row, column: 0.0778 + row, lambda row, column: 0.06 + row)
    for row in range(7):
        for column in range(7):
            slow["rise_transition"][row][column] = 0.0637 + row
            quick["rise_transition"][row][column] = 0.0803 + row
            slow["fall_transition"][row][column] = 0.09 + row
            quick["fall_transition"][row][column] = 0.07 + row
    states = [slow, quick] if order == (0, 1) else [quick, slow]
    group = char.default_group(states)
    for row in range(7):
        for column in range(7):
            assert group["cell_rise"][row][column] == 0.0823 + row
            assert group["slowest_rise"][row][column] == order.index(0)
            assert group["rise_transition"][row][column] == 0.0803 + row
            assert group["slowest_rise_transition"][row][column] == order.index(1)
            assert group["cell_fall"][row][column] == 0.06 + row
            assert group["slowest_fall"][row][column] == order.index(1)
            assert group["fall_transition"][row][column] == 0.09 + row
            assert group["slowest_fall_transition"][row][column] == order.index(0)


def test_internal_power_is_the_mean_of_states():
    mean = char.mean_tables([synthetic(lambda r, c: 1, lambda r, c: 1, 1.0),
                             synthetic(lambda r, c: 1, lambda r, c: 1, 3.0)], "fall_power")
    assert mean == [[4.0] * 7] * 7


def test_pin_capacitance_mean_and_range():
    copies = [{"rise_capacitance": 0.004, "fall_capacitance": 0.006},
              {"rise_capacitance": 0.002, "fall_capacitance": 0.005}]
    figures = char.pin_capacitance(copies)
    assert figures["rise_capacitance"] == pytest.approx(0.003)
    assert figures["rise_capacitance_range"] == [0.002, 0.004]
    assert figures["fall_capacitance_range"] == [0.005, 0.006]
    assert figures["capacitance"] == pytest.approx(0.00425)
    with pytest.raises(CharacterisationError):
        char.pin_capacitance([])


# ======================================================================
# Measures and settling
# ======================================================================

def copy_values(tag="t", fs=0.0, rs=1.2):
    values = {"fd": 5e-11, "ft": 4e-11, "fs": fs, "fe": -1e-15, "fq": -6e-15,
              "rd": 7e-11, "rt": 6e-11, "rs": rs, "re": -3e-14, "rq": 5e-15}
    return {f"{name}_{tag}": value for name, value in values.items()}


def test_figures_of_one_copy():
    copy = Copy("t", "A", {"B": 1}, 0.031, 0.031, 0.01)
    figures = char.copy_figures(copy_values(), copy, TT, kit_tables(), 2.0, "unit", leakage=(120.0, 30.0))
    assert figures["cell_fall"] == pytest.approx(0.05)
    assert figures["cell_rise"] == pytest.approx(0.07)
    assert figures["fall_transition"] == pytest.approx(0.04)
    assert figures["rise_capacitance"] == pytest.approx(0.005)
    assert figures["fall_capacitance"] == pytest.approx(5e-15 / 1.2 * 1e12)
    assert figures["fall_power"] == pytest.approx(1.2 * 1e-15 * 1e12 - 120e-12 * 2e-9 * 1e12)
    assert figures["rise_power"] == pytest.approx(1.2 * 3e-14 * 1e12 - 30e-12 * 2e-9 * 1e12 - 0.01 * 1.44)
    assert "fall_power" not in char.copy_figures(copy_values(), copy, TT, kit_tables(), 2.0, "unit")


LEAKAGE = [{"state": {"A": 0, "B": 0}, "value": 10.0}, {"state": {"A": 0, "B": 1}, "value": 20.0},
           {"state": {"A": 1, "B": 0}, "value": 30.0}, {"state": {"A": 1, "B": 1}, "value": 40.0}]


@pytest.mark.parametrize("pin, side, held", [("A", 1, (40.0, 20.0)), ("B", 1, (40.0, 30.0)),
                                             ("A", 0, (30.0, 10.0)), ("B", 0, (20.0, 10.0))])
def test_held_leakage_is_that_of_the_state_after_the_edge(pin, side, held):
    other = "B" if pin == "A" else "A"
    copy = Copy("t", pin, {other: side}, 0.031, 0.031, 0.01)
    assert char.held_leakage(LEAKAGE, copy, "unit") == held


@pytest.mark.parametrize("rows, words", [(LEAKAGE[:3], "0 values"), (LEAKAGE + LEAKAGE[3:], "2 values"),
                                         ([], "0 values")], ids=["missing", "twice", "empty"])
def test_held_leakage_needs_exactly_one_value(rows, words):
    copy = Copy("t", "A", {"B": 1}, 0.031, 0.031, 0.01)
    with pytest.raises(CellFailure, match=words):
        char.held_leakage(rows, copy, "unit")


def test_leakage_energy_grows_with_the_window():
    copy = Copy("t", "A", {"B": 1}, 0.031, 0.031, 0.01)
    short = char.copy_figures(copy_values(), copy, TT, kit_tables(), 2.0, "unit", leakage=(1e6, 1e3))
    long = char.copy_figures(copy_values(), copy, TT, kit_tables(), 4.0, "unit", leakage=(1e6, 1e3))
    assert short["fall_power"] - long["fall_power"] == pytest.approx(1e6 * 2e-9)
    assert short["rise_power"] - long["rise_power"] == pytest.approx(1e3 * 2e-9)


@pytest.mark.parametrize("fs, rs, settled", [
    (0.0239, 1.2, True), (0.0241, 1.2, False), (0.0, 1.1761, True), (0.0, 1.1759, False),
], ids=["fall inside", "fall outside", "rise inside", "rise outside"])
def test_output_must_settle_within_two_percent(fs, rs, settled):
    copy = Copy("t", "A", {}, 0.031, 0.031, 0.01)
    values = copy_values(fs=fs, rs=rs)
    if settled:
        char.copy_figures(values, copy, TT, kit_tables(), 2.0, "unit")
    else:
        with pytest.raises(char.Unsettled, match="window is too short"):
            char.copy_figures(values, copy, TT, kit_tables(), 2.0, "unit")


def test_measure_file_is_read_in_full():
    text = "fd_t = 5.0000000000e-11\nft_t = 4.0e-11\n"
    assert char.read_measures(text, ["fd_t", "ft_t"], "unit") == {"fd_t": 5e-11, "ft_t": 4e-11}


@pytest.mark.parametrize("text, words", [
    ("fd_t = 5e-11\n", "lacks the measures ft_t"),
    ("fd_t = 5e-11\nft_t = x\n", "garbled"),
    ("fd_t = 5e-11\nft_t = nan\n", "ft_t is nan"),
    ("fd_t = 5e-11\nfd_t = 5e-11\nft_t = 1e-11\n", "twice"),
    ("fd_t = 5e-11\nft_t = 1e-11\nError: no such vector\n", "not a measure"),
    ("", "lacks"),
], ids=["missing", "garbled", "nan", "twice", "stray line", "empty"])
def test_bad_measure_file_stops_the_cell(text, words):
    with pytest.raises(CellFailure, match=words):
        char.read_measures(text, ["fd_t", "ft_t"], "unit")


def test_leakage_must_be_positive():
    values = {"lk_s0": -1e-10, "lk_s1": 1e-12}
    assert char.leakage_powers({"lk_s0": -1e-10, "lk_s1": -2e-10}, ["A"], 1.2, "unit")[1]["value"] == pytest.approx(200)
    with pytest.raises(CellFailure, match="A = 1"):
        char.leakage_powers(values, ["A"], 1.2, "unit")


def test_log_problem_finds_failed_measures():
    assert "failed" in char.log_problem("x\n meas tran a find v(y) at=1n failed!\n")
    assert char.log_problem("Note: Simulation executed from .control section\n") == ""


def test_row_window_floor_and_slowest_state():
    kit = kit_tables()
    states = {"A": [{"B": 1}, {"B": 0}]}
    job = char.Job(0, None, TT, kit, Path("."), ["A"], [0], states)
    slow = {"cell_rise": 0.4, "rise_transition": 0.2, "cell_fall": 0.1, "fall_transition": 0.1}
    quick = {"cell_rise": 0.1, "rise_transition": 0.1, "cell_fall": 0.1, "fall_transition": 0.1}
    for high in ([slow, quick], [quick, slow]):
        job.screening = {"high": {("A", 0): high[0], ("A", 1): high[1]}}
        assert job.row_window("A", 6) == pytest.approx(kit.ramp(2.5074, "rise") + 2 * (0.4 + 1.5 * 0.2))
        assert job.row_window("A", 0) == char.WINDOW_FLOOR


def test_short_screening_window_is_doubled_then_refused():
    job = char.Job(0, None, TT, kit_tables(), Path("."), ["A"], [0, 6], {"A": [{"B": 1}]})
    job.leakage = LEAKAGE
    job.screen_windows = {"low": 2.0, "high": 20.0}
    copy = job.screen_copies("high")[("A", 0)]
    run = char.Run(".", "screening_high.sp", "", "", ())
    offered = []

    def offer(job, rank, label, what):
        offered.append(what)

    for window in (20.0, 40.0):
        with pytest.raises(char.Retry):
            char.take(job, ("screen", "high"), copy_values(copy.tag, rs=1.0), run, offer)
        assert job.screen_windows["high"] == 2 * window
    with pytest.raises(char.Unsettled):
        char.take(job, ("screen", "high"), copy_values(copy.tag, rs=1.0), run, offer)
    assert offered == []

    char.take(job, ("screen", "high"), copy_values(copy.tag), run, offer)
    assert offered == [("row", "A", 0), ("row", "A", 6)]
    assert job.row_windows[("A", 6)] > job.row_windows[("A", 0)] >= char.WINDOW_FLOOR


@pytest.mark.parametrize("first", ["leakage", "screening"])
def test_rows_wait_for_the_leakage_and_the_high_point(first):
    cell = char.Cell("us_nand2_1", "!(A & B)", ("A", "B"), NAND2, ("Y", "A", "B", "VDD", "VSS"))
    job = char.Job(0, cell, TT, kit_tables(), Path("."), ["A"], [0, 6], {"A": [{"B": 1}]})
    job.screen_windows = {"low": 2.0, "high": 20.0}
    copy = job.screen_copies("high")[("A", 0)]
    finished = {
        "leakage": (("leakage",), {f"lk_s{number}": -1e-11 * (number + 1) for number in range(4)}),
        "screening": (("screen", "high"), copy_values(copy.tag)),
    }
    offered = []

    def offer(job, rank, label, what):
        offered.append(what)

    second = "screening" if first == "leakage" else "leakage"
    char.take(job, *finished[first], char.Run(".", "first.sp", "", "", ()), offer)
    assert offered == []
    char.take(job, *finished[second], char.Run(".", "second.sp", "", "", ()), offer)
    assert offered == [("row", "A", 0), ("row", "A", 6)]
    assert job.leakage[3]["value"] == pytest.approx(4e-11 * 1e12)


def test_maximum_step_is_a_tenth_of_the_transition_up_to_50_ps():
    assert char.max_step(0.0186) == pytest.approx(0.00186)
    assert char.max_step(0.49) == pytest.approx(0.049)
    assert char.max_step(0.5) == pytest.approx(0.05)
    assert char.max_step(0.51) == 0.05
    assert char.max_step(2.5074) == 0.05


def test_edge_deck_carries_signoffs_options(row_zero):
    kit = kit_tables()
    cell = char.cell_request(entry(), row_zero["build"])
    copy = Copy("t", "A1", row_zero["states"][0], 4.179, 4.179, 0.3)
    text = char.edge_deck(cell, TT, kit, [copy], 12.0, char.max_step(2.5074), "t.sp", "options")
    assert ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n" in text
    assert re.search(r"(?m)^tran 0\.05n 24\.2n 0 0\.05n$", text)
    deck = (row_zero["folder"] / "A1_row0.sp").read_text()
    assert deck.count(".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n") == 1
    assert re.search(r"(?m)^tran 0\.00186n \S+n 0 0\.00186n$", deck)


# ======================================================================
# Pending rows
# ======================================================================

@pytest.mark.parametrize("key, liberty, arcs", [
    ("usefulgatesynth:liberty:us_o22ai_1*", True, False),
    ("usefulgatesynth:arcs:us_o22ai_1*", False, True),
    ("usefulgatesynth:liberty:us_o22ai_1", True, False),
    ("usefulgatesynth:liberty:us_o22ai_1/tt/run", True, False),
    ("usefulgatesynth:arcs:us_o22ai_1/*", False, True),
    ("usefulgatesynth:arcs:*/ss/run", False, True),
    ("usefulgatesynth:arcs:us_o22*ss/run", False, True),
    ("usefulgatesynth:liberty:us_o22ai_[12]", True, False),
    ("usefulgatesynth:liberty:us_o22ai_?/tt", True, False),
    ("usefulgatesynth:liberty", True, False),
    ("usefulgatesynth:arcs", False, True),
    ("usefulgatesynth:liberty:us_o22ai_10*", False, False),
    ("usefulgatesynth:liberty:us_o22ai_1x", False, False),
    ("usefulgatesynth:liberty:us_o22ai_[23]*", False, False),
    ("usefulgatesynth:liberty:us_o22ai_1?", False, False),
    ("usefulgatesynth:liberty:", False, False),
    ("usefulgatesynth:libertyx", False, False),
    ("usefulgatesynth:routed", False, False),
    ("other:liberty:us_o22ai_1*", False, False),
    ("# usefulgatesynth:liberty:us_o22ai_1*", False, False),
])
def test_pending_row_covers_the_cell(tmp_path, key, liberty, arcs):
    pending = tmp_path / "pending"
    pending.write_text(f"usefulgatesynth:routed   other open item\n\n{key}  characterisation failed: reason\n")
    assert char.covered(CELL, pending, "liberty") is liberty
    assert char.covered(CELL, pending, "arcs") is arcs


@pytest.mark.parametrize("content", [None, b"usefulgatesynth:liberty \xff\xfe reason\n"], ids=["missing", "not UTF-8"])
def test_unreadable_pending_list_covers_nothing(tmp_path, content):
    pending = tmp_path / "pending"
    if content is not None:
        pending.write_bytes(content)
    assert char.covered(CELL, pending, "liberty") is False
    assert char.covered(CELL, pending, "arcs") is False


def test_failed_cell_gets_a_row_for_each_check():
    rows = char.pending_rows(CELL, "ngspice failed\n  on deck.sp")
    assert rows == [f"usefulgatesynth:liberty:{CELL}*  characterisation failed: ngspice failed on deck.sp",
                    f"usefulgatesynth:arcs:{CELL}*  characterisation failed: ngspice failed on deck.sp"]


def test_stale_rows_name_only_rows_without_a_failure():
    keys = ["usefulgatesynth:liberty", "usefulgatesynth:liberty:us_o22ai_1*", "usefulgatesynth:arcs:us_*",
            "usefulgatesynth:arcs:us_nand2_1*", "usefulgatesynth:routed", "usefulgatesynth:spec:us_o22ai_1*"]
    assert char.stale_rows(keys, [CELL], ["us_nand2_1"]) == [("usefulgatesynth:liberty:us_o22ai_1*", [CELL])]
    assert char.stale_rows(keys, [CELL, "us_nand2_1"], []) == [
        ("usefulgatesynth:liberty:us_o22ai_1*", [CELL]), ("usefulgatesynth:arcs:us_*", [CELL, "us_nand2_1"]),
        ("usefulgatesynth:arcs:us_nand2_1*", ["us_nand2_1"])]
    assert char.stale_rows(keys, [], [CELL, "us_nand2_1"]) == []


# ======================================================================
# Runs of us_o22ai_1 at tt
# ======================================================================

def test_fastest_row_point_matches_a_single_copy_at_1_ps(row_zero, tmp_path):
    kit = kit_tables()
    cell = char.cell_request(entry(), row_zero["build"])
    levels = row_zero["states"][0]
    copy = Copy("s0_l1", "A1", levels, kit.ramp(kit.index_1[0], "rise"), kit.ramp(kit.index_1[0], "fall"),
                kit.index_2[1])
    text = char.edge_deck(cell, TT, kit, [copy], row_zero["window"], 0.001, "single.sp", "A1 single copy at 1 ps")
    run = char.Run(str(tmp_path), "single.sp", text, char.spiceinit(), tuple(char.copy_measures(copy.tag)))
    values, _ = char.execute(run)
    single = char.copy_figures(values, copy, TT, kit, row_zero["window"], "single copy")
    state = row_zero["result"]["arcs"][0]["states"][0]
    assert state["state"] == levels
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert state[name][0][1] == pytest.approx(single[name], rel=0.01), name


def reference_deck(netlist, levels, transition, load, window):
    """A1 of one us_o22ai_1 at ss switched up and down with ngspice's own options and a 1 ps step."""
    vdd = SS.vdd
    ramp = transition / 0.6
    rise, fall = 0.1, 0.1 + window
    ports = {"Y": "y", "A1": "a1", "VDD": "vdd", "VSS": "0"}
    nets = " ".join(ports.get(port, port.lower()) for port in char.subckt_ports(netlist, CELL))
    middle, lower, upper = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    return "\n".join([
        f"us_o22ai_1 A1 at ss, {state_name(levels)}, {transition} ns into {load * 1000:g} fF, reference",
        f".include {netlist}",
        *fixture_lines("signoff_header_ss.sp"),
        f"Vdd vdd 0 {vdd}",
        f"Va1 a1 0 pwl(0 0 {rise}n 0 {rise + ramp:.6f}n {vdd} {fall:.6f}n {vdd} {fall + ramp:.6f}n 0)",
        *(f"V{name.lower()} {name.lower()} 0 {vdd * level}" for name, level in levels.items()),
        f"X1 {nets} {CELL}",
        f"Cload y 0 {load}p",
        ".control",
        f"tran 1p {2 * fall:.6f}n 0 1p",
        f"meas tran tphl trig v(a1) val={middle} rise=1 targ v(y) val={middle} fall=1",
        f"meas tran tfall trig v(y) val={upper} fall=1 targ v(y) val={lower} fall=1",
        f"meas tran tplh trig v(a1) val={middle} fall=1 td={fall:.6f}n targ v(y) val={middle} rise=1 td={fall:.6f}n",
        f"meas tran trise trig v(y) val={lower} rise=1 td={fall:.6f}n targ v(y) val={upper} rise=1 td={fall:.6f}n",
        ".endc",
        ".end",
    ]) + "\n"


def state_name(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items())


@pytest.mark.parametrize("row", [0, 5, 6])
def test_slow_rows_at_1_ff_match_single_copies_at_1_ps(ss_rows, tmp_path, row):
    kit = kit_tables(SS)
    netlist = ss_rows["build"] / "extracted" / f"{CELL}.spice"
    decks = [reference_deck(netlist, levels, kit.index_1[row], kit.index_2[0], ss_rows["windows"][row])
             for levels in ss_rows["states"]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        references = list(pool.map(hand_run, [tmp_path / f"s{number}" for number in range(len(decks))], decks))
    states = ss_rows["result"]["arcs"][0]["states"]
    misses = []
    for state, reference in zip(states, references):
        for name, measure in (("cell_fall", "tphl"), ("fall_transition", "tfall"), ("cell_rise", "tplh"),
                              ("rise_transition", "trise")):
            table, single = state[name][row][0], reference[measure] * 1e9
            if not abs(table / single - 1) <= 0.01:
                misses.append(f"{state_name(state['state'])} {name} {table:.5g} ns against {single:.5g} ns")
    assert misses == []


def test_falling_energy_does_not_depend_on_the_window(ss_rows, tmp_path):
    kit = kit_tables(SS)
    cell = char.cell_request(entry(), ss_rows["build"])
    copy = Copy("s0_l0", "A1", ss_rows["states"][0], kit.ramp(kit.index_1[0], "rise"),
                kit.ramp(kit.index_1[0], "fall"), kit.index_2[0])
    leakage = char.held_leakage(ss_rows["result"]["leakage"], copy, "ss")
    energies = []
    for scale in (1, 2):
        window = scale * ss_rows["windows"][0]
        name = f"window{scale}.sp"
        text = char.edge_deck(cell, SS, kit, [copy], window, char.max_step(kit.index_1[0]), name, "window")
        run = char.Run(str(tmp_path / f"window{scale}"), name, text, char.spiceinit(),
                       tuple(char.copy_measures(copy.tag)))
        values, _ = char.execute(run)
        energies.append(char.copy_figures(values, copy, SS, kit, window, name, leakage)["fall_power"])
    assert energies[0] == pytest.approx(ss_rows["result"]["arcs"][0]["states"][0]["fall_power"][0][0], rel=0.02)
    assert energies[1] == pytest.approx(energies[0], rel=0.02)


def test_falling_output_delay_is_measured_on_the_falling_edge(row_zero, tmp_path):
    # state B1 = B2 = 1 at 300 fF, where Y rises much more slowly than it falls
    result = row_zero["result"]
    state = result["arcs"][0]["states"][2]
    assert state["state"] == {"A2": 0, "B1": 1, "B2": 1}
    ramp = 0.0186 / 0.6
    deck = "\n".join([
        "us_o22ai_1 A1 rising into 300 fF, falling output only",
        f".include {row_zero['build'] / 'extracted' / 'us_o22ai_1.spice'}",
        *fixture_lines("signoff_header_tt.sp"),
        "Vdd vdd 0 1.2",
        f"Va1 a1 0 pwl(0 0 0.2n 0 {0.2 + ramp:.6f}n 1.2)",
        "Va2 a2 0 0",
        "Vb1 b1 0 1.2",
        "Vb2 b2 0 1.2",
        "X1 y a1 a2 b1 b2 vdd 0 us_o22ai_1",
        "Cload y 0 300f",
        ".control",
        "tran 1p 5n 0 1p",
        "meas tran tphl trig v(a1) val=0.6 rise=1 targ v(y) val=0.6 fall=1",
        "meas tran tfall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1",
        ".endc",
        ".end",
    ]) + "\n"
    values = hand_run(tmp_path, deck)
    assert abs(state["cell_rise"][0][6] / values["tphl"] / 1e9 - 1) > 0.2
    assert state["cell_fall"][0][6] == pytest.approx(values["tphl"] * 1e9, rel=0.02)
    assert state["fall_transition"][0][6] == pytest.approx(values["tfall"] * 1e9, rel=0.02)


def power_problems(rise, fall, cycle, load, vdd):
    """Breaches of the internal energy rules of one arc at one load (pJ, pF, V)."""
    cv2 = load * vdd ** 2
    problems = []
    if not abs(fall) <= 0.05 * cv2:
        problems.append(f"falling-output energy {fall:.4g} pJ is over 0.05 C V^2 ({0.05 * cv2:.4g} pJ) from zero")
    if not -0.05 * cv2 <= rise <= 0.5 * cv2:
        problems.append(f"rising-output energy {rise:.4g} pJ is outside -0.05 to 0.5 C V^2")
    if not abs(rise + fall + cv2 - cycle) <= 0.02 * abs(cycle):
        problems.append(f"rise + fall + C V^2 = {rise + fall + cv2:.4g} pJ against the cycle's {cycle:.4g} pJ")
    return problems


@pytest.mark.parametrize("rise, fall, cycle, count", [
    (0.02, 0.0, 0.452, 0),
    (0.02, 0.0215, 0.4735, 0), (0.02, 0.0218, 0.4738, 1), (0.02, -0.0218, 0.4302, 1),
    (-0.0215, 0.0, 0.4105, 0), (-0.0218, 0.0, 0.4102, 1), (0.2155, 0.0, 0.6475, 0), (0.2165, 0.0, 0.6485, 1),
    (0.02, 0.0, 0.452 * 1.0205, 1), (0.02, 0.0, 0.452 / 1.0205, 1), (0.02, 0.0, 0.452 * 1.0195, 0),
], ids=["nominal", "fall inside", "fall over", "fall under", "rise low inside", "rise low outside",
        "rise high inside", "rise high outside", "cycle over", "cycle under", "cycle inside"])
def test_power_check_limits(rise, fall, cycle, count):
    assert len(power_problems(rise, fall, cycle, 0.3, 1.2)) == count


@pytest.fixture(scope="module")
def cycle_energy(row_zero, tmp_path_factory):
    """Supply energy less leakage of one full cycle of A1 (B1 = B2 = 1) into 300 fF, from a deck of its own."""
    folder = tmp_path_factory.mktemp("cycle")
    ramp = 0.0186 / 0.6
    deck = "\n".join([
        "us_o22ai_1 A1 up and down into 300 fF, supply energy of the cycle",
        f".include {row_zero['build'] / 'extracted' / 'us_o22ai_1.spice'}",
        *fixture_lines("signoff_header_tt.sp"),
        "Vdd vdd 0 1.2",
        f"Va1 a1 0 pwl(0 0 1n 0 {1 + ramp:.6f}n 1.2 11n 1.2 {11 + ramp:.6f}n 0)",
        "Va2 a2 0 0",
        "Vb1 b1 0 1.2",
        "Vb2 b2 0 1.2",
        "X1 y a1 a2 b1 b2 vdd 0 us_o22ai_1",
        "Cload y 0 300f",
        ".control",
        "tran 1p 21.5n 0 1p",
        "meas tran qcycle integ i(vdd) from=1n to=21n",
        "meas tran ilow find i(vdd) at=11n",
        "meas tran ihigh find i(vdd) at=21n",
        ".endc",
        ".end",
    ]) + "\n"
    values = hand_run(folder, deck)
    return -1.2 * (values["qcycle"] - values["ilow"] * 10e-9 - values["ihigh"] * 10e-9) * 1e12


def test_internal_energy_at_300_ff(row_zero, cycle_energy):
    states = row_zero["result"]["arcs"][0]["states"]
    for state in states:
        problems = power_problems(state["rise_power"][0][6], state["fall_power"][0][6], 1e9, 0.3, 1.2)
        assert problems[:-1] == [], state["state"]
    state = states[2]
    assert power_problems(state["rise_power"][0][6], state["fall_power"][0][6], cycle_energy, 0.3, 1.2) == []


def patched_module(tmp_path, monkeypatch):
    """usefulgatesynth/characterise.py of a copy of the package with the energy fault applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "usefulgatesynth", copy / "usefulgatesynth",
                    ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("patched_characterise", copy / "usefulgatesynth" / "characterise.py")
    module = importlib.util.module_from_spec(spec)

    # dataclasses look their module up by name while it loads
    monkeypatch.setitem(sys.modules, spec.name, module)
    spec.loader.exec_module(module)
    return module


def test_energy_on_falling_edge_fails_the_power_check(row_zero, cycle_energy, tmp_path, monkeypatch):
    assert PATCH.read_text().startswith("deliberate test bug")
    kit = kit_tables()
    values = row_values(row_zero)
    copy = Copy("s2_l6", "A1", row_zero["states"][2], kit.ramp(kit.index_1[0], "rise"),
                kit.ramp(kit.index_1[0], "fall"), kit.index_2[6])
    leakage = char.held_leakage(row_zero["result"]["leakage"], copy, "row 0")
    figures = {}
    for name, module in (("clean", char), ("patched", patched_module(tmp_path, monkeypatch))):
        figures[name] = module.copy_figures(values, copy, TT, kit, row_zero["window"], "row 0", leakage)
    clean, patched = figures["clean"], figures["patched"]
    assert power_problems(clean["rise_power"], clean["fall_power"], cycle_energy, 0.3, 1.2) == []
    assert power_problems(patched["rise_power"], patched["fall_power"], cycle_energy, 0.3, 1.2) != []


def test_pin_capacitance_against_the_gate_area(row_zero):
    area = 0.0
    for line in (ROOT / "build" / "cdl" / f"{CELL}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("M") and words[2] == "A1":
            sizes = dict(word.split("=") for word in words[6:])
            width = float(sizes["w"].rstrip("u"))
            length = float(sizes["l"].rstrip("n")) / 1000
            area += width * length
    assert area == pytest.approx((1.48 + 2.24) * 0.13)
    hand = area * CG0_FF_PER_UM / GATE_LENGTH / 1000
    measured = row_zero["result"]["pins"]["A1"]["capacitance"]
    assert 1 / 1.5 < measured / hand < 1.5


def test_pin_capacitance_does_not_depend_on_the_load(row_zero):
    kit = kit_tables()
    values = row_values(row_zero)
    for number, levels in enumerate(row_zero["states"]):
        capacitances = []
        for column in (0, 6):
            copy = Copy(f"s{number}_l{column}", "A1", levels, kit.ramp(kit.index_1[0], "rise"),
                        kit.ramp(kit.index_1[0], "fall"), kit.index_2[column])
            figures = char.copy_figures(values, copy, TT, kit, row_zero["window"], "row 0")
            capacitances.append((figures["rise_capacitance"] + figures["fall_capacitance"]) / 2)
        assert capacitances[1] == pytest.approx(capacitances[0], rel=0.02), levels


def test_result_does_not_depend_on_the_worker_count(tmp_path, extracted):
    files = []
    for workers in (1, 2):
        build = build_with(tmp_path / f"jobs{workers}", {CELL: extracted})
        outcome = char.characterise([entry()], [TT], build, jobs=workers, pins=["A1"], rows=[5, 6])
        assert not outcome.failures
        char.write_results(outcome, [CELL], ["tt"], build)
        folder = build / "char" / CELL / "tt"
        files.append((folder / "result.json").read_bytes())
        times = json.loads((folder / "time.json").read_text())
        assert times["workers"] == workers and times["seconds"] > 0 and times["cpu_seconds"] > 0
        assert sorted(times["runs"]) == ["A1_row5", "A1_row6", "leakage", "screening_high", "screening_low"]
        result = json.loads(files[-1])
        assert result["runs"] == {"planned": 5, "done": 5, "screening": 2}
    assert files[0] == files[1]


# ======================================================================
# Failed cells
# ======================================================================

def assert_complete(result, cell, inputs):
    keys = {"cell", "corner", "vdd", "temp", "process", "kit_liberty", "index_1", "index_2", "inputs", "output",
            "function", "pins", "leakage", "cell_leakage_power", "arcs", "runs", "generator"}
    assert set(result) == keys
    assert result["cell"] == cell and result["inputs"] == inputs
    assert [arc["pin"] for arc in result["arcs"]] == inputs
    assert len(result["leakage"]) == 2 ** len(inputs)
    assert result["runs"]["planned"] == result["runs"]["done"] == 3 + 7 * len(inputs)
    for arc in result["arcs"]:
        tables = [arc["default"][name] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
        tables += list(arc["internal_power"].values())
        tables += [state[name] for state in arc["states"] for name in char.TABLES]
        for table in tables:
            assert len(table) == 7 and all(len(row) == 7 for row in table)
            assert all(isinstance(value, float) for row in table for value in row)
    for pin in inputs:
        assert result["pins"][pin]["capacitance"] > 0


def test_broken_netlist_leaves_only_that_cell_out(tmp_path, extracted, capsys):
    build = build_with(tmp_path / "build", {"us_nand2_1": NAND2})
    text = extracted.read_text()
    broken = re.sub(r"(?m)^(X1 .*) sg13_lv_nmos ", r"\1 sg13_lv_nosuch ", text, count=1)
    assert broken != text
    (build / "extracted" / f"{CELL}.spice").write_text(broken)
    stale = [build / "char" / CELL / "tt" / name for name in ("result.json", "time.json")]
    stale[0].parent.mkdir(parents=True)
    for path in stale:
        path.write_text("{}\n")

    # the project's list without any rows for the whole library, which would cover every cell
    pending = tmp_path / "pending"
    lines = char.PENDING.read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] not in (["usefulgatesynth:liberty"], ["usefulgatesynth:arcs"])]
    pending.write_text("\n".join(kept) + "\n")
    arguments = ["--cells", CELL, "us_nand2_1", "--corners", "tt", "--jobs", "2", "--out", str(build),
                 "--catalog", str(CATALOG), "--pending", str(pending), "--results-only"]

    assert char.main(arguments) == 1
    err = capsys.readouterr().err
    rows = [line for line in err.splitlines() if line.startswith("usefulgatesynth:")]
    assert [row.split()[0] for row in rows] == ["usefulgatesynth:liberty:us_o22ai_1*",
                                                "usefulgatesynth:arcs:us_o22ai_1*"]
    for row in rows:
        assert "characterisation failed:" in row
        assert re.search(r"screening_(low|high)\.sp", row) and re.search(r"screening_(low|high)\.log", row)
    assert rows[0].split(None, 1)[1] == rows[1].split(None, 1)[1]
    assert (build / "lib" / "failed.txt").read_text() == rows[0] + "\n" + rows[1] + "\n"
    assert not any(path.exists() for path in stale)
    result = json.loads((build / "char" / "us_nand2_1" / "tt" / "result.json").read_text())
    assert_complete(result, "us_nand2_1", ["A", "B"])
    assert (build / "char" / "us_nand2_1" / "tt" / "time.json").is_file()

    # the liberty row alone leaves the arcs check open
    pending.write_text("\n".join(kept) + "\n" + rows[0] + "\n")
    assert char.main(arguments) == 1
    assert "usefulgatesynth:arcs of us_o22ai_1" in capsys.readouterr().err

    # both rows, and a stale one for the cell that characterised
    pending.write_text("\n".join(kept) + "\n" + rows[0] + "\n" + rows[1] + "\n"
                       "usefulgatesynth:arcs:us_nand2_1*  characterisation failed: earlier run\n")
    assert char.main(arguments) == 0
    err = capsys.readouterr().err
    assert "every failed cell is listed" in err
    assert re.search(r"warning: the row usefulgatesynth:arcs:us_nand2_1\* of \S+ is stale, since us_nand2_1", err)
    assert "usefulgatesynth:liberty:us_o22ai_1* of" not in err
    assert (build / "char" / "us_nand2_1" / "tt" / "result.json").is_file()


def test_missing_netlist_fails_that_cell_by_name(tmp_path):
    outcome = char.characterise([entry()], [TT], tmp_path, jobs=1)
    assert list(outcome.failures) == [CELL]
    assert str(tmp_path / "extracted" / f"{CELL}.spice") in outcome.failures[CELL]
    assert outcome.results == {"tt": {}}
