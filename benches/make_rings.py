#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_rings.py  Ring-oscillator decks of the central cells
# ----------------------------------------------------------------------
import argparse
import functools
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from usefulgatesynth import catalog, expr
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).resolve().parent.parent
CATALOG = ROOT / "cells" / "catalog.toml"
LIMITS = ROOT / "signoff" / "usefulgatesynth.limits.toml"
CONFIG = ROOT / "signoff" / "usefulgatesynth.toml"
SURVEY = ROOT / "doc" / "rings.md"
BENCHES = ROOT / "benches"
SCRATCH = ROOT / "build" / "rings"
GENERATOR = "benches/make_rings.py"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"

# Ring and window
STAGES       = 11
SKIPPED      = 2
MEASURED     = 3
MAX_STEP     = 10e-12
STOP_PERIODS = 5.25
SURVEY_STOP  = 40e-9

SUPPLIES = ("VDD", "VSS")
HEADER = "| ring | input | side inputs | tt (MHz) | ss (MHz) | slowest |"
ROLES = {
    "us":       "Rings of the cell through each input",
    "kit":      "Nearest kit gate through its slowest input",
    "composed": "Kit compositions through their slowest inputs",
    "loaded":   "Cell through its slowest input, loaded as the compositions",
    "survey":   "Rings through each input",
}


class RingError(UsefulError):
    """A catalogue, limits, kit or survey input that no ring deck can be made from."""


# ======================================================================
# Kit gates
# ======================================================================

@dataclass(frozen=True)
class Gate:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    output: str
    function: object


def _group(text, start):
    """Body of the brace group that opens at or after start, and the index past it."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index], index + 1
    raise RingError("unbalanced braces in the kit Liberty")


def _top_level(body):
    """The body with every nested group cut out."""
    kept, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            kept.append(char)
    return "".join(kept)


@functools.lru_cache(maxsize=8)
def _kit_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RingError(f"{path}: cannot read the kit {what} ({error.strerror or error})") from None


def _cdl_ports(path, name):
    text = _kit_text(str(path), "CDL")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise RingError(f"{path}: no .SUBCKT {name}")
    return tuple(match[1].split())


def kit_gate(name, liberty=LIBERTY, cdl=KIT_CDL):
    """Pins, directions and function from the kit Liberty, port order from the kit CDL."""
    text = _kit_text(str(liberty), "Liberty")
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise RingError(f"{liberty}: no cell {name}")
    body, _ = _group(text, match.start())

    inputs, output, function = [], "", None
    position = 0
    top = re.compile(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{')
    while found := top.search(body, position):
        pin, position = _group(body, found.start())
        attributes = _top_level(pin)
        direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', attributes)
        if not direction:
            raise RingError(f"{liberty}: pin {found[1]} of {name} has no direction")
        if direction[1] == "input":
            inputs.append(found[1])
        elif direction[1] == "output":
            text_function = re.search(r'\bfunction\s*:\s*"([^"]*)"', attributes)
            if output or not text_function:
                raise RingError(f"{liberty}: {name} needs exactly one output pin with a function")
            output, function = found[1], parse_function(text_function[1], f"{name} {found[1]}")
    if not output:
        raise RingError(f"{liberty}: {name} has no output pin with a function")

    ports = _cdl_ports(cdl, name)
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted([*inputs, output]) or any(supply not in ports for supply in SUPPLIES):
        raise RingError(f"{name}: the CDL ports {' '.join(ports)} differ from the Liberty pins "
                        f"{' '.join([output, *inputs])} with VDD and VSS")
    ordered = tuple(port for port in ports if port in inputs)
    return Gate(name, ports, ordered, output, function)


# ----------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------

def evaluate(tree, values):
    kind, *operands = tree
    if kind == "pin":
        return bool(values[operands[0]])
    if kind == "not":
        return not evaluate(operands[0], values)
    left, right = (evaluate(operand, values) for operand in operands)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def parse_function(text, where):
    """A Liberty function as a callable of {pin: bool}. ! and ' invert, * & and a space AND, + | OR, ^ XOR."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", text)
    position = 0
    name = re.compile(r"[A-Za-z_]\w*")

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def refuse(message):
        raise RingError(f"{where}: function {text!r} {message}")

    def either():
        tree = both()
        while peek() in ("+", "|", "^"):
            kind = "xor" if take() == "^" else "or"
            tree = (kind, tree, both())
        return tree

    def both():
        tree = unary()
        while peek() in ("*", "&", "!", "(") or name.fullmatch(peek()):
            if peek() in ("*", "&"):
                take()
            tree = ("and", tree, unary())
        return tree

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        tree = atom()
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    def atom():
        if not peek():
            refuse("ends early")
        token = take()
        if token == "(":
            tree = either()
            if peek() != ")":
                refuse("has an unclosed '('")
            take()
            return tree
        if name.fullmatch(token):
            return ("pin", token)
        return refuse(f"has {token!r} where a pin name belongs")

    if not tokens:
        refuse("is empty")
    tree = either()
    if peek():
        refuse(f"has {peek()!r} after its end")
    return lambda values: evaluate(tree, values)


