# ----------------------------------------------------------------------
# ordering.py  Gate column order by common Euler paths
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field

import networkx as nx

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import Node, parse, render
from usefulgatesynth.networks import (
    OUTPUT,
    RAIL,
    SIDES,
    Networks,
    build,
    describe_series,
    device_nets,
    series_groups,
    series_orders,
    with_series_order,
)
from usefulgatesynth.sizing import NAMES, Sizing, annotate, size

ALTERNATIVES = 8
ORIENTATION_LIMIT = 64
MODEL = {"n": "nmos", "p": "pmos"}

# Search limits
INPUT_LIMIT       = 6
LEAF_LIMIT        = 7
COMBINATION_LIMIT = 720


class OrderError(UsefulError):
    """A column sequence or search the gate order cannot take."""


# ----------------------------------------------------------------------
# Groups of fingers
# ----------------------------------------------------------------------

def _ends(nets: tuple[str, str], fingers: int) -> list[tuple[str, str]]:
    """(left, right) diffusion nets of a group in its two orientations."""
    a, b = nets
    if fingers % 2:
        return [(a, b), (b, a)]
    return [(a, a), (b, b)]


def _strips(nets: tuple[str, str], fingers: int, left: str) -> list[str]:
    other = nets[1] if left == nets[0] else nets[0]
    return [left if index % 2 == 0 else other for index in range(fingers + 1)]


def _leaf_nets(sequence, network: nx.MultiGraph) -> dict[str, tuple[str, str]]:
    nets = device_nets(network)
    seen = set()
    for item in sequence:
        try:
            leaf, fingers = item
        except (TypeError, ValueError):
            raise OrderError(f"sequence entry {item!r} is not a (leaf, fingers) pair") from None
        if leaf not in nets:
            raise OrderError(f"leaf '{leaf}' is not a device of this network")
        if leaf in seen:
            raise OrderError(f"leaf '{leaf}' appears twice in the sequence")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise OrderError(f"leaf '{leaf}' needs a positive finger count, got {fingers!r}")
        seen.add(leaf)
    missing = sorted(set(nets) - seen)
    if missing:
        raise OrderError(f"sequence leaves out {', '.join(missing)}; every device group is used once")
    return nets


# ----------------------------------------------------------------------
# Break count
# ----------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _advance(front: tuple, ends: tuple) -> tuple:
    """One step of the break DP: the nets that can face right, with their least breaks."""
    new: dict[str, int] = {}
    for left, right in ends:
        cost = min((count + (end != left) for end, count in front), default=0)
        if right not in new or cost < new[right]:
            new[right] = cost
    return tuple(sorted(new.items()))


def breaks(sequence, network: nx.MultiGraph) -> int:
    """Least diffusion breaks of one network for a column sequence.

    sequence holds (leaf id, fingers) pairs from left to right. An odd group
    can face either net to the left; an even group ends on the same net at
    both sides, whichever of its two nets that is.
    """
    nets = _leaf_nets(sequence, network)
    front: tuple = ()
    for leaf, fingers in sequence:
        front = _advance(front, tuple(_ends(nets[leaf], fingers)))
    return min(count for _, count in front)


# ----------------------------------------------------------------------
# Orientation with output capacitance
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    """One leaf's fingers in one network; width in nanometres per finger."""

    leaf: str
    nets: tuple[str, str]
    fingers: int
    width: int


def _inner_cap(group: Group, left: str) -> int:
    strips = _strips(group.nets, group.fingers, left)[1:-1]
    return group.width * sum(1 for net in strips if net == OUTPUT)


def _junction(before: Group, right: str, after: Group, left: str) -> tuple[int, int]:
    if right == left:
        return 0, max(before.width, after.width) if right == OUTPUT else 0
    cap = (before.width if right == OUTPUT else 0) + (after.width if left == OUTPUT else 0)
    return 1, cap


