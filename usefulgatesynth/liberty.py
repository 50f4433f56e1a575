# ----------------------------------------------------------------------
# liberty.py  Liberty and specify views from characterisation results
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import functools
import json
import math
import os
import re
import sys
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

from usefulgatesynth import catalog
from usefulgatesynth.datasheet import lef_macros
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import ExpressionError, output, parse
from usefulgatesynth.generated import write_text
from usefulgatesynth.networks import OUTPUT
from usefulgatesynth.verilog import render_verilog

ROOT      = Path(__file__).resolve().parent.parent
CATALOG   = ROOT / "cells" / "catalog.toml"
GENERATOR = "python -m usefulgatesynth.liberty (usefulgatesynth/liberty.py)"

# corner: (library of this project, kit library of the same corner)
LIBRARIES = {
    "tt": ("us_gates_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
    "ss": ("us_gates_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C"),
}
KIT_LIBERTY    = "libs.ref/sg13g2_stdcell/lib"
TYPICAL        = "tt"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
SIZE           = 7

# The specify entry is fixed by position as well as by value, so that a
# result on another grid is refused instead of being read at a neighbour.
SPECIFY_TRANSITION = (0, 0.0186)
SPECIFY_LOAD       = (1, 0.0234)

# kit header attributes carried over, written in the kit's order
HEADER = frozenset({
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition",
})

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
STATE_TABLES = DELAY_TABLES + POWER_TABLES
PIN_KEYS     = ("capacitance", "rise_capacitance", "fall_capacitance",
                "rise_capacitance_range", "fall_capacitance_range")
RESULT_KEYS  = ("cell", "corner", "vdd", "temp", "process", "kit_liberty",
                "index_1", "index_2", "inputs", "output", "function", "pins", "leakage",
                "cell_leakage_power", "arcs", "runs")
RUN_KEYS     = ("planned", "done", "screening")

# relative tolerance when index values are compared with the kit's
INDEX_TOLERANCE = 1e-9

# A side state gets a timing group of its own when its cell_rise or cell_fall
# lies more than this under the slowest, at a screened point or a table point.
STATE_MARGIN    = 0.05
SCREEN_POINTS   = ("low", "high")
STATE_DELAYS    = ("cell_rise", "cell_fall")

# relative slack of the default group over the groups with a when
BOUND_TOLERANCE = 1e-9


class LibertyError(UsefulError):
    """A Liberty file that cannot be read or written."""


class ResultError(UsefulError):
    """A characterisation result that is missing, garbled or for another cell."""


# ======================================================================
# Liberty reader
# ======================================================================

@dataclass
class Group:
    kind: str
    args: list[str]
    # ("simple", name, raw text), ("complex", name, [raw args]) or ("group", Group)
    items: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return unquote(self.args[0]) if self.args else ""

    def attribute(self, name: str):
        for item in self.items:
            if item[0] == "simple" and item[1] == name:
                return unquote(item[2])
        return None

    def complex(self, name: str):
        for item in self.items:
            if item[0] == "complex" and item[1] == name:
                return item[2]
        return None

    def groups(self, kind: str) -> list[Group]:
        return [item[1] for item in self.items if item[0] == "group" and item[1].kind == kind]

    def group(self, kind: str, name: str):
        return next((group for group in self.groups(kind) if group.name == name), None)


TOKEN = re.compile(r'(?P<skip>\s+|/\*.*?\*/|\\[ \t]*\r?\n)'
                   r'|(?P<word>"(?:[^"\\\n]|\\.)*"|[{}():;,]|[^\s{}():;,"\\/]+)|(?P<bad>.)', re.S)
PUNCTUATION = frozenset("{}():;,")


def unquote(text: str) -> str:
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _tokens(text: str, where: str):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        if match.lastgroup == "bad":
            raise LibertyError(f"{where} line {line}: unexpected character {match.group()!r}")
        if match.lastgroup == "word":
            tokens.append((match.group(), line))
        line += match.group().count("\n")
    return tokens


def parse_liberty(text: str, where: str = "Liberty text") -> Group:
    """The library group of a Liberty text."""
    tokens = _tokens(text, where)
    position = 0

    def fail(message):
        line = tokens[min(position, len(tokens) - 1)][1] if tokens else 1
        raise LibertyError(f"{where} line {line}: {message}")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail("unexpected end of file" + (f", expected '{expected}'" if expected else ""))
        word = tokens[position][0]
        if expected is not None and word != expected:
            fail(f"expected '{expected}', found '{word}'")
        position += 1
        return word

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def statements(into: Group):
        while peek() not in ("}", None):
            name = take()
            if name in PUNCTUATION:
                fail(f"expected an attribute or group name, found '{name}'")
            if peek() == ":":
                take(":")
                words = []
                while peek() is not None and peek() not in PUNCTUATION:
                    words.append(take())
                if not words:
                    fail(f"attribute {name} has no value")
                take(";")
                into.items.append(("simple", name, " ".join(words)))
                continue
            take("(")
            args = []
            while peek() != ")":
                if args:
                    take(",")
                if peek() is None or peek() in PUNCTUATION:
                    fail(f"expected a value in {name} ( ... )")
                args.append(take())
            take(")")
            if peek() == "{":
                take("{")
                child = Group(name, args)
                statements(child)
                take("}")
                into.items.append(("group", child))
            else:
                take(";")
                into.items.append(("complex", name, args))

    top = Group("", [])
    statements(top)
    if peek() is not None:
        fail(f"unexpected '{peek()}'")
    libraries = top.groups("library")
    if len(top.items) != 1 or len(libraries) != 1:
        raise LibertyError(f"{where}: expected exactly one library group")
    return libraries[0]


@functools.lru_cache(maxsize=8)
def _read_cached(path: str, stamp: int) -> Group:
    with open(path, encoding="utf-8") as handle:
        return parse_liberty(handle.read(), path)


def read_liberty(path) -> Group:
    path = str(path)
    try:
        stamp = os.stat(path).st_mtime_ns
        return _read_cached(path, stamp)
    except FileNotFoundError:
        raise LibertyError(f"Liberty file {path} does not exist") from None
    except UnicodeDecodeError:
        raise LibertyError(f"Liberty file {path} is not UTF-8 text") from None
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror or error}") from None


