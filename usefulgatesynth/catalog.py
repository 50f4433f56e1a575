# ----------------------------------------------------------------------
# catalog.py  Cell catalogue loader and checks
# ----------------------------------------------------------------------
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import ExpressionError, parse

KEYS = ("name", "expression", "inputs", "drive", "rows", "late", "nearest", "release")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class CatalogError(UsefulError):
    """A catalogue entry that is missing, unknown or garbled."""


@dataclass(frozen=True)
class Entry:
    name: str
    expression: str
    inputs: tuple[str, ...]
    drive: int
    rows: int
    late: str
    nearest: str
    release: str


def _text(cell: str, table: dict, key: str, empty: bool = False) -> str:
    value = table[key]
    if not isinstance(value, str) or (not empty and not value.strip()):
        raise CatalogError(f"cell {cell}: '{key}' must be {'a' if empty else 'a non-empty'} string, got {value!r}")
    return value


def _entry(index: int, table) -> Entry:
    if not isinstance(table, dict):
        raise CatalogError(f"cell {index + 1}: expected a [[cell]] table, got {table!r}")
    cell = table.get("name") if isinstance(table.get("name"), str) else f"number {index + 1}"

    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise CatalogError(f"cell {cell}: unknown key '{unknown[0]}'")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise CatalogError(f"cell {cell}: missing key '{missing[0]}'")

    name = _text(cell, table, "name")
    if not CELL_NAME.fullmatch(name):
        raise CatalogError(f"cell {name}: 'name' must be letters, digits and underscores")
    expression = _text(cell, table, "expression")
    late = _text(cell, table, "late", empty=True)
    nearest = _text(cell, table, "nearest")
    release = _text(cell, table, "release")

    drive = table["drive"]
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CatalogError(f"cell {name}: 'drive' must be a positive integer, got {drive!r}")
    rows = table["rows"]
    if isinstance(rows, bool) or rows not in (1, 2):
        raise CatalogError(f"cell {name}: 'rows' must be 1 or 2, got {rows!r}")

    try:
        tree = parse(expression)
    except ExpressionError as error:
        raise CatalogError(f"cell {name}: 'expression' does not parse: {error}") from None

    inputs = table["inputs"]
    if not isinstance(inputs, list) or not all(isinstance(item, str) for item in inputs):
        raise CatalogError(f"cell {name}: 'inputs' must be a list of names, got {inputs!r}")
    if len(set(inputs)) != len(inputs) or sorted(inputs) != sorted(tree.inputs()):
        raise CatalogError(
            f"cell {name}: 'inputs' {inputs} differs from the expression's inputs {tree.inputs()}"
        )
    if late and late not in inputs:
        raise CatalogError(f"cell {name}: 'late' input {late} is not among the inputs {inputs}")

    return Entry(name, expression, tuple(inputs), drive, rows, late, nearest, release)


def load(path="cells/catalog.toml") -> list[Entry]:
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CatalogError(f"{path}: no such catalogue") from None
    except tomllib.TOMLDecodeError as error:
        raise CatalogError(f"{path}: not valid TOML ({error})") from None

    extra = sorted(set(data) - {"cell"})
    if extra:
        raise CatalogError(f"{path}: unknown top-level key '{extra[0]}'")
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise CatalogError(f"{path}: no [[cell]] entries")

    entries = []
    seen = set()
    for index, table in enumerate(cells):
        entry = _entry(index, table)
        if entry.name in seen:
            raise CatalogError(f"cell {entry.name}: duplicate 'name'")
        seen.add(entry.name)
        entries.append(entry)
    return entries


def find(entries: list[Entry], name: str) -> Entry:
    for entry in entries:
        if entry.name == name:
            return entry
    raise CatalogError(f"cell {name}: not in the catalogue")