def orient(groups: list[Group], limit: int = ORIENTATION_LIMIT) -> tuple[int, int, list[tuple[int, ...]]]:
    """Least (breaks, output diffusion) and every orientation reaching it."""
    if not groups:
        raise OrderError("no device groups to orient")
    options = [_ends(group.nets, group.fingers) for group in groups]
    cost: list[list[tuple[int, int]]] = []
    first = groups[0]
    cost.append([
        (0, (first.width if left == OUTPUT else 0) + _inner_cap(first, left))
        for left, _ in options[0]
    ])
    for index in range(1, len(groups)):
        row = []
        for left, _ in options[index]:
            inner = _inner_cap(groups[index], left)
            candidates = []
            for previous, (_, right) in enumerate(options[index - 1]):
                count, cap = _junction(groups[index - 1], right, groups[index], left)
                base = cost[index - 1][previous]
                candidates.append((base[0] + count, base[1] + cap + inner))
            row.append(min(candidates))
        cost.append(row)

    last = groups[-1]
    totals = [
        (value[0], value[1] + (last.width if options[-1][choice][1] == OUTPUT else 0))
        for choice, value in enumerate(cost[-1])
    ]
    best = min(totals)

    # Walk back through every predecessor that reaches the optimum
    found: list[tuple[int, ...]] = []

    def back(index: int, choice: int, target: tuple[int, int], tail: tuple[int, ...]) -> None:
        if len(found) >= limit:
            return
        if index == 0:
            found.append((choice,) + tail)
            return
        left = options[index][choice][0]
        inner = _inner_cap(groups[index], left)
        for previous, (_, right) in enumerate(options[index - 1]):
            count, cap = _junction(groups[index - 1], right, groups[index], left)
            base = cost[index - 1][previous]
            if (base[0] + count, base[1] + cap + inner) == target:
                back(index - 1, previous, base, (choice,) + tail)

    for choice, total in enumerate(totals):
        if total == best:
            back(len(groups) - 1, choice, cost[-1][choice], ())
    return best[0], best[1], found


def _gaps(groups: list[Group], orientation: tuple[int, ...]) -> list[list[str]]:
    gaps: list[list[str]] = []
    for group, choice in zip(groups, orientation):
        left, _ = _ends(group.nets, group.fingers)[choice]
        strips = _strips(group.nets, group.fingers, left)
        if gaps and gaps[-1][0] != strips[0]:
            gaps[-1] = [gaps[-1][0], strips[0]]
        elif not gaps:
            gaps.append([strips[0]])
        gaps.extend([net] for net in strips[1:])
    return gaps


def _routing(gaps: dict[str, list[list[str]]]) -> int:
    places: dict[str, set[int]] = {}
    for side in SIDES:
        for index, gap in enumerate(gaps[side]):
            for net in gap:
                if net not in RAIL.values():
                    places.setdefault(net, set()).add(index)
    return sum(max(where) - min(where) for where in places.values() if len(where) > 1)


def _longest_run(gaps: dict[str, list[list[str]]]) -> int:
    columns = len(gaps["n"]) - 1
    cuts = sorted({index for side in SIDES for index, gap in enumerate(gaps[side]) if len(gap) == 2})
    edges = [0] + cuts + [columns]
    return max(right - left for left, right in zip(edges, edges[1:]))


# ----------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------

def _um(nanometres: int) -> float:
    return round(nanometres / 1000, 3)