def numbers(text: str, where: str) -> list[float]:
    try:
        values = [float(word) for word in unquote(text).split(",")]
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: '{text}' holds a value that is not finite")
    return values


def kit_liberty(corner: str) -> Path:
    """The kit's standard-cell Liberty of a corner, under $PDK_ROOT."""
    if corner not in LIBRARIES:
        raise LibertyError(f"corner '{corner}' has no Liberty; the corners are {', '.join(LIBRARIES)}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return root / KIT_LIBERTY / f"{LIBRARIES[corner][1]}.lib"


# ======================================================================
# Table look-up
# ======================================================================

def _table(library: Group, table: Group, where: str):
    """Indexes and rows of one table group, the indexes falling back to its template."""
    template = None
    for kind in ("lu_table_template", "power_lut_template"):
        template = template or library.group(kind, table.name)
    indexes = []
    for key in ("index_1", "index_2"):
        args = table.complex(key) or (template.complex(key) if template else None)
        if not args or len(args) != 1:
            raise LibertyError(f"{where}: {table.kind} has no {key}")
        indexes.append(numbers(args[0], f"{where} {table.kind} {key}"))
    rows = table.complex("values")
    if not rows:
        raise LibertyError(f"{where}: {table.kind} has no values")
    values = [numbers(row, f"{where} {table.kind} values") for row in rows]
    if len(values) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in values):
        raise LibertyError(f"{where}: {table.kind} values do not match its indexes")
    return indexes[0], indexes[1], values


def _at_point(library: Group, table: Group, where: str) -> float:
    index_1, index_2, values = _table(library, table, where)
    (row, transition), (column, load) = SPECIFY_TRANSITION, SPECIFY_LOAD
    if len(index_1) <= row or not math.isclose(index_1[row], transition, rel_tol=INDEX_TOLERANCE):
        raise LibertyError(f"{where}: {table.kind} index_1[{row}] is not {transition} ns")
    if len(index_2) <= column or not math.isclose(index_2[column], load, rel_tol=INDEX_TOLERANCE):
        raise LibertyError(f"{where}: {table.kind} index_2[{column}] is not {load} pF")
    return values[row][column]


def _cell_pins(library: Group, cell: str, where: str):
    group = library.group("cell", cell)
    if group is None:
        raise LibertyError(f"{where} has no cell {cell}")
    inputs = [pin for pin in group.groups("pin") if pin.attribute("direction") == "input"]
    outputs = [pin for pin in group.groups("pin") if pin.attribute("direction") == "output"]
    if not inputs or len(outputs) != 1:
        raise LibertyError(f"{where}: cell {cell} needs input pins and exactly one output pin")
    return inputs, outputs[0]


def _unconditional(groups, pin: str, kind: str, where: str) -> Group:
    found = [group for group in groups
             if group.attribute("related_pin") == pin and group.attribute("when") is None]
    if len(found) != 1:
        raise LibertyError(f"{where}: expected one {kind} group of related pin {pin} without when, "
                           f"found {len(found)}")
    return found[0]


def point_figures(library: Group, cell: str, where: str) -> list[dict]:
    """Every input's default figures at the specify point, in pin order."""
    inputs, output_pin = _cell_pins(library, cell, where)
    figures = []
    for pin in inputs:
        place = f"{where} cell {cell} pin {pin.name}"
        timing = _unconditional(output_pin.groups("timing"), pin.name, "timing", place)
        power = _unconditional(output_pin.groups("internal_power"), pin.name, "internal_power", place)
        row = {"pin": pin.name}
        for kind in DELAY_TABLES:
            tables = timing.groups(kind)
            if len(tables) != 1:
                raise LibertyError(f"{place}: expected one {kind} table")
            row[kind] = _at_point(library, tables[0], place)
        energy = 0.0
        for kind in POWER_TABLES:
            tables = power.groups(kind)
            if len(tables) != 1:
                raise LibertyError(f"{place}: expected one {kind} table")
            energy += _at_point(library, tables[0], place)
        row["energy"] = energy
        capacitance = pin.attribute("capacitance")
        if capacitance is None:
            raise LibertyError(f"{place}: no capacitance")
        row["capacitance"] = numbers(capacitance, place)[0]
        figures.append(row)
    return figures


def _point_delays(library: Group, group: Group, place: str):
    """Rise and fall delay of a timing group at the specify point, and the templates read."""
    delays, templates = {}, set()
    for edge in ("rise", "fall"):
        tables = group.groups(f"cell_{edge}")
        if len(tables) != 1:
            raise LibertyError(f"{place}: expected one cell_{edge} table")
        delays[edge] = _at_point(library, tables[0], place)
        templates.add(tables[0].name)
    return delays, templates


def specify_paths(library: Group, cell: str, where: str):
    """Every input's delays at the specify point, the default and one per sdf_cond, and the templates used."""
    inputs, output_pin = _cell_pins(library, cell, where)
    timings = output_pin.groups("timing")
    paths, templates = [], set()
    for pin in inputs:
        place = f"{where} cell {cell} pin {pin.name}"
        delays, used = _point_delays(library, _unconditional(timings, pin.name, "timing", place), place)
        templates |= used
        conditions = []
        for group in timings:
            if group.attribute("related_pin") != pin.name or group.attribute("when") is None:
                continue
            condition = group.attribute("sdf_cond")
            if condition is None:
                raise LibertyError(f"{place}: the timing group when {group.attribute('when')} has no sdf_cond")
            if any(branch["condition"] == condition for branch in conditions):
                raise LibertyError(f"{place} condition {condition}: more than one timing group has this sdf_cond")
            branch, used = _point_delays(library, group, f"{place} condition {condition}")
            templates |= used
            conditions.append({"condition": condition, **branch})
        paths.append({"pin": pin.name, **delays, "conditions": conditions})
    return paths, templates


