# ----------------------------------------------------------------------
# probe_canvas.py  Rule probe layout, deck run and marker sorting
# ----------------------------------------------------------------------
import json
import os
import re
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

TOP = "PROBES"
STEM = "probes"
DBU = 0.001
KINDS = ("min", "max", "exact", "grid")
CASES = ("value", "inside", "outside")

# Free space between slots, at least twice the longest distance rule of
# the table (LU.a), so neither it nor LU.b, which the main deck takes from
# its own JSON, reaches from one slot into the next.
GAP = 50000

# run_drc.py splits the main deck into one KLayout run per table when
# --mp is above 1, and it logs and drops a run that crashes. One process
# lets a crashed deck stop run_drc.py, and on the probe layout it is also
# faster. run_drc.py hands --density_thr to every deck as its thread count.
PROCESSES    = 1
THREADS      = 2
DECK_TIMEOUT = 3600   # s

DECKS = {
    "main": "KLayout DRC run for tables 'main' completed in",
    "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed in",
}
VERDICT_DIRTY = "KLayout DRC Check Failed: Violations were detected in the layout."
VERDICT_CLEAN = "KLayout DRC Check Passed: No DRC violations detected in the layout."


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    kind: str
    draw: Callable
    span: tuple = (20000, 20000)
    flags: tuple = ()
    also: tuple = ()


@dataclass(frozen=True)
class Slot:
    rule: str
    case: str
    value: int
    x: int
    y: int
    span: tuple

    def holds(self, box):
        x0, y0, x1, y1 = box
        half = GAP // 2
        return (self.x - half <= x0 and x1 <= self.x + self.span[0] + half
                and self.y - half <= y0 and y1 <= self.y + self.span[1] + half)


@dataclass(frozen=True)
class Marker:
    category: str
    box: tuple


# ----------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------

def nanometres(value, unit, name):
    scale = {"um": 1000, "um2": 1000000}.get(unit)
    if scale is None:
        raise ProbeError(f"rule {name}: unit {unit!r} is neither um nor um2")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProbeError(f"rule {name}: value {value!r} is not a number")
    exact = round(value * scale)
    if abs(value * scale - exact) > 1e-6:
        raise ProbeError(f"rule {name}: {value} {unit} is not a whole number of nm")
    return exact