# ======================================================================
# Ring subjects
# ======================================================================

@dataclass(frozen=True)
class Part:
    cell: str
    ports: tuple[str, ...]
    # net role of each port: an input name, mid, out, VDD or VSS
    roles: tuple[str, ...]


@dataclass(frozen=True)
class Subject:
    label: str
    title: str
    inputs: tuple[str, ...]
    function: object
    parts: tuple[Part, ...]
    load: str = ""


def cell_subject(entry, label="us", load=""):
    tree = expr.parse(entry.expression)
    ports = ("Y", *entry.inputs, *SUPPLIES)
    roles = ("out", *entry.inputs, *SUPPLIES)
    title = entry.name + (f" with {load}F" if load else "")
    return Subject(label, title, tuple(entry.inputs), lambda values: expr.output(tree, values),
                   (Part(entry.name, ports, roles),), load)


def gate_subject(gate, label="kit"):
    roles = tuple("out" if port == gate.output else port for port in gate.ports)
    return Subject(label, gate.name, gate.inputs, gate.function, (Part(gate.name, gate.ports, roles),))


def short_name(gate):
    return re.sub(r"_\d+$", "", gate.removeprefix("sg13g2_"))


def composition_subject(entry, first, second, listed, pin, rest, load=""):
    """Two kit gates wired as the about text of the lock names them.

    first takes the listed inputs in its port order, or every input of the cell where none are
    listed. Its output drives pin of second, or its only input. second takes the inputs after
    "of ... (", or else the cell's inputs that first does not take, in catalogue order.
    """
    where = f"cell {entry.name}: {first.name} into {second.name}"
    listed = listed or list(entry.inputs)
    if len(listed) != len(first.inputs):
        raise RingError(f"{where}: {first.name} has {len(first.inputs)} inputs, {len(listed)} are named")
    if not pin:
        if len(second.inputs) != 1:
            raise RingError(f"{where}: {second.name} has {len(second.inputs)} inputs, so the lock must name "
                            "the one that the first gate drives")
        pin = second.inputs[0]
    if pin not in second.inputs:
        raise RingError(f"{where}: {pin} is not an input of {second.name}")
    others = [port for port in second.inputs if port != pin]
    rest = rest or [name for name in entry.inputs if name not in listed]
    if len(rest) != len(others):
        raise RingError(f"{where}: {second.name} has {len(others)} free inputs, {len(rest)} inputs are left for it")
    used = [*listed, *rest]
    if sorted(used) != sorted(entry.inputs):
        raise RingError(f"{where}: the composition takes {' '.join(used)}, the cell has {' '.join(entry.inputs)}")

    first_roles = dict(zip(first.inputs, listed)) | {first.output: "mid"}
    second_roles = dict(zip(others, rest)) | {pin: "mid", second.output: "out"}
    parts = (Part(first.name, first.ports, tuple(first_roles.get(port, port) for port in first.ports)),
             Part(second.name, second.ports, tuple(second_roles.get(port, port) for port in second.ports)))

    def function(values):
        middle = first.function({port: values[name] for port, name in zip(first.inputs, listed)})
        return second.function({**{port: values[name] for port, name in zip(others, rest)}, pin: middle})

    tree = expr.parse(entry.expression)
    for bits in itertools.product((False, True), repeat=len(entry.inputs)):
        values = dict(zip(entry.inputs, bits))
        if function(values) != expr.output(tree, values):
            shown = " ".join(f"{name}={int(value)}" for name, value in values.items())
            raise RingError(f"{where}: the composition differs from {entry.expression} at {shown}")

    label = f"{short_name(first.name)}_{short_name(second.name)}"
    return Subject(label, f"{first.name} into {second.name} ({entry.name})", tuple(entry.inputs), function, parts, load)


