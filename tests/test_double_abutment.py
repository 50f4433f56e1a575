# ----------------------------------------------------------------------
# test_double_abutment.py  Double-height cell among row cells, kit DRC
# ----------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

import probe_canvas as canvas
from probe_canvas import ProbeError
from usefulgatesynth import catalog, cli, template

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = canvas.KIT / template.GDS
TOP = "ABUTTED"

SITE        = 480     # nm
ROW         = 3780    # nm
DOUBLE      = "us_nand4_4"
SINGLE      = "us_oa211oi_1"
KIT_CELLS   = ("sg13g2_inv_1", "sg13g2_nand4_1")
NEIGHBOURS  = (SINGLE, *KIT_CELLS, SINGLE)
FILLING     = (SINGLE, "sg13g2_nand4_1", "sg13g2_inv_1")
TURNS       = ("N", "MY", "MX", "R180")
BAND_GAP    = 20 * SITE

# Control copies sit more than twice LU.a apart, so no distance rule
# reaches from one into another.
CONTROL_GAP = 50000   # nm

# A pull of one grid step is flagged only where the contacts of the pulled
# rail meet those of the row above (CntB.a1). Into us_nand4_4 (N) the rails
# and ties merge, and in 5 nm steps the deck flags nothing at the junction
# below 145 nm, where the rail contacts of the two cells come 0.175 um
# apart (Cnt.b).
PULLS = (5, 145)   # nm


