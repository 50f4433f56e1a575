# ----------------------------------------------------------------------
# characterise.py  Timing, power and leakage of built cells from ngspice
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import fnmatch
import heapq
import itertools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, BrokenExecutor, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from usefulgatesynth import catalog
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import output, parse
from usefulgatesynth.generated import write_text

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
LIMITS = ROOT / "signoff" / "usefulgatesynth.limits.toml"
CATALOG = ROOT / "cells" / "catalog.toml"
PENDING = ROOT / "signoff" / "pending"
TEMPLATES = Path(__file__).parent / "templates"
GENERATOR = "python -m usefulgatesynth characterise (usefulgatesynth/characterise.py)"
PROGRAM = "usefulgatesynth.characterise"
KIT = "ihp-sg13g2"

# Kit Liberty of a corner, by process
KIT_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
UNITS = {
    "time_unit":               "1ns",
    "voltage_unit":            "1V",
    "current_unit":            "1uA",
    "leakage_power_unit":      "1pW",
    "pulling_resistance_unit": "1kohm",
    "capacitive_load_unit":    "1,pf",
}

# Model sections signoff loads, with the corner key that names each
MODEL_FILES = (
    ("lib",     "cornerMOSlv.lib",    "mos", "process"),
    ("lib",     "cornerMOShv.lib",    "mos", "process"),
    ("lib",     "cornerRES.lib",      "res", "res"),
    ("lib",     "cornerCAP.lib",      "cap", "cap"),
    ("lib",     "cornerHBT.lib",      "hbt", "hbt"),
    ("lib",     "cornerDIO.lib",      "dio", "process"),
    ("include", "sg13g2_bondpad.lib", "",    ""),
)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

# Transient options of signoff's own decks, with trtol tightened from 0.5 to 0.15: at 0.15 and a
# 50 ps step every row of us_o22ai_1 at ss came within 0.5% of a run at a 1 ps step
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Maximum time step: a share of the row's input transition, never over the ceiling (ns)
STEP_SHARE   = 0.1
STEP_CEILING = 0.05

# Edge timing (ns); a screening window that proves too short is doubled, up to SCREEN_TRIES runs
EDGE_START   = 0.1
WINDOW_FLOOR = 2.0
SCREEN_HIGH  = 20.0
SCREEN_TRIES = 3

# Output must be this close to its rail, as a share of the supply, before the next edge
SETTLE = 0.02

# ngspice is given this long (s) for one deck
DECK_TIMEOUT = 3600

OUTPUT = "Y"
SUPPLIES = ("VDD", "VSS")

# Per copy and output edge (f, r): delay, transition, Y at the window's end, VDD charge and input charge
EDGE_MEASURES = ("fd", "ft", "fs", "fe", "fq", "rd", "rt", "rs", "re", "rq")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
POINTS = ("low", "high")
MEASURE_FILE = "measures.txt"
RESULT_FILE  = "result.json"
TIME_FILE    = "time.json"

# A cell missing from the Liberty fails both of these signoff checks
PENDING_NAME   = "usefulgatesynth"
PENDING_CHECKS = ("liberty", "arcs")


class CharacterisationError(UsefulError):
    """A limits file, kit file or request that stops every cell."""


class CellFailure(Exception):
    """A run, measure or netlist that stops one cell; the message names its deck and log or file."""


class Unsettled(CellFailure):
    """An output that had not reached its rail when the next edge or the end came."""


# ======================================================================
# Corners and models
# ======================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def model_folder(kit_folder: Path | None = None) -> Path:
    return (kit_folder or kit_root()) / "libs.tech" / "ngspice" / "models"


def lib_sections(path: Path) -> set[str]:
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CharacterisationError(f"cannot read the kit's model file {path}: {error.strerror or error}") from None
    return {match.lower() for match in re.findall(r"(?im)^\s*\.lib\s+(\w+)\s*$", text)}