@dataclass
class Order:
    """One column order with its series orders, fingers and orientations."""

    networks: Networks
    sizing: Sizing
    sequence: list[tuple[str, int]]
    gaps: dict[str, list[list[str]]]
    breaks: dict[str, int]
    output_cap: int
    routing: int
    longest_run: int
    series: dict[str, list[dict]] = field(default_factory=dict)
    cell: str = ""
    expression: str = ""
    inputs: list[str] = field(default_factory=list)
    # each alternative holds alternatives of its own, so a repr would never end
    alternatives: list[Order] = field(default_factory=list, repr=False)
    notes: list[str] = field(default_factory=list)

    @property
    def columns(self) -> list[str]:
        return [leaf for leaf, fingers in self.sequence for _ in range(fingers)]

    @property
    def fingers(self) -> dict[str, int]:
        return dict(self.sequence)

    @property
    def split_inputs(self) -> int:
        """Inputs whose leaves do not all stand side by side."""
        runs: dict[str, int] = {}
        previous = None
        for leaf, _ in self.sequence:
            name = self.networks.leaves[leaf]
            if name != previous:
                runs[name] = runs.get(name, 0) + 1
            previous = name
        return sum(1 for count in runs.values() if count > 1)

    @property
    def total_breaks(self) -> int:
        return self.breaks["n"] + self.breaks["p"]

    def rank(self) -> tuple:
        return (
            self.total_breaks,
            self.split_inputs,
            self.output_cap,
            len(self.columns),
            self.routing,
            -self.longest_run,
            tuple(self.sequence),
            repr(self.series),
            repr(self.gaps),
        )

    def sized_networks(self) -> Networks:
        """A copy of the networks with this order's widths and fingers on every edge."""
        networks = with_series_order(self.networks, {})
        annotate(networks, self.sizing, self.fingers)
        return networks

    def leaves(self) -> dict[str, dict]:
        result = {}
        for leaf, fingers in self.sequence:
            finger_size = self.sizing.at(leaf, fingers)
            entry = {"input": self.networks.leaves[leaf], "fingers": fingers}
            for side in SIDES:
                drain, source = device_nets(self.networks.graph(side))[leaf]
                entry[side] = {
                    "finger": _um(finger_size.finger[side]),
                    "width": _um(finger_size.width[side]),
                    "nets": [drain, source],
                }
            result[leaf] = entry
        return result

    def devices(self) -> list[dict]:
        """Device list; a network drawn in both halves is listed twice."""
        devices = []
        for side in SIDES:
            nets = device_nets(self.networks.graph(side))
            internal = sum(1 for net in self.networks.graph(side).nodes if net.startswith(side))
            for copy in range(self.sizing.copies[side]):
                for leaf, fingers in self.sequence:
                    drain, source = (self._copy_net(net, side, copy, internal) for net in nets[leaf])
                    finger_size = self.sizing.at(leaf, fingers)
                    devices.append({
                        "name": f"M{side.upper()}{sum(1 for d in devices if d['type'] == MODEL[side])}",
                        "type": MODEL[side],
                        "leaf": leaf,
                        "gate": self.networks.leaves[leaf],
                        "drain": drain,
                        "source": source,
                        "w": _um(finger_size.width[side]),
                        "l": _um(self.sizing.length),
                        "ng": fingers,
                    })
        return devices

    @staticmethod
    def _copy_net(net: str, side: str, copy: int, internal: int) -> str:
        # The second copy gets its own internal nets, numbered on from the first
        if copy == 0 or not net.startswith(side):
            return net
        return f"{side}{int(net[1:]) + copy * internal}"

    def to_json(self, alternatives: bool = True) -> dict:
        data = {
            "cell": self.cell,
            "expression": self.expression or f"!({render(self.networks.tree)})",
            "drive": self.sizing.drive,
            "rows": self.sizing.rows,
            "copies": dict(self.sizing.copies),
            "inputs": list(self.inputs or self.networks.tree.inputs()),
            "output": OUTPUT,
            "columns": self.columns,
            "leaves": self.leaves(),
            "gaps": {side: [list(gap) for gap in self.gaps[side]] for side in SIDES},
            "breaks": dict(self.breaks),
            "output_cap": _um(self.output_cap),
            "series": self.series or describe_series(self.networks),
            "devices": self.devices(),
        }
        if alternatives:
            data["alternatives"] = [order.to_json(alternatives=False) for order in self.alternatives[:ALTERNATIVES]]
        return data


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def _common_paths(leaves: list[str], least: dict[str, int], nets: dict[str, dict], budget: int) -> list[list[tuple[str, int]]]:
    """Every sequence whose breaks over both networks stay within budget.

    With budget 0 these are the common Euler paths of the PDN and PUN, even
    groups taken as loops. A larger budget admits that many breaks, so the
    search covers both graphs with the fewest common sub-paths. A frontier
    holds, for each net that can face right, the least breaks so far.
    """
    moves = [
        (index, leaf, fingers, _ends(nets["n"][leaf], fingers), _ends(nets["p"][leaf], fingers))
        for index, leaf in enumerate(leaves)
        for fingers in (least[leaf], least[leaf] + 1)
    ]
    steps: dict = {}

    def step(front: tuple, ends: list[tuple[str, str]]) -> tuple[tuple, int]:
        key = (front, ends[0], ends[1])
        if key not in steps:
            following = _advance(front, tuple(ends))
            steps[key] = (following, min(count for _, count in following))
        return steps[key]

    found: list[list[tuple[str, int]]] = []
    failed: set = set()
    full = (1 << len(leaves)) - 1
    sequence: list[tuple[str, int]] = []

    def extend(used: int, front_n: tuple, front_p: tuple) -> bool:
        if used == full:
            found.append(list(sequence))
            return True
        key = (used, front_n, front_p)
        if key in failed:
            return False
        success = False
        for index, leaf, fingers, ends_n, ends_p in moves:
            if used >> index & 1:
                continue
            next_n, least_n = step(front_n, ends_n)
            if least_n > budget:
                continue
            next_p, least_p = step(front_p, ends_p)
            if least_n + least_p > budget:
                continue
            sequence.append((leaf, fingers))
            if extend(used | 1 << index, next_n, next_p):
                success = True
            sequence.pop()
        if not success:
            failed.add(key)
        return success

    extend(0, (), ())
    return found


