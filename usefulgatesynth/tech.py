# ----------------------------------------------------------------------
# tech.py  Rule table, cell template and gate band limits
# ----------------------------------------------------------------------
import json
import math
from pathlib import Path

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.rules import REPOSITORY

RULES_FIRST_LINE = '{"generator": "python -m usefulgatesynth rules'
TEMPLATE_FIRST_LINE = '{"generator": "python -m usefulgatesynth template'

# Lengths are turned into integer picometres before any rounding, so a
# float sum such as 0.1 + 0.2 lands on the exact nanometre.
PICOMETRES = 1_000_000


def resolve(path):
    path = Path(path)
    if not path.is_absolute() and not path.exists():
        path = REPOSITORY / path
    return path


def read_generated(path, first_line, what):
    path = resolve(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise UsefulError(f"cannot read {what} {path}: {error.strerror}")
    if not text.startswith(first_line):
        raise UsefulError(f"{path} is not a generated {what}")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise UsefulError(f"{path} line {error.lineno}: not valid JSON ({error.msg})")


# ----------------------------------------------------------------------
# Loaders
# ----------------------------------------------------------------------

class Rules:
    def __init__(self, table):
        try:
            self.grid = float(table["grid"])
            self.entries = dict(table["rules"])
        except (KeyError, TypeError, ValueError):
            raise UsefulError("rule table has no grid or rules section")

    def value(self, name):
        entry = self.entries.get(name)
        if entry is None:
            raise UsefulError(f"rule {name} is not in the rule table")
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise UsefulError(f"rule {name} has no numeric value in the rule table")
        if not math.isfinite(value) or value < 0:
            raise UsefulError(f"rule {name} has the value {value} in the rule table, which is not a length")

        # widths and spaces are the .a and .b rules of every layer
        if value == 0 and name.endswith((".a", ".b")):
            raise UsefulError(f"rule {name} is a width or space of 0 in the rule table")
        if entry.get("unit", "um") == "um" and name != "grid":
            steps = value / self.grid
            if abs(steps - round(steps)) > 1e-6:
                raise UsefulError(f"rule {name} has the value {value} um, off the {self.grid} um grid")
        return float(value)

    def names(self):
        return sorted(self.entries)


def load_rules(path="tech/sg13g2_rules.json") -> Rules:
    return Rules(read_generated(path, RULES_FIRST_LINE, "rule table"))


def load_template(path="tech/sg13g2_template.json") -> dict:
    return read_generated(path, TEMPLATE_FIRST_LINE, "cell template")


# ----------------------------------------------------------------------
# Grid snapping
# ----------------------------------------------------------------------

def picometres(x):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise UsefulError(f"{x!r} is not a length")
    return round(x * PICOMETRES)


def grid_step(grid):
    step = picometres(grid)
    if step <= 0 or step % 1000:
        raise UsefulError(f"grid {grid} um is not a positive whole number of nanometres")
    return step


def snap_up(x, grid):
    step = grid_step(grid)
    return -(-picometres(x) // step) * step // 1000 / 1000


def snap_down(x, grid):
    step = grid_step(grid)
    return picometres(x) // step * step // 1000 / 1000


def snap(x, grid):
    # Half a step rounds away from zero, the same on both sides.
    step = grid_step(grid)
    value = picometres(x)
    steps = (abs(value) * 2 + step) // (2 * step)
    return math.copysign(steps * step // 1000, value) / 1000 if steps else 0.0


# ----------------------------------------------------------------------
# Gate bands and pitches
# ----------------------------------------------------------------------

def nanometres(x):
    value = picometres(x)
    if value % 1000:
        raise UsefulError(f"{x} um is not a whole number of nanometres")
    return value // 1000


def template_length(template, *keys):
    branch = template
    for key in keys:
        if not isinstance(branch, dict) or key not in branch:
            raise UsefulError(f"cell template has no {'.'.join(keys)}")
        branch = branch[key]
    return nanometres(branch)


def bands(rules, template) -> dict:
    rule = {name: nanometres(rules.value(name))
            for name in ("Gat.c", "Gat.d", "pSD.i", "pSD.j", "NW.c", "NW.d")}
    substrate_top = template_length(template, "ties", "substrate", "activ_y_high")
    well_bottom = template_length(template, "ties", "well", "activ_y_low")
    tie_psd_top = template_length(template, "psd", "tie", "y_high")
    pmos_psd_top = template_length(template, "psd", "pmos", "y_high")
    well_low = template_length(template, "nwell", "y_low")

    n_low = max(substrate_top + rule["Gat.d"] + rule["Gat.c"], tie_psd_top + rule["pSD.j"])
    n_high = well_low - rule["NW.d"]
    p_low = well_low + rule["NW.c"]
    p_high = min(well_bottom - rule["Gat.d"] - rule["Gat.c"], pmos_psd_top - rule["pSD.i"])
    for name, low, high in (("n", n_low, n_high), ("p", p_low, p_high)):
        if low >= high:
            raise UsefulError(f"{name}MOS gate band is empty ({low / 1000} to {high / 1000} um)")
    return {"n": (n_low / 1000, n_high / 1000), "p": (p_low / 1000, p_high / 1000)}


def pitches(rules) -> dict:
    rule = {name: nanometres(rules.value(name))
            for name in ("Gat.a", "Gat.b", "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.f", "Act.b")}
    contacted = rule["Gat.a"] + 2 * rule["Cnt.f"] + rule["Cnt.a"]
    broken = rule["Gat.a"] + 2 * (rule["Cnt.f"] + rule["Cnt.a"] + rule["Cnt.c"]) + rule["Act.b"]
    uncontacted = rule["Cnt.a"] + 2 * rule["Cnt.d"] + rule["Gat.b"]
    return {"contacted": contacted / 1000, "break": broken / 1000,
            "uncontacted": uncontacted / 1000}