def _number(entry: dict, key: str, path: Path, name: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{path}: corner {name} needs a number for {key}, got {value!r}")
    return float(value)


def load_corners(path: Path = LIMITS, kit_folder: Path | None = None) -> dict[str, Corner]:
    """Corners of the limits file, each checked against the kit's model sections."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read the corners in {path}: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CharacterisationError(f"{path} names no [[corner]]")

    sections = {}
    corners: dict[str, Corner] = {}
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise CharacterisationError(f"{path}: corner number {number} has no name")
        name = entry["name"]
        if name in corners:
            raise CharacterisationError(f"{path}: corner {name} is given twice")
        words = {}
        for key in ("process", "res", "cap", "hbt"):
            value = entry.get(key, "typ" if key != "process" else None)
            if not isinstance(value, str) or not re.fullmatch(r"[a-z]+", value):
                raise CharacterisationError(f"{path}: corner {name} has {key} {value!r}")
            words[key] = value
        vdd = _number(entry, "vdd", path, name)
        temp = _number(entry, "temp", path, name)
        if not vdd > 0:
            raise CharacterisationError(f"{path}: corner {name} has vdd {vdd:g}")
        corner = Corner(name, words["process"], vdd, temp, words["res"], words["cap"], words["hbt"])

        # every section the header names must be in the kit
        for kind, file, prefix, key in MODEL_FILES:
            if kind != "lib":
                continue
            model = model_folder(kit_folder) / file
            if model not in sections:
                sections[model] = lib_sections(model)
            section = f"{prefix}_{getattr(corner, key)}"
            if section not in sections[model]:
                raise CharacterisationError(f"{path}: corner {name} asks for {section}, which {model} does not hold")
        corners[name] = corner
    return corners


def pick_corners(corners: dict[str, Corner], names: list[str], path: Path = LIMITS) -> list[Corner]:
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CharacterisationError(f"{path} has no corner {', '.join(unknown)}; its corners are "
                                    f"{', '.join(corners)}")
    return [corners[name] for name in names]


def model_header(corner: Corner, kit_folder: Path | None = None) -> list[str]:
    """The model lines signoff writes into its own decks at this corner."""
    lines = []
    for kind, file, prefix, key in MODEL_FILES:
        path = model_folder(kit_folder) / file
        if kind == "lib":
            lines.append(f".lib {path} {prefix}_{getattr(corner, key)}")
        else:
            lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def spiceinit(kit_folder: Path | None = None) -> str:
    folder = (kit_folder or kit_root()) / "libs.tech" / "ngspice" / "osdi"
    return "\n".join([*SPICEINIT, *(f"osdi {folder / name}" for name in OSDI)]) + "\n"


# ======================================================================
# Kit Liberty
# ======================================================================

@dataclass(frozen=True)
class KitTables:
    path: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    def ramp(self, transition: float, edge: str) -> float:
        """0-100% time (ns) of a straight input ramp whose library transition is given."""
        lower, upper = (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)
        return transition * self.derate / ((upper - lower) / 100)


def kit_liberty_path(corner: Corner, kit_folder: Path | None = None) -> Path:
    """sg13g2_stdcell_typ_1p20V_25C.lib and the like, named from the corner."""
    word = KIT_WORDS.get(corner.process)
    if word is None:
        raise CharacterisationError(f"the kit has no standard-cell Liberty for process {corner.process} "
                                    f"(corner {corner.name})")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    degrees = f"{corner.temp:g}".replace("-", "m")
    return ((kit_folder or kit_root()) / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{word}_{volts}V_{degrees}C.lib")


def _attribute(text: str, name: str, path: Path) -> str:
    match = re.search(rf"(?m)^\s*{name}\s*:\s*\"?([^\";]*?)\"?\s*;", text)
    if not match:
        raise CharacterisationError(f"{path}: no {name} attribute")
    return match.group(1).strip()


def _percent(text: str, name: str, path: Path) -> float:
    value = _attribute(text, name, path)
    try:
        number = float(value)
    except ValueError:
        raise CharacterisationError(f"{path}: {name} is {value!r}, not a number") from None
    if not 0 < number < 100:
        raise CharacterisationError(f"{path}: {name} is {number:g}, outside 0 to 100")
    return number


def _template_indexes(text: str, kind: str, name: str, path: Path) -> tuple[tuple[float, ...], tuple[float, ...]]:
    match = re.search(rf"\b{kind}\s*\(\s*{name}\s*\)\s*\{{([^{{}}]*)\}}", text)
    if not match:
        raise CharacterisationError(f"{path}: no {kind} {name}")
    body = match.group(1)
    variables = dict(re.findall(r"\b(variable_[12])\s*:\s*(\w+)\s*;", body))
    if variables != {"variable_1": "input_net_transition" if kind == "lu_table_template" else "input_transition_time",
                     "variable_2": "total_output_net_capacitance"}:
        raise CharacterisationError(f"{path}: {name} has the variables {variables}, not the input "
                                    "transition and the output load")
    indexes = []
    for key in ("index_1", "index_2"):
        found = re.findall(rf"\b{key}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", body)
        if len(found) != 1:
            raise CharacterisationError(f"{path}: {name} has {len(found)} readable {key} lines, not one")
        try:
            values = tuple(float(item) for item in found[0].split(","))
        except ValueError:
            raise CharacterisationError(f"{path}: {name} {key} \"{found[0]}\" is garbled") from None
        if len(values) < 2 or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise CharacterisationError(f"{path}: {name} {key} \"{found[0]}\" is not an increasing "
                                        "list of positive numbers")
        indexes.append(values)
    return indexes[0], indexes[1]


def read_kit_liberty(path: Path) -> KitTables:
    """Table indexes, thresholds and units of the kit's Liberty header."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CharacterisationError(f"cannot read the kit Liberty {path}: {error.strerror or error}") from None

    # the header ends where the first cell starts
    start = re.search(r"(?m)^\s*cell\s*\(", text)
    header = text[:start.start()] if start else text

    for name, wanted in UNITS.items():
        if name == "capacitive_load_unit":
            found = re.search(r"\bcapacitive_load_unit\s*\(\s*([^)]*)\)", header)
            value = re.sub(r"\s", "", found.group(1)).lower() if found else None
        else:
            value = _attribute(header, name, path)
        if value != wanted:
            raise CharacterisationError(f"{path}: {name} is {value!r}; the characteriser works in {wanted}")

    delay = _template_indexes(header, "lu_table_template", DELAY_TEMPLATE, path)
    power = _template_indexes(header, "power_lut_template", POWER_TEMPLATE, path)
    if delay != power:
        raise CharacterisationError(f"{path}: {POWER_TEMPLATE} and {DELAY_TEMPLATE} have different indexes")

    derate = _attribute(header, "slew_derate_from_library", path)
    try:
        derate_value = float(derate)
    except ValueError:
        raise CharacterisationError(f"{path}: slew_derate_from_library is {derate!r}") from None
    if not 0 < derate_value <= 1:
        raise CharacterisationError(f"{path}: slew_derate_from_library is {derate_value:g}")

    tables = KitTables(
        path=str(path),
        index_1=delay[0],
        index_2=delay[1],
        input_rise=_percent(header, "input_threshold_pct_rise", path),
        input_fall=_percent(header, "input_threshold_pct_fall", path),
        output_rise=_percent(header, "output_threshold_pct_rise", path),
        output_fall=_percent(header, "output_threshold_pct_fall", path),
        lower_rise=_percent(header, "slew_lower_threshold_pct_rise", path),
        lower_fall=_percent(header, "slew_lower_threshold_pct_fall", path),
        upper_rise=_percent(header, "slew_upper_threshold_pct_rise", path),
        upper_fall=_percent(header, "slew_upper_threshold_pct_fall", path),
        derate=derate_value,
    )
    if not tables.lower_rise < tables.upper_rise or not tables.lower_fall < tables.upper_fall:
        raise CharacterisationError(f"{path}: a lower slew threshold is not below its upper one")
    return tables


# ======================================================================
# Input states
# ======================================================================

def sensitising_states(expression: str, inputs: list[str], pin: str) -> list[dict[str, int]]:
    """Levels of the other inputs under which Y follows pin, sorted by their binary value."""
    tree = parse(expression)
    others = [name for name in inputs if name != pin]
    if len(others) != len(inputs) - 1 or sorted(inputs) != sorted(tree.inputs()):
        raise CharacterisationError(f"{pin} and the inputs {' '.join(inputs)} are not those of {expression}")
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        low = output(tree, {**levels, pin: False})
        high = output(tree, {**levels, pin: True})
        if low == high:
            continue
        if not low:
            raise CharacterisationError(f"{expression} is not negative unate in {pin}")
        states.append(levels)
    if not states:
        raise CharacterisationError(f"no state of the other inputs lets {pin} switch {expression}")
    return states


def input_states(inputs: list[str]) -> list[dict[str, int]]:
    """Every input state, the first input most significant."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_text(levels: dict[str, int]) -> str:
    return ", ".join(f"{name} = {level}" for name, level in levels.items()) or "no side input"


# ======================================================================
# Decks
# ======================================================================

@dataclass(frozen=True)
class Copy:
    """One instance of the cell: its switching pin (empty for a static copy), levels, ramps and load."""

    tag: str
    pin: str
    levels: dict[str, int]
    ramp_rise: float = 0.0
    ramp_fall: float = 0.0
    load: float = 0.0


@dataclass(frozen=True)
class Cell:
    name: str
    expression: str
    inputs: tuple[str, ...]
    netlist: Path
    ports: tuple[str, ...]


def _environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _value(number: float) -> str:
    return f"{number:.9g}"


def max_step(transition: float) -> float:
    return min(transition * STEP_SHARE, STEP_CEILING)


def edge_times(window: float) -> dict[str, float]:
    """Input edges, end of the second window and stop; ngspice cannot measure at the stop time itself."""
    return {"rise": EDGE_START, "fall": EDGE_START + window, "end": EDGE_START + 2 * window,
            "stop": 2 * EDGE_START + 2 * window}


def copy_measures(tag: str) -> list[str]:
    return [f"{name}_{tag}" for name in EDGE_MEASURES]


def _nets(cell: Cell, copy: Copy) -> str:
    nets = []
    for port in cell.ports:
        if port == OUTPUT:
            nets.append(f"y_{copy.tag}")
        elif port == "VDD":
            nets.append(f"vdd_{copy.tag}")
        elif port == "VSS":
            nets.append("0")
        elif port == copy.pin:
            nets.append(f"in_{copy.tag}")
        else:
            nets.append(f"{port.lower()}_{copy.tag}")
    return " ".join(nets)


def _sides(copy: Copy, vdd: float) -> list[dict[str, str]]:
    return [{"node": f"{name.lower()}_{copy.tag}", "volts": _value(vdd * level)}
            for name, level in copy.levels.items()]


def edge_deck(cell: Cell, corner: Corner, kit: KitTables, copies: list[Copy], window: float, tmax: float,
              deck: str, description: str, kit_folder: Path | None = None) -> str:
    """Deck whose copies each see their pin rise, then fall one window later; times in ns."""
    times = edge_times(window)
    vdd = corner.vdd
    rows = []
    for copy in copies:
        if copy.ramp_rise >= window or copy.ramp_fall >= window:
            raise CellFailure(f"{deck}: the window {window:g} ns is shorter than the ramps of {copy.tag}")
        pwl = (f"0 0 {_value(times['rise'])}n 0 {_value(times['rise'] + copy.ramp_rise)}n {_value(vdd)} "
               f"{_value(times['fall'])}n {_value(vdd)} {_value(times['fall'] + copy.ramp_fall)}n 0")
        rows.append({
            "tag": copy.tag,
            "about": (f"{copy.pin} switching, {state_text(copy.levels)}, ramps {_value(copy.ramp_rise)} ns up "
                      f"and {_value(copy.ramp_fall)} ns down, {_value(copy.load * 1000)} fF"),
            "pwl": pwl,
            "sides": _sides(copy, vdd),
            "nets": _nets(cell, copy),
            "load": _value(copy.load),
            "measures": copy_measures(copy.tag),
        })
    levels = {
        "input_rise":  _value(vdd * kit.input_rise / 100),
        "input_fall":  _value(vdd * kit.input_fall / 100),
        "output_rise": _value(vdd * kit.output_rise / 100),
        "output_fall": _value(vdd * kit.output_fall / 100),
        "lower_rise":  _value(vdd * kit.lower_rise / 100),
        "upper_rise":  _value(vdd * kit.upper_rise / 100),
        "lower_fall":  _value(vdd * kit.lower_fall / 100),
        "upper_fall":  _value(vdd * kit.upper_fall / 100),
    }
    return _environment().get_template("char_edges.sp.j2").render(
        title=f"{cell.name} {description} at {corner.name}, generated by {GENERATOR}",
        deck=deck,
        description=description,
        netlist=cell.netlist,
        corner=corner.name,
        header=model_header(corner, kit_folder),
        times={key: _value(value) for key, value in times.items()},
        copies=rows,
        vdd=_value(vdd),
        cell=cell.name,
        tstep=_value(tmax),
        tmax=_value(tmax),
        options=OPTIONS,
        levels=levels,
        measures=MEASURE_FILE,
    )


def leakage_deck(cell: Cell, corner: Corner, deck: str, kit_folder: Path | None = None) -> tuple[str, list[str]]:
    copies = []
    for number, levels in enumerate(input_states(list(cell.inputs))):
        copy = Copy(f"s{number}", "", levels)
        copies.append({"tag": copy.tag, "about": state_text(levels), "sides": _sides(copy, corner.vdd),
                       "nets": _nets(cell, copy)})
    text = _environment().get_template("char_leakage.sp.j2").render(
        title=f"{cell.name} leakage at {corner.name}, generated by {GENERATOR}",
        deck=deck,
        description="Power of every source in every input state",
        netlist=cell.netlist,
        corner=corner.name,
        header=model_header(corner, kit_folder),
        copies=copies,
        vdd=_value(corner.vdd),
        cell=cell.name,
        measures=MEASURE_FILE,
    )
    return text, [f"lk_{copy['tag']}" for copy in copies]


# ======================================================================
# One run
# ======================================================================

@dataclass(frozen=True)
class Run:
    """One ngspice deck in its own folder, as a worker receives it."""

    folder: str
    deck: str
    text: str
    spiceinit: str
    measures: tuple[str, ...]


def read_measures(text: str, names, where: str) -> dict[str, float]:
    """The named values of a measure file; a missing, repeated or garbled one stops the cell."""
    wanted = set(names)
    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1).lower() not in wanted:
            raise CellFailure(f"{where} line {number} is not a measure of the deck: {line.strip()}")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise CellFailure(f"{where} line {number}: measure {name} is garbled: {line.strip()}") from None
        if not math.isfinite(value):
            raise CellFailure(f"{where} line {number}: measure {name} is {match.group(2)}")
        if name in values:
            raise CellFailure(f"{where} line {number}: measure {name} appears twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        listed = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise CellFailure(f"{where} lacks the measures {listed}")
    return values


def log_problem(text: str) -> str:
    """The first line of an ngspice log that reports an error or a failed measure, or ''."""
    for line in text.splitlines():
        if re.search(r"(?i)\berror\b|failed|not available", line):
            line = " ".join(line.split())
            return line if len(line) <= 160 else line[:157] + "..."
    return ""


@dataclass(frozen=True)
class Timing:
    """Wall seconds of one ngspice run and the CPU seconds it used."""

    wall: float
    cpu: float


def _child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def execute(run: Run) -> tuple[dict[str, float], Timing]:
    """Write, run and read one deck; returns the measures and the run's timing."""
    folder = Path(run.folder)
    deck = folder / run.deck
    log = deck.with_suffix(".log")
    measures = folder / MEASURE_FILE
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for stale in (log, measures):
            stale.unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(run.spiceinit, encoding="utf-8")
        deck.write_text(run.text, encoding="utf-8")
    except OSError as error:
        raise CellFailure(f"cannot write the run folder {folder}: {error.strerror or error}") from None

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.monotonic()
    cpu = _child_cpu()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=DECK_TIMEOUT)
    except FileNotFoundError:
        raise CellFailure(f"ngspice is not on PATH, so {deck} did not run") from None
    except subprocess.TimeoutExpired:
        raise CellFailure(f"ngspice ran {deck} for over {DECK_TIMEOUT} s; see {log}") from None
    timing = Timing(time.monotonic() - start, _child_cpu() - cpu)
    log.write_text(done.stdout + done.stderr, encoding="utf-8")

    if done.returncode != 0:
        problem = log_problem(done.stdout + done.stderr)
        raise CellFailure(f"ngspice failed on {deck} (status {done.returncode}{': ' + problem if problem else ''}); "
                          f"see {log}")
    problem = log_problem(done.stdout + done.stderr)
    if problem:
        raise CellFailure(f"{deck}: {problem}; see {log}")
    try:
        text = measures.read_text(encoding="utf-8")
    except OSError:
        raise CellFailure(f"{deck} wrote no {measures.name}; see {log}") from None
    return read_measures(text, run.measures, f"{measures} (deck {deck}, log {log})"), timing


