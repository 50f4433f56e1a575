# ----------------------------------------------------------------------
# test_networks.py  Dual networks, nets and series orders
# ----------------------------------------------------------------------
import pytest

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import (
    NetworkError,
    build,
    describe_series,
    device_nets,
    dual,
    series_groups,
    series_orders,
    with_series_order,
)

WORKED = "!(D | A & (B | C))"


def shape(node):
    if node.kind == "leaf":
        return node.leaf
    return (node.kind, [shape(child) for child in node.children])


# ----------------------------------------------------------------------
# Duality
# ----------------------------------------------------------------------

def test_pun_of_worked_example():
    # 'Exercise 21: complex gate D plus A times (B plus C), sizing and Elmore delays', section 1:
    # the PUN is D in series with (A parallel (B series C))
    pun = dual(parse(WORKED))
    assert shape(pun) == ("series", ["D", ("parallel", ["A", ("series", ["B", "C"])])])


def test_dual_twice_is_the_tree():
    tree = parse("!((A1 | A2) & (B1 | B2) & C1)")
    assert dual(dual(tree)) == tree


# ----------------------------------------------------------------------
# Graphs
# ----------------------------------------------------------------------

def test_worked_example_graphs():
    networks = build(parse(WORKED))
    assert device_nets(networks.pdn) == {"D": ("Y", "VSS"), "A": ("Y", "n1"), "B": ("n1", "VSS"), "C": ("n1", "VSS")}
    assert device_nets(networks.pun) == {"D": ("Y", "p1"), "A": ("p1", "VDD"), "B": ("p1", "p2"), "C": ("p2", "VDD")}
    assert sorted(networks.pdn.nodes) == ["VSS", "Y", "n1"]
    assert sorted(networks.pun.nodes) == ["VDD", "Y", "p1", "p2"]


def test_edge_attributes():
    networks = build(parse("!(A & B | A)"))
    data = networks.pdn.get_edge_data("Y", "VSS", key="A_2")
    assert data["gate"] == "A" and data["leaf"] == "A_2"
    assert data["width"] is None and data["fingers"] is None
    assert networks.pdn.number_of_edges() == 3 and networks.pun.number_of_edges() == 3


def test_net_names_are_deterministic():
    first = build(parse("!(A1 & A2 & A3 | B1 & B2)"))
    second = build(parse("!(A1 & A2 & A3 | B1 & B2)"))
    assert device_nets(first.pdn) == device_nets(second.pdn)
    assert device_nets(first.pdn) == {
        "A1": ("Y", "n1"), "A2": ("n1", "n2"), "A3": ("n2", "VSS"),
        "B1": ("Y", "n3"), "B2": ("n3", "VSS"),
    }


def test_graph_side_names():
    networks = build(parse(WORKED))
    assert networks.graph("n") is networks.pdn and networks.graph("p") is networks.pun
    with pytest.raises(NetworkError, match="no network 'x'; the sides are n and p"):
        networks.graph("x")


# ----------------------------------------------------------------------
# Series orders
# ----------------------------------------------------------------------

def test_series_groups_of_worked_example():
    groups = {group.group: group for group in series_groups(build(parse(WORKED)))}
    assert set(groups) == {"n.1", "p", "p.1.1"}
    assert groups["n.1"].members == ("A", "(B|C)")
    assert groups["p"].members == ("D", "(A|(B-C))")
    assert groups["p.1.1"].members == ("B", "C")


def test_every_series_order_is_offered():
    networks = build(parse(WORKED))
    assert len(list(series_orders(networks))) == 8
    assert len(list(series_orders(build(parse("!(A & B & C & D & E & F)"))))) == 720


def test_series_order_moves_the_output_device():
    networks = build(parse(WORKED))
    swapped = with_series_order(networks, {"p": (1, 0)})
    assert device_nets(swapped.pun)["D"] == ("p1", "VDD")
    assert device_nets(swapped.pun)["A"] == ("Y", "p1")
    assert describe_series(swapped)["p"][0] == {"group": "p", "order": ["(A|(B-C))", "D"]}
    assert device_nets(networks.pun)["D"] == ("Y", "p1")


def test_late_input_stays_at_the_output():
    networks = build(parse("!(A & B & C)"), late="C")
    assert device_nets(networks.pdn)["C"] == ("Y", "n1")
    for orders in series_orders(networks):
        assert orders["n"][0] == 2
    assert len(list(series_orders(networks))) == 2
    with pytest.raises(NetworkError, match="late input C"):
        with_series_order(networks, {"n": (0, 1, 2)})


def test_late_input_inside_a_member():
    networks = build(parse("!((A1 | A2) & (B1 | B2))"), late="B2")
    assert series_groups(networks)[0].fixed == (1,)
    assert device_nets(networks.pdn)["B2"][0] == "Y"


def test_late_input_must_exist():
    with pytest.raises(NetworkError, match="late input E"):
        build(parse(WORKED), late="E")


def test_garbled_series_orders_fail():
    networks = build(parse(WORKED))
    with pytest.raises(UsefulError) as refusal:
        with_series_order(networks, {"n.7": (0, 1)})
    assert type(refusal.value) is NetworkError
    assert str(refusal.value) == "series group 'n.7' does not exist; the groups are ['n.1', 'p', 'p.1.1']"
    with pytest.raises(NetworkError, match=r"series group 'n.1' needs an order of members 0 to 1, got \[0, 0\]"):
        with_series_order(networks, {"n.1": (0, 0)})
    with pytest.raises(NetworkError, match=r"series group 'n.1' needs an order of members 0 to 1, got \[0\]"):
        with_series_order(networks, {"n.1": (0,)})
    with pytest.raises(NetworkError, match=r"series group 'p.1.1' needs an order of members 0 to 1, got \[0, 1, 2\]"):
        with_series_order(networks, {"p.1.1": (0, 1, 2)})
    assert issubclass(NetworkError, UsefulError)