def specify_timing(library: Group, cell: str, where: str) -> dict:
    """The specify entry of a cell from the timing groups of a library."""
    paths, templates = specify_paths(library, cell, where)
    if len(templates) != 1:
        raise LibertyError(f"{where}: the timing tables of {cell} use the templates {sorted(templates)}, not one")
    return {
        "library": library.name,
        "template": next(iter(templates)),
        "index_1": SPECIFY_TRANSITION[1],
        "index_2": SPECIFY_LOAD[1],
        "paths": paths,
    }


# ======================================================================
# Specify paths against Liberty
# ======================================================================

SPECIFY_PATH = re.compile(
    r"(?:(?P<kind>ifnone|if)\s*(?:\((?P<condition>.*)\))?\s*)?"
    r"\(\s*(?P<pin>\w+)\s*=>\s*(?P<output>\w+)\s*\)\s*=\s*"
    r"\(\s*(?P<rise>[^,()\s]+)\s*,\s*(?P<fall>[^,()\s]+)\s*\)", re.S)


def verilog_paths(text: str, cell: str, where: str) -> dict:
    """Specify paths of a model by input: {pin: {"conditions": {text: (rise, fall)}, "ifnone": ..., "plain": ...}}."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    module = re.search(rf"\bmodule\s+{re.escape(cell)}\b(.*?)\bendmodule\b", text, re.S)
    if module is None:
        raise LibertyError(f"{where}: no module {cell}")
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", module.group(1), re.S)
    if len(blocks) != 1:
        raise LibertyError(f"{where}: module {cell} has {len(blocks)} specify blocks, not one")

    paths = {}
    for statement in filter(None, (" ".join(part.split()) for part in blocks[0].split(";"))):
        match = SPECIFY_PATH.fullmatch(statement)
        if match is None or (match["kind"] == "if") != (match["condition"] is not None):
            raise LibertyError(f"{where}: cannot read the specify statement '{statement}' of {cell}")
        pin = match["pin"]
        if match["output"] != OUTPUT:
            raise LibertyError(f"{where}: cell {cell} pin {pin}: path to {match['output']}, not {OUTPUT}")
        try:
            delays = (float(match["rise"]), float(match["fall"]))
        except ValueError:
            raise LibertyError(f"{where}: cannot read the delays of '{statement}' of {cell}") from None
        found = paths.setdefault(pin, {"conditions": {}, "ifnone": None, "plain": None})
        kind = match["kind"] or "plain"
        if kind == "if":
            condition = match["condition"].strip()
            if condition in found["conditions"]:
                raise LibertyError(f"{where}: cell {cell} pin {pin} condition {condition}: two conditional paths")
            found["conditions"][condition] = delays
        elif found[kind] is not None:
            raise LibertyError(f"{where}: cell {cell} pin {pin}: two {kind} paths")
        else:
            found[kind] = delays
    return paths


def _same_delays(model, liberty_delays, place):
    for given, edge in zip(model, ("rise", "fall")):
        if float("%.6g" % given) != float("%.6g" % liberty_delays[edge]):
            raise LibertyError(f"{place}: Verilog {edge} delay {given:g} differs from Liberty cell_{edge} "
                               f"{liberty_delays[edge]:g} at index_1 {SPECIFY_TRANSITION[1]} ns and "
                               f"index_2 {SPECIFY_LOAD[1]} pF")


def check_specify(text: str, library: Group, cell: str, where: str, library_where: str = "") -> None:
    """Refuse a model whose specify paths differ from the cell's timing groups in a library."""
    model = verilog_paths(text, cell, where)
    paths, _ = specify_paths(library, cell, library_where or library.name)
    for path in paths:
        pin = path["pin"]
        place = f"{where}: cell {cell} pin {pin}"
        found = model.pop(pin, None)
        if found is None:
            raise LibertyError(f"{place}: no specify path")

        # conditional paths
        wanted = {branch["condition"]: branch for branch in path["conditions"]}
        for condition in sorted(wanted.keys() - found["conditions"].keys()):
            raise LibertyError(f"{place} condition {condition}: Liberty has a timing group with this sdf_cond "
                               f"and Verilog no conditional path")
        for condition in sorted(found["conditions"].keys() - wanted.keys()):
            raise LibertyError(f"{place} condition {condition}: Verilog has a conditional path and Liberty "
                               f"no timing group with this sdf_cond")
        for condition, branch in wanted.items():
            _same_delays(found["conditions"][condition], branch, f"{place} condition {condition}")

        # default path
        default, other = ("ifnone", "plain") if wanted else ("plain", "ifnone")
        if found[other] is not None:
            raise LibertyError(f"{place}: the default path is {other} in Verilog and must be {default}, because "
                               f"Liberty has {len(wanted)} timing groups with a when")
        if found[default] is None:
            raise LibertyError(f"{place}: Verilog has no {default} path for the default timing group")
        _same_delays(found[default], path, f"{place} default")
    if model:
        raise LibertyError(f"{where}: cell {cell} pin {sorted(model)[0]}: specify path of a pin without Liberty timing")


def check_corners(text: str, libraries, cell: str, where: str) -> None:
    """Refuse a model that differs from the typical library, or whose conditions differ from any corner's sdf_conds.

    libraries maps a corner to (library, where) for every library holding the cell.
    """
    if TYPICAL not in libraries:
        raise LibertyError(f"{where}: cell {cell}: no {TYPICAL} library to take the specify delays from")
    typical, typical_where = libraries[TYPICAL]
    check_specify(text, typical, cell, where, typical_where)

    model = verilog_paths(text, cell, where)
    for library, library_where in libraries.values():
        paths, _ = specify_paths(library, cell, library_where)
        for path in paths:
            place = f"{where}: cell {cell} pin {path['pin']}"
            found = model.get(path["pin"])
            if found is None:
                raise LibertyError(f"{place}: no specify path, and {library_where} times this pin")
            wanted = {branch["condition"] for branch in path["conditions"]}
            for condition in sorted(wanted - found["conditions"].keys()):
                raise LibertyError(f"{place} condition {condition}: {library_where} has a timing group with this "
                                   f"sdf_cond and Verilog no conditional path")
            for condition in sorted(found["conditions"].keys() - wanted):
                raise LibertyError(f"{place} condition {condition}: Verilog has a conditional path and "
                                   f"{library_where} no timing group with this sdf_cond")