# ======================================================================
# Figures
# ======================================================================

def internal_energies(vdd: float, window: float, load: float, fall_charge: float, rise_charge: float,
                      fall_leakage: float, rise_leakage: float) -> tuple[float, float]:
    """(output falling, output rising) internal energy in pJ from VDD's charge and the held states' leakage (pW).

    The supply current at the end of a window still rings and carries slow tails, so the leakage taken off
    is the DC leakage of the state held through the window. On a falling output the load discharges into
    VSS, so its C V^2 comes off the rising edge only.
    """
    fall = -vdd * fall_charge * 1e12 - fall_leakage * window * 1e-9
    rise = -vdd * rise_charge * 1e12 - rise_leakage * window * 1e-9 - load * vdd ** 2
    return fall, rise


def held_leakage(leakage: list[dict], copy: Copy, where: str) -> tuple[float, float]:
    """DC leakage (pW) of a copy with its pin high (output falling) and low (output rising)."""
    powers = []
    for level in (1, 0):
        held = {**copy.levels, copy.pin: level}
        found = [row["value"] for row in leakage if row["state"] == held]
        if len(found) != 1:
            raise CellFailure(f"{where}: the leakage run gave {len(found)} values for the state "
                              f"{state_text(held)} of copy {copy.tag}, not one")
        powers.append(found[0])
    return powers[0], powers[1]