class _Evaluator:
    """Scores sequences, reusing finger sizes and orientations between variants."""

    def __init__(self, sizing: Sizing):
        self.sizing = sizing
        self.sizes: dict = {}
        self.oriented: dict = {}

    def size(self, leaf: str, fingers: int):
        key = (leaf, fingers)
        if key not in self.sizes:
            self.sizes[key] = self.sizing.at(leaf, fingers)
        return self.sizes[key]

    def orient(self, groups: tuple[Group, ...]):
        if groups not in self.oriented:
            self.oriented[groups] = orient(list(groups))
        return self.oriented[groups]

    def evaluate(self, networks: Networks, series: dict, nets: dict, sequence: list[tuple[str, int]]) -> Order:
        groups = {}
        results = {}
        for side in SIDES:
            # Both copies of a network drawn twice load the output
            copies = self.sizing.copies[side]
            groups[side] = tuple(
                Group(leaf, nets[side][leaf], fingers, self.size(leaf, fingers).finger[side] * copies)
                for leaf, fingers in sequence
            )
            results[side] = self.orient(groups[side])

        best = None
        for choice_n in results["n"][2]:
            for choice_p in results["p"][2]:
                gaps = {"n": _gaps(groups["n"], choice_n), "p": _gaps(groups["p"], choice_p)}
                key = (_routing(gaps), -_longest_run(gaps), repr(gaps))
                if best is None or key < best[0]:
                    best = (key, gaps)

        (routing, run, _), gaps = best
        return Order(
            networks=networks,
            sizing=self.sizing,
            sequence=list(sequence),
            gaps=gaps,
            breaks={side: results[side][0] for side in SIDES},
            output_cap=results["n"][1] + results["p"][1],
            routing=routing,
            longest_run=-run,
            series=series,
        )


def choose(networks: Networks, sizing: Sizing, late: str = "") -> list[Order]:
    """Every choice with the least breaks in both networks, best first."""
    if late and late != networks.late:
        networks = build(networks.tree, late)
    leaves = list(networks.leaves)
    if set(leaves) != set(sizing.leaves):
        raise OrderError("the sizing does not belong to these networks")
    least = {leaf: sizing.leaves[leaf].fingers for leaf in leaves}

    variants = []
    for orders in series_orders(networks):
        variant = with_series_order(networks, orders)
        nets = {side: device_nets(variant.graph(side)) for side in SIDES}
        variants.append((variant, describe_series(variant), nets))

    # Raise the allowed breaks one at a time until some sequence fits
    budget = 0
    while True:
        solutions = []
        for variant, series, nets in variants:
            for sequence in _common_paths(leaves, least, nets, budget):
                # A mirrored sequence is the same layout turned round
                if [leaf for leaf, _ in sequence] > [leaf for leaf, _ in reversed(sequence)]:
                    continue
                solutions.append((variant, series, nets, sequence))
        if solutions:
            break
        if budget > 2 * len(leaves):
            raise OrderError("no column order found")
        budget += 1

    evaluator = _Evaluator(sizing)
    orders = [evaluator.evaluate(*solution) for solution in solutions]
    orders.sort(key=Order.rank)
    for index, order in enumerate(orders):
        order.alternatives = orders[index + 1 : index + 1 + ALTERNATIVES]
    return orders


# ----------------------------------------------------------------------
# Exhaustive search
# ----------------------------------------------------------------------

@dataclass
class Exhaustive:
    """Least breaks over the chooser's whole space, with one sequence reaching it."""

    sequences: int
    breaks: dict[str, int]
    columns: int
    sequence: list[tuple[str, int]]
    series: dict[str, list[dict]]
    networks: Networks = field(repr=False)

    @property
    def total_breaks(self) -> int:
        return self.breaks["n"] + self.breaks["p"]