# ======================================================================
# Default groups against the groups with a when
# ======================================================================

def _delay_table(library: Group, group: Group, kind: str, place: str):
    tables = group.groups(kind)
    if len(tables) != 1:
        raise LibertyError(f"{place}: expected one {kind} table, found {len(tables)}")
    return _table(library, tables[0], place)


def check_default_groups(library: Group, where: str) -> int:
    """Refuse a library whose default timing group lies under a group with a when of the same pin.

    Every delay and transition table is compared point by point. Returns
    the number of groups with a when that were compared.
    """
    compared = 0
    for cell in library.groups("cell"):
        for output_pin in (pin for pin in cell.groups("pin") if pin.attribute("direction") == "output"):
            timings = output_pin.groups("timing")
            conditional = [group for group in timings if group.attribute("when") is not None]
            for group in conditional:
                if group.attribute("related_pin") is None:
                    raise LibertyError(f"{where}: cell {cell.name} pin {output_pin.name}: the timing group when "
                                       f"{group.attribute('when')} has no related_pin")
            for pin in dict.fromkeys(group.attribute("related_pin") for group in conditional):
                place = f"{where}: cell {cell.name} pin {pin}"
                default = _unconditional(timings, pin, "timing", place)
                bounds = {kind: _delay_table(library, default, kind, f"{place} default") for kind in DELAY_TABLES}
                for group in (group for group in conditional if group.attribute("related_pin") == pin):
                    when = group.attribute("when")
                    for kind, (index_1, index_2, bound) in bounds.items():
                        group_1, group_2, values = _delay_table(library, group, kind, f"{place} when {when}")
                        if (len(group_1) != len(index_1) or len(group_2) != len(index_2)
                                or not all(map(_close, group_1 + group_2, index_1 + index_2))):
                            raise LibertyError(f"{place} {kind}: the group when {when} has other indexes than "
                                               f"the default group")
                        for row, column in ((row, column) for row in range(len(index_1))
                                            for column in range(len(index_2))):
                            least, value = bound[row][column], values[row][column]
                            if least < value and not math.isclose(least, value, rel_tol=BOUND_TOLERANCE):
                                raise LibertyError(
                                    f"{place} {kind} at index_1 {index_1[row]:g} ns and index_2 {index_2[column]:g} "
                                    f"pF ([{row}][{column}]): the default group's {least} is under {value} of "
                                    f"the group when {when}")
                    compared += 1
    return compared


def datasheet_timing(library_path, cell: str, kit_library_path, nearest: str) -> dict:
    """Figures of the datasheet's timing section, the cell beside its nearest kit gate."""
    library = read_liberty(library_path)
    kit = read_liberty(kit_library_path)
    rows = [{"cell": cell, **row} for row in point_figures(library, cell, str(library_path))]
    rows += [{"cell": nearest, **row} for row in point_figures(kit, nearest, str(kit_library_path))]
    return {"library": Path(library_path).name, "kit_library": Path(kit_library_path).name,
            "transition": SPECIFY_TRANSITION[1], "load": SPECIFY_LOAD[1], "rows": rows}


# ======================================================================
# Result files
# ======================================================================

def _refuse_constant(name):
    raise ValueError(f"{name} is not a number")


class _Checker:
    def __init__(self, where):
        self.where = where

    def fail(self, key, problem):
        raise ResultError(f"{self.where}: key '{key}' {problem}")

    def number(self, value, key, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"must be a number, got {value!r}")
        if positive and value <= 0:
            self.fail(key, f"must be above zero, got {value!r}")
        return value

    def text(self, value, key):
        if not isinstance(value, str) or not value:
            self.fail(key, f"must be a non-empty string, got {value!r}")
        return value

    def keys(self, data, keys, key):
        if not isinstance(data, dict) and not key:
            raise ResultError(f"{self.where}: not a JSON object")
        if not isinstance(data, dict):
            self.fail(key, f"must be an object, got {type(data).__name__}")
        for name in keys:
            if name not in data:
                self.fail(f"{key}.{name}" if key else name, "is missing")

    def table(self, value, key):
        if not isinstance(value, list) or len(value) != SIZE:
            self.fail(key, f"must hold {SIZE} rows, got {_length(value)}")
        for number, row in enumerate(value):
            if not isinstance(row, list) or len(row) != SIZE:
                self.fail(key, f"row {number} must hold {SIZE} values, got {_length(row)}")
            for column, item in enumerate(row):
                self.number(item, f"{key}[{number}][{column}]")
        return value

    def index(self, value, key):
        if not isinstance(value, list) or len(value) != SIZE:
            self.fail(key, f"must hold {SIZE} values, got {_length(value)}")
        for number, item in enumerate(value):
            self.number(item, f"{key}[{number}]", positive=True)
        if any(later <= earlier for earlier, later in zip(value, value[1:])):
            self.fail(key, f"must rise strictly, got {value}")

    def state(self, value, names, key):
        if not isinstance(value, dict) or sorted(value) != sorted(names):
            self.fail(key, f"must give exactly the inputs {list(names)}, got {value!r}")
        for name, bit in value.items():
            if isinstance(bit, bool) or bit not in (0, 1):
                self.fail(f"{key}.{name}", f"must be 0 or 1, got {bit!r}")
        return value


def _length(value):
    return len(value) if isinstance(value, list) else type(value).__name__


def read_result(path, cell=None, corner=None) -> dict:
    """A validated result file; cell and corner default to its folders in build/char."""
    path = Path(path)
    if path.name == "result.json":
        cell = cell or path.parent.parent.name
        corner = corner or path.parent.name
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResultError(f"{path}: no such result file") from None
    except UnicodeDecodeError:
        raise ResultError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise ResultError(f"{path}: cannot read ({error.strerror or error})") from None
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except ValueError as error:
        raise ResultError(f"{path}: not a JSON result ({error})") from None
    _Checker(path).keys(data, ("generator",), "")
    _Checker(path).text(data["generator"], "generator")
    return check_result(data, path, cell, corner)