def copy_figures(values: dict[str, float], copy: Copy, corner: Corner, kit: KitTables, window: float,
                 where: str, leakage: tuple[float, float] | None = None) -> dict[str, float]:
    """Delays and transitions (ns), input capacitances (pF) and, given the held leakage, internal energies (pJ)."""
    def get(name):
        return values[f"{name}_{copy.tag}"]

    vdd = corner.vdd
    if get("fs") > SETTLE * vdd:
        raise Unsettled(f"{where}: Y of copy {copy.tag} is at {get('fs'):.4g} V when its input falls, "
                          f"not within {100 * SETTLE:g}% of VSS, so the window is too short")
    if get("rs") < (1 - SETTLE) * vdd:
        raise Unsettled(f"{where}: Y of copy {copy.tag} is at {get('rs'):.4g} V at the end, "
                          f"not within {100 * SETTLE:g}% of VDD, so the window is too short")
    for name in ("ft", "rt"):
        if not get(name) > 0:
            raise CellFailure(f"{where}: transition {name}_{copy.tag} is {get(name):.4g} s")

    figures = {
        "cell_fall":        get("fd") * 1e9,
        "fall_transition":  get("ft") * 1e9 / kit.derate,
        "cell_rise":        get("rd") * 1e9,
        "rise_transition":  get("rt") * 1e9 / kit.derate,
        "rise_capacitance": abs(get("fq")) / vdd * 1e12,
        "fall_capacitance": abs(get("rq")) / vdd * 1e12,
    }
    if leakage is not None:
        fall_power, rise_power = internal_energies(vdd, window, copy.load, get("fe"), get("re"), *leakage)
        figures["fall_power"] = fall_power
        figures["rise_power"] = rise_power
    return figures


def default_group(states: list[dict[str, list]]) -> dict[str, list]:
    """At every point the greatest delay and, apart, the greatest transition over the states.

    slowest_rise and slowest_fall name the state of the delay, slowest_rise_transition and
    slowest_fall_transition that of the transition; ties go to the first state.
    """
    rows = len(states[0]["cell_rise"])
    columns = len(states[0]["cell_rise"][0])
    group: dict[str, list] = {}
    for edge in ("rise", "fall"):
        for table, key in ((f"cell_{edge}", f"slowest_{edge}"), (f"{edge}_transition", f"slowest_{edge}_transition")):
            values = [[0.0] * columns for _ in range(rows)]
            chosen = [[0] * columns for _ in range(rows)]
            for row in range(rows):
                for column in range(columns):
                    worst = 0
                    for index, state in enumerate(states):
                        if state[table][row][column] > states[worst][table][row][column]:
                            worst = index
                    chosen[row][column] = worst
                    values[row][column] = states[worst][table][row][column]
            group[table] = values
            group[key] = chosen
    return group