def side_values(subject, switching):
    """The side state of a ring through switching.

    Of the side states under which the output follows switching, the one with the fewest side
    inputs high is taken, and of those the one whose high inputs come first in port order.
    """
    sides = [name for name in subject.inputs if name != switching]
    states = []
    for bits in itertools.product((False, True), repeat=len(sides)):
        values = dict(zip(sides, bits))
        low, high = subject.function(values | {switching: False}), subject.function(values | {switching: True})
        if low != high:
            states.append((values, low))
    if not states:
        raise RingError(f"{subject.title}: the output never depends on {switching}")
    values, low = min(states, key=lambda state: (sum(state[0].values()), [not state[0][name] for name in sides]))
    if not low:
        raise RingError(f"{subject.title}: the output follows {switching} without inverting it, "
                        f"so an odd ring through {switching} cannot oscillate")
    return values


# ======================================================================
# Limits and plan of one deck
# ======================================================================

@dataclass(frozen=True)
class Ring:
    subject: Subject
    input: str
    sides: tuple[tuple[str, bool], ...]
    # us, kit, composed or loaded
    role: str

    @property
    def name(self):
        return f"{self.subject.label}_{self.input.lower()}"


@dataclass(frozen=True)
class Plan:
    cell: str
    us: tuple[Subject, ...]
    kit: Subject
    composed: tuple[Subject, ...]
    loaded: Subject | None
    rows: int = 1


COMPOSITION = re.compile(r"(?P<first>[a-z]\w*)(?:\s*\((?P<listed>[^)]*)\))?\s+into\s+"
                         r"(?:(?P<pin>\w+)\s+of\s+)?(?P<second>[a-z]\w*)(?:\s*\((?P<rest>[^)]*)\))?")