def check_result(data, where, cell=None, corner=None) -> dict:
    """The result itself, once every key of the contract is present and sound."""
    check = _Checker(where)
    check.keys(data, RESULT_KEYS, "")

    # identity and corner
    for key in ("cell", "corner", "process", "kit_liberty", "function"):
        check.text(data[key], key)
    if cell is not None and data["cell"] != cell:
        check.fail("cell", f"names {data['cell']}, expected {cell}")
    if corner is not None and data["corner"] != corner:
        check.fail("corner", f"names {data['corner']}, expected {corner}")
    check.number(data["vdd"], "vdd", positive=True)
    check.number(data["temp"], "temp")
    check.index(data["index_1"], "index_1")
    check.index(data["index_2"], "index_2")

    # ports and function
    inputs = data["inputs"]
    if (not isinstance(inputs, list) or not inputs or not all(isinstance(name, str) for name in inputs)
            or len(set(inputs)) != len(inputs)):
        check.fail("inputs", f"must list distinct input names, got {inputs!r}")
    if data["output"] != OUTPUT:
        check.fail("output", f"must be {OUTPUT!r}, got {data['output']!r}")
    try:
        tree = parse(data["function"])
    except ExpressionError as error:
        check.fail("function", f"does not parse: {error}")
    if sorted(tree.inputs()) != sorted(inputs):
        check.fail("function", f"has the inputs {tree.inputs()}, not {inputs}")

    # pins and leakage
    check.keys(data["pins"], inputs, "pins")
    for name in inputs:
        pin = data["pins"][name]
        check.keys(pin, PIN_KEYS, f"pins.{name}")
        for key in PIN_KEYS[:3]:
            check.number(pin[key], f"pins.{name}.{key}", positive=True)
        for key in PIN_KEYS[3:]:
            span = pin[key]
            if not isinstance(span, list) or len(span) != 2:
                check.fail(f"pins.{name}.{key}", f"must be [min, max], got {span!r}")
            low = check.number(span[0], f"pins.{name}.{key}[0]", positive=True)
            high = check.number(span[1], f"pins.{name}.{key}[1]", positive=True)
            if low > high:
                check.fail(f"pins.{name}.{key}", f"has min {low} above max {high}")
    leakage = data["leakage"]
    if not isinstance(leakage, list) or len(leakage) != 2 ** len(inputs):
        check.fail("leakage", f"must hold {2 ** len(inputs)} states, got {_length(leakage)}")
    for number, entry in enumerate(leakage):
        key = f"leakage[{number}]"
        check.keys(entry, ("state", "value"), key)
        state = check.state(entry["state"], inputs, f"{key}.state")
        expected = _bits(inputs, number)
        if state != expected:
            check.fail(f"{key}.state", f"must be {expected} in binary order, got {state}")
        check.number(entry["value"], f"{key}.value")
    check.number(data["cell_leakage_power"], "cell_leakage_power")

    # arcs
    arcs = data["arcs"]
    if not isinstance(arcs, list) or len(arcs) != len(inputs):
        check.fail("arcs", f"must hold one arc per input ({len(inputs)}), got {_length(arcs)}")
    for number, (arc, name) in enumerate(zip(arcs, inputs)):
        _check_arc(check, arc, name, inputs, tree, f"arcs[{number}]")

    check.keys(data["runs"], RUN_KEYS, "runs")
    for key in RUN_KEYS:
        check.number(data["runs"][key], f"runs.{key}")
    return data


def _bits(inputs, number):
    width = len(inputs)
    return {name: (number >> (width - 1 - place)) & 1 for place, name in enumerate(inputs)}


def _check_arc(check, arc, pin, inputs, tree, key):
    check.keys(arc, ("pin", "sense", "screening", "states", "default", "internal_power"), key)
    if arc["pin"] != pin:
        check.fail(f"{key}.pin", f"must be {pin} (arcs in input order), got {arc['pin']!r}")
    if arc["sense"] != "negative_unate":
        check.fail(f"{key}.sense", f"must be 'negative_unate', got {arc['sense']!r}")
    sides = [name for name in inputs if name != pin]
    states = arc["states"]
    if not isinstance(states, list) or not states:
        check.fail(f"{key}.states", "must list at least one side state")
    for number, entry in enumerate(states):
        place = f"{key}.states[{number}]"
        check.keys(entry, ("state",) + STATE_TABLES, place)
        state = check.state(entry["state"], sides, f"{place}.state")
        values = {name: bool(bit) for name, bit in state.items()}
        if output(tree, {**values, pin: False}) == output(tree, {**values, pin: True}):
            check.fail(f"{place}.state", f"{state} does not sensitise {pin}")
        for table in STATE_TABLES:
            check.table(entry[table], f"{place}.{table}")
        if any(entry["state"] == other["state"] for other in states[:number]):
            check.fail(f"{place}.state", f"{state} is tabulated twice")

    # screening, one entry per tabulated state
    screening = arc["screening"]
    if not isinstance(screening, list):
        check.fail(f"{key}.screening", "must be a list")
    for number, entry in enumerate(screening):
        place = f"{key}.screening[{number}]"
        check.keys(entry, ("state", "points"), place)
        state = check.state(entry["state"], sides, f"{place}.state")
        if not any(state == other["state"] for other in states):
            check.fail(f"{place}.state", f"{state} is not a tabulated state")
        if any(state == other["state"] for other in screening[:number]):
            check.fail(f"{place}.state", f"{state} is screened twice")
        check.keys(entry["points"], SCREEN_POINTS, f"{place}.points")
        for point in SCREEN_POINTS:
            check.keys(entry["points"][point], DELAY_TABLES, f"{place}.points.{point}")
            for figure in DELAY_TABLES:
                check.number(entry["points"][point][figure], f"{place}.points.{point}.{figure}", positive=True)
    if len(screening) != len(states):
        check.fail(f"{key}.screening", f"must hold one entry per tabulated state ({len(states)}), got {len(screening)}")

    default = arc["default"]
    # The default group holds the greatest delay and, apart, the greatest transition
    # over the states, each named by the state it comes from.
    named = {"cell_rise": "slowest_rise", "cell_fall": "slowest_fall",
             "rise_transition": "slowest_rise_transition", "fall_transition": "slowest_fall_transition"}
    check.keys(default, DELAY_TABLES + tuple(named.values()), f"{key}.default")
    for table in DELAY_TABLES:
        check.table(default[table], f"{key}.default.{table}")
    for table, name in named.items():
        slowest = f"{key}.default.{name}"
        check.table(default[name], slowest)
        for row in range(SIZE):
            for column in range(SIZE):
                chosen = default[name][row][column]
                if not isinstance(chosen, int) or isinstance(chosen, bool) or not 0 <= chosen < len(states):
                    check.fail(f"{slowest}[{row}][{column}]", f"must index one of {len(states)} states")
                if default[table][row][column] != states[chosen][table][row][column]:
                    check.fail(f"{key}.default.{table}[{row}][{column}]", f"differs from state {chosen}, named by {name}")
                if default[table][row][column] < max(state[table][row][column] for state in states):
                    check.fail(f"{key}.default.{table}[{row}][{column}]", "is not the greatest over the states")

    check.keys(arc["internal_power"], POWER_TABLES, f"{key}.internal_power")
    for table in POWER_TABLES:
        check.table(arc["internal_power"][table], f"{key}.internal_power.{table}")