def mean_tables(states: list[dict[str, list]], name: str) -> list[list[float]]:
    rows = len(states[0][name])
    columns = len(states[0][name][0])
    return [[sum(state[name][row][column] for state in states) / len(states) for column in range(columns)]
            for row in range(rows)]


def pin_capacitance(copies: list[dict[str, float]]) -> dict:
    """Mean, least and greatest input capacitance (pF) over copies, rising and falling apart."""
    if not copies:
        raise CharacterisationError("no copy to take a pin capacitance from")
    figures = {}
    for edge in ("rise", "fall"):
        values = [copy[f"{edge}_capacitance"] for copy in copies]
        figures[f"{edge}_capacitance"] = sum(values) / len(values)
        figures[f"{edge}_capacitance_range"] = [min(values), max(values)]
    figures["capacitance"] = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
    return figures


def leakage_powers(values: dict[str, float], inputs: list[str], vdd: float, where: str) -> list[dict]:
    rows = []
    for number, levels in enumerate(input_states(inputs)):
        # The deck sums the power of every source. The inputs' share, their gate
        # leakage, is also taken off the supply energy of the edges, where it is negligible.
        power = -values[f"lk_s{number}"] * 1e12
        if not power > 0:
            raise CellFailure(f"{where}: the leakage in state {state_text(levels)} is {power:.4g} pW")
        rows.append({"state": levels, "value": power})
    return rows


# ======================================================================
# Cell and corner plans
# ======================================================================

def _tag(pin: str, state: int, point: str) -> str:
    return f"{pin.lower()}_s{state}_{point}"


@dataclass
class Job:
    """One cell at one corner: its runs and the figures read so far."""

    number: int
    cell: Cell
    corner: Corner
    kit: KitTables
    folder: Path
    pins: list[str]
    rows: list[int]
    states: dict[str, list[dict[str, int]]]
    screen_windows: dict[str, float] = field(default_factory=dict)
    screen_tries: dict[str, int] = field(default_factory=dict)
    screening: dict[str, dict[tuple[str, int], dict]] = field(default_factory=dict)
    table_rows: dict[tuple[str, int], list[list[dict]]] = field(default_factory=dict)
    row_windows: dict[tuple[str, int], float] = field(default_factory=dict)
    leakage: list[dict] | None = None
    planned: int = 0
    done: int = 0
    screening_runs: int = 0
    started: float | None = None
    ended: float | None = None
    timings: dict[str, list[Timing]] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.cell.name} at {self.corner.name}"

    def screen_copies(self, point: str) -> dict[tuple[str, int], Copy]:
        """Copies at the low or high table point, by pin and state number."""
        row, column = (0, 0) if point == "low" else (len(self.kit.index_1) - 1, len(self.kit.index_2) - 1)
        transition = self.kit.index_1[row]
        return {(pin, number): Copy(_tag(pin, number, point), pin, levels, self.kit.ramp(transition, "rise"),
                                    self.kit.ramp(transition, "fall"), self.kit.index_2[column])
                for pin in self.pins for number, levels in enumerate(self.states[pin])}

    def row_copies(self, pin: str, row: int) -> list[Copy]:
        transition = self.kit.index_1[row]
        return [Copy(f"s{number}_l{column}", pin, levels, self.kit.ramp(transition, "rise"),
                     self.kit.ramp(transition, "fall"), load)
                for number, levels in enumerate(self.states[pin])
                for column, load in enumerate(self.kit.index_2)]

    def row_window(self, pin: str, row: int) -> float:
        """The input ramp and twice the slowest state's delay and 1.5 transitions at the high point."""
        slowest = 0.0
        for number in range(len(self.states[pin])):
            figures = self.screening["high"][(pin, number)]
            for edge in ("rise", "fall"):
                slowest = max(slowest, figures[f"cell_{edge}"] + 1.5 * figures[f"{edge}_transition"])
        transition = self.kit.index_1[row]
        ramp = max(self.kit.ramp(transition, "rise"), self.kit.ramp(transition, "fall"))
        return max(WINDOW_FLOOR, ramp + 2 * slowest)


def run_folder(job: Job, name: str) -> Path:
    return job.folder / name


def screening_run(job: Job, point: str, kit_folder: Path | None = None) -> Run:
    copies = list(job.screen_copies(point).values())
    window = job.screen_windows[point]
    row = 0 if point == "low" else len(job.kit.index_1) - 1
    name = f"screening_{point}"
    text = edge_deck(job.cell, job.corner, job.kit, copies, window, max_step(job.kit.index_1[row]), f"{name}.sp",
                     f"screening at the {point} table point", kit_folder=kit_folder)
    measures = tuple(name for copy in copies for name in copy_measures(copy.tag))
    return Run(str(run_folder(job, name)), f"{name}.sp", text, spiceinit(kit_folder), measures)


def row_run(job: Job, pin: str, row: int, kit_folder: Path | None = None) -> Run:
    copies = job.row_copies(pin, row)
    window = job.row_windows[(pin, row)]
    name = f"{pin}_row{row}"
    text = edge_deck(job.cell, job.corner, job.kit, copies, window, max_step(job.kit.index_1[row]), f"{name}.sp",
                     f"{pin} table row {row}", kit_folder=kit_folder)
    measures = tuple(name for copy in copies for name in copy_measures(copy.tag))
    return Run(str(run_folder(job, name)), f"{name}.sp", text, spiceinit(kit_folder), measures)


def leakage_run(job: Job, kit_folder: Path | None = None) -> Run:
    text, measures = leakage_deck(job.cell, job.corner, "leakage.sp", kit_folder=kit_folder)
    return Run(str(run_folder(job, "leakage")), "leakage.sp", text, spiceinit(kit_folder), tuple(measures))


# ======================================================================
# Result of one cell at one corner
# ======================================================================

def _table(rows: list, name: str) -> list:
    return [None if row is None else [copy[name] for copy in row] for row in rows]


