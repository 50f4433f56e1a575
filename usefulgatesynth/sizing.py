# ----------------------------------------------------------------------
# sizing.py  Worst-path device sizing and finger counts
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import Node
from usefulgatesynth.networks import SIDES, Networks, dual

NAMES       = {"n": "nMOS", "p": "pMOS"}
DRIVE_LIMIT = 4


class SizingError(UsefulError):
    """A size that the bands, floor or grid cannot hold."""


@dataclass(frozen=True)
class LeafSize:
    """Targets of one leaf; widths in integer nanometres."""

    leaf: str
    input: str
    path: dict[str, int]
    target: dict[str, int]
    need: dict[str, int]
    fingers: int


@dataclass(frozen=True)
class FingerSize:
    """One leaf at a given finger count; widths in integer nanometres."""

    leaf: str
    fingers: int
    finger: dict[str, int]
    width: dict[str, int]


@dataclass
class Sizing:
    """Sizes of every leaf of one gate.

    The figures of a network drawn twice (copies 2) are those of one copy.
    """

    drive: int
    rows: int
    copies: dict[str, int]
    reference: dict[str, int]
    height: dict[str, int]
    floor: int
    grid: int
    length: int
    leaves: dict[str, LeafSize]

    @property
    def double_height(self) -> bool:
        return self.rows == 2

    def at(self, leaf: str, fingers: int | None = None) -> FingerSize:
        if leaf not in self.leaves:
            raise SizingError(f"no device '{leaf}' in this gate")
        size = self.leaves[leaf]
        if fingers is None:
            fingers = size.fingers
        if not isinstance(fingers, int) or fingers < size.fingers:
            raise SizingError(f"{leaf} needs at least {size.fingers} fingers, got {fingers}")
        finger = {side: self.finger_width(size.target[side], fingers) for side in SIDES}
        for side in SIDES:
            if finger[side] > self.height[side]:
                raise SizingError(
                    f"{leaf}: {NAMES[side]} finger {finger[side] / 1000:.3f} um exceeds the band height "
                    f"{self.height[side] / 1000:.3f} um at {fingers} fingers"
                )
        width = {side: finger[side] * fingers for side in SIDES}
        return FingerSize(leaf, fingers, finger, width)

    def finger_width(self, target: int, fingers: int) -> int:
        return max(self.floor, _round_up(-(-target // fingers), self.grid))


# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------

def _nanometres(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{what} must be a positive length in um, got {value!r}")
    nanometres = round(value * 1000)
    if abs(value * 1000 - nanometres) > 1e-6:
        raise SizingError(f"{what} {value} um is not a whole number of nanometres")
    return nanometres


def _round_up(value: int, grid: int) -> int:
    return -(-value // grid) * grid


def _band_height(band, what: str) -> int:
    try:
        low, high = band
    except (TypeError, ValueError):
        raise SizingError(f"{what} must be a pair (low, high) in um, got {band!r}") from None
    if isinstance(low, bool) or not isinstance(low, (int, float)) or not math.isfinite(low):
        raise SizingError(f"{what} lower limit must be a number in um, got {low!r}")
    if high is None or isinstance(high, bool) or not isinstance(high, (int, float)) or high <= low:
        raise SizingError(f"{what} ({low}, {high}) must have its upper limit above its lower limit")
    return _nanometres(round(high - low, 6), f"{what} height")


# ----------------------------------------------------------------------
# Longest conducting paths
# ----------------------------------------------------------------------

def _length(node: Node) -> int:
    if node.kind == "leaf":
        return 1
    lengths = [_length(child) for child in node.children]
    return sum(lengths) if node.kind == "series" else max(lengths)


def longest_paths(tree: Node) -> dict[str, int]:
    """Devices on the longest rail-to-output path through each leaf."""
    paths: dict[str, int] = {}

    def walk(node: Node, outside: int) -> None:
        if node.kind == "leaf":
            paths[node.leaf] = outside + 1
            return
        lengths = [_length(child) for child in node.children]
        for index, child in enumerate(node.children):
            extra = sum(lengths) - lengths[index] if node.kind == "series" else 0
            walk(child, outside + extra)

    walk(tree, 0)
    return paths


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

def _targets(totals: dict[str, dict[str, int]], copies: dict[str, int], grid: int) -> dict[str, dict[str, int]]:
    return {
        leaf: {side: _round_up(-(-total[side] // copies[side]), grid) for side in SIDES}
        for leaf, total in totals.items()
    }


def _least_fingers(target: dict[str, int], height: dict[str, int]) -> int:
    return max(-(-target[side] // height[side]) for side in SIDES)


def size(
    networks: Networks,
    drive: int,
    rows: int = 1,
    *,
    inv: dict[str, float],
    bands: dict[str, tuple[float, float]],
    floor: float,
    grid: float,
    length: float,
) -> Sizing:
    """Width of every device for a drive-k gate, and its least finger count.

    Every length is in um and comes from the template or the rule table:
    the reference inverter (inv), the gate bands, the finger floor, the
    grid and the gate length.
    """
    if isinstance(drive, bool) or not isinstance(drive, int) or not 1 <= drive <= DRIVE_LIMIT:
        raise SizingError(f"drive must be a positive integer of at most {DRIVE_LIMIT}, got {drive!r}")
    if rows not in (1, 2) or isinstance(rows, bool):
        raise SizingError(f"rows must be 1 or 2, got {rows!r}")
    for side in SIDES:
        if not isinstance(inv, dict) or side not in inv:
            raise SizingError(f"reference inverter has no {NAMES[side]} width")
        if not isinstance(bands, dict) or side not in bands:
            raise SizingError(f"no {NAMES[side]} band given")

    grid_nm = _nanometres(grid, "grid")
    reference = {side: _nanometres(inv[side], f"reference {NAMES[side]} width") for side in SIDES}
    floor_nm = _round_up(_nanometres(floor, "finger floor"), grid_nm)
    length_nm = _nanometres(length, "gate length")
    if length_nm % grid_nm:
        raise SizingError(f"gate length {length_nm / 1000:.3f} um is off the {grid_nm / 1000:.3f} um grid")
    height = {side: _band_height(bands[side], f"{NAMES[side]} band") for side in SIDES}
    for side in SIDES:
        if floor_nm > height[side]:
            raise SizingError(
                f"finger floor {floor_nm / 1000:.3f} um is wider than the {NAMES[side]} band "
                f"({height[side] / 1000:.3f} um)"
            )

    paths = {"n": longest_paths(networks.tree), "p": longest_paths(dual(networks.tree))}
    path = {leaf.leaf: {side: paths[side][leaf.leaf] for side in SIDES} for leaf in networks.tree.leaves()}
    totals = {leaf: {side: drive * path[leaf][side] * reference[side] for side in SIDES} for leaf in path}

    # Copies per network
    copies = {side: rows for side in SIDES}
    if rows == 2:
        # A network goes into one half when the floor would grow any half-width device
        halves = _targets(totals, copies, grid_nm)
        for side in SIDES:
            if any(half[side] < _least_fingers(half, height) * floor_nm for half in halves.values()):
                copies[side] = 1

    targets = _targets(totals, copies, grid_nm)
    leaves = {}
    for leaf in networks.tree.leaves():
        target = targets[leaf.leaf]
        need = {side: -(-target[side] // height[side]) for side in SIDES}
        leaves[leaf.leaf] = LeafSize(leaf.leaf, leaf.name, path[leaf.leaf], target, need, max(need.values()))

    sizing = Sizing(drive, rows, copies, reference, height, floor_nm, grid_nm, length_nm, leaves)

    # Rounding up can push a finger past a band that is off the grid
    for name, leaf_size in leaves.items():
        fingers = leaf_size.fingers
        while any(sizing.finger_width(leaf_size.target[side], fingers) > height[side] for side in SIDES):
            fingers += 1
        if fingers != leaf_size.fingers:
            leaves[name] = LeafSize(name, leaf_size.input, leaf_size.path, leaf_size.target, leaf_size.need, fingers)
    return sizing


def annotate(networks: Networks, sizing: Sizing, fingers: dict[str, int] | None = None) -> None:
    """Write width (um, all fingers of one copy) and fingers onto the graph edges."""
    fingers = fingers or {}
    for side in SIDES:
        graph = networks.graph(side)
        for _, _, key, data in graph.edges(keys=True, data=True):
            finger_size = sizing.at(key, fingers.get(key))
            data["fingers"] = finger_size.fingers
            data["width"] = finger_size.width[side] / 1000