# ======================================================================
# Liberty writer
# ======================================================================

def _number(value) -> str:
    return "%.6g" % value


def liberty_function(expression: str) -> str:
    """The catalogue expression in Liberty syntax, every nested group in parentheses."""
    def term(node):
        if node.kind == "leaf":
            return node.name
        parts = [term(child) if child.kind == "leaf" else f"({term(child)})" for child in node.children]
        return ("*" if node.kind == "series" else "+").join(parts)

    return f"!({term(parse(expression))})"


def _write_kit_group(group: Group, indent: str, name=None) -> list[str]:
    args = ", ".join(group.args) if name is None else name
    lines = [f"{indent}{group.kind} ({args}) {{"]
    for item in group.items:
        if item[0] == "simple":
            lines.append(f"{indent}  {item[1]} : {item[2]};")
        elif item[0] == "complex":
            lines.append(f"{indent}  {item[1]} ({', '.join(item[2])});")
        else:
            lines.extend(_write_kit_group(item[1], indent + "  "))
    lines.append(f"{indent}}}")
    return lines


def _write_table(kind, template, index_1, index_2, rows, indent) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(_number(value) for value in index_1)}");',
             f'{indent}  index_2 ("{", ".join(_number(value) for value in index_2)}");',
             f"{indent}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{", ".join(_number(value) for value in row)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _when(state, inputs) -> str:
    return "&".join(name if state[name] else f"!{name}" for name in inputs)


def when_expression(state, inputs) -> str:
    """Liberty when of a side state in the kit's form, such as (A1 * !A2)."""
    return "(" + " * ".join(name if state[name] else f"!{name}" for name in inputs if name in state) + ")"


def sdf_condition(state, inputs) -> str:
    """sdf_cond of a side state in the kit's form, such as (A1 == 1'b1 && A2 == 1'b0)."""
    return "(" + " && ".join(f"{name} == 1'b{state[name]}" for name in inputs if name in state) + ")"


def _under_margin(value, greatest) -> bool:
    # The margin is a share of the greatest's size, because a slow ramp into a
    # light load can give a negative delay (us_nand4_4, A falling at [6][0]).
    # A state exactly at the margin keeps to the default group, whatever the rounding.
    floor = greatest - STATE_MARGIN * abs(greatest)
    return value < floor and not math.isclose(value, floor, rel_tol=INDEX_TOLERANCE)


def faster_states(arc) -> list[dict]:
    """Side states of an arc more than STATE_MARGIN faster than the slowest, in the order tabulated.

    A state counts at either screened point and at every point of its cell_rise
    and cell_fall tables, each against the greatest over the arc's states there.
    """
    screening, states = arc["screening"], arc["states"]
    chosen = []
    for entry in states:
        screened = [other for other in screening if other["state"] == entry["state"]]
        if len(screened) != 1:
            raise LibertyError(f"arc of {arc['pin']}: state {entry['state']} is screened {len(screened)} times, "
                               f"not once")
        points = screened[0]["points"]
        faster = any(_under_margin(points[point][edge], max(other["points"][point][edge] for other in screening))
                     for point in SCREEN_POINTS for edge in STATE_DELAYS)
        faster = faster or any(
            _under_margin(entry[edge][row][column], max(other[edge][row][column] for other in states))
            for edge in STATE_DELAYS for row in range(SIZE) for column in range(SIZE))
        if faster:
            chosen.append(entry["state"])
    return chosen


def group_states(results) -> dict[str, dict[str, list[dict]]]:
    """Side states with a timing group of their own, {cell: {pin: [state]}}, over the results of every corner.

    Each corner's choice is added to the others', so that every library
    carries the same groups and the one Verilog model fits each of them.
    """
    groups = {}
    for result in results:
        by_pin = groups.setdefault(result["cell"], {})
        for arc in result["arcs"]:
            chosen = by_pin.setdefault(arc["pin"], [])
            chosen += [state for state in faster_states(arc) if state not in chosen]
    return groups


def _close(value, reference) -> bool:
    return math.isclose(value, reference, rel_tol=INDEX_TOLERANCE)