def read_table(path=TABLE):
    """Rule values in integer nm (nm2 for um2 rules) and their units."""
    try:
        table = json.loads(Path(path).read_text(encoding="utf-8"))
        entries = table["rules"]
        grid = table["grid"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProbeError(f"cannot read rule table {path}: {error}")
    if not isinstance(entries, dict) or not entries:
        raise ProbeError(f"rule table {path} has no rules")
    rules, units = {}, {}
    for name, entry in entries.items():
        if not isinstance(entry, dict):
            raise ProbeError(f"rule {name}: entry is not an object")
        units[name] = entry.get("unit")
        rules[name] = nanometres(entry.get("value"), units[name], name)
    if "grid" not in rules:
        raise ProbeError(f"rule table {path} has no grid rule")
    if nanometres(grid, "um", "grid") != rules["grid"]:
        raise ProbeError(f"rule table {path}: grid {grid} differs from the grid rule")
    return rules, units


def cases(probe, name, rules, units):
    """Value drawn for each case: the table value, one step inside, one step outside.

    A step is one grid unit, or one grid square for an area rule. A grid
    probe has no outside case.
    """
    value = rules[name]
    if probe.kind == "grid":
        # one database unit off the drawing grid
        return {"value": value, "inside": value + 1}
    step = rules["grid"] ** 2 if units[name] == "um2" else rules["grid"]
    if probe.kind == "max":
        return {"value": value, "inside": value + step, "outside": value - step}
    if probe.kind in ("min", "exact"):
        return {"value": value, "inside": value - step, "outside": value + step}
    raise ProbeError(f"probe {name}: kind {probe.kind!r} is not one of {', '.join(KINDS)}")


def flags_of(probe, name):
    return tuple(probe.flags) or (name,)


# ----------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------

def read_layers(path=TEMPLATE):
    try:
        layers = json.loads(Path(path).read_text(encoding="utf-8"))["layers"]
        return {name: (int(pair[0]), int(pair[1])) for name, pair in layers.items()}
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise ProbeError(f"cannot read layers from {path}: {error}")


class Canvas:
    def __init__(self, layout, cell, layers, origin, span, label):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self.origin = origin
        self.span = span
        self.label = label

    def layer(self, name):
        if name not in self.layers:
            raise ProbeError(f"{self.label}: layer {name!r} is not in the cell template")
        return self.layout.layer(*self.layers[name])

    def point(self, x, y):
        for coordinate in (x, y):
            if isinstance(coordinate, bool) or not isinstance(coordinate, int):
                raise ProbeError(f"{self.label}: coordinate {coordinate!r} is not an integer nm")
        if not (0 <= x <= self.span[0] and 0 <= y <= self.span[1]):
            raise ProbeError(f"{self.label}: point ({x}, {y}) lies outside span {self.span}")
        return kdb.Point(self.origin[0] + x, self.origin[1] + y)

    def box(self, layer, x0, y0, x1, y1):
        low, high = self.point(x0, y0), self.point(x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise ProbeError(f"{self.label}: box ({x0}, {y0}, {x1}, {y1}) is empty")
        self.cell.shapes(self.layer(layer)).insert(kdb.Box(low, high))

    def polygon(self, layer, points):
        points = [self.point(x, y) for x, y in points]
        polygon = kdb.Polygon(points)
        if len(points) < 3 or polygon.area() == 0:
            raise ProbeError(f"{self.label}: polygon {points} has no area")
        self.cell.shapes(self.layer(layer)).insert(polygon)


def arrange(probes, rules, units):
    """One row per rule, one slot per case, GAP apart."""
    slots = []
    y = 0
    for name in sorted(probes):
        probe = probes[name]
        width, height = probe.span
        x = 0
        for case, value in cases(probe, name, rules, units).items():
            slots.append(Slot(name, case, value, x, y, (width, height)))
            x += width + GAP
        y += height + GAP
    return slots


def draw(probes, rules, units, path, layers=None):
    """Write every probe slot into one flat top cell and return the slots."""
    layers = read_layers() if layers is None else layers
    largest = max(value for name, value in rules.items() if units[name] == "um")
    if 2 * largest > GAP:
        raise ProbeError(f"slot gap {GAP} nm is too narrow for a rule of {largest} nm")
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(TOP)
    slots = arrange(probes, rules, units)
    for slot in slots:
        probe = probes[slot.rule]
        label = f"probe {slot.rule} ({slot.case}, {slot.value})"
        canvas = Canvas(layout, cell, layers, (slot.x, slot.y), slot.span, label)
        probe.draw(canvas, slot.value, dict(rules))
    layout.write(str(path))
    return slots


# ----------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------

def check_layout(path):
    """The GDS must be readable, with one top cell on a 1 nm database unit."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ProbeError(f"{path}: layout cannot be read ({error})")
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise ProbeError(f"{path}: expected one top cell, found {len(tops)}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise ProbeError(f"{path}: database unit {layout.dbu} um, expected {DBU}")
    return tops[0]


def run_deck(gds, run_dir):
    """Run the kit deck with the extra rules and without density; return its verdict."""
    if not RUN_DRC.is_file():
        raise ProbeError(f"kit deck runner {RUN_DRC} is missing")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = ["python3", str(RUN_DRC), f"--path={gds}", f"--run_dir={run_dir}",
               "--no_density", f"--mp={PROCESSES}", f"--density_thr={THREADS}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DECK_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ProbeError(f"run_drc.py did not run: {error}")
    transcript = result.stdout + result.stderr
    (run_dir / "transcript.txt").write_text(transcript, encoding="utf-8")
    return check_transcript(result.returncode, transcript)


def check_transcript(returncode, transcript):
    """Exit status 1 is how run_drc.py reports violations, so it passes only with that verdict."""
    tail = "\n".join(transcript.splitlines()[-15:])
    if returncode == 0 and VERDICT_CLEAN in transcript:
        verdict = "clean"
    elif returncode == 1 and VERDICT_DIRTY in transcript:
        verdict = "dirty"
    else:
        raise ProbeError(f"run_drc.py failed with exit status {returncode}:\n{tail}")
    if "generated an exception" in transcript or "Traceback" in transcript:
        raise ProbeError(f"a deck run failed inside run_drc.py:\n{tail}")
    for deck, line in DECKS.items():
        if line not in transcript:
            raise ProbeError(f"the {deck} deck did not complete:\n{tail}")
    return verdict


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PAIR = rf"{NUMBER},{NUMBER}"
CHAIN = rf"\({PAIR}(?:;{PAIR})*\)"
GEOMETRY = re.compile(rf"(polygon|edge-pair|edge|box): ({CHAIN}(?:[|/]{CHAIN})*)$")


def category_name(reference):
    reference = (reference or "").strip()
    parts = re.fullmatch(r"'([^']*)'((?:\.'[^']*')*)", reference)
    if parts is None:
        return reference
    return ".".join([parts.group(1)] + re.findall(r"'([^']*)'", parts.group(2)))


def declared(element, prefix=""):
    names = set()
    for category in element.findall("category"):
        name = prefix + (category.findtext("name") or "").strip()
        names.add(name)
        nested = category.find("categories")
        if nested is not None:
            names |= declared(nested, name + ".")
    return names


def marker_box(text, where):
    match = GEOMETRY.fullmatch((text or "").strip())
    if match is None:
        raise ProbeError(f"{where}: marker value {text!r} cannot be parsed")
    xs, ys = [], []
    for x, y in re.findall(rf"({NUMBER}),({NUMBER})", match.group(2)):
        xs.append(round(float(x) / DBU))
        ys.append(round(float(y) / DBU))
    return (min(xs), min(ys), max(xs), max(ys))


def read_report(path):
    """Categories and markers of one .lyrdb, in nm; anything unexpected raises."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        raise ProbeError(f"{path}: report cannot be read ({error})")
    top = (root.findtext("top-cell") or "").strip()
    sections = [root.find(tag) for tag in ("categories", "cells", "items")]
    if root.tag != "report-database" or not top or any(section is None for section in sections):
        raise ProbeError(f"{path}: not a KLayout report database")
    categories = declared(sections[0])
    markers = []
    for number, item in enumerate(sections[2].findall("item"), start=1):
        where = f"{path} item {number}"
        category = category_name(item.findtext("category"))
        if category not in categories:
            raise ProbeError(f"{where}: category {category!r} is not declared")
        cell = (item.findtext("cell") or "").strip()
        if cell != top:
            raise ProbeError(f"{where}: marker in cell {cell!r}, not in top cell {top!r}")
        values = item.findall("values/value")
        if not values:
            raise ProbeError(f"{where}: marker has no value")
        for value in values:
            markers.append(Marker(category, marker_box(value.text, where)))
    return top, categories, markers


def read_reports(run_dir):
    """Every report run_drc.py left in the run folder, merged.

    run_drc.py itself merges the main and maximal reports into one
    *_full.lyrdb and deletes them, so require_categories has to catch a
    deck whose report never arrived.
    """
    paths = sorted(Path(run_dir).glob("*.lyrdb"))
    if not paths:
        raise ProbeError(f"{run_dir}: the deck wrote no .lyrdb report")
    categories, markers = set(), []
    for path in paths:
        top, found, items = read_report(path)
        if top != TOP:
            raise ProbeError(f"{path}: top cell {top!r}, expected {TOP!r}")
        categories |= found
        markers += items
    return categories, markers


def sort_markers(markers, slots):
    """Categories found in each slot; a marker outside every slot raises."""
    found = {(slot.rule, slot.case): set() for slot in slots}
    for marker in markers:
        owners = [slot for slot in slots if slot.holds(marker.box)]
        if len(owners) != 1:
            raise ProbeError(f"{marker.category} marker at {marker.box} nm lies in no single probe slot")
        found[owners[0].rule, owners[0].case].add(marker.category)
    return found


def check_agreement(verdict, markers):
    if (verdict == "dirty") != bool(markers):
        raise ProbeError(f"run_drc.py found the layout {verdict} but the reports hold {len(markers)} markers")


def require_categories(probes, categories):
    """Every category a probe names must appear in the reports.

    The probes name categories of both decks (Act.a is in the main deck,
    Act.c in the maximal deck), so a lost report is caught here.
    """
    for name, probe in probes.items():
        for category in flags_of(probe, name) + tuple(probe.also):
            if category not in categories:
                raise ProbeError(f"probe {name}: category {category!r} is in no deck report")


def run_probes(probes, rules, units, folder):
    """Draw, run the deck once, and return the categories found per (rule, case)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{STEM}.gds"
    slots = draw(probes, rules, units, gds)
    if check_layout(gds) != TOP:
        raise ProbeError(f"{gds}: top cell is not {TOP}")
    run_dir = folder / "run"
    verdict = run_deck(gds, run_dir)
    categories, markers = read_reports(run_dir)
    check_agreement(verdict, markers)
    require_categories(probes, categories)
    return sort_markers(markers, slots)
