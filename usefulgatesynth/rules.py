# ----------------------------------------------------------------------
# rules.py  Design rule table from the SG13G2 DRC decks
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
from decimal import Decimal
from pathlib import Path

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import generated_json, write_text

GENERATOR = "python -m usefulgatesynth rules (usefulgatesynth/rules.py); do not edit"
REPOSITORY = Path(__file__).resolve().parents[1]
DEFAULT_OUT = REPOSITORY / "tech" / "sg13g2_rules.json"

DECKS = Path("libs.tech/klayout/tech/drc/rule_decks")
DEFAULT_TABLE = DECKS / "sg13g2_tech_default.json"
TECH_TABLE = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
MAXIMAL_DECK = DECKS / "sg13g2_maximal.drc"

RULES = (
    "grid",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j",
    "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "LU.a",
)

# No deck message carries the grid (the off-grid deck sets its own
# 5 nm), so its text is fixed here.
GRID_TEXT = "Drawing grid"

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)")
MAXIMAL_OUTPUT = re.compile(r'\boutput\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
DECK_OUTPUT = re.compile(r"""\.output\(\s*(['"])(.+?)\1\s*,\s*"([^"]*)\"""", re.S)
SECTION_PREFIX = re.compile(r"^\s*\d+(\.\d+)*\.?\s*")
VALUE_SUFFIX = re.compile(r"\s*(:|\bis\b|=)?\s*#\{[^}]*\}\s*(µm|μm|um)?\.?\s*$")


class Source:
    def __init__(self, file, line, value, text=None):
        self.file = file
        self.line = line
        self.value = value
        self.text = text


# ----------------------------------------------------------------------
# JSON value tables
# ----------------------------------------------------------------------

def json_key(rule):
    # Metal2 to Metal5 share one generic deck (5_17_metaln.drc), which
    # reads its values from the Mn_* keys.
    if rule.startswith("M2."):
        return "Mn_" + rule[3:]
    return rule.replace(".", "_")


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def skip_space(text, position):
    while position < len(text) and text[position] in " \t\r\n":
        position += 1
    return position


def object_members(text, position, decoder):
    # Walk one JSON object by hand so that every key keeps its line.
    members = {}
    position = skip_space(text, position + 1)
    if text[position] == "}":
        return members, position + 1
    while True:
        if text[position] != '"':
            raise json.JSONDecodeError("Expecting property name", text, position)
        key_line = line_of(text, position)
        key, position = json.decoder.scanstring(text, position + 1)
        position = skip_space(text, position)
        if text[position] != ":":
            raise json.JSONDecodeError("Expecting ':' delimiter", text, position)
        position = skip_space(text, position + 1)
        start = position
        value, position = decoder.raw_decode(text, position)
        members[key] = (value, key_line, start)
        position = skip_space(text, position)
        if text[position] == "}":
            return members, position + 1
        if text[position] != ",":
            raise json.JSONDecodeError("Expecting ',' delimiter", text, position)
        position = skip_space(text, position + 1)


def read_table(kit, relative):
    path = kit / relative
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise UsefulError(f"cannot read DRC value table {path}: {error.strerror}")
    decoder = json.JSONDecoder(parse_float=Decimal, parse_int=Decimal)

    # whole-file syntax first, so a broken file reports its own line
    try:
        decoder.decode(text)
        start = skip_space(text, 0)
        if text[start] != "{":
            raise json.JSONDecodeError("Expecting object", text, start)
        top, _ = object_members(text, start, decoder)
        if "drc_rules" not in top or not isinstance(top["drc_rules"][0], dict):
            raise UsefulError(f"{relative}: no drc_rules section")
        members, _ = object_members(text, top["drc_rules"][2], decoder)
    except json.JSONDecodeError as error:
        raise UsefulError(f"{relative} line {error.lineno}: not valid JSON ({error.msg})")

    table = {}
    for key, (value, line, _) in members.items():
        table[key] = Source(str(relative), line, value)
    return table


def table_number(source, rule):
    value = source.value
    if isinstance(value, bool) or not isinstance(value, Decimal):
        raise UsefulError(
            f"{source.file} line {source.line}: value of {rule} is not a number ({value!r})")
    return value


# ----------------------------------------------------------------------
# Maximal deck
# ----------------------------------------------------------------------

def read_maximal(kit):
    path = kit / MAXIMAL_DECK
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise UsefulError(f"cannot read DRC deck {path}: {error.strerror}")

    found = {}
    for number, line in enumerate(lines, start=1):
        if line.lstrip().startswith("#"):
            continue
        for match in MAXIMAL_OUTPUT.finditer(line):
            rule, message = match.group(1), match.group(2)
            if rule not in RULES:
                continue
            if "=" not in message:
                raise UsefulError(
                    f"{MAXIMAL_DECK} line {number}: no value after '=' for {rule}")
            text, _, written = message.rpartition("=")
            if not NUMBER.fullmatch(written.strip()):
                raise UsefulError(
                    f"{MAXIMAL_DECK} line {number}: value of {rule} is not a number "
                    f"({written.strip()!r})")
            source = Source(str(MAXIMAL_DECK), number, Decimal(written.strip()), text.strip())
            earlier = found.get(rule)
            if earlier is not None and earlier.value != source.value:
                raise UsefulError(
                    f"{rule} is given twice in {MAXIMAL_DECK}: {earlier.value} at line "
                    f"{earlier.line} and {source.value} at line {number}")
            found.setdefault(rule, source)
    return found


# ----------------------------------------------------------------------
# Rule messages of the table decks
# ----------------------------------------------------------------------

def deck_messages(kit):
    messages = {}
    for path in sorted((kit / DECKS).rglob("*.drc")):
        if path.name == MAXIMAL_DECK.name:
            continue
        try:
            text = path.read_text(encoding="utf-8")
        except OSError as error:
            raise UsefulError(f"cannot read DRC deck {path}: {error.strerror}")
        for match in DECK_OUTPUT.finditer(text):
            messages.setdefault(match.group(2), match.group(3))
    return messages


def deck_text(rule, messages):
    names = [rule]
    if rule.startswith("M2."):
        names.append("M#{met_no}." + rule[3:])
    for name in names:
        message = messages.get(name)
        if message is None:
            continue
        message = message.replace("#{met_no}", "2")
        message = SECTION_PREFIX.sub("", message)
        if message.startswith(rule):
            message = message[len(rule):]
        message = message.lstrip(" :")
        message = VALUE_SUFFIX.sub("", message)
        return message.strip()
    return None


# ----------------------------------------------------------------------
# Table assembly
# ----------------------------------------------------------------------

def collect(kit):
    kit = Path(kit)
    if not kit.is_dir():
        raise UsefulError(f"kit directory {kit} does not exist")

    default = read_table(kit, DEFAULT_TABLE)
    tech = read_table(kit, TECH_TABLE)
    maximal = read_maximal(kit)
    messages = deck_messages(kit)

    # tech_rules.merge(default_rules) in the DRC runset, so the default
    # table wins on a clash
    rules = {}
    missing = []
    for rule in RULES:
        key = json_key(rule)
        for source in (default.get(key), tech.get(key)):
            if source is not None:
                table_number(source, rule)
        table = default.get(key) or tech.get(key)
        deck = maximal.get(rule)

        if table is None and deck is None:
            missing.append(rule)
            continue
        if table is not None and deck is not None and table.value != deck.value:
            raise UsefulError(
                f"{rule} disagrees between sources: {table.value} in {table.file} line "
                f"{table.line}, {deck.value} in {deck.file} line {deck.line}")

        primary = table or deck
        text = deck_text(rule, messages) if table is not None else None
        if text is None and deck is not None:
            text = deck.text
        if text is None and rule == "grid":
            text = GRID_TEXT
        if text is None:
            raise UsefulError(f"no rule message for {rule} in the DRC decks of {kit}")

        entry = {
            "value": float(primary.value),
            "unit": "um2" if "area" in text.lower() else "um",
            "file": primary.file,
            "line": primary.line,
            "text": text,
        }
        if table is not None and deck is not None:
            entry["also"] = {"file": deck.file, "line": deck.line}
        rules[rule] = entry

    if missing:
        raise UsefulError(f"no source gives rule(s) {', '.join(missing)} in {kit}")
    return rules


def render(kit, rules):
    body = {"kit": Path(kit).absolute().name, "grid": rules["grid"]["value"], "rules": rules}
    return generated_json(GENERATOR, body)


def generate(kit, out):
    return write_text(out, render(kit, collect(kit)))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsefulError(f"{self.prog}: {message}")


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsefulError("PDK_ROOT is not set and no --kit was given")
    return Path(root) / "ihp-sg13g2"


def main(argv: list[str]) -> int:
    parser = Parser(prog="usefulgatesynth rules", description="Write the SG13G2 rule table")
    parser.add_argument("--kit", type=Path, help="kit root, default $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="output JSON")
    options = parser.parse_args(argv)
    generate(options.kit or default_kit(), options.out)
    return 0