def exhaustive(networks: Networks, sizing: Sizing) -> Exhaustive:
    """Evaluate every series order, input order and finger count (F or F + 1).

    Each sequence is scored by the break DP of both networks. Sequences that
    reach the same DP state after a common prefix share the evaluation of
    their remaining columns, so every sequence is counted without being
    stored. Ties go to fewer columns, then to fewer nMOS breaks.
    """
    leaves = list(networks.leaves)
    if set(leaves) != set(sizing.leaves):
        raise OrderError("the sizing does not belong to these networks")
    least = {leaf: sizing.leaves[leaf].fingers for leaf in leaves}
    full = (1 << len(leaves)) - 1

    total = 0
    best = None
    for orders in series_orders(networks):
        variant = with_series_order(networks, orders)
        nets = {side: device_nets(variant.graph(side)) for side in SIDES}
        moves = [
            (index, leaf, fingers, tuple(_ends(nets["n"][leaf], fingers)), tuple(_ends(nets["p"][leaf], fingers)))
            for index, leaf in enumerate(leaves)
            for fingers in (least[leaf], least[leaf] + 1)
        ]
        memo: dict = {}

        def rest(used: int, front_n: tuple, front_p: tuple):
            """(sequences, best key, best tail) over every completion of a prefix."""
            if used == full:
                count_n = min(count for _, count in front_n)
                count_p = min(count for _, count in front_p)
                return 1, (count_n + count_p, 0, count_n), ()
            key = (used, front_n, front_p)
            if key in memo:
                return memo[key]
            count = 0
            found = None
            for index, leaf, fingers, ends_n, ends_p in moves:
                if used >> index & 1:
                    continue
                below, score, tail = rest(used | 1 << index, _advance(front_n, ends_n), _advance(front_p, ends_p))
                count += below
                score = (score[0], score[1] + fingers, score[2])
                if found is None or score < found[0]:
                    found = (score, ((leaf, fingers),) + tail)
            memo[key] = (count, found[0], found[1])
            return memo[key]

        count, score, sequence = rest(0, (), ())
        total += count
        if best is None or score < best[0]:
            best = (score, list(sequence), variant)

    (breaks_total, columns, breaks_n), sequence, variant = best
    return Exhaustive(
        sequences=total,
        breaks={"n": breaks_n, "p": breaks_total - breaks_n},
        columns=columns,
        sequence=sequence,
        series=describe_series(variant),
        networks=variant,
    )


def series_combinations(tree: Node, late: str = "") -> int:
    """Series-order combinations the chooser would list, over both networks."""
    groups = series_groups(build(tree, late))
    return math.prod(math.factorial(len(group.free)) for group in groups)


def check_size(tree: Node, late: str = "") -> int:
    """Refuse a gate too large to search; return its series-order combinations."""
    inputs = len(tree.inputs())
    if inputs > INPUT_LIMIT:
        raise OrderError(f"the expression has {inputs} inputs; the limit is {INPUT_LIMIT}")
    leaves = len(tree.leaves())
    if leaves > LEAF_LIMIT:
        raise OrderError(f"the expression has {leaves} input occurrences (leaves); "
                         f"the limit is {LEAF_LIMIT}")
    combinations = series_combinations(tree, late)
    if combinations > COMBINATION_LIMIT:
        raise OrderError(f"the expression has {combinations} combinations of series orders; "
                         f"the limit is {COMBINATION_LIMIT}")
    return combinations


def order_cell(
    entry,
    *,
    inv: dict[str, float],
    bands: dict[str, tuple[float, float]],
    floor: float,
    grid: float,
    length: float,
) -> list[Order]:
    """Parse, build, size and order one catalogue entry; lengths in um as for size()."""
    tree = parse(entry.expression)
    check_size(tree, entry.late)
    networks = build(tree, entry.late)
    sizing = size(networks, entry.drive, entry.rows, inv=inv, bands=bands, floor=floor, grid=grid, length=length)
    orders = choose(networks, sizing, entry.late)
    notes = []
    if sizing.double_height:
        halves = {1: "one half", 2: "both halves at half width"}
        placed = ", ".join(f"{NAMES[side]} in {halves[sizing.copies[side]]}" for side in SIDES)
        notes.append(f"double height: {placed}")
    for order in orders:
        order.cell = entry.name
        order.expression = entry.expression
        order.inputs = list(entry.inputs)
        order.notes = list(notes)
    return orders
