# ----------------------------------------------------------------------
# catalog.py  Cell catalogue loader and checks
# ----------------------------------------------------------------------
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from usefulgatesynth import names
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import ExpressionError, parse
from usefulgatesynth.ordering import check_size
from usefulgatesynth.sizing import DRIVE_LIMIT

KEYS = ("name", "expression", "inputs", "drive", "rows", "late", "nearest", "release")
OPTIONAL = ("composed",)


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
    # kit cells that compose the same function, one tuple a composition
    composed: tuple[tuple[str, ...], ...] = ()

    def same_cell(self, other: Entry) -> bool:
        """Same function, port order, drive, rows and late input; white space ignored."""
        return ("".join(self.expression.split()) == "".join(other.expression.split())
                and tuple(self.inputs) == tuple(other.inputs)
                and (self.drive, self.rows, self.late) == (other.drive, other.rows, other.late))


def check_late(tree, late: str) -> None:
    """Refuse a late input that appears more than once in the expression."""
    count = sum(1 for leaf in tree.leaves() if leaf.name == late)
    if late and count > 1:
        raise CatalogError(f"late input {late} appears {count} times; only an input that appears "
                           "once can be kept nearest the output in every series group")


def _text(cell: str, table: dict, key: str, empty: bool = False) -> str:
    value = table[key]
    if not isinstance(value, str) or (not empty and not value.strip()):
        raise CatalogError(f"cell {cell}: '{key}' must be {'a' if empty else 'a non-empty'} string, got {value!r}")
    return value


def _entry(index: int, table, kit) -> Entry:
    if not isinstance(table, dict):
        raise CatalogError(f"cell number {index + 1}: expected a [[cell]] table, got {table!r}")
    cell = table.get("name") if isinstance(table.get("name"), str) else f"number {index + 1}"

    unknown = sorted(set(table) - set(KEYS) - set(OPTIONAL))
    if unknown:
        raise CatalogError(f"cell {cell}: unknown key '{unknown[0]}'")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise CatalogError(f"cell {cell}: missing key '{missing[0]}'")

    name = _text(cell, table, "name")
    try:
        names.check_cell_name(name, kit)
    except names.NamingError as error:
        raise CatalogError(f"cell {name}: 'name' refused, {error}") from None
    expression = _text(cell, table, "expression")
    late = _text(cell, table, "late", empty=True)
    nearest = _text(cell, table, "nearest")
    release = _text(cell, table, "release")

    drive = table["drive"]
    if isinstance(drive, bool) or not isinstance(drive, int) or not 1 <= drive <= DRIVE_LIMIT:
        raise CatalogError(f"cell {name}: 'drive' must be a positive integer of at most "
                           f"{DRIVE_LIMIT}, got {drive!r}")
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
    try:
        names.check_inputs(inputs)
    except names.NamingError as error:
        raise CatalogError(f"cell {name}: 'inputs' refused, {error}") from None
    if late and late not in inputs:
        raise CatalogError(f"cell {name}: 'late' input {late} is not among the inputs {inputs}")
    try:
        check_late(tree, late)
    except CatalogError as error:
        raise CatalogError(f"cell {name}: {error}") from None

    try:
        check_size(tree, late)
    except UsefulError as error:
        raise CatalogError(f"cell {name}: 'expression' is too large, {error}") from None
    if nearest not in kit:
        raise CatalogError(f"cell {name}: 'nearest' {nearest} is not a cell of the kit library")

    composed = _compositions(name, table.get("composed", []), kit)
    return Entry(name, expression, tuple(inputs), drive, rows, late, nearest, release, composed)


def _compositions(name: str, value, kit) -> tuple[tuple[str, ...], ...]:
    if not isinstance(value, list):
        raise CatalogError(f"cell {name}: 'composed' must be a list of lists of kit cells, got {value!r}")
    result = []
    for group in value:
        if (not isinstance(group, list) or len(group) < 2
                or not all(isinstance(item, str) for item in group)):
            raise CatalogError(f"cell {name}: each 'composed' entry must list two or more kit cells, "
                               f"got {group!r}")
        for item in group:
            if item not in kit:
                raise CatalogError(f"cell {name}: 'composed' cell {item} is not a cell of the kit library")
        result.append(tuple(group))
    return tuple(result)


def load(path="cells/catalog.toml", kit=None) -> list[Entry]:
    """Entries of a catalogue; kit holds the kit's cell names, read from its LEF when None."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CatalogError(f"{path}: no such catalogue") from None
    except IsADirectoryError:
        raise CatalogError(f"{path}: a folder, not a catalogue file") from None
    except OSError as error:
        raise CatalogError(f"{path}: cannot read the catalogue ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise CatalogError(f"{path}: not UTF-8 text (byte {error.start + 1})") from None
    except tomllib.TOMLDecodeError as error:
        raise CatalogError(f"{path}: not valid TOML ({error})") from None

    extra = sorted(set(data) - {"cell"})
    if extra:
        raise CatalogError(f"{path}: unknown top-level key '{extra[0]}'")
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise CatalogError(f"{path}: no [[cell]] entries")

    if kit is None:
        kit = names.kit_cells()
    entries = []
    seen = set()
    for index, table in enumerate(cells):
        entry = _entry(index, table, kit)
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


def same_name(entries: list[Entry], name: str) -> Entry | None:
    return next((entry for entry in entries if entry.name == name), None)