def read_limits(path=LIMITS):
    try:
        with Path(path).open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise RingError(f"{path}: cannot read the limits ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RingError(f"{path}: not valid TOML ({error})") from None
    rows = data.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise RingError(f"{path}: [[spec]] rows are garbled")
    return {row.get("figure"): row for row in rows}


def _about(rows, figure, cell):
    row = rows.get(figure)
    if row is None or not isinstance(row.get("about"), str) or not row["about"].strip():
        raise RingError(f"cell {cell}: the limits have no [[spec]] row with figure {figure} and an about text")
    return row["about"]


def _names(text):
    return [name.strip() for name in text.split(",")] if text else []


def plan(entry, rows, gate=kit_gate):
    """The subjects of the deck of one catalogue cell."""
    if not entry.nearest:
        raise RingError(f"cell {entry.name}: no nearest kit gate in the catalogue, so the ring has nothing to compare with")
    if not entry.composed:
        raise RingError(f"cell {entry.name}: 'composed' names no kit composition in the catalogue")

    about = _about(rows, f"ring_{entry.name}.ratio", entry.name)
    if entry.nearest not in re.findall(r"[a-z]\w*", about):
        raise RingError(f"cell {entry.name}: the lock compares it with another gate than the nearest "
                        f"{entry.nearest}: {about!r}")

    about = _about(rows, f"ring_{entry.name}.composed_ratio", entry.name)
    load = re.search(r"\bwith (\d+(?:\.\d+)?) ?fF on every stage\b", about)
    load = f"{load[1]}f" if load else ""
    found = [match.groupdict() for match in COMPOSITION.finditer(about)]
    if not found:
        raise RingError(f"cell {entry.name}: the lock's about text names no composition: {about!r}")
    named = [(match["first"], match["second"]) for match in found]
    if sorted(named) != sorted(tuple(group) for group in entry.composed):
        raise RingError(f"cell {entry.name}: the lock names the compositions "
                        f"{', '.join(' into '.join(pair) for pair in named)}, the catalogue "
                        f"{', '.join(' into '.join(group) for group in entry.composed)}")

    composed = []
    for match in found:
        subject = composition_subject(entry, gate(match["first"]), gate(match["second"]), _names(match["listed"]),
                                      match["pin"], _names(match["rest"]), load)
        if subject.label in [other.label for other in composed]:
            raise RingError(f"cell {entry.name}: two compositions share the name {subject.label}")
        composed.append(subject)

    loaded = cell_subject(entry, "loaded", load) if load else None
    return Plan(entry.name, (cell_subject(entry),), gate_subject(gate(entry.nearest)), tuple(composed), loaded,
                entry.rows)


def rings_of(subject, role, inputs=None):
    chosen = subject.inputs if inputs is None else inputs
    return [Ring(subject, name, tuple(side_values(subject, name).items()), role) for name in chosen]


# ======================================================================
# Survey table
# ======================================================================

@dataclass(frozen=True)
class Surveyed:
    title: str
    input: str
    tt: float
    ss: float
    slowest: bool


def slowest_input(figures):
    """The input whose ring is least at ss, from {input: (tt, ss)}; the first listed wins a tie."""
    if not figures:
        raise RingError("no survey figures to choose from")
    return min(figures, key=lambda name: figures[name][1])


def read_survey(path=SURVEY):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise RingError(f"{path}: cannot read the survey ({error.strerror or error}); run make rings-survey") from None
    except UnicodeDecodeError:
        raise RingError(f"{path}: not UTF-8 text") from None
    lines = text.splitlines()
    if HEADER not in lines:
        raise RingError(f"{path}: no survey table with the header {HEADER!r}; run make rings-survey")
    start = lines.index(HEADER) + 2
    if not re.fullmatch(r"\|(-+\|){6}", lines[start - 1] if start - 1 < len(lines) else ""):
        raise RingError(f"{path}:{start}: the survey table has no separator line under its header")
    table = {}
    for number, line in enumerate(lines[start:], start=start + 1):
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        try:
            title, name, _, tt, ss, mark = cells
            row = Surveyed(title, name, float(tt), float(ss), {"yes": True, "": False}[mark])
        except (ValueError, KeyError):
            raise RingError(f"{path}:{number}: garbled survey row {line!r}") from None
        if not (row.tt > 0 and row.ss > 0) or (title, name) in table:
            raise RingError(f"{path}:{number}: survey row {line!r} has a figure of zero or less, or comes twice")
        table[title, name] = row
    return table


def surveyed(table, subject, path=SURVEY):
    rows = [table.get((subject.title, name)) for name in subject.inputs]
    if None in rows:
        missing = subject.inputs[rows.index(None)]
        raise RingError(f"{path}: no survey row for {subject.title} through {missing}; run make rings-survey")
    marked = [row.input for row in rows if row.slowest]
    if len(marked) != 1:
        raise RingError(f"{path}: {subject.title} has {len(marked)} slowest inputs marked, not one")
    return rows, marked[0]


def survey_rows(subject, figures):
    """Table rows of one subject from {input: (tt, ss)}."""
    slowest = slowest_input(figures)
    rows = []
    for name in subject.inputs:
        sides = " ".join(f"{side}={int(value)}" for side, value in side_values(subject, name).items())
        tt, ss = figures[name]
        rows.append(f"| {subject.title} | {name} | {sides} | {tt:.1f} | {ss:.1f} | {'yes' if name == slowest else ''} |")
    return rows


def write_survey(path, rows):
    text = Path(path).read_text(encoding="utf-8") if Path(path).exists() else ""
    lines = text.splitlines()
    if HEADER not in lines:
        raise RingError(f"{path}: no survey table with the header {HEADER!r} to replace")
    start = lines.index(HEADER)
    end = start + 1
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    lines[start:end] = [HEADER, "|---|---|---|---|---|---|", *rows]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


# ======================================================================
# Deck text
# ======================================================================

def _number(seconds):
    for scale, suffix in ((1e-9, "n"), (1e-12, "p")):
        value = seconds / scale
        if value >= 1 and abs(value - round(value, 3)) < 1e-9:
            return f"{round(value, 3):g}{suffix}"
    return f"{seconds:g}"


def _aligned(rows):
    """Rows of words with every column but the last of each row padded to one width."""
    widths = {}
    for row in rows:
        for column, word in enumerate(row[:-1]):
            widths[column] = max(widths.get(column, 0), len(word))
    return [" ".join([*(word.ljust(widths[column]) for column, word in enumerate(row[:-1])), row[-1]]) for row in rows]


def ring_lines(ring):
    name, subject = ring.name, ring.subject
    sides = dict(ring.sides)
    shown = " ".join(f"{side}={int(value)}" for side, value in sides.items()) or "no side inputs"
    lines = [f"* {subject.title} through {ring.input}, {shown}", f"V{name} {name}_vdd 0 {{vdd}}"]

    def nets(stage):
        found = {ring.input: f"{name}_{stage}", "out": f"{name}_{(stage + 1) % STAGES}", "mid": f"{name}_m{stage}",
                 "VDD": f"{name}_vdd", "VSS": "0"}
        return found | {side: "high" if value else "0" for side, value in sides.items()}

    for index, part in enumerate(subject.parts):
        suffix = "ab"[index] if len(subject.parts) > 1 else ""
        lines += _aligned([[f"X{name}_{stage}{suffix}", *(nets(stage)[role] for role in part.roles), part.cell]
                           for stage in range(STAGES)])
    if subject.load:
        lines += _aligned([[f"C{name}_{stage}", nets(stage)["out"], "0", subject.load] for stage in range(STAGES)])
    lines.append(f".ic v({name}_0)=0")
    return lines


def measure_lines(ring):
    name = ring.name
    first, last = SKIPPED + 1, SKIPPED + 1 + MEASURED
    transitions = 2 * STAGES * MEASURED
    return [f"meas tran {name}_t{first} when v({name}_0)=$&half rise={first}",
            f"meas tran {name}_t{last} when v({name}_0)=$&half rise={last}",
            f"meas tran {name}_q integ i(v{name}) from=$&{name}_t{first} to=$&{name}_t{last}",
            f"let {name}_mhz = {MEASURED}/({name}_t{last} - {name}_t{first})/1e6",
            f"let {name}_fj = -supply*{name}_q/{transitions}*1e15"]


def pick_lines(figure, rings, greatest=False, energy=False):
    """Control lines that set figure to the least (or greatest) ring of rings; the first wins a tie."""
    first = rings[0].name
    lines = [f"let {figure}_mhz = {first}_mhz"] + [f"let {figure}_fj = {first}_fj"] * energy
    for ring in rings[1:]:
        lines += [f"if {ring.name}_mhz {'>' if greatest else '<'} {figure}_mhz",
                  f"  let {figure}_mhz = {ring.name}_mhz"]
        lines += [f"  let {figure}_fj = {ring.name}_fj"] * energy
        lines.append("end")
    return lines


def deck_text(name, subject, rings, stop, step=MAX_STEP):
    """A deck of these rings; the cell's figures are printed where its us, kit and composed rings are all present."""
    groups = {role: [ring for ring in rings if ring.role == role] for role in ROLES}
    rule = "-" * 70
    lines = [f"{subject} ring oscillators, written by {GENERATOR}",
             f"* {rule}",
             f"* {name}  Ring oscillators of {subject}",
             f"* {rule}",
             f"* Written by {GENERATOR} from cells/catalog.toml, the about texts",
             "* of signoff/usefulgatesynth.limits.toml and the survey table of",
             "* doc/rings.md; change those and run it again.",
             "*",
             "* Of the side states under which a ring's output follows its switching",
             "* input, the one with the fewest inputs high is taken, and of those the",
             "* one whose high inputs come first in port order.",
             "",
             ".param vdd = 1.2",
             ".csparam half   = {vdd/2}",
             ".csparam supply = {vdd}",
             "",
             "Vhigh high 0 {vdd}"]
    for role, chosen in groups.items():
        if chosen:
            every = role != "us" or len(chosen) == len(chosen[0].subject.inputs)
            title = ROLES[role] if every else "Cell through its slowest input"
            lines += ["", f"* {'=' * 70}", f"* {title}", f"* {'=' * 70}"]
            for ring in chosen:
                lines += ["", *ring_lines(ring)]

    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(f"v({ring.name}_0) i(v{ring.name})" for ring in rings),
              f"tran {_number(step)} {_number(stop)} 0 {_number(step)}", "",
              f"* rise {SKIPPED + 1} to rise {SKIPPED + 1 + MEASURED} of each ring, energy per transition in fJ"]
    for ring in rings:
        lines += measure_lines(ring)
    printed = [f"{ring.name}_mhz" for ring in rings] + [f"{ring.name}_fj" for ring in rings if ring.role in ("us", "kit")]

    if all(groups[role] for role in ("us", "kit", "composed")):
        kit = groups["kit"][0].name
        lines += ["", "* slowest input of the cell, faster composition"]
        lines += pick_lines("us", groups["us"], energy=True)
        lines += [f"let kit_mhz = {kit}_mhz", f"let kit_fj = {kit}_fj"]
        lines += pick_lines("composed", groups["composed"], greatest=True)
        if groups["loaded"]:
            lines += pick_lines("loaded", groups["loaded"])
        lines += ["let ratio = us_mhz/kit_mhz",
                  f"let composed_ratio = {'loaded_mhz' if groups['loaded'] else 'us_mhz'}/composed_mhz"]
        printed += ["us_mhz", "us_fj", "kit_mhz", "kit_fj", "composed_mhz", *["loaded_mhz"] * bool(groups["loaded"]),
                    "ratio", "composed_ratio"]
    lines += ["", *(f"print {figure}" for figure in printed), ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def stop_time(periods_ns):
    """End of the transient just after STOP_PERIODS of the slowest ring, on a whole ns."""
    return math.ceil(STOP_PERIODS * max(periods_ns)) * 1e-9


def deck_rings(deck, table, path=SURVEY):
    """Rings of a deck and the end of its transient, from the survey."""
    rings, periods = [], []
    for role, subjects in (("us", deck.us), ("kit", (deck.kit,)), ("composed", deck.composed),
                           ("loaded", (deck.loaded,) if deck.loaded else ())):
        for subject in subjects:
            rows, slowest = surveyed(table, subject, path)
            # The rings of every input of a double-height cell took longer than the three
            # single-row decks together, so its deck takes the slowest input from the survey,
            # as it does for the kit gate.
            chosen = subject.inputs if role == "us" and deck.rows == 1 else (slowest,)
            rings += rings_of(subject, role, chosen)
            periods += [1e3 / row.ss for row in rows if row.input in chosen]
    return rings, stop_time(periods)


# ======================================================================
# Commands
# ======================================================================

def central(catalogue):
    entries = catalog.load(catalogue)
    return [entry for entry in entries if entry.release == "central"]


def write_decks(catalogue=CATALOG, limits=LIMITS, survey=SURVEY, out=BENCHES, gate=kit_gate):
    """Every deck is made before the first is written, so a refusal leaves the old decks as they were."""
    rows, table, texts = read_limits(limits), None, {}
    for entry in central(catalogue):
        deck = plan(entry, rows, gate)
        table = read_survey(survey) if table is None else table
        rings, stop = deck_rings(deck, table, survey)
        path = Path(out) / f"ring_{entry.name}.sp"
        texts[path] = deck_text(path.name, entry.name, rings, stop)

    for path, text in texts.items():
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        except OSError as error:
            raise RingError(f"cannot write {path}: {error.strerror or error}") from None
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return list(texts)


def survey_subjects(catalogue=CATALOG, limits=LIMITS, gate=kit_gate):
    """Every subject of every central deck once: the built cells, the nearest gates and the compositions."""
    rows, subjects = read_limits(limits), {}
    for entry in central(catalogue):
        deck = plan(entry, rows, gate)
        for subject in [*deck.us, deck.kit, *deck.composed, *([deck.loaded] if deck.loaded else [])]:
            subjects.setdefault(subject.title, subject)
    return list(subjects.values())


def _bench_name(subject):
    return "survey_" + re.sub(r"\W+", "_", subject.title).strip("_")


def run_survey(catalogue=CATALOG, limits=LIMITS, survey=SURVEY, jobs=2, gate=kit_gate):
    subjects = survey_subjects(catalogue, limits, gate)
    folder = SCRATCH / "survey"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with CONFIG.open("rb") as handle:
            library = tomllib.load(handle)["library"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RingError(f"{CONFIG}: no [library] table to run the survey with ({error})") from None
    config = ['include = "signoff/usefulgatesynth.limits.toml"', "", "[library]"]
    config += [f"{key} = {json_value(value)}" for key, value in library.items()]
    for subject in subjects:
        deck = folder / f"{_bench_name(subject)}.sp"
        rings = rings_of(replace(subject, label="survey"), "survey")
        deck.write_text(deck_text(deck.name, subject.title, rings, SURVEY_STOP))
        config += ["", "[[bench]]", f'name = "{_bench_name(subject)}"', f'deck = "{deck.relative_to(ROOT)}"']
    (SCRATCH / "survey.toml").write_text("\n".join(config) + "\n")

    command = ["signoff", "sim", str((SCRATCH / "survey.toml").relative_to(ROOT)),
               *map(_bench_name, subjects), "--corner", "tt,ss", "-j", str(jobs)]
    print(" ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RingError("signoff is not on PATH, so the survey cannot run") from None
    (SCRATCH / "survey.log").write_text(done.stdout + done.stderr)
    figures = parse_sim(done.stdout, subjects)
    if done.returncode != 0:
        raise RingError(f"signoff sim failed (exit {done.returncode}); see {SCRATCH / 'survey.log'}")

    table = [line for subject in subjects for line in survey_rows(subject, figures[subject.title])]
    write_survey(survey, table)
    print("\n".join([HEADER, *table]))


def json_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(json_value(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def parse_sim(text, subjects):
    """{title: {input: (tt, ss)}} from the lines 'BENCH CORNER: name=value, ...' of signoff sim."""
    found = {}
    for bench, corner, summary in re.findall(r"(?m)^(survey_\w+) (tt|ss): (.*)$", text):
        found[bench, corner] = dict(re.findall(r"(\w+)=([^,\s]+)", summary))
    figures = {}
    for subject in subjects:
        bench, figures[subject.title] = _bench_name(subject), {}
        for name in subject.inputs:
            pair = []
            for corner in ("tt", "ss"):
                value = found.get((bench, corner), {}).get(f"survey_{name.lower()}_mhz")
                try:
                    pair.append(float(value))
                except (TypeError, ValueError):
                    raise RingError(f"signoff sim printed no figure survey_{name.lower()}_mhz for {bench} at {corner}; "
                                    f"see {SCRATCH / 'survey.log'}") from None
            figures[subject.title][name] = tuple(pair)
    return figures


# ======================================================================
# Report of a sign-off run
# ======================================================================

REPORT_TITLE = "## 2 Rings of the sign-off run"
FIGURE = re.compile(r"^([a-z0-9_]+)_(mhz|fj) = (\S+)$")


def run_figures(text, where):
    """Per-ring MHz and fJ that a deck printed; ratios and picks are left out."""
    rings = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) in ("us", "kit", "composed", "loaded"):
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise RingError(f"{where}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value) or value <= 0:
            raise RingError(f"{where}: '{line.strip()}' is not a positive figure")
        rings.setdefault(match.group(1), {})[match.group(2)] = value
    if not rings or any("mhz" not in figures for figures in rings.values()):
        raise RingError(f"{where}: no ring frequency printed for every ring")
    return rings


def lef_sites(path, name, site):
    from usefulgatesynth.datasheet import kit_row, lef_macros
    return kit_row(lef_macros(path), [name], site)["sites"]


def subject_sites(entry, ring, site, kit_lef, own_lef):
    """Width in sites of what a ring is built of: the cell, loaded or not, the kit gate or a composition."""
    from usefulgatesynth.datasheet import kit_row, lef_macros
    if ring.startswith(("us_", "loaded_")):
        built = entry.name + (f" ({entry.rows} rows)" if entry.rows > 1 else "")
        return built, lef_sites(own_lef, entry.name, site)
    macros = lef_macros(kit_lef)
    if ring.startswith("kit_"):
        return entry.nearest, kit_row(macros, [entry.nearest], site)["sites"]
    for cells in entry.composed:
        if ring.startswith("_".join(short_name(cell) for cell in cells) + "_"):
            return " + ".join(cells), kit_row(macros, list(cells), site)["sites"]
    raise RingError(f"ring {ring} of {entry.name} is neither the cell, its kit gate nor a composition")


def write_report(run_dir, run_name, catalogue=CATALOG, survey=SURVEY):
    from usefulgatesynth import names, tech
    template = tech.load_template(str(ROOT / "tech" / "sg13g2_template.json"))
    site = template["site"]["width"]
    kit_lef = names.kit_lef(template)
    lines = [REPORT_TITLE, "",
             f"The tables below hold every ring of the decks as `{run_name}` printed them, in the deck "
             "logs under `build/signoff/usefulgatesynth/spec/`. The limits and their status are in that "
             "run's `spec/table.md`. Energy is the supply energy per transition of a ring, printed for the "
             "cell's and the kit gate's rings only. Width is the width in sites of what the ring is built "
             "of, from the LEF files, and a cell that spans more than one row has its rows after its name.", ""]
    for number, corner in enumerate(("tt", "ss"), start=1):
        lines += [f"### 2.{number} {corner}", "", f"Table {number} lists the rings at {corner}.", "",
                  "| deck | ring | built of | sites | frequency (MHz) | energy (fJ) |",
                  "|---|---|---|---:|---:|---:|"]
        for entry in central(catalogue):
            log = Path(run_dir) / f"ring_{entry.name}" / corner / "run.log"
            try:
                text = log.read_text(encoding="utf-8", errors="replace")
            except OSError:
                raise RingError(f"{log}: the run has no log of this deck") from None
            for ring, figures in run_figures(text, log).items():
                built, sites = subject_sites(entry, ring, site, kit_lef, ROOT / "lef" / f"{entry.name}.lef")
                energy = f"{figures['fj']:.2f}" if "fj" in figures else ""
                lines.append(f"| ring_{entry.name} | {ring} | {built} | {sites} | {figures['mhz']:.1f} | {energy} |")
        lines.append("")

    text = Path(survey).read_text(encoding="utf-8")
    if REPORT_TITLE in text:
        text = text[:text.index(REPORT_TITLE)].rstrip("\n") + "\n"
    Path(survey).write_text(text + "\n" + "\n".join(lines).rstrip("\n") + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the ring decks, or survey the slowest inputs first.")
    parser.add_argument("command", nargs="?", choices=("decks", "survey", "report"), default="decks")
    parser.add_argument("--run-dir", default=ROOT / "build" / "signoff" / "usefulgatesynth" / "spec",
                        help="the spec folder of a sign-off run, for report")
    parser.add_argument("--run-name", default="signoff run signoff/usefulgatesynth.toml",
                        help="how the report names that run")
    parser.add_argument("--catalog", default=CATALOG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--survey", default=SURVEY, help="the document that holds the survey table")
    parser.add_argument("--out", default=BENCHES)
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for the survey")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "survey":
            run_survey(arguments.catalog, arguments.limits, arguments.survey, arguments.jobs)
        elif arguments.command == "report":
            write_report(arguments.run_dir, arguments.run_name, arguments.catalog, arguments.survey)
        else:
            write_decks(arguments.catalog, arguments.limits, arguments.survey, arguments.out)
    except UsefulError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