@dataclass(frozen=True)
class Placed:
    name: str
    turn: str
    row: int
    box: kdb.Box

    def label(self):
        return f"{self.name} {self.turn} at x {self.box.left / 1000:g} um, row {self.row}"


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def read_library(path):
    if not Path(path).is_file():
        raise ProbeError(f"cell library {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ProbeError(f"cell library {path} cannot be read ({error})")
    return layout


def copy_cell(layout, library, name, rows):
    source = library.cell(name)
    if source is None:
        raise ProbeError(f"{name} is not in its library")
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    boundary = cell.bbox_per_layer(layout.layer(*canvas.read_layers()["prBoundary"]))
    if (boundary.left, boundary.bottom, boundary.top) != (0, 0, rows * ROW) or boundary.right % SITE:
        raise ProbeError(f"{name}: boundary {boundary} is not {rows} rows of whole sites")
    return cell, boundary.right, boundary.top


def turned(turn, x, y, width, height):
    return {"N":    kdb.Trans(kdb.Trans.R0, x, y),
            "MY":   kdb.Trans(kdb.Trans.M90, x + width, y),
            "MX":   kdb.Trans(kdb.Trans.M0, x, y + height),
            "R180": kdb.Trans(kdb.Trans.R180, x + width, y + height)}[turn]


# ----------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------

class Block:
    def __init__(self, views):
        self.layout = kdb.Layout()
        self.layout.dbu = canvas.DBU
        self.top = self.layout.create_cell(TOP)
        kit = read_library(KIT_GDS)
        self.cells = {name: copy_cell(self.layout, kit, name, 1) for name in KIT_CELLS}
        for name, rows in ((SINGLE, 1), (DOUBLE, 2)):
            self.cells[name] = copy_cell(self.layout, read_library(views / f"gds/{name}.gds"), name, rows)
        self.placed = []

    def put(self, name, x, row, turn=None):
        """Place name with its boundary from x on row; single-row cells flip on odd rows."""
        cell, width, height = self.cells[name]
        turn = turn or ("MX" if row % 2 else "N")
        self.top.insert(kdb.CellInstArray(cell.cell_index(), turned(turn, x, row * ROW, width, height)))
        self.placed.append(Placed(name, turn, row, kdb.Box(x, row * ROW, x + width, row * ROW + height)))
        return x + width

    def fill(self, x, end, row):
        """Single-row cells from x to exactly end."""
        step = 0
        while x < end:
            fits = [name for name in FILLING if x + self.cells[name][1] <= end]
            if not fits:
                raise ProbeError(f"row {row}: {end - x} nm from x {x} cannot be filled")
            name = next(name for name in FILLING[step:] + FILLING if name in fits)
            step = (FILLING.index(name) + 1) % len(FILLING)
            x = self.put(name, x, row)

    def band(self, x0, turn, beside, pull=0, full=True):
        """us_nand4_4 three times between row cells, and a pair of them on rows 2-3 above.

        pull moves the first us_oa211oi_1 of row 0 to the right, into the
        first us_nand4_4.
        """
        x = x0
        for index, name in enumerate(NEIGHBOURS):
            self.put(name, x + (pull if index == 0 else 0), 0)
            x = self.put(name, x, 1)
            if index < len(NEIGHBOURS) - 1:
                x = self.put(DOUBLE, x, 0, turn)
        if full:
            self.fill(x0, x, -1)
            middle = x0 + 36 * SITE
            for row in (2, 3):
                self.fill(x0, middle, row)
            after = self.put(DOUBLE, self.put(DOUBLE, middle, 2, turn), 2, beside)
            for row in (2, 3):
                self.fill(after, after + 36 * SITE, row)
        return x


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("abutment")
    entries = catalog.load(ROOT / "cells" / "catalog.toml")
    for name in (DOUBLE, SINGLE):
        cli.build_cell(catalog.find(entries, name), folder / "views")
    block = Block(folder / "views")

    # arrangement
    x = 0
    for index, turn in enumerate(TURNS):
        x = block.band(x, turn, TURNS[(index + 1) % len(TURNS)]) + BAND_GAP
    arranged = list(block.placed)

    # control copies
    controls, x = {}, x - BAND_GAP + CONTROL_GAP
    for pull in PULLS:
        first = len(block.placed)
        end = block.band(x, "N", "N", pull=pull, full=False)
        region = kdb.Box(x, -ROW, end, 2 * ROW).enlarged(CONTROL_GAP // 2, CONTROL_GAP // 2)
        controls[pull] = (block.placed[first], region)
        x = end + CONTROL_GAP

    gds = folder / "abutted.gds"
    block.layout.write(str(gds))
    assert canvas.check_layout(gds) == TOP
    run_dir = folder / "run"
    verdict = canvas.run_deck(gds, run_dir)
    categories, markers = set(), []
    for path in sorted(run_dir.glob("*.lyrdb")):
        top, found, items = canvas.read_report(path)
        if top != TOP:
            raise ProbeError(f"{path}: top cell {top!r}, expected {TOP!r}")
        categories |= found
        markers += items
    canvas.check_agreement(verdict, markers)

    # Act.a comes from the main deck and Act.c from the maximal one
    for category in ("Act.a", "Act.c"):
        if category not in categories:
            raise ProbeError(f"category {category} is in no deck report under {run_dir}")

    # markers by copy
    pulled, left = {}, list(markers)
    for pull, (cell, region) in controls.items():
        flagged = [marker for marker in left if region.contains(kdb.Box(*marker.box).center())]
        left = [marker for marker in left if marker not in flagged]
        pulled[pull] = (cell, flagged)
    return arranged, left, pulled


def neighbours(placed, marker):
    box = kdb.Box(*marker.box)
    return [one.label() for one in placed if one.box.touches(box)]


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_double_height_cell_abuts_row_cells(checked):
    arranged, left, _ = checked
    found = [f"{marker.category} at {tuple(value / 1000 for value in marker.box)} um, touching "
             + "; ".join(neighbours(arranged, marker)) for marker in left]
    assert not found, "\n".join(found)


def test_arrangement_covers_every_turn_and_side(checked):
    arranged = checked[0]
    assert [(one, other) for index, one in enumerate(arranged) for other in arranged[index + 1:]
            if one.box.overlaps(other.box)] == []
    sides = set()
    for double in (one for one in arranged if one.name == DOUBLE and one.row == 0):
        for one in arranged:
            if one.row in (0, 1) and one.box.right == double.box.left:
                sides.add((double.turn, "left", one.name, one.row))
            if one.row in (0, 1) and one.box.left == double.box.right:
                sides.add((double.turn, "right", one.name, one.row))
    assert sides == {(turn, side, name, row) for turn in TURNS for side in ("left", "right")
                     for name in (SINGLE, *KIT_CELLS) for row in (0, 1)}


@pytest.mark.parametrize("pull", PULLS)
def test_pulled_neighbour_is_flagged(checked, pull):
    pulled, markers = checked[2][pull]
    assert pulled.name == SINGLE and pulled.row == 0
    junction = kdb.Box(pulled.box.right - pull, 0, pulled.box.right, ROW)
    where = pulled.box if pull == PULLS[0] else junction
    assert [marker for marker in markers if kdb.Box(*marker.box).touches(where)] != []


def test_missing_or_garbled_library_is_refused(tmp_path):
    with pytest.raises(ProbeError, match="missing"):
        read_library(tmp_path / "nokit.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(ProbeError, match="cannot be read"):
        read_library(garbled)
