# ----------------------------------------------------------------------
# networks.py  Dual pull-down and pull-up device networks
# ----------------------------------------------------------------------
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from typing import Iterator

import networkx as nx

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import Node

OUTPUT = "Y"
RAIL = {"n": "VSS", "p": "VDD"}
SIDES = ("n", "p")


class NetworkError(UsefulError):
    """A series order or late input the networks cannot take."""


@dataclass(frozen=True)
class SeriesGroup:
    """Members of one series group, listed in tree order."""

    group: str
    side: str
    members: tuple[str, ...]
    fixed: tuple[int, ...]
    free: tuple[int, ...]


@dataclass
class Networks:
    """PDN and PUN of one gate for one choice of series orders."""

    tree: Node
    late: str
    orders: dict[str, tuple[int, ...]]
    pdn: nx.MultiGraph
    pun: nx.MultiGraph
    leaves: dict[str, str] = field(default_factory=dict)

    def graph(self, side: str) -> nx.MultiGraph:
        if side not in SIDES:
            raise NetworkError(f"no network '{side}'; the sides are n and p")
        return self.pdn if side == "n" else self.pun

    def tree_of(self, side: str) -> Node:
        return self.tree if side == "n" else dual(self.tree)


# ----------------------------------------------------------------------
# Trees
# ----------------------------------------------------------------------

def dual(tree: Node) -> Node:
    """The same tree with series and parallel exchanged."""
    if tree.kind == "leaf":
        return tree
    kind = "parallel" if tree.kind == "series" else "series"
    return Node(kind, children=tuple(dual(child) for child in tree.children))


def _label(node: Node) -> str:
    if node.kind == "leaf":
        return node.leaf
    joiner = "-" if node.kind == "series" else "|"
    parts = [_label(child) if child.kind == "leaf" else f"({_label(child)})" for child in node.children]
    return joiner.join(parts)


def _member_label(node: Node) -> str:
    return node.leaf if node.kind == "leaf" else f"({_label(node)})"


def _group_id(side: str, path: tuple[int, ...]) -> str:
    return side + "".join(f".{index}" for index in path)


def _walk_series(node: Node, side: str, path: tuple[int, ...]) -> Iterator[tuple[str, Node]]:
    if node.kind == "series":
        yield _group_id(side, path), node
    for index, child in enumerate(node.children):
        yield from _walk_series(child, side, path + (index,))


def _holds(node: Node, name: str) -> bool:
    return any(leaf.name == name for leaf in node.leaves())


# ----------------------------------------------------------------------
# Series groups
# ----------------------------------------------------------------------

def _groups(tree: Node, late: str) -> list[SeriesGroup]:
    groups = []
    for side in SIDES:
        side_tree = tree if side == "n" else dual(tree)
        for group, node in _walk_series(side_tree, side, ()):
            fixed = tuple(i for i, child in enumerate(node.children) if late and _holds(child, late))
            free = tuple(i for i in range(len(node.children)) if i not in fixed)
            members = tuple(_member_label(child) for child in node.children)
            groups.append(SeriesGroup(group, side, members, fixed, free))
    return groups


def series_groups(networks: Networks) -> list[SeriesGroup]:
    return _groups(networks.tree, networks.late)


def default_orders(tree: Node, late: str = "") -> dict[str, tuple[int, ...]]:
    return {group.group: group.fixed + group.free for group in _groups(tree, late)}


def series_orders(networks: Networks) -> Iterator[dict[str, tuple[int, ...]]]:
    """Every allowed combination of series orders, output side first."""
    groups = series_groups(networks)
    choices = [[group.fixed + perm for perm in itertools.permutations(group.free)] for group in groups]
    for combination in itertools.product(*choices):
        yield {group.group: order for group, order in zip(groups, combination)}


def _check_orders(tree: Node, late: str, orders: dict[str, tuple[int, ...]]) -> None:
    groups = {group.group: group for group in _groups(tree, late)}
    for name in orders:
        if name not in groups:
            raise NetworkError(f"series group '{name}' does not exist; the groups are {sorted(groups)}")
    for name, group in groups.items():
        order = tuple(orders.get(name, ()))
        if sorted(order) != list(range(len(group.members))):
            raise NetworkError(f"series group '{name}' needs an order of members 0 to {len(group.members) - 1}, got {list(order)}")
        if order[: len(group.fixed)] != group.fixed:
            raise NetworkError(f"series group '{name}' must keep the late input {late} nearest the output")


# ----------------------------------------------------------------------
# Graphs
# ----------------------------------------------------------------------

def _wire(node, side, path, top, bottom, orders, graph, counter) -> None:
    if node.kind == "leaf":
        graph.add_edge(top, bottom, key=node.leaf, gate=node.name, leaf=node.leaf,
                       drain=top, source=bottom, width=None, fingers=None)
        return

    if node.kind == "parallel":
        for index, child in enumerate(node.children):
            _wire(child, side, path + (index,), top, bottom, orders, graph, counter)
        return

    order = orders[_group_id(side, path)]
    nets = [top]
    for _ in range(len(order) - 1):
        counter[0] += 1
        nets.append(f"{side}{counter[0]}")
    nets.append(bottom)
    for position, index in enumerate(order):
        _wire(node.children[index], side, path + (index,), nets[position], nets[position + 1], orders, graph, counter)


def build(tree: Node, late: str = "", orders: dict[str, tuple[int, ...]] | None = None) -> Networks:
    """PDN and PUN multigraphs; nodes are nets, edges are devices keyed by leaf id."""
    names = tree.inputs()
    if late and late not in names:
        raise NetworkError(f"late input {late} is not an input of the expression (inputs {', '.join(names)})")

    if orders is None:
        orders = default_orders(tree, late)
    else:
        orders = {name: tuple(order) for name, order in orders.items()}
        _check_orders(tree, late, orders)

    graphs = {}
    for side in SIDES:
        graph = nx.MultiGraph()
        graph.add_node(OUTPUT)
        graph.add_node(RAIL[side])
        side_tree = tree if side == "n" else dual(tree)
        _wire(side_tree, side, (), OUTPUT, RAIL[side], orders, graph, [0])
        graphs[side] = graph

    leaves = {leaf.leaf: leaf.name for leaf in tree.leaves()}
    return Networks(tree, late, orders, graphs["n"], graphs["p"], leaves)


def with_series_order(networks: Networks, orders: dict[str, tuple[int, ...]]) -> Networks:
    """A copy of the networks with other series orders; unnamed groups keep theirs."""
    merged = dict(networks.orders)
    merged.update({name: tuple(order) for name, order in orders.items()})
    return build(networks.tree, networks.late, merged)


# ----------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------

def device_nets(graph: nx.MultiGraph) -> dict[str, tuple[str, str]]:
    """Drain (output side) and source (rail side) of every device."""
    return {key: (data["drain"], data["source"]) for _, _, key, data in graph.edges(keys=True, data=True)}


def describe_series(networks: Networks) -> dict[str, list[dict]]:
    """Chosen series orders, members listed from the output side."""
    description: dict[str, list[dict]] = {side: [] for side in SIDES}
    for group in series_groups(networks):
        order = networks.orders[group.group]
        description[group.side].append({"group": group.group, "order": [group.members[i] for i in order]})
    return description
