# ----------------------------------------------------------------------
# test_rings.py  Ring deck generator and its measurement method
# ----------------------------------------------------------------------
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from usefulgatesynth import catalog
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "benches" / "make_rings.py"
CATALOG = CASES / "rings_catalog.toml"
LIMITS = CASES / "rings_limits.toml"
SURVEY = CASES / "rings_survey.md"
NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

spec = importlib.util.spec_from_file_location("make_rings", GENERATOR)
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)


def entry(name="us_oa211oi_1", path=CATALOG):
    return catalog.find(catalog.load(path), name)


def oa211oi_plan():
    return rings.plan(entry(), rings.read_limits(LIMITS))


def command(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


# survey rows of us_nand4_4 and its comparisons, as the survey of the library wrote them
NAND4_ROWS = [
    "| us_nand4_4 | A | B=1 C=1 D=1 | 807.3 | 494.2 |  |",
    "| us_nand4_4 | B | A=1 C=1 D=1 | 637.9 | 393.6 |  |",
    "| us_nand4_4 | C | A=1 B=1 D=1 | 566.8 | 350.7 |  |",
    "| us_nand4_4 | D | A=1 B=1 C=1 | 539.9 | 333.1 | yes |",
    "| sg13g2_nand4_1 | A | B=1 C=1 D=1 | 680.1 | 412.4 |  |",
    "| sg13g2_nand4_1 | B | A=1 C=1 D=1 | 637.3 | 386.8 |  |",
    "| sg13g2_nand4_1 | C | A=1 B=1 D=1 | 609.0 | 370.2 |  |",
    "| sg13g2_nand4_1 | D | A=1 B=1 C=1 | 595.7 | 362.2 | yes |",
    "| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | A | B=1 C=1 D=1 | 284.4 | 175.3 |  |",
    "| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | B | A=1 C=1 D=1 | 275.0 | 169.4 |  |",
    "| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | C | A=1 B=1 D=1 | 268.6 | 165.5 |  |",
    "| sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) | D | A=1 B=1 C=1 | 265.7 | 163.7 | yes |",
    "| us_nand4_4 with 20fF | A | B=1 C=1 D=1 | 602.8 | 368.1 |  |",
    "| us_nand4_4 with 20fF | B | A=1 C=1 D=1 | 500.5 | 307.2 |  |",
    "| us_nand4_4 with 20fF | C | A=1 B=1 D=1 | 456.8 | 280.9 |  |",
    "| us_nand4_4 with 20fF | D | A=1 B=1 C=1 | 442.0 | 271.0 | yes |",
]


def nand4_survey(folder):
    """The case survey with the rows of us_nand4_4 added to its table, since the case catalogue makes its deck too."""
    lines = SURVEY.read_text().splitlines()
    end = lines.index(rings.HEADER) + 2
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    lines[end:end] = NAND4_ROWS
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / SURVEY.name
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ======================================================================
# ngspice on small decks with the kit models
# ======================================================================

def run_deck(folder, deck, includes=(), models=True):
    """Values printed as 'name = number' by one batch run; any error or failed measure fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((NGSPICE / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {NGSPICE / 'osdi'}"
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck",
                                                  *(f"osdi {path}" for path in osdi)]) + "\n")
    title, *body = deck.splitlines()
    header = [f".lib {NGSPICE / 'models' / 'cornerMOSlv.lib'} mos_tt", ".temp 25"] if models else []
    (folder / "deck.sp").write_text("\n".join([title, *header, *(f'.include "{path}"' for path in includes), *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|failed!|not available", line)]
    assert done.returncode == 0 and not problems, f"ngspice in {folder}: {problems[:3] or done.returncode}"
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}


def schematic(folder, cell):
    """The committed CDL of a cell with its devices as subcircuit calls, as the kit models need."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    path = folder / f"{cell}.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", text))
    return path


def crossings(times, values, level):
    """Rising crossings of level, linear between samples."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < level <= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


# ======================================================================
# Measurement method, on the schematics
# ======================================================================

@pytest.fixture(scope="module")
def method(tmp_path_factory):
    """The full us_oa211oi_1 deck and its rings alone, at 10 ps and at 1 ps, on the schematics, two runs at a time."""
    folder = tmp_path_factory.mktemp("rings")
    chosen, stop = rings.deck_rings(oa211oi_plan(), rings.read_survey(SURVEY), SURVEY)
    includes = [schematic(folder, "us_oa211oi_1"), KIT_SPICE]
    slowest = next(ring for ring in chosen if ring.name == "us_c")
    kit = [ring for ring in chosen if ring.role == "kit"]

    decks = {"full": rings.deck_text("full.sp", "us_oa211oi_1", chosen, stop),
             "kit alone": rings.deck_text("kit.sp", "us_oa211oi_1", kit, stop)}
    waves = {}
    for step in (10e-12, 1e-12):
        waves[step] = folder / f"wave_{step:.0e}.txt"
        text = rings.deck_text("alone.sp", "us_oa211oi_1", [slowest], stop, step)
        decks[step] = text.replace(".endc", f"wrdata {waves[step]} v(us_c_0) i(vus_c)\n.endc")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {key: pool.submit(run_deck, folder / re.sub(r"\W", "_", str(key)), text, includes) for key, text in decks.items()}
        results = {key: run.result() for key, run in runs.items()}
    return results, waves, chosen


def test_ring_alone_matches_the_full_deck(method):
    results, _, chosen = method
    full = results["full"]
    assert full["us_c_mhz"] == pytest.approx(results[10e-12]["us_c_mhz"], rel=0.01)
    kit = next(ring.name for ring in chosen if ring.role == "kit")
    assert full[f"{kit}_mhz"] == pytest.approx(results["kit alone"][f"{kit}_mhz"], rel=0.01)


def test_one_ps_step_matches_ten_ps(method):
    results, _, _ = method
    assert results[1e-12]["us_c_mhz"] == pytest.approx(results[10e-12]["us_c_mhz"], rel=0.01)
    assert results[1e-12]["us_c_fj"] == pytest.approx(results[10e-12]["us_c_fj"], rel=0.01)


def test_frequency_and_energy_match_the_hand_calculation(method):
    results, waves, _ = method
    rows = [[float(word) for word in line.split()] for line in waves[10e-12].read_text().split("\n") if line.strip()]
    times, volts, amps = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    rises = crossings(times, volts, 0.6)
    assert len(rises) >= 6

    # three periods between rise 3 and rise 6, each about a third of the window
    window = rises[5] - rises[2]
    assert results[10e-12]["us_c_mhz"] == pytest.approx(3 / window / 1e6, rel=1e-3)
    assert rises[3] - rises[2] == pytest.approx(window / 3, rel=0.02)

    charge = sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(times, times[1:], amps, amps[1:])
                 if rises[2] <= t0 and t1 <= rises[5])
    assert results[10e-12]["us_c_fj"] == pytest.approx(-1.2 * charge / (2 * 11 * 3) * 1e15, rel=0.01)


def test_deck_ends_just_after_five_slowest_periods_at_ss():
    _, stop = rings.deck_rings(oa211oi_plan(), rings.read_survey(SURVEY), SURVEY)
    slowest = min(row.ss for row in rings.read_survey(SURVEY).values() if "nand4" not in row.title)
    assert 5 * 1e3 / slowest * 1e-9 < stop <= 5.25 * 1e3 / slowest * 1e-9 + 1e-9


# ======================================================================
# Figures of a deck, on rings of ideal pulses
# ======================================================================

# period in ns and supply resistance of each pulse cell
PULSES = {"fake_500": (2.0, "10k"), "fake_400": (2.5, "20k"), "fake_250": (4.0, "40k"), "fake_200": (5.0, "40k")}


def pulse_ring(label, cell, name, role):
    subject = rings.Subject(label, cell, (name,), None, (rings.Part(cell, ("Y", name, "VDD", "VSS"), ("out", name, "VDD", "VSS")),))
    return rings.Ring(subject, name, (), role)


def pulse_figures(folder, chosen):
    cells = []
    for cell, (period, resistance) in PULSES.items():
        cells += [f".subckt {cell} Y A VDD VSS",
                  f"Vp Y VSS pulse(0 {{vdd}} 0.1n 20p 20p {period / 2 - 0.02:g}n {period:g}n)",
                  f"R1 VDD VSS {resistance}", ".ends"]
    title, *body = rings.deck_text("pulses.sp", "pulses", chosen, 30e-9).splitlines()
    deck = "\n".join([title, *cells, *body])
    return run_deck(folder, deck, models=False)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_figures_pick_the_least_input_and_the_greatest_composition(tmp_path, order):
    us = [pulse_ring("us", "fake_500", "A", "us"), pulse_ring("us", "fake_200", "B", "us")]
    composed = [pulse_ring("or2_a21oi", "fake_250", "C", "composed"), pulse_ring("o21ai_nor2b", "fake_400", "C", "composed")]
    if order == "reversed":
        us, composed = us[::-1], composed[::-1]
    figures = pulse_figures(tmp_path, [*us, pulse_ring("kit", "fake_400", "A2", "kit"), *composed])

    assert figures["us_a_mhz"] == pytest.approx(500, rel=1e-4)
    assert figures["us_mhz"] == pytest.approx(200, rel=1e-4)
    assert figures["us_fj"] == pytest.approx(figures["us_b_fj"])
    assert figures["us_fj"] != pytest.approx(figures["us_a_fj"], rel=0.1)
    assert figures["kit_mhz"] == pytest.approx(400, rel=1e-4)
    assert figures["composed_mhz"] == pytest.approx(400, rel=1e-4)
    assert figures["ratio"] == pytest.approx(0.5, rel=1e-4)
    assert figures["composed_ratio"] == pytest.approx(0.5, rel=1e-4)


def test_energy_per_transition_of_a_pulse_ring(tmp_path):
    figures = pulse_figures(tmp_path, [pulse_ring("us", "fake_500", "A", "us")])
    # 1.2 V across 10 kohm in each of 11 stages for three 2 ns periods, shared by 66 transitions
    assert figures["us_a_fj"] == pytest.approx(11 * 1.2 ** 2 / 10e3 * 6e-9 / 66 * 1e15, rel=1e-3)
    assert "us_mhz" not in figures


# ======================================================================
# Rings of a cell
# ======================================================================

def test_side_inputs_are_non_controlling():
    deck = oa211oi_plan()
    sides = {name: rings.side_values(deck.us[0], name) for name in "ABCD"}
    assert sides["A"] == {"B": True, "C": False, "D": False}
    assert sides["B"] == {"A": True, "C": False, "D": False}
    assert sides["C"] == {"A": True, "B": False, "D": False}
    assert sides["D"] == {"A": False, "B": False, "C": False}
    assert rings.side_values(deck.kit, "A2") == {"A1": True, "B1": False}


def test_side_input_tie_follows_port_order():
    listed = rings.plan(entry(path=CASES / "rings_port_order.toml"), rings.read_limits(LIMITS))
    assert rings.side_values(listed.us[0], "A") == {"C": True, "B": False, "D": False}
    assert rings.side_values(oa211oi_plan().us[0], "A") == {"B": True, "C": False, "D": False}


def test_compositions_follow_the_lock():
    deck = oa211oi_plan()
    first, second = deck.composed
    assert [part.cell for part in first.parts] == ["sg13g2_or2_1", "sg13g2_a21oi_1"]
    assert first.parts[0].roles == ("mid", "B", "C", "VDD", "VSS")
    assert first.parts[1].roles == ("out", "A", "mid", "D", "VDD", "VSS")
    assert second.parts[0].roles == ("mid", "B", "C", "A", "VDD", "VSS")
    assert second.parts[1].roles == ("out", "D", "mid", "VDD", "VSS")


def test_loaded_cell_compares_loaded_rings():
    deck = rings.plan(entry("us_nand4_4"), rings.read_limits(LIMITS))
    assert deck.loaded is not None and deck.loaded.load == "20f" and deck.composed[0].load == "20f"
    assert deck.us[0].load == "" and deck.kit.load == ""
    chosen = [*rings.rings_of(deck.us[0], "us"), *rings.rings_of(deck.kit, "kit", ["A"]),
              *rings.rings_of(deck.composed[0], "composed", ["A"]), *rings.rings_of(deck.loaded, "loaded", ["D"])]
    text = rings.deck_text("ring_us_nand4_4.sp", "us_nand4_4", chosen, 30e-9)
    assert "let composed_ratio = loaded_mhz/composed_mhz" in text
    loads = re.findall(r"(?m)^C([a-z0-9_]+?)_[a-d]_\d+ +\S+ +0 20f$", text)
    assert {label: loads.count(label) for label in set(loads)} == {"loaded": 11, "nand4_buf": 11}


def test_deck_holds_every_ring_once():
    chosen, stop = rings.deck_rings(oa211oi_plan(), rings.read_survey(SURVEY), SURVEY)
    assert [ring.name for ring in chosen] == ["us_a", "us_b", "us_c", "us_d", "kit_a2", "or2_a21oi_b", "o21ai_nor2b_b"]
    text = rings.deck_text("ring_us_oa211oi_1.sp", "us_oa211oi_1", chosen, stop)
    assert len(re.findall(r"(?m)^X\S+ .* (us_oa211oi_1|sg13g2_\w+)$", text)) == 99
    assert len(re.findall(r"(?m)^\.ic ", text)) == 7
    assert f"tran 10p {round(stop * 1e9)}n 0 10p" in text


# ----------------------------------------------------------------------
# Double-height cell
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand4_deck(tmp_path_factory):
    """The us_nand4_4 deck as the generator writes it from the case files, run at tt on the schematics."""
    folder = tmp_path_factory.mktemp("nand4")
    done = command("--catalog", CATALOG, "--limits", LIMITS, "--survey", nand4_survey(folder / "case"),
                   "--out", folder / "decks")
    deck = folder / "decks" / "ring_us_nand4_4.sp"
    assert done.returncode == 0 and deck.exists(), done.stdout + done.stderr
    text = deck.read_text()
    figures = run_deck(folder / "run", text, [schematic(folder, "us_nand4_4"), KIT_SPICE])
    return folder / "decks", text, figures


def test_double_height_cell_gets_a_deck(nand4_deck):
    decks, text, _ = nand4_deck
    assert sorted(path.name for path in decks.iterdir()) == ["ring_us_nand4_4.sp", "ring_us_oa211oi_1.sp"]

    # the cell through its slowest input alone, unlike a single-row cell
    rings_in = re.findall(r"(?m)^\.ic v\((\w+)_0\)=0$", text)
    assert rings_in == ["us_d", "kit_d", "nand4_buf_d", "loaded_d"]
    assert "* Cell through its slowest input\n" in text and "through each input" not in text
    assert len(re.findall(r"(?m)^X\w+ .* us_nand4_4$", text)) == 22
    assert len(re.findall(r"(?m)^Cloaded_d_\d+ +\S+ +0 20f$", text)) == 11

    # transient set by the loaded composition, the slowest ring at ss
    assert "tran 10p 33n 0 10p" in text


def test_double_height_deck_measures_its_three_figures(nand4_deck):
    _, _, figures = nand4_deck
    for name in ("us_mhz", "ratio", "composed_ratio"):
        assert name in figures and 0 < figures[name] < 1e4, name
    assert figures["us_mhz"] == figures["us_d_mhz"]
    assert figures["ratio"] == pytest.approx(figures["us_mhz"] / figures["kit_d_mhz"], rel=1e-6)
    assert figures["composed_ratio"] == pytest.approx(figures["loaded_d_mhz"] / figures["nand4_buf_d_mhz"], rel=1e-6)
    assert figures["loaded_d_mhz"] < figures["us_d_mhz"]


@pytest.mark.parametrize("marked", ["D", "B"])
def test_double_height_deck_takes_the_marked_input(tmp_path, marked):
    survey = nand4_survey(tmp_path)
    text = survey.read_text()
    for name in "BD":
        row = next(line for line in NAND4_ROWS if line.startswith(f"| us_nand4_4 | {name} |"))
        text = text.replace(row, f"{row.rsplit('|', 2)[0]}| {'yes' if name == marked else ''} |")
    survey.write_text(text)
    deck = rings.plan(entry("us_nand4_4"), rings.read_limits(LIMITS))
    chosen, _ = rings.deck_rings(deck, rings.read_survey(survey), survey)
    assert [ring.name for ring in chosen if ring.role == "us"] == [f"us_{marked.lower()}"]


def test_survey_covers_a_double_height_cell_and_its_loaded_ring():
    titles = [subject.title for subject in rings.survey_subjects(CATALOG, LIMITS)]
    assert titles == ["us_oa211oi_1", "sg13g2_a21oi_1", "sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1)",
                      "sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1)", "us_nand4_4", "sg13g2_nand4_1",
                      "sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4)", "us_nand4_4 with 20fF"]


# ======================================================================
# Refusals of the generator
# ======================================================================

@pytest.mark.parametrize("case, words", [
    ("rings_no_nearest.toml", "nearest"),
    ("rings_no_composed.toml", "'composed' names no kit composition"),
])
def test_catalogue_without_a_comparison_is_refused(tmp_path, case, words):
    done = command("--catalog", CASES / case, "--limits", LIMITS, "--survey", SURVEY, "--out", tmp_path)
    assert done.returncode == 2
    assert words in done.stderr and "Traceback" not in done.stderr
    assert not list(tmp_path.iterdir())


def test_entry_without_a_nearest_gate_is_refused():
    bare = catalog.Entry(**{**entry().__dict__, "nearest": ""})
    with pytest.raises(UsefulError, match="no nearest kit gate"):
        rings.plan(bare, rings.read_limits(LIMITS))


@pytest.mark.parametrize("old, new, words", [
    ('figure = "ring_us_oa211oi_1.composed_ratio"', 'figure = "ring_us_oa211oi_1.other"', "no [[spec]] row"),
    ("against sg13g2_or2_1 (B, C) into A2 of sg13g2_a21oi_1, and sg13g2_o21ai_1 (B, C, A) into B_N of sg13g2_nor2b_1",
     "against the kit gates of the same function", "names no composition"),
    ("into A2 of sg13g2_a21oi_1", "into B1 of sg13g2_a21oi_1", "differs from !(D | A & (B | C)) at"),
    ("sg13g2_or2_1 (B, C)", "sg13g2_or2_2 (B, C)", "the lock names the compositions"),
    ("that of the sg13g2_a21oi_1 ring", "that of the sg13g2_a21oi_2 ring", "another gate than the nearest"),
    ("(B, C, A) into", "(B, C) into", "sg13g2_o21ai_1 has 3 inputs, 2 are named"),
    ('kind = "cells"', 'kind = "cells', "not valid TOML"),
])
def test_limits_that_name_no_usable_composition_are_refused(tmp_path, old, new, words):
    if old not in LIMITS.read_text():
        pytest.fail(f"{old!r} is not in {LIMITS}")
    limits = edited(tmp_path, LIMITS, old, new)
    done = command("--catalog", CATALOG, "--limits", limits, "--survey", SURVEY, "--out", tmp_path / "decks")
    if not words:
        assert done.returncode == 0, done.stderr
        return
    assert done.returncode == 2, done.stdout
    assert words in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "decks").exists()


def test_missing_limits_file_is_refused(tmp_path):
    done = command("--catalog", CATALOG, "--limits", tmp_path / "absent.toml", "--survey", SURVEY, "--out", tmp_path)
    assert done.returncode == 2 and "cannot read the limits" in done.stderr


@pytest.mark.parametrize("old, new, words", [
    ("| us_oa211oi_1 | A |", "| us_oa211oi_1 | E |", "no survey row for us_oa211oi_1 through A"),
    ("| 742.5 |", "| fast |", "garbled survey row"),
    ("| 459.9 |", "| 0.0 |", "zero or less"),
    ("| 459.9 |", "| 0.1 |", ""),
    ("| 802.1 | 498.1 |  |", "| 802.1 | 498.1 | yes |", "2 slowest inputs marked"),
    ("| 742.5 | 459.9 | yes |", "| 742.5 | 459.9 |  |", "0 slowest inputs marked"),
    ("| ring | input |", "| rings | input |", "no survey table"),
])
def test_survey_table_is_read_or_refused(tmp_path, old, new, words):
    survey = edited(tmp_path, nand4_survey(tmp_path / "case"), old, new)
    done = command("--catalog", CATALOG, "--limits", LIMITS, "--survey", survey, "--out", tmp_path / "decks")
    if not words:
        assert done.returncode == 0, done.stderr
        assert (tmp_path / "decks" / "ring_us_oa211oi_1.sp").exists()
        return
    assert done.returncode == 2
    assert words in done.stderr and "Traceback" not in done.stderr


def test_missing_survey_is_refused(tmp_path):
    done = command("--catalog", CATALOG, "--limits", LIMITS, "--survey", tmp_path / "absent.md", "--out", tmp_path)
    assert done.returncode == 2 and "make rings-survey" in done.stderr


def test_double_height_cell_without_survey_rows_is_refused(tmp_path):
    done = command("--catalog", CATALOG, "--limits", LIMITS, "--survey", SURVEY, "--out", tmp_path)
    assert done.returncode == 2
    assert "no survey row for us_nand4_4 through A" in done.stderr and "Traceback" not in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text", ["!((A1*A2)+B1", "!(A1 A2) +", "A1 % B1", ""])
def test_garbled_kit_function_is_refused(text):
    with pytest.raises(UsefulError, match="function"):
        rings.parse_function(text, "sg13g2_x")


@pytest.mark.parametrize("text, values, expected", [
    ("!(A+!B_N)", {"A": False, "B_N": True}, True),
    ("!(A+!B_N)", {"A": False, "B_N": False}, False),
    ("(A1 A2)'", {"A1": True, "A2": True}, False),
    ("A^B", {"A": True, "B": True}, False),
])
def test_kit_functions_evaluate(text, values, expected):
    assert rings.parse_function(text, "sg13g2_x")(values) is expected


def test_kit_gate_absent_from_the_liberty_is_refused():
    with pytest.raises(UsefulError, match="no cell sg13g2_nokit_1"):
        rings.kit_gate("sg13g2_nokit_1")


def test_non_inverting_ring_is_refused():
    with pytest.raises(UsefulError, match="cannot oscillate"):
        rings.side_values(rings.gate_subject(rings.kit_gate("sg13g2_or2_1")), "A")


def test_input_the_output_ignores_is_refused():
    subject = rings.Subject("us", "us_x_1", ("A", "B"), lambda values: not values["A"], ())
    with pytest.raises(UsefulError, match="never depends on B"):
        rings.side_values(subject, "B")


# ======================================================================
# Survey
# ======================================================================

@pytest.mark.parametrize("figures, expected", [
    ({"A1": (802.2, 497.0), "A2": (744.0, 460.0)}, "A2"),
    ({"A2": (744.0, 460.0), "A1": (802.2, 497.0)}, "A2"),
    ({"A1": (700.0, 497.0), "A2": (744.0, 460.0)}, "A2"),
])
def test_survey_takes_the_least_input_at_ss(figures, expected):
    assert rings.slowest_input(figures) == expected


@pytest.mark.parametrize("periods, expected", [([2.0, 5.0], 27e-9), ([5.0, 2.0], 27e-9), ([4.0], 21e-9), ([3.8], 20e-9)])
def test_transient_follows_the_slowest_ring(periods, expected):
    assert rings.stop_time(periods) == pytest.approx(expected)


def test_survey_output_is_read_and_written_back(tmp_path):
    deck = oa211oi_plan()
    text = (CASES / "rings_sim.txt").read_text()
    figures = rings.parse_sim(text, [deck.kit])
    assert figures["sg13g2_a21oi_1"] == {"A1": (802.15, 498.1), "A2": (742.47, 459.94), "B1": (1335.2, 834.7)}

    survey = tmp_path / SURVEY.name
    survey.write_text(SURVEY.read_text())
    rings.write_survey(survey, rings.survey_rows(deck.kit, figures["sg13g2_a21oi_1"]))
    table = rings.read_survey(survey)
    assert [row.input for row in table.values() if row.slowest] == ["A2"]
    assert table["sg13g2_a21oi_1", "B1"].ss == pytest.approx(834.7)


def test_survey_output_without_a_figure_is_refused():
    text = (CASES / "rings_sim.txt").read_text().replace("survey_b1_mhz=834.7", "survey_b1_mhz=none")
    with pytest.raises(UsefulError, match="no figure survey_b1_mhz"):
        rings.parse_sim(text, [oa211oi_plan().kit])


# ======================================================================
# Committed decks
# ======================================================================

def test_committed_decks_are_current(tmp_path):
    written = rings.write_decks(out=tmp_path)
    assert written, "no deck written"
    for path in written:
        assert (ROOT / "benches" / path.name).read_text() == path.read_text(), f"benches/{path.name} is stale"


# ----------------------------------------------------------------------
# Report of a sign-off run
# ----------------------------------------------------------------------

RUN_LOG = """us_c_t3             =  3.846681e-09
us_a_mhz = 7.4912764086e+02
us_c_mhz = 5.3330242549e+02
kit_a2_mhz = 7.4246178549e+02
or2_a21oi_b_mhz = 3.3290144919e+02
us_a_fj = 1.2585650909e+01
kit_a2_fj = 5.9900745455e+00
us_mhz = 5.3330242549e+02
kit_mhz = 7.4246178549e+02
composed_mhz = 3.3290144919e+02
ratio = 7.1828939336e-01
"""


def test_report_reads_every_ring_and_leaves_out_the_picks():
    found = rings.run_figures(RUN_LOG, "run.log")
    assert found == {
        "us_a": {"mhz": pytest.approx(749.12764086), "fj": pytest.approx(12.585650909)},
        "us_c": {"mhz": pytest.approx(533.30242549)},
        "kit_a2": {"mhz": pytest.approx(742.46178549), "fj": pytest.approx(5.9900745455)},
        "or2_a21oi_b": {"mhz": pytest.approx(332.90144919)},
    }


@pytest.mark.parametrize("line, words", [
    ("us_b_mhz = fast", "cannot read"),
    ("us_b_mhz = 0", "not a positive figure"),
    ("us_b_mhz = nan", "not a positive figure"),
    ("us_b_fj = 1.0", "no ring frequency printed for every ring"),
])
def test_report_refuses_a_garbled_log(line, words):
    with pytest.raises(UsefulError, match=words):
        rings.run_figures(RUN_LOG + line + "\n", "run.log")


def test_report_refuses_an_empty_log():
    with pytest.raises(UsefulError, match="no ring frequency"):
        rings.run_figures("ngspice-45 done\n", "run.log")


def test_report_names_what_each_ring_is_built_of():
    cell = catalog.find(catalog.load(ROOT / "cells" / "catalog.toml"), "us_oa211oi_1")
    from usefulgatesynth import names
    kit_lef = names.kit_lef()
    own = ROOT / "lef" / "us_oa211oi_1.lef"
    assert rings.subject_sites(cell, "us_c", 0.48, kit_lef, own) == ("us_oa211oi_1", 15)
    assert rings.subject_sites(cell, "kit_a2", 0.48, kit_lef, own) == ("sg13g2_a21oi_1", 5)
    assert rings.subject_sites(cell, "o21ai_nor2b_b", 0.48, kit_lef, own) == (
        "sg13g2_o21ai_1 + sg13g2_nor2b_1", 10)
    with pytest.raises(UsefulError, match="neither the cell"):
        rings.subject_sites(cell, "nand2_x", 0.48, kit_lef, own)


def test_report_names_a_double_height_cell_and_its_loaded_ring(tmp_path):
    from usefulgatesynth import names
    cell, kit_lef = entry("us_nand4_4"), names.kit_lef()
    own = ROOT / "lef" / "us_nand4_4.lef"
    assert rings.subject_sites(cell, "us_d", 0.48, kit_lef, own) == ("us_nand4_4 (2 rows)", 34)
    assert rings.subject_sites(cell, "loaded_d", 0.48, kit_lef, own) == ("us_nand4_4 (2 rows)", 34)
    assert rings.subject_sites(cell, "kit_d", 0.48, kit_lef, own) == ("sg13g2_nand4_1", 6)
    assert rings.subject_sites(cell, "nand4_buf_d", 0.48, kit_lef, own) == ("sg13g2_nand4_1 + sg13g2_buf_4", 14)
    with pytest.raises(UsefulError, match="does not exist"):
        rings.subject_sites(cell, "loaded_d", 0.48, kit_lef, tmp_path / "absent.lef")


def test_report_without_a_deck_log_fails(tmp_path):
    result = command("report", "--run-dir", tmp_path, "--survey", tmp_path / "rings.md")
    assert result.returncode == 2
    assert "the run has no log of this deck" in result.stderr