def _check_against_kit(result, kit: Group, corner: str, kit_path: str):
    where = f"result of {result['cell']} at {corner}"
    if result["corner"] != corner:
        raise LibertyError(f"{where}: the result is for corner {result['corner']}")
    if Path(result["kit_liberty"]).name != Path(kit_path).name:
        raise LibertyError(f"{where}: read kit Liberty {result['kit_liberty']}, not {Path(kit_path).name}")
    for key, attribute in (("vdd", "nom_voltage"), ("temp", "nom_temperature")):
        reference = numbers(kit.attribute(attribute) or "", f"{kit_path} {attribute}")[0]
        if not _close(result[key], reference):
            raise LibertyError(f"{where}: {key} {result[key]} differs from the kit's {attribute} {reference}")
    for kind, name in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", POWER_TEMPLATE)):
        template = kit.group(kind, name)
        if template is None:
            raise LibertyError(f"{kit_path} has no {kind} {name}")
        for key in ("index_1", "index_2"):
            args = template.complex(key)
            reference = numbers(args[0], f"{kit_path} {name} {key}") if args and len(args) == 1 else []
            if len(reference) != SIZE or not all(map(_close, result[key], reference)):
                raise LibertyError(f"{where}: {key} {result[key]} differs from the kit's {name} {key} {reference}")