def job_result(job: Job) -> dict:
    kit = job.kit
    arcs = []
    capacitances: dict[str, dict] = {}
    for pin in job.cell.inputs:
        if pin not in job.pins:
            continue
        states = []
        for number, levels in enumerate(job.states[pin]):
            rows = []
            for row in range(len(kit.index_1)):
                copies = job.table_rows.get((pin, row))
                rows.append(None if copies is None else copies[number])
            states.append({"state": levels, **{name: _table(rows, name) for name in TABLES}})
        screening = [{"state": levels,
                      "points": {point: {name: job.screening[point][(pin, number)][name]
                                         for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                                 for point in POINTS}}
                     for number, levels in enumerate(job.states[pin])]

        # a row left out on request stays null in the states and is skipped here
        present = [row for row in range(len(kit.index_1)) if (pin, row) in job.table_rows]
        tabulated = [{name: [state[name][row] for row in present] for name in TABLES} for state in states]
        default = default_group(tabulated)
        power = {name: mean_tables(tabulated, name) for name in ("rise_power", "fall_power")}
        arcs.append({"pin": pin, "sense": "negative_unate", "screening": screening, "states": states,
                     "default": default, "internal_power": power})
        capacitances[pin] = pin_capacitance([figures for (name, _), by_state in sorted(job.table_rows.items())
                                             if name == pin for copies in by_state for figures in copies])

    leakage = job.leakage or []
    return rounded({
        "cell": job.cell.name,
        "corner": job.corner.name,
        "vdd": job.corner.vdd,
        "temp": job.corner.temp,
        "process": job.corner.process,
        "kit_liberty": kit.path,
        "index_1": list(kit.index_1),
        "index_2": list(kit.index_2),
        "inputs": list(job.cell.inputs),
        "output": OUTPUT,
        "function": job.cell.expression,
        "pins": capacitances,
        "leakage": leakage,
        "cell_leakage_power": sum(row["value"] for row in leakage) / len(leakage) if leakage else None,
        "arcs": arcs,
        "runs": {"planned": job.planned, "done": job.done, "screening": job.screening_runs},
    })


def job_times(job: Job, workers: int) -> dict:
    """Wall and CPU seconds of one cell at one corner, and of each of its run folders."""
    runs = {name: {"count": len(timings), "wall": round(sum(item.wall for item in timings), 3),
                   "cpu": round(sum(item.cpu for item in timings), 3)}
            for name, timings in sorted(job.timings.items())}
    return {
        "cell": job.cell.name,
        "corner": job.corner.name,
        "workers": workers,
        "seconds": round((job.ended or 0.0) - (job.started or 0.0), 3),
        "cpu_seconds": round(sum(item.cpu for timings in job.timings.values() for item in timings), 3),
        "runs": runs,
    }


def rounded(value):
    """Floats cut to 10 significant digits, which is more than ngspice prints."""
    if isinstance(value, float):
        return float(f"{value:.10g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def result_text(result: dict) -> str:
    """result.json or time.json text, sorted, its first line naming the generator."""
    text = json.dumps(result, indent=1, sort_keys=True)
    return "{" + json.dumps("generator") + ": " + json.dumps(GENERATOR) + ",\n" + text[2:] + "\n"


# ======================================================================
# Requests
# ======================================================================

def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    try:
        text = Path(netlist).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CellFailure(f"the extracted netlist {netlist} cannot be read ({error.strerror or error}); "
                          f"run signoff extract signoff/usefulgatesynth.toml {cell}") from None
    found = [line.split()[2:] for line in text.splitlines()
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(found) != 1:
        raise CellFailure(f"{netlist} holds {len(found)} definitions of {cell}, not one")
    return tuple(found[0])


def cell_request(entry: catalog.Entry, build: Path) -> Cell:
    """The catalogue cell and its extracted netlist, whose ports must be Y, the inputs, VDD and VSS."""
    netlist = (Path(build) / "extracted" / f"{entry.name}.spice").resolve()
    ports = subckt_ports(netlist, entry.name)
    expected = (OUTPUT, *entry.inputs, *SUPPLIES)
    if ports != expected:
        raise CellFailure(f"{netlist}: the ports of {entry.name} are {' '.join(ports)}, not {' '.join(expected)}")
    return Cell(entry.name, entry.expression, tuple(entry.inputs), netlist, ports)


# ======================================================================
# Scheduling
# ======================================================================

@dataclass
class Outcome:
    results: dict[str, dict[str, dict]]
    failures: dict[str, str]
    planned: int
    done: int
    times: dict[str, dict[str, dict]] = field(default_factory=dict)


def characterise(cells: list[catalog.Entry], corners: list[Corner], build: Path = BUILD, jobs: int | None = None,
                 pins: list[str] | None = None, rows: list[int] | None = None, kit_folder: Path | None = None,
                 progress=sys.stderr) -> Outcome:
    """Every run of every cell at every corner; a failing cell is dropped, the others go on."""
    build = Path(build)
    workers = jobs or os.cpu_count() or 1
    failures: dict[str, str] = {}
    tables = {corner.name: read_kit_liberty(kit_liberty_path(corner, kit_folder)) for corner in corners}

    # cells, then corners, so the runs of one cell at one corner are taken together
    plans: list[Job] = []
    for entry in cells:
        try:
            cell = cell_request(entry, build)
        except CellFailure as error:
            failures[entry.name] = str(error)
            continue
        chosen = list(entry.inputs) if pins is None else [pin for pin in entry.inputs if pin in pins]
        if pins is not None and len(chosen) != len(pins):
            raise CharacterisationError(f"{entry.name} has no input {' '.join(sorted(set(pins) - set(chosen)))}")
        for corner in corners:
            kit = tables[corner.name]
            chosen_rows = list(range(len(kit.index_1))) if rows is None else sorted(set(rows))
            if any(not 0 <= row < len(kit.index_1) for row in chosen_rows):
                raise CharacterisationError(f"rows {chosen_rows} are not all rows of the {len(kit.index_1)}-row tables")
            states = {pin: sensitising_states(entry.expression, list(entry.inputs), pin) for pin in chosen}
            job = Job(len(plans), cell, corner, kit, build / "char" / cell.name / corner.name, chosen, chosen_rows,
                      states)
            ramps = [max(kit.ramp(kit.index_1[row], edge) for edge in ("rise", "fall")) for row in (0, -1)]
            job.screen_windows = {"low": WINDOW_FLOOR + ramps[0], "high": SCREEN_HIGH + ramps[1]}
            job.planned = len(POINTS) + 1 + len(chosen) * len(chosen_rows)
            plans.append(job)

    planned = sum(job.planned for job in plans)
    finished = 0
    ready: list[tuple] = []
    order = itertools.count()

    def offer(job: Job, rank: int, label: str, build_run):
        heapq.heappush(ready, (job.number, rank, next(order), label, build_run))

    for job in plans:
        for point in POINTS:
            offer(job, 0, f"screening {point}", ("screen", point))
        offer(job, 1, "leakage", ("leakage",))

    def fail(job: Job, message: str):
        nonlocal planned
        if job.cell.name not in failures:
            failures[job.cell.name] = message
        dropped = [item for item in ready if plans[item[0]].cell.name == job.cell.name]
        for item in dropped:
            ready.remove(item)
        heapq.heapify(ready)
        planned -= len(dropped)

    def runnable(job: Job, what: tuple) -> Run:
        if what[0] == "screen":
            return screening_run(job, what[1], kit_folder)
        if what[0] == "row":
            return row_run(job, what[1], what[2], kit_folder)
        return leakage_run(job, kit_folder)

    flying = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        while ready or flying:
            while ready and len(flying) < workers:
                number, _, _, label, what = heapq.heappop(ready)
                job = plans[number]
                try:
                    run = runnable(job, what)
                except CellFailure as error:
                    fail(job, f"{job.name}: {error}")
                    planned -= 1
                    continue
                if job.started is None:
                    job.started = time.monotonic()
                flying[pool.submit(execute, run)] = (job, label, what, run)
            if not flying:
                break
            completed, _ = wait(flying, return_when=FIRST_COMPLETED)
            for future in sorted(completed, key=lambda item: flying[item][3].folder):
                job, label, what, run = flying.pop(future)
                finished += 1
                job.done += 1
                job.ended = time.monotonic()
                if what[0] == "screen":
                    job.screening_runs += 1
                try:
                    values, timing = future.result()
                    note = f"{timing.wall:.1f} s"
                    job.timings.setdefault(Path(run.folder).name, []).append(timing)
                    if job.cell.name not in failures:
                        take(job, what, values, run, offer)
                except CellFailure as error:
                    note = "failed"
                    fail(job, f"{job.name}: {error}")
                except Retry as retry:
                    note = f"{retry}, run again"
                    planned += 1
                    job.planned += 1
                    offer(job, 0, label, what)
                except BrokenExecutor as error:
                    raise CharacterisationError(f"the worker running {run.deck} of {job.name} died: {error}") from None
                print(f"{PROGRAM}: {finished} of {planned} runs done ({job.name}, {label}, {note})",
                      file=progress, flush=True)

    results: dict[str, dict[str, dict]] = {corner.name: {} for corner in corners}
    times: dict[str, dict[str, dict]] = {corner.name: {} for corner in corners}
    for job in plans:
        if job.cell.name not in failures:
            results[job.corner.name][job.cell.name] = job_result(job)
            times[job.corner.name][job.cell.name] = job_times(job, workers)
    return Outcome(results, failures, planned, finished, times)


class Retry(Exception):
    """A screening run whose window was too short; it runs again with a longer one."""


def take(job: Job, what: tuple, values: dict[str, float], run: Run, offer) -> None:
    """Read a finished run into its job and offer the runs it makes possible."""
    where = f"{Path(run.folder) / run.deck}"
    if what[0] == "leakage":
        job.leakage = leakage_powers(values, list(job.cell.inputs), job.corner.vdd, where)
        offer_rows(job, offer)
        return

    if what[0] == "screen":
        point = what[1]
        window = job.screen_windows[point]
        figures = {}
        for key, copy in job.screen_copies(point).items():
            try:
                figures[key] = copy_figures(values, copy, job.corner, job.kit, window, where)
            except Unsettled:
                job.screen_tries[point] = job.screen_tries.get(point, 1) + 1
                if job.screen_tries[point] > SCREEN_TRIES:
                    raise
                job.screen_windows[point] = 2 * window
                raise Retry(f"window {window:g} ns too short") from None
        job.screening[point] = figures
        if point == "high":
            offer_rows(job, offer)
        return

    _, pin, row = what
    window = job.row_windows[(pin, row)]
    copies = job.row_copies(pin, row)
    figures = [copy_figures(values, copy, job.corner, job.kit, window, where, held_leakage(job.leakage, copy, where))
               for copy in copies]
    columns = len(job.kit.index_2)
    job.table_rows[(pin, row)] = [figures[number * columns:(number + 1) * columns]
                                  for number in range(len(job.states[pin]))]


def offer_rows(job: Job, offer) -> None:
    """The table rows, once the high screening point has set their windows and the leakage run their energies."""
    if "high" not in job.screening or job.leakage is None:
        return
    for rank, pin in enumerate(job.pins):
        for row in job.rows:
            job.row_windows[(pin, row)] = job.row_window(pin, row)
            offer(job, 2 + rank, f"{pin} row {row}", ("row", pin, row))


# ======================================================================
# Failed cells
# ======================================================================

def pending_rows(cell: str, reason: str) -> list[str]:
    """One row for each signoff check that a cell missing from the Liberty fails."""
    reason = " ".join(reason.split())
    return [f"{PENDING_NAME}:{check}:{cell}*  characterisation failed: {reason}" for check in PENDING_CHECKS]


def pending_keys(pending: Path) -> list[str]:
    """First words of the rows of a pending list; raises OSError or UnicodeDecodeError where it cannot be read."""
    text = Path(pending).read_text(encoding="utf-8")
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def _pattern_parts(pattern: str) -> list[str]:
    """A glob cut into *, ? and one-character parts, a bracket class counting as one (as fnmatch reads it)."""
    parts = []
    at = 0
    while at < len(pattern):
        end = at + 1
        if pattern[at] == "[":
            close = at + 1
            if close < len(pattern) and pattern[close] == "!":
                close += 1
            if close < len(pattern) and pattern[close] == "]":
                close += 1
            close = pattern.find("]", close)
            if close >= 0:
                end = close + 1
        parts.append(pattern[at:end])
        at = end
    return parts


def could_start(pattern: str, prefix: str) -> bool:
    """True where some name longer than prefix and beginning with it matches the glob."""
    parts = _pattern_parts(pattern)

    def spread(places):
        found = set()
        for place in places:
            found.add(place)
            while place < len(parts) and parts[place] == "*":
                place += 1
                found.add(place)
        return found

    places = spread({0})
    for char in prefix:
        following = set()
        for place in places:
            if place == len(parts):
                continue
            if parts[place] == "*":
                following.add(place)
            elif fnmatch.fnmatchcase(char, parts[place]):
                following.add(place + 1)
        places = spread(following)
    return any(place < len(parts) for place in places)


def covers(key: str, check: str, cell: str) -> bool:
    """True where a pending key of this check covers the cell or an item under it (CELL/CORNER/run)."""
    bare = f"{PENDING_NAME}:{check}"
    if key == bare:
        return True
    if not key.startswith(bare + ":"):
        return False
    pattern = key[len(bare) + 1:]
    return bool(pattern) and (fnmatch.fnmatchcase(cell, pattern) or could_start(pattern, cell + "/"))


def covered(cell: str, pending: Path, check: str) -> bool:
    """True where a row of the pending list covers the cell for the check; an unreadable list covers nothing."""
    try:
        keys = pending_keys(pending)
    except (OSError, UnicodeDecodeError):
        return False
    return any(covers(key, check, cell) for key in keys)


def stale_rows(keys: list[str], characterised: list[str], failed: list[str]) -> list[tuple[str, list[str]]]:
    """Cell rows that cover a characterised cell and no failed one, with the cells they name."""
    stale = []
    for key in keys:
        for check in PENDING_CHECKS:
            if not key.startswith(f"{PENDING_NAME}:{check}:"):
                continue
            named = [cell for cell in characterised if covers(key, check, cell)]
            if named and not any(covers(key, check, cell) for cell in failed):
                stale.append((key, named))
    return stale


# ======================================================================
# Command
# ======================================================================

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CharacterisationError(f"{self.prog}: {message}")


def shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def run(argv: list[str]) -> int:
    parser = Parser(prog=f"python -m {PROGRAM}", description="Characterise built cells with ngspice")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--catalog", type=Path, default=CATALOG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--results-only", action="store_true", help="write the result files but not the views")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        raise CharacterisationError(f"--jobs must be 1 or more, got {options.jobs}")

    corners = load_corners(options.limits)
    chosen = pick_corners(corners, options.corners or list(corners), options.limits)
    entries = catalog.load(options.catalog)
    requested = [catalog.find(entries, name) for name in dict.fromkeys(options.cells)]
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on PATH")
    for corner in chosen:
        path = kit_liberty_path(corner)
        if not path.is_file():
            raise CharacterisationError(f"the kit Liberty {path} of corner {corner.name} does not exist")

    outcome = characterise(requested, chosen, options.out, options.jobs)
    names = [entry.name for entry in requested]
    write_results(outcome, names, [corner.name for corner in chosen], options.out)

    rows = [row for cell, reason in outcome.failures.items() for row in pending_rows(cell, reason)]
    write_text(options.out / "lib" / "failed.txt", "".join(row + "\n" for row in rows))
    if any(outcome.results[corner.name] for corner in chosen) and not options.results_only:
        write_views(outcome.results, names, options.out, entries)

    # cell rows under which nothing failed, which signoff fails
    try:
        keys = pending_keys(options.pending)
    except (OSError, UnicodeDecodeError) as error:
        keys = None
        print(f"{PROGRAM}: cannot read the pending list {options.pending}: {error}", file=sys.stderr)
    if keys is not None:
        characterised = [name for name in names if name not in outcome.failures]
        for key, cells in stale_rows(keys, characterised, list(outcome.failures)):
            print(f"{PROGRAM}: warning: the row {key} of {options.pending} is stale, since {', '.join(cells)} "
                  "characterised", file=sys.stderr)

    if not outcome.failures:
        return 0
    print(f"{PROGRAM}: {len(outcome.failures)} of {len(requested)} cells failed and are left out:", file=sys.stderr)
    for cell, reason in outcome.failures.items():
        print(f"  {cell}: {reason}", file=sys.stderr)
    print("pending rows that cover them (also in " + shown(options.out / "lib" / "failed.txt") + "):",
          file=sys.stderr)
    for row in rows:
        print(row, file=sys.stderr)
    uncovered = [f"{PENDING_NAME}:{check} of {cell}" for cell in outcome.failures for check in PENDING_CHECKS
                 if keys is None or not any(covers(key, check, cell) for key in keys)]
    if uncovered:
        print(f"{PROGRAM}: no row of {options.pending} covers {', '.join(uncovered)}", file=sys.stderr)
        return 1
    print(f"{PROGRAM}: every failed cell is listed in {options.pending} for both checks", file=sys.stderr)
    return 0


def write_results(outcome: Outcome, cells: list[str], corners: list[str], out: Path) -> None:
    """result.json and time.json of the cells that characterised, and no stale file of those that did not."""
    for corner in corners:
        for cell in cells:
            folder = Path(out) / "char" / cell / corner
            if cell in outcome.results[corner]:
                for name, data in ((RESULT_FILE, outcome.results[corner][cell]),
                                   (TIME_FILE, outcome.times[corner][cell])):
                    write_text(folder / name, result_text(data))
                    print(f"wrote {shown(folder / name)}")
            else:
                for name in (RESULT_FILE, TIME_FILE):
                    (folder / name).unlink(missing_ok=True)


def write_views(results: dict[str, dict[str, dict]], cells: list[str], out: Path,
                entries: list[catalog.Entry]) -> None:
    """Liberty and Verilog views, where the view half of the characteriser is present."""
    try:
        from usefulgatesynth import liberty
    except ModuleNotFoundError as error:
        if error.name != "usefulgatesynth.liberty":
            raise
        print(f"{PROGRAM}: usefulgatesynth/liberty.py is not present, so no view is written", file=sys.stderr)
        return
    liberty.write_views(results, cells=cells, out=out, entries=entries)


def main(argv: list[str] | None = None) -> int:
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except UsefulError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