def _cell_lines(result, area, groups) -> list[str]:
    inputs = result["inputs"]
    index_1, index_2 = result["index_1"], result["index_2"]
    lines = [f"  cell ({result['cell']}) {{",
             f"    area : {_number(area)};",
             f"    cell_leakage_power : {_number(result['cell_leakage_power'])};"]
    for entry in result["leakage"]:
        lines += ["    leakage_power () {",
                  f"      value : {_number(entry['value'])};",
                  f'      when : "{_when(entry["state"], inputs)}";',
                  "    }"]

    # input pins
    for name in inputs:
        pin = result["pins"][name]
        lines += [f"    pin ({name}) {{",
                  "      direction : input;",
                  f"      capacitance : {_number(pin['capacitance'])};",
                  f"      rise_capacitance : {_number(pin['rise_capacitance'])};",
                  f"      rise_capacitance_range ({', '.join(map(_number, pin['rise_capacitance_range']))});",
                  f"      fall_capacitance : {_number(pin['fall_capacitance'])};",
                  f"      fall_capacitance_range ({', '.join(map(_number, pin['fall_capacitance_range']))});",
                  f"      max_transition : {_number(index_1[-1])};",
                  "    }"]

    # output pin and arcs
    lines += [f"    pin ({OUTPUT}) {{",
              "      direction : output;",
              f'      function : "{liberty_function(result["function"])}";',
              f"      max_capacitance : {_number(index_2[-1])};",
              f"      min_capacitance : {_number(index_2[0])};"]
    for arc in result["arcs"]:
        # groups of the faster states, then the default, as the kit writes them
        faster = groups.get(arc["pin"])
        if faster is None:
            raise LibertyError(f"{result['cell']} at {result['corner']} pin {arc['pin']}: no choice of timing groups")
        tabulated = [entry["state"] for entry in arc["states"]]
        for state in faster:
            if state not in tabulated:
                raise LibertyError(f"{result['cell']} at {result['corner']} pin {arc['pin']}: state {state} has a "
                                   f"timing group at another corner and is not tabulated at this one")
        for entry in (entry for entry in arc["states"] if entry["state"] in faster):
            lines += ["      timing () {",
                      f'        related_pin : "{arc["pin"]}";',
                      f'        sdf_cond : "{sdf_condition(entry["state"], inputs)}";',
                      f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;",
                      f'        when : "{when_expression(entry["state"], inputs)}";']
            for kind in DELAY_TABLES:
                lines += _write_table(kind, DELAY_TEMPLATE, index_1, index_2, entry[kind], " " * 8)
            lines.append("      }")
        lines += ["      timing () {",
                  f'        related_pin : "{arc["pin"]}";',
                  f"        timing_sense : {arc['sense']};",
                  "        timing_type : combinational;"]
        for kind in DELAY_TABLES:
            lines += _write_table(kind, DELAY_TEMPLATE, index_1, index_2, arc["default"][kind], " " * 8)
        lines.append("      }")
    for arc in result["arcs"]:
        lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
        for kind in POWER_TABLES:
            lines += _write_table(kind, POWER_TEMPLATE, index_1, index_2, arc["internal_power"][kind], " " * 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def render_library(corner_name: str, results, kit_liberty, lef_paths, groups=None) -> str:
    """Liberty text of one corner holding the given results in their order.

    groups is the choice of group_states over every corner written; it
    defaults to the choice over the results given.
    """
    if corner_name not in LIBRARIES:
        raise LibertyError(f"corner '{corner_name}' has no Liberty; the corners are {', '.join(LIBRARIES)}")
    name = LIBRARIES[corner_name][0]
    results = list(results)
    if not results:
        raise LibertyError(f"{name}: no characterised cell to write")
    if groups is None:
        groups = group_states(results)
    kit = read_liberty(kit_liberty)
    lef_paths = list(lef_paths)
    macros = {}
    for path in lef_paths:
        macros.update(lef_macros(str(path)))

    # header from the kit
    lines = [f"/* generated by {GENERATOR} */", f"library ({name}) {{"]
    seen = set()
    for item in kit.items:
        if item[0] == "simple" and item[1] in HEADER:
            lines.append(f"  {item[1]} : {item[2]};")
        elif item[0] == "complex" and item[1] in HEADER:
            lines.append(f"  {item[1]} ({','.join(item[2])});")
        else:
            continue
        seen.add(item[1])
    if seen != HEADER:
        raise LibertyError(f"{kit_liberty} has no header attribute {sorted(HEADER - seen)[0]}")
    conditions = kit.group("operating_conditions", kit.name)
    if conditions is None:
        raise LibertyError(f"{kit_liberty} has no operating_conditions ({kit.name})")
    lines += _write_kit_group(conditions, "  ", name)
    lines.append(f"  default_operating_conditions : {name};")
    for kind, template in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", POWER_TEMPLATE)):
        group = kit.group(kind, template)
        if group is None:
            raise LibertyError(f"{kit_liberty} has no {kind} {template}")
        lines += _write_kit_group(group, "  ")

    # cells
    for result in results:
        _check_against_kit(result, kit, corner_name, str(kit_liberty))
        size = macros.get(result["cell"], {}).get("size")
        if size is None:
            raise LibertyError(f"no LEF of {', '.join(map(str, lef_paths))} has MACRO {result['cell']} with a SIZE")
        if result["cell"] not in groups:
            raise LibertyError(f"{name}: no choice of timing groups for {result['cell']}")
        lines += _cell_lines(result, size[0] * size[1], groups[result["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


# ======================================================================
# Views
# ======================================================================

def library_path(out, corner: str) -> Path:
    return Path(out) / "lib" / f"{LIBRARIES[corner][0]}.lib"


def result_path(out, cell: str, corner: str) -> Path:
    return Path(out) / "char" / cell / corner / "result.json"


def write_views(results_by_corner, cells=None, out="build", entries=None, lef_paths=None) -> dict:
    """Liberty of every corner given and Verilog with specify from the typical one.

    results_by_corner maps a corner to {cell: result, result path or None}. A
    requested cell without a result is left out of that corner's library and
    reported. The timing groups of a cell are chosen once over every corner
    given, so that each library carries the same ones. lef_paths defaults to
    out/lef/CELL.lef of the written cells.
    """
    out = Path(out)
    entries = catalog.load(CATALOG) if entries is None else list(entries)
    unknown = sorted(set(results_by_corner) - set(LIBRARIES))
    if unknown:
        raise LibertyError(f"corner '{unknown[0]}' has no Liberty; the corners are {', '.join(LIBRARIES)}")
    if cells is None:
        cells = sorted({cell for results in results_by_corner.values() for cell in results})
    order = {entry.name: number for number, entry in enumerate(entries)}
    for cell in cells:
        if cell not in order:
            raise LibertyError(f"cell {cell}: not in the catalogue")
    cells = sorted(set(cells), key=order.get)
    by_name = {entry.name: entry for entry in entries}

    report = {"libraries": {}, "verilog": [], "datasheets": [], "missing": {}}
    chosen_by_corner = {}
    for corner in (name for name in LIBRARIES if name in results_by_corner):
        chosen = chosen_by_corner.setdefault(corner, [])
        for cell in cells:
            result = results_by_corner[corner].get(cell)
            if result is None:
                report["missing"].setdefault(cell, []).append(corner)
                continue
            if isinstance(result, Mapping):
                result = check_result(result, f"result of {cell} at {corner}", cell, corner)
            else:
                result = read_result(result, cell, corner)
            entry = by_name[cell]
            if (list(result["inputs"]) != list(entry.inputs)
                    or "".join(result["function"].split()) != "".join(entry.expression.split())):
                raise LibertyError(f"result of {cell} at {corner}: function {result['function']} and inputs "
                                   f"{result['inputs']} differ from the catalogue's")
            chosen.append(result)

    # one choice of groups for every corner
    groups = group_states(result for chosen in chosen_by_corner.values() for result in chosen)
    libraries = {}
    for corner, chosen in chosen_by_corner.items():
        if not chosen:
            print(f"liberty: no cell has a result at {corner}, so {library_path(out, corner)} is not written",
                  file=sys.stderr)
            continue
        lefs = lef_paths if lef_paths is not None else [out / "lef" / f"{result['cell']}.lef" for result in chosen]
        text = render_library(corner, chosen, kit_liberty(corner), lefs, groups)
        path = library_path(out, corner)
        library = parse_liberty(text, str(path))
        check_default_groups(library, str(path))
        write_text(path, text)
        report["libraries"][corner] = path
        libraries[corner] = (library, [result["cell"] for result in chosen])

    # Verilog with specify from the typical library, its conditions checked at every corner
    if TYPICAL in libraries:
        library, written = libraries[TYPICAL]
        where = str(report["libraries"][TYPICAL])
        for cell in written:
            entry = by_name[cell]
            model = render_verilog(cell, entry.expression, entry.inputs, specify_timing(library, cell, where))
            path = out / "verilog" / f"{cell}.v"
            check_corners(model, {corner: (other, str(report["libraries"][corner]))
                                  for corner, (other, holding) in libraries.items() if cell in holding},
                          cell, str(path))
            write_text(path, model)
            report["verilog"].append(path)

        # datasheets of cells built under out gain the timing section
        from usefulgatesynth import cli
        report["datasheets"] = []
        for cell in written:
            if by_name[cell].nearest and (out / "order" / f"{cell}.json").exists():
                report["datasheets"].append(cli.timed_datasheet(by_name[cell], out, report["libraries"][TYPICAL]))

    for cell, corners in report["missing"].items():
        for corner in corners:
            left = "left out of " + library_path(out, corner).name
            if corner == TYPICAL:
                left += ", and its Verilog keeps no specify block"
            print(f"liberty: {cell} has no result at {corner} ({result_path(out, cell, corner)}), so it is {left}",
                  file=sys.stderr)
    return report


# ======================================================================
# Command line
# ======================================================================

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usefulgatesynth.liberty",
                                     description="rebuild the Liberty and Verilog views from result files")
    parser.add_argument("--cells", nargs="+", required=True, help="catalogue cells to write")
    parser.add_argument("--out", default="build", help="build folder holding char/, lef/, lib/ and verilog/")
    parser.add_argument("--catalog", default=str(CATALOG))
    arguments = parser.parse_args(argv)
    try:
        entries = catalog.load(arguments.catalog)
        results_by_corner = {}
        for corner in LIBRARIES:
            results_by_corner[corner] = {}
            for cell in arguments.cells:
                path = result_path(arguments.out, cell, corner)
                results_by_corner[corner][cell] = read_result(path, cell, corner) if path.exists() else None
        report = write_views(results_by_corner, arguments.cells, arguments.out, entries)
    except UsefulError as error:
        print(f"usefulgatesynth: {error}", file=sys.stderr)
        return 2
    for corner, path in report["libraries"].items():
        print(f"  {corner:<4} {path}")
    for path in report["verilog"]:
        print(f"  {'v':<4} {path}")
    missing = [corner for corners in report["missing"].values() for corner in corners]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
